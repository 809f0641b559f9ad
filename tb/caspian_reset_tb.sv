// ============================================================================
// caspian_reset_tb.sv
// Reset test: no unknown output once PD has acted
// ============================================================================
`timescale 1ns/10ps

module caspian_reset_tb;

    localparam real PERIOD = 25.0;
    localparam int  LANES  = 3;

    // PD is high from time zero with no edge. Each lane parks its clock at
    // its own level (0, 1, X) for the whole of power-down, so no lane sees a
    // clock edge before PD falls. SPEED is unknown until then.
    logic             PD    = 1'b1;
    logic             SPEED = 1'bx;
    logic [LANES-1:0] parked = 3'bx10;
    logic             running = 1'b0;
    logic             clock   = 1'b0;
    logic [LANES-1:0] CLK;

    logic [LANES-1:0] TRK, TRKB, ENLO, ENHI, PRE, READY;

    int unknown = 0;
    int samples = 0;

    assign CLK = running ? {LANES{clock}} : parked;

    for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
        caspian_ctrl  u_ctrl  (.CLK(CLK[lane]), .SPEED, .PD, .TRK(TRK[lane]), .TRKB(TRKB[lane]),
                               .ENLO(ENLO[lane]), .ENHI(ENHI[lane]), .PRE(PRE[lane]));
        caspian_ready u_ready (.CLK(CLK[lane]), .SPEED, .PD, .READY(READY[lane]));
    end

    // ---- Every output of every lane, one sample ----
    // Once PD is low, TRK and TRKB are CLK itself, so they are judged only
    // in lanes whose clock is known.
    task automatic sample(input string phase);
        logic [5:0] outputs;
        for (int lane = 0; lane < LANES; lane++) begin
            outputs = {TRK[lane], TRKB[lane], ENLO[lane], ENHI[lane], PRE[lane], READY[lane]};
            samples++;
            for (int bit_index = 0; bit_index < 6; bit_index++) begin
                if (bit_index >= 4 && PD === 1'b0 && $isunknown(CLK[lane])) continue;
                if ($isunknown(outputs[bit_index])) begin
                    unknown++;
                    $display("UNKNOWN %0t ns, %s, CLK parked at %b: TRK TRKB ENLO ENHI PRE READY = %b",
                             $realtime, phase, parked[lane], outputs);
                end
            end
        end
    endtask

    initial begin
        // ---- power-down with the clocks parked ----
        repeat (4) begin
            #(PERIOD);
            sample("PD high");
        end

        // ---- release with every input known, through READY and past it ----
        // One sample falls between PD release and the first clock edge.
        SPEED = 1'b0;
        #(PERIOD / 4);
        PD = 1'b0;
        #(PERIOD / 8);
        sample("released, before the first edge");
        #(PERIOD / 8);
        running = 1'b1;
        repeat (80) begin
            clock = 1'b1;
            #(PERIOD / 2);
            sample("after release");
            clock = 1'b0;
            #(PERIOD / 2);
            sample("after release");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
