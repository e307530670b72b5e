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
