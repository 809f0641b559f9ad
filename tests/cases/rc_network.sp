* RC networks with known poles
* ============================================================================
* rc_network.sp
* Divider low pass and coupling high pass of known corners
* ============================================================================

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vsp     srcp  0     dc 1.4  ac 0.5
vsn     srcn  0     dc 1.4  ac 0.5 180
vip     inp   0     dc 1.4  ac 0.5
vin     inn   0     dc 1.4  ac 0.5 180
vb      vb    0     dc 2.0

* ----------------------------------------------------------------------------
* Low pass
* ----------------------------------------------------------------------------
* Gain 0.5 and a pole at 1 / (2 pi 500 ohm 1 nF) = 318.310 kHz
rp      srcp  outp  1k
rpl     outp  0     1k
cp      outp  0     1n
rn      srcn  outn  1k
rnl     outn  0     1k
cn      outn  0     1n

* ----------------------------------------------------------------------------
* High pass
* ----------------------------------------------------------------------------
* Corner at 1 / (2 pi 100 kohm 10 nF) = 159.155 Hz
ccp     inp   gp    10n
rbp     gp    vb    100k
ccn     inn   gn    10n
rbn     gn    vb    100k

.ac dec 20 1 100meg
.end
