Lofter mux_read: lofter_mux read channels, force channel and switching kicks
* Run: signoff sim signoff/lofter.toml mux_read --corner tt
* Sources: a0 and a1 as det_out and rep_out (0.75 V and 0.76 V through 36 kohm, 1 pF hold caps); a2 as bb out
* (0.9 V through 100 kohm, 0.6 pF: bb's pole cap); vg_det 1.1 V through 30 kohm with its 2 pF bypass (a diode
* node at 1 uA); f fed from vg_det through 140 kohm, with 0.3 pF for the detector gate network. com carries the
* tester's cable, 10 pF || 10 Mohm, always; the tester's force source (vg_det + 15 mV through 50 ohm) reaches
* com through the tester's relay only while it forces. en, sel0 and sel1 come from the test logic through kit
* buffers (sources with 1 ns edges into sky130_fd_sc_hd__buf_1).
*   0 to 10 us      en low, sel 0; com drains to 0 V through the tester's load
*   10 us           en high: the followers power up 25 to 60 us later; read a0 (sampled 150 to 160 us)
*   160 us          sel 1: read a1 (sampled 230 to 240 us)
*   240 us          sel 2: read a2 (sampled 310 to 320 us)
*   320 us          sel 3: force; the relay closes at 330 us (f and com sampled 390 to 400 us)
*   400 us          relay open; 410 us sel 0; 440 us en low (switched off; the followers power down over the
*                   next 50 us); run ends at 540 us
* Each selection is held until it has settled before the next change, as the tester's program does.
* Figures (benches/post_mux_read.py): read_error_mv, force_error_mv, kick_mv; printed only: kick_a2_mv,
* kick_f_mv, read_a2_error_mv, mux_idd_off_ua, mux_idd_on_ua.

vdd vdd 0 {vdd}
vamux vdd vdd_mux 0

* Bias stand-in: lofter_bias's PMOS output (long L) from a 1 uA reference.
iref pref 0 1u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmux ib_mux_s pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vaimux ib_mux_s ib_mux 0

* Read sources.
va0 s0 0 0.75
ra0 s0 a0 36k
ca0 a0 0 1p
va1 s1 0 0.76
ra1 s1 a1 36k
ca1 a1 0 1p
va2 s2 0 0.9
ra2 s2 a2 100k
ca2 a2 0 0.6p

* vg_det and the detector gate node f.
vvg svg 0 1.1
rvg svg vg_det 30k
cvg vg_det 0 2p
rf vg_det f 140k
cf f 0 0.3p

* The tester on com: cable and load always; the force source through the relay from 330 to 400 us.
ccom com 0 10p
rcom com 0 10meg
vforce sforce 0 1.115
rforce sforce fcab 50
srelay fcab com relay 0 relay_sw
vrelay relay 0 pwl(0 0 330u 0 330.001u 1 400u 1 400.001u 0)
.model relay_sw sw vt=0.5 vh=0.1 ron=1 roff=1e13

* Test logic outputs through kit buffers.
ven en_s 0 pwl(0 0 10u 0 10.001u {vdd} 440u {vdd} 440.001u 0)
vs0 sel0_s 0 pwl(0 0 160u 0 160.001u {vdd} 240u {vdd} 240.001u 0 320u 0 320.001u {vdd} 410u {vdd} 410.001u 0)
vs1 sel1_s 0 pwl(0 0 240u 0 240.001u {vdd} 410u {vdd} 410.001u 0)
xben en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbs0 sel0_s 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
xbs1 sel1_s 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
* Route from the logic to the mux (estimate).
cwen en 0 20f
cws0 sel0 0 20f
cws1 sel1 0 20f

xmux vdd_mux 0 ib_mux vg_det en sel0 sel1 a0 a1 a2 f com lofter_mux

.option method=gear
* (Gear integration: the trapezoidal rule rings from point to point on the supply ammeter here.)
.control
tran 0.1u 540u 0 0.1u
wrdata mux_read.txt v(a0) v(a1) v(a2) v(f) v(vg_det) v(com) v(en) v(sel0) v(sel1) v(relay) i(vamux) i(vaimux)
.endc
.end
