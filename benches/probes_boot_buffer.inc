* ============================================================================
* probes_boot_buffer.inc
* Bootstrapped sampler probes under caspian_buffer
* ============================================================================

* Unity-gain copies of the sampler's inner nets that lvstress_boot.inc reads, for XDUT as
* caspian_buffer. The nets outside the sampler come from the level's own probe file.

* ---- bootstrap cells and bottom-plate release ------------------------------------
Elv_gp     lv_gp     0  xdut.xsampler.gp 0  1
Elv_gn     lv_gn     0  xdut.xsampler.gn 0  1
Elv_tp     lv_tp     0  xdut.xsampler.tp 0  1
Elv_tn     lv_tn     0  xdut.xsampler.tn 0  1
Elv_bp     lv_bp     0  xdut.xsampler.bp 0  1
Elv_bn     lv_bn     0  xdut.xsampler.bn 0  1
Elv_xp     lv_xp     0  xdut.xsampler.xp 0  1
Elv_xn     lv_xn     0  xdut.xsampler.xn 0  1
Elv_midp   lv_midp   0  xdut.xsampler.midp 0  1
Elv_midn   lv_midn   0  xdut.xsampler.midn 0  1
Elv_bot    lv_bot    0  xdut.xsampler.bot 0  1
Elv_trkn   lv_trkn   0  xdut.xsampler.trkn 0  1
Elv_trkd   lv_trkd   0  xdut.xsampler.trkd 0  1
Elv_nora   lv_nora   0  xdut.xsampler.nora 0  1
