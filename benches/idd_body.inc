* The idle-current benches' common body (idd.sp, idd_pre.sp): hand-written.
* Needs before it: the receiver (../cells/lofter_rx.spice), the board (board.inc), the test logic
* (lofter_logic.inc) and the tester's drive of the test port (a generated tester_idle*.inc). The receiver and its
* oscillator on the metered supply vrx; the logic's bridge cells, the tester and the host's loads off it.
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
vrx vdd vdd_rx 0
Rterm port 0 50
xmatch port rf_in 0 lofter_match
xdut vdd_rx 0 rf_in wake atest bias_ok mux_en mux_sel0 mux_sel1 lofter_rx
xlogic vdd 0 rst_n tclk tcs_n tsi wake bias_ok clk_osc wake_clr tso mux_en mux_sel0 mux_sel1 osc_en trim0
+ trim1 trim2 trim3 wake_valid lofter_logic
* The correlator's oscillator is part of the IP's analog side: on the receiver's metered supply. Wire
* estimates as in burst_body.inc (5 fF on each control and on clk_osc).
xosc vdd_rx 0 osc_en trim0 trim1 trim2 trim3 clk_osc lofter_osc
cw_osc_en osc_en 0 5f
cw_trim0 trim0 0 5f
cw_trim1 trim1 0 5f
cw_trim2 trim2 0 5f
cw_trim3 trim3 0 5f
cw_clk_osc clk_osc 0 5f
* The host: wake_clr held low (its driver, 50 ohm), wake_valid into its input (a kit buffer behind 50 fF).
vwake_clr host_wake_clr 0 0
rwake_clr host_wake_clr wake_clr 50
Cwv_wire wake_valid 0 50f
xld_wv wake_valid 0 0 vdd vdd ld_wv sky130_fd_sc_hd__buf_1
Cld_wv ld_wv 0 2f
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
