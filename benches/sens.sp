sens: sensitivity margin at typical: the detector swing at -43 dBm over the measured trip, and the wake threshold in input dBm
* The whole receiver (no test logic: the mux controls sit low, as the logic holds them in a counted burst),
* the board's L-match and pad (board.inc), a 50 ohm generator. Supply: 10 us ramp through 0.5 ohm with 1 nF.
* The generator's available power follows pdb (in dBm), with 20 ns edges:
*   24 to 28 us   a steady -43 dBm tone: swing_mv = det_out - rep_out over 27 to 27.9 us, less its idle value
*                 (22 to 24 us)
*   28 to 32 us   off: wake falls, the baseband recovers
*   32 to 52 us   a slow ramp, 0.15 dB/us over 3 dB, centred on the level that the square law predicts for a
*                 10 mV trip from the tone's swing (the generator's controller holds the idle and tone values
*                 of det_out - rep_out at 23.9 and 27.9 us): wake's first rising edge gives the threshold in
*                 input dBm (threshold_dbm) and the detector's difference there, less idle (trip_mv). The
*                 baseband lags the detector by about its 0.9 us pole, so both read high by about 0.15 dB and
*                 0.3 mV: the margins printed are the smaller ones.
* swing_over_trip = swing_mv / trip_mv (the own row holds it at 1.26, 1 dB); margin_db = -43 dBm less the
* threshold in input dBm. The rectified carrier needs the converged solver: reltol 3e-5, as the burst bench
* (design notes, front end item 6 and model item 4).
.include ../cells/lofter_rx.spice
.include board.inc
.param fc=433.92e6 r0=50
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
* available power in dBm: -200 stands for off. The tone:
vtone ptone 0 pwl(0 -200 24u -200 24.02u -43 28u -43 28.02u -200)
* The controller's holds (bench parts): idle and tone values of det_out - rep_out, in volts.
Bdd dds 0 v=v(xdut.det_out) - v(xdut.rep_out)
Shid dds hid hcid 0 gen_hold
Chid hid 0 1n
vhcid hcid 0 pwl(0 1 23.9u 1 23.91u 0)
Shsw dds hsw hcsw 0 gen_hold
Chsw hsw 0 1n
vhcsw hcsw 0 pwl(0 1 27.9u 1 27.91u 0)
.model gen_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
* The ramp, from 1.5 dB below the square law's level for a 10 mV trip, 0.15 dB/us, off outside 32 to 52 us.
Bramp pramp 0 v=(time > 32u && time < 52u) ? (-44.5 - 10*log10(max(v(hsw) - v(hid), 1e-4)/10e-3) + 0.15e6*(time - 32u)) : -200
Bpdb pdb 0 v=max(v(ptone), v(pramp))
* EMF amplitude for the available power P into 50 ohm: V = 2 sqrt(2 R0 P), P = 1 mW 10^(dBm / 10)
Brf rf_emf 0 v=2*sqrt(2*r0*1e-3*pwr(10, v(pdb)/10))*sin(6.283185307179586*fc*time)
Rport rf_emf port {r0}
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok 0 0 0 lofter_rx
Ratest atest 0 10meg
Catest atest 0 10p
Rwake wake 0 1meg
Cwake wake 0 10p
* The run stops 0.5 us after wake's first rising edge on the ramp (past the trip's 0.1 us window): fl charges at
* 1 V/us while wake is high on the ramp (bench part); 1 Gohm gives it a DC path (a 1 ms time constant).
Bfl 0 fl i=(time > 32u && v(wake) > 0.5*{vdd}) ? 1u : 0
Cfl fl 0 1p
Rfl fl 0 1g
* KLU as the linear solver: 12% less processor time on the deck cut at 30 us (scratch copies of a run folder,
* design notes, speed), the same solver as the bursts.
.options reltol=3e-5 klu
.save v(wake) v(vdd) v(pdb) v(xdut.det_out) v(xdut.rep_out) v(fl)
.control
stop when v(fl) > 0.5
tran 10n 53u
let dd = v(xdut.det_out) - v(xdut.rep_out)
linearize v(vdd) v(wake) v(pdb) dd
wrdata sens.txt v(vdd) v(wake) v(pdb) dd
.endc
.end
