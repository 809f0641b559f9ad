=====================================================
pd_hold, attempt 1: Shorter thin-oxide charge dummies
=====================================================

Row
  pd_hold (change of the held differential output in the microsecond after PD rises, at most 0.5 mV)

Change
  XMNDP and XMNDN as sg13_lv_nmos 17.5/0.13 um in place of 12/0.3 um, the width set between 12 and 27.7 um for OUTP's step at PD.

Figure
  pd_drift_mv 0.658 mV at ff_hot and 0.340 mV at ff_cold. The differential step of the held value as PD rises grew from 0.06 to 4.3 mV, hold_step_mv was 0.0230 mV at ff_hot, and the chain gave 84.02 dB at tt in the fast mode.

Run
  signoff sim signoff/caspian.toml powerdown --corner ff_hot,ff_cold, holdstep --corner tt,ff_hot and chain --corner tt --at speed=1 (caspian_ready in Icarus), schematic sampler with the extracted core.

Outcome
  Not kept. The row is still missed at ff_hot, and the shorter dummy's charge follows the held level differently on the two sides.

The attempt is also described in the design failures, section 1.33.
