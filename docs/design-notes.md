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

6. **The whole run's burst figure was a solver artefact (design review L1).** Item 2's open question: the
   test logic's XSPICE devices make ngspice lower trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A'
   devices" in run.log), so the whole receiver read 16.68 mV where the scratch set-ups (no logic) read 11.2.
   Fix: burst.sp holds trtol with `.options xtrtol=7` and solves at reltol 1e-5. Convergence runs of the
   burst deck with the logic (`signoff sim signoff/lofter.toml burst --corner tt --at prf_dbm=P` in scratch
   copies that differ only in the options line), det_swing_mv:

   | front end | setting | -43 dBm | -50 dBm |
   |---|---|---|---|
   | before re-balance (W 10 L 1, R_L 8.5 kohm, wire estimates) | reltol 1e-4, xtrtol 7 | 11.484 | |
   | | reltol 1e-5, xtrtol 7 | 11.247 | |
   | | reltol 1e-6, xtrtol 7 | 11.157 | |
   | re-balanced (item 7), schematic without wire estimates | reltol 3e-5, xtrtol 7 | 20.159 | 4.281 |
   | | reltol 1e-5, xtrtol 7 (chosen here; item 12 later set trtol 28) | 20.163 | 4.279 |
   | | reltol 1e-6, xtrtol 7 | 19.951 | 4.262 |

   The chosen setting lies 1.1% above reltol 1e-6 at -43 dBm and 0.4% above at -50 dBm (20 min of wall time for
   the reltol 1e-6 run at -43 dBm, other runs beside it); reltol 1e-4 lay 2.9% high. The -50 dBm swing is not
   1/5 of the -43 dBm one: at -50 dBm the detector works in its square law, at -43 dBm already above it (I0
   grows faster than the square for a gate swing over 2 n U_T).

   Later, with lofter_front extracted and the whole CI run over its 30-minute budget (speed), reltol 3e-5 was
   tried. The burst deck at tt -43 dBm (scratch copy, `signoff sim signoff/lofter.toml burst --corner tt --at
   prf_dbm=-43`, 2026-12-25) gave det_swing_mv 13.395 against 13.394 at 1e-5, the same bits and count, in 12.9
   against 18.0 min. The whole CI runs of 5a0890e and 421e7e0 then ran the bursts at 3e-5, and their -40 dBm
   swings read 3.6 to 4.6% above the 1e-5 figures of the run of 31a9256 (tt 26.260 against 25.35 mV, ss_cold
   25.220 against 24.10). The same deck at tt -40 dBm (scratch copies, same command with --at prf_dbm=-40):
   25.346 mV at 1e-5 and 25.001 at 1e-6 (34.8 min of wall time), so 3e-5 lies 5.0% above the tightest,
   outside the 2% that the tool notes allow, where 1e-5 lies 1.4% above. The burst bench went back to reltol
   1e-5 (burst.sp). sens runs at reltol 3e-5 and stops 0.5 us after wake's edge on its ramp (`signoff
   sim signoff/lofter.toml sens --corner tt`, 2026-12-25, against the whole CI run of 5a0890e at 1e-5: swing
   13.163 against 13.174 mV, trip 10.337 against 10.369 mV, threshold -44.19 against -44.14 dBm,
   swing_over_trip 1.2734 against 1.2705; 265 s against 624 s); its tone and ramp lie at -43 to -44 dBm, where
   3e-5 matched 1e-5. The model bench stays at 1e-5 (model item 4).
7. **Sensitivity margin at -43 dBm about 0.4 dB (design review L2): re-balance of the front end.** Options
   tried, each a scratch run of the whole receiver without logic (a 4 us tone at -43 dBm after start-up,
   reltol 1e-4, tt, with the schematic's wire estimates of the time: 12 fF on cg_out, 3 fF on each gate), the
   detector difference against the baseline's 11.47 mV; sigma is the detector pair's source offset over 40
   fixed-seed samples at ss_cold (a scratch pair bench, 1.445 V on the gates, ideal 1 uA sinks):

   | option | swing at -43 dBm | pair sigma |
   |---|---|---|
   | baseline: M3/M4 W 10 L 1, R_L 8.5 kohm | 11.47 mV | 1.40 mV |
   | M2 6 um in place of 12 | 11.44 | |
   | R_L 10 kohm | 12.10 | |
   | M3/M4 W 5 L 2 | 8.64 | 1.39 |
   | M3/M4 W 20 L 0.5 | 12.88 | 1.47 |
   | M3/M4 W 30 L 0.33 | 12.57 | 1.55 |
   | M3/M4 W 40 L 0.25 | 11.65 | 1.61 |
   | W 22 L 0.5 with R_L 10 kohm | 12.66 | 1.40 |
   | W 20 L 0.5 with R_L 10 kohm | 13.61 | |
   | W 20 L 0.5 with R_L 12 kohm | 13.14 | |
   | W 20 L 0.5, PMOS share W 6 (40 uA), R_L 16 kohm (kept) | 14.44 | |
   | W 20 L 0.5, PMOS share W 8 (53 uA), R_L 22 kohm | 14.82 | |

   R_L alone is bound by headroom: at 10 kohm M2 kept 0.07 V at ss_hot (in triode; its supply rejection
   lost, item 8), and 12 kohm gave less. The PMOS current source MPL carries 40% of M1's current so that
   R_L can double for the same drop. The wider, shorter pair runs deeper in weak inversion with less gate
   capacitance (Cgg 35 against 41 fF), which is most of cg_out's load; its sigma rises 5%. C_c (item 1: +3%
   for twice the area, with R_g then too low) and the common-gate current (the supply current, 124.5 uA at
   tt, leaves no 5 uA for +5%) were not moved. The kept design gives 20.16 mV at -43 dBm on the schematic
   without wire estimates (reltol 1e-5, burst bench), and on the extracted core (Layout, below) the own row
   sensitivity_margin gives 13.17 mV over a trip of 10.37 mV: 1.2705 (`signoff sim
   signoff/lofter.toml sens --corner tt`; wake threshold -44.14 dBm, 1.14 dB below -43 dBm). The same
   deck at reltol 1e-6 (a scratch copy differing only in the options line): 13.19 mV over 10.37 mV, 1.2721,
   -44.09 dBm: within 0.2%. The margin
   against 1.26 is 0.8%: the re-balance took the typical swing from 11.3 to 20.2 mV on the schematic, and
   the drawn core's wiring takes a third of it back (Layout, items 5 and 6).
8. **A supply step moved the detector difference by half the threshold (design review L3).** With M4's C_c
   to vdd, a 50 mV step (bench step) moved det_out - rep_out by 5.6 mV at ss_hot and 8.3 mV at ss_cold:
   cg_out does not follow vdd, since the common-gate current rises with the supply (1.5% for +50 mV at
   ss_hot, DC: ib_cg's mirror and M1's drain). Attempts: (1) a 1.8 pF MIM from pb to vdd in lofter_bias, so
   the mirrors' gates follow the step: 5.4 mV (no gain: the shift is DC, not the mirror's transient); (2) M4's
   C_c fed from cg_out through a 100 kohm low-pass (the same node, RF filtered): 1.9 mV at ss_hot and 1.8 at
   ss_cold, but the resistor's conductance and its distributed capacitance on cg_out cost 9% of the detector
   output (300 kohm: 4.2 mV and still 11% lost); (3) a scaled copy of the stage's supply path, M1 and M2 at
   1/30 on their own gates under R_C to vdd (kept): it loads nothing on cg_out. R_C was set by the step at the
   four corners, not by the DC drop (the narrow copy carries 60% of M1's density): worst excursion 4.1 mV at
   150 um, 2.7 at 200, 2.9 at 258, 5.2 at 400, 6.4 at 486 (with the PMOS load); 230 um kept. Own rows:
   supply_step_excursion (at most 3.9 mV, three quarters of the spread row's 5.25 mV floor, every corner)
   and supply_step_wake_mismatch (no wake edge over 40 samples at ss_cold and ss_hot).
9. **The bandwidth estimate probed device names (design review L6).** lna_ac read each device's operating
   point by name (@m.xdut.xfront.xm1...) and the named wire capacitors, which the extracted netlist renames
   or drops, and the rf_in pad route (20 fF) sat inside lofter_front, outside the drawn core. The route
   estimate moved to lofter_rx; lna_ac now takes each node's resistance and capacitance from its
   driving-point admittance (six .ac runs, one AC current injected at rf_in, n1 or cg_out; for the
   capacitance the other two nodes held at AC ground by 1 uF): no device names. Its estimate now sits 8.5 to
   9.5% below .ac (schematic, tt and ss_hot), where the device-parameter estimate sat 6.5 to 16% above: the
   old formula took n1's resistance as 1/(gm2 + gmb2), 586 ohm, while the cascode's input resistance with its
   load is 1.26 kohm.
10. **Threshold at the typical row's floor after the re-balance.** The W 20 L 0.5 pair runs deeper in weak
   inversion, so k in X = k ln(1 + I_e / I_sink) fell: the threshold read 9.57 mV at tt (bench quiet,
   extracted core), 0.07 mV above threshold_typical's 9.5 mV. Fix: R_e 2,370 um in place of 2,500 (0.34
   against 0.32 uA of I_e): 9.99 mV.

11. **Crossings of the front end and the whole receiver** (outside CI, `signoff sim
   crossings/lofter-crossings.toml BENCH --corner C --samples 0`, lofter_front extracted, the other blocks
   schematic; burst at -40 dBm, one run each, 15.8 min of wall time with seven other runs beside it; R_e 2,370 um):

   | crossing | s11 (band) dB | lna_ac f_-3dB MHz (estimate error) | idle current uA | quiet threshold mV | step excursion mV | burst at -40 dBm |
   |---|---|---|---|---|---|---|
   | x_ss_cold_rclow | -47.07 (-27.08) | 225.3 (17.0%) | 116.43 | 10.78 | 5.02 | 1011 recovered, count 2 (det swing 25.62 mV, 2.47 X) |
   | x_ff_hot_lowv | -30.70 (-23.14) | 203.1 (16.5%) | 160.85 | 9.81 | 1.90 | 1011 recovered, count 2 (det swing 18.51 mV, 1.99 X) |
   | x_ff_cold_highv | -32.10 (-26.75) | 224.9 (16.4%) | 131.18 | 9.61 | 3.25 | not run |
   | x_ss_hot_highv | -28.27 (-23.25) | 168.8 (16.5%) | 126.11 | 10.55 | 4.44 | not run |

   No wake edge in any quiet or step run. The step excursion passes the own row's 3.9 mV at two crossings
   (5.02 and 4.44 mV, against the threshold's 10.8 and 10.6 mV there). Not yet separated by a run; R_C was
   set at the four corners (item 8), where resistors and transistors move together, so the likely cause is
   the replica path's R_C against M1's current when they part. It stays listed in signoff/pending
   (crossings). The idle current at x_ff_hot_lowv (160.85 uA) is the
   constant-gm current with resistors low (I scales as 1 / (mu C_ox R^2)); the supply current row is a
   typical-corner row (124.5 uA extracted at tt), so nothing is missed there, but the datasheet must quote it.

12. **trtol for the bursts (whole CI over its 30-minute budget, speed).** Item 6 held trtol at 7 (the
   default) through xtrtol. Each RF time point leaves its solve's residual in the rectified output, so a
   setting with fewer time points can read closer to the converged figure. The burst deck as signoff writes it
   (run.sp of the whole CI run of 94eeffa), cut at 29 us, `tran 10n 29u`, its figure the mean of det_out -
   rep_out over 28 to 29 us (the first bit's fourth microsecond) less its mean over 24 to 25 us; lofter_front
   extracted, logic included; ngspice alone in a scratch folder, 2026-12-26, four to eight such runs beside it:

   | corner, level | reltol, trtol | swing mV | from reltol 1e-6, trtol 7 | wall time |
   |---|---|---|---|---|
   | tt, -40 dBm | 1e-6, 7 | 25.000 | | 284 s |
   | | 1e-6, 14 | 24.996 | -0.02% | 241 s |
   | | 1e-6, 28 | 24.988 | -0.05% | 203 s |
   | | 1e-5, 7 (item 6) | 25.343 | +1.37% | 157 s |
   | | 1e-5, 14 | 25.223 | +0.89% | 135 s |
   | | 1e-5, 28 (chosen) | 25.020 | +0.08% | 117 s |
   | | 1e-5, 50 | 24.967 | -0.13% | 104 s |
   | | 1e-5, 100 | 24.870 | -0.52% | 82 s |
   | | 3e-5, 28 | 24.925 | -0.30% | 88 s |
   | | 3e-5, 50 | 24.787 | -0.85% | 69 s |
   | | 1e-4, 28 | 24.332 | -2.67% | 54 s |
   | tt, -43 dBm | 1e-6, 7 | 13.197 | | 287 s |
   | | 1e-5, 28 (chosen) | 13.345 | +1.12% | 115 s |
   | | 3e-5, 28 (burst_bbsel) | 13.191 | -0.04% | 85 s |
   | tt, -50 dBm | 1e-6, 7 | 2.764 | | 236 s |
   | | 1e-5, 28 (chosen) | 2.750 | -0.49% | 97 s |
   | | 3e-5, 28 | 2.707 | -2.05% | 74 s |
   | ss_cold, -40 dBm | 1e-6, 7 | 23.710 | | 383 s |
   | | 1e-5, 7 (item 6) | 24.104 | +1.66% | 204 s |
   | | 1e-5, 28 (chosen) | 23.781 | +0.30% | 141 s |

   At reltol 1e-6 trtol moves the figure by 0.05% at most, so the waveform's truncation error is not what
   item 6's 1.4% came from. Fix: burst.sp at reltol 1e-5 with xtrtol 28, within 1.2% of reltol 1e-6 at every
   level and corner run. Time points of the six whole bursts (ngspice's data rows, whole CI runs): 403,060 to
   645,476 at trtol 7 (94eeffa), 261,643 to 397,031 at trtol 28 (845340e), 35 to 39% fewer in each.
   burst_bbsel.sp (-43 dBm only) at reltol 3e-5 with xtrtol 28. The same full deck at ss_cold -40 dBm,
   reltol 1e-5, trtol 7, took 1,410 s of wall time and 1,391 s of processor time with up to seven other runs
   beside it.

13. **The common-gate stage lost its headroom over mismatch at 1.62 V (design review B7).** cg_out =
   vdd - R_L (I_M1 - I_MPL): R_L (16 kohm) carried the current errors of M1 (set by its replica MR1, a tenth of
   it) and of MPL (a 110:1 mirror off minimum devices), so cg_out spread with a sigma of about 0.11 V. Bench
   op_audit (signoff/lofter-op.toml, schematic, 40 fixed-seed samples) on the design as it stood: M2's least
   saturation margin -158 mV at ss_hot (20 of 40 samples under 50 mV) and -4 mV at ss_cold. Fix: a servo holds
   R_L's drop. A five-transistor amplifier (pair W 4 L 2 at 0.35 uA a side, mirror lvt W 2 L 4, tail from vb1)
   compares a divided copy of R_L's middle point with a reference and drives MPL's gate; C_pb (1.8 pF) is its
   dominant pole. Steps, each at the four corners (schematic unless named):
   - Sense point. At cg_out itself a long resistor's distributed capacitance costs about 7% of the swing
     (|Y| of an RC line, sqrt(w c / r), does not fall with its length); at R_L's middle rlm the carrier is
     half, the load a quarter. At a quarter of R_L from vdd (rlq) it is a sixteenth: +1.3% of swing on the
     schematic (36.15 against 35.68 mV at -40 dBm, tt), but the sense divider's pole fell to about 6 MHz and
     lagged the compensated reference on a supply step: the step's excursion rose to 5.4 to 11.0 mV (limit
     3.9). Kept: the middle, sense divider 0.25 / 1 Mohm.
   - Reference. A pure ratio (cg_out = 0.66 vdd, reference a compensated divider, M4's C_c on it) held
     cg_out within 8 mV sigma over ten samples at ss_hot, but above the loop's bandwidth cg_out follows vdd
     one to one while the ratio node moves 0.66 of a step: +3.8 mV of excursion at tt. Kept: cref = 0.8 vdd
     less a current through the divider's 0.56 Mohm, so that cg_out = vdd - V_D follows vdd at every
     frequency and M4's C_c goes back to vdd. The current first came from vb1 (W 1 L 0.15, cascoded): at
     L 0.15 and 1 V of drain its current spread so far that one sample of ten at ss_hot lost 0.37 V of cref
     and the loop left MPL off (cg_out 0.30 V). Kept: 7/16 of a detector sink, W 1.75 L 20 on ib_det, whose
     own sigma is about 1%; V_D then follows the bias core's current (PTAT): 0.58 V at tt, 0.44 at ss_cold,
     0.63 at ss_hot, 0.75 at ff_hot. At W 2 (V_D 0.73 V at ss_hot) M2's least margin over 40 samples at
     ss_hot was 41 mV (cg_out sigma about 35 mV, from the core current's mismatch).
   - M1's current step. With ib_cg moving about 2% for about 1 us on a 50 mV supply step, M1's current
     followed faster than the loop (vb1's filter was 18 ns): the detector difference moved 6.5 mV at ss_cold.
     R_b1 0.3 Mohm: 2.3 mV; 0.5 Mohm (kept, 0.9 us with C_b1): 1.9 mV at ss_cold, 2.5 mV at x_ss_cold_rclow.
   - Multi-finger devices. The extraction gives M1 as ten devices of w 10 and M2, MPL, M3 and M4 as two
     each; the kit sets each instance's corner shift of Vt from its own width, so the schematic's nf devices
     read cg_out 15 to 19 mV off the extraction at the slow and fast corners (found by the op_audit bench's
     check against the extracted netlist). Fix: the schematic writes them as their fingers; it then agrees
     with the extraction within 0.2 mV at the four corners.
   - Slow supply ramp. With the amplifier's tail at 0.7 uA, a 200 us ramp at ss_cold gave a 2 us wake pulse at
     1.49 V (bench ramp): M1's current arrives only near 1.45 V there (ib_cg's headroom) while MPL is still
     off, pbl slewed onto C_pb for about 4 us, cg_out moved 0.2 V meanwhile, and C_c carried it onto g3 just as
     bias_ok rose. Fix: the tail at 1.4 uA (MND W 4): the detector difference then stays 7.6 mV or more below
     the trip while bias_ok is high, at every corner (a scratch copy of the ramp deck with the inner nodes
     saved, schematic).
   Result (whole CI run of 31aa3bc): servo loop gain 38.3 to 43.8 dB, unity gain 1.2 to 2.8 MHz, phase margin
   74.2 to 80.0 degrees (bench servo_loop, schematic; own rows servo_loop_gain and servo_phase_margin); least
   saturation margin over 40 samples at ss_cold and ss_hot 87.3 mV (the baseband tail), M2 at least 196 mV at
   ss_hot (bench op_audit); supply current 127.16 uA at tt (was 124.5). The cost: the extracted detector swing
   at -40 dBm, tt, 24.03 mV against 25.12 mV before (-4.3%; -2.8% on the schematic; single-bench runs of
   front_swing), from the sense network and from MPL's larger share of M1's current at the lower V_D (gds
   24 uS at 48 uA, against R_L's 62.5 uS). front_swing over mismatch at ss_hot: 4 samples in CI (own row
   front_swing_mismatch: 1.83 to 2.03 over the trip). The recorded run over 40 samples outside CI (`signoff
   sim signoff/lofter-front.toml front_swing --corner ss_hot --samples 40 --at prf_dbm=-40`, commit b281819,
   2026-12-26, lofter_front extracted, 9.9 min of wall time on 8 cores): swing over the trip 1.687 to 2.155,
   mean 1.894, sigma 0.104 (det_swing_mv 18.05 to 23.06); the least, sample 9, lies 4.1 sigma of that spread
   above the row's 1.26, and its first four samples read as in CI (1.827, 1.827, 1.830, 2.026).
14. **The replica's supply path was tuned, not copied (design review B2).** cg_rep was MC1/MC2 under R_C with
   R_C swept until four corners matched; at two crossings a 50 mV step moved det_out - rep_out by 5.02 and
   4.44 mV. A true 1/30 copy (M1/30, M2/30, MPL/30 on pbl, R_C = 30 R_L) was worked out and not built: with
   the servo on pbl, the copy's own current errors (MC1 W 3.3 L 0.15, about 13%; MPL/30 needs W 0.42 L 0.74)
   times 30 R_L spread cg_rep's level by about 0.2 V sigma, out of the 0.7 to 1.47 V window where its devices
   stay saturated at 1.62 V; a copy that holds its level needs a servo of its own, whose sense divider would
   be 30 times the main one's (75 Mohm). With cg_out servoed to vdd less a fixed drop (item 13), cg_out
   follows vdd by construction at every frequency, and M4's C_c hangs from vdd, which is the copy that needs
   no tuning. Bench step: 0.89 to 1.92 mV over the four corners (schematic, a scratch configuration); on the
   extracted core at the crossings 2.41 mV (x_ss_cold_rclow) and 1.78 mV (x_ss_hot_highv), and no wake edge over 40 samples at x_ss_cold_rclow
   (signoff/lofter-cases.toml, own rows supply_step_excursion_crossings and supply_step_wake_mismatch_rclow).
15. **Swing for the sensitivity margin (design review B5, own row sensitivity_margin at least 1.5).** The
   margin before this part: 1.2734 (13.16 mV over a trip of 10.34 mV, extracted core, tt); 1.5 needs about
   18% more swing at the same trip. Attempts, each with the extracted detector swing at -40 or -43 dBm, tt
   (bench front_swing on signoff/lofter-front.toml, lofter_front extracted, lofter_bias schematic):
   - Attempt 1: C_c as the kit's metal4-metal5 MIM (sky130_fd_pr__cap_mim_m3_2), bottom plate on cg_out,
     the top plate taken up on metal5 and down through via4 and via3 onto g3's strap (Magic draws via4 1.18 um
     wide; at 0.8 um no cut reached the GDS and lvs found the top plates open; the metal4 pads sit 1.34 um
     from capm2, cap2m.11, with the island MIMs 0.15 um lower). drc and lvs clean: 23.87 mV at -40 dBm
     against 23.94 mV with the metal3-metal4 MIM in the same placement. No gain: cg_out's extracted load is
     6.6 fF to the substrate, 2.4 fF to n1, 1.3 fF to vdd and 1 fF to quiet nets, beside 13.5 fF of
     coupling to g3 that adds to C_c itself; the bottom plate's share moved little. Not kept.
   - Attempt 2: R_L's sense at a quarter from vdd (item 13): +1.3% on the schematic, step row lost. Not kept.
   - Attempt 3: R_L's upper half and R_s out of the island, so that cg_out's strap spans only M2, MPL, R_L's
     lower half and C_c3 (kept): 12.70 mV at -43 dBm against 12.60 mV with both halves in the island.
   - The extracted-to-schematic ratio is about 0.67 (24.0 against 35.7 mV at -40 dBm, tt). What is left on
     cg_out is device parasitics and the MIM's plate (P5's finding: a redraw alone passes about 80%).
   sensitivity_margin stays missed (signoff/pending, best figure from the whole run), after three recorded
   attempts; X stays near 10.0 mV at tt (the typical row's middle), since raising it costs the margin.
16. **-50 dBm (stretch row burst_stretch; design review B6).** The square law gives the detector difference
   about 1/5 of its -43 dBm value at -50 dBm: 2.75 mV extracted (whole run) against a trip of about 10.3 mV,
   so it needs 3.7 times the swing, or 1.93 times the gate amplitude (5.7 dB). The gate amplitude is the
   input current (about 1/sqrt(R_in) of the port's) times |Z| at cg_out times C_c's divider: the stage's
   current raises it as about its square root (R_in falls), cg_out's capacitance lowers it as about its
   inverse (w C_L R_L is 1.2 to 1.5). Attempts, front_swing at -50 dBm, tt, schematic (each the current
   design with one change; trip taken as 10.7 mV):
   - the design as built: 4.04 mV (0.38 of the trip);
   - attempt 1, the common-gate stage at 130 uA, the whole supply budget (ib_cg W 72 to 104 um): 5.00 mV;
   - attempt 2, half the detector's gate load (pair W 10 L 0.5, C_c 8.5 um square): 6.14 mV, with the pair's
     offset sigma up by about 1.4 times (the spread rows then fail);
   - attempt 3, both: 7.11 mV (0.66 of the trip), on the schematic; the drawn core keeps about two thirds.
   Even with the supply budget spent and the threshold's spread given up, the swing stays under the trip:
   out of reach in the specification's mode (a common-gate input of current gain 1 at X = 10 mV inside
   130 uA). burst_stretch stays printed as missed (signoff/pending).
17. **Device bypass for the bursts at -40 and -43 dBm (whole CI over its 30-minute aim, speed).** The ss_cold
   burst at -40 dBm is the whole run's critical path (1,713 s in the whole CI run of a69225d). Its time points
   are already few: on the burst deck cut after the first bit's fourth microsecond (tt, -40 dBm, lofter_front
   extracted, logic included; scratch copies of that run's deck, one at a time), reltol 1e-5 and trtol 28 took
   52,935 points (184 s); capping the step at a fraction of the carrier period with trtol raised took 4 to 7
   times as many (the cap holds before the carrier too), gear at 1e-5 72,000 (277 s), and reltol 1e-6 108,000
   (340 s, the reference: 23.558 mV). Device bypass (`option bypass=1`: a device whose terminal voltages moved
   less than the tolerances is not evaluated again) took the same 52,938 points in 151 s, reading 23.683 mV
   against 23.731 without it. Whole bursts (`signoff sim signoff/lofter.toml burst`, all six runs side by
   side, 2026-12-26), against the whole CI run of a69225d without bypass: det_swing_mv 12.576 against 12.658
   (-0.65%) at -43 dBm, tt; at -40 dBm 23.688 against 23.733 (tt, -0.19%), 22.634 against 22.749 (ss_cold,
   -0.51%), 20.197 against 20.269 (ss_hot, -0.36%), 22.779 against 22.838 (ff_hot, -0.26%); the same bits and
   counts. At -50 dBm 2.483 against 2.604 mV (-4.6%, outside the tool notes' 2%), and in other decks it moved
   more: sens (reltol 3e-5) read the swing 4.5% low (11.859 against 12.412 mV), burst_bbsel (3e-5) 1.8% low with
   the wake 0.25 us earlier. Kept: bypass in burst.sp at -40 and -43 dBm only (the deck sets it from the input
   level); the stretch run, sens, burst_bbsel, front_swing and the model bench's decks run without it.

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

- **The 3-sigma band after the front end's re-balance (own row threshold_3sigma: the mean less and plus
  three sigma over 40 samples inside 5.25 to 19 mV, at ss_cold and ss_hot).** The W 20 L 0.5 pair (front
  end, item 7) has 5% more offset sigma than W 10 L 1, and the typical row (9.5 to 10.5 mV at tt) and the
  sensitivity row (swing over trip at least 1.26 at -43 dBm, tt) pin the mean from both sides. Runs: `signoff
  sim signoff/lofter.toml quiet --corner C --samples 40` (extracted core, the rest schematic) and `... sens
  --corner tt` (extracted core), each attempt in a scratch copy differing only in R_e (schematic and layout
  script):

  | attempt | R_e | X at tt | ss_cold: mean, sigma, 3-sigma band | ss_hot: 3-sigma band | swing over trip, tt |
  |---|---|---|---|---|---|
  | 1 | 2,500 um | 9.57 mV (typical row's floor) | 9.86, 1.76, 4.59 to 15.13 mV | 4.92 to 14.96 mV | not run |
  | 2 (kept) | 2,370 um | 9.99 mV | 10.31, 1.77, 5.01 to 15.61 mV | 5.36 to 15.45 mV | 1.2705 |
  | 3 | 2,290 um | 10.29 mV | 10.70, 1.70, 5.61 to 15.80 mV | 6.09 to 15.52 mV | 1.2289 (missed) |

  Attempt 3 meets the band at both corners but misses the sensitivity row, which the design review's L2
  asks for; attempt 2 meets the sensitivity row by 0.8% and misses the band at ss_cold by 0.24 mV (2.86
  sigma from the floor, not 3). The band stays missed (signoff/pending, best figure 5.01 mV). With the mean
  held at about 10.3 mV at ss_cold, the band needs sigma under 1.68 mV: the pair gives 1.47 mV of it and the
  rest is about 0.99 mV, most of it the bias core's current sigma (5 to 8%), which moves X through I_e /
  I_sink (about 0.5 mV). Next: a larger bias core (its current sigma), or more detector swing so that X can
  rise; the design review's 3.5-sigma aim (sigma at most 1.44 mV at this mean) is further still.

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

10. bias_ok rose in the middle of a slow supply ramp (200 us ramp, ss_cold: at 126 us, vdd 1.02 V): its RC
    counted from the core's start, not from the supply. Fix: a supply detector gates bias_ok (a NOR with the
    Schmitt's output): a res_high_po divider against Vgs of a long NMOS (W 0.42 L 15) at 0.15 uA from the pb
    mirror, the current density of the vg_det branch's lower device, and 0.15 Mohm of the divider's top
    shorted once the supply is up (hysteresis); 0.62 uA at tt. Bench ramp (200 us ramp to the corner's supply,
    held, then down to 1.2 V), rows supply_ok_level (1.40 to 1.60 V) and ramp_wake. Attempt 1 (dv = 0.5 vdd):
    trip 1.58 to 1.69 V in a scratch ramp to 1.98 V, above 1.62 V at the ss cold resistors-low crossing (the
    narrow device's Vgs is 0.80 V, not the 0.755 V of the wider lower device). Attempt 2 (0.539 vdd): 1.47 to
    1.57 V, but 10 fixed-seed samples at that crossing gave a sigma of 20 mV (the core current's 5 to 8% sigma
    moves a strong-inversion Vgs), 2.7 sigma under 1.62 V. Attempt 3, kept (0.546 vdd): vdd_at_ok_v 1.467 (tt),
    1.483 (ss_cold), 1.496 (ss_hot), 1.464 V (ff_hot); 1.446 to 1.545 V at the crossings; 10 samples: 1.456 to
    1.521 V at ss_hot (sigma 18 mV), 1.501 to 1.573 V at the crossing (sigma 20 mV); hysteresis 59 to 71 mV;
    no wake edge anywhere (`signoff sim signoff/lofter.toml ramp --corner C --samples 0|10`, crossings with
    crossings/lofter-crossings.toml; lofter_front extracted, the rest schematic). On the 10 us ramp the RC
    still comes last: bias_ok at 14.9 (tt) to 17.7 us (ss_cold), before the burst's first frame at 20 us.
11. bias_ok followed the supply up to about 0.4 V at the very start of a ramp (0.32 V at vdd 0.34 V, ss_hot):
    the output's lvt pull-ups leak more than its pull-downs before anything conducts; the former output
    inverter did the same. Fix: regular-Vt PMOS in the output NOR: at most 31 mV (ss_hot, bench ramp).
12. The start-up branch drew 0.75% of the core current at ff, 1.98 V, 85 C with resistors high (a scratch
    corner outside the crossings list; 0.40% at ff_hot), near the 1% row: Mpw's leakage once the core runs.
    Fix: Mpw as two L 16 devices in series: 0.37% there, 0.20% at ff_hot; start-up times moved under 0.02 us.
13. Mpv (vg_det's source) kept 0.09 V at the ss cold resistors-low crossing (Vdsat 0.116 V): the replica got
    0.85 uA against ib_det's 0.99 uA. With the front end's W 20 L 0.5 detector pair (its replica in
    lofter_bias follows it) vg_det fell by 38 mV: Mpv keeps 0.112 V there and 0.145 V at ss_cold, the replica
    gets 0.92 uA (its Vgs about 2 mV low, common to both detector gates). Lowering V_lo as well (xnlo W 1.3)
    gave 0.116 V but moved the baseband's input common mode by 34 mV and the typical threshold by -0.36 mV
    (quiet, tt, schematic, with the former replica): not taken. Left at the edge of saturation at that crossing.
14. Crossing runs (outside CI, `signoff sim crossings/lofter-crossings.toml BENCH --corner C --samples 0`,
    lofter_front extracted, the rest schematic):

    | crossing | t_start (us) | startup_branch (%) | bias_ok (us) | bias_loop (dB) | vdd_at_ok (V) | ramp wake |
    |---|---|---|---|---|---|---|
    | x_ss_cold_rclow | 9.13 | 1.1e-8 | 13.76 | -10.65 | 1.545 | 0 |
    | x_ff_hot_lowv | 8.01 | 0.0015 | 12.90 | -11.22 | 1.462 | 0 |
    | x_ff_cold_highv | 7.23 | 0.0024 | 12.78 | -11.06 | 1.446 | 0 |
    | x_ss_hot_highv | 7.05 | 0.052 | 16.58 | -11.09 | 1.498 | 0 |

    A fifth corner, x_ff_hot_rchigh (ff, 1.98 V, 85 C, resistors and capacitors high; the design review's
    lesser note on the start-up branch), run for startup and bias_loop only: t_start 6.57 us, startup_branch
    0.367%, core 3.46 uA, bias_loop -11.41 dB.

15. **The threshold's spread: the bias core's current sigma (design review B1).** The core current's sigma
   (8.4% at ss_cold over 40 samples, bench startup) moved X through I_e / I_sink (about 7.6 mV per unit of
   ln ib_det). Fix: Na as four units of W 4 L 0.15 (two in parallel over two in parallel: one unit's W/L at
   four times its gate), Nb as 64 such units (K = 16), each written out; every PMOS on pb at L 8 and twice its
   width (the core's mirror and ib_det's source at four times their area; the other sourced outputs with
   them, since an output left at L 4 beside the L 8 diode read 13 to 15% high); R 29.5 kohm (ib_det back at
   its tt value). Attempts: (1) Na as one W 8 L 0.3 device, Nb 16 of them: the core current fell only 23%
   from tt to ss_cold against the 26% that M1's L 0.15 density needs (not kept); (2) L 8 on the core's mirror
   and ib_det's source alone: the outputs left at L 4 read 13 to 15% high (not kept); (3) with Psd at W 2.4
   L 8 the supply trip on the 200 us ramp fell 28 mV (1.44 V at tt): W 2.7 restores 1.465 V; (4) xpcg W 143.4
   (ib_cg read 0.4% high after R's trim). Figures (scratch runs of `signoff sim signoff/lofter.toml BENCH
   --corner C --samples 0`, lofter_front as drawn before this part, tt / ss_cold / ss_hot / ff_hot):
   t_start 8.50 / 9.31 / 9.36 / 7.70 us (was 7.77 / 8.94 / 8.37 / 6.77: pb now carries about 10 pF),
   bias_loop -10.8 / -10.7 / -10.9 / -10.9 dB, supply_ok_level 1.465 / 1.477 / 1.502 / 1.471 V, core current
   sigma 3.9% at ss_cold (was 8.4%) and 3.2% at tt (was 6.8%). Sigma budget of X at ss_cold, before and after
   (quiet over 40 samples with lofter_front on its schematic, one source's mismatch switched off at a time by
   `mult=1e12` on its instances, which the kit's models use in the mismatch term alone; kit constants where
   named): total 1.767 and 1.518 mV; all but the detector pair 0.941 and 0.427 mV; the detector pair (from the
   two) 1.50 and 1.46 mV; lofter_bias alone 0.673 and 0.282 mV, of which the core current 0.64 and 0.30 mV
   (measured sigma of ln I times 7.6 mV) and ib_det's source 0.21 and 0.10 mV (kit constant 10.89 mV um);
   lofter_bb alone 0.469 and 0.313 mV (its pair 0.37 and 0.26 mV, kit constant 4.75 mV um; its mirror load
   0.19 mV, unchanged). The remaining blocks (sinks, R_e, comparator, mux) are inside the sampling error.
   Supply current at tt 124.39 uA with the front end as drawn before this part.

## Baseband, comparator, test mux

1. Mirror-load headroom: a long-L pfet_01v8 mirror needs 1.2 to 1.4 V of Vsg, leaving ref near 0.3 V at
   ss_cold: pfet_01v8_lvt, two W 16 L 12 in series a side (ref 0.61 V at ss_cold).
2. Baseband pole spread: R C alone spreads 1.67 times over the corners, as wide as the 150 to 250 kHz
   window. A 0.35 um res_high_po from out to ref (its width bias partly cancels the sheet corner), with r_o
   sharing the conductance: 1.49 times. At the crossings (outside CI) the pole then left the window: ff cold
   1.98 V 262 kHz, ss low R/C cold 278 kHz, ff high R/C hot 148 kHz. Re-centred in item 17.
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
8. The read channels' followers (pfet_01v8_lvt, 4 um2, kept small for the kick) mismatched by about 7.7 mV
   between channels: a difference read of det_out - rep_out through two channels was off by 1.6 to 10.3 mV
   over 5 samples at tt (mux_read_mismatch missed). Fix (first attempt, met): one follower shared by the
   three read channels behind input switches, so both halves of a difference pass the same device at the
   same current: 0.13 to 0.25 mV over the row's 5 samples at tt (after items 10 to 14) (`signoff sim signoff/lofter.toml mux_read
   --corner tt`, schematic). Items 10 to 14 are what the shared follower needed for the kick row.
9. nfet_01v8 at exactly W 0.42 L 20 fails to converge at the ss corners with zero drain voltage: L 16 used.
10. The mux bench biased the mux from a 1 uA stand-in with vg_det at 1.1 V and fed a0, a1, a2 and f from
    sources. It now holds the whole receiver (lofter_bias, real vg_det, det_out, rep_out, bb out and vgd),
    with each block's next stage and the tester's 10 pF || 10 Mohm on atest. Two things showed at once: bb
    out idles at its low rail (0.28 V tt, not 0.9 V), and the force moves det_out and rep_out by design, so
    the kick figure leaves out code 3 and 10 us after it (as it did for vgd).
11. In the receiver, det_out and rep_out moved together by 0.5 mV at ff_hot (kick 0.61 mV) when the read
    follower lifted com from 0 V: the T-switch's com-side nfet_01v8_lvt W 8 leaked about 4 nA from its middle,
    which the shunt draws from vg_det. Fix: nfet_01v8 W 1 beside the PMOS (which carries the force at vgd's
    1.41 to 1.48 V): 0.12 mV, the rest being item 12. The crossing ff, 1.62 V, 85 C then showed the same
    through the com-side PMOS (lvt, its off gate only 0.26 V above the middle at 1.62 V): 0.35 mV. Fix:
    pfet_01v8 there (about 1 kohm on): 0.030 mV, force error 0.12 mV at that crossing.
12. Input switches kicked det_out and rep_out by 0.066 to 0.12 mV (ff_hot) as they opened: the gate rose at
    2 V/us while the switch still conducted, and C dV/dt of its gate (about 1.3 fF) went onto the node;
    closing after bb out's read (a 0.5 V step at the follower's gate) gave 0.1 mV at ss_cold. Fix: det_out's
    and rep_out's input switches on gates of their own, 0.45 pF and four W 0.42 L 20 pull-ups in series
    behind the logic: 0.029 mV (ff_hot), 0.022 mV (ss_cold).
13. bb out's read through a PMOS input switch was 133 mV off at ss_cold (bb out idles under the PMOS's |Vt|).
    A transmission gate with a plain inverter on its NMOS threw the follower's gate 0.5 V in 0.1 us, coupled
    onto rep_out through the open switch beside it: 0.13 mV (tt), 0.23 mV (ss_cold). Fix: the NMOS gate rises
    through a 25 nA starved pull-up onto 0.2 pF: read_a2_error 14 mV at ss_cold (printed only).
14. In code 3 the follower's gate floated and, with its bulk on its source, rode up with it (0.76 to 1.59 V
    in 40 us); the follower's output reached vdd and the three lvt output switches leaked 7 nA into com,
    which the T-switch carried into vgd (the tester's read of vgd 4.8 mV high at tt, bench quiet). Held on bb
    out in code 3, the gate met det_out after the force with a 0.5 V step while its output switch lifted com:
    a 0.11 mV kick at tt. Fix: det_out's input switch is on for codes 0 and 3 (an AOI gate, without en), so
    the gate never floats and the step back to det_out comes at code 3's start with the output switch open.
    Result (`signoff sim signoff/lofter.toml mux_read --corner C --samples 0`, schematic), C = tt, ss_cold,
    ss_hot, ff_hot: read_error 0.21, 0.25, 0.22, 0.19 mV (limit 1.0); force_error 0.044, 0.018, 0.073,
    0.118 mV (0.5); kick 0.027, 0.027, 0.021, 0.028 mV (0.1); mux_read_mismatch 0.13 to 0.25 mV over the 5
    samples at tt (1.0).
15. The production threshold test started its force ramp from v(vgd) sensed inside the chip by an ideal
    measure-and-hold. A tester reads vgd through atest (force channel), where the pad's cable and tester
    load (10 Mohm) and the PMU's meter (1 Gohm) meet vgd's source of about 0.7 Mohm (R_f and vg_det).
    Attempt 1, a plain read (PMU forcing 0 A): 97.2 mV low at tt, ten times the threshold; the 44 mV ramp
    never reached wake (a scratch copy of bench quiet, schematic). Attempt 2, as testers read a
    high-impedance node: the PMU calibrates its own load with the mux off (force 1.30 V, measure current),
    then reads vgd in force-current mode, forcing the current that its load draws at the last voltage read,
    three steps of 30 us: 4.8 mV high at tt, from the mux's own leakage into vgd (item 14, a design change
    of the read path). After it: start_error_mv (own row tester_start_error, at most 1.0 mV: 0.1 X at X's
    10 mV design value) 0.21 mV at tt, 0.29 mV at ss_cold and 0.25 mV at ss_hot, and 0.22 to 0.31 mV over
    40 samples at ss_cold and ss_hot (`signoff sim signoff/lofter.toml quiet --corner C`, schematic). The
    ramp now starts at 165 us and the run ends at 460 us: one run takes about 35 s at tt (was 15 s).
16. Crossings of the mux (outside CI, `signoff sim crossings/lofter-crossings.toml mux_read --corner C`,
    schematic, nominal and 5 samples):

    | crossing | read_error mV | force_error mV | kick mV | read over 5 samples mV |
    |---|---|---|---|---|
    | x_ss_cold_rclow | 0.39 | 0.079 | 0.035 | 0.27 to 0.44 |
    | x_ff_hot_lowv | 0.20 | 0.118 | 0.030 | 0.13 to 0.23 |
    | x_ff_cold_highv | 0.20 | 0.022 | 0.033 | 0.12 to 0.23 |
    | x_ss_hot_highv | 0.21 | 0.070 | 0.020 | 0.13 to 0.23 |

17. **Block benches on ideal bias stand-ins (design review L4).** bb_ac and cmp_hyst fed their block from a
    fixed 2 uA mirror, mux_read from 1 uA with vg_det held at 1.1 V (real: 1.41 to 1.48 V); with lofter_bias
    in place the pole read 250.09 kHz at ff_hot. Fix: bb_ac, cmp_hyst and mux_read hold lofter_bias, the
    front end (input terminated through the match) and the next stage, with the receiver's wire estimates.
    The pole then spread 1.59 times over the corners (156 to 249 kHz) and 1.83 times with the crossings (152
    to 279 kHz): the 0.58 pF MIM moved with the kit's capacitor corner in the same direction as R_o. Fix: the
    output capacitor is a pfet_01v8_lvt gate (W 11.5 L 8, about 0.6 pF in inversion), whose oxide moves about
    4% over process: 184 kHz at tt, 162.7 to 201.3 kHz over the corners (row bb_pole, 150 to 250 kHz), 158 to
    233 kHz at the four crossings; gain 36.9 to 38.0 dB over the corners, 36.8 to 37.7 dB at the crossings
    (`signoff sim signoff/lofter.toml bb_ac --corner C`, crossings with crossings/lofter-crossings.toml;
    schematic, lofter_front extracted).

18. **Baseband pair at twice its gate area (design review B1).** Each side is two W 28.3 L 5.66 devices
   (W/L 10 as before, 320 um2 a side) drawn as a cross-coupled quad. Its drains' added capacitance and
   output resistance lowered the pole to 176.7 kHz at tt and 153.3 kHz at ss_hot with the output capacitor at
   W 11.5; W 10.9 gave 160.6 kHz at ss_hot; W 10.7 (kept) 188.0 / 177.9 / 163.1 / 206.4 kHz over tt, ss_cold,
   ss_hot, ff_hot; gain 37.7 / 37.0 / 37.5 / 38.2 dB; hysteresis referred to the detector 0.52 / 0.44 / 0.59 /
   0.63 mV (scratch runs as in bias item 15).

## Oscillator (lofter_osc)

The correlator's clock: 800 kHz nominal (8 clocks a 10 us chip), trimmed within +-10% by a 4-bit code from the
test register, started by osc_en, stopped only in a low phase, at most 3 uA while running. Schematic only
(cells/lofter_osc.spice), not yet drawn and not yet wired into lofter_rx.

**Topology.** One 1 pF MIM (vc) charged and discharged through the timing resistor R (res_high_po) from an
inverter driven by the clock phase ph; one comparator (nfet_01v8_lvt pair, PMOS diode loads with a
cross-coupled pair 1.2 times as wide, a two-mirror output stage) compares vc with a tap of a five-unit resistor
divider, 0.6 vdd while ph is high and 0.4 vdd while it is low (the reference input switched between the taps
by ph). Every level is a fixed share of the same vdd, so

    f = 1 / (2 R C ln(0.6 / 0.4) + t_d)

where t_d, the comparator's delay twice plus the time to undo the overshoot it leaves on vc, is about a fifth
of the period at typical. The comparator runs on a constant-gm core in weak inversion (I_b = n U_T ln 4 / R_s,
0.1 uA a branch at 27 C, tail 2 I_b), which is free of the supply and rises with temperature. run = osc_en or
ph: a high phase in progress when osc_en falls ends in full, a low phase stops at once; with run low every
branch is cut (divider and bias top switches off, the comparator's loads at vdd, its output at vss).

**Trim.** Four binary segments of R next to the driver (LSB first), each shorted by a transmission gate when its
bit is 1, then R_fix (0.90 Mohm) to vc: the frequency rises with the code, monotonic. Next to the driver the
segments' nodes stay within about 0.3 vdd of a rail, where one device of each gate is fully on. Range at the
corners' own conditions (bench osc, nominal): typical 571 to 1071 kHz, slow cold 455 to 840, slow hot 447 to
842, fast hot 736 to 1400; steps 3.1% at code 0 to 6.0% at code 15 (a linear-in-R trim has its widest relative
steps at the fast end, where the slow corners trim). Typical is nearest 800 kHz at code 9 (787 kHz), the slow
corners trim to codes 13 to 15, fast hot to code 2.

**Error budget** (each from the tester's condition, 1.8 V and 27 C, at the trimmed code; scratch runs of the
cell with the bench's stimulus and solver settings, reltol 1e-4, 20 ns steps):

| term | how it enters | typical (code 9) | slow (code 14) | fast (code 2) |
|---|---|---|---|---|
| R and C corners (+-14%, +-12%), R and C mismatch (0.1%, 0.02%) | R C: trimmed out | - | - | - |
| thresholds | ratio of five equal units: none; offset of the comparator: cancels to first order | - | - | - |
| comparator delay t_d, bias mismatch | moves the untrimmed frequency: trimmed out (as long as the range holds) | - | - | - |
| supply 1.62 V, 27 C | t_d and the gates' delays | -1.19% | -1.72% | -0.91% |
| supply 1.98 V, 27 C | | +1.02% | +1.34% | +0.85% |
| temperature -20 C, 1.8 V | R's +0.05%/K against the PTAT bias's shorter t_d | +0.25% | +0.11% | +0.18% |
| temperature 85 C, 1.8 V | | -0.53% | -0.69% | -1.16% |
| the corner's own supply and temperature | | (tt) 0 | -2.07% cold, -1.96% hot | -0.56% |
| quantization (half a step at that code) | | +-2.2% | +-2.9% | +-1.6% |

So the trimmed frequency lies within about -5% and +1% at the slow corners and +-2.2% elsewhere; over mismatch
the trimmed error's own spread is the quantization, which the trim cannot remove.

**Runs** (schematic, `signoff sim signoff/lofter.toml osc --corner C --samples 0`; at ss_cold and ss_hot also
`--samples 40 -j 2` for the row osc_trim_freq_mismatch):

| corner | code | trimmed error | at code 9 | code 0 / 15 (kHz) | codes within +-10% | first edge | running | idle |
|---|---|---|---|---|---|---|---|---|
| tt | 9 | -1.62% | -1.62% | 571.4 / 1071.4 | 7 to 11 | 0.186 us | 1.42 uA | 3.3 nA |
| ss_cold | 14 | -1.07% | -22.3% | 454.6 / 839.8 | 13 to 15 | 0.363 us | 1.19 uA | 1.6 nA |
| ss_hot | 14 | -0.95% | -22.9% | 446.5 / 841.7 | 13 to 15 | 0.267 us | 1.34 uA | 6.2 nA |
| ff_hot | 2 | -1.49% | +28.6% | 735.5 / 1399.8 | 0 to 5 | 0.089 us | 2.01 uA | 257 nA |

40 mismatch samples: ss_cold -4.93 to +0.87% (mean -1.65, sigma 1.71; codes 13 to 15; running 1.09 to
1.35 uA), ss_hot -5.12 to +1.59% (mean -1.56, sigma 1.80; running 1.22 to 1.50 uA); at the tester's condition
every sample's chosen code lay within 778 to 822 kHz, and the three samples at code 15 reached 820 to 822 kHz
there (the range held). osc_runt 0 at every corner's nominal run (osc_en falls 6% of a period before an expected
rising edge, then again after a restart), and in all 80 samples while they still ran the whole procedure (see
below; they no longer run the stops). The idle figure at fast, hot is the leakage of the block's off gates
(about 37 nA for a minimum-length gate there); there is no static path.

**What a mismatch sample runs.** The sampled row (osc_trim_freq_mismatch) reads only the trimmed error, and the
bench runs 4 nominal corners and 80 samples in CI. The deck reads the kit's mismatch switch from signoff's header
(`.param MC_MM_SWITCH`, 0 on a corner's nominal run and 1 on a sample; `.csparam`) and writes its mode first in
its pairs. A nominal run does the whole procedure (codes 0 and 15, the trim, the chosen code and code 9 at the
corner, the slowest and fastest codes within +-10%, the run with stops). A sample runs the trim at 1.8 V, 27 C
and the chosen code at the corner, nothing else, and its measurement prints osc_mode, osc_code,
osc_trim_err_pct, osc_run_ua, osc_f_trimmed_khz and osc_f_at_trim_khz; a nominal run that lacks any of its
pairs or its waveform still fails. Without codes 0 and 15 to predict from, a sample's trim search probes code 14
first (where the slow corners trim) and then the code nearest the crossing on a period linear in the code (from
one run: the period at code k is 1 - 0.031 k times code 0's, since code 15's is 0.525 to 0.541 of code 0's in
the four nominal runs), always strictly inside the bracket. Checked (schematic):
- the trimmed error of every sample, run both ways, is the same to all printed digits, and so are osc_code,
  osc_run_ua and both frequencies (`signoff sim signoff/lofter.toml osc --corner ss_cold --samples 40 -j 2`,
  and ss_hot, against the whole procedure's runs of the same 40 seeds), and tt's nominal figures are
  unchanged (`--corner tt --samples 0 -j 1`);
- the trim search's probes at the tester's condition: 2 in each of the 80 samples of each version (13 and 14,
  or 14 and 15) and in each corner's nominal run; 2 is the least that a nearest-800 kHz choice needs short of
  the range's ends (both neighbours of the crossing), where a plain bisection of 16 codes needs 4 or 5. At tt
  and ff_hot (3 samples each, `--samples 3 -j 2`, outside CI) the sample search took 3 (code 14, then the
  predicted pair, 12 codes away at ff_hot). The nominal run's fall-back to bisection after its first two
  probes was never reached. At tt the tester's condition is the corner's, so the nominal run's code 9 at the
  corner repeats its trim probe (one frequency run, kept: the nominal procedure is the same at every corner).
- processor time (user and system of the whole `signoff sim` command, ngspice and measurement, divided by the
  runs): a nominal run 6.8 to 7.5 s before and after (ss_cold, tt); a sample 6.3 s before (ss_cold; 7 or 8
  frequency runs and the stop run), 2.3 s at ss_cold and 2.1 s at ss_hot now (3 frequency runs: two trim
  probes and the chosen code at the corner). The bench's CI share: about 4 x 7 s + 80 x 2.2 s = 3.4 min, against
  about 9 min.

**The tester's procedure in the deck.** ngspice changes temperature inside a run: `option temp=85` then a new
`tran` gave the same frequency, running current and leakage to all printed digits as a run started at 85 C, and
back from 85 to 27 C likewise (scratch runs, typical, code 7). So the deck trims at 1.8 V and 27 C (supplies
altered, `option temp=27`) on the run's own process corner and mismatch sample and then measures at the corner's
own supply and temperature; no drift has to be estimated apart.

**Failures met, with cause and fix.**
1. *A first cut biased by (vdd - Vgs) / R drifted -4.2% at ss, 1.62 V, 85 C* (a scratch run, code 7): the
   comparator's current fell 14% with the supply and t_d grew. Fix: the constant-gm core; -2.0% there now.
2. *Running current 2.95 uA at ff_hot* with all logic at L 0.35: the slower edges cost crowbar current in the
   following gates. Fix: the clock path (ph, phb, drv, clk_osc, reference switches) at L 0.15; only static
   gates and off switches long (their leakage at 85 C is what the longer channel is for). Before that the
   output stage drew 2 I_t through its M7 branch in every low phase (0.73 uA at ff_hot): M7 at 1x, M10 at 2x.
3. *Trim segments at vc's end: -9.3% at ss_cold* (nominal run). At 0.4 to 0.6 vdd and 1.62 V, slow, cold both
   devices of each transmission gate were nearly off, so a closed gate no longer shorted its segment. Fix: the
   segments next to the driver.
4. *Segments did not weigh as their resistance.* Next to the driver the MSB weighed 38% more than its share (the
   7 to 8 step 6.3% between neighbours of 3.4 to 3.8%); next to vc the LSB about 11% less (the gate's
   on-resistance). With the segments at the driver, LSB first, the fitted weights were 1 : 1.89 : 3.57 : 6.77;
   each segment's length now makes up for its place (fitted 1 : 2.000 : 4.001 : 7.96, the same at every
   corner).
5. *Mismatch ran the trim out of range: -10.8% in sample 24 of 40 at ss_cold* (row osc_trim_freq_mismatch, the
   first whole run). That sample's code 15 gave 764 kHz at the tester's condition. Cause: the weak-inversion
   core's current moves with a mirror offset directly (I_b R_s is only 39 mV at -20 C); with W 2 L 2 mirrors one
   of ten scratch samples gave 43 nA against 92 nA, and the slower comparator cost 12% of frequency. Fix: core
   and tail devices at W 4 L 4 (ten samples 76 to 96 nA) and the trim range widened by about 6.5% (segments
   12.5% longer, R_fix shorter): the 40 fixed-seed samples now pass (-4.9 to +0.9%; a changed netlist
   draws other parts for the same seeds).
6. *The simulated period wandered by 0.5 to 1.7% from cycle to cycle at reltol 1e-3* (the configuration's
   default): the deck sets reltol 1e-4 with 20 ns steps (code 9, typical: 1264.8 ns against 1265.3 ns at
   0.2 ns steps, about 1 s a frequency run).

**Planted fault.** tests/faults/osc_trim_msb_double.patch draws the MSB segment at twice its length: at fast,
hot the tester's condition has no code near 800 kHz (code 7 at 713 kHz, code 8 at 972 kHz) and the part runs
at -11.1% at 1.98 V, 85 C, outside the row osc_trim_freq; typical (+1.8%, code 10) and the slow corners
(-1.5%, -1.4%, code 14) stay inside (bench osc on a patched copy outside the repository).

**Not done yet.** No layout; lofter_osc is not in lofter_rx; the correlator bench with the trim extremes
(osc_code_slow, osc_code_fast) is another bench's. A stop whose osc_en edge meets the comparator's own
decision within a few ns can still give a short pulse, as at any asynchronous clock gate; the bench stops
6% of a period before an edge, not inside that window.

## Correlator (lofter_corr)

A mode of the test logic (rtl/lofter_corr.sv inside rtl/lofter_test.sv): with pre_en written 1, wake's rising
edge starts lofter_osc and a second wake line, wake_valid, rises only on the signature (lead-in 1010, then W =
11100011010010110110011011, then the carrier off). With pre_en 0 (after rst_n) the oscillator never runs and
the correlator stays in reset: the decks that use benches/lofter_logic.inc tie clk_osc and wake_clr low and
their frames leave pre_en 0 (logic_smoke and quiet at tt printed the same figures before and after).

**Structure.** A start latch clocked by wake (set while pre_en and bias_ok are high; cleared asynchronously by
rst_n, by pre_en low and by the timeout); osc_en = (run | osc_on) & bias_ok. A two-flop reset synchroniser
holds the correlator in reset while osc_en is low and releases it after two clk_osc edges. wake enters through
lofter_sync2 on clk_osc; the edge detector is armed only after three clocks, so the level wake already has at
the release (it has just started the oscillator) is no edge. A 5-bit interval counter counts clk_osc edges
between the synchronised detections of consecutive edges; classes: 3 or less a glitch (restart, this edge the
new reference), 4..11 one chip, 12..19 two, 20..28 three, reaching 29 with no edge the timeout. Each classed
interval shifts 1 to 3 copies of the ended run's level into a 26-chip register; a count of valid chips since
the last restart (saturating at 26) and the register equal to W make a match, which sets wake_valid (a clk_osc
flop cleared asynchronously by wake_clr and rst_n, outside the correlator's reset, so it holds after the
oscillator stops). The test port gains trim[3:0] (bits 7:4), pre_en (8), osc_on (9) and cnt_src (11:10); the
counter counts wake edges (00, 11), clk_osc edges in exactly 2048 tclk periods from the first tclk edge that
sees cnt_en high (01; 163.84 at 800 kHz and 10 MHz), or wake_valid's rises (10); frame bit 12 is wake_valid
through a tclk synchroniser.

**Crossings.** wake into clk_osc's domain (lofter_sync2) and into tclk's (as before); clk_osc and wake_valid
into tclk's (lofter_sync2 each); osc_en into clk_osc's through the reset synchroniser; pre_en and osc_on
(register bits, quasi-static) into the latch and osc_en; the timeout into the latch: tmo_set rises on the
clk_osc edge at which the count reaches 29 and tmo_ack copies it on the next falling edge, and the latch's
clear is tmo_set & !tmo_ack, half a clk_osc period. That falling edge always comes (the oscillator ends a high
phase in full), and both flops sit outside the correlator's reset, so the stop that the timeout causes does not
end its own clear. In the flow: clk_osc a clock at 880 kHz, wake a clock (the latch's), both asynchronous to
tclk and tcs_n (clock groups); wake, bias_ok, clk_osc and wake_clr bounded at 5 ns to their first flops with
hold false, as the existing synchronisers' inputs.

**Icarus bench (tb/lofter_corr_tb.sv, in the logic bench).** Twelve settings: clk_osc at 720 and 880 kHz,
every wake interval with +-1.5 us of edge error (high runs longer and low runs shorter, and the reverse), the
oscillator model's start 0.10, 1.00 and 1.99 us after osc_en (clk_osc first rises then, and stops only in its
low phase). At each: the signature; W with each of its 26 chips inverted; three 1011 bursts; a 400-bit 50 kb/s
Manchester payload; 3000 chips of random 100 kb/s OOK with two signatures set in; pre_en low and bias_ok low
mid-signature; wake_clr held through a match; a wake edge at the timeout's clear (at its start, a quarter
period in, at its end, 0.5 ns after it); rst_n mid-signature; osc_on; a clean signature after each event,
wake_valid held after the stop until wake_clr. `signoff sim signoff/lofter.toml logic --corner tt` (logic
bench, 11 s of processor time in all, about 9 s of it this bench): corr_sig_runs 108, corr_sig_rises 108,
corr_bad_rises 0 (312 inverted signatures), corr_1011_rises 0, corr_manchester_rises 0, corr_random_chips
36000 with 24 set in, corr_random_rises 24 (the bench's upper bound from the chips: 24), corr_event_failures 0,
corr_unknown_outputs 0, corr_failures 0 over 4.5 million checks; the timeout cases ended running 24 times and
stopped 24 times. Planted fault corr_class_off_by_one (the two-chip class's bound 20 in place of 19): 88
failed checks, row corr_bench missed (signoff sim logic on a patched copy). The class bound of one chip at 12
in place of 11 is not seen: no interval of the budget counts 12 (one chip at most 11, two at least 13).
lofter_test_tb checks the new registers, the 2048-period window (512 edges at each of four phases of a clock
of four tclk periods, where a window one period off reads 511 or 513 at one of them; 163..164 at 800 kHz,
147..148 at 720 kHz, 180..181 at 880 kHz) and the wake_valid count with the signature through the model.

**Transistor benches (benches corr and corr_events, benches/corr_bench.py).** lofter_osc (schematic) clocks the
logic in d_cosim through benches/lofter_logic.inc; wake, bias_ok and wake_clr are logic levels from kit buffers;
the tester writes pre_en and the trim code. A search deck (benches/corr_search.sp, lofter_osc alone) finds the
corner's slowest and fastest codes within 800 kHz +-10%; then one transient of benches/corr.sp runs a timeline
of benches/gen_corr.py, one ngspice process after the other.
- corr, at every corner (1.14 ms): the slowest code is written with pre_en; S1 the signature and S2 the
  signature with W's chip 10 inverted, with the edge error +1.5 us (high runs 1.5 us long, low runs 1.5 us
  short); a write frame, with the oscillator stopped, gives the fastest code; S3 the signature and B a 1011
  burst with the edge error -1.5 us (high runs short, low runs long). The classifier ignores the level, so this
  pairing meets every class bound: on the slowest clock the short low runs test each class's lower bound (one
  chip: a 0 of 8.5 us, 6.1 clocks at 720 kHz against 4; two chips: 00, 13.3 against 12; three: 000, 20.5
  against 20), and on the fastest clock the long low runs test each upper bound (0: 11.5 us, 10.1 clocks at
  880 kHz against 11; 00: 21.5 us, 18.92 against 19, the tightest; 000: 31.5 us, 27.7 against 28). Figures
  (benches/post_corr.py), suffix _slow or _fast by the code of their cases: corr_sig_edges (S1, S3: 1),
  corr_bad_edges_slow (S2: 0), corr_1011_edges_fast (B: 0), corr_case_failures (0: the oscillator stopped in
  each case's last 4 us, trim[3:0] at each case's middle equal to its code, wake_valid held after the stop until
  the host's wake_clr and cleared by it), corr_unknowns (0); own rows corr_sig_slow, corr_bad_slow,
  corr_cases_slow, corr_unknowns_slow, corr_sig_fast, corr_1011_fast, corr_cases_fast, corr_unknowns_fast.
- corr_events, at typical only (1.33 ms; the fastest code, edge error -1.5 us): E1 pre_en written low at chip 12
  of a signature cut to 16 chips, E2 bias_ok low for 20 us at chip 12, E3 wake_clr held from chip 20 through the
  match until 10 us after the signature (the oscillator still running at the release), E4 a wake edge at the
  predicted timeout, E5 rst_n at chip 12, S4 a clean signature. Figures corr_event_failures and corr_unknowns,
  rows corr_events and corr_events_unknowns at tt: the events test the logic's handling of asynchronous
  controls, which the Icarus bench runs at 720 and 880 kHz; through d_cosim they are run once with the
  transistor oscillator at typical.
Each case ends 1 us plus 4 us after the latest stop its clock allows (32 clk_osc periods after its last wake
edge: 44.4 us at 720 kHz for the slowest code, 40.0 us at 800 kHz for the fastest, which runs at 828 kHz or more
since the trim's steps are 6.3% at most), and post_corr checks that the oscillator has stopped in those last
4 us, so every case starts with the oscillator stopped and the correlator in reset. The host's wake_clr pulse
and the code's write frame lie in those 4 us.
Results (`signoff sim signoff/lofter.toml corr --corner tt -j 1`, the same at ss_cold, ss_hot and ff_hot, and
`signoff sim signoff/lofter.toml corr_events --corner tt -j 1`; schematic of lofter_osc, 2026-12-26): every row
met. Codes and the search's frequencies (the run's clk_osc in S1 and S3 in brackets): tt 7, 727.1 kHz (726.1)
and 11, 861.4 (861.5); ss_cold 13, 750.0 (749.9) and 15, 840.2 (839.9); ss_hot 13, 748.7 (748.9) and 15, 841.9
(841.7); ff_hot 0, 736.4 (736.7) and 5, 869.3 (872.0). At every corner corr_sig_edges 1 at both codes,
corr_bad_edges_slow 0, corr_1011_edges_fast 0, corr_case_failures 0 and corr_unknowns 0 at both. The stops:
osc_en fell 40.8 to 42.3 us after the last wake edge at the slowest codes (42.3 at tt, 30.7 clocks) and 34.8 to
36.2 us at the fastest (35.4 at tt, 30.5 clocks), 7.2 to 10.7 us before each case's end.
corr_events at tt: corr_event_failures 0, corr_unknowns 0; E4's edge came 0.21 us after osc_en's fall at the
timeout and the latch ended stopped (the running end is shown by the Icarus bench only); the oscillator stopped
35.6 us after bias_ok's return in E2 and 35.4 us after the last edge in E3 and S4.
Processor time (/usr/bin/time around signoff sim; each run one ngspice process at a time, the search about 6 s
of it; tt alone, ss_cold beside corr_events, ss_hot beside ff_hot, other work on the machine): corr 254 s at tt
(255 s wall), 277 s at ss_cold, 266 s at ss_hot, 218 s at ff_hot; corr_events 326 s at tt (327 s wall). That is
0.19 to 0.25 s a simulated microsecond; in all about 1,340 s a CI run (22 processor-minutes), against 107
before.

Failures, causes and fixes:
1. The first timeout was a flop in the correlator's reset that cleared the latch: the stop it caused ended its
   own clear, a loop through reset pins (Yosys: "found logic loop") and a clear as short as the gates. Fix:
   the half-period tmo_set & !tmo_ack pulse outside that reset.
2. At the reset's release the synchroniser read wake's present level (high: the edge that started the
   oscillator) as a rising edge, a reference at an arbitrary time. Fix: the edge detector armed after three
   clocks.
3. Icarus 13: a case on a string in an always block ran with "%load/v error: Net arg not a signal", a queue
   local to an automatic function crashed vvp at start-up, and unpacked array parameters are not supported:
   an int event code, a module-level queue, functions.
4. The clk_osc count counted with cnt_en low: a window left open by an earlier cnt_en rise with the wake
   source (lofter_test_tb, 532 for 512). Fix: the window gates the count only with cnt_en high.
5. The logic bench's figure pattern refused a digit in a name (corr_1011_rises): it now takes them.
6. Flow: the clock tree step took the gates that use tcs_n as data (the tclk side's frame enable) for gated
   subtrees and put 384 delay buffers on tcs_n's register tree to balance them; the repair removed most, and
   global routing stopped (GRT-0232, congestion). -delay_buffer_derate 0 changed nothing (this OpenROAD
   ignores it), nor set_sense -stop_propagation on those pins (the tree builder follows the netlist). Fix:
   CTS_ARGS with -no_insertion_delay.
7. Flow: the final report then waited for ever in its clock-tree images ("GUI-0111 Timing pin clkload18/Y has
   a null net", a bufinv_16 dummy load on clk_osc's tree). Fix: -dont_use_dummy_load.
8. Flow result (`signoff sim signoff/lofter.toml flow --corner tt`, 217 s of processor time, 228 s wall):
   1131 cells with 141 flip-flops, 0 route violations, worst setup slack 3.67 ns (slow, clk_osc into tclk's
   synchroniser, its 5 ns bound), worst hold 0.0895 ns (fast, removal of the correlator's flops after the
   reset synchroniser); clk_osc and wake_clr bounded with 3.67 and 4.83 ns to spare at slow.
9. d_cosim's Icarus process runs once: a second analysis in the same ngspice run gives "This VVP simulation
   has already run and can not be reused" and a logic with no pins. So the code search is a deck of its own
   and bench corr a command running two ngspice processes, one after the other; the code changes inside the
   timeline by a write frame.
10. The search's oscillator idle in the timeline's deck made every time point 2.5 times dearer (42 s against
   17 s for 100 us): it left that deck. reltol 3e-4 (or trtol 28 through xtrtol) cut the time by a third but
   moved the period by up to 3% from cycle to cycle, more than the classes' margin at the trim extremes
   (the tightest interval reads 18.92 of 19): reltol 1e-4 and steps of 20 ns at most stay, as in bench osc.
11. Cost: about 0.17 s of processor time a microsecond with the oscillator running; the first bench (one
   timeline of 2.4 ms at each trim extreme, both extremes side by side, with every case, at 4 corners and edge
   errors of -1.5 and +1.5 us each) took 800 s of processor time a run (470 s wall), 107 processor-minutes a
   CI run. Fix: one timeline a corner in which each code runs only the cases whose bounds it tests (the
   slowest code with short low runs, the fastest with long ones: the pairing above), the edge error's sign
   fixed by the code, the gaps just long enough for the timeout, and the event cases through d_cosim moved to
   a bench of their own at typical (corr_events). A run now takes 218 to 277 s of processor time, above the
   aim of about 170 s: three signatures of 300 us, each followed by a timeout of up to 44 us, are the floor of
   this coverage. A larger step bound does not help: the run's tt deck stopped at 110 us (ngspice alone,
   outside the configuration) took 20.2 s at steps of at most 20 ns and 27.9 s at 100 ns (fewer points,
   10,246 against 12,489, each dearer).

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

## Flow (flow/, bench "flow")

The test logic through the kit's stock OpenROAD flow on sky130_fd_sc_hd (flow/run_flow.py, flow/config.mk,
flow/constraint.sdc), slow ss_n40C_1v60 and fast ff_n40C_1v95 Liberty timed together, 5% derate.
1. tsi was timed 50 ns too generously: its 20 ns budget counted from the rising tclk, where the tester moves
   it on the falling tclk (and moves bit 15 with tcs_n's fall, 25 ns ahead of the first rising edge). The
   budget now counts from the falling tclk and from tcs_n's fall; its size and the -min 0 are unchanged.
2. wake and bias_ok were driven in the SDC by a buf_4; the receiver drives each through a kit buf_1.
3. check_setup found wake and bias_ok with no input delay and their first synchroniser flops unconstrained:
   a zero input delay on tclk; the 5 ns set_max_delay (-ignore_clock_latency) and the hold false path on
   those two inputs still govern them.
4. At 40% core utilisation the detailed router spent about 70 s clearing its last two violations (whole
   flow 3 min 5 s); at 30%, 49 s. No limit or path changed.
5. Result (`python3 flow/run_flow.py`, 2026-12-25, 1 min 55 s on one core): 457 cells with 67 flip-flops, 0
   route violations, worst setup slack 3.32 ns (slow corner, tsi) and worst hold 0.12 ns (fast corner, tsi;
   the flow repairs hold to 0.1 ns over 0.05 ns of clock uncertainty). The kit has no 1.98 V Liberty; the
   fast corner is its 1.95 V one.
6. With the correlator inside (clocks clk_osc and wake, the clock tree's arguments, the new result): section
   "Correlator (lofter_corr)", items 6 to 8.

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

7. The sens bench read its trip from one sample of det_out - rep_out at wake's edge: det_out carries the
   carrier's residue (about +-0.5 mV at the threshold, extracted core, sampled every 10 ns), so the trip
   read 10.02 mV in one run and 10.90 mV in a run whose X was only 0.3 mV higher. Fix: the mean over 0.1 us
   either side of the edge (10.37 and 10.70 mV for those two runs); a test with the residue added.
8. The start-up fault (startup_kick_off: the kick device's gate tied to vss) was not caught in the whole CI
   run of 9f02e8c: at ss_cold the core stays on leakage (87 pA) and post_startup refused (exit 1, no
   figure), which signoff counts as a run that gave no value, not as a failed row ("no item of
   spec:bias_startup went from pass to fail"). Fix: a core under half its design current at the run's end
   gets t_start = the run's length (80 us, a lower bound) and its core_ua, so bias_startup and
   bias_settled_current fail by value (`signoff sim signoff/lofter.toml startup` on a patched copy: 80 us and
   8.65e-05 uA at ss_cold); the refusals stay for a core above its band, one still moving, and one in band
   without bias_ok.

9. **Operating-point audit (design review B7; bench op_audit, signoff/lofter-op.toml).** Device paths exist
   only on the schematic (signoff renumbers extracted devices), so the audit runs there; a capacitance-only
   extraction changes no DC point, and with the multi-finger devices written as their fingers (front end,
   item 13) the schematic agreed with the extraction within 0.2 mV at the four corners. Attempts: `stop when
   time > 35u` fired again on `resume` (fixed by `delete all` before `resume`). On the design before the servo
   the audit found M2 in triode in 20 of 40 samples at ss_hot (least margin -158 mV).
10. **Production limits per part (design review B3).** The gate-referred limits are guarded by the ratio's
   spread over a recorded 40-sample run (4 sigma where wider than the extremes) and by the tester's read error
   (1 mV, the bound of row tester_start_error): 9.54 to 25.45 mV (was 8.18 to 29.2 mV from one nominal ratio).
   The PMU's current error (0.5 nA on a 1 uA range) and the pad's leakage (2 nA, hot) stand in quiet.sp at the
   sign that moves the read further (first tried at the other sign: the read moved 0.49 to 0.58 mV up, across
   zero). The ratio over 100 samples of the design with the servo lies inside that run's guard band (whole run,
   README), so the limits stand; they were derived before the servo.
11. **Chatter (design review B4; bench chatter).** The tester's force channel carries seeded noise (three
   trrandom sequences, one chosen by nseed: signoff refused a deck's own `setseed`) sized from the baseband's
   .noise (284 nV/sqrt(Hz) at the detector, carried by the force path's measured gain 0.624); the run confirms
   11.3 to 11.8 mV rms at out - ref against 11.6 mV predicted. In an ngspice B-source `(nseed == 3)` read
   false where 1 and 2 worked: the sequence is chosen by `abs(nseed - k) < 0.5`. One edge in each of the six
   slow crossings at tt, and at ss_cold (least hysteresis) in a run outside CI; with 1.5 times the noise one
   crossing of six gave two edges, with twice the noise five: the margin is under 1.5 times in noise. The
   hysteresis was not raised (each step costs about 0.2 dB of the sensitivity row, which is already missed).
   The noise was sized before the baseband pair's doubling (bias item 15, baseband item 18); the model bench
   of the whole run of 31aa3bc reads 150 nV/sqrt(Hz), so the bench adds about 1.9 times the present estimate
   and the chatter seen at 1.5 times its noise lies near 2.8 times it.
12. **lna_ac's resistances inside the servo's band.** R at each node is read where the node capacitors are
   open; at 2 MHz the servo of cg_out's level (unity gain 1.2 to 2.8 MHz) still acted on cg_out, and the
   zero-value estimate read 30 to 39% low against .ac (row cg_bandwidth_estimate, at most 25%). R is read at
   20 MHz, seven times above the servo's unity gain: 9 to 14% (F_R 5 and 10 MHz gave 24 to 33% and 17 to 19%).
13. **Two planted faults were no longer caught by value (whole CI run of d90d1e0).** startup_kick_off: with
   pb's 10 pF the kick-less core at ss_hot starts on leakage late in the run and was still rising over its
   last 5 us, which post_startup refused (no figure: "no item went from pass to fail"); fix: a core still
   moving at the run's end gets t_start = the run's length, like a core that never started (80 us on a
   patched copy at ss_hot and tt). det_bias_half: with ib_det halved the transistors' threshold moved above
   the model bench's carrier ramp (5 dB from its guess), and the bench exited on "no rising crossing" before
   printing the model's own threshold; fix: with no edge on the transistors' ramp the bench prints the
   model's figures and leaves the comparison's three out (row model_threshold then has no value and fails),
   so model_wake_level fails by value (-38.24 dBm against -43 in that run).
14. **det_bias_half aimed at the locked row that it breaks (whole CI over its 30-minute aim, speed).** The
   fault ran the model bench once more after the spec stage (5.4 min of wall time, about 9 min of processor
   time, at the end of the run). Halving ib_det raises the detector's idle imbalance X = k ln(1 + I_e /
   I_sink), which the locked row threshold_typical (9.5 to 10.5 mV at tt, bench quiet) bounds directly: on a
   patched copy (`signoff sim signoff/lofter.toml quiet --corner tt --samples 0`, 2026-12-26) threshold_mv
   reads 17.31 mV, in one 22 s run. The fault now names spec:threshold_typical; the model bench's own
   figures under the same fault are in the model section, item 7 (not rerun in CI).
15. **Bench threshold for the 100-sample threshold rows (speed).** The own rows threshold_3sigma and
   threshold_100 took 200 runs of quiet (about 20 s of processor time each), two thirds of whose time points
   are the production tester's way to its ramp (the frame through the test logic, the three compensated reads
   of vgd). benches/threshold.sp keeps quiet's receiver, loads, idle window and ramp (0.15 mV/us at the gate,
   0.1 mV/us at the detector) and replaces the tester's procedure by bench-driven mux controls and an ideal
   tester that holds the true idle vgd (probed inside) and ramps from it at 125 us, once the mux's follower
   has powered up: about 4.6 s of processor time a run. Its figure is quiet's: the receiver stands first in
   both decks, so sample k draws the same mismatch in both. The first four samples (`signoff sim
   signoff/lofter.toml threshold --corner C --samples 4`) against quiet in the whole CI run of 31aa3bc:
   ss_cold 7.6742, 10.8032, 11.3198, 9.7218 mV against 7.6767, 10.8015, 11.3257, 9.7267; ss_hot (step at
   most 100 ns) 8.1026, 10.9401, 11.5256, 9.8285 against 8.1075, 10.9440, 11.5313, 9.8286: within 0.006 mV. In
   the whole CI run of 4d5ba7a (step at most 200 ns), over all 80 samples that both benches run (the first 40
   at ss_cold and at ss_hot), threshold less quiet lies within -0.013 to +0.009 mV (mean -0.002 mV at ss_cold,
   -0.003 mV at ss_hot), against a sigma of 1.4 to 1.5 mV.
   The locked 40-sample rows (threshold_spread, no_false_wake) and the production-limit rows stay on quiet.

## Model (model/lofter_rx_model.sv, bench "model")

1. The model's parameters come from block runs that the model bench makes at its own corner (benches/
   model_bench.py): the front end and detector from the receiver with steady carrier levels at -47, -44 and
   -41 dBm (benches/model_front.sp), the baseband from the bb_ac deck (gain, pole, a +-25 mV DC sweep and
   .noise), the trips from the cmp_hyst deck. At tt (`signoff sim signoff/lofter.toml model --corner tt`,
   2026-12-25, lofter_front extracted): G 24.45, X0 -9.569 mV, and the detector's ln I0 form with n 1.394
   fits the three levels to 0.13 mV rms, against 0.44 mV for the square law (at a gate swing of 34 to 70 mV,
   a / (n U_T) is 0.9 to 1.9: past the square law's reach). The bench keeps whichever form fits better.
2. The baseband's idle output lies far below the comparator's trip (A X0 = -0.73 V, clipped at -0.69 V), so
   a gain and offset taken at balance would place the trip only as well as the pair is linear over 0.26 mV.
   A and VOS are the tangent of the DC transfer where out - ref meets the rising trip (A 75.97 there against
   the .ac 75.9 at balance), which makes the static threshold exact on the DC transfer.
3. Threshold on the same ramp (0.5 dB/us from 1.5 dB below the model's static threshold; each run stops at
   wake's first edge): model -43.96 dBm, transistors -43.65 dBm, threshold_error_db 0.31 (row
   model_threshold, at most 2). That order (block runs, the model, then the transistors' ramp) made the bench
   last 224 s in the whole CI run of 5a0890e, and its fault run as long again at the end of CI. The ramp now
   runs beside the block runs, placed by a controller in the deck from its own idle X (2 dB, now 1.5 dB, under -44.40 dBm
   + 10 log10(X / 9.569 mV), the tt figures of the run above; the ramp's start is read back from the table
   for the model): 142 s, and at tt model -43.98 dBm, transistors -43.67 dBm, threshold_error_db 0.31
   (`signoff sim signoff/lofter.toml model --corner tt`, 2026-12-25); on the fault copy of item 7 the guess
   moved the ramp with X0 and the bench ran in 144 s. The model's static threshold is -44.40 dBm; on the ramp both read high by
   the baseband's lag, the transistors 0.3 dB more: the detector's output creeps for about 1 us after a step
   (in an exploratory front run at -43 dBm, det_out - rep_out went from -9.57 mV idle to 3.28 mV at 0.5 us,
   3.52 mV at 1 us and 3.59 mV at 2 us), which the model, stepping a settled detector, leaves out. The sens bench's threshold (-44.14 dBm at 0.15 dB/us) lies between.
4. Convergence (scratch run outside the configuration, the bench's own front and ramp decks at reltol 1e-6
   against the bench's 1e-5, tt): G 24.445 against 24.450, the detector change 1.0 to 1.2% lower at each
   level, n 1.402 against 1.394, the transistors' ramp threshold -43.60 against -43.65 dBm (0.055 dB, 1.3% in
   power): within the 2% that the tool notes ask. The same decks with the time step capped at 10 ns in place
   of 1 ns (the idle part then runs in larger steps; the carrier sets steps of about 0.07 ns either way) gave
   G, X0, each level's detector change and the ramp threshold to 4 digits alike (-43.651 against -43.652 dBm),
   in 88 and 105 s against 107 and 127 s: the bench uses the 10 ns cap.
5. Noise for the bit run (row model_ber, stretch): .noise on the bb_ac deck gives 11.6 mV rms at out - ref
   over 1 kHz to 10 MHz (1/f dominates the low end); referred to the pair's input as a white density that
   gives the same output power through the one pole, 284 nV/sqrt(Hz). It is an estimate: the 1/f part is
   folded into white noise, and the detector's own noise is in it only as far as .noise about the idle
   point sees it. With it, 1000 bits at -43 dBm: 0 errors.
6. Icarus 13 crashed (segfault) on a ?: between two real function calls in the model: an if-else instead.
7. Planted fault det_bias_half (the detector bias source Mpdet at W 4 in place of W 8): on a patched copy
   (`signoff sim signoff/lofter.toml model --corner tt`, 2026-12-25) X0 goes to -15.52 mV, the model's static
   threshold to -42.29 dBm, and own row model_wake_level (at most -43 dBm) fails by value; the model still
   follows the transistors (-41.88 against -41.73 dBm, 0.15 dB) and its bit run loses all 502 ones. Caught in
   the whole CI run of 5a0890e. Since commit a69225d the fault names the locked row threshold_typical, which
   one quiet run at tt checks (benches, item 14), in place of this bench's rerun.
8. Wall time of the bench at tt: 142 s with its four ngspice runs side by side (the transistors' ramp the
   longest, then the model runs, 10 s), other runs beside it.

9. **Wake edges in the noisy bit run (design review B4).** The bit run counts wake's rising edges in all and
   per bit beside the pattern's own rising edges (wake_edges, sent_rises, edges_per_bit_max; a test runs it
   with no noise, 252 and 252, and at the threshold with three times the noise, where extra edges show): at
   -43 dBm, tt, 252 edges for 252 rises, at most one a bit. The model's comparator switches at once where the
   transistors' needs 0.3 to 0.5 us of overdrive, so on slow ramps the model overstates chatter (a scratch
   rerun of its equations at 0.02 mV/us gave extra edges in about half the crossings); the transistors' bench
   chatter is the row (Benches, item 11). Item 5's reading of the noise is corrected here: 11.46 of the
   11.59 mV rms lies above 10 kHz, and the input-referred density is 190 to 250 nV/sqrt(Hz) from 10 kHz to
   1 MHz, so the 284 nV/sqrt(Hz) white figure is close to the noise itself, not a folded 1/f estimate.
10. **bb_ac's wide sweep took most of the bench's time under the sign-off's settings.** The ngspice setup that
   signoff writes (ngbehavior hsa) makes each point of a DC sweep of this deck take about 450 iterations; the
   501-point sweep over +-25 mV took 140 to 190 s at each corner in the bb_ac bench, whose rows never read
   it (about 5 s without the hs setting, scratch runs). The deck now runs the wide sweep and .noise only when
   this bench sets model_runs = 1; the bb_ac bench's four corners take 18 s of processor time in all, with
   the same gain and pole to the printed digits as the whole CI run of 31aa3bc, and this bench's parameters
   read the same (`signoff sim signoff/lofter.toml model --corner tt`, 2026-12-26: 208 s of wall time).

## Layout (lofter_front)

The front end is drawn by a Magic Tcl script from the kit's device generators (`make layout`; picture in
docs/lofter_front_layout.png, `make layout-png`): one row of devices with an RF island in its middle (M1, M2,
MPL, R_L, C_c3, R_g3, the detector pair as dummy, M3, M4, M4, M3, dummy with abutted guard rings, R_g4, C_c4,
the supply-path copy), the carrier's nets on short metal3 straps just above the devices, a channel of metal3
tracks (one a quiet net) above them, and the large MIM capacitors above that. Cell 271.9 x 105.4 um (28,635
um2, signoff's lofter_front.area_um2; the first placement was 304.0 x 109.6 um, 33,295 um2).
`signoff run signoff/lofter-front.toml`: drc (KLayout and Magic), lvs, pex, the row and the layout fault pass.

1. **Metal1 spacing at the resistors' guard-ring ties** (KLayout m1.2: 11, Magic met1.2: 77). The tie's via was
   placed from the first metal1 piece of the ring's side as read from the generated cell; Magic splits that
   side into an end cap and slivers around its contacts, and after the resistor was turned the cap lay at the
   bottom, 0.08 um from the strip. Fix: the tie takes the whole side (metal1 and its contacts).
2. **LVS refused the schematic's wire estimates** (ideal capacitors). Fix: the Cw_* lines are gone; the wiring
   comes from extraction.
3. **Meander resistors extracted short.** Magic gives a 0.35 um meander its legs less 2.08 um at each end plus
   0.13 um at each bend (R_b1 5.97 um for 10, R_C 254.49 for 258, R_g 96.97 for 101), and the two-leg 0.69 um
   R_L 0.99 um more than its legs. Fix: each leg is lengthened so that the extracted length is the schematic's
   (all within 0.1%; one device each, so no extra end resistance in simulation).
4. **The replica's gate coupled to the detector's.** With the tracks in order of first use, g3 and g4 ran
   side by side: 8.7 fF between them, through which the replica would see part of the carrier. Fix: vss runs
   between them (0.3 fF left).
5. **The extracted detector swing was about half the schematic's (first placement).** Row front_swing_40dbm (own row,
   -40 dBm through the board's L-match, the lofter_bias schematic as bias, reltol 1e-5, limit 13.5 mV):

   | corner | schematic | extracted |
   |---|---|---|
   | tt | 36.76 mV | 19.69 mV |
   | ss_cold | 35.80 mV | 18.74 mV |
   | ff_hot | 33.32 mV | 18.29 mV |

   Schematic: `signoff sim signoff/lofter-front.toml front_swing --corner C --at prf_dbm=-40 --schematic`
   (no wire estimates left in it); extracted: `signoff run signoff/lofter-front.toml`. The row holds with
   35% margin, but a swing that halves from -40 to -43 dBm leaves about 9.5 mV at -43 dBm against the 10.4 mV
   trip: the receiver's burst rows on the extracted core were not run here. Extracted wiring
   (lofter_front.wiring_fF 548 fF in all, most of it on nets that the MIMs hold): cg_out carries about 12.4 fF
   to AC grounds (vss 6.4, n1 2.8, vdd 2.6, pbl 0.6) against the 12 fF once estimated, and 14.9 fF to g3 in
   parallel with C_c; g3 about 17 fF (vss 13.0, vdd 2.7, det_out 0.8, vgd 0.6) against 3 fF estimated; M1's
   interleaved source and drain wiring 19 fF between rf_in and n1. Moving cg_out and g3 from the top of the
   channel to the tracks next to the devices shortened their rises, with little change in these figures.
   The loss is the wiring's: the tt run's extracted netlist with all its wiring capacitors taken out gives
   36.37 mV (devices as drawn, against 36.76 mV for the schematic), and with only g3's taken out 28.08 mV
   (scratch reruns of that deck, not committed). Next: shorten g3 (C_c3's top plate, the pair's four gate
   rises and R_g3 within a few um) and take vss off its side.
   The receiver at tt on the extracted core (`signoff sim signoff/lofter.toml s11 --corner tt`, `... idd
   --corner tt`): S11 -34.91 dB (band -25.53 dB), idle supply current 123.86 uA.
6. **Re-placement: the RF island (the swing now about 69% of the schematic's; 85% not reached).** Cause of
   item 5: one row with one channel track a net across the cell, so g3 ran from C_c3 (in the capacitor row, over
   M2) to the pair and R_g3 about 100 um away, and cg_out's rises and track were as long. Fix: C_c3 (bottom
   plate towards M2, MPL and R_L), R_g3, the pair, R_g4 and C_c4 side by side in the row, C_c4 and R_g4 the
   mirror image of C_c3 and R_g3 about the pair's middle; the pair's six cells abutted on their shared guard
   ring (11.6 um for the pair with dummies, against 20.6 um), each half's gate via straight on its gate
   contact; the carrier's nets (rf_in, cg_out, g3, cg_rep on the first strap level, n1 and g4 on the second)
   on minimum-width metal3 straps just above the devices, each only across its own pins, no ground beside
   them; the quiet nets' channel 1.4 um above; the island's MIMs sunk 0.95 um so that their capm stays
   1.34 um from the straps (capm.11). Extracted wiring (build/extracted/lofter_front.spice of this layout),
   each net's capacitance to every other net except the other plate of its C_c (13.5 fF between g3 and
   cg_out, in parallel with C_c; item 5 counted g3's to AC grounds only, 17 fF):

   | net | first placement | RF island |
   |---|---|---|
   | g3 | 18.4 fF | 7.4 fF (vss 3.8, vdd 1.3, det_out 1.2, g4 0.5, vgd 0.5) |
   | g4 | 16.9 fF | 7.6 fF (vss 3.6, vdd 1.4, rep_out 1.4, g3 0.5, R_g4/R_b4 node 0.5) |
   | cg_out | 13.6 fF | 11.5 fF (vss 6.6, n1 2.4, vdd 1.7, pbl 0.6, vcas 0.3) |
   | rf_in | 25.0 fF | 23.5 fF (n1 18.0, vb1 3.1, vss 2.4) |
   | n1 | 27.8 fF | 25.7 fF (rf_in 18.0, cg_out 2.4, vss 2.2, vb1 1.8, vcas 1.2) |

   g3 and g4 carry the same within 2%; they now meet only where g4's strap crosses the A halves' (0.5 fF,
   no vss between them as in item 4). M1's 18 fF between rf_in and n1 is mostly its own interleaved stripes.

   Row front_swing_40dbm, extracted by `signoff run signoff/lofter-front.toml` on this layout, schematic by
   `signoff sim signoff/lofter-front.toml front_swing --corner C --at prf_dbm=-40 --schematic`:

   | corner | schematic | first placement | RF island | ratio |
   |---|---|---|---|---|
   | tt | 36.76 mV | 19.69 mV | 25.18 mV | 68.5% |
   | ss_cold | 35.80 mV | 18.74 mV | 23.99 mV | 67.0% |
   | ff_hot | 33.32 mV | 18.29 mV | 23.28 mV | 69.9% |

   With R_e at 2,370 um (front end, item 10) the whole CI run of 31a9256 gives 25.12, 23.92 and 23.24 mV.

   The row's deck converges: at tt, reltol 1e-6 gives 24.78 mV against 25.12 mV at the bench's 1e-5 (1.4%;
   scratch copy differing only in the options line, extracted).

   Most of what is left is no route. Scratch extractions of lone generator cells (not committed) give a floor
   of about 3.7 fF on g3 (the two halves' gates to their own stripes 1.4 fF and to the substrate 0.6 fF, C_c's
   top plate to the substrate 1.2 fF, R_g's end 0.5 fF) and 8.0 fF on cg_out (C_c's bottom plate 4.8 fF, M2's
   drain to its sources and gates 2.0 fF, MPL's drain 0.9 fF, R_L's end 0.3 fF): routes now add about 3.7 fF
   to g3 and 3.5 fF to cg_out. At about 2% of swing a fF (from the first placement's runs), even routes of
   no capacitance would leave the extracted swing near 80% of the schematic's: the 85% target is open, and
   the receiver's -43 dBm burst on the extracted core was not run here. Next: count the floor in the design
   (the schematic's sizing assumed 3 fF of wiring on g3 and 6 fF of route on cg_out, and no device fringe),
   or lower it (a C_c on met4 and met5 for a smaller bottom-plate parasitic is a schematic change).
   The receiver at tt on this extracted core (`signoff sim signoff/lofter.toml s11 --corner tt`, `... idd
   --corner tt`): S11 -34.59 dB (band -25.38 dB), idle supply current 124.49 uA.

7. **How each locked row moved from schematic to extracted.** Extracted: the whole CI run of 31a9256
   (lofter_front extracted, capacitance only; the other blocks schematic). Schematic: the same benches with
   `--schematic` (`signoff sim signoff/lofter.toml BENCH --schematic [--corner C] [--at prf_dbm=P]
   [--samples 40]`, scratch copy of the same tree, run after it). Detector swing is det_out - rep_out.

   | row | limit | schematic | extracted |
   |---|---|---|---|
   | burst_typical, test_count (-43 dBm, tt) | 0 bits, 0 edges | 0, 0 (swing 20.08 mV, 2.10 X) | 0, 0 (swing 13.39 mV, 1.40 X) |
   | burst_corners (-40 dBm: tt, ss_cold, ss_hot, ff_hot) | 0 bits | 0 (swing 37.23, 36.21, 28.89, 33.88 mV) | 0 (swing 25.35, 24.10, 19.27, 23.51 mV) |
   | no_false_wake (40 samples at ss_cold and ss_hot) | 0 edges | 0 | 0 |
   | threshold_typical (tt) | 9.5 to 10.5 mV | 10.003 mV | 9.994 mV |
   | threshold_spread (40 samples each, ss_cold / ss_hot) | 5.25 to 19 mV | 5.40 to 14.22 / 5.83 to 14.10 mV | 6.45 to 14.10 / 6.77 to 14.22 mV |
   | (threshold mean, sigma: ss_cold / ss_hot) | | 10.81, 2.01 / 10.90, 1.90 mV | 10.31, 1.77 / 10.40, 1.68 mV |
   | s11 (worst of four corners) | at most -10 dB | -22.64 dB (ss_cold) | -20.95 dB (ss_cold) |
   | supply_current (tt) | at most 130 uA | 124.50 uA | 124.50 uA |
   | bias_startup (worst) | at most 20 us | 8.943 us (ss_cold) | 8.943 us (ss_cold) |
   | bias_loop (worst) | at most -3 dB | -10.748 dB | -10.748 dB |

   The wiring takes a third of the detector swing (items 5 and 6). The threshold moves little: X is set by
   DC currents, which wiring does not touch. The spread's sigma differs between the two netlists by more
   than the means do (2.01 against 1.77 mV at ss_cold): the extracted core draws each detector half as two
   W 10 devices (ABBA), so the fixed seed gives other draws, and a sigma from 40 samples carries about 11%
   of standard error; whether the kit's mismatch scales alike for one W 20 device and two W 10 halves was
   not checked. The spread row is met on both; the own row threshold_3sigma misses on both (4.80 and 5.01
   mV at ss_cold).

## Manchester preamble correlator (a mode): the signature and its budgets

The mode adds a second wake line, wake_valid, that rises only on the IP's own signature, so that ordinary
433 MHz traffic (remotes, weather stations, peer nodes) does not wake the host. It is enabled by the test
register's bit pre_en; with pre_en low (the value after rst_n) the oscillator never starts, the correlator stays
in reset, and the receiver and its wake line are as the specification has them. The plan is the architecture's
"Beyond the specification", part 5, as its review corrects it (P1 to P4).

**Signature.** Chips of 10 us, each one OOK symbol at the rated 100 kb/s (1: carrier on, 0: off), sent in this
order:

| part | chips | why |
|---|---|---|
| lead-in | `1010` | its first rising edge starts the oscillator; the correlator, released two clocks after the oscillator's first edge, takes the first falling edge as its first reference |
| sync word W | `11100011010010110110011011` (26) | runs 3,3,2,1,1,2,1,1,2,1,2,2,2,1,2: a run of three ones and one of three zeros, Manchester code violations that no valid Manchester stream holds (its runs are one or two chips) |
| end | carrier off | the falling edge after the last `11` completes the match |

The whole signature is 30 chips, 300 us. W was chosen by a seeded search (runs of one to three chips, both
violations, first and last chip 1) for distance: W differs in at least 11 chips from every other 26-chip window
of idle, lead-in, W and idle (so the signature matches at one place only, and one inverted chip never
matches), and in at least 5 chips from every window of a valid Manchester chip stream of either alignment
(with the edge that completes the match counted).

**False-alarm budget: at most one an hour at 10% occupancy of the channel.** An hour at 10% occupancy holds
0.1 x 3600 s x 10^5 chips/s = 3.6 x 10^7 chip positions.
- Random 100 kb/s OOK (each chip 1 or 0 with equal chance): a match needs the 26 chips of W and a level change
  after the last one, 2^-27 a position: 3.6 x 10^7 / 1.34 x 10^8 = 0.27 an hour (budget 1). That is an upper
  bound: the correlator restarts on any run of four chips or more, so it matches only where the chip before W
  is a 0 and the two runs before are at most three chips long, a share of 1/2 x (7/8)^2 = 0.383: **0.10 an
  hour** (the model with the correlator, item 3, where a short word's measured count confirms the corrected
  share and refutes the bare formula). By the bound, a 25-chip word would give 0.54 and a 24-chip one 1.07:
  26 is the shortest with a factor of about 4 below the budget before the restarts are counted.
- 50 kb/s Manchester payloads of peer nodes (a bit is two 10 us chips, 10 or 01): received without error they
  hold no run of three chips and **never match** (rate 0). A match needs at least 5 wrong chips in the window
  (distance 5; 32 windows of a Manchester stream lie at that distance, each about 2^-14 likely): at a chip
  error probability pe the rate is about 3.6 x 10^7 x 32 x 2^-14 x pe^5 an hour, 7 x 10^-6 an hour even at
  pe = 10^-2 (a receiver at its sensitivity makes far fewer).
The model bench counts false alarms on long seeded records of both kinds against these rates, and checks the
rate computation itself on a short word whose rate a record can measure (model with the correlator, below).

**Timing budget.** The correlator counts clk_osc clocks between consecutive wake edges (rising or falling) and
classifies each interval as one, two or three chips.
- Clock: 800 kHz, 8 clocks a chip, trimmed within +-10% (0.72 to 0.88 clocks a microsecond). Within one
  signature (300 us) temperature and supply do not move; the 10% is the trimmed tolerance over the corners,
  temperature and mismatch (lofter_osc's rows).
- Synchroniser: both edges of an interval pass the same two-flop synchroniser, so its delay cancels; the count
  is the number of clock edges between the two detections, floor or ceil of T x f (one clock of quantisation;
  a metastable first flop moves a detection by one clock, which is the same floor or ceil).
- Wake's interval error: each interval between wake edges within +-1.5 us of its chip multiple, guarded by the
  own rows wake_interval_error (-40 dBm, every corner) and wake_interval_error_typical (-43 dBm, typical) on the
  burst bench. In the whole CI run of 4d5ba7a (read again from its burst.txt files with the new measurement):
  0.03 to 0.17 us at -40 dBm over the four corners; 1.01 us at -43 dBm, tt, where the rising edge lags 1.73 us
  and the falling 0.72 us (the rising edge lags most near the threshold, so high runs come out short).
- Classes (clocks): one chip 4 to 11, two chips 12 to 19, three chips 20 to 28; 3 or fewer restart (a
  glitch; the edge that ended it is the new reference); reaching 29 with no edge restarts and times out (the
  start latch clears and the oscillator stops, 33 to 40 us after the last edge).
- The classes do not overlap at the budget's ends: one chip [floor(8.5 x 0.72), ceil(11.5 x 0.88)] = [6, 11];
  two chips [floor(18.5 x 0.72), ceil(21.5 x 0.88)] = [13, 19]; three chips [floor(28.5 x 0.72),
  ceil(31.5 x 0.88)] = [20, 28]. The tightest: a two-chip interval 1.5 us long on the fastest clock reaches
  18.92 clocks of 19, and a three-chip interval 1.5 us short on the slowest 20.52 of 20.
- Strong inputs: at -10 dBm the wake line's falling edge lags the envelope by up to 2.4 us and a high run
  comes out up to 1.8 us long (the design review's run, extracted core, ff_hot and ss_cold). A two-chip run
  then stays in its class while the clock is at most 8.9% fast (21.8 x f <= 19 clocks), and a three-chip run
  while it is at most 10.0% fast. The trimmed oscillator lands -1.6% to -1.0% at the four corners and -5.1% to
  +1.6% over the 40 samples at ss_cold and ss_hot (bench osc, single-bench runs; Oscillator, above): at most
  1.6% fast, so strong inputs are inside the classes too.
- Start: osc_en rises on wake's first rising edge; the first clock edge comes within 2 us (lofter_osc's row,
  0.09 to 0.36 us over the corners), the correlator leaves reset two clock edges later and arms its edge
  detector three clocks after that (so the level wake already has is not taken for an edge): 5 clocks, 6.3 us
  at 800 kHz and 6.9 us at 720 kHz. The lead-in's first falling edge (8.5 us at the earliest) is then the
  first reference; at the slowest clock with the latest start (2 + 6.9 us) it may come before the detector is
  armed, and the lead-in's second rising edge is the first reference instead: W's 26 chips all follow it.

**Runs of the mode on the receiver.**
1. Every burst of CI runs with the mode on (burst_body.inc: the tester's frame writes pre_en and trim 9,
   lofter_osc beside the receiver, the host's wake_clr and wake_valid load). Whole CI run of 24946ff: at -40 dBm
   at every corner and at -43 dBm at tt, 1011 never raised wake_valid (rows mode_1011_no_valid and
   mode_1011_no_valid_typical) and its first wake edge started the oscillator (mode_osc_started); every locked
   row held, with the detector swings within 0.04% of the run before the mode (23.687 against 23.688 mV at tt,
   -40 dBm; 20.189 against 20.197 mV at ss_hot). Wake's interval error: 0.03 to 0.17 us at -40 dBm, 1.02 us at
   -43 dBm, tt (rows wake_interval_error, wake_interval_error_typical).
   With the mode off: the same decks of that run (tt, -40 and -43 dBm) with the tester's write frame at 0x4008
   (pre_en 0, the frame of the runs before the mode; the PWL from `python3 benches/gen_tester.py burst
   --write-word 0x4008`), scratch copies of the run folders outside the configuration, read by
   benches/post_burst.py: 1011 received and the count 2 at both levels, the oscillator never started, swing
   23.689 and 12.580 mV (23.687 and 12.575 with the mode on), wake's interval error 0.151 and 1.015 us. So the
   locked burst rows at tt hold with the mode off too; at the other corners the mode-off bursts were not run
   after the mode was built (the last run with them is the whole CI run of 4d5ba7a, before it).
2. Idle with the mode on (bench idd_pre, the tester writes pre_en and stops its clock, nothing received):
   127.16 uA at tt, as with the mode off (row supply_current_mode_on); the oscillator stays off with no wake edge.
3. **Recorded run outside CI: the whole signature on transistors** (`make signature`: benches/signature.sp in
   records/lofter-records.toml, lofter_front extracted, the other blocks and lofter_osc on their schematics,
   the logic in d_cosim; -40 dBm; run on commit a524fc7's deck, which the final deck differs from only by KLU as
   the linear solver; 2026-12-26):
   - tt, trim 9: wake_valid rose once (valid_edges 1), 3.99 us after the signature's last falling edge of the
     envelope; wake's interval error 0.151 us over the signature's 20 edges; the oscillator started on the
     lead-in's first edge. About 2 h 20 min of wall time beside the whole CI run and other runs (niced during CI).
   - ss_cold, trim 14: wake_valid rose once, 3.57 us after the signature's end; wake's interval error 0.057 us;
     the oscillator started on the lead-in's first edge. About 2 h 37 min of wall time, as the tt run.
   Both runs: `make signature`; results in build/records/signature_tt/ and build/records/signature_ss_cold/
   (not committed).

## Model with the correlator (model/lofter_pre_model_tb.sv, bench "model")

Every figure here comes from the real-number model (its parameters from the model bench's block runs at tt)
driving the correlator's RTL in Icarus; none is from transistors.

1. **The runs.** After its block runs the model bench (benches/model_bench.py) runs the model's wake into
   rtl/lofter_corr.sv: three correlators of the product word, each with its own oscillator
   model (model/lofter_osc_model.sv: 800 kHz at -10%, 0 and +10% trimmed error; the first edge rising 0.1 to
   2 us after osc_en rises, drawn from a seed; a stop only in the low phase), so every record meets the slowest,
   the nominal and the fastest clock (not a part of it each). pre_en and bias_ok are high; the bench raises a
   correlator's wake_clr 1 us after each rise of its wake_valid, for 1 us, so every match is one rise. Three
   records, two Icarus runs at a time, with the bit run's noise (en_nv_rthz from .noise, seed 1):
   - signatures: 1000 times lead-in and W at -43 dBm, then 70 us off (the timeout comes 33 to 40 us after the
     last edge; a signature that starts with an oscillator still running fails the bench); model step 100 ns.
     A rise within 20 us of the word's end is its detection, any other rise is extra.
   - random OOK: 80 bursts of 1000 chips (1 or 0 with probability 1/2, seed 1) at -40 dBm, 6 chips off after
     each; step 500 ns.
   - Manchester: 160 packets of 128 random bits (a bit is the chips 10 or 01) at -40 dBm, 6 chips off after
     each; step 500 ns.
   A fourth correlator (nominal clock) holds the word's last 8 chips, 10011011 (lofter_corr's parameters W_LEN
   and W), on the random OOK record: the check of the rate computation (item 3).
2. **Records and hours.** An hour of a channel at 10% occupancy holds 3.6 x 10^7 chip positions of traffic. The
   idle between packets is not simulated at length: any gap of 4 chips or more times the correlator out (its
   oscillator stops and it restarts), so the 6-chip gaps leave it as an hour of idle would. A record of N chip
   positions stands for N / 3.6 x 10^7 hours: the OOK record 80000 positions, 0.0022 h (8 s of a 10%-occupied
   channel); the Manchester record 40960, 0.0011 h. Far too short to see the product word's rate (6.0 x 10^-4
   expected in the OOK record at 2^-27 a position): rows model_false_alarms_ook and
   model_false_alarms_manchester (at most 0: the count that the design's rate exceeds with probability 10^-3
   or less, printed as ook_bound) show that nothing but the word matches; the rate itself is checked on the
   short word.
3. **The rate check, and what it showed about the formula.** The OOK record holds the 8-chip word followed by a
   level change 156 times (the formula's 2^-9 x 80000 = 156.25: the chips are as random as the formula takes),
   and the short correlator matched 109 times: z = -3.78 against the formula, a miss of a third, not chance.
   The formula counts every place; the correlator restarts on a run of 4 chips or more (the timeout), and after
   a timeout the edge that starts the oscillator again is not a reference. So it matches only where the run
   holding the word's first chip (with the equal chips before the word) and the run before it are at most 3
   chips long, and, for a word whose first edge rises, the run of ones before those too (an oscillator stopped
   there stays off through the zeros). A random run is k chips long with probability 2^-k, so the share is
   (7/8)^3 = 0.670 for 10011011: 104.7 expected, 109 measured, **z = 0.42** (row model_rate_check, within 4
   sigma; an expectation off by a factor of 2 either way would give z = -6.9 or 7.8). A chip-level count
   independent of the RTL agrees with the share for two 6-chip words on 300000 random chips
   (tests/test_model_bench.py). For the product word the
   share is 1/2 (the chip before W must be 0, or its first run is 4) x (7/8)^2 = 0.383: **the design's 0.27 an
   hour is an upper bound; with the restarts it is 0.10 an hour** at the nominal clock.
4. **Runs of four on the slowest clock.** The timeout comes after 29 clocks, 40.3 us at 0.72 MHz, so on the
   slowest clock a 4-chip run (40 us) can be counted as three chips (28.8 clocks: 28 or 29 by the phase). On
   the same OOK record the short word on the slowest clock matched 111 times against 109 on the nominal one (a
   scratch copy of the bench with the short correlator's clock moved, outside the configuration). It does not
   touch the Manchester argument (no run of three or more). For the product word, even if every 4-chip run
   were counted as three, its rate would be 2^-27 x 1.5 (its run of three zeros may then be four) x 3/4 (its
   run of three ones with the chips before it at most four) x (15/16)^2 (the runs before) = 0.99 x 2^-27: within
   the design's 0.27 an hour.
5. **Figures** (`signoff sim signoff/lofter.toml model --corner tt -j 2`, 2026-12-26, lofter_front extracted,
   the other blocks on their schematics; en_nv_rthz 150.2): signatures 1000 sent, 1000 detected on each clock
   (sig_detected 1000, sig_missed 0, sig_extra 0; rows model_sig_detect_all and model_sig_extra), the largest
   distance of a wake interval from its chip multiple 1.1 us (sig_interval_err_us; the transistors' at -43 dBm
   on the burst bench 1.01 us), no glitch; random OOK 80000 positions, 0 false alarms on each clock (expected
   6.0 x 10^-4, bound 0); Manchester 40960 positions, 0 false alarms on each clock; rate check 156 windows, 109
   matches, expected 104.7 (156.2 by the bare formula), z 0.42 (-3.78 by the bare formula). All five own rows
   met.
6. **Level margin of the signature** (scratch runs of 100 signatures each at the same tt parameters and
   noise, outside the configuration): all detected on every clock at -43 dBm; at -43.5 dBm the fast clock misses
   3 (largest interval error 1.8 us), at -43.8 dBm it misses 80 and the slow clock 1, at -44.0 dBm the fast clock
   detects none, the slow 26, the nominal 95, and at -44.2 dBm (under the model's static threshold, -44.09 dBm)
   none. Near the threshold wake's rising edge lags most, so high runs come out short and low runs long; a low
   run of three chips on the fastest clock reaches the top of its class (28 clocks) first. At -43 dBm the
   signature holds with about 0.5 dB to spare in the model.
7. **The model's step.** The traffic runs use a step of 500 ns and the signatures 100 ns, against the bit run's
   10 ns. Same seeds, tt parameters (scratch runs): 200 signatures at 10 and 100 ns, all detected on each clock,
   none extra, interval error 1.11 and 1.10 us; 20000 chips of random OOK at 100 and 500 ns, 0 false alarms on
   each clock, the short word 38 windows and 26 matches at both; 20480 chips of Manchester at 100 and 500 ns,
   0 false alarms at both. The model's edges fall on its steps, so at 500 ns its interval errors are known only
   to 0.5 us (0.1 us at 100 ns at -40 dBm): the bench prints the signatures' only.
8. **Processor time.** Of the three records 19.2 s (signatures), 18.9 s (random OOK) and 8.1 s (Manchester),
   46 s in all (each vvp again alone; compilation under 1 s each). The model now works out its detector only
   when p_w changes (the same figures: the bit run at 850 nV/sqrt(Hz) at the threshold, with chatter, gave the
   same 108 bit errors and 1136 edges before and after), which brought the bit run from 10.9 to 3.6 s at the
   default parameters (4.9 s in the bench's run), so the bench gained about 40 s of processor time and, with two
   runs at a time, about 25 s of wall time: 222 s in all with its four ngspice runs side by side.
9. Bench failure while it was written: the bench's rst_n started low with no edge, so the correlators'
   asynchronous resets never fired; their timeout flop stayed unknown, the oscillators never stopped, and all
   20 signatures of the first trial began with an oscillator still running and none was detected. rst_n now
   starts high and is pulsed low; the bench fails when a signature starts with an oscillator running
   (osc_on_at_start).

## Speed (wall time of one run at one corner, this machine, other runs beside it)

Whole CI run of 24946ff on a clean clone (`.ci/run`, 8 cores, 2026-12-26, the correlator's mode built): green
(rc 0), **1,969 s (32.8 min), 255 min of processor time: over the 30-minute aim** (signoff/pending, ci_time).
Against the run of 4d5ba7a: +43 min of processor time. From each deck's start to its last file (seconds from
the run's start): the six bursts 5 to 1,551 (1,388 s a run, the mode on, KLU), burst_bbsel 5 to 1,380, sens
1,284 to 1,686, chatter 1,318 to 1,521, corr 1,380 to 1,732 (259 s a run), corr_events 1,521 to 1,851, quiet
5 to 1,787, osc 1,777 to 1,817 (84 runs, 2.8 s), threshold 1,815 to 1,938 (200 runs). The spec stage took
1,935 s, its faults 30 s. Where the time went: lofter_osc and the logic's eight new bridge buffers in every
burst (+12% a burst with KLU, which took back most of the +43% they cost without it), bench corr (4 x 259 s)
and corr_events (329 s), bench osc (84 runs), and the logic's added buffers in quiet's 84 runs (about +8%).
Not yet tried, in order of gain: a lighter lofter_osc netlist (its transistor count and high-impedance nodes
set bench corr's 0.2 s of processor time per simulated microsecond, and its share of each burst); lofter_osc
and its buffers only in the bursts that read the mode (the -40 dBm rows), with the mode shown off in the
others; the listed case (burst_bbsel) without the mode.

The correlator's mode in the bursts (2026-12-26). The burst deck with lofter_osc beside the receiver, the
logic's eight new bridge buffers and the host's load (commit of the mode) took 1,214 s alone at tt, -40 dBm,
against 786 s of processor time for the deck before the mode (`/usr/bin/time` around `signoff sim
signoff/lofter.toml burst --corner tt --at prf_dbm=-40` on a worktree of 26d596f). The same decks cut at 40 us
and run side by side (scratch copies of the run folders with `rusage all`, outside the configuration): the
same time points (118,338 and 119,167 accepted), but 262 s against 376 s of processor time: each point costs
43% more, in device evaluation (matrix load 159 -> 226 s) and in the sparse factorisation (59 -> 87 s). The
oscillator running or stopped made no difference (1,090 s against 1,077 s to 72 us, 347,765 and 345,396
points): its devices and the logic's added buffers cost by being in the matrix. Without the oscillator the cut
deck took 309 s. With KLU as the linear solver (`.options klu`) the cut deck took 293 s (the deck before the
mode: 212 s with KLU, 262 s without), the same time points to 0.02%: the bursts run with KLU. KLU did not help
the small decks (quiet 17.1 s against 16.0 s, step 6.3 s against 7.4 s: scratch copies at tt), which keep the
default solver; .noise keeps it too (tool notes). The whole burst at tt, -40 dBm, with KLU: the same bits,
count, wake timing and flags, swing 23.687 against 23.688 mV (`signoff sim signoff/lofter.toml burst --corner
tt --at prf_dbm=-40`, 1,087 s of wall time beside up to 14 other runs). KLU in the other RF decks (scratch
copies of the whole CI run of 4d5ba7a's run folders, each pair side by side): front_swing at tt 61.4 against
66.6 s, swing 23.5075 against 23.5099 mV; sens cut at 30 us 100.9 against 115.0 s; chatter (no carrier) 160 s without it and over 300 s with it, where
the run was stopped. burst_bbsel, front_swing and sens take it; chatter does not.

Whole CI run of 4d5ba7a on a clean clone (`.ci/run`, 8 cores, 2026-12-26): 1,622 s (27.0 min), 212 min of
processor time, within the 30-minute aim; the unit tests beside the configurations, the receiver's spec stage
1,591 s and its faults 28 s. From each deck's start to its last file: the bursts at -40 and -43 dBm 1,235 to
1,393 s (ss_cold the longest), the -50 dBm burst (no bypass) 1,283 s, all started at the stage's start; the
model bench 311 s; sens, the first own row, started only once the locked rows' runs were all under way (19 min
in) and took 423 s, the last long run; the 200 threshold runs filled the last 2 minutes and ended 15 s after it.
The last long run to end is now sens, which waits for the locked rows' runs (among them 84 of quiet) to be
under way; the ss_cold burst ended 3 minutes before it.

Whole CI run of a69225d on a clean clone (`.ci/run`, 8 cores, 2026-12-26): 1,830 s (30.5 min), 236 min of
processor time, 30 s over the aim. Changes against 31aa3bc: det_bias_half caught by the locked threshold_typical
row in one quiet run (faults 19 s, were 396 s; benches, item 14); the 100-sample threshold rows on bench
threshold (benches, item 15); bb_ac without the model bench's wide sweep (model, item 10); op_audit's step at
most 200 ns and front_swing's at most 20 ns (each deck's comment gives the comparison); the own rows with the
longest runs first; lofter-op at the lower priority. The cores were busy throughout (7.7 of 8 on average): the ss_cold burst at
-40 dBm ended 1,713 s after the stage's start (about 1,000 s alone), and the 200 threshold runs, started last,
2 minutes before it, ended 52 s after it; the spec stage took 1,767 s. Then: device bypass for
the bursts at -40 and -43 dBm (front end, item 17), and the measurement tests (42 s) beside the sign-off
configurations in place of before them.

Whole CI run of cce87a3 on a clean clone (`.ci/run`, 8 cores): 2,469 s (41.2 min), 271 min of processor time,
over the 30-minute aim; the run of 31aa3bc (which changed only scripts/margins.py) took 2,355 s (39.2 min),
255 min of processor time. The receiver's
spec stage took 2,028 s and its faults 396 s (the model bench's rerun for det_bias_half, 5.4 min). The four
configurations share the eight cores; the bursts (each 12 to 17 min alone) ran 20 to 30 min of wall time beside
the 204 quiet runs (100 samples at ss_cold and ss_hot for the threshold's 3-sigma band, about 13 s each alone),
the 84 step runs, the three chatter runs (168 s each alone), the listed case and the crossing step runs (42),
the audit's 84 runs and the front end's swing runs (about 2 min each alone). In an earlier run of d90d1e0 the
front end's configuration, at a lower priority, timed its swing runs out at 20 minutes: their time-out is 45.
Not yet tried: a lighter deck for the threshold samples beyond the locked 40 (the tester's procedure is the
fixed cost of each run), reltol 3e-5 for the -40 and -43 dBm bursts (-0.30% and -0.04% against reltol 1e-6 in
front end item 12, about 25% fewer points). The CI time stood in signoff/pending until the run of 4d5ba7a (above).

Whole CI run of 5a0890e on a clean clone (`.ci/run`, 8 cores): 2,215 s (36.9 min), over the 30-minute budget:
the spec stage of lofter.toml 1,917 s, its faults 214 s. signoff starts a configuration's runs in the order
of its rows, locked rows first: the six bursts (reltol 3e-5, 611 to 940 s each) and the 84 quiet runs went
first; sens (625 s) and the model bench (224 s) started 935 s in, and the listed case burst_bbsel (789 s),
whose rows come last, 1,127 s in; the model bench's fault run came after the stage.
Changes: the listed case moved to a configuration of its own (signoff/lofter-cases.toml) that `make test`
starts beside the others; sens at reltol 3e-5 and stopped after its edge (265 s); the model bench's ramp beside
its block runs (142 s, model item 3).

Whole CI run of 421e7e0 (the listed case beside the others, bursts at 3e-5): 1,538 s (25.6 min). The bursts
went back to reltol 1e-5 (front end, item 6), and the whole CI run of a4f0cd6 took 1,819 s (30.3 min): the
ss_cold burst at -40 dBm ran 1,613 s from the stage's start with nine runs on eight cores (the receiver's
eight and the listed case), sens ended 33 s after it, and the faults took 150 s. The quiet runs held every
other run back until 1,344 s in. Changes: the listed case at reltol 3e-5 (its -43 dBm, where 3e-5 matched
1e-5; it ends sooner and leaves the bursts their cores), and quiet stops 0.5 us after its wake edge on the
force ramp (the last instant it reads; `signoff sim signoff/lofter.toml quiet --corner tt --samples 0`: every
figure the same to its printed digits as in the whole CI run of 421e7e0).

Whole CI run of dd4f431: 1,820 s (30.3 min), again 20 s over: the receiver's stage 1,632 s, its faults 160 s
(the model bench's fault run), the listed case 962 s beside it. Changes: lofter-front's configuration (about
2 min of drc, lvs, pex and three RF runs beside the bursts) runs at a lower priority (`nice`), and the model
bench's ramp starts 1.5 dB under its guess in place of 2 dB (about 1 us less carrier in each of its two runs).

Whole CI run of 94eeffa: 1,864 s (31.1 min), over the 30-minute budget by 64 s: the ss_cold burst at -40 dBm
at reltol 1e-5 is the critical path (it starts first and runs about 1,600 s beside seven to nine other runs),
and the model bench's fault run (124 s) follows the stage. Open: the whole CI is not within 30 minutes; the
converged burst setting (1e-5) is kept rather than the 3e-5 that would meet the budget.

Whole CI run of 845340e on a clean clone (`.ci/run`, 8 cores, HOME set to a folder that does not exist,
2026-12-26): 1,194 s (19.9 min), within the 30-minute budget. Changes: the bursts at trtol 28 (front end, item 12: closer to reltol 1e-6 than trtol
7, about a third fewer RF time points), and quiet's step at most 100 ns in place of 20 ns (the deck's comment
gives the figures at 20, 50, 100 and 200 ns, within 0.1%). Before the change, one ss_cold -40 dBm burst took
1,391 s of processor time at trtol 7 (1,410 s of wall time beside up to seven runs); after it, `signoff sim
signoff/lofter.toml burst --corner ss_cold --at prf_dbm=-40` took 970 s of wall time beside two other runs. In
the whole run, from each deck's start to its log's end: bursts 748 s (tt -50 dBm) to 1,047 s (ss_cold -40
dBm), all started 21 s in beside the listed case (706 s) and lofter-front's three RF runs (514 to 632 s, at the
lower priority); the 84 quiet runs 11.4 s on average (about 30 s before), the last ending 1,009 s in; sens
280 s; the receiver's spec stage 1,048 s and its faults 126 s (the model bench's fault run the longest). The
critical path is still the ss_cold burst, then the faults. The whole CI run of d27c100 (documents changed
only, `.ci/run` on a clean clone with no HOME set): 1,264 s (21.1 min), every figure of the three
configurations' values.csv the same as in the run of 845340e. The whole CI run of c00f4c9 (documents and one
comment line of burst_body.inc changed, no HOME set): 1,324 s (22.1 min), every figure again the same.

Whole CI run of 31a9256 on a clean clone (`.ci/run`, 8 cores, lofter_front extracted): 1,792 s (29.9 min) in
all; lofter-front.toml about 1 min; the spec stage of lofter.toml 1,717 s. One run each, from its deck's
start to its post script's end in that run:

| bench | wall time | budget (architecture) |
|---|---|---|
| burst, reltol 1e-5 (tt -43 dBm; tt, ss_cold, ss_hot, ff_hot -40 dBm; tt -50 dBm) | 1,171 s; 1,198, 1,453, 1,155, 1,214 s; 996 s | 5 min: missed |
| sens (tt, reltol 1e-5) | 477 s | |
| quiet (tt; one sample at ss_cold) | 28 s; 43 s | 40 s |
| step | 6 s | |
| startup | 3 s | |
| s11, lna_ac | 1 s each | |

Before the re-balance and the converged solver (whole CI run of 49f0760, schematic, reltol 1e-4): burst 9 min
6 s at tt -43 dBm, 7 min 33 s at -50 dBm, 12 min 19 s at ss_cold -40 dBm; the spec stage 739 s. Outside CI
(scratch runs with three to seven other runs beside them): the burst at reltol 1e-6, tt -43 dBm, schematic,
20.3 min; at the two crossings, extracted, 15.8 min each. Alone on the machine (no other run): the burst at
tt -43 dBm, reltol 1e-5, extracted, 957 s (16.0 min), three times the 5-minute budget.

The burst run misses its 5-minute budget. Its time goes into the RF time points (about 3,600 per us of
carrier at reltol 1e-3, and about twice as many at the 1e-4 that the rectified carrier needs, item 2 of the
front end; 1e-5, item 6, needs more again) and into the d_cosim bridge, which costs about 45% per time point:
a run without the logic took 28 s for 30 us against 77 s with it (reltol 1e-4). tclk runs at 1 MHz while the
burst is counted (10 MHz only for the frames), which halved the time points that the tester's edges forced.
KLU did not help (77 s against 79 s). Not tried: a shorter start-up before the burst.
