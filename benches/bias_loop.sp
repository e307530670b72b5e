lofter_bias loop gain: the constant-gm core's positive-feedback loop, Middlebrook double injection, 1 kHz to 10 GHz
* Row bias_loop (bias_loop.peak_gain_db): the largest |T| over frequency, in dB, from benches/post_bias_loop.py.
*
* The loop is opened where lofter_bias closes it: the unit diode's node na drives the gates ng of the K = 16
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

* Loads as in benches/startup.sp (the receivers' diodes, the vg_det networks' DC load, bias_ok's gates)
xlcg ib_cg ib_cg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xldet ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbb ib_bb ib_bb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlmux ib_mux ib_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrga vg_det nrg vss sky130_fd_pr__res_high_po w=0.35 l=250
xrgb vg_det nrg vss sky130_fd_pr__res_high_po w=0.35 l=250
xsink nrg nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsref nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
iref vss nref 0.1u
xb bias_ok vss vss vdd vdd bok_buf sky130_fd_sc_hd__buf_1
xenp en_n bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn en_n bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwok bias_ok vss 20f

.control
op
* core current (unit device Na) and start-up branch current (Ms plus Mpw) at the operating point
let icore = @m.x1.xna.msky130_fd_pr__nfet_01v8[id]
let istart = abs(@m.x1.xms.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xpw.msky130_fd_pr__pfet_01v8[id])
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
