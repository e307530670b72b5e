Lofter bb_ac: lofter_bb gain, output pole and offset, biased by lofter_bias, fed by lofter_front, loaded by lofter_cmp
* Run: signoff sim signoff/lofter.toml bb_ac --corner tt
* The baseband sits in the receiver as it is wired in cells/lofter_rx.spice: lofter_bias sources ib_bb, ib_cmp,
* ib_mux and the detector's bias and vg_det; lofter_front, its input terminated through the board's match,
* gives det_out and rep_out (their real DC level, source impedance and hold caps); lofter_cmp, enabled by the
* real bias_ok, loads out and ref, and its wake output carries a kit buffer and the tester's 10 pF || 1 Mohm.
* The test stimulus is a pair of bench sources in series with det_out and rep_out at the pair's gates (no DC
* current flows there): vp holds inp = inn at DC, taken from the operating point (the front's designed
* imbalance X puts det_out about 10 mV below rep_out at idle), and the sweep and the .ac drive ride on it.
* A DC sweep of vp (+-1 mV about balance) gives out - ref at inp = inn; .ac (100 Hz to 100 MHz, the two sides in
* antiphase) gives (out - ref) / (inp - inn). Figures (benches/post_bb_ac.py): gain_db, pole_khz, dc_offset_mv,
* and, printed only: gain_dc_db, bb_idd_ua, cmp_idd_ua, ib_bb_ua. bb_wide.txt and bb_noise.txt are the model
* bench's (it runs this deck as one of its block runs, with model_runs = 1; see the end of the deck).

* Board supply through 2 ohm with 1 nF of decoupling, as in the start-up bench.
vsup sup 0 {vdd}
rsup sup vdd 2
cdec vdd 0 1n
* Block supplies and bias inputs through 0 V ammeters.
vabb vdd vdd_bb 0
vacmp vdd vdd_cmp 0
vaibb ib_bb_s ib_bb 0
vaicmp ib_cmp_s ib_cmp 0

xbias vdd 0 ib_cg ib_det ib_bb_s ib_cmp_s ib_mux vg_det bias_ok lofter_bias
Rterm port 0 50
Cw_rf rf_in 0 20f
xmatch port rf_in 0 lofter_match
xfront vdd 0 rf_in ib_cg ib_det vg_det vgd det_out rep_out lofter_front

* Stimulus in series with the pair's gates.
vp inp det_out dc 0 ac 0.5
vn inn rep_out dc 0 ac 0.5 180
xbb vdd_bb 0 ib_bb inp inn out ref lofter_bb
xcmp vdd_cmp 0 ib_cmp out ref bias_ok wake lofter_cmp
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

* Start the comparator in its low state (trip above inn), as it idles in the receiver and as it stands before a
* rising trip. Within its hysteresis band it is bistable, and its state moves the pole by about 2.5% (its input
* pair's operating point): the .ac table carries the state that the operating point found, and the post script
* refuses a high one.
.nodeset v(xcmp.x)={vdd} v(xcmp.comp)=0 v(wake)=0

.param model_runs=0
.csparam model_runs={model_runs}
.control
op
* the balance point: vp = rep_out - det_out puts inp = inn
let x0 = v(rep_out) - v(det_out)
let lo = x0 - 1m
let hi = x0 + 1m
set x0v = $&x0
dc vp $&lo $&hi 0.25m
wrdata bb_dc.txt v(inp) v(inn) v(out) v(ref) i(vabb) i(vaibb) i(vacmp) i(vaicmp)
alter vp dc = $x0v
* the operating point that .ac linearises about (the same solve): the comparator's state node comp
op
let comp_op = v(xcmp.comp)
ac dec 20 100 100meg
let comp = 0 * v(out) + op2.comp_op
wrdata bb_ac.txt v(inp) v(inn) v(out) v(ref) comp
* For the model bench only (benches/model_bench.py runs this deck with model_runs = 1): the DC transfer over
* +-25 mV about balance (out - ref to its limits both ways), and the output noise density of out - ref from
* 1 kHz to 10 MHz about balance (.noise; the comparator low, as above). The bb_ac bench's rows read neither,
* and under the sign-off's HSPICE compatibility (ngbehavior hsa) the 501-point sweep took 140 to 190 s of the
* bench's run at each corner (about 5 s under plain ngspice settings, scratch runs): the bench leaves both out.
if model_runs > 0
  let wlo = $x0v - 25m
  let whi = $x0v + 25m
  dc vp $&wlo $&whi 0.1m
  wrdata bb_wide.txt v(inp) v(inn) v(out) v(ref)
  alter vp dc = $x0v
  noise v(out,ref) vp dec 20 1k 10meg
  setplot previous
  wrdata bb_noise.txt onoise_spectrum
end
.endc
.end
