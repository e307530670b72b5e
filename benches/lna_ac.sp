lna_ac: common-gate stage bandwidth, .ac against its zero-value time-constant estimate
* The whole receiver, biased by its own lofter_bias and loaded by its own detector and baseband. rf_in is
* driven by a Norton source: a unit AC current in parallel with R_s = 500 ohm, the resistance that the
* L-match presents at the carrier (matched to R_in). Its DC return is the match's shunt coil, here a
* 1 mH board coil (open at RF), and the pad's 200 fF stays on rf_in as on the board.
* Written to zvtc.txt: each node's capacitance and resistance from the operating point; to ac.txt: the
* transimpedance v(cg_out) / i_in. post_lna_ac.py sums the time constants and finds f_-3dB.
.include cells/lofter_rx.spice
.param rs_match=500
vdd vdd 0 {vdd}
xdut vdd 0 rf_in wake atest bias_ok 0 0 0 lofter_rx
Lret rf_in 0 1m
Rs rf_in rsx {rs_match}
Cs rsx 0 1u
Cpad rf_in 0 200f
Iin 0 rf_in dc 0 ac 1
Ratest atest 0 10meg
Catest atest 0 10p
Rwake wake 0 1meg
Cwake wake 0 10p
.control
op
* M1 (common gate), M2 (cascode), M3 (detector follower): small-signal values at the operating point
let gm1 = @m.xdut.xfront.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmb1 = @m.xdut.xfront.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let css1 = @m.xdut.xfront.xm1.msky130_fd_pr__nfet_01v8[css]
let cbs1 = @m.xdut.xfront.xm1.msky130_fd_pr__nfet_01v8[capbs]
let cbd1 = @m.xdut.xfront.xm1.msky130_fd_pr__nfet_01v8[capbd]
let cgd1 = @m.xdut.xfront.xm1.msky130_fd_pr__nfet_01v8[cgd]
let gm2 = @m.xdut.xfront.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmb2 = @m.xdut.xfront.xm2.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let id2 = @m.xdut.xfront.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let css2 = @m.xdut.xfront.xm2.msky130_fd_pr__nfet_01v8_lvt[css]
let cbs2 = @m.xdut.xfront.xm2.msky130_fd_pr__nfet_01v8_lvt[capbs]
let cbd2 = @m.xdut.xfront.xm2.msky130_fd_pr__nfet_01v8_lvt[capbd]
let cgd2 = @m.xdut.xfront.xm2.msky130_fd_pr__nfet_01v8_lvt[cgd]
let cgg3 = @m.xdut.xfront.xm3.msky130_fd_pr__nfet_01v8[cgg]
let cc = @c.xdut.xfront.xcc3.c1[capacitance]
let vrl = v(vdd) - v(xdut.xfront.cg_out)
echo "gm1 $&gm1" > zvtc.txt
echo "gmb1 $&gmb1" >> zvtc.txt
echo "css1 $&css1" >> zvtc.txt
echo "cbs1 $&cbs1" >> zvtc.txt
echo "cbd1 $&cbd1" >> zvtc.txt
echo "cgd1 $&cgd1" >> zvtc.txt
echo "gm2 $&gm2" >> zvtc.txt
echo "gmb2 $&gmb2" >> zvtc.txt
echo "id2 $&id2" >> zvtc.txt
echo "css2 $&css2" >> zvtc.txt
echo "cbs2 $&cbs2" >> zvtc.txt
echo "cbd2 $&cbd2" >> zvtc.txt
echo "cgd2 $&cgd2" >> zvtc.txt
echo "cgg3 $&cgg3" >> zvtc.txt
echo "cc $&cc" >> zvtc.txt
echo "vrl $&vrl" >> zvtc.txt
* wire estimates of lofter_front and the board's pad, read from the netlist
let cw_rf = @c.xdut.xfront.cw_rf[capacitance] + @cpad[capacitance]
let cw_n1 = @c.xdut.xfront.cw_n1[capacitance]
let cw_cg = @c.xdut.xfront.cw_cg[capacitance] + @c.xdut.xfront.cw_bp3[capacitance]
let cw_g3 = @c.xdut.xfront.cw_g3[capacitance]
let rs = @rs[resistance]
echo "cw_rf $&cw_rf" >> zvtc.txt
echo "cw_n1 $&cw_n1" >> zvtc.txt
echo "cw_cg $&cw_cg" >> zvtc.txt
echo "cw_g3 $&cw_g3" >> zvtc.txt
echo "rs $&rs" >> zvtc.txt
ac dec 40 1e6 1e10
wrdata ac.txt v(xdut.xfront.cg_out)
.endc
.end
