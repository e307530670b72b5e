* lofter_rx: the Lofter receiver, wiring the leaf blocks (hand-written). Not a listed cell: benches include it.
* ports: vdd vss rf_in wake atest bias_ok mux_en mux_sel0 mux_sel1
*   rf_in    from the off-core L-match (its shunt coil is the common-gate stage's DC return)
*   wake     comparator output, held low until bias_ok
*   atest    analog test pad (test mux common node)
*   bias_ok  bias core up, its RC delay passed and the supply above its 1.45 to 1.55 V trip (to the test logic)
*   mux_en, mux_sel0, mux_sel1  from the test logic
.subckt lofter_rx vdd vss rf_in wake atest bias_ok mux_en mux_sel0 mux_sel1
xbias  vdd vss ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok lofter_bias
xfront vdd vss rf_in ib_cg ib_det vg_det vgd det_out rep_out lofter_front
xbb    vdd vss ib_bb det_out rep_out bb_out bb_ref lofter_bb
xcmp   vdd vss ib_cmp bb_out bb_ref bias_ok wake lofter_cmp
xmux   vdd vss ib_mux vg_det mux_en mux_sel0 mux_sel1 det_out rep_out bb_out vgd atest lofter_mux
* Wire estimates between blocks (fF): bias lines run about 150 um each (10), the detector outputs and the
* baseband outputs about 60 um (4), the force line to the mux 80 um (5), vg_det to three blocks (15), and the
* rf_in route from the pad ring to lofter_front (20).
Cw_rf rf_in vss 20f
Cw_icg ib_cg vss 10f
Cw_idet ib_det vss 10f
Cw_ibb ib_bb vss 10f
Cw_icmp ib_cmp vss 10f
Cw_imux ib_mux vss 10f
Cw_vgdet vg_det vss 15f
Cw_vgd vgd vss 5f
Cw_det det_out vss 4f
Cw_rep rep_out vss 4f
Cw_bbo bb_out vss 4f
Cw_bbr bb_ref vss 4f
.ends lofter_rx
