front_swing: detector swing det_out - rep_out of lofter_front alone, a {prf_dbm} dBm tone through the L-match
* The front end biased by the real lofter_bias (no ideal source in between; its schematic, included here as
* part of the bench, since it has no layout yet), fed from the board: 50 ohm
* generator (rf_source.inc), the L-match and pad (board.inc), and the receiver's pad-ring route to rf_in (20 fF,
* lofter_rx's estimate). Supply: 10 us ramp through 0.5 ohm with 1 nF of board decoupling, as in burst.sp.
* The bias settles by 20 us (bias_startup); the tone starts at 30 us and lasts past the end of the run (34 us).
* Figure: det_swing_mv = mean of det_out - rep_out over the tone's fourth microsecond (33 to 34 us) less its
* mean over the 2 us before the tone (28 to 30 us), in mV. Only lofter_front's ports are probed.
* swing_over_trip = det_swing_mv over the receiver's wake trip, the detector difference at which wake rises
* (its threshold X plus half the comparator's hysteresis): taken as 10.7 mV, the nominal trip at ss_hot (X
* 10.40 mV from bench quiet and hysteresis 0.5 mV from bench cmp_hyst, both at ss_hot on the receiver, the
* whole CI run that the design notes name). Over mismatch at ss_hot it shows a signal path that has lost its
* headroom (a -40 dBm burst was lost where cg_out's DC level left M2 in triode: 9.87 mV of swing).
* The bias block's other outputs (ib_bb, ib_cmp, ib_mux) are left open: their mirrors then carry no current,
* and the core does not see them. det_out and rep_out carry no baseband or mux load here.
.param tb=30u b0=1 b1=1 b2=1 b3=1
.param pdbm={prf_dbm}
.param vemf={2*sqrt(2*50*1e-3*pwr(10, pdbm/10))}
.include rf_source.inc
.include board.inc
.include ../cells/lofter_bias.spice

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
xmatch port rf_in 0 lofter_match
Cw_rf rf_in 0 20f
xbias vdd 0 ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok lofter_bias
xfront vdd 0 rf_in ib_cg ib_det vg_det vgd det_out rep_out lofter_front
Cbias_ok bias_ok 0 10f

* A rectified carrier needs a converged solve: reltol 1e-5 gives the detector output within 1% of 1e-6 and
* 1e-7 whatever the step (Lofter design notes, front end, item 2).
* KLU as the linear solver: 23.5075 against 23.5099 mV of swing at tt, -40 dBm, 8% less processor time (scratch
* copies of a run folder, design notes, speed).
.options reltol=1e-5 klu
* Step: at most 20 ns (tran's fourth argument; the print step, 1 ns, bounded it before): the 30 us before the
* tone need no finer step, and at the tone the envelope's breakpoints and the solver's truncation-error
* control take the RF time points. The seven runs that CI makes (tt, ss_cold, ff_hot; four samples at ss_hot)
* read det_swing_mv within 0.05% of the 1 ns bound (19.539 against 19.549 mV the most apart), in 23% less
* processor time (`signoff sim signoff/lofter-front.toml front_swing`, against the whole CI run of 31aa3bc).
.save v(det_out) v(rep_out) v(env)
.control
tran 1n 34u 0 20n
let dd = v(det_out) - v(rep_out)
meas tran dd_idle avg dd from=28u to=30u
meas tran dd_tone avg dd from=33u to=34u
let det_swing_mv = (dd_tone - dd_idle) * 1e3
echo "det_swing_mv = $&det_swing_mv"
let swing_over_trip = det_swing_mv / 10.7
echo "swing_over_trip = $&swing_over_trip"
.endc
.end
