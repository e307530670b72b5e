threshold: the wake threshold, detector-referred, on a slow DC ramp through the force channel (no tester procedure)
* The receiver as bench quiet wires it (lofter_rx, the board's match with the port terminated, 10 us supply ramp
* from 0 through 0.5 ohm with 1 nF of board decoupling, the tester's loads on atest and wake), and the same
* figure: threshold_mv, the change of v(det_out) - v(rep_out), probed inside, from idle (mean over 50 to 54 us)
* to wake's first rising edge on a force ramp of 0.15 mV/us at the gate (0.1 mV/us at the detector), as
* quiet's. What quiet adds, and this bench leaves out, is the production tester's way to that ramp: the frame
* through the test logic and the three compensated reads of vgd through atest (50 to 165 us), which cost about
* two thirds of quiet's time points. Here:
*   mux      mux_en, mux_sel0 and mux_sel1 are driven by the bench (no test logic): low, as the logic holds
*            them after reset, until 57 us, when quiet's frame sets them (code 3, force vgd); then high.
*   force    an ideal tester with an inner probe: it drives atest through 1 kohm from a source that follows
*            vgd (probed inside, v(vgd)) until 54 us and then holds that value, so the T-switch closes
*            (57 to 68 us) onto vgd's own idle level, and from 125 us (once the mux's follower has powered up,
*            25 to 60 us after en) it ramps at quiet's slope until wake rises. No start error: the ramp starts
*            at the true idle vgd.
* The sampled rows whose figure is this bench's (threshold_3sigma, threshold_100) draw their mismatch from the
* same seeds as quiet's sampled rows, with the receiver first in the netlist as there, so that sample k is
* the same part in both (design notes, benches, item 15: over the 80 samples that both run, the two figures
* lie within 0.013 mV).
.include ../cells/lofter_rx.spice
.include board.inc
.param tramp=125u slope=150 rsrc=1k
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
Rterm port 0 50
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok mux_en mux_sel0 mux_sel1 lofter_rx
vmux_en mux_en 0 pwl(0 0 57u 0 57.002u {vdd})
vmux_s0 mux_sel0 0 pwl(0 0 57u 0 57.002u {vdd})
vmux_s1 mux_sel1 0 pwl(0 0 57u 0 57.002u {vdd})
Ratest atest 0 10meg
Catest atest 0 10p
Bsense sense 0 v=v(xdut.vgd)
Sh sense h hh 0 tester_hold
Ch h 0 1n
vhh hh 0 pwl(0 1 54u 1 54.01u 0)
.model tester_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
Bpmu 0 atest i=(v(h) + slope*(time-tramp)*u(time-tramp) - v(atest))/rsrc
Rwake wake 0 1meg
Cwake wake 0 10p
* The run stops 0.5 us after wake's first rising edge on the ramp (fl charges at 1 V/us while wake is high);
* with no edge it goes on to 400 us and the post script refuses it.
Bfl 0 fl i=(time > tramp && v(wake) > 0.5*{vdd}) ? 1u : 0
Cfl fl 0 1p
Rfl fl 0 1g
* Step: at most 200 ns (quiet's is 100 ns). The first four samples at ss_cold read threshold_mv 7.6742, 10.8032,
* 11.3198 and 9.7218 mV at 200 ns, 7.6793, 10.7994, 11.3251 and 9.7270 at 100 ns (500 ns: up to 0.014 mV off),
* in 30% less processor time; quiet read 7.6767, 10.8015, 11.3257 and 9.7267 mV on the same samples in the whole
* CI run of 31aa3bc (`signoff sim signoff/lofter.toml threshold --corner ss_cold --samples 4`).
.save v(wake) v(vdd) v(xdut.det_out) v(xdut.rep_out) v(atest) v(fl)
.control
stop when v(fl) > 0.5
tran 20n 400u 0 200n
let dd = v(xdut.det_out) - v(xdut.rep_out)
linearize v(vdd) v(wake) dd v(atest)
wrdata threshold.txt v(vdd) v(wake) dd v(atest)
.endc
.end
