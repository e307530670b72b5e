burst_bbsel: the burst of bench burst counted with bb out on the test mux, {prf_dbm} dBm
* The design review's listed case for its finding R3 (the test mux hung the pad on high-impedance nodes): the
* 1011 burst at 100 kb/s, counted and read as in burst.sp, with the test mux reading bb out onto atest, which
* carries the tester's 10 pF || 10 Mohm. The read passes the mux's source follower, powered only by mux_en, so
* the pad stays off bb out: the bits and the count must come out as with the mux off (wake's delay into the first
* bit is printed, to set beside burst's).
* The same body as burst.sp (burst_body.inc: input level, generator, supply, receiver, logic, loads).
* Differences from burst.sp:
* - the tester's timeline (tester_burst_bbsel.inc, generated): the write frame at 20 us is 0x419e, cnt_en = 1,
*   mux_en = 1, mux_sel = 2 (bb out), where burst writes mux_en 0 (pre_en = 1 and trim 9 in both); tclk runs at 1 MHz from 22 to 144 us and the
*   read frame comes at 145 us, 45 us after the burst's start as in burst.sp;
* - the burst starts at 100 us, not 25 us: the follower powers up 25 to 60 us after mux_en rises (its slow
*   enable, for the kick on det_out) and then charges the pad at its 1 uA. At tt it powers up about 58 us into
*   the run and atest reaches bb out + Vsg (0.78 V, within 2 mV) at about 85 us, so a burst from 25 us would
*   have been mostly over before the pad was driven;
* - the table holds, besides burst.sp's, mux_en, mux_sel0 and mux_sel1 at the mux's pins (after the logic's
*   kit buffers), atest and bb out, so that the post script can show that the mux read bb out throughout.
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.include tester_burst_bbsel.inc
.param tb=100u b0=1 b1=0 b2=1 b3=1
.include rf_source.inc
.include burst_body.inc
* Solver: as burst.sp explains (trtol set to 28 through xtrtol), but at reltol 3e-5: this case runs at -43
* dBm only, where reltol 3e-5 with trtol 28 read the detector swing 0.04% under reltol 1e-6 on burst.sp's deck
* cut after its first bit's fourth microsecond (tt, lofter_front extracted; -0.3% at -40 dBm, -2.1% at -50
* dBm, where it is not used), so that this long run (147 us) ends sooner beside the receiver's bursts.
* KLU as the linear solver, as burst.sp (the same time points, a fifth less processor time on burst.sp's deck).
.options reltol=3e-5 xtrtol=28 klu
.save v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(vdd) v(bias_ok) v(xdut.det_out) v(xdut.rep_out) v(env) v(wake_valid) v(osc_en)
.save v(mux_en) v(mux_sel0) v(mux_sel1) v(atest) v(xdut.bb_out)
.control
tran 10n 147u
let dd = v(xdut.det_out) - v(xdut.rep_out)
linearize v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(vdd) v(env) dd v(wake_valid) v(osc_en) v(mux_en) v(mux_sel0) v(mux_sel1) v(atest) v(xdut.bb_out)
wrdata burst_bbsel.txt v(vdd) v(wake) v(tclk) v(tcs_n) v(tsi) v(tso) v(env) dd v(wake_valid) v(osc_en) v(mux_en) v(mux_sel0) v(mux_sel1) v(atest) v(xdut.bb_out)
.endc
.end
