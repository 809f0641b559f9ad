============================================
step_tail, attempt 1: M1 at twice the length
============================================

Row
  step_tail (tracking-path error 1 us after a full-scale differential step, at most 2 LSB)

Change
  M1p and M1n 400/0.9 um in place of 200/0.45 um.

Figure
  7.5 LSB at tt (was 17.9 LSB), bw_fast 298 MHz and thd_fast -84.9 dBc at tt. SFP fell at ss_cold and thd_fast there went from -81.9 to -73.1 dBc.

Run
  signoff sim signoff/caspian.toml step, ac and thd, fast mode, schematic.

Outcome
  Led to the kept size 560/0.9 um, which lifts SFP again (8.4 LSB at ss_hot on the extracted core).

The attempt is also described in the design failures, section 1.7.
