lofter_bias start-up: 10 us supply ramp, core current, start-up branch current, bias_ok
* Row bias_startup (startup.t_start_us): time from the ramp's start until the core current enters and stays
* within 5% of its settled value. The post script benches/post_startup.py makes the figures from startup.txt.

* Board supply: a 10 us ramp from 0 to {vdd} starting at t = 0, through 2 ohm of source and wiring resistance,
* with 1 nF of decoupling (board and on-chip estimate).
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 2
cdec vdd vss 1n

* vss is the chip's ground return, tied to the board's ground
vgnd vss 0 0

x1 vdd vss ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok lofter_bias

* Loads as in the receivers. ib_cg: lofter_front's gate-bias replica diode, nfet W 8 L 0.15 (M1/10).
xlcg ib_cg ib_cg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ib_det, ib_mux (1 uA) and ib_bb, ib_cmp (2 uA): NMOS diodes at 0.66 to 0.72 V over the corners
xldet ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbb ib_bb ib_bb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlmux ib_mux ib_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vg_det: the two gate networks (250 kohm res_high_po each) to a node sunk by 0.1 uA, an NMOS standing in for
* the networks' DC load; the tester's 0.1 uA reference sets its gate
xrga vg_det nrg vss sky130_fd_pr__res_high_po w=0.35 l=250
xrgb vg_det nrg vss sky130_fd_pr__res_high_po w=0.35 l=250
xsink nrg nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsref nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
iref vss nref 0.1u
* bias_ok: a kit buffer, the comparator's enable gate (an inverter input of minimum devices) and 20 fF of wire
xb bias_ok vss vss vdd vdd bok_buf sky130_fd_sc_hd__buf_1
xenp en_n bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn en_n bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwok bias_ok vss 20f

* Core current: the unit device Na's drain current (design value 3.5 uA at tt). Start-up branch current: the
* kick device Ms plus the start-up's pull-up Mpw (all that the start-up draws once the core runs).
.save v(vdd) v(bias_ok)
.save @m.x1.xi.xna.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xi.xms.msky130_fd_pr__nfet_01v8[id] @m.x1.xi.xpw.msky130_fd_pr__pfet_01v8[id]

* 80 us: bias_ok is due before 20 us; the last 5 us show whether the core current has settled
.tran 20n 80u 0 50n

.control
run
let icore = @m.x1.xi.xna.msky130_fd_pr__nfet_01v8[id]
let istart = abs(@m.x1.xi.xms.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xi.xpw.msky130_fd_pr__pfet_01v8[id])
wrdata startup.txt icore istart v(bias_ok) v(vdd)
.endc
