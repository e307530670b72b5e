idd: idle supply current of the receiver, from a transient
* The receiver as in use, idle: port terminated, supply ramp of 10 us, rst_n low until 12 us, then the test
* logic idle (tclk stopped, mux_en = 0 and pre_en = 0 from reset: the correlator's mode off). The receiver's
* own supply, with its oscillator lofter_osc (stopped), is measured apart from the test logic's bridge cells
* and the tester (vrx, a 0 V meter in its supply line). The mean over 60 to 80 us, well after bias_ok, is
* idd_ua. The test logic's standard cells draw leakage only with tclk stopped; the bridge buffers here are
* bench stand-ins, not the synthesised logic, and are not counted. Body: idd_body.inc (shared with idd_pre.sp).
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.include tester_idle.inc
.include idd_body.inc
