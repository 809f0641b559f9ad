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
.save v(st_xmrp) v(st_xmrn)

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

* ---- mirror switches and control cells ------------------------------------------------
.include benches/lvstress_rest.inc

* ---- largest per block and overall ----------------------------------------------------
.meas tran lv_sampler_v param='max(max(max(max(lv_xmnp_v,lv_xmpp_v),max(lv_xmnn_v,lv_xmpn_v)),max(max(lv_xmndp_v,lv_xmpdp_v),max(lv_xmndn_v,lv_xmpdn_v))),max(lv_xmrp_v,lv_xmrn_v))'
.meas tran lv_stress_v  param='max(max(lv_sampler_v,lv_mirror_v),max(lv_logic_v,lv_ready_v))'
