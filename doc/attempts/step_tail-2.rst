=================================================
step_tail, attempt 2: M1 at four times the length
=================================================

Row
  step_tail (tracking-path error 1 us after a full-scale differential step, at most 2 LSB)

Change
  M1p and M1n 400/1.8 um.

Figure
  4.1 LSB at tt, bw_fast 207 MHz and thd_fast -81.2 dBc at tt.

Run
  signoff sim signoff/caspian.toml step, ac and thd, fast mode, schematic.

Outcome
  Not kept. The bandwidth left too little margin for the slow corners and extraction.

The attempt is also described in the design failures, section 1.7.
