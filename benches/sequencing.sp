* caspian-driver sequencing: VDD up while VDDL is absent

.include benches/sequencing.inc
.include benches/probes_top.inc
.include benches/lvstress.inc

.end
