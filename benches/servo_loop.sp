lofter_front servo loop gain: cg_out's level servo, Middlebrook double injection, 100 Hz to 10 GHz
* Rows servo_phase_margin and servo_loop_gain (benches/servo_loop.py, benches/post_servo_loop.py): the phase
* margin at the loop's unity-gain frequency, and the loop gain at low frequency.
*
* The loop is opened where lofter_front closes it: the amplifier's output (the drains of XMQB and XMPO) drives
* MPL's gate pbl (with C_pb). benches/servo_loop.py writes lofter_front_open from cells/lofter_front.spice,
* the same circuit with those two drains moved to a port pbo, into the run folder, includes it in place of
* the placeholder line below, and runs this deck behind
* signoff's header and netlist. Middlebrook's method injects there twice, a series voltage (vinj) and a shunt
* current (iinj), so the real loads on both sides stay:
*   voltage run:  Tv = -v(pbo) / v(pbl)
*   current run:  Ti = i_driver / i_load, where i_load = -i(vinj) flows from pbo into pbl's side and
*                 i_driver = 1 + i(vinj) is the rest of the injected 1 A, into the amplifier's output
*   T = (Tv Ti - 1) / (Tv + Ti + 2), the return ratio of a negative-feedback loop (positive at DC).
* The operating point is the closed loop's (both injections are 0 at DC); cg_out, vdd and pbl are written
* beside T and the post script refuses a point where the servo does not hold cg_out.
* lofter_front_open is the schematic (an opened copy of the drawn cell cannot come from its extraction): the
* loop's poles are set by C_pb (1.8 pF), the amplifier's output resistance and the sense divider's 0.2 Mohm
* with the pair's gate, against which the extracted wiring of those quiet nodes is small; the carrier's nodes
* (cg_out, about 25 fF of extracted wiring) lie far above the loop's bandwidth.
LOFTER_FRONT_OPEN

vsup sup 0 {vdd}
rsup sup vdd 2
cdec vdd vss 1n
vgnd vss 0 0

xbias vdd vss ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok lofter_bias
x1 vdd vss rf_in ib_cg ib_det vg_det vgd det_out rep_out pbo pbl lofter_front_open
* v(pbl) = v(pbo) + vinj; both injections are 0 at DC, so the operating point is the closed loop's
vinj pbl pbo dc 0 ac 0
iinj vss pbo dc 0 ac 0

* Loads: the port terminated through the board's match (the common-gate stage's DC return), the baseband pair
* on the detector outputs, the bias block's other outputs into their blocks' diodes as in the receiver.
.include board.inc
Rterm port vss 50
Cw_rf rf_in vss 20f
xmatch port rf_in vss lofter_match
xbb vdd vss ib_bb det_out rep_out bb_out bb_ref lofter_bb
xcmp vdd vss ib_cmp bb_out bb_ref bias_ok wake lofter_cmp
xmux vdd vss ib_mux vg_det vss vss vss det_out rep_out bb_out vgd atest lofter_mux
Ratest atest vss 10meg
Catest atest vss 10p
Rwake wake vss 1meg
Cwake wake vss 10p
xb bias_ok vss vss vdd vdd bok_buf sky130_fd_sc_hd__buf_1

.control
op
let cg_op = v(x1.cg_out)
let vdd_op = v(vdd)
let pbl_op = v(pbl)
alter vinj ac = 1
ac dec 20 100 10g
let tv = -v(pbo) / v(pbl)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 100 10g
let ti = (1 + i(vinj)) / (-i(vinj))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
* the operating point's voltages as constant columns beside T (complex table: real, imaginary)
let cg_col = 0 * t + op1.cg_op
let vdd_col = 0 * t + op1.vdd_op
let pbl_col = 0 * t + op1.pbl_op
wrdata servo_loop.txt t cg_col vdd_col pbl_col
.endc
.end
