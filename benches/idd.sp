idd: idle supply current of the receiver, from a transient
* The receiver as in use, idle: port terminated, supply ramp of 10 us, rst_n low until 12 us, then the test
* logic idle (tclk stopped, mux_en = 0 from reset). The receiver's own supply is measured apart from the
* test logic's bridge cells and the tester (vrx, a 0 V meter in its supply line). The mean over 60 to 80 us,
* well after bias_ok, is idd_ua. The test logic's standard cells draw leakage only with tclk stopped; the
* bridge buffers here are bench stand-ins, not the synthesised logic, and are not counted.
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.include tester_idle.inc
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
vrx vdd vdd_rx 0
Rterm port 0 50
xmatch port rf_in 0 lofter_match
xdut vdd_rx 0 rf_in wake atest bias_ok mux_en mux_sel0 mux_sel1 lofter_rx
xlogic vdd 0 rst_n tclk tcs_n tsi wake bias_ok 0 0 tso mux_en mux_sel0 mux_sel1 osc_en trim0 trim1 trim2
+ trim3 wake_valid lofter_logic
Ratest atest 0 10meg
Catest atest 0 10p
Rwake wake 0 1meg
Cwake wake 0 10p
* tso runs to the chip's output pad: about 50 fF of route (estimate) into the pad driver's input, stood
* in for by a kit buffer; the tester's cable load sits beyond that driver.
Ctso_wire tso 0 50f
xld_tso tso 0 0 vdd vdd ld_tso sky130_fd_sc_hd__buf_1
Cld_tso ld_tso 0 2f
.save i(vrx) v(vdd) v(bias_ok)
.control
tran 50n 80u
linearize i(vrx) v(vdd) v(bias_ok)
wrdata idd.txt i(vrx) v(vdd) v(bias_ok)
.endc
.end
