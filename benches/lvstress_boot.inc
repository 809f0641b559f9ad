* ============================================================================
* lvstress_boot.inc
* Largest Vgs, Vgd and Vds of each bootstrapped-sampler device
* ============================================================================

* Each figure is the largest of |Vgs|, |Vgd| and |Vds| of one device over the whole record.
* Gate-to-bulk of MS, of the input-side NMOS and of the devices gated by the boosted node
* exceeds VDDL by design while their channels are inverted, and so do the junctions of the
* boosted nodes to the substrate, so those are printed apart and judged by no row. The deck
* includes its level's probe file and probes_boot_buffer.inc or probes_boot_ip.inc first.

.save v(st_xmsp) v(st_xmtp) v(st_xmpp) v(st_xm6p) v(st_xm5ap) v(st_xm5bp) v(st_xm4p) v(st_xmbp)
.save v(st_xm8p) v(st_xm7p) v(st_xmsn) v(st_xmtn) v(st_xmpn) v(st_xm6n) v(st_xm5an) v(st_xm5bn)
.save v(st_xm4n) v(st_xmbn) v(st_xm8n) v(st_xm7n) v(st_xid1n) v(st_xid1p) v(st_xid2n) v(st_xid2p)
.save v(st_xnrn1) v(st_xnrn2) v(st_xnrp1) v(st_xnrp2)

* ---- bootstrap cell, OUTP side ---------------------------------------------------
Bst_xmsp   st_xmsp   0  v=max(max(abs(v(lv_gp)-v(lv_sfp)),abs(v(lv_gp)-v(outp))),abs(v(outp)-v(lv_sfp)))
.meas tran lv_xmsp_v max v(st_xmsp)
Bst_xmtp   st_xmtp   0  v=max(max(abs(v(lv_gp)-v(vddl)),abs(v(lv_gp)-v(lv_tp))),abs(v(lv_tp)-v(vddl)))
.meas tran lv_xmtp_v max v(st_xmtp)
Bst_xmpp   st_xmpp   0  v=max(max(abs(v(lv_xp)-v(lv_tp)),abs(v(lv_xp)-v(lv_gp))),abs(v(lv_gp)-v(lv_tp)))
.meas tran lv_xmpp_v max v(st_xmpp)
Bst_xm6p   st_xm6p   0  v=max(max(abs(v(lv_gp)-v(lv_tp)),abs(v(lv_gp)-v(lv_xp))),abs(v(lv_xp)-v(lv_tp)))
.meas tran lv_xm6p_v max v(st_xm6p)
Bst_xm5ap  st_xm5ap  0  v=max(max(abs(v(lv_trk)-v(lv_bp)),abs(v(lv_trk)-v(lv_xp))),abs(v(lv_xp)-v(lv_bp)))
.meas tran lv_xm5ap_v max v(st_xm5ap)
Bst_xm5bp  st_xm5bp  0  v=max(max(abs(v(lv_gp)-v(lv_bp)),abs(v(lv_gp)-v(lv_xp))),abs(v(lv_xp)-v(lv_bp)))
.meas tran lv_xm5bp_v max v(st_xm5bp)
Bst_xm4p   st_xm4p   0  v=max(max(abs(v(lv_gp)-v(lv_sfp)),abs(v(lv_gp)-v(lv_bp))),abs(v(lv_bp)-v(lv_sfp)))
.meas tran lv_xm4p_v max v(st_xm4p)
Bst_xmbp   st_xmbp   0  v=max(max(abs(v(lv_bot)),abs(v(lv_bot)-v(lv_bp))),abs(v(lv_bp)))
.meas tran lv_xmbp_v max v(st_xmbp)
Bst_xm8p   st_xm8p   0  v=max(max(abs(v(vddl)-v(lv_midp)),abs(v(vddl)-v(lv_gp))),abs(v(lv_gp)-v(lv_midp)))
.meas tran lv_xm8p_v max v(st_xm8p)
Bst_xm7p   st_xm7p   0  v=max(max(abs(v(lv_trkb)),abs(v(lv_trkb)-v(lv_midp))),abs(v(lv_midp)))
.meas tran lv_xm7p_v max v(st_xm7p)

* ---- bootstrap cell, OUTN side ---------------------------------------------------
Bst_xmsn   st_xmsn   0  v=max(max(abs(v(lv_gn)-v(lv_sfn)),abs(v(lv_gn)-v(outn))),abs(v(outn)-v(lv_sfn)))
.meas tran lv_xmsn_v max v(st_xmsn)
Bst_xmtn   st_xmtn   0  v=max(max(abs(v(lv_gn)-v(vddl)),abs(v(lv_gn)-v(lv_tn))),abs(v(lv_tn)-v(vddl)))
.meas tran lv_xmtn_v max v(st_xmtn)
Bst_xmpn   st_xmpn   0  v=max(max(abs(v(lv_xn)-v(lv_tn)),abs(v(lv_xn)-v(lv_gn))),abs(v(lv_gn)-v(lv_tn)))
.meas tran lv_xmpn_v max v(st_xmpn)
Bst_xm6n   st_xm6n   0  v=max(max(abs(v(lv_gn)-v(lv_tn)),abs(v(lv_gn)-v(lv_xn))),abs(v(lv_xn)-v(lv_tn)))
.meas tran lv_xm6n_v max v(st_xm6n)
Bst_xm5an  st_xm5an  0  v=max(max(abs(v(lv_trk)-v(lv_bn)),abs(v(lv_trk)-v(lv_xn))),abs(v(lv_xn)-v(lv_bn)))
.meas tran lv_xm5an_v max v(st_xm5an)
Bst_xm5bn  st_xm5bn  0  v=max(max(abs(v(lv_gn)-v(lv_bn)),abs(v(lv_gn)-v(lv_xn))),abs(v(lv_xn)-v(lv_bn)))
.meas tran lv_xm5bn_v max v(st_xm5bn)
Bst_xm4n   st_xm4n   0  v=max(max(abs(v(lv_gn)-v(lv_sfn)),abs(v(lv_gn)-v(lv_bn))),abs(v(lv_bn)-v(lv_sfn)))
.meas tran lv_xm4n_v max v(st_xm4n)
Bst_xmbn   st_xmbn   0  v=max(max(abs(v(lv_bot)),abs(v(lv_bot)-v(lv_bn))),abs(v(lv_bn)))
.meas tran lv_xmbn_v max v(st_xmbn)
Bst_xm8n   st_xm8n   0  v=max(max(abs(v(vddl)-v(lv_midn)),abs(v(vddl)-v(lv_gn))),abs(v(lv_gn)-v(lv_midn)))
.meas tran lv_xm8n_v max v(st_xm8n)
Bst_xm7n   st_xm7n   0  v=max(max(abs(v(lv_trkb)),abs(v(lv_trkb)-v(lv_midn))),abs(v(lv_midn)))
.meas tran lv_xm7n_v max v(st_xm7n)

* ---- bottom-plate release ----------------------------------------------------------
Bst_xid1n  st_xid1n  0  v=max(max(abs(v(lv_trk)),abs(v(lv_trk)-v(lv_trkn))),abs(v(lv_trkn)))
.meas tran lv_xid1n_v max v(st_xid1n)
Bst_xid1p  st_xid1p  0  v=max(max(abs(v(lv_trk)-v(vddl)),abs(v(lv_trk)-v(lv_trkn))),abs(v(lv_trkn)-v(vddl)))
.meas tran lv_xid1p_v max v(st_xid1p)
Bst_xid2n  st_xid2n  0  v=max(max(abs(v(lv_trkn)),abs(v(lv_trkn)-v(lv_trkd))),abs(v(lv_trkd)))
.meas tran lv_xid2n_v max v(st_xid2n)
Bst_xid2p  st_xid2p  0  v=max(max(abs(v(lv_trkn)-v(vddl)),abs(v(lv_trkn)-v(lv_trkd))),abs(v(lv_trkd)-v(vddl)))
.meas tran lv_xid2p_v max v(st_xid2p)
Bst_xnrn1  st_xnrn1  0  v=max(max(abs(v(lv_trk)),abs(v(lv_trk)-v(lv_bot))),abs(v(lv_bot)))
.meas tran lv_xnrn1_v max v(st_xnrn1)
Bst_xnrn2  st_xnrn2  0  v=max(max(abs(v(lv_trkd)),abs(v(lv_trkd)-v(lv_bot))),abs(v(lv_bot)))
.meas tran lv_xnrn2_v max v(st_xnrn2)
Bst_xnrp1  st_xnrp1  0  v=max(max(abs(v(lv_trk)-v(vddl)),abs(v(lv_trk)-v(lv_nora))),abs(v(lv_nora)-v(vddl)))
.meas tran lv_xnrp1_v max v(st_xnrp1)
Bst_xnrp2  st_xnrp2  0  v=max(max(abs(v(lv_trkd)-v(lv_nora)),abs(v(lv_trkd)-v(lv_bot))),abs(v(lv_bot)-v(lv_nora)))
.meas tran lv_xnrp2_v max v(st_xnrp2)

* ---- mirror switches and control cells ------------------------------------------------
.include benches/lvstress_rest.inc

* ---- largest per block and overall ----------------------------------------------------
.meas tran lv_boot_cells_v param='max(max(max(max(max(lv_xmsp_v,lv_xmtp_v),max(lv_xmpp_v,lv_xm6p_v)),max(max(lv_xm5ap_v,lv_xm5bp_v),max(lv_xm4p_v,lv_xmbp_v))),max(max(max(lv_xm8p_v,lv_xm7p_v),max(lv_xmsn_v,lv_xmtn_v)),max(max(lv_xmpn_v,lv_xm6n_v),max(lv_xm5an_v,lv_xm5bn_v)))),max(max(lv_xm4n_v,lv_xmbn_v),max(lv_xm8n_v,lv_xm7n_v)))'
.meas tran lv_boot_release_v param='max(max(max(lv_xid1n_v,lv_xid1p_v),max(lv_xid2n_v,lv_xid2p_v)),max(max(lv_xnrn1_v,lv_xnrn2_v),max(lv_xnrp1_v,lv_xnrp2_v)))'
.meas tran boot_stress_v param='max(max(lv_boot_cells_v,lv_boot_release_v),max(max(lv_mirror_v,lv_logic_v),lv_ready_v))'

* ---- printed apart: boosted gates to bulk and junctions to the substrate -------------
Bbt_gate     bt_gate     0  v=max(v(lv_gp),v(lv_gn))
Bbt_junction bt_junction 0  v=max(max(max(v(lv_gp),v(lv_gn)),max(v(lv_tp),v(lv_tn))),max(v(lv_xp),v(lv_xn)))
Bbt_msvgd    bt_msvgd    0  v=max(v(lv_gp)-v(outp),v(lv_gn)-v(outn))
.save v(bt_gate) v(bt_junction) v(bt_msvgd)
.meas tran boot_gate_bulk_v max v(bt_gate)
.meas tran boot_junction_v  max v(bt_junction)
.meas tran boot_ms_vgd_v    max v(bt_msvgd)

* ---- forward bias of every junction of the cell ------------------------------------
* NMOS diffusions to the substrate, PMOS diffusions to their VDDL well or top-plate well,
* and each top-plate well to the substrate
Bfw_sub   fw_sub   0  v=-min(min(min(min(v(lv_trkn),v(lv_trkd)),min(v(lv_bot),v(lv_midp))),min(min(v(lv_midn),v(lv_bp)),min(v(lv_bn),v(lv_xp)))),min(min(min(v(lv_xn),v(lv_gp)),min(v(lv_gn),v(lv_sfp))),min(min(v(lv_sfn),v(outp)),min(v(outn),min(v(lv_tp),v(lv_tn))))))
Bfw_vddl  fw_vddl  0  v=max(max(v(lv_trkn),v(lv_trkd)),max(v(lv_nora),v(lv_bot)))-v(vddl)
Bfw_top   fw_top   0  v=max(max(max(v(vddl)-v(lv_tp),v(lv_gp)-v(lv_tp)),v(lv_xp)-v(lv_tp)),max(max(v(vddl)-v(lv_tn),v(lv_gn)-v(lv_tn)),v(lv_xn)-v(lv_tn)))
Bfw_all   fw_all   0  v=max(max(v(fw_sub),v(fw_vddl)),v(fw_top))
.save v(fw_all)
.meas tran boot_junction_forward_all_v max v(fw_all)
