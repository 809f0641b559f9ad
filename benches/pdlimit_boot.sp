* caspian-driver pdlimit_boot: highest input in power-down, bootstrapped switches

.include benches/pdlimit.inc
.include benches/probes_top.inc
.include benches/probes_boot_ip.inc
.include benches/lvstress_boot.inc

.end
