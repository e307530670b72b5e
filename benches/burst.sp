burst: the whole receiver with its test logic, a 1011 burst at 100 kb/s and {prf_dbm} dBm, counted and read
* Board: 50 ohm generator (rf_source.inc), the L-match and pad (board.inc). Supply: 10 us ramp from 0 through
* 0.5 ohm with 1 nF of board decoupling. Tester (tester_burst.inc, generated): rst_n low until 12 us; write
* frame at 20 us (cnt_en = 1, mux_en = 0); tclk from 19 to 76 us (1 MHz while the burst is counted); read frame at 70 us. The bits are
* sampled on wake at fixed instants, 8 us into each bit; the count is read on tso from the read frame.
* Tester loads: atest 10 pF || 10 Mohm, wake 10 pF || 1 Mohm; tso into its output pad driver; the test pads' ~1 pF.
* The input level, generator, supply, receiver, logic and loads are burst_body.inc, which the
* variant with bb out on the test mux (burst_bbsel.sp) shares.
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.include tester_burst.inc
.param tb=25u b0=1 b1=0 b2=1 b3=1
.include burst_body.inc
* Solver: the carrier is rectified by an exponential, so the detector's DC output depends on how tightly each
* RF time point is solved. The test logic's XSPICE devices make ngspice lower trtol from 7 to 1 unless xtrtol
* holds it; with trtol 1 the rectified carrier read 48% high at reltol 1e-4. With trtol held at 7, reltol 1e-5
* gives the detector figure 1.1% (-43 dBm), 0.4% (-50 dBm) and 1.4% (-40 dBm, lofter_front extracted) above
* reltol 1e-6 on this deck, logic included, tt (convergence runs in the design notes, front end item 6).
* reltol 3e-5 matched 1e-5 at -43 dBm but read 5.0% above 1e-6 at -40 dBm, and 1e-4 read 2.9% high at -43.
.options reltol=1e-5 xtrtol=7
.save v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(vdd) v(bias_ok) v(xdut.det_out) v(xdut.rep_out) v(env)
.control
tran 10n 72u
let dd = v(xdut.det_out) - v(xdut.rep_out)
linearize v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(vdd) v(env) dd
wrdata burst.txt v(vdd) v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(env) dd
.endc
.end
