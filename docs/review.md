# Lofter review table

One table for the findings of the design reviews (Lofter design review: the review of the plan, R1 to R10;
the second review of the plan, S1; the review of the receiver at typical, L1 to L10, with its lesser notes;
the review of the built receiver, B1 to B7, and the plan review's P1 to P5):
the run that answers each one and its status. "Closed" means the named run shows the failing case gone;
"open" means a row or a part is still in signoff/pending, or the named target is missed.

Unless a line names another run, figures are from the whole CI run (`signoff run signoff/lofter.toml` and
`signoff run signoff/lofter-front.toml`, with `signoff run signoff/lofter-cases.toml` beside them, by `.ci/run`
on a clean clone of commit 845340e; the README's results
table copies its table), with lofter_front **extracted** from its drawn layout and every other block from its
schematic. A line that names a scratch run, a crossing run or a single-bench run says which.

## Review of the plan

| id | finding | answered by | status |
|---|---|---|---|
| R1 | supply ramp couples into the detector gate only | identical gate networks on M3 and M4 (C_c to cg_out and to cg_rep, a scaled copy of the stage's supply path; equal R_a + R_b + R_g, return about 0.22 us a side), wake held low until bias_ok; rows no_false_wake (quiet, 40 samples at ss_cold and at ss_hot), supply_step_wake (every corner), own rows supply_step_wake_mismatch (40 samples at ss_cold and ss_hot) and supply_step_excursion | closed: 0 wake edges in every sample and at every corner; step excursion 1.86 to 3.30 mV over the corners (limit 3.9 mV) |
| R2 | comparator trip not tied to the baseband's balance point | lofter_bb exports its mirror-diode node as ref and lofter_cmp compares out against it; rows threshold_typical and threshold_spread (quiet) | closed |
| R3 | test mux hangs the pad on high-impedance nodes | read channels through one follower powered only by mux_en, force channel as a T-switch tied to vg_det when off; burst counts with mux_en = 0; own rows mux_read, mux_force, mux_kick (mux_read bench on the whole receiver); listed case burst_bbsel (the burst counted with bb out selected) | closed: the listed case runs in signoff/lofter-cases.toml (bench burst_bbsel, own rows burst_bb_out_selected and burst_bb_out_selected_count): the -43 dBm burst with bb out on atest and its 10 pF load, 0 bit errors and a count of 2; in the whole CI run wake rose 1.707 us into the burst against 1.656 us with the mux off (datasheet, test mode) |
| R4 | forcing vgd measures n X, not X | quiet reports threshold_mv as the change of v(det_out) - v(rep_out) from idle to the first wake edge, and gate_threshold_mv, the gate-referred figure for the production limit | closed |
| R5 | a PTAT threshold leaves too little margin at ss_cold | a flat current into the detector alone (design notes, wake threshold, attempt 3); row threshold_spread (40 samples at ss_cold and ss_hot); own row threshold_3sigma | closed for threshold_spread (6.45 to 14.22 mV over the 80 samples, 1.20 mV above 5.25); open for the own row threshold_3sigma: 5.01 mV at ss_cold (mean 10.31, sigma 1.77 mV: 2.86 sigma above the floor), 5.36 mV at ss_hot, after three recorded attempts (design notes, wake threshold), in signoff/pending; the sigma budget of 1.2 mV is missed |
| R6 | the locked band was absolute while the typical value was free | row threshold_typical 9.5 to 10.5 mV at tt | closed: 9.994 mV |
| R7 | the start-up bench could pass a start-up that never lets go | startup.sp's t_start with its refusals; own rows startup_branch and bias_settled_current at every corner; the fault startup_kick_off (the kick gate tied off, a patch on a copy) | closed: the fault fails bias_startup in the CI run (80 us at ss_cold, the run's length: the core never started) |
| R8 | reset left outputs unknown | rst_n clears every flop; logic_smoke prints unknown_outputs = 0; the Icarus reset test (tb/lofter_reset_tb.sv, bench logic) looks at each output on its own | closed: unknown_outputs 0 in 888 single-output looks (row logic_reset) |
| R9 | the link omitted the C_c divider and overlap capacitance | lna_ac prints f_-3dB from .ac beside the zero-value time-constant estimate (own row cg_bandwidth_estimate, every corner); burst prints det_swing_mv | closed: estimate error 16.30 to 16.77% (extracted core) |
| R10 | the -3 dB loop-gain limit is tight for a strong-inversion core | K = 16 core; row bias_loop at every corner | closed: -11.27 to -10.75 dB |

## Second review of the plan

| id | finding | answered by | status |
|---|---|---|---|
| S1 | the start-up row could pass a bias core that has not started (a core that stays off settles on leakage, which is steady once the ramp is over, so t_start came out early) | startup.sp runs 80 us; post_startup.py gives a core under half its 3.5 uA design value at the run's end t_start = the run's length (a bound that fails the row), and no figure when the core settles above twice that value, still moves by more than 1% over the last 5 us, or sits in band without bias_ok (tests/test_post_startup.py); own row bias_settled_current (1.75 to 7 uA, every corner); the fault startup_kick_off | closed |

## Review of the receiver at typical

| id | finding | answered by | status |
|---|---|---|---|
| L1 | the burst's detector figure is a solver artefact (trtol lowered to 1 by the d_cosim devices) | burst.sp: `.options reltol=1e-5 xtrtol=7`, later xtrtol=28 (burst_bbsel.sp at reltol 3e-5, -43 dBm only) (design notes, front end, item 12: within 1.2% of reltol 1e-6 at -40, -43 and -50 dBm, tt, and at ss_cold -40 dBm); convergence runs of the burst deck with the logic at tt (design notes, front end, item 6): -43 dBm 20.163 mV against 19.951 at reltol 1e-6 (1.1%), -50 dBm 4.279 against 4.262 (0.4%), schematic; -40 dBm with lofter_front extracted 25.346 against 25.001 (1.4%); scratch copies differing only in the options line (reltol 3e-5 read 5.0% high at -40 dBm and was dropped for the bursts); every burst row re-run in the CI run | closed |
| L2 | sensitivity margin at typical about 0.4 dB | front end re-balanced (design notes, front end, item 7: W 20 L 0.5 pair, PMOS share of the load, R_L 16 kohm; each option with its swing and sigma); own row sensitivity_margin (sens bench, extracted core, tt) | closed: 1.2705 (swing 13.17 mV over a trip of 10.37 mV; 0.8% above 1.26), wake threshold -44.14 dBm; threshold_spread met; the same deck at reltol 1e-6 gives 1.2721. Open: the threshold's distance to the spread row's floor is 2.86 sigma at ss_cold and 3.06 at ss_hot, short of the 3.5 sigma asked (own row threshold_3sigma, at 3 sigma, in signoff/pending) |
| L3 | a supply step moves the detector difference by half the threshold | M4's C_c on cg_rep, a 1/30 copy of the stage's supply path (design notes, front end, item 8, three attempts); own rows supply_step_excursion (at most 3.9 mV, every corner) and supply_step_wake_mismatch (40 samples at ss_cold and ss_hot) | closed at the corners: 1.86 to 3.30 mV over the corners (limit 3.9 mV); open at two crossings (5.02 and 4.44 mV, no wake edge; signoff/pending, crossings) |
| L4 | block benches bias their block with ideal stand-ins | bb_ac, cmp_hyst and mux_read hold lofter_bias, the front end and the next stage; baseband output capacitor a PMOS gate (design notes, baseband, item 17); rows bb_gain, bb_pole, cmp_hysteresis, mux rows at every corner; crossings outside CI | closed: pole 162.7 to 201.3 kHz over the corners, 158 to 233 kHz at the crossings |
| L5 | the production threshold test relies on a probe no tester has | quiet.sp reads and forces vgd only through atest, 10 Mohm tester load and a 1 Gohm meter, the PMU calibrating its own load (design notes, baseband, item 15); own row tester_start_error (at most 1 mV, 0.1 X) | closed: 0.165 to 0.288 mV |
| L6 | benches that break once lofter_front is drawn | lna_ac takes node R and C from driving-point admittances, no device names (design notes, front end, item 9); the pad route in lofter_rx; every bench runs on the extracted core in the CI run | closed: cg_bandwidth_estimate 16.30 to 16.77% on the extracted core at every corner |
| L7 | the test mux's read channels mismatch by 7.7 mV | one follower shared by the three read channels (design notes, baseband, item 8) | closed: mux_read_mismatch 0.14 to 0.26 mV over 5 samples (limit 1 mV) |
| L8 | the count is judged at typical only | own row test_count_corners (burst at -40 dBm, every corner) | closed: count_error 0 at every corner |
| L9 | CI is slow and fragile under load | wall times recorded (design notes, speed); the burst decks stay at the converged reltol 1e-5 (3e-5 was tried and read 5% high at -40 dBm at trtol 7), at trtol 28; sens at 3e-5 where it matched 1e-5; quiet and sens stop after the wake edge they read; the listed case in a configuration that `make test` runs beside the receiver's; the model bench's runs side by side | whole CI of 94eeffa: 31.1 min (1,864 s) on 8 cores, against the 30 minutes; then the bursts at trtol 28 (closer to reltol 1e-6 than trtol 7, design notes, front end, item 12) and quiet's step at most 100 ns: whole CI of 845340e 19.9 min (1,194 s). Open: one burst run is still over the 5-minute aim (748 to 1,047 s in that run) |
| L10 | bias_ok rises in the middle of a slow supply ramp | a supply-level detector gates bias_ok (design notes, bias, item 10, three attempts); own rows supply_ok_level (1.40 to 1.60 V on a 200 us ramp) and ramp_wake | closed: 1.464 to 1.496 V, no wake edge |

Lesser notes of that review:

- startup_branch at ff with resistors high: a fifth corner of crossings/lofter-crossings.toml,
  x_ff_hot_rchigh (ff, 1.98 V, 85 C, resistors and capacitors high), run for the bias benches only
  (`signoff sim crossings/lofter-crossings.toml startup --corner x_ff_hot_rchigh --samples 0`, schematic):
  0.367% (limit 1%; 0.75% before Mpw became two L 16 devices, design notes, bias, item 12), t_start 6.57 us,
  bias_loop -11.41 dB. The four crossings give at most 0.052%.
- Mpv in lofter_bias keeps about 0.09 V at the ss cold resistors-low crossing (design notes, bias, item 13):
  left at the edge of saturation, vg_det about 5 mV low, common to both gates.
- The gate networks' return: the comment in cells/lofter_front.spice now gives R_g + R_f, 0.22 us.
- The core current's 5 to 8% sigma: it is inside the measured threshold sigma (the mismatch samples draw
  every device); the budget's line for it is not added to the architecture's sigma budget here.
- Stale figures in lofter_bias's comments: corrected (M1 100 um at 90 uA, ib_cg 8.8 uA).
- Two review tables: the second review's table is folded in here (S1), and its separate file is gone.

## Review of the built receiver

Figures from the whole CI run of commit 4d5ba7a (`.ci/run` on a clean clone, 27.0 min on 8 cores; the README's
results tables copy its tables), lofter_front **extracted** and every other block on its schematic, unless a line names another run.

| id | finding | answered by | status |
|---|---|---|---|
| B1 | the threshold's low-voltage yield is thinner than its row says (2.86 sigma at ss_cold over 40 samples) | the bias core's ratio devices as units at four times the gate area (Na 4, Nb 64), every PMOS on pb at L 8 (the core's mirror and ib_det's source at four times their area), the baseband pair at twice (design notes, bias, item 15; baseband, item 18: the sigma budget before and after, one source's mismatch at a time); own row threshold_3sigma judged on 100 fixed-seed samples at ss_cold and ss_hot (bench threshold, quiet's figure without the tester's procedure, the same parts as quiet's first 40 samples: design notes, benches, item 15), its distance to each limit printed in sigma by scripts/margins.py; own row threshold_100 (each of the 100 samples in the band) | closed for the rows: band 5.98 to 14.99 mV at ss_cold (mean 10.48, sigma 1.50 mV over 100 samples: 3.48 sigma above 5.25 mV, 5.67 below 19), 6.28 to 15.05 mV at ss_hot (mean 10.66, sigma 1.46: 3.70 and 5.70 sigma); lowest of the 200 samples 7.39 mV. The 3.5-sigma aim is met at ss_hot and missed by 0.02 sigma at ss_cold. Sigma of the non-pair part 0.43 mV (was 0.94), scratch runs with one source's mismatch at a time |
| B2 | the replica's supply path is tuned, not copied | cg_out servoed to vdd less a fixed drop, so that it follows vdd at every frequency, and M4's C_c back on vdd (design notes, front end, items 13 and 14: why a 1/30 copy with MPL/30 on the servo's pbl was worked out and not built); own rows supply_step_excursion (every corner), supply_step_excursion_crossings and supply_step_wake_mismatch_rclow (signoff/lofter-cases.toml) | closed: 2.00 to 2.33 mV over the four corners, 1.68 and 2.90 mV at the two crossings (were 5.02 and 4.44 mV), no wake edge over 40 samples at x_ss_cold_rclow nor at ss_cold and ss_hot; the pending key crossings is retired |
| B3 | the production limit ignores each part's gate-to-detector ratio | gate-referred limits guarded by the ratio's spread over a recorded 40-sample run (4 sigma) and the 1 mV read-error bound: 9.54 to 25.45 mV (datasheet, section 6); the PMU's current error (0.5 nA) and the pad's leakage (2 nA) as stated sources in quiet.sp; own rows prod_limit_low and prod_limit_high (each sample's limits over its own ratio, 40 samples at ss_cold and ss_hot) | closed: 5.87 to 6.13 mV (at least 5.25) and 15.65 to 16.34 mV (at most 19); no sample rejected; tester_start_error 0.57 to 0.88 mV with the error sources (limit 1 mV). No design change for a detector-side read was made (the force and the reads share atest) |
| B4 | comparator chatter near the threshold is seen by no row | bench chatter: the tester's force channel with seeded noise sized from .noise (284 nV/sqrt(Hz) at the detector), six slow crossings in three seeds; the model's noisy bit run counts wake edges (design notes, benches, item 11; model, item 9) | closed: exactly one rising edge in each crossing (own rows chatter_max, chatter_min); the model 252 edges for 252 rises at -43 dBm. The margin is thin: with 1.5 times the noise one crossing of six gave two edges (run outside CI); the hysteresis was not raised, since each step costs the sensitivity row about 0.2 dB |
| B5 | the typical part's sensitivity margin is about 1.8 sigma of the threshold's spread | own row sensitivity_margin at 1.5 (was 1.26); three recorded attempts at the swing (design notes, front end, item 15: the metal4-metal5 MIM for C_c, drawn clean and no gain; the servo's sense at a quarter of R_L; R_L's upper half and R_s out of the RF island) | open: 1.2102 (swing 12.42 mV over a trip of 10.26 mV, wake threshold -43.88 dBm, 0.88 dB below the -43 dBm row), in signoff/pending. The servo of B7 costs 4% of the swing; the extracted swing is 0.67 of the schematic's. The -40 dBm burst's swing at ss_hot over the 3-sigma-high threshold there (15.05 mV; 1.34 times): README, printed figures |
| B6 | -50 dBm is out of reach in the specification's mode | analysis and three recorded attempts in the design notes (front end, item 16): the stage at the whole 130 uA budget, half the detector's gate load, both | out of reach: at most 0.66 of the trip on the schematic; burst_stretch stays printed as missed (3 bit errors) and named in signoff/pending |
| B7 | the common-gate stage's DC level spreads with mismatch and loses its headroom at 1.62 V | a servo holds R_L's drop (five-transistor amplifier on R_L's middle point, reference from ib_det, C_pb its dominant pole; design notes, front end, item 13); bench servo_loop (own rows servo_phase_margin, servo_loop_gain); bench op_audit (signoff/lofter-op.toml, schematic, where device paths exist) over 40 samples at ss_hot and ss_cold; own row front_swing_mismatch (4 samples at ss_hot in CI) | closed: least saturation margin 87.3 mV over the 80 samples (the baseband tail at ss_cold; M2 at least 196 mV at ss_hot, was -158 mV); servo phase margin 74.2 to 80.0 degrees, loop gain 38.3 to 43.8 dB; swing over trip at -40 dBm at ss_hot 1.83 to 2.03 over the 4 samples in CI, and 1.687 to 2.155 (mean 1.894, sigma 0.104: the least 4.1 sigma above 1.26) over 40 samples in a recorded run outside CI (design notes, front end, item 13) |
| P1 | a fixed-phase sampler cannot span an untrimmed RC clock | lofter_corr counts clk_osc clocks between wake edges and classes each interval as one, two or three chips (4-11, 12-19, 20-28 clocks; restart otherwise); lofter_osc trimmed by a 4-bit code through the test register, the tester counting clk_osc against 2048 tclk periods; the timing budget (one clock, wake's interval error within 1.5 us, 10% trimmed) and the lead-in in the design notes (Manchester preamble correlator); own rows wake_interval_error (-40 dBm, every corner) and wake_interval_error_typical on the burst bench; bench corr at each corner's slowest code (the edge error +1.5 us: low runs short) and fastest code (-1.5 us: low runs long) within 10% | closed: whole CI run of 24946ff: wake's interval error 0.03 to 0.17 us at -40 dBm over the corners and 1.02 us at -43 dBm, tt (limit 1.5); bench corr at every corner with the slowest and fastest codes within 10% (tt 727 and 861 kHz, ss_cold 750 and 840, ss_hot 749 and 842, ff_hot 736 and 869 kHz) and the 1.5 us edge error paired to meet each class bound: the signature raised wake_valid once at each, the inverted signature and 1011 never; the trimmed oscillator -1.6% to -1.0% at the corners, -5.1% to +1.6% over 40 samples at ss_cold and ss_hot |
| P2 | a clock that runs only on request, with asynchronous controls, sticks | the correlator held in asynchronous reset while osc_en is low and released two clk_osc edges later; lofter_osc stops only in its low phase; wake_valid cleared by the wake_clr level with no clock; osc_en gated by pre_en and bias_ok; the timeout's clear a half-period pulse outside the correlator's reset; event cases in the Icarus bench (row corr_bench, corr_reset) and through d_cosim with lofter_osc on transistors (bench corr_events at tt, rows corr_events and corr_events_unknowns) | closed: whole CI run of 24946ff: corr_bench 0 failures of 4.5 million checks and corr_reset 0 unknowns in Icarus (108 signatures, every event case at 720 and 880 kHz, a wake edge at the timeout ending both running and stopped); corr_events through d_cosim with lofter_osc on transistors at tt: 0 failures, 0 unknowns; osc_stop_runt 0 at every corner; the planted fault corr_class_off_by_one caught by corr_bench |
| P3 | "random traffic never matches" cannot hold for a 16-chip pattern | a false-alarm budget (one an hour at 10% occupancy) and a 26-chip sync word with a run of three ones and one of three zeros: 0.27 an hour by the formula's bound and 0.10 with the correlator's restarts for random OOK, none for valid 50 kb/s Manchester payloads (design notes); the model's seeded records of both kinds and a short word's measured rate against the corrected formula (rows model_false_alarms_ook, model_false_alarms_manchester, model_rate_check) | closed: the budget and the word in the design notes (0.10 an hour for random OOK with the restarts, 0.27 by the formula's bound; none for Manchester payloads); whole CI run of 24946ff, model: 0 false alarms on 80,000 chip positions of random OOK and 40,960 of Manchester payloads on each of three clocks, 1000 of 1000 signatures detected at -43 dBm, and the short word's count 109 against 104.7 expected (z 0.42; -3.78 against the bare formula, which the correction replaced) |
| P4 | transistor-level preamble runs would break CI's time | in CI: the existing bursts with the mode on (1011 never raises wake_valid), lofter_osc on transistors with the correlator in d_cosim on a carrier-free wake (bench corr), 1000 signatures on the model; the whole signature on transistors a recorded make target outside CI (`make signature`, tt and ss_cold) | open: the mode's checks run as planned (whole CI run of 24946ff: every burst with the mode on, bench corr 259 s a corner, 1000 signatures on the model) and the recorded whole signature on transistors raised wake_valid once at tt (design notes, Manchester preamble correlator, runs of the mode); but the whole CI took 32.8 min, over the 30-minute aim (signoff/pending, ci_time) |
| P5 | 85% of the schematic's swing is not reachable by a redraw, nor 3.5 sigma by sigma cuts alone | absolute targets (sensitivity_margin 1.5; threshold_3sigma at 3 sigma with the distance printed); X held near 10.0 mV at tt | open for the swing (B5); the spread reached 3.48 and 3.70 sigma with X at 10.05 mV at tt (the typical row's middle), without the raise of X that P5 proposed, which the missed sensitivity row does not allow |
