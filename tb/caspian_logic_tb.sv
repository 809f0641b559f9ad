// ============================================================================
// caspian_logic_tb.sv
// Self-checking bench of caspian_ctrl and caspian_ready
// ============================================================================
`timescale 1ns/10ps

module caspian_logic_tb;

    localparam real PERIOD = 25.0;
    localparam int  SETTLE = 64;

    // READY rises on this rising clock edge after PD falls or SPEED changes:
    // two synchroniser stages, one alignment flop, then the count.
    localparam int  READY_EDGE = SETTLE + 3;

    // A clock stopped for longer than a whole count
    localparam real PARKED = 2000.0;

    // PD is high from time zero with no edge, as a pin tied high at power-up
    logic CLK   = 1'b0;
    logic SPEED = 1'b0;
    logic PD    = 1'b1;
    logic TRK, TRKB, ENLO, ENHI, PRE, READY;

    int failures = 0;
    int checks   = 0;

    // Every change of READY, glitches of zero width included
    int ready_changes = 0;
    always @(READY) ready_changes++;

    caspian_ctrl  u_ctrl  (.CLK, .SPEED, .PD, .TRK, .TRKB, .ENLO, .ENHI, .PRE);
    caspian_ready u_ready (.CLK, .SPEED, .PD, .READY);

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic expect_bit(input string what, input logic actual, input logic wanted);
        checks++;
        if (actual !== wanted) begin
            failures++;
            $display("FAIL %0t ns: %s is %b, expected %b", $realtime, what, actual, wanted);
        end
    endtask

    // Outputs of caspian_ctrl from its inputs, whatever CLK is while PD is high
    task automatic expect_decode(input string phase);
        if (PD === 1'b1) begin
            expect_bit({phase, ": TRK"},  TRK,  1'b0);
            expect_bit({phase, ": TRKB"}, TRKB, 1'b1);
            expect_bit({phase, ": ENLO"}, ENLO, 1'b0);
            expect_bit({phase, ": ENHI"}, ENHI, 1'b0);
            expect_bit({phase, ": PRE"},  PRE,  1'b1);
        end else begin
            expect_bit({phase, ": TRK"},  TRK,  CLK);
            expect_bit({phase, ": TRKB"}, TRKB, ~CLK);
            expect_bit({phase, ": ENLO"}, ENLO, 1'b1);
            expect_bit({phase, ": ENHI"}, ENHI, SPEED);
            expect_bit({phase, ": PRE"},  PRE,  1'b0);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // One clock period, rising edge first, with the decode checked in both
    // halves
    task automatic cycle(input string phase);
        CLK = 1'b1;
        #(PERIOD / 2);
        expect_decode(phase);
        CLK = 1'b0;
        #(PERIOD / 2);
        expect_decode(phase);
    endtask

    // Clocks after an event, with READY low through edge READY_EDGE - 1 and
    // high just after edge READY_EDGE. READY must not change on any other
    // edge, so a glitch on the edge that restarts the count fails here too.
    task automatic expect_settle(input string phase);
        int changes_before;
        expect_bit({phase, ": READY before the first edge"}, READY, 1'b0);
        changes_before = ready_changes;
        for (int edge_count = 1; edge_count <= READY_EDGE; edge_count++) begin
            cycle(phase);
            expect_bit($sformatf("%s: READY after edge %0d", phase, edge_count), READY,
                       edge_count >= READY_EDGE);
            checks++;
            if (ready_changes - changes_before != int'(edge_count >= READY_EDGE)) begin
                failures++;
                $display("FAIL %0t ns: %s: READY changed %0d times up to edge %0d",
                         $realtime, phase, ready_changes - changes_before, edge_count);
            end
        end
        repeat (8) begin
            cycle(phase);
            expect_bit({phase, ": READY once settled"}, READY, 1'b1);
        end
    endtask

    // PD rises with CLK parked at a level; everything reacts before the next step
    task automatic assert_pd(input string phase, input logic level);
        CLK = level;
        #(PERIOD / 4);
        PD = 1'b1;
        #0.01;
        expect_bit({phase, ": READY at once"}, READY, 1'b0);
        expect_decode(phase);
        #(2 * PERIOD);
        expect_bit({phase, ": READY held"}, READY, 1'b0);
        expect_decode(phase);
    endtask

    // PD falls a quarter period before the next rising edge
    task automatic release_pd(input string phase);
        CLK = 1'b0;
        #(PERIOD / 4);
        PD = 1'b0;
        #0.01;
        expect_bit({phase, ": READY as PD falls"}, READY, 1'b0);
        #(PERIOD / 4 - 0.01);
    endtask

    // PD falls with CLK parked at a level, and a long wait brings no count.
    // A clock parked high falls before its first rising edge.
    task automatic release_parked(input logic level);
        string phase = $sformatf("release, CLK parked at %b", level);
        assert_pd({phase, ": PD"}, level);
        #(PERIOD / 4);
        PD = 1'b0;
        #0.01;
        expect_bit({phase, ": READY as PD falls"}, READY, 1'b0);
        #(PARKED);
        expect_bit({phase, ": READY after the wait"}, READY, 1'b0);
        expect_decode(phase);
        CLK = 1'b0;
        #(PERIOD / 2);
        expect_settle(phase);
    endtask

    // SPEED toggled for a while with CLK parked at a level, then back unless
    // held. READY falls at once, stays low until the clock resumes, and then
    // takes a whole count.
    task automatic speed_parked(input logic level, input real width, input bit held);
        string phase = $sformatf("SPEED %s for %.0f ns, CLK parked at %b",
                                 held ? "held" : "pulse", width, level);
        CLK = level;
        #(PERIOD / 4);
        SPEED = ~SPEED;
        #0.01;
        expect_bit({phase, ": READY at once"}, READY, 1'b0);
        expect_decode(phase);
        #(width - 0.01);
        if (!held) SPEED = ~SPEED;
        #0.01;
        expect_bit({phase, ": READY after SPEED"}, READY, 1'b0);
        #(PERIOD / 4);
        expect_bit({phase, ": READY before the clock resumes"}, READY, 1'b0);
        CLK = 1'b0;
        #(PERIOD / 2);
        expect_settle(phase);
    endtask

    // A SPEED pulse, or a held change (width 0), on a running clock. READY
    // must fall at once and rise on the READY_EDGE-th rising edge after the
    // last change of SPEED, whatever the phase and width.
    task automatic speed_on_clock(input string phase, input real start, input real width);
        realtime last_change = 0;
        int      edges_after = 0;
        bit      changing    = 1'b1;
        int      changes_before;
        expect_bit({phase, ": READY before SPEED"}, READY, 1'b1);
        changes_before = ready_changes;
        fork
            begin
                #(start);
                SPEED = ~SPEED;
                last_change = $realtime;
                #0.01;
                expect_bit({phase, ": READY at once"}, READY, 1'b0);
                if (width > 0) begin
                    #(width - 0.01);
                    SPEED = ~SPEED;
                    last_change = $realtime;
                end
                changing = 1'b0;
            end
            begin
                while (changing || (edges_after < READY_EDGE + 4 && READY !== 1'b1)) begin
                    CLK = 1'b1;
                    if (!changing && $realtime > last_change) edges_after++;
                    #(PERIOD / 2);
                    CLK = 1'b0;
                    #(PERIOD / 2);
                end
            end
        join
        checks++;
        if (READY !== 1'b1 || edges_after != READY_EDGE
            || ready_changes - changes_before != 2) begin
            failures++;
            $display("FAIL %0t ns: %s: READY is %b after %0d edges past the last SPEED change, %0d changes",
                     $realtime, phase, READY, edges_after, ready_changes - changes_before);
        end
    endtask

    initial begin
        // ---- PD high from time zero, CLK parked at 0, 1 and X ----
        #(PERIOD);
        expect_bit("power-up, CLK 0: READY", READY, 1'b0);
        expect_decode("power-up, CLK 0");
        CLK = 1'b1;
        #(PERIOD);
        expect_bit("power-up, CLK 1: READY", READY, 1'b0);
        expect_decode("power-up, CLK 1");
        CLK = 1'bx;
        SPEED = 1'b1;
        #(PERIOD);
        expect_bit("power-up, CLK X: READY", READY, 1'b0);
        expect_decode("power-up, CLK X");
        SPEED = 1'b0;

        // ---- clock running while PD is high ----
        CLK = 1'b0;
        repeat (4) cycle("PD high, clock running");
        expect_bit("PD high, clock running: READY", READY, 1'b0);

        // ---- release in the low-power mode ----
        release_pd("release, low power");
        expect_settle("release, low power");

        // ---- mode change to fast: READY falls at once ----
        // The third edge after the change delivers the new mode and restarts
        // the count, and expect_settle fails on any change of READY there.
        SPEED = 1'b1;
        #0.01;
        expect_bit("to fast: READY at once", READY, 1'b0);
        expect_decode("to fast");
        #(PERIOD / 4 - 0.01);
        expect_settle("to fast");

        // ---- mode change back to low power ----
        SPEED = 1'b0;
        #0.01;
        expect_bit("to low power: READY at once", READY, 1'b0);
        #(PERIOD / 4 - 0.01);
        expect_settle("to low power");

        // ---- PD asserted with CLK at 0, 1 and X, each from READY high ----
        assert_pd("PD with CLK 0", 1'b0);
        release_pd("release after CLK 0");
        expect_settle("release after CLK 0");
        assert_pd("PD with CLK 1", 1'b1);
        release_pd("release after CLK 1");
        expect_settle("release after CLK 1");
        assert_pd("PD with CLK X", 1'bx);

        // ---- release in the fast mode ----
        SPEED = 1'b1;
        release_pd("release, fast");
        expect_settle("release, fast");

        // ---- PD pulse in the middle of a count restarts it ----
        SPEED = 1'b0;
        #(PERIOD / 4);
        repeat (20) cycle("count before PD pulse");
        expect_bit("count before PD pulse: READY", READY, 1'b0);
        assert_pd("PD pulse", 1'b0);
        release_pd("release after PD pulse");
        expect_settle("release after PD pulse");

        // ---- release with the clock stopped, low and high ----
        release_parked(1'b0);
        release_parked(1'b1);

        // ---- SPEED changed with the clock stopped ----
        for (int level = 0; level < 2; level++) begin
            speed_parked(level[0], 9.0, 1'b0);
            speed_parked(level[0], PARKED, 1'b0);
            speed_parked(level[0], PARKED, 1'b1);
        end

        // ---- SPEED pulses and changes on a running clock ----
        // Starts and ends are kept off the rising edges, where zero-delay
        // Icarus would order the race arbitrarily. Widths run from a fraction
        // of a period to past three edges.
        for (int start_index = 0; start_index < 10; start_index++) begin
            for (int width_index = 0; width_index < 10; width_index++) begin
                real   start, width;
                string what;
                start = 0.3 + 2.5 * start_index;
                width = (width_index == 0) ? 0.0 : 0.7 + 9.1 * (width_index - 1);
                if (width_index == 0) what = "change";
                else                  what = $sformatf("pulse of %.1f ns", width);
                speed_on_clock($sformatf("SPEED %s at %.1f ns into a period", what, start),
                               start, width);
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
