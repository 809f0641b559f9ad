* ============================================================================
* lvstress.inc
* Largest voltage across each sg13_lv device
* ============================================================================

* Each figure is the largest difference between any two terminals of one device over
* the whole record. Nets carry their schematic names, so the same lines serve an
* extracted core. The standard cells are judged on their pins and rails, because
* their inner nodes stay between VDDL and VSS.

* ---- sampler switches -----------------------------------------------------------
.meas tran lv_xmnp_v  max par('max(max(v(outp),v(xdut.trk)),max(v(xdut.sfp),0)) - min(min(v(outp),v(xdut.trk)),min(v(xdut.sfp),0))')
.meas tran lv_xmpp_v  max par('max(max(v(outp),v(xdut.trkb)),v(xdut.sfp)) - min(min(v(outp),v(xdut.trkb)),v(xdut.sfp))')
.meas tran lv_xmnn_v  max par('max(max(v(outn),v(xdut.trk)),max(v(xdut.sfn),0)) - min(min(v(outn),v(xdut.trk)),min(v(xdut.sfn),0))')
.meas tran lv_xmpn_v  max par('max(max(v(outn),v(xdut.trkb)),v(xdut.sfn)) - min(min(v(outn),v(xdut.trkb)),v(xdut.sfn))')

* ---- sampler dummies and well replicas ----------------------------------------------
.meas tran lv_xmndp_v max par('max(max(v(outp),v(xdut.trkb)),0) - min(min(v(outp),v(xdut.trkb)),0)')
.meas tran lv_xmpdp_v max par('abs(v(outp)-v(xdut.trk))')
.meas tran lv_xmndn_v max par('max(max(v(outn),v(xdut.trkb)),0) - min(min(v(outn),v(xdut.trkb)),0)')
.meas tran lv_xmpdn_v max par('abs(v(outn)-v(xdut.trk))')
.meas tran lv_xmrp_v  max par('max(max(v(outn),v(vddl)),v(xdut.sfp)) - min(min(v(outn),v(vddl)),v(xdut.sfp))')
.meas tran lv_xmrn_v  max par('max(max(v(outp),v(vddl)),v(xdut.sfn)) - min(min(v(outp),v(vddl)),v(xdut.sfn))')

* ---- mirror select switches -------------------------------------------------------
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
.meas tran lv_xsr_v   max par('max(max(max(v(xdut.xcore.xmirror.selr),v(xdut.xcore.xmirror_selr)),v(xdut.enlo)),0) - min(min(max(v(xdut.xcore.xmirror.selr),v(xdut.xcore.xmirror_selr)),v(xdut.enlo)),0)')
.meas tran lv_xs1p_v  max par('max(max(max(v(xdut.xcore.xmirror.selp1),v(xdut.xcore.xmirror_selp1)),v(xdut.enlo)),0) - min(min(max(v(xdut.xcore.xmirror.selp1),v(xdut.xcore.xmirror_selp1)),v(xdut.enlo)),0)')
.meas tran lv_xs9p_v  max par('max(max(max(v(xdut.xcore.xmirror.selp9),v(xdut.xcore.xmirror_selp9)),v(xdut.enhi)),0) - min(min(max(v(xdut.xcore.xmirror.selp9),v(xdut.xcore.xmirror_selp9)),v(xdut.enhi)),0)')
.meas tran lv_xs1n_v  max par('max(max(max(v(xdut.xcore.xmirror.seln1),v(xdut.xcore.xmirror_seln1)),v(xdut.enlo)),0) - min(min(max(v(xdut.xcore.xmirror.seln1),v(xdut.xcore.xmirror_seln1)),v(xdut.enlo)),0)')
.meas tran lv_xs9n_v  max par('max(max(max(v(xdut.xcore.xmirror.seln9),v(xdut.xcore.xmirror_seln9)),v(xdut.enhi)),0) - min(min(max(v(xdut.xcore.xmirror.seln9),v(xdut.xcore.xmirror_seln9)),v(xdut.enhi)),0)')

* ---- mirror power-down keepers ------------------------------------------------------
.meas tran lv_xkp_v   max par('max(max(v(xdut.sfp),v(xdut.enlo)),0) - min(min(v(xdut.sfp),v(xdut.enlo)),0)')
.meas tran lv_xkn_v   max par('max(max(v(xdut.sfn),v(xdut.enlo)),0) - min(min(v(xdut.sfn),v(xdut.enlo)),0)')

* ---- caspian_ctrl cells, by output net ----------------------------------------------
.meas tran lv_cell_enlo_v    max par('max(max(v(xdut.enlo),v(pd)),max(v(vddl),0)) - min(min(v(xdut.enlo),v(pd)),min(v(vddl),0))')
.meas tran lv_cell_enhi_v    max par('max(max(max(v(xdut.enhi),v(pd)),v(speed)),max(v(vddl),0)) - min(min(min(v(xdut.enhi),v(pd)),v(speed)),min(v(vddl),0))')
.meas tran lv_cell_pre_v     max par('max(max(v(xdut.pre),v(pd)),max(v(vddl),0)) - min(min(v(xdut.pre),v(pd)),min(v(vddl),0))')
.meas tran lv_cell_track_n_v max par('max(max(max(v(xdut.xctrl.track_n),v(clk)),v(xdut.enlo)),max(v(vddl),0)) - min(min(min(v(xdut.xctrl.track_n),v(clk)),v(xdut.enlo)),min(v(vddl),0))')
.meas tran lv_cell_track_v   max par('max(max(v(xdut.xctrl.track),v(xdut.xctrl.track_n)),max(v(vddl),0)) - min(min(v(xdut.xctrl.track),v(xdut.xctrl.track_n)),min(v(vddl),0))')
.meas tran lv_cell_trk_v     max par('max(max(v(xdut.trk),v(xdut.xctrl.track_n)),max(v(vddl),0)) - min(min(v(xdut.trk),v(xdut.xctrl.track_n)),min(v(vddl),0))')
.meas tran lv_cell_trkb_v    max par('max(max(v(xdut.trkb),v(xdut.xctrl.track)),max(v(vddl),0)) - min(min(v(xdut.trkb),v(xdut.xctrl.track)),min(v(vddl),0))')

* ---- largest per block and overall ----------------------------------------------------
.meas tran lv_sampler_v param='max(max(max(max(lv_xmnp_v,lv_xmpp_v),max(lv_xmnn_v,lv_xmpn_v)),max(max(lv_xmndp_v,lv_xmpdp_v),max(lv_xmndn_v,lv_xmpdn_v))),max(lv_xmrp_v,lv_xmrn_v))'
.meas tran lv_mirror_v  param='max(max(max(lv_xsr_v,lv_xs1p_v),max(lv_xs9p_v,lv_xs1n_v)),max(lv_xs9n_v,max(lv_xkp_v,lv_xkn_v)))'
.meas tran lv_logic_v   param='max(max(max(lv_cell_enlo_v,lv_cell_enhi_v),max(lv_cell_pre_v,lv_cell_track_n_v)),max(max(lv_cell_track_v,lv_cell_trk_v),lv_cell_trkb_v))'
.meas tran lv_stress_v  param='max(max(lv_sampler_v,lv_mirror_v),lv_logic_v)'
