Lofter cmp_hyst: lofter_cmp hysteresis, trip points and enable hold, driven by lofter_bb
* Run: signoff sim signoff/lofter.toml cmp_hyst --corner tt
* The comparator sees what it sees in the receiver: inp = bb out (its output resistance and pole cap), inn = bb
* ref. A slow triangle on det_out (+-2 mV around rep_out at the 0.75 V common mode, 2 ms period, det-like
* 36 kohm and 1 pF sources) sweeps bb out through about +-150 mV around ref.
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
* hyst_det_mv (the same edges referred to det_out - rep_out), wake_rise_ns, wake_fall_ns.

vdd vdd 0 {vdd}

* Bias stand-in: lofter_bias's PMOS output mirror (long L) fed from a 2 uA reference, one output per block.
iref pref 0 2u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbb ib_bb pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcmp ib_cmp pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Detector stand-in: det_out and rep_out as 36 kohm sources with 1 pF hold caps; det_out carries the triangle.
vcm cm 0 0.75
vtri sp cm pwl(0 -2m 1m 2m 2m -2m 3m 2m 4m -2m 5m 2m 6m -2m)
rsp sp bin_p 36k
rsn cm bin_n 36k
chp bin_p 0 1p
chn bin_n 0 1p

xbb vdd 0 ib_bb bin_p bin_n out ref lofter_bb

* en = bias_ok: a logic driver stand-in, 1 ns edges through 1 kohm.
ven en_s 0 pwl(0 0 2m 0 2.000001m {vdd} 5m {vdd} 5.000001m 0 5.25m 0 5.250001m {vdd})
ren en_s en 1k
xcmp vdd 0 ib_cmp out ref en wake lofter_cmp
xb wake 0 0 vdd vdd wake_buf sky130_fd_sc_hd__buf_1
cpad wake 0 10p
rpad wake 0 1meg

* The test mux as in the receiver, idle (mux_en low, as in every counting frame): a0, a1 on the pair's inputs,
* a2 on bb out, so bb out carries its read follower's gate. Its bias, vg_det and the tester's load on atest.
iref_mux pref_mux 0 1u
xpref_mux pref_mux pref_mux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmux ib_mux pref_mux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvg svg 0 1.1
rvg svg vg_det 30k
cvg vg_det 0 2p
rvgd vg_det vgd 140k
xmux vdd 0 ib_mux vg_det 0 0 0 bin_p bin_n out vgd atest lofter_mux
catest atest 0 10p
ratest atest 0 10meg

.control
tran 0.5u 6m 0 0.5u
wrdata cmp_hyst.txt v(bin_p) v(bin_n) v(out) v(ref) v(wake) v(en)
.endc
.end
