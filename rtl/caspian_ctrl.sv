// ============================================================================
// caspian_ctrl.sv
// Sampling-switch drivers and mode decode
// ============================================================================
module caspian_ctrl (
    input  logic CLK,
    input  logic SPEED,
    input  logic PD,
    output logic TRK,
    output logic TRKB,
    output logic ENLO,
    output logic ENHI,
    output logic PRE
);

    logic active;
    logic track_n;
    logic track;

    // ---- Mode decode ----
    assign active = ~PD;
    assign ENLO   = active;
    assign ENHI   = SPEED & active;
    assign PRE    = PD;

    // ---- Switch drivers ----
    // These are kit cells so that synthesis keeps their sizes. TRKB has one
    // inversion more than TRK, and its unity-fanout first stage makes up for
    // it. At tt the skew stays within 25 ps for 60 fF to 150 fF per line.
    sg13g2_nand2_2 u_gate  (.Y(track_n), .A(CLK), .B(active)); // CLK on A, the input nearest Y
    sg13g2_inv_8   u_trk   (.Y(TRK),     .A(track_n));         // NMOS switch and PMOS dummy gates, about 120 fF
    sg13g2_inv_8   u_split (.Y(track),   .A(track_n));         // same input load as u_trk, fanout of 2 into u_trkb
    sg13g2_inv_16  u_trkb  (.Y(TRKB),    .A(track));           // PMOS switch and NMOS dummy gates, one stage late

endmodule
