// ============================================================================
// caspian_ready.sv
// Start-up and mode-change settle flag
// ============================================================================
module caspian_ready #(
    parameter int SETTLE = 64
) (
    input  logic CLK,
    input  logic SPEED,
    input  logic PD,
    output logic READY
);

    localparam int WIDTH = $clog2(SETTLE + 1);

    logic             clear;
    logic             release_meta;
    logic             release_sync;
    logic             released;
    logic             speed_meta;
    logic             speed_sync;
    logic             speed_seen;
    logic [WIDTH-1:0] count;
    logic             settled;

    // ---- Clear ----
    // PD reaches the flops through always_comb, which runs once at time zero,
    // so a PD that is already high then still gives them a reset edge in
    // simulation. It is a plain wire in the netlist.
    always_comb clear = PD;

    // ---- PD release ----
    // PD clears every register at once. Its fall passes two synchroniser
    // stages and one more flop, so the count starts only after the SPEED
    // synchroniser, cleared at the same time, holds the pin's level.
    always_ff @(posedge CLK or posedge clear) begin
        if (clear) begin
            release_meta <= 1'b0;
            release_sync <= 1'b0;
            released     <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            release_sync <= release_meta;
            released     <= release_sync;
        end
    end

    // ---- SPEED synchroniser ----
    always_ff @(posedge CLK or posedge clear) begin
        if (clear) begin
            speed_meta <= 1'b0;
            speed_sync <= 1'b0;
        end else begin
            speed_meta <= SPEED;
            speed_sync <= speed_meta;
        end
    end

    // ---- Settle counter ----
    // A mode change restarts the count from the cycle that the synchroniser
    // delivers it.
    always_ff @(posedge CLK or posedge clear) begin
        if (clear) begin
            speed_seen <= 1'b0;
            count      <= '0;
        end else if (!released || speed_sync != speed_seen) begin
            speed_seen <= speed_sync;
            count      <= '0;
        end else if (!settled) begin
            count      <= count + 1'b1;
        end
    end

    assign settled = (count == WIDTH'(SETTLE));

    // ---- Flag ----
    // SPEED is compared before its synchroniser, so READY falls at once on a
    // mode change, as it does on PD.
    assign READY = settled & ~PD & (SPEED == speed_seen);

endmodule
