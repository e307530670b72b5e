lofter_bias loop gain: the constant-gm core's positive-feedback loop, Middlebrook double injection, 1 kHz to 10 GHz
* Row bias_loop (bias_loop.peak_gain_db): the largest |T| over frequency, in dB, from benches/post_bias_loop.py.
*
* The loop is opened where lofter_bias closes it: the diode Na's node na drives the gates ng of the K = 16
* device. lofter_bias_open is the same circuit with that connection brought out. Middlebrook's method injects at
* that point twice, a series voltage (vinj) and a shunt current (iinj), so the real loads on both sides stay in
* place and no replica load is needed:
*   voltage run:  Tv = -v(na) / v(ng)
*   current run:  Ti = i_driver / i_load, where i_load = -i(vinj) flows from na into the gates and
*                 i_driver = 1 + i(vinj) is the rest of the injected 1 A, into na's own side
*   T = -(Tv Ti - 1) / (Tv + Ti + 2)
* Tv, Ti and the combination take the negative-feedback sign convention; the last minus gives the positive loop's
* return ratio, which is +0.28 (-11 dB) at DC at tt. The operating point is the full cell's with its loads, and it
* is checked: the core current at that point is written beside T, and the post script refuses a point where the
* core is off or the start-up still injects.

* lofter_bias_open comes from the cell's own file (the sign-off tool supplies only cells that a deck instantiates
* by their listed name, and lofter_bias itself is not instantiated here)
.include cells/lofter_bias.spice

vsup sup 0 {vdd}
rsup sup vdd 2
cdec vdd vss 1n
vgnd vss 0 0

x1 vdd vss ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok na ng lofter_bias_open
* v(ng) = v(na) + vinj; both injections are 0 at DC, so the operating point is the closed loop's
vinj ng na dc 0 ac 0
iinj vss na dc 0 ac 0

* Loads: the receiver's other blocks, wired as cells/lofter_rx.spice wires them (its wire estimates too), so the
* core sees its real loads on every output; port terminated through the board's match, test-mux controls low
* as the test logic holds them in reset, the tester's loads on atest and wake, and bias_ok's buffer to the
* test logic.
.include board.inc
Rterm port vss 50
Cw_rf rf_in vss 20f
xmatch port rf_in vss lofter_match
xfront vdd vss rf_in ib_cg ib_det vg_det vgd det_out rep_out lofter_front
xbb    vdd vss ib_bb det_out rep_out bb_out bb_ref lofter_bb
xcmp   vdd vss ib_cmp bb_out bb_ref bias_ok wake lofter_cmp
xmux   vdd vss ib_mux vg_det vss vss vss det_out rep_out bb_out vgd atest lofter_mux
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
Ratest atest vss 10meg
Catest atest vss 10p
Rwake wake vss 1meg
Cwake wake vss 10p
xb bias_ok vss vss vdd vdd bok_buf sky130_fd_sc_hd__buf_1
cwok bias_ok vss 20f

.control
op
* core current (Na: its two upper units) and start-up branch current (Ms plus Mpw, whose two series devices
* carry one current: xpw2's) at the operating point
let icore = @m.x1.xna1.msky130_fd_pr__nfet_01v8[id] + @m.x1.xna2.msky130_fd_pr__nfet_01v8[id]
let istart = abs(@m.x1.xms.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xpw2.msky130_fd_pr__pfet_01v8[id])
alter vinj ac = 1
ac dec 20 1k 10g
let tv = -v(na) / v(ng)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1k 10g
let ti = (1 + i(vinj)) / (-i(vinj))
let t = -(ac1.tv * ti - 1) / (ac1.tv + ti + 2)
* the operating point's currents as constant columns beside T (complex table: real, imaginary)
let icore_op = 0 * t + op1.icore
let istart_op = 0 * t + op1.istart
wrdata bias_loop.txt t icore_op istart_op
.endc
