# Lofter design notes

Each design failure met while building the receiver, with its cause and fix, and each recorded attempt at a
limit. Figures are from the schematic (ngspice 45, SKY130 models from the kit), run with
`signoff sim signoff/lofter.toml BENCH --corner C` unless a note says otherwise; scratch runs outside the
configuration say so.

## Front end (lofter_front)

1. **Detector output at -43 dBm too small against the 10 mV threshold.** First cut (M1 70 uA, M2 40 um,
   R_L 6.5 kohm, C_c 0.29 pF): 8 mV of detector swing (scratch run of the front with the L-match, ideal bias
   stand-ins, 100 ps step). Cause: cg_out carried about 83 fF, 40 fF of it the detector branch (C_c in
   series with M3's gate side, about 46 fF); at the carrier the load is then nearly 1/(w C_L), whatever R_L.
   Fix, in steps: M2 down to 12 um in two fingers around a shared drain (+9% detector output), R_L 8.5 kohm,
   and the common-gate current from 70 to 90 uA (+20%: the input current into R_in = 1/(gm + gmb) grows as
   1/sqrt(R_in)), with the board match redesigned (2.63 pF, 50.2 nH). Tried and dropped: C_c 0.58 pF
   (+3%, but the 50 ns rule on R_g (C_c + C_g) then forces R_g down to 75 kohm, which lost more), M1 12
   fingers (+4% gm), detector bulk tied to its source (no gain in ngspice: 10.8 against 11.0 mV), half the
   detector current (no gain, and X halves).
2. **The RF transient's answer depended on the solver's tolerance.** The same front-end run gave 8.9 mV of
   detector output at the default step, 12.4 mV at a 100 ps step, 11.0 mV at 12.5 ps and 10.55 mV at 6 ps
   (trapezoidal, reltol 1e-3); in the whole receiver at the default step, -50 dBm gave more detector output
   (14.2 mV) than -43 dBm (11.7 mV). Cause: the carrier is rectified by an exponential, so the DC term is a
   small difference of large currents, and reltol (1e-3, set for the whole configuration) bounds both the
   Newton solve and the truncation error of every RF time point; even fixed 3 ps steps read 12% high at
   1e-3. With reltol 1e-5, 1e-6 and 1e-7 the front end gives 11.14 mV at -43 dBm whatever the step or the
   method (trapezoidal or Gear), and the whole receiver (no test logic, a 4 us tone) 11.24 mV at 1e-5,
   11.23 at 3e-5 and 11.47 at 1e-4, against 2.3 to 3.9 mV at -50 dBm. Fix: burst.sp sets reltol 1e-4 (within
   3% of the tight figures, at about twice the default's time points). The sizing comparisons in item 1 were
   made at one fixed setting (12.5 ps, reltol 1e-3) and guided the choices by their ratios; their absolute figures read
   high. Scratch runs at reltol 1e-4 and tighter (the burst deck's netlist with a steady supply, a 4 us tone
   and the test logic left out, and the front end alone with ideal bias stand-ins; not committed) gave 11.1
   to 11.5 mV of detector output at -43 dBm, typical. The whole CI runs of commits 35fa431 and 49f0760
   (burst.sp at reltol 1e-4, the whole receiver with its test logic) both print det_swing_mv 16.68 mV at
   -43 dBm and 5.11 mV at -50 dBm, against X = 10.15 mV; in the 35fa431 run at tt and -43 dBm the detector
   difference reads 16.1 to 17.4 mV at each microsecond of the first bit. Why the scratch set-ups read about
   a third lower was not run down; the margin at -43 dBm is 10% on the scratch figure and 64% on the whole
   run's.
3. **Detector pair too mismatched in lvt.** nfet_01v8_lvt W 10 L 1 gives sigma 1.74 mV of source offset
   (40 fixed-seed samples, a scratch pair bench), W 5 L 1 3.6 mV, against 1.35 mV for nfet_01v8 W 10 L 1.
   Fix: nfet_01v8 W 10 L 1, and vg_det's replica in lofter_bias likewise.
4. **The force channel hardly moved the detector.** With R_f = 56 kohm to vg_det, forcing vgd pushed current
   into vg_det (about 140 kohm, a diode stack), which carried the replica's gate along: det_out - rep_out
   moved by a fifth of the gate step and the quiet bench's ramp never reached the threshold. Fix: R_f =
   R_a + R_b = 556 kohm on both sides, so vg_det moves by a fifth of the step and the force acts.
5. **Threshold followed the bias current and the temperature (attempts 1 and 2 at threshold_spread,
   below)**: fixed by attempt 3, a flat current into the detector alone.

## Wake threshold against the spread row (threshold_spread, 5.25 to 19 mV over 40 samples, ss_cold and ss_hot)

- **Attempt 1: offset I_x R_a through M3's gate network** (I_x = ib_det / 4 from the constant-gm core,
  R_a the kit's res_high_po). X = 10.18 mV at tt, but 7.54 mV at ss_cold, 10.52 at ss_hot, 13.6 at ff_hot:
  I_x R_a scales with the core's I/gm, which falls with the temperature and the slow corner. 40 samples at
  ss_cold: 4.98 to 10.36 mV (sigma 1.12 mV): the lowest sample misses 5.25 mV.
- **Attempt 2: offset from a sink ratio.** M3's sink is 1.28 times M4's, so X = U_T ln 1.28 at the
  followers' weak inversion: PTAT, but independent of the process corner and of the bias current's level.
  X = 10.23 mV at tt, 9.26 at ss_cold, 11.79 at ss_hot, 11.56 at ff_hot. 40 samples: ss_cold 4.87 to
  12.84 mV (sigma 1.6 mV), ss_hot 7.43 to 15.34 mV (sigma 1.59 mV): ss_hot is met, ss_cold misses 5.25 mV
  by its lowest sample.
- **Attempt 3: offset from a flat current into the detector alone.** R_e (2.3 Mohm, res_high_po) from
  det_out to vss adds det_out / R_e to M3's current; det_out sits on V_lo, which lofter_bias holds flat, so
  I_e holds still while the constant-gm sink current falls at cold and at the slow corner, and the ratio's
  growth there cancels U_T's fall: X = 10.15 mV at tt, 10.76 at ss_cold, 10.61 at ss_hot, 9.85 at ff_hot.
  40 samples: ss_cold 7.47 to 14.89 mV (sigma 1.55 mV), ss_hot 7.37 to 14.35 mV (sigma 1.48 mV): met, with
  the lowest sample 2.2 mV above 5.25 mV. The -43 dBm burst at tt still recovers 1011 (detector swing
  16.3 mV). These are scratch runs of the configuration (`signoff sim ... quiet --samples 40`); the results
  table of the README gives the whole run's figures.
- **Measured sigma against the budget (R5, R6).** The architecture's budget is 1.2 mV (detector pair
  sigma(dVt)/n 1.07 mV from the nfet pair constant 4.75 mV um, baseband 0.39, mirror 0.2, sinks 0.2,
  comparator 0.2). Measured over 40 fixed-seed samples: 1.55 mV at ss_cold and 1.48 mV at ss_hot
  (attempt 3; 1.6 mV for attempt 2, 1.12 mV for attempt 1 at ss_cold). The kit's model gives the detector pair alone 1.35 mV of source offset at W 10
  L 1 (a scratch pair bench, 40 samples), not 1.07: the pair constant understates this size's mismatch. With
  3.5 sigma from the mean to each limit (the review's rule) the mean at ss_cold would have to sit at 10.7 mV
  with 1.55 mV of sigma: attempt 3 puts it at 10.76 mV, just on the rule; the ceiling (19 mV) is far. A
  pair of twice the area would cut sigma by about 1.4 but load cg_out with 40 fF more and cost about a
  third of the -43 dBm detector swing.

## Bias (lofter_bias)

1. pfet_01v8 mirrors need about 1.2 V of Vsg at these currents, which does not fit at 1.62 V: mirrors are
   pfet_01v8_lvt.
2. pfet_01v8_lvt at L 0.15 has no model (its least L is 0.35 um): L 0.35 where a short device is wanted.
3. The core current moved 13% from 1.62 to 1.98 V (DIBL in the K device): NMOS cascodes added.
4. The first start-up never let go (a latch whose keeper and kick device were too strong, 24 uA of kick):
   replaced by a pull-up gated from a core node that sits at 0 V only while the core is off.
5. bias_ok too late at ss_hot (20.2 us): the RC shortened to 7.5 us.
6. Core mismatch sigma 15% with a 2 um unit and K = 8: 4 um unit and K = 16 (5 to 8%).
7. Schmitt trigger crowbar current of 18 to 84 uA through the slow crossing: L 4 devices, 10 uA at most,
   once, at start-up.
8. The loop-gain bench could not reach the core's loop node: the cell holds `lofter_bias` as a wrapper of
   `lofter_bias_open`, which brings the loop connection out; bias_loop.sp includes the cell file.
9. vg_det sits at 1.445 V at tt (the replica of M3 at V_lo = 0.755 V): at ss_cold only 0.14 V is left across
   its PMOS source, which runs at the edge of saturation (vg_det about 5 mV low, common to both gates).

## Baseband, comparator, test mux

1. Mirror-load headroom: a long-L pfet_01v8 mirror needs 1.2 to 1.4 V of Vsg, leaving ref near 0.3 V at
   ss_cold: pfet_01v8_lvt, two W 16 L 12 in series a side (ref 0.61 V at ss_cold).
2. Baseband pole spread: R C alone spreads 1.67 times over the corners, as wide as the 150 to 250 kHz
   window. A 0.35 um res_high_po from out to ref (its width bias partly cancels the sheet corner), with r_o
   sharing the conductance: 1.49 times. At the crossings (outside CI) the pole leaves the window: ff cold
   1.98 V 262 kHz, ss low R/C cold 278 kHz, ff high R/C hot 148 kHz (listed as open in signoff/pending).
3. The comparator's trip points were not measurable: ngspice stepped over the wake edge; trips are read from
   the input's trend before each edge.
4. Mux kicks of 1 to 6 mV on det_out when a follower powered up (0.5 V swing through gate-to-bulk
   capacitance): a slow enable (25 nA onto 1.9 pF, clamped), 1 pF on each follower output, starved drivers:
   under 0.05 mV.
5. Select edges kicked vgd by 0.13 mV through long pull-up gates: minimum-size logic with one long PMOS in
   series.
6. Mux read error 0.72 mV at ss_cold (lvt current sources without output resistance at 0.19 V): pfet_01v8
   W 8 L 4 sources, 0.31 mV.
7. The followers stayed powered 100 us after en fell: clamp on the slow enable, 20 to 50 us.
8. **Open:** the read channels' followers (pfet_01v8_lvt, 4 um2, kept small for the kick) mismatch by about
   7.7 mV between channels: a difference read of det_out - rep_out through two channels is off by 1.6 to
   10.3 mV over 5 samples at tt. The threshold test uses the force channel, as the architecture plans; the own
   row mux_read_mismatch stays in the pending list.
9. nfet_01v8 at exactly W 0.42 L 20 fails to converge at the ss corners with zero drain voltage: L 16 used.

## Test logic

1. Bit counters stayed unknown after reset: they were cleared by `tcs_n | ~rst_n`, which had no edge when
   tcs_n was already high. Fix: a frame token set by the falling tcs_n, with rst_n the only reset.
2. An empty frame hid the next write (a one-bit token toggling each frame): the token steps only once the
   previous frame has been seen by the clock side.
3. A logic unknown (vdd/2 from the bridge) came out of the kit buffer at a rail, invisible at the pad: the
   smoke bench also watches the logic side of each output buffer.
4. Icarus: "sorry: constant selects in always_* processes" on the tso select: a continuous assignment.
5. Icarus 13.0's `$isunknown` returns 1 for a concatenation of known values; a reset test must check signals
   one at a time.

## Benches

1. The post scripts could not find their tables: signoff runs them from the project's root with
   $SIGNOFF_DIR set; they read that folder.
2. signoff refused the burst deck ("never uses {prf_dbm}"): the deck now writes `.param pdbm={prf_dbm}`.
3. The quiet bench's second run (`reset` after measuring vgd) broke d_cosim ("mismatched co-simulator input
   counts"): one run, with the tester's measure-and-hold on vgd.
4. The idle-current bench first used the quiet tester timeline, which switches the mux on at 55 us (63 uA of
   ripple in the window): a tester timeline with no frame (tester_idle.inc).
5. tso through a kit buf_1 into the tester's 10 pF took 110 ns a swing: tso is loaded as it is on the chip,
   into its output pad driver (50 fF and a kit buffer), and the tester sits beyond that driver.
6. The start-up and loop benches loaded lofter_bias with stand-ins that had fallen behind the blocks: a W 8
   diode on ib_cg (the front end's replica is now a two-device stack) and a 0.1 uA sink on vg_det (the DC
   load of the first threshold attempt, gone since attempt 3). Fix: both benches load the bias with the
   receiver's real blocks (startup.sp the whole lofter_rx, bias_loop.sp the four other blocks around
   lofter_bias_open). Single-corner runs at tt, ss_cold, ss_hot and ff_hot moved t_start by under 0.03 us
   and the loop gain by under 0.001 dB.

## Speed (wall time of one run at one corner, this machine, other runs beside it)

| bench | wall time | budget (architecture) |
|---|---|---|
| burst (tt, -43 dBm, reltol 1e-4) | 9 min 6 s (whole CI run of 49f0760, other runs beside it on 8 cores); 7 min 33 s at -50 dBm, 12 min 19 s at ss_cold -40 dBm | 5 min: missed |
| quiet (one sample, ss_cold) | 15 s (whole CI run of 49f0760) | 40 s |
| startup | 2 s | |
| bias_loop | 1 s | |
| s11 | 1 s | |
| idd | 8 s | |
| step | about 20 s | |
| lna_ac | 2 s | |
| bb_ac | 1 to 3 s | |
| cmp_hyst | 8 to 11 s | |
| mux_read | 3 to 5 s | |
| logic_smoke | 4 to 6 s | |

The burst run misses its 5-minute budget. Its time goes into the RF time points (about 3,600 per us of
carrier at reltol 1e-3, and about twice as many at the 1e-4 that the rectified carrier needs, item 2 of the
front end) and into the d_cosim bridge, which costs about 45% per time point: a run without the logic took
28 s for 30 us against 77 s with it. tclk runs at 1 MHz while the burst is counted (10 MHz only for the
frames), which halved the time points that the tester's edges forced. KLU did not help (77 s against 79 s). The
whole CI run's spec stage took 739 s (12.3 min) of wall time (49f0760), inside the 30 minutes that CI aims at.
