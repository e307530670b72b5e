burst: the whole receiver with its test logic, a 1011 burst at 100 kb/s and {prf_dbm} dBm, counted and read
* Board: 50 ohm generator (rf_source.inc), the L-match and pad (board.inc). Supply: 10 us ramp from 0 through
* 0.5 ohm with 1 nF of board decoupling. Tester (tester_burst.inc, generated): rst_n low until 12 us; write
* frame at 20 us (cnt_en = 1, mux_en = 0, and the correlator's mode on: pre_en = 1, trim 9); tclk from 19 to
* 76 us (1 MHz while the burst is counted); read frame at 70 us. The bits are sampled on wake at fixed
* instants, 8 us into each bit; the count is read on tso from the read frame. wake_valid (the correlator's
* line, into the host's input) and osc_en are written too: the 1011 burst must not raise wake_valid, and its
* first wake edge must start lofter_osc.
* Tester loads: atest 10 pF || 10 Mohm, wake 10 pF || 1 Mohm; tso into its output pad driver; the test pads' ~1 pF.
* The input level, generator, supply, receiver, logic and loads are burst_body.inc, which the
* variant with bb out on the test mux (burst_bbsel.sp) shares.
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.include tester_burst.inc
.param tb=25u b0=1 b1=0 b2=1 b3=1
.include rf_source.inc
.include burst_body.inc
* Solver: the carrier is rectified by an exponential, so the detector's DC output depends on how tightly each
* RF time point is solved, and each time point's residual adds to it. The test logic's XSPICE devices make
* ngspice lower trtol from 7 to 1 unless xtrtol sets it; with trtol 1 the rectified carrier read 48% high at
* reltol 1e-4. At reltol 1e-5, trtol 28 (truncation error allowed four times the default's, so about a third
* fewer RF time points) reads closer to reltol 1e-6 than trtol 7 did: on this deck cut after the first bit's
* fourth microsecond (28 to 29 us against 24 to 25 us), lofter_front extracted, logic included, the detector
* swing at reltol 1e-5 and trtol 28 is +0.08% (-40 dBm), +1.1% (-43 dBm) and -0.5% (-50 dBm) from reltol 1e-6
* at tt, and +0.3% at ss_cold -40 dBm (trtol 7: +1.4% at tt and +1.7% at ss_cold, -40 dBm); at reltol 1e-6,
* trtol 7, 14 and 28 agree within 0.05% (convergence runs in the design notes, front end item 12).
* Device bypass (a device whose terminal voltages moved less than the tolerances since its last evaluation is
* not evaluated again) at -40 and -43 dBm: about 18% less processor time, the detector swing 0.19 to 0.65%
* under the same deck without it, the same bits and count (all five runs), and on the deck cut after the first
* bit's fourth microsecond 0.5% above reltol 1e-6 without it (23.683 against 23.558 mV, tt, -40 dBm; design
* notes, front end, item 17).
* At -50 dBm it read the swing 4.6% low (2.483 against 2.604 mV), outside the 2% that the tool notes allow
* for a converged figure: the stretch run goes without it.
* KLU as the linear solver: the same time points and figures (tt, -40 dBm: swing 23.687 against 23.688 mV, the
* same bits, count and wake timing) at about a fifth less processor time (design notes, speed).
.options reltol=1e-5 xtrtol=28 klu
.csparam pdbm_run={pdbm}
.save v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(vdd) v(bias_ok) v(xdut.det_out) v(xdut.rep_out) v(env) v(wake_valid) v(osc_en)
.control
if pdbm_run > -45
  option bypass=1
end
tran 10n 72u
let dd = v(xdut.det_out) - v(xdut.rep_out)
linearize v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(vdd) v(env) dd v(wake_valid) v(osc_en)
wrdata burst.txt v(vdd) v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(env) dd v(wake_valid) v(osc_en)
.endc
.end
