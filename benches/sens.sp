sens: sensitivity margin at typical: the detector swing at -43 dBm over the measured trip, and the wake threshold in input dBm
* The whole receiver (no test logic: the mux controls sit low, as the logic holds them in a counted burst),
* the board's L-match and pad (board.inc), a 50 ohm generator. Supply: 10 us ramp through 0.5 ohm with 1 nF.
* The generator's available power follows pdb (in dBm), with 20 ns edges:
*   24 to 28 us   a steady -43 dBm tone: swing_mv = det_out - rep_out over 27 to 27.9 us, less its idle value
*                 (22 to 24 us)
*   28 to 32 us   off: wake falls, the baseband recovers
*   32 to 52 us   a slow ramp from -46 to -42 dBm, 0.2 dB/us: wake's first rising edge gives the threshold in
*                 input dBm (threshold_dbm) and the detector's difference there, less idle (trip_mv). The
*                 baseband lags the detector by under 1 us, so both read high by at most 0.2 dB and 0.5 mV:
*                 the margin printed is the smaller one.
* swing_over_trip = swing_mv / trip_mv (the margin that the own row holds at 1.26, 1 dB); margin_db = -43 dBm less
* the threshold in input dBm. The rectified carrier needs the converged solver: reltol 1e-5, as the burst bench.
.include ../cells/lofter_rx.spice
.include board.inc
.param fc=433.92e6 r0=50
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
* available power in dBm: -200 stands for off
vpdb pdb 0 pwl(0 -200 24u -200 24.02u -43 28u -43 28.02u -200 32u -200 32.02u -46 52u -42 52.02u -200)
* EMF amplitude for the available power P into 50 ohm: V = 2 sqrt(2 R0 P), P = 1 mW 10^(dBm / 10)
Brf rf_emf 0 v=2*sqrt(2*r0*1e-3*pwr(10, v(pdb)/10))*sin(6.283185307179586*fc*time)
Rport rf_emf port {r0}
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok 0 0 0 lofter_rx
Ratest atest 0 10meg
Catest atest 0 10p
Rwake wake 0 1meg
Cwake wake 0 10p
.options reltol=1e-5
.save v(wake) v(vdd) v(pdb) v(xdut.det_out) v(xdut.rep_out)
.control
tran 10n 53u
let dd = v(xdut.det_out) - v(xdut.rep_out)
linearize v(vdd) v(wake) v(pdb) dd
wrdata sens.txt v(vdd) v(wake) v(pdb) dd
.endc
.end
