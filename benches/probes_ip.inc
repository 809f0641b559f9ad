* ============================================================================
* probes_ip.inc
* Probe nets of caspian_buffer inside caspian_top
* ============================================================================

* Unity-gain copies of the inner nets that lvstress.inc reads, for XDUT as caspian_top
* or caspian_top_rtl.

* ---- sampler, switch drivers and mode decode ------------------------------------
Elv_trk       lv_trk       0  xdut.xbuffer.trk 0  1
Elv_trkb      lv_trkb      0  xdut.xbuffer.trkb 0  1
Elv_sfp       lv_sfp       0  xdut.xbuffer.sfp 0  1
Elv_sfn       lv_sfn       0  xdut.xbuffer.sfn 0  1
Elv_enlo      lv_enlo      0  xdut.xbuffer.enlo 0  1
Elv_enhi      lv_enhi      0  xdut.xbuffer.enhi 0  1
Elv_pre       lv_pre       0  xdut.xbuffer.pre 0  1
Elv_track     lv_track     0  xdut.xbuffer.xctrl.track 0  1
Elv_track_n   lv_track_n   0  xdut.xbuffer.xctrl.track_n 0  1

* ---- mirror select nets ---------------------------------------------------------
* The mirror's inner nets are xmirror.selr and so on in the schematic and xmirror_selr
* once the core is extracted. Each name is tied to ground through 1 Tohm, so the name
* that the netlist lacks reads 0 V in place of floating, and the real net is not loaded.
RNAME0A xdut.xbuffer.xcore.xmirror.selr 0 1e12
RNAME0B xdut.xbuffer.xcore.xmirror_selr 0 1e12
RNAME1A xdut.xbuffer.xcore.xmirror.selp1 0 1e12
RNAME1B xdut.xbuffer.xcore.xmirror_selp1 0 1e12
RNAME2A xdut.xbuffer.xcore.xmirror.selp9 0 1e12
RNAME2B xdut.xbuffer.xcore.xmirror_selp9 0 1e12
RNAME3A xdut.xbuffer.xcore.xmirror.seln1 0 1e12
RNAME3B xdut.xbuffer.xcore.xmirror_seln1 0 1e12
RNAME4A xdut.xbuffer.xcore.xmirror.seln9 0 1e12
RNAME4B xdut.xbuffer.xcore.xmirror_seln9 0 1e12
Blv_selr      lv_selr      0  v=max(v(xdut.xbuffer.xcore.xmirror.selr),v(xdut.xbuffer.xcore.xmirror_selr))
Blv_selp1     lv_selp1     0  v=max(v(xdut.xbuffer.xcore.xmirror.selp1),v(xdut.xbuffer.xcore.xmirror_selp1))
Blv_selp9     lv_selp9     0  v=max(v(xdut.xbuffer.xcore.xmirror.selp9),v(xdut.xbuffer.xcore.xmirror_selp9))
Blv_seln1     lv_seln1     0  v=max(v(xdut.xbuffer.xcore.xmirror.seln1),v(xdut.xbuffer.xcore.xmirror_seln1))
Blv_seln9     lv_seln9     0  v=max(v(xdut.xbuffer.xcore.xmirror.seln9),v(xdut.xbuffer.xcore.xmirror_seln9))
