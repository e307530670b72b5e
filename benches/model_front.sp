model_front: the front end's block run for the model: gate swing G, the detector's law and its idle X0
* Part of the model bench (benches/model_bench.py, signoff bench "model"), which writes PDB_PWL and runs this
* deck at the bench's corner behind signoff's header and netlist (no results are shared with other benches).
* The whole receiver (cells/lofter_rx.spice: lofter_front loaded by lofter_bb's pair, lofter_cmp and the test
* mux's idle channels, with the wire estimates), the board's L-match and pad (board.inc), a 50 ohm generator.
* Supply: 10 us ramp through 0.5 ohm with 1 nF. The generator's available power follows pdb (dBm; -200 is off):
* off up to 20 us (idle: det_out - rep_out with no carrier is X0), then steady levels, each held LEVEL_US. For
* each level the bench reads, over its last 0.5 us, the mean of det_out - rep_out and the carrier's amplitude
* at the detector's gate g3 (its 433.92 MHz Fourier component; g3 is labelled in the drawn core).
* The rectified carrier needs the converged solver: reltol 1e-5, as the burst and sens benches. Steps of at
* most 10 ns (the carrier sets far shorter ones): the idle part runs in fewer points, with the same figures
* to 4 digits as at 1 ns (design notes, model item 4).
.include ../cells/lofter_rx.spice
.include board.inc
.param fc=433.92e6 r0=50
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
* pdb: written by the bench, a PWL of the level in dBm against time
vpdb pdb 0 pwl(PDB_PWL)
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
.save v(vdd) v(pdb) v(xdut.det_out) v(xdut.rep_out) v(xdut.xfront.g3)
.control
tran 1n TSTOP_US 0 10n
let dd = v(xdut.det_out) - v(xdut.rep_out)
wrdata model_front_raw.txt v(vdd) v(pdb) dd v(xdut.xfront.g3)
.endc
.end
