* ============================================================================
* lvstress.inc
* Largest voltage across each sg13_lv device
* ============================================================================

* Each figure is the largest difference between any two terminals of one device over
* the whole record. Inner nets are read through the lv_* probe nets, which the deck
* sets up first with the probe file of the level that it instantiates (probes_buffer.inc
* or probes_top.inc). The standard cells are judged on their pins and rails, because
* their inner nodes stay between VDDL and VSS.

* ---- sampler switches -----------------------------------------------------------
.meas tran lv_xmnp_v  max par('max(max(v(outp),v(lv_trk)),max(v(lv_sfp),0)) - min(min(v(outp),v(lv_trk)),min(v(lv_sfp),0))')
.meas tran lv_xmpp_v  max par('max(max(v(outp),v(lv_trkb)),v(lv_sfp)) - min(min(v(outp),v(lv_trkb)),v(lv_sfp))')
.meas tran lv_xmnn_v  max par('max(max(v(outn),v(lv_trk)),max(v(lv_sfn),0)) - min(min(v(outn),v(lv_trk)),min(v(lv_sfn),0))')
.meas tran lv_xmpn_v  max par('max(max(v(outn),v(lv_trkb)),v(lv_sfn)) - min(min(v(outn),v(lv_trkb)),v(lv_sfn))')

* ---- sampler dummies and well replicas ----------------------------------------------
.meas tran lv_xmndp_v max par('max(max(v(outp),v(lv_trkb)),0) - min(min(v(outp),v(lv_trkb)),0)')
.meas tran lv_xmpdp_v max par('abs(v(outp)-v(lv_trk))')
.meas tran lv_xmndn_v max par('max(max(v(outn),v(lv_trkb)),0) - min(min(v(outn),v(lv_trkb)),0)')
.meas tran lv_xmpdn_v max par('abs(v(outn)-v(lv_trk))')
.meas tran lv_xmrp_v  max par('max(max(v(outn),v(vddl)),v(lv_sfp)) - min(min(v(outn),v(vddl)),v(lv_sfp))')
.meas tran lv_xmrn_v  max par('max(max(v(outp),v(vddl)),v(lv_sfn)) - min(min(v(outp),v(vddl)),v(lv_sfn))')

* ---- mirror select switches -------------------------------------------------------
.meas tran lv_xsr_v   max par('max(max(v(lv_selr),v(lv_enlo)),0) - min(min(v(lv_selr),v(lv_enlo)),0)')
.meas tran lv_xs1p_v  max par('max(max(v(lv_selp1),v(lv_enlo)),0) - min(min(v(lv_selp1),v(lv_enlo)),0)')
.meas tran lv_xs9p_v  max par('max(max(v(lv_selp9),v(lv_enhi)),0) - min(min(v(lv_selp9),v(lv_enhi)),0)')
.meas tran lv_xs1n_v  max par('max(max(v(lv_seln1),v(lv_enlo)),0) - min(min(v(lv_seln1),v(lv_enlo)),0)')
.meas tran lv_xs9n_v  max par('max(max(v(lv_seln9),v(lv_enhi)),0) - min(min(v(lv_seln9),v(lv_enhi)),0)')

* ---- mirror power-down keepers ------------------------------------------------------
.meas tran lv_xkp_v   max par('max(max(v(lv_sfp),v(lv_enlo)),0) - min(min(v(lv_sfp),v(lv_enlo)),0)')
.meas tran lv_xkn_v   max par('max(max(v(lv_sfn),v(lv_enlo)),0) - min(min(v(lv_sfn),v(lv_enlo)),0)')

* ---- caspian_ctrl cells, by output net ----------------------------------------------
.meas tran lv_cell_enlo_v    max par('max(max(v(lv_enlo),v(pd)),max(v(vddl),0)) - min(min(v(lv_enlo),v(pd)),min(v(vddl),0))')
.meas tran lv_cell_enhi_v    max par('max(max(max(v(lv_enhi),v(pd)),v(speed)),max(v(vddl),0)) - min(min(min(v(lv_enhi),v(pd)),v(speed)),min(v(vddl),0))')
.meas tran lv_cell_pre_v     max par('max(max(v(lv_pre),v(pd)),max(v(vddl),0)) - min(min(v(lv_pre),v(pd)),min(v(vddl),0))')
.meas tran lv_cell_track_n_v max par('max(max(max(v(lv_track_n),v(clk)),v(lv_enlo)),max(v(vddl),0)) - min(min(min(v(lv_track_n),v(clk)),v(lv_enlo)),min(v(vddl),0))')
.meas tran lv_cell_track_v   max par('max(max(v(lv_track),v(lv_track_n)),max(v(vddl),0)) - min(min(v(lv_track),v(lv_track_n)),min(v(vddl),0))')
.meas tran lv_cell_trk_v     max par('max(max(v(lv_trk),v(lv_track_n)),max(v(vddl),0)) - min(min(v(lv_trk),v(lv_track_n)),min(v(vddl),0))')
.meas tran lv_cell_trkb_v    max par('max(max(v(lv_trkb),v(lv_track)),max(v(vddl),0)) - min(min(v(lv_trkb),v(lv_track)),min(v(vddl),0))')

* ---- largest per block and overall ----------------------------------------------------
.meas tran lv_sampler_v param='max(max(max(max(lv_xmnp_v,lv_xmpp_v),max(lv_xmnn_v,lv_xmpn_v)),max(max(lv_xmndp_v,lv_xmpdp_v),max(lv_xmndn_v,lv_xmpdn_v))),max(lv_xmrp_v,lv_xmrn_v))'
.meas tran lv_mirror_v  param='max(max(max(lv_xsr_v,lv_xs1p_v),max(lv_xs9p_v,lv_xs1n_v)),max(lv_xs9n_v,max(lv_xkp_v,lv_xkn_v)))'
.meas tran lv_logic_v   param='max(max(max(lv_cell_enlo_v,lv_cell_enhi_v),max(lv_cell_pre_v,lv_cell_track_n_v)),max(max(lv_cell_track_v,lv_cell_trk_v),lv_cell_trkb_v))'
.meas tran lv_stress_v  param='max(max(lv_sampler_v,lv_mirror_v),max(lv_logic_v,lv_ready_v))'
