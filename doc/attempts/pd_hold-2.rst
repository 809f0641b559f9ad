====================================================
pd_hold, attempt 2: Dummy gates parked in power-down
====================================================

Row
  pd_hold (change of the held differential output in the microsecond after PD rises, at most 0.5 mV)

Change
  The gates of XMNDP and XMNDN driven by min(TRKB, VDDL - PD), so they are parked low in power-down. caspian_sampler has no PD pin, so the change was made on copies of the run folders that signoff wrote, run with the same ngspice command and start-up file.

Figure
  pd_drift_mv 0.386 mV at ff_hot and 0.130 mV at ff_cold, but the held difference stepped by 7.0 mV (14 LSB) as PD rose at ff_hot (OUTP -28.0 mV, OUTN -35.1 mV).

Run
  Copies of the ff_hot and ff_cold run folders of signoff sim signoff/caspian.toml powerdown, schematic sampler with the extracted core.

Outcome
  Not kept. Parking the gates releases the dummies' channel charge as PD rises, a step far worse than the drift for a sample that is still being converted.

The attempt is also described in the design failures, section 1.33.
