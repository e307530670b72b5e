Lofter cmp_hyst: lofter_cmp hysteresis, trip points and enable hold, driven by lofter_bb, biased by lofter_bias
* Run: signoff sim signoff/lofter.toml cmp_hyst --corner tt
* The comparator sees what it sees in the receiver (wired as in cells/lofter_rx.spice): lofter_bias sources
* ib_cmp, ib_bb, ib_mux and the detector's bias and vg_det; lofter_front, its input terminated through the
* board's match, gives det_out and rep_out (their real DC level, source impedance and hold caps); inp = bb out
* (its output resistance and pole cap), inn = bb ref; the test mux idles on the same nodes.
* The test stimulus rides in series with det_out at the baseband pair's gate (no DC current flows there): vofs
* cancels the front's designed imbalance (taken from the operating point), and a slow triangle (+-2 mV around
* balance, 2 ms period) sweeps bb out through about +-150 mV around ref.
*   0 to 2 ms     en low: one full triangle; wake must not move.
*   2 to 4 ms     en high (1 ns edge at 2 ms, at the triangle's foot): wake rises and falls once each.
*   4 to 6 ms     en high until the triangle's top at 5 ms (wake high), then low for 0.25 ms: wake must fall
*                 and stay low; en rises again at 5.25 ms with the comparator still high, so wake rises; the
*                 comparator then takes wake down on the way down.
* The wake edges that follow en's edges (at breakpoints, so finely stepped) give the rise and fall times of
* the wake driver into its load; the comparator's own edges fall between 0.5 us time steps and give the trip
* points, taken from the input's trend just before each edge.
* wake carries a kit buffer and the tester's 10 pF || 1 Mohm. Figures (benches/post_cmp_hyst.py): hyst_mv,
* trip_up_mv, trip_dn_mv (at the comparator's input, relative to inn), en_hold_edges; printed only:
* hyst_det_mv (the same edges referred to the pair's input, det_out - rep_out plus the stimulus), wake_rise_ns,
* wake_fall_ns.

* Board supply through 2 ohm with 1 nF of decoupling, as in the start-up bench.
vsup sup 0 {vdd}
rsup sup vdd 2
cdec vdd 0 1n

xbias vdd 0 ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok lofter_bias
Rterm port 0 50
Cw_rf rf_in 0 20f
xmatch port rf_in 0 lofter_match
xfront vdd 0 rf_in ib_cg ib_det vg_det vgd det_out rep_out lofter_front

* Stimulus in series with the pair's gates: vofs holds bin_p = bin_n at DC (set from the operating point, the
* front's designed imbalance), vtri carries the triangle.
vofs bin_p tp dc 0
vtri tp det_out pwl(0 -2m 1m 2m 2m -2m 3m 2m 4m -2m 5m 2m 6m -2m)
vn bin_n rep_out 0
xbb vdd 0 ib_bb bin_p bin_n out ref lofter_bb

* en: a logic driver (1 ns edges through 1 kohm) in place of bias_ok, so that the bench can take it low and high
* while the bias runs; the real bias_ok drives its own receiver load.
ven en_s 0 pwl(0 0 2m 0 2.000001m {vdd} 5m {vdd} 5.000001m 0 5.25m 0 5.250001m {vdd})
ren en_s en 1k
xcmp vdd 0 ib_cmp out ref en wake lofter_cmp
xmux vdd 0 ib_mux vg_det 0 0 0 det_out rep_out out vgd atest lofter_mux

* The receiver's wire estimates (cells/lofter_rx.spice) and its outside loads.
.include board.inc
Cw_icg ib_cg 0 10f
Cw_idet ib_det 0 10f
Cw_ibb ib_bb 0 10f
Cw_icmp ib_cmp 0 10f
Cw_imux ib_mux 0 10f
Cw_vgdet vg_det 0 15f
Cw_vgd vgd 0 5f
Cw_det det_out 0 4f
Cw_rep rep_out 0 4f
Cw_bbo out 0 4f
Cw_bbr ref 0 4f
xb wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1
cpad wake 0 10p
rpad wake 0 1meg
xbok bias_ok 0 0 vdd vdd bok_buf sky130_fd_sc_hd__buf_1
cwok bias_ok 0 20f
catest atest 0 10p
ratest atest 0 10meg

.save v(bin_p) v(bin_n) v(out) v(ref) v(wake) v(en) v(det_out) v(rep_out)

.control
op
let x0 = v(rep_out) - v(det_out)
set x0v = $&x0
alter vofs dc = $x0v
tran 0.5u 6m 0 0.5u
wrdata cmp_hyst.txt v(bin_p) v(bin_n) v(out) v(ref) v(wake) v(en)
.endc
.end
