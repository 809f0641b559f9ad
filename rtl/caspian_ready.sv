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
    logic             restart;
    logic             speed_meta;
    logic             speed_sync;
    logic             speed_seen;
    logic             speed_new;
    logic             release_meta;
    logic             release_sync;
    logic             released;
    logic [WIDTH-1:0] count;

    // ---- Clears ----
    // PD reaches the flops through always_comb, which runs once at time zero,
    // so a PD that is already high then still gives them a reset edge in
    // simulation. Both are plain gates in the netlist.
    always_comb clear = PD;

    // Any SPEED level other than the mode being counted restarts the count at
    // once, and stays latched in the release chain after SPEED returns.
    always_comb restart = PD | (SPEED != speed_sync);

    // ---- SPEED synchroniser ----
    always_ff @(posedge CLK or posedge clear) begin
        if (clear) begin
            speed_meta <= 1'b0;
            speed_sync <= 1'b0;
            speed_seen <= 1'b0;
        end else begin
            speed_meta <= SPEED;
            speed_sync <= speed_meta;
            speed_seen <= speed_sync;
        end
    end

    assign speed_new = (speed_sync != speed_seen);

    // ---- Release chain ----
    // When SPEED returns by itself, the restart ends at any time and the
    // chain synchronises its end through three stages. When the synchroniser
    // delivers the new mode, the restart ends on a clock edge, so the next
    // edge loads the whole chain and READY comes as many edges after the
    // change as after PD.
    always_ff @(posedge CLK or posedge restart) begin
        if (restart) begin
            release_meta <= 1'b0;
            release_sync <= 1'b0;
            released     <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            release_sync <= release_meta | speed_new;
            released     <= release_sync | speed_new;
        end
    end

    // ---- Settle counter and flag ----
    // READY is a register, cleared with the count, so it falls at once on PD
    // or on a SPEED change and never glitches on the edge that restarts it.
    always_ff @(posedge CLK or negedge released) begin
        if (!released) begin
            count <= '0;
            READY <= 1'b0;
        end else if (!READY) begin
            count <= count + 1'b1;
            READY <= (count == WIDTH'(SETTLE - 1));
        end
    end

endmodule
