* ============================================================================
* probes_top.inc
* Probe nets of caspian_top for the stress figures
* ============================================================================

* Unity-gain copies of the inner nets that lvstress.inc reads, for XDUT as caspian_top.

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

* ---- caspian_ready ----------------------------------------------------------------
* Each register and pin against the clock and the rails. The register names come
* from the RTL, so a renamed register fails its measure, which voids the run. The
* READY register drives the pin, so lv_ready_ready_v measures both.
.meas tran lv_ready_release_meta_v  max par('max(max(v(xdut.xready.release_meta),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.release_meta),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_release_sync_v  max par('max(max(v(xdut.xready.release_sync),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.release_sync),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_released_v      max par('max(max(v(xdut.xready.released),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.released),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_speed_meta_v    max par('max(max(v(xdut.xready.speed_meta),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.speed_meta),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_speed_sync_v    max par('max(max(v(xdut.xready.speed_sync),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.speed_sync),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_speed_seen_v    max par('max(max(v(xdut.xready.speed_seen),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.speed_seen),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_count_0_v       max par('max(max(v(xdut.xready.count_0),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.count_0),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_count_1_v       max par('max(max(v(xdut.xready.count_1),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.count_1),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_count_2_v       max par('max(max(v(xdut.xready.count_2),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.count_2),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_count_3_v       max par('max(max(v(xdut.xready.count_3),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.count_3),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_count_4_v       max par('max(max(v(xdut.xready.count_4),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.count_4),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_count_5_v       max par('max(max(v(xdut.xready.count_5),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.count_5),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_count_6_v       max par('max(max(v(xdut.xready.count_6),v(clk)),max(v(vddl),0)) - min(min(v(xdut.xready.count_6),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_ready_v         max par('max(max(v(ready),v(clk)),max(v(vddl),0)) - min(min(v(ready),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_pd_v            max par('max(max(v(pd),v(clk)),max(v(vddl),0)) - min(min(v(pd),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_speed_v         max par('max(max(v(speed),v(clk)),max(v(vddl),0)) - min(min(v(speed),v(clk)),min(v(vddl),0))')
.meas tran lv_ready_v param='max(max(max(max(lv_ready_release_meta_v,lv_ready_release_sync_v),max(lv_ready_released_v,lv_ready_speed_meta_v)),max(max(lv_ready_speed_sync_v,lv_ready_speed_seen_v),max(lv_ready_count_0_v,lv_ready_count_1_v))),max(max(max(lv_ready_count_2_v,lv_ready_count_3_v),max(lv_ready_count_4_v,lv_ready_count_5_v)),max(max(lv_ready_count_6_v,lv_ready_ready_v),max(lv_ready_pd_v,lv_ready_speed_v))))'
