Lofter mux_read: lofter_mux read channels, force channel and switching kicks, in the receiver
* Run: signoff sim signoff/lofter.toml mux_read --corner tt
* The mux sits in the whole receiver, biased as on the chip: lofter_bias feeds ib_mux and the real vg_det, and
* a0, a1, a2 and f are the real det_out, rep_out, bb out and vgd of lofter_front and lofter_bb. The blocks are
* wired as in cells/lofter_rx.spice (with its wire estimates), written out here so that the mux's supply and
* its bias input pass through ammeters. Each block carries its next stage: the port terminated through the
* board's match, wake into the tester's 10 pF || 1 Mohm, bias_ok into the logic's kit buffer, and atest into
* the pad's cable and tester load, 10 pF || 10 Mohm, always. The tester's force source (1.46 V, the middle
* of vg_det's 1.41 to 1.48 V over the corners, through 50 ohm) reaches atest through the tester's relay only
* while it forces. en, sel0 and sel1 come from the test logic through kit buffers (sources with 1 ns edges into
* sky130_fd_sc_hd__buf_1). The supply is on from the start: the run starts from the receiver's operating point.
*   0 to 10 us      en low, sel 0; atest drains to 0 V through the tester's load
*   10 us           en high: the follower powers up 25 to 60 us later; read a0 (sampled 150 to 160 us)
*   160 us          sel 1: read a1 (sampled 230 to 240 us)
*   240 us          sel 2: read a2 (sampled 310 to 320 us)
*   320 us          sel 3: force; the relay closes at 322 us, once code 2's output switch has opened and
*                   before the T-switch conducts, so vgd meets the tester's level, not what com held
*                   (f and com sampled 389 to 399 us)
*   400 us          relay open; 410 us sel 0 (det_out's input switch closes over 25 to 40 us, and the follower
*                   then lifts com back to det_out's level); 490 us en low (switched off; the follower powers
*                   down over the next 50 us); run ends at 590 us
* Each selection is held until it has settled before the next change, as the tester's program does.
* Figures (benches/post_mux_read.py): read_error_mv, force_error_mv, kick_mv; printed only: kick_a2_mv,
* kick_f_mv, read_a2_error_mv, mux_idd_off_ua, mux_idd_on_ua.

vdd vdd 0 {vdd}
vamux vdd vdd_mux 0
vaimux ib_mux_b ib_mux 0

* The receiver (cells/lofter_rx.spice), the mux on its ammeters.
xbias  vdd 0 ib_cg ib_det ib_bb ib_cmp ib_mux_b vg_det bias_ok lofter_bias
xfront vdd 0 rf_in ib_cg ib_det vg_det vgd det_out rep_out lofter_front
xbb    vdd 0 ib_bb det_out rep_out bb_out bb_ref lofter_bb
xcmp   vdd 0 ib_cmp bb_out bb_ref bias_ok wake lofter_cmp
xmux   vdd_mux 0 ib_mux vg_det en sel0 sel1 det_out rep_out bb_out vgd atest lofter_mux
Cw_icg ib_cg 0 10f
Cw_idet ib_det 0 10f
Cw_ibb ib_bb 0 10f
Cw_icmp ib_cmp 0 10f
Cw_imux ib_mux 0 10f
Cw_vgdet vg_det 0 15f
Cw_vgd vgd 0 5f
Cw_det det_out 0 4f
Cw_rep rep_out 0 4f
Cw_bbo bb_out 0 4f
Cw_bbr bb_ref 0 4f

* Next stages: the board's match on the terminated port, the tester on wake, the logic on bias_ok.
.include board.inc
Rterm port 0 50
xmatch port rf_in 0 lofter_match
Rwake wake 0 1meg
Cwake wake 0 10p
xbok bias_ok 0 0 vdd vdd bok_buf sky130_fd_sc_hd__buf_1
cwok bias_ok 0 20f

* The tester on atest: cable and load always; the force source through the relay from 322 to 400 us.
ccom atest 0 10p
rcom atest 0 10meg
vforce sforce 0 1.46
rforce sforce fcab 50
srelay fcab atest relay 0 relay_sw
vrelay relay 0 pwl(0 0 322u 0 322.001u 1 400u 1 400.001u 0)
.model relay_sw sw vt=0.5 vh=0.1 ron=1 roff=1e13

* Test logic outputs through kit buffers.
ven en_s 0 pwl(0 0 10u 0 10.001u {vdd} 490u {vdd} 490.001u 0)
vs0 sel0_s 0 pwl(0 0 160u 0 160.001u {vdd} 240u {vdd} 240.001u 0 320u 0 320.001u {vdd} 410u {vdd} 410.001u 0)
vs1 sel1_s 0 pwl(0 0 240u 0 240.001u {vdd} 410u {vdd} 410.001u 0)
xben en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbs0 sel0_s 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
xbs1 sel1_s 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
* Route from the logic to the mux (estimate).
cwen en 0 20f
cws0 sel0 0 20f
cws1 sel1 0 20f

.option method=gear
* (Gear integration: the trapezoidal rule rings from point to point on the supply ammeter here.)
.save v(det_out) v(rep_out) v(bb_out) v(vgd) v(vg_det) v(atest) v(en) v(sel0) v(sel1) v(relay) i(vamux) i(vaimux)
.control
tran 0.1u 590u 0 0.1u
wrdata mux_read.txt v(det_out) v(rep_out) v(bb_out) v(vgd) v(vg_det) v(atest) v(en) v(sel0) v(sel1) v(relay) i(vamux) i(vaimux)
.endc
.end
