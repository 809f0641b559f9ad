* caspian-driver pdlimit: highest input in power-down against the LV devices

.include benches/pdlimit.inc
.include benches/probes_top.inc
.include benches/lvstress.inc

.end
