* ============================================================================
* lvstress_rest.inc
* Largest voltage across the mirror switches and control cells
* ============================================================================

* Both samplers' stress files include this part. It reads the lv_* probe nets as
* lvstress.inc describes.

.save v(st_xsr) v(st_xs1p) v(st_xs9p) v(st_xs1n) v(st_xs9n) v(st_xkp) v(st_xkn)
.save v(st_cell_enlo) v(st_cell_enhi) v(st_cell_pre) v(st_cell_track_n) v(st_cell_track)
.save v(st_cell_trk) v(st_cell_trkb)

* ---- mirror select switches -------------------------------------------------------
Bst_xsr           st_xsr           0  v=max(max(v(lv_selr),v(lv_enlo)),0) - min(min(v(lv_selr),v(lv_enlo)),0)
.meas tran lv_xsr_v   max v(st_xsr)
Bst_xs1p          st_xs1p          0  v=max(max(v(lv_selp1),v(lv_enlo)),0) - min(min(v(lv_selp1),v(lv_enlo)),0)
.meas tran lv_xs1p_v  max v(st_xs1p)
Bst_xs9p          st_xs9p          0  v=max(max(v(lv_selp9),v(lv_enhi)),0) - min(min(v(lv_selp9),v(lv_enhi)),0)
.meas tran lv_xs9p_v  max v(st_xs9p)
Bst_xs1n          st_xs1n          0  v=max(max(v(lv_seln1),v(lv_enlo)),0) - min(min(v(lv_seln1),v(lv_enlo)),0)
.meas tran lv_xs1n_v  max v(st_xs1n)
Bst_xs9n          st_xs9n          0  v=max(max(v(lv_seln9),v(lv_enhi)),0) - min(min(v(lv_seln9),v(lv_enhi)),0)
.meas tran lv_xs9n_v  max v(st_xs9n)

* ---- mirror power-down keepers ------------------------------------------------------
Bst_xkp           st_xkp           0  v=max(max(v(lv_sfp),v(lv_enlo)),0) - min(min(v(lv_sfp),v(lv_enlo)),0)
.meas tran lv_xkp_v   max v(st_xkp)
Bst_xkn           st_xkn           0  v=max(max(v(lv_sfn),v(lv_enlo)),0) - min(min(v(lv_sfn),v(lv_enlo)),0)
.meas tran lv_xkn_v   max v(st_xkn)

* ---- caspian_ctrl cells, by output net ----------------------------------------------
Bst_cell_enlo     st_cell_enlo     0  v=max(max(v(lv_enlo),v(pd)),max(v(vddl),0)) - min(min(v(lv_enlo),v(pd)),min(v(vddl),0))
.meas tran lv_cell_enlo_v    max v(st_cell_enlo)
Bst_cell_enhi     st_cell_enhi     0  v=max(max(max(v(lv_enhi),v(pd)),v(speed)),max(v(vddl),0)) - min(min(min(v(lv_enhi),v(pd)),v(speed)),min(v(vddl),0))
.meas tran lv_cell_enhi_v    max v(st_cell_enhi)
Bst_cell_pre      st_cell_pre      0  v=max(max(v(lv_pre),v(pd)),max(v(vddl),0)) - min(min(v(lv_pre),v(pd)),min(v(vddl),0))
.meas tran lv_cell_pre_v     max v(st_cell_pre)
Bst_cell_track_n  st_cell_track_n  0  v=max(max(max(v(lv_track_n),v(clk)),v(lv_enlo)),max(v(vddl),0)) - min(min(min(v(lv_track_n),v(clk)),v(lv_enlo)),min(v(vddl),0))
.meas tran lv_cell_track_n_v max v(st_cell_track_n)
Bst_cell_track    st_cell_track    0  v=max(max(v(lv_track),v(lv_track_n)),max(v(vddl),0)) - min(min(v(lv_track),v(lv_track_n)),min(v(vddl),0))
.meas tran lv_cell_track_v   max v(st_cell_track)
Bst_cell_trk      st_cell_trk      0  v=max(max(v(lv_trk),v(lv_track_n)),max(v(vddl),0)) - min(min(v(lv_trk),v(lv_track_n)),min(v(vddl),0))
.meas tran lv_cell_trk_v     max v(st_cell_trk)
Bst_cell_trkb     st_cell_trkb     0  v=max(max(v(lv_trkb),v(lv_track)),max(v(vddl),0)) - min(min(v(lv_trkb),v(lv_track)),min(v(vddl),0))
.meas tran lv_cell_trkb_v    max v(st_cell_trkb)

* ---- largest per block ------------------------------------------------------------------
.meas tran lv_mirror_v  param='max(max(max(lv_xsr_v,lv_xs1p_v),max(lv_xs9p_v,lv_xs1n_v)),max(lv_xs9n_v,max(lv_xkp_v,lv_xkn_v)))'
.meas tran lv_logic_v   param='max(max(max(lv_cell_enlo_v,lv_cell_enhi_v),max(lv_cell_pre_v,lv_cell_track_n_v)),max(max(lv_cell_track_v,lv_cell_trk_v),lv_cell_trkb_v))'
