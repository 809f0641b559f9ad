* ============================================================================
* lvstress.inc
* Largest voltage across each sg13_lv device
* ============================================================================

* Each figure is the largest difference between any two terminals of one device over
* the whole record. Inner nets are read through the lv_* probe nets, which the deck
* sets up first with the probe file of the level that it instantiates (probes_buffer.inc,
* probes_top.inc or probes_rtl.inc). The standard cells are judged on their pins and rails,
* because their inner nodes stay between VDDL and VSS.

* Each span is a named net in place of a par() measure, because the nets that ngspice
* makes for par() are left out of a run that saves only some vectors.
.save v(st_xmnp) v(st_xmpp) v(st_xmnn) v(st_xmpn) v(st_xmndp) v(st_xmpdp) v(st_xmndn) v(st_xmpdn)
.save v(st_xmrp) v(st_xmrn) v(st_xsr) v(st_xs1p) v(st_xs9p) v(st_xs1n) v(st_xs9n) v(st_xkp) v(st_xkn)
.save v(st_cell_enlo) v(st_cell_enhi) v(st_cell_pre) v(st_cell_track_n) v(st_cell_track)
.save v(st_cell_trk) v(st_cell_trkb)

* ---- sampler switches -----------------------------------------------------------
Bst_xmnp          st_xmnp          0  v=max(max(v(outp),v(lv_trk)),max(v(lv_sfp),0)) - min(min(v(outp),v(lv_trk)),min(v(lv_sfp),0))
.meas tran lv_xmnp_v  max v(st_xmnp)
Bst_xmpp          st_xmpp          0  v=max(max(v(outp),v(lv_trkb)),v(lv_sfp)) - min(min(v(outp),v(lv_trkb)),v(lv_sfp))
.meas tran lv_xmpp_v  max v(st_xmpp)
Bst_xmnn          st_xmnn          0  v=max(max(v(outn),v(lv_trk)),max(v(lv_sfn),0)) - min(min(v(outn),v(lv_trk)),min(v(lv_sfn),0))
.meas tran lv_xmnn_v  max v(st_xmnn)
Bst_xmpn          st_xmpn          0  v=max(max(v(outn),v(lv_trkb)),v(lv_sfn)) - min(min(v(outn),v(lv_trkb)),v(lv_sfn))
.meas tran lv_xmpn_v  max v(st_xmpn)

* ---- sampler dummies and well replicas ----------------------------------------------
Bst_xmndp         st_xmndp         0  v=max(max(v(outp),v(lv_trkb)),0) - min(min(v(outp),v(lv_trkb)),0)
.meas tran lv_xmndp_v max v(st_xmndp)
Bst_xmpdp         st_xmpdp         0  v=abs(v(outp)-v(lv_trk))
.meas tran lv_xmpdp_v max v(st_xmpdp)
Bst_xmndn         st_xmndn         0  v=max(max(v(outn),v(lv_trkb)),0) - min(min(v(outn),v(lv_trkb)),0)
.meas tran lv_xmndn_v max v(st_xmndn)
Bst_xmpdn         st_xmpdn         0  v=abs(v(outn)-v(lv_trk))
.meas tran lv_xmpdn_v max v(st_xmpdn)
Bst_xmrp          st_xmrp          0  v=max(max(v(outn),v(vddl)),v(lv_sfp)) - min(min(v(outn),v(vddl)),v(lv_sfp))
.meas tran lv_xmrp_v  max v(st_xmrp)
Bst_xmrn          st_xmrn          0  v=max(max(v(outp),v(vddl)),v(lv_sfn)) - min(min(v(outp),v(vddl)),v(lv_sfn))
.meas tran lv_xmrn_v  max v(st_xmrn)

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

* ---- largest per block and overall ----------------------------------------------------
.meas tran lv_sampler_v param='max(max(max(max(lv_xmnp_v,lv_xmpp_v),max(lv_xmnn_v,lv_xmpn_v)),max(max(lv_xmndp_v,lv_xmpdp_v),max(lv_xmndn_v,lv_xmpdn_v))),max(lv_xmrp_v,lv_xmrn_v))'
.meas tran lv_mirror_v  param='max(max(max(lv_xsr_v,lv_xs1p_v),max(lv_xs9p_v,lv_xs1n_v)),max(lv_xs9n_v,max(lv_xkp_v,lv_xkn_v)))'
.meas tran lv_logic_v   param='max(max(max(lv_cell_enlo_v,lv_cell_enhi_v),max(lv_cell_pre_v,lv_cell_track_n_v)),max(max(lv_cell_track_v,lv_cell_trk_v),lv_cell_trkb_v))'
.meas tran lv_stress_v  param='max(max(lv_sampler_v,lv_mirror_v),max(lv_logic_v,lv_ready_v))'
