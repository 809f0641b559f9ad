* caspian-driver pdlimit_boot: highest input in power-down, bootstrapped switches

.include benches/pdlimit.inc
.include benches/probes_top.inc
.include benches/probes_boot_ip.inc
.include benches/lvstress_boot.inc

* The held nodes float in power-down, and at ss_cold their operating point does not
* converge even with rshunt, so they start at VSS.
.ic v(outp)=0 v(outn)=0

.control
run
quit
.endc

.end
