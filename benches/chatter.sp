chatter: wake edges per threshold crossing on a slow noisy force ramp through the threshold and back
* The whole receiver as bench quiet wires it (lofter_rx, the board's match with the port terminated, the test
* logic and the tester on the test port and atest). No carrier: the detector is moved through the wake
* threshold by the production tester's force channel (atest through the test mux's T-switch onto vgd), with
* the receiver's own noise added to the force.
* Tester, as in bench quiet up to 165 us: PMU at 1.30 V from 20 us, open-pin calibration at 50 us, write
* mux_en = 1, mux_sel = 3 at 55 us (tester_quiet.inc), three compensated reads of vgd (70 to 160 us), the held
* read forced from 160 us. Then:
*   approach  from 165 us the force rises at the production ramp's 0.15 mV/us at the gate (0.1 mV/us at the
*             detector) until wake's first rising edge; 0.5 us after it the ramp's value (hr) and the time (th)
*             are held, and the force falls back at the same slope by lo_g: a crossing up and back at the
*             production slope (approach_edges, printed).
*   cycles    from that bottom the force runs a triangle between lo_g below and up_g above the held value at
*             sslow, 0.02 mV/us at the detector (0.031 mV/us at the gate): one noise sigma of the detector
*             difference (0.15 mV rms) in 7.5 us, nine baseband time constants, so the noise ranges over its
*             whole spread while the ramp crosses the hysteresis (0.53 mV at the detector). cyc counts the
*             bottoms passed: 0 on the approach, k in the k-th cycle (bottom to bottom: one crossing up through
*             the rising trip and back down through the falling). The run stops at the bottom that ends the
*             second cycle (cyc above 2.5); the three values of nseed give six slow crossings.
*   window    lo_g 3 mV and up_g 2 mV at the gate (1.95 and 1.3 mV at the detector): the approach's edge
*             comes at most a few noise sigma before the rising trip and a baseband lag (0.1 mV) after it, so
*             the top passes the rising trip by about 1 mV at the detector (7 sigma) and the bottom passes the
*             falling trip by about 0.9 mV with the hysteresis at 0.53 mV (rise_margin_gate_mv and
*             fall_margin_gate_mv print what each run found); post_chatter refuses a cycle whose bottom finds
*             wake high.
* Noise: the receiver's own noise stands as a white density EN at the baseband's input, referred to the
* detector difference det_out - rep_out, the model's v_n: EN = 284 nV/sqrt(Hz) at tt, the baseband's .noise
* (output noise of out - ref over 1 kHz to 10 MHz, 11.6 mV rms, on the bb_ac deck with lofter_bias and
* lofter_front around it) referred to its input through the gain and one pole (model bench at tt: en_nv_rthz
* 283.78, `signoff sim signoff/lofter.toml model --corner tt`, lofter_front extracted). It is added to the
* PMU's force voltage, where it reaches det_out - rep_out through the force channel alone, as the ramp does:
* .ac from the PMU's source to det_out - rep_out (T-switch on, the tester's 1 kohm and 10 pF; a scratch deck of
* this receiver at tt with the mux held in code 3) gives 0.650 from DC to 130 kHz, 0.60 to 0.65 up to 1.6 MHz
* (9 times the baseband pole) and -3 dB near 3.2 MHz; weighted by the baseband's pole and the held samples'
* sinc^2 (100 ns), it passes 0.96 of the rms that a flat 0.650 would (0.624 in all). So a density EN / 0.624
* on the force is EN at the detector difference, which the baseband and the comparator take exactly as their
* own input noise (the noise sources inside the receiver are not in a transient). The run checks it: out - ref
* about a line on each leg of the triangle holds 11.3 to 11.8 mV rms over the three nseed (bb_noise_mv_rms),
* against the 11.6 mV of .noise. Seeded: trrandom, gaussian, a new value each 100 ns (sigma
* EN / (0.624 sqrt(2 x 100 ns)), about 1.0 mV at the gate), from 160 us. Three such sequences are drawn from
* the run's seeded generator, and nseed (1, 2 or 3) picks one: each repeats, and the three are independent (any
* other nseed adds no noise, which post_chatter refuses).
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.include tester_quiet.inc
* tramp, slope (V/s at the gate), vpre, rsrc: the tester's, as in bench quiet. en: the detector-referred noise
* density; kn: the force channel's gain for it; ts: the noise's step. kf: the force channel's gain at DC (force
* to det_out - rep_out); sdet: the slow slope at the detector, in V/s; lo_g, up_g: the triangle's window at the
* gate; per: its period.
.param tramp=165u slope=150 vpre=1.30 rsrc=1k
.param en=284n kn=0.624 ts=100n
.param kf=0.650 sdet=20 sslow={sdet/kf} lo_g=3m up_g=2m per={2*(lo_g + up_g)/sslow}
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
Rterm port 0 50
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok mux_en mux_sel0 mux_sel1 lofter_rx
xlogic vdd 0 rst_n tclk tcs_n tsi wake bias_ok 0 0 tso mux_en mux_sel0 mux_sel1 osc_en trim0 trim1 trim2
+ trim3 wake_valid lofter_logic
* The tester on atest, as in bench quiet: cable and load (10 pF || 10 Mohm), the PMU (force voltage through
* rsrc while fv = 1, force current while fv = 0) and its meter (1 Gohm).
Ratest atest 0 10meg
Catest atest 0 10p
Rmeter atest 0 1g
vfv fv 0 pwl(0 1 70u 1 70.01u 0 160u 0 160.01u 1)
Bsense sense 0 v=v(atest)
Bgl glin 0 v=1e6*((vpre - v(sense))/rsrc)/max(v(sense), 0.1)
Sgl glin gl hgl 0 tester_hold
Cgl gl 0 1n
vhgl hgl 0 pwl(0 1 50u 1 50.01u 0)
Sh0 sense h0 hh0 0 tester_hold
Ch0 h0 0 1n
vhh0 hh0 0 pwl(0 1 69.9u 1 69.91u 0)
Sh1 sense h1 hh1 0 tester_hold
Ch1 h1 0 1n
vhh1 hh1 0 pwl(0 1 99.9u 1 99.91u 0)
Sh2 sense h2 hh2 0 tester_hold
Ch2 h2 0 1n
vhh2 hh2 0 pwl(0 1 129.9u 1 129.91u 0)
Sh3 sense h3 hh3 0 tester_hold
Ch3 h3 0 1n
vhh3 hh3 0 pwl(0 1 159.9u 1 159.91u 0)
.model tester_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
Bpmu 0 atest i=v(fv)*(v(vset) - v(atest))/rsrc + (1 - v(fv))*v(iset)
Biset iset 0 v=1e-6*v(gl)*(time < 100u ? v(h0) : (time < 130u ? v(h1) : v(h2)))
vvup vup 0 pwl(0 0 15u 0 20u 1)
* The ramp controller (bench part). fl charges at 1 V/us while wake is high after the approach starts and
* stops near 1 V; lc is 1 until fl passes 0.5 V (0.5 us after wake's first edge), then 0 for good.
Bfl 0 fl i=(time > tramp && v(wake) > 0.5*{vdd} && v(fl) < 1) ? 1u : 0
Cfl fl 0 1p
Rfl fl 0 1g
Blc lc 0 v=v(fl) < 0.5 ? 1 : 0
* the approach ramp, and its value and the time (in us) held at the latch
Bra ra 0 v=slope*(time - tramp)*u(time - tramp)
Shr ra hr lc 0 tester_hold
Chr hr 0 1n
Btn tn 0 v=time*1e6
Sth tn th lc 0 tester_hold
Cth th 0 1n
* tau: time since the latch; the fall back takes tf = lo_g / slope; x: the slow triangle's phase in periods
* from its first bottom; g = 1 - |2 frac(x) - 1|, 0 at a bottom and 1 at a top; tri = -lo_g + (lo_g + up_g) g
* from there; cyc = floor(x) + 1.
.param tf={lo_g/slope}
Btau tau 0 v=v(lc) > 0.5 ? 0 : time - 1e-6*v(th)
Bx x 0 v=(v(tau) - tf)/per
Bg g 0 v=1 - abs(2*(v(x) - floor(v(x))) - 1)
Btri tri 0 v=v(lc) > 0.5 ? 0 : (v(tau) < tf ? -slope*v(tau) : -lo_g + (lo_g + up_g)*v(g))
Bcyc cyc 0 v=(v(lc) > 0.5 || v(tau) < tf) ? 0 : floor(v(x)) + 1
* The receiver's noise (above), seeded, from 160 us: three sequences, nseed picks one (not by ==, which
* ngspice found false for nseed = 3 in a B-source: by distance).
vnz1 nz1 0 dc 0 trrandom(2 {ts} 160u {en/(kn*sqrt(2*ts))} 0)
vnz2 nz2 0 dc 0 trrandom(2 {ts} 160u {en/(kn*sqrt(2*ts))} 0)
vnz3 nz3 0 dc 0 trrandom(2 {ts} 160u {en/(kn*sqrt(2*ts))} 0)
Bnz nz 0 v=v(nz1)*(abs(nseed - 1) < 0.5) + v(nz2)*(abs(nseed - 2) < 0.5) + v(nz3)*(abs(nseed - 3) < 0.5)
Bvset vset 0 v=(time < 160u ? vpre*v(vup) : v(h3)) + (v(lc) > 0.5 ? v(ra) : v(hr) + v(tri)) + v(nz)
* wake's pad load and tso's route into a pad driver (a kit buffer), as in bench quiet.
Rwake wake 0 1meg
Cwake wake 0 10p
Ctso_wire tso 0 50f
xld_tso tso 0 0 vdd vdd ld_tso sky130_fd_sc_hd__buf_1
Cld_tso ld_tso 0 2f
cpad_rst_n rst_n 0 1p
cpad_tclk tclk 0 1p
cpad_tcs_n tcs_n 0 1p
cpad_tsi tsi 0 1p

* Step: at most 100 ns, as bench quiet; the noise's 100 ns values are breakpoints. A run stops near 0.94 ms and
* takes about 2.1 min at tt with another run beside it. With no wake edge on the approach the run goes on to
* its end (1.2 ms) and the post script refuses it.
.save v(wake) v(vdd) v(xdut.det_out) v(xdut.rep_out) v(xdut.bb_out) v(xdut.bb_ref) v(atest) v(tri) v(cyc) v(nz)
+ v(mux_en) v(fl) v(h3) v(gl)
.control
stop when v(cyc) > 2.5
tran 20n 1.2m 0 100n
let dd = v(xdut.det_out) - v(xdut.rep_out)
let bb = v(xdut.bb_out) - v(xdut.bb_ref)
wrdata chatter.txt v(vdd) v(wake) dd v(atest) v(tri) v(cyc) v(nz) bb
.endc
.end
