* Differential RC low pass driven by a small step
* ============================================================================
* rc_step.sp
* Step through a single pole of known corner
* ============================================================================

* ----------------------------------------------------------------------------
* Step of 20 mV differential at 10 ns, 200 ps edge
* ----------------------------------------------------------------------------
vsp     srcp  0     pwl(0 1.4 10n 1.4 10.2n 1.41)
vsn     srcn  0     pwl(0 1.4 10n 1.4 10.2n 1.39)

* ----------------------------------------------------------------------------
* Low pass
* ----------------------------------------------------------------------------
* Gain 0.8 and a pole at 1 / (2 pi 160 ohm 5 pF) = 198.944 MHz
rp      srcp  outp  200
rpl     outp  cm    800
cp      outp  cm    5p
rn      srcn  outn  200
rnl     outn  cm    800
cn      outn  cm    5p
vcm     cm    0     1.4

.tran 20p 80n 5n 20p
.end
