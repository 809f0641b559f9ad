* caspian-driver core: bandwidth of the drawn core into its next stage

.include spice/caspian_bias.spice
.include spice/caspian_sampler.spice

* ---- rails and bias ------------------------------------------------------------
VDD     VDD   0     {vdd}
VDDL    VDDL  0     {vddl}
IBIAS   VDD   IBIAS 25u

* ---- mode and switch drive from bench sources -------------------------------------
* the mode's legs, the precharge off and the gates tracking, as caspian_ctrl drives them
VENLO   ENLO  0     {vddl}
VENHI   ENHI  0     {speed*vddl}
VPRE    PRE   0     0
VTRK    TRK_DRV  0  {vddl}
VTRKB   TRKB_DRV 0  0
RTRK    TRK_DRV  TRK   100
RTRKB   TRKB_DRV TRKB  100

* ---- differential input, 500 ohm per leg ---------------------------------------
VINP    SRCP  0     dc 1.4 ac 0.5
VINN    SRCN  0     dc 1.4 ac 0.5 180
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

XCORE   INP INN GP GN IBIAS ENLO ENHI SFP SFN VDD 0 caspian_core
XBIAS   INP INN GP GN PRE VDD 0                      caspian_bias
XSAMP   SFP SFN TRK TRKB OUTP OUTN VDDL 0            caspian_sampler

* ---- wires to the schematic blocks, as in caspian_top ------------------------------
XW1     SFP   0     cparasitic c=10f
XW2     SFN   0     cparasitic c=10f
XW3     GP    0     cparasitic c=5f
XW4     GN    0     cparasitic c=5f
XW5     IBIAS 0     cparasitic c=10f

.control
ac dec 40 10 10g
write core.raw v(outp) v(outn) v(srcp) v(srcn) v(inp) v(inn) v(gp) v(gn)
.endc

.end
