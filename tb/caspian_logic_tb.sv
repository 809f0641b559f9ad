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

    // PD is high from time zero with no edge, as a pin tied high at power-up
    logic CLK   = 1'b0;
    logic SPEED = 1'b0;
    logic PD    = 1'b1;
    logic TRK, TRKB, ENLO, ENHI, PRE, READY;

    int failures = 0;
    int checks   = 0;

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
    // high just after edge READY_EDGE
    task automatic expect_settle(input string phase);
        for (int edge_count = 1; edge_count <= READY_EDGE; edge_count++) begin
            cycle(phase);
            expect_bit($sformatf("%s: READY after edge %0d", phase, edge_count), READY,
                       edge_count >= READY_EDGE);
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
    task automatic release_pd();
        CLK = 1'b0;
        #(PERIOD / 4);
        PD = 1'b0;
        #(PERIOD / 4);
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
        release_pd();
        expect_settle("release, low power");

        // ---- mode change to fast: READY falls at once ----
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
        release_pd();
        expect_settle("release after CLK 0");
        assert_pd("PD with CLK 1", 1'b1);
        release_pd();
        expect_settle("release after CLK 1");
        assert_pd("PD with CLK X", 1'bx);

        // ---- release in the fast mode ----
        SPEED = 1'b1;
        release_pd();
        expect_settle("release, fast");

        // ---- PD pulse in the middle of a count restarts it ----
        SPEED = 1'b0;
        #(PERIOD / 4);
        repeat (20) cycle("count before PD pulse");
        expect_bit("count before PD pulse: READY", READY, 1'b0);
        assert_pd("PD pulse", 1'b0);
        release_pd();
        expect_settle("release after PD pulse");

        // ---- SPEED pulse shorter than a period ----
        // READY drops with the pulse. The synchroniser may or may not catch it,
        // so only the end state is judged, after a full settle time.
        SPEED = 1'b1;
        #(PERIOD / 8);
        expect_bit("SPEED pulse: READY at once", READY, 1'b0);
        SPEED = 1'b0;
        #(PERIOD / 8);
        repeat (READY_EDGE + 1) cycle("SPEED pulse");
        expect_bit("SPEED pulse: READY after settling", READY, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
