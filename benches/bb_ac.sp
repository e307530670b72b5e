Lofter bb_ac: lofter_bb gain, output pole and offset at the detector's common mode, loaded by lofter_cmp
* Run: signoff sim signoff/lofter.toml bb_ac --corner tt
* The pair's inputs come from det-like sources (36 kohm, 1 pF hold cap) at a 0.75 V common mode; its outputs
* drive lofter_cmp (enabled), whose wake output carries a kit buffer and the tester's 10 pF || 1 Mohm.
* A DC sweep of det_out (+-1 mV) gives out - ref at inp = inn; .ac (100 Hz to 100 MHz) gives
* (out - ref) / (inp - inn). Figures (benches/post_bb_ac.py): gain_db, pole_khz, dc_offset_mv, and, printed
* only: gain_dc_db, bb_idd_ua, cmp_idd_ua.

vdd vdd 0 {vdd}
* Block supplies through 0 V ammeters.
vabb vdd vdd_bb 0
vacmp vdd vdd_cmp 0

* Bias stand-in: lofter_bias's PMOS output mirror (long L) fed from a 2 uA reference, one output per block.
iref pref 0 2u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbb ib_bb_s pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcmp ib_cmp_s pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vaibb ib_bb_s ib_bb 0
vaicmp ib_cmp_s ib_cmp 0

* Detector stand-in: det_out and rep_out as 36 kohm sources with 1 pF hold caps at the 0.75 V common mode.
* vp sweeps det_out for the DC figures; .ac drives the two sides in antiphase.
vcm cm 0 0.75
vp sp cm dc 0 ac 0.5
vn sn cm dc 0 ac 0.5 180
rsp sp inp 36k
rsn sn inn 36k
chp inp 0 1p
chn inn 0 1p

xbb vdd_bb 0 ib_bb inp inn out ref lofter_bb

* Load: the comparator, enabled (en = bias_ok high through its driver's 1 kohm), and its wake load.
ven en_s 0 {vdd}
ren en_s en 1k
xcmp vdd_cmp 0 ib_cmp out ref en wake lofter_cmp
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
xmux vdd 0 ib_mux vg_det 0 0 0 inp inn out vgd atest lofter_mux
catest atest 0 10p
ratest atest 0 10meg

* Start the comparator in its low state (trip above inn), as it idles in the receiver.
.nodeset v(xcmp.x)=1.5

.control
dc vp -1m 1m 0.25m
wrdata bb_dc.txt v(inp) v(inn) v(out) v(ref) i(vabb) i(vaibb) i(vacmp) i(vaicmp)
ac dec 20 100 100meg
wrdata bb_ac.txt v(inp) v(inn) v(out) v(ref)
.endc
.end
