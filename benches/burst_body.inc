* The burst benches' common body (burst.sp, burst_bbsel.sp, signature.sp): hand-written.
* Needs before it: the receiver (../cells/lofter_rx.spice), the board (board.inc), the test logic
* (lofter_logic.inc), the tester's drive of the test port (a generated tester_*.inc) and the signal generator
* with its envelope (rf_source.inc with .param tb b0 b1 b2 b3 for a four-bit burst, or the deck's own envelope
* and rf_carrier.inc). Holds the input level, the supply, the receiver, its oscillator (lofter_osc) and
* its test logic with their tester and host loads; each deck adds its own solver options, .save and .control.
* The correlator's mode is on (each deck's tester write frame sets pre_en and a trim code): wake's first rising
* edge starts lofter_osc and the correlator watches the burst. A 1011 burst is not the signature, so wake_valid
* must stay low there.
* Available power at the port in dBm: {prf_dbm}, set for each row (-43 typical, -40 every corner, -50 stretch).
* EMF amplitude for the available power P into 50 ohm: V = 2 sqrt(2 R0 P) (the port voltage, matched, is half).
.param pdbm={prf_dbm}
.param vemf={2*sqrt(2*50*1e-3*pwr(10, pdbm/10))}

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok mux_en mux_sel0 mux_sel1 lofter_rx
xlogic vdd 0 rst_n tclk tcs_n tsi wake bias_ok clk_osc wake_clr tso mux_en mux_sel0 mux_sel1 osc_en trim0
+ trim1 trim2 trim3 wake_valid lofter_logic
* The oscillator on the receiver's supply; its controls come from the logic's kit buffers, clk_osc goes to the
* logic's. Wire estimates: each control and clk_osc about 60 um between the blocks (5 fF).
xosc vdd 0 osc_en trim0 trim1 trim2 trim3 clk_osc lofter_osc
cw_osc_en osc_en 0 5f
cw_trim0 trim0 0 5f
cw_trim1 trim1 0 5f
cw_trim2 trim2 0 5f
cw_trim3 trim3 0 5f
cw_clk_osc clk_osc 0 5f
* The host: wake_clr held low (its driver, 50 ohm), wake_valid into its input (a kit buffer behind 50 fF of
* route).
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
cpad_rst_n rst_n 0 1p
cpad_tclk tclk 0 1p
cpad_tcs_n tcs_n 0 1p
cpad_tsi tsi 0 1p
