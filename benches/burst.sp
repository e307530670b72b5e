burst: the whole receiver with its test logic, a 1011 burst at 100 kb/s and {prf_dbm} dBm, counted and read
* Board: 50 ohm generator (rf_source.inc), the L-match and pad (board.inc). Supply: 10 us ramp from 0 through
* 0.5 ohm with 1 nF of board decoupling. Tester (tester_burst.inc, generated): rst_n low until 12 us; write
* frame at 20 us (cnt_en = 1, mux_en = 0); tclk from 19 to 76 us (1 MHz while the burst is counted); read frame at 70 us. The bits are
* sampled on wake at fixed instants, 8 us into each bit; the count is read on tso from the read frame.
* Tester loads: atest 10 pF || 10 Mohm, wake 10 pF || 1 Mohm; tso into its output pad driver; the test pads' ~1 pF.
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.include tester_burst.inc
.param tb=25u b0=1 b1=0 b2=1 b3=1
* Available power at the port in dBm: {prf_dbm}, set for each row (-43 typical, -40 every corner, -50 stretch).
* EMF amplitude for the available power P into 50 ohm: V = 2 sqrt(2 R0 P) (the port voltage, matched, is half).
.param pdbm={prf_dbm}
.param vemf={2*sqrt(2*50*1e-3*pwr(10, pdbm/10))}
.include rf_source.inc

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok mux_en mux_sel0 mux_sel1 lofter_rx
xlogic vdd 0 rst_n tclk tcs_n tsi wake bias_ok tso mux_en mux_sel0 mux_sel1 lofter_logic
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

* Solver: the carrier is rectified by an exponential, so the detector's DC output depends on how tightly each
* RF time point is solved. The test logic's XSPICE devices make ngspice lower trtol from 7 to 1 unless xtrtol
* holds it; with trtol 1 the rectified carrier read 48% high at reltol 1e-4. reltol 1e-5 with trtol held at 7
* gives the detector figure 1.1% (-43 dBm) and 0.4% (-50 dBm) above reltol 1e-6 on this deck, logic included,
* tt (convergence runs in docs/design-notes.md, front end item 6); reltol 1e-4 read 2.9% high.
.options reltol=1e-5 xtrtol=7
.save v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(vdd) v(bias_ok) v(xdut.det_out) v(xdut.rep_out) v(env)
.control
tran 10n 72u
let dd = v(xdut.det_out) - v(xdut.rep_out)
linearize v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(vdd) v(env) dd
wrdata burst.txt v(vdd) v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(env) dd
.endc
.end
