quiet: input terminated, no false wake through start-up, then the wake threshold by a slow DC ramp
* The port is terminated in 50 ohm (the generator silent). Supply: 10 us ramp from 0 through 0.5 ohm with 1 nF
* of board decoupling; rst_n held low until 12 us. wake is watched from 0 to 50 us (wake_edges).
* Threshold, as the production tester finds it through atest (no inner probe in its path):
*   from 20 us   its parametric measurement unit (PMU) holds atest at 1.30 V (force voltage, 1 kohm of driver
*                and cable; 0 V until the supply is up), below the lowest idle vgd (1.41 V), so that meeting vgd can only pull the detector
*                down, never wake it. With the mux off the pad sees only the tester's own load: at 50 us the
*                PMU takes that load's conductance from its own current and voltage (open-pin calibration).
*   55 us        it writes mux_en = 1, mux_sel = 3 (force vgd, tester_quiet.inc); the T-switch closes by 68 us.
*   70 us        it reads vgd: force current, measure voltage. Its meter has 1 Gohm of input resistance,
*                and the pad also carries the cable and tester load (10 pF || 10 Mohm), against vgd's source
*                of about 0.7 Mohm (R_f and vg_det): a plain read (0 A forced) is about 95 mV low. So the PMU
*                forces the current that its calibrated load draws at the last voltage read (G_L V), which
*                leaves vgd's own network carrying none; three such steps, 30 us each (4.5 time constants of
*                0.65 Mohm with 10.3 pF), shrink the error 15-fold each, and the third read is held (160 us).
*   160 us       it forces atest at the held value (force voltage again) and from 165 us ramps it slowly
*                (0.15 mV/us at the gate, 0.1 mV/us at the detector output, against a baseband time constant
*                under 1 us) until wake rises.
* threshold_mv is the change of v(det_out) - v(rep_out), probed inside, from idle (50 to 54 us) to the first
* wake edge; gate_threshold_mv the change of atest from the ramp's start to that edge; start_error_mv the
* held read (atest at the ramp's start) against the true idle vgd (v(vgd), probed inside, 50 to 54 us).
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.include tester_quiet.inc
.param tramp=165u slope=150 vpre=1.30 rsrc=1k
* The tester's and the pad's own errors on atest (stated sources, bench parts), each at the sign that moves
* the start point further from the true idle vgd: without them the held read lies 0.16 to 0.29 mV below it
* at the four corners, so both pull the read down (with them, 0.56 to 0.87 mV below; row tester_start_error):
*   ipmu   the PMU's force-current error on its lowest range (1 uA full scale, 0.05% of range): 0.5 nA out
*          of the pad whenever it forces current (70 to 160 us); the open-pin calibration, taken in force
*          voltage, does not see it. Through vgd's source (about 0.7 Mohm) it moves the read by about 0.35 mV.
*   ileak  the pad's leakage hot (ESD diodes and the mux's off switches at 85 C, an estimate: the kit gives
*          no pad leakage): 2 nA into the pad, at every corner and all the time, so the open-pin calibration
*          takes it as part of its load's conductance at 1.30 V, and what is left at the read's 1.42 V is
*          2 nA (1.42 / 1.30 - 1), about 0.2 nA drawn from vgd's network, the same sign as ipmu.
*   Both together move the read by about 0.5 mV (0.49 to 0.58 mV at the four corners, measured with both
*   signs reversed).
.param ipmu=-0.5n ileak=2n
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
Rterm port 0 50
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok mux_en mux_sel0 mux_sel1 lofter_rx
xlogic vdd 0 rst_n tclk tcs_n tsi wake bias_ok 0 0 tso mux_en mux_sel0 mux_sel1 osc_en trim0 trim1 trim2
+ trim3 wake_valid lofter_logic
* The tester on atest: cable and load (10 pF || 10 Mohm) and the PMU. The PMU is one current into the pad:
* in force-voltage mode (fv = 1) its set voltage through rsrc, in force-current mode (fv = 0) its set current;
* it senses the pad through its meter (1 Gohm; bsense only copies that reading into the tester's holds).
Ratest atest 0 10meg
Catest atest 0 10p
Rmeter atest 0 1g
vfv fv 0 pwl(0 1 70u 1 70.01u 0 160u 0 160.01u 1)
Bsense sense 0 v=v(atest)
* Open-pin calibration at 50 us (mux off): its load's conductance, held in uS (1 V = 1 uS).
Bgl glin 0 v=1e6*((vpre - v(sense))/rsrc)/max(v(sense), 0.1)
Sgl glin gl hgl 0 tester_hold
Cgl gl 0 1n
vhgl hgl 0 pwl(0 1 50u 1 50.01u 0)
* Reads: h0 just before the current steps, h1 and h2 after the first two, h3 (the start point) after the third.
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
Bpmu 0 atest i=v(fv)*(v(vset) - v(atest))/rsrc + (1 - v(fv))*(v(iset) + ipmu)
Ileak 0 atest dc {ileak}
Biset iset 0 v=1e-6*v(gl)*(time < 100u ? v(h0) : (time < 130u ? v(h1) : v(h2)))
Bvset vset 0 v=(time < 160u ? vpre*v(vup) : v(h3)) + slope*(time-tramp)*u(time-tramp)
* The PMU leaves atest at 0 V until the supply is up (15 us), then sets 1.30 V over 5 us.
vvup vup 0 pwl(0 0 15u 0 20u 1)
Rwake wake 0 1meg
Cwake wake 0 10p
* tso runs to the chip's output pad: about 50 fF of route (estimate) into the pad driver's input, stood
* in for by a kit buffer; the tester's cable load sits beyond that driver.
Ctso_wire tso 0 50f
xld_tso tso 0 0 vdd vdd ld_tso sky130_fd_sc_hd__buf_1
Cld_tso ld_tso 0 2f
cpad_rst_n rst_n 0 1p
cpad_tclk tclk 0 1p
cpad_tcs_n tcs_n 0 1p
cpad_tsi tsi 0 1p

* The run stops 0.5 us after wake's first rising edge on the force ramp, the last instant that the figures
* read: fl charges at 1 V/us while wake is high on the ramp (bench part); 1 Gohm gives it a DC path. With no
* edge the run goes on to 460 us (the ramp's end) and the post script refuses it.
Bfl 0 fl i=(time > tramp && v(wake) > 0.5*{vdd}) ? 1u : 0
Cfl fl 0 1p
Rfl fl 0 1g
* Step: at most 100 ns (tran's fourth argument; the table's grid stays 20 ns). No carrier runs here: the
* comparator's input moves with the baseband's time constant (0.86 us at tt), the ramp at 0.1 mV/us at the
* detector, and the tester's steps are breakpoints; the solver's truncation-error control takes short steps
* wherever the comparator switches. One mismatch sample at ss_cold (sample 1 of the whole CI run of 94eeffa),
* max step 20, 50, 100, 200 ns: threshold_mv 6.4504, 6.4478, 6.4496, 6.4538; gate_threshold_mv 9.9268,
* 9.9253, 9.9269, 9.9214; start_error_mv 0.2827, 0.2821, 0.2818, 0.2813; 21, 12, 9 and 8 s alone.
.save v(wake) v(vdd) v(bias_ok) v(xdut.det_out) v(xdut.rep_out) v(xdut.vgd) v(atest) v(mux_en) v(h3) v(gl) v(fl)
.control
stop when v(fl) > 0.5
tran 20n 460u 0 100n
let dd = v(xdut.det_out) - v(xdut.rep_out)
linearize v(vdd) v(wake) v(mux_en) dd v(atest) v(xdut.vgd)
wrdata quiet.txt v(vdd) v(wake) v(mux_en) dd v(atest) v(xdut.vgd)
.endc
.end
