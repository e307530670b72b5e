* lofter_logic: the test logic (rtl/lofter_test.sv, run by Icarus through ngspice's d_cosim) with real kit
* cells at its pins. Build the logic first: make rtl (writes build/rtl/lofter_test_cosim.vvp).
*
* ports: vdd vss rst_n tclk tcs_n tsi wake bias_ok clk_osc wake_clr tso mux_en mux_sel0 mux_sel1 osc_en
*        trim0 trim1 trim2 trim3 wake_valid
*   inputs  rst_n tclk tcs_n tsi (tester pads), wake (lofter_cmp), bias_ok (lofter_bias), clk_osc (lofter_osc),
*           wake_clr (host pad)
*   outputs tso (tester pad), mux_en mux_sel0 mux_sel1 (lofter_mux), osc_en trim0..trim3 (lofter_osc),
*           wake_valid (host pad)
* A deck without the oscillator ties clk_osc and wake_clr low and leaves osc_en, trim and wake_valid open:
* with pre_en 0 (after rst_n, and in every frame that such a deck's tester writes) the correlator stays in
* reset and those outputs stay 0.
*
* Each input enters through a kit buffer (sky130_fd_sc_hd__buf_1), the real receiver whose input load and
* switching the analog side sees; an adc_bridge reads the buffer's output at vdd/2 of the corner. Each output
* leaves through a dac_bridge into a kit buffer that drives the port, so the analog side sees a real cell's
* drive and edges. The bridges and d_cosim stand for the synthesised logic between the two rows of cells.
* Uses the deck's .param vdd (signoff sets it at each corner). $ROOT is the project's root: signoff writes it
* in, and links the file into the run folder.
.subckt lofter_logic vdd vss rst_n tclk tcs_n tsi wake bias_ok clk_osc wake_clr tso mux_en mux_sel0 mux_sel1
+ osc_en trim0 trim1 trim2 trim3 wake_valid

*** Receivers: one kit buffer on each input.
xrx_rst_n   rst_n   vss vss vdd vdd rx_rst_n   sky130_fd_sc_hd__buf_1
xrx_tclk    tclk    vss vss vdd vdd rx_tclk    sky130_fd_sc_hd__buf_1
xrx_tcs_n   tcs_n   vss vss vdd vdd rx_tcs_n   sky130_fd_sc_hd__buf_1
xrx_tsi     tsi     vss vss vdd vdd rx_tsi     sky130_fd_sc_hd__buf_1
xrx_wake    wake    vss vss vdd vdd rx_wake    sky130_fd_sc_hd__buf_1
xrx_bias_ok bias_ok vss vss vdd vdd rx_bias_ok sky130_fd_sc_hd__buf_1
xrx_clk_osc clk_osc vss vss vdd vdd rx_clk_osc sky130_fd_sc_hd__buf_1
xrx_wake_clr wake_clr vss vss vdd vdd rx_wake_clr sky130_fd_sc_hd__buf_1
* Each receiver drives the logic's input pins: a few flop and gate inputs (about 2 fF each) and a short
* route inside the logic block; 5 fF is the wire and pin estimate on each.
crx_rst_n   rx_rst_n   vss 5f
crx_tclk    rx_tclk    vss 5f
crx_tcs_n   rx_tcs_n   vss 5f
crx_tsi     rx_tsi     vss 5f
crx_wake    rx_wake    vss 5f
crx_bias_ok rx_bias_ok vss 5f
crx_clk_osc rx_clk_osc vss 5f
crx_wake_clr rx_wake_clr vss 5f

*** Into the logic: a single threshold at vdd/2. The receiver's own delay is in the buffer above, so the
*** bridge adds only 10 ps.
ain [rx_rst_n rx_tclk rx_tcs_n rx_tsi rx_wake rx_bias_ok rx_clk_osc rx_wake_clr]
+   [d_rst_n d_tclk d_tcs_n d_tsi d_wake d_bias_ok d_clk_osc d_wake_clr] lofter_logic_in
.model lofter_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

*** The logic. Input vector pins_in[7:0] = {rst_n, tclk, tcs_n, tsi, wake, bias_ok, clk_osc, wake_clr}; output
*** vector pins_out[9:0] = {tso, mux_en, mux_sel[1], mux_sel[0], osc_en, trim[3], trim[2], trim[1], trim[0],
*** wake_valid}; the first pin listed is each vector's MSB.
*** delay 0.5 ns: clock to output of a kit flop plus the tso select mux, an estimate at typical.
alogic [d_rst_n d_tclk d_tcs_n d_tsi d_wake d_bias_ok d_clk_osc d_wake_clr]
+   [d_tso d_mux_en d_mux_sel1 d_mux_sel0 d_osc_en d_trim3 d_trim2 d_trim1 d_trim0 d_wake_valid] lofter_test_vvp
.model lofter_test_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lofter_test_cosim.vvp"] delay=0.5n

*** Out of the logic: rails 0 and vdd, an unknown at vdd/2 (so it shows as neither rail), and 100 ps edges,
*** those of a small kit cell driving the buffer's input.
aout [d_tso d_mux_en d_mux_sel1 d_mux_sel0 d_osc_en d_trim3 d_trim2 d_trim1 d_trim0 d_wake_valid]
+   [lg_tso lg_mux_en lg_mux_sel1 lg_mux_sel0 lg_osc_en lg_trim3 lg_trim2 lg_trim1 lg_trim0 lg_wake_valid]
+   lofter_logic_out
.model lofter_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

*** Drivers: one kit buffer on each output.
xtx_tso      lg_tso      vss vss vdd vdd tso      sky130_fd_sc_hd__buf_1
xtx_mux_en   lg_mux_en   vss vss vdd vdd mux_en   sky130_fd_sc_hd__buf_1
xtx_mux_sel0 lg_mux_sel0 vss vss vdd vdd mux_sel0 sky130_fd_sc_hd__buf_1
xtx_mux_sel1 lg_mux_sel1 vss vss vdd vdd mux_sel1 sky130_fd_sc_hd__buf_1
xtx_osc_en   lg_osc_en   vss vss vdd vdd osc_en   sky130_fd_sc_hd__buf_1
xtx_trim0    lg_trim0    vss vss vdd vdd trim0    sky130_fd_sc_hd__buf_1
xtx_trim1    lg_trim1    vss vss vdd vdd trim1    sky130_fd_sc_hd__buf_1
xtx_trim2    lg_trim2    vss vss vdd vdd trim2    sky130_fd_sc_hd__buf_1
xtx_trim3    lg_trim3    vss vss vdd vdd trim3    sky130_fd_sc_hd__buf_1
xtx_wake_valid lg_wake_valid vss vss vdd vdd wake_valid sky130_fd_sc_hd__buf_1

.ends lofter_logic
