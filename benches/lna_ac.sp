lna_ac: common-gate stage bandwidth, .ac against its zero-value time-constant estimate
* The whole receiver, biased by its own lofter_bias and loaded by its own detector and baseband. rf_in is
* driven by a Norton source: an AC current in parallel with R_s = 500 ohm, the resistance that the L-match
* presents at the carrier (matched to R_in). Its DC return is the match's shunt coil, here a 1 mH board coil
* (open at RF), and the pad's 200 fF stays on rf_in as on the board.
* Every figure comes from node voltages, so the bench runs unchanged on the extracted core (its devices are
* renamed, its nets keep their names). Six .ac runs, each injecting 1 A of AC current at one node:
*   at rf_in, n1, cg_out in turn, the other nodes as they are: the resistance that each node sees with the
*     capacitors open (its admittance at 20 MHz, where every node capacitor is open against its resistance
*     and the servo of cg_out's level no longer acts),
*     and, from the rf_in run, the transimpedance v(cg_out) / i_in for f_-3dB;
*   at rf_in, n1, cg_out in turn, the other two held at AC ground by 1 uF (open at DC, so the operating point
*     stays): each node's own capacitance, at 200 MHz (where the detector's gate sits behind C_c as a
*     capacitor, not behind R_g).
* post_lna_ac.py takes the board coil's admittance out at rf_in, sums the time constants C R and finds f_-3dB.
.include cells/lofter_rx.spice
.param rs_match=500 lret=1m
vdd vdd 0 {vdd}
xdut vdd 0 rf_in wake atest bias_ok 0 0 0 lofter_rx
Lret rf_in 0 {lret}
Rs rf_in rsx {rs_match}
Cs rsx 0 1u
Cpad rf_in 0 200f
Iin 0 rf_in dc 0 ac 1
In1 0 xdut.xfront.n1 dc 0 ac 0
Icg 0 xdut.xfront.cg_out dc 0 ac 0
* AC shorts, switched in by alter (1 aF while open)
Csrf rf_in 0 1e-18
Csn1 xdut.xfront.n1 0 1e-18
Cscg xdut.xfront.cg_out 0 1e-18
Ratest atest 0 10meg
Catest atest 0 10p
Rwake wake 0 1meg
Cwake wake 0 10p
.control
let lr = @lret[inductance]
echo "lret $&lr" > board.txt
* open: transimpedance, rf_in's resistance
ac dec 40 1e6 1e10
wrdata ac.txt v(xdut.xfront.cg_out) v(rf_in)
alter @iin[acmag]=0
alter @in1[acmag]=1
ac dec 40 1e6 1e10
wrdata rn1.txt v(xdut.xfront.n1)
alter @in1[acmag]=0
alter @icg[acmag]=1
ac dec 40 1e6 1e10
wrdata rcg.txt v(xdut.xfront.cg_out)
* each node alone, the other two at AC ground
alter @csrf[capacitance]=1e-6
alter @csn1[capacitance]=1e-6
ac dec 40 1e6 1e10
wrdata ccg.txt v(xdut.xfront.cg_out)
alter @icg[acmag]=0
alter @in1[acmag]=1
alter @csn1[capacitance]=1e-18
alter @cscg[capacitance]=1e-6
ac dec 40 1e6 1e10
wrdata cn1.txt v(xdut.xfront.n1)
alter @in1[acmag]=0
alter @iin[acmag]=1
alter @csrf[capacitance]=1e-18
alter @csn1[capacitance]=1e-6
ac dec 40 1e6 1e10
wrdata crf.txt v(rf_in)
.endc
.end
