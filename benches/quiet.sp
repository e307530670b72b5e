quiet: input terminated, no false wake through start-up, then the wake threshold by a slow DC ramp
* The port is terminated in 50 ohm (the generator silent). Supply: 10 us ramp from 0 through 0.5 ohm with 1 nF
* of board decoupling; rst_n held low until 12 us. wake is watched from 0 to 50 us (wake_edges).
* Threshold: at 55 us the tester writes mux_en = 1, mux_sel = 3 (force vgd, tester_quiet.inc); its force line
* holds atest at vgd's idle value, then from 60 us ramps it slowly (0.15 mV/us at the gate, 0.1 mV/us at the
* detector output, against a baseband time constant under 1 us) until wake rises. threshold_mv is the change
* of v(det_out) - v(rep_out), probed inside, from idle (50 to 54 us) to the first wake edge.
* The tester finds vgd's idle value first: its measure-and-hold (bench parts: a sense that loads nothing, a
* switch and a hold capacitor) tracks v(vgd) until 54 us and then holds it, as the tester reads vgd through
* the force channel, high-impedance, before it forces; its force line starts from the held value.
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.include tester_quiet.inc
.param tramp=60u slope=150
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
Rterm port 0 50
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok mux_en mux_sel0 mux_sel1 lofter_rx
xlogic vdd 0 rst_n tclk tcs_n tsi wake bias_ok tso mux_en mux_sel0 mux_sel1 lofter_logic
* Tester measure-and-hold, then force line: source, 1 kohm of driver and cable, 10 pF || 10 Mohm at the pad.
Bsense sense 0 v=v(xdut.vgd)
Shold sense hold hctl 0 tester_hold
Chold hold 0 1n
vhctl hctl 0 pwl(0 1 54u 1 54.01u 0)
.model tester_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
Bforce tfo 0 v=v(hold) + slope*(time-tramp)*u(time-tramp)
Rforce tfo atest 1k
Ratest atest 0 10meg
Catest atest 0 10p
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

.save v(wake) v(vdd) v(bias_ok) v(xdut.det_out) v(xdut.rep_out) v(xdut.vgd) v(atest) v(mux_en)
.control
tran 20n 360u
let dd = v(xdut.det_out) - v(xdut.rep_out)
linearize v(vdd) v(wake) v(mux_en) dd v(atest)
wrdata quiet.txt v(vdd) v(wake) v(mux_en) dd v(atest)
.endc
.end
