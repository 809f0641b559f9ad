* caspian-driver pdlimit_boot: highest input in power-down, bootstrapped switches

.include benches/pdlimit.inc
.include benches/probes_top.inc
.include benches/probes_boot_ip.inc
.include benches/lvstress_boot.inc

* The held nodes float at DC, and at ss_cold the transient operating point that
* ngspice falls back to stopped with "timestep too small" at 50 ns and 100 ns steps.
.control
optran 1 1 1 20n 300u 0
run
quit
.endc

.end
