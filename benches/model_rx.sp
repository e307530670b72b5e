model_rx: the transistors' wake threshold on a carrier ramp, for the model bench's threshold_error_db
* Part of the model bench (benches/model_bench.py, signoff bench "model"), run at the bench's corner behind
* signoff's header and netlist. The whole receiver (no test logic: the mux controls sit low), the board's
* L-match and pad (board.inc), a 50 ohm generator. Supply: 10 us ramp through 0.5 ohm with 1 nF.
* The generator's available power (pdb, dBm) is off up to RAMP_T0_US, then rises at RAMP_DB_PER_US. This run goes
* beside the bench's block runs, so the ramp is placed by a controller (bench part) from this run's own idle:
* det_out - rep_out held just before the ramp, X, puts the level guess at GUESS_DBM + 10 log10(X / GUESS_X_MV),
* and the ramp starts RAMP_BELOW_DB under it. The run stops at wake's first rising edge after the ramp starts
* (flag), and the bench reads pdb there. The model is driven by the same ramp (its start read back from the
* table), so the baseband's lag behind it (about its 0.9 us pole) is in both thresholds.
* The rectified carrier needs the converged solver: reltol 1e-5, as the burst and sens benches. Steps of at
* most 10 ns (the carrier sets far shorter ones): the idle part runs in fewer points, with the same figures
* to 4 digits as at 1 ns (design notes, model item 4).
.include ../cells/lofter_rx.spice
.include board.inc
.param fc=433.92e6 r0=50 t0=RAMP_T0_US*1e-6 slope=RAMP_DB_PER_US*1e6
.param guess=GUESS_DBM xguess=GUESS_X_MV*1e-3 below=RAMP_BELOW_DB
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
* The controller's hold: -(det_out - rep_out) at idle, held from 0.1 us before the ramp.
Bx xs 0 v=v(xdut.rep_out) - v(xdut.det_out)
Shx xs hx hcx 0 ctl_hold
Chx hx 0 1n
vhcx hcx 0 pwl(0 1 {t0 - 0.1u} 1 {t0 - 0.09u} 0)
.model ctl_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
Bpdb pdb 0 v=(time > t0) ? (guess - below + 10*log10(max(v(hx), 1e-4)/xguess) + slope*(time - t0)) : -200
* EMF amplitude for the available power P into 50 ohm: V = 2 sqrt(2 R0 P), P = 1 mW 10^(dBm / 10)
Brf rf_emf 0 v=2*sqrt(2*r0*1e-3*pwr(10, v(pdb)/10))*sin(6.283185307179586*fc*time)
Rport rf_emf port {r0}
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok 0 0 0 lofter_rx
Ratest atest 0 10meg
Catest atest 0 10p
Rwake wake 0 1meg
Cwake wake 0 10p
* the stop flag: wake, counted only once the ramp has started (bench part)
Bflag flag 0 v=(time > t0) ? v(wake) : 0
.options reltol=1e-5
.save v(vdd) v(wake) v(pdb) v(xdut.det_out) v(xdut.rep_out) v(flag)
.control
stop when v(flag) > 0.9
tran 1n TSTOP_US 0 10n
let dd = v(xdut.det_out) - v(xdut.rep_out)
wrdata model_rx_raw.txt v(vdd) v(wake) v(pdb) dd
.endc
.end
