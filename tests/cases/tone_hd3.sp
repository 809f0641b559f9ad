* Differential tone with a known third harmonic
* ============================================================================
* tone_hd3.sp
* Tone of -60 dBc HD3 and 1.5 mV offset
* ============================================================================

* ----------------------------------------------------------------------------
* Tone
* ----------------------------------------------------------------------------
* 0.25 V differential peak at 4.25 MHz (26.7035 Mrad/s), HD3 of 0.25 mV, offset +1.5 mV
bp      outp  0  v = 1.4015 + 0.125*sin(26703537.555513*time) + 0.125e-3*sin(80110612.666539*time)
bn      outn  0  v = 1.4    - 0.125*sin(26703537.555513*time) - 0.125e-3*sin(80110612.666539*time)

.tran 0.1n 4.5u
.end
