=====================================================================
step_tail, attempt 3: M1 at four times the length and twice the width
=====================================================================

Row
  step_tail (tracking-path error 1 us after a full-scale differential step, at most 2 LSB)

Change
  M1p and M1n 800/1.8 um.

Figure
  4.0 LSB at tt, bw_fast 161 MHz and thd_fast -85.4 dBc at tt.

Run
  signoff sim signoff/caspian.toml step, ac and thd, fast mode, schematic.

Outcome
  Not kept. The tail falls about as 1/L and does not move with W, so 2 LSB needs an L near 3.6 um, whose source junction and gate overlap would take bw_fast below 150 MHz at the worst corners.

The attempt is also described in the design failures, section 1.7.
