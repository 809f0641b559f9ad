* caspian-driver sequencing_boot: VDD up while VDDL is absent, bootstrapped switches

.include benches/sequencing.inc
.include benches/probes_top.inc
.include benches/probes_boot_ip.inc
.include benches/lvstress_boot.inc

.end
