* caspian-driver ac: tracking bandwidth and bootstrap coupling corner

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- differential input, 500 ohm per leg ---------------------------------------
VINP    SRCP  0     dc 1.4 ac 0.5
VINN    SRCN  0     dc 1.4 ac 0.5 180
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock held high, tracking ---------------------------------------------------
VCLK    CLK_DRV 0   {vddl}
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

.control
ac dec 40 10 10g
write ac.raw v(outp) v(outn) v(srcp) v(srcn) v(inp) v(inn) v(xdut.gp) v(xdut.gn)
.endc

.end
