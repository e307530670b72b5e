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

* The whole receiver, so that lofter_bias starts into its real loads: the front end's gate-bias replica stack
* and detector sink diode, the baseband's and comparator's tail diodes, the mux's sources, the detector gate
* networks and the mux's T-switch on vg_det, and bias_ok into the comparator's enable. Port terminated through
* the board's match (its shunt coil is the common-gate stage's DC return); the test-mux controls low, as the
* test logic holds them in reset; the tester's loads on atest and wake.
.include ../cells/lofter_rx.spice
.include board.inc
Rterm port vss 50
xmatch port rf_in vss lofter_match
xdut vdd vss rf_in wake atest bias_ok vss vss vss lofter_rx
Ratest atest vss 10meg
Catest atest vss 10p
Rwake wake vss 1meg
Cwake wake vss 10p
* bias_ok also runs to the test logic: a kit buffer as its input, and 20 fF of wire
xb bias_ok vss vss vdd vdd bok_buf sky130_fd_sc_hd__buf_1
cwok bias_ok vss 20f

* Core current: Na's drain current, the sum of its two upper units (design value 3.5 uA at tt). Start-up
* branch current: the kick device Ms plus the start-up's pull-up Mpw (all that the start-up draws once the core
* runs; Mpw is two devices in series, and the lower one, xpw2, carries the branch's current).
.save v(vdd) v(bias_ok)
.save @m.xdut.xbias.xi.xna1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xi.xna2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xi.xms.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xi.xpw2.msky130_fd_pr__pfet_01v8[id]

* 80 us: bias_ok is due before 20 us; the last 5 us show whether the core current has settled
.tran 20n 80u 0 50n

.control
run
let icore = @m.xdut.xbias.xi.xna1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xi.xna2.msky130_fd_pr__nfet_01v8[id]
let ims = abs(@m.xdut.xbias.xi.xms.msky130_fd_pr__nfet_01v8[id])
let istart = ims + abs(@m.xdut.xbias.xi.xpw2.msky130_fd_pr__pfet_01v8[id])
wrdata startup.txt icore istart v(bias_ok) v(vdd)
.endc
