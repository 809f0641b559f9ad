* ============================================================================
* probes_buffer.inc
* Probe nets of caspian_buffer for the stress figures
* ============================================================================

* Unity-gain copies of the inner nets that lvstress.inc reads, for XDUT as caspian_buffer.

* ---- sampler, switch drivers and mode decode ------------------------------------
Elv_trk       lv_trk       0  xdut.trk 0  1
Elv_trkb      lv_trkb      0  xdut.trkb 0  1
Elv_sfp       lv_sfp       0  xdut.sfp 0  1
Elv_sfn       lv_sfn       0  xdut.sfn 0  1
Elv_enlo      lv_enlo      0  xdut.enlo 0  1
Elv_enhi      lv_enhi      0  xdut.enhi 0  1
Elv_pre       lv_pre       0  xdut.pre 0  1
Elv_track     lv_track     0  xdut.xctrl.track 0  1
Elv_track_n   lv_track_n   0  xdut.xctrl.track_n 0  1

* ---- mirror select nets ---------------------------------------------------------
* The mirror's inner nets are xmirror.selr and so on in the schematic and xmirror_selr
* once the core is extracted. Each name is tied to ground through 1 Tohm, so the name
* that the netlist lacks reads 0 V in place of floating, and the real net is not loaded.
RNAME0A xdut.xcore.xmirror.selr 0 1e12
RNAME0B xdut.xcore.xmirror_selr 0 1e12
RNAME1A xdut.xcore.xmirror.selp1 0 1e12
RNAME1B xdut.xcore.xmirror_selp1 0 1e12
RNAME2A xdut.xcore.xmirror.selp9 0 1e12
RNAME2B xdut.xcore.xmirror_selp9 0 1e12
RNAME3A xdut.xcore.xmirror.seln1 0 1e12
RNAME3B xdut.xcore.xmirror_seln1 0 1e12
RNAME4A xdut.xcore.xmirror.seln9 0 1e12
RNAME4B xdut.xcore.xmirror_seln9 0 1e12
Blv_selr      lv_selr      0  v=max(v(xdut.xcore.xmirror.selr),v(xdut.xcore.xmirror_selr))
Blv_selp1     lv_selp1     0  v=max(v(xdut.xcore.xmirror.selp1),v(xdut.xcore.xmirror_selp1))
Blv_selp9     lv_selp9     0  v=max(v(xdut.xcore.xmirror.selp9),v(xdut.xcore.xmirror_selp9))
Blv_seln1     lv_seln1     0  v=max(v(xdut.xcore.xmirror.seln1),v(xdut.xcore.xmirror_seln1))
Blv_seln9     lv_seln9     0  v=max(v(xdut.xcore.xmirror.seln9),v(xdut.xcore.xmirror_seln9))

* ---- caspian_ready ----------------------------------------------------------------
* The deck has no caspian_ready, so it adds no device.
.meas tran lv_ready_v param='0'
