==============================================
pd_hold, attempt 3: Thick-oxide charge dummies
==============================================

Row
  pd_hold (change of the held differential output in the microsecond after PD rises, at most 0.5 mV)

Change
  XMNDP and XMNDN as sg13_hv_nmos 26.5/0.45 um, the same gate capacitance in the thick oxide.

Figure
  pd_drift_mv 0.364 mV at ff_hot and 0.123 mV at ff_cold, hold_step_mv 0.0167 mV at ff_hot, but the chain fell from 84.91 to 63.16 dB at tt in the fast mode.

Run
  signoff sim signoff/caspian.toml powerdown --corner ff_hot,ff_cold, holdstep --corner tt,ff_hot and chain --corner tt --at speed=1 (caspian_ready in Icarus), schematic sampler with the extracted core.

Outcome
  Not kept. The thick-oxide threshold leaves the dummy without a channel over the upper part of the held range, so the pedestal becomes signal-dependent.

The attempt is also described in the design failures, section 1.33.
