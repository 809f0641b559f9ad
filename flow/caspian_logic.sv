// ============================================================================
// caspian_logic.sv
// Logic top for the OpenROAD flow
// ============================================================================
// One top holds both blocks, so the flow times the paths that they share
// (PD and SPEED into each) in one run.
module caspian_logic (
    input  logic CLK,
    input  logic SPEED,
    input  logic PD,
    output logic TRK,
    output logic TRKB,
    output logic ENLO,
    output logic ENHI,
    output logic PRE,
    output logic READY
);

    logic ready_clock;

    // ---- Register clock root ----
    // The registers take CLK through a buffer of their own, and the clock tree
    // is built behind it. The tree builder crashes on a clock net that also
    // reaches the switch drivers' NAND gate.
    sg13g2_buf_4 u_clock (.X(ready_clock), .A(CLK));

    // ---- Blocks ----
    caspian_ctrl u_ctrl (
        .CLK  (CLK),
        .SPEED(SPEED),
        .PD   (PD),
        .TRK  (TRK),
        .TRKB (TRKB),
        .ENLO (ENLO),
        .ENHI (ENHI),
        .PRE  (PRE)
    );

    caspian_ready u_ready (
        .CLK  (ready_clock),
        .SPEED(SPEED),
        .PD   (PD),
        .READY(READY)
    );

endmodule
