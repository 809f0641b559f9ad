================================================================
boot_switch_lv_stress, attempt 3: XM5A from a slower edge of TRK
================================================================

Row
  boot_switch_lv_stress (largest abs(Vgs), abs(Vgd) or abs(Vds) of an sg13_lv device of the bootstrapped cell on the switch bench, ideal 50 ps drive, at most 1.32 V)

Change
  The last lever of design review finding 41: 20 kohm in series with TRK inside the cell, so that XM5A and the release chain see a slower edge.

Figure
  1.422 V at ff_cold (was 1.387 V), XID1N the largest device. BP kicks the slowed TRK through XM5A's channel.

Run
  The staircase part of the switch bench (benches/switch_boot.sp) alone at ff_cold, run by ngspice with signoff's start-up file, schematic sampler.

Outcome
  Not kept. A slower edge moves the kick onto the node that was slowed. Even TRK, driven by the bench's ideal source through 20 ohm, passes VDDL by 0.2 mV, and with VDDL itself at 1.32 V at ff any kick past a rail exceeds the row.

The attempt is also described in the design failures, section 2.10.
