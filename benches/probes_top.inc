* ============================================================================
* probes_top.inc
* Probe nets of caspian_top for the stress figures
* ============================================================================

* ---- caspian_buffer --------------------------------------------------------------
.include benches/probes_ip.inc

* ---- nets of caspian_ready's figures below -----------------------------------------
* ngspice names the nets of par() measures pa_00 and on, in deck order. The figures
* below hold the deck's only par() measures, 16 of them, and a deck that saves only
* some vectors must save these nets or the measures fail.
.save v(pa_00) v(pa_01) v(pa_02) v(pa_03) v(pa_04) v(pa_05) v(pa_06) v(pa_07)
.save v(pa_08) v(pa_09) v(pa_10) v(pa_11) v(pa_12) v(pa_13) v(pa_14) v(pa_15)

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
