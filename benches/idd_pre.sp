idd_pre: idle supply current of the receiver with the correlator's mode on, from a transient
* As idd.sp (the same body, idd_body.inc), but the tester writes one frame at 20 us (tester_idle_pre.inc:
* 0x4190, pre_en = 1, trim 9, cnt_en = 0, mux_en = 0) and then stops tclk: the mode on, and nothing received.
* With no wake edge the start latch stays clear, so lofter_osc stays off and the idle current must be as with
* the mode off (row supply_current_mode_on, the supply_current row's limit).
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.include tester_idle_pre.inc
.include idd_body.inc
