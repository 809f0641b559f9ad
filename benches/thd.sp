* caspian-driver thd: 0.5 Vppd at 4.25 MHz through the tracking path

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- 17 cycles in 1024 points, 0.5 us settling --------------------------------
.param fin    = 4.25e6
.param settle = 0.5u
.param record = {17/fin}

* ---- differential input, 500 ohm per leg ---------------------------------------
VINP    SRCP  0     dc 1.4 sin(1.4  0.125 {fin})
VINN    SRCN  0     dc 1.4 sin(1.4 -0.125 {fin})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock held high, tracking ---------------------------------------------------
VCLK    CLK_DRV 0   {vddl}
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

.tran 50p {settle+record} 0 50p

.control
run
write thd.raw v(outp) v(outn)
.endc

.end
