# Lofter

Lofter is a 433.92 MHz on-off-keyed wake-up receiver IP for a SKY130 (sky130A, 1.8 V devices) sensor chip. It
recovers 100 kb/s bursts from a 50 ohm antenna port through an off-core L-match, raises a wake line, and has a
test mode that a production tester reads over a serial port: a transmission-gate test mux onto an analog test
pad and a gated 12-bit counter of wake edges. It runs from 1.62 to 1.98 V over -20 to 85 C. A mode, the
Manchester preamble correlator, adds a second wake line, wake_valid, that rises only on Lofter's own 300 us
signature (a trimmed startable 800 kHz oscillator on transistors clocks a correlator in the test logic); with
the mode off, as after reset, the receiver is exactly as the specification has it.

Its input is a cascoded common-gate stage whose resistive 1/gm is matched to the antenna; a constant-gm
beta-multiplier bias with start-up holds that 1/gm across corners. A weak-inversion source-follower square-law
detector with a matched replica, a baseband differential pair, a hysteresis comparator and the test mux
follow. Every block is a hand-written transistor-level SPICE subcircuit on the kit's devices; the front end
is also drawn, by a Magic Tcl script from the kit's device generators (`layout/lofter_front.tcl`), and the
receiver is judged on its extracted netlist. The test logic is synthesisable SystemVerilog, simulated inside
ngspice through d_cosim (Icarus), checked by a self-checking bench and a reset test in Icarus, and taken
through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/`). A real-number SystemVerilog model of the
receiver (`model/lofter_rx_model.sv`) takes its parameters from block runs at the same corner and is held
against the transistors' wake threshold. The datasheet is `docs/datasheet.md`.

## Block diagram

```
 50 ohm port ── series C ──┬── rf_in ─────────────────────────────── lofter_front ─────────────────────────┐
 (board)                  shunt L (Q 30)   M1 common gate ─ M2 cascode ─ R_L ∥ PMOS source ─ cg_out      │
                           │               servo: R_L's middle ─► amplifier ─► MPL's gate            │
                          gnd              cg_out ─C_c─ M3 follower (weak inv.) ─ det_out ──┐            │
                                           vdd    ─C_c─ M4 replica, no RF        ─ rep_out ─┤            │
                                                                                            │            │
 lofter_bias: constant-gm core + start-up ─ ib_cg ib_det ib_bb ib_cmp ib_mux, vg_det, bias_ok│            │
                                                                                            ▼            │
                          lofter_bb: NMOS pair, PMOS mirror load ── out, ref ──► lofter_cmp (hysteresis, │
                                                                                 enable = bias_ok) ─► wake
 lofter_mux: det_out, rep_out, bb out through one shared follower ──┐
             vgd (force) through a T-switch ────────────────────────┴─► atest pad
 lofter_test (SystemVerilog): tclk tcs_n tsi ─► tso; mux_en, mux_sel[1:0]; 12-bit gated wake-edge counter;
             registers pre_en, osc_on, trim[3:0], cnt_src
   └─ lofter_corr (clk_osc domain): wake ─► start latch ─► osc_en ─► lofter_osc (RC relaxation, 800 kHz,
      4-bit trim) ─► clk_osc ─► 2-flop sync ─► interval classes (1/2/3 chips) ─► chip register ─► match
      ─► wake_valid (held until the host's wake_clr)
```

A servo holds the common-gate stage's output cg_out a fixed drop V_D below vdd (0.44 to 0.75 V over the
corners), so that its devices keep their headroom over mismatch at 1.62 V and cg_out follows a supply step at
every frequency; M4's C_c therefore hangs from vdd, and a step reaches both detector gates alike. bias_ok also
waits for the supply to reach about 1.47 V.

Cells: `cells/lofter_bias.spice`, `cells/lofter_front.spice`, `cells/lofter_bb.spice`,
`cells/lofter_cmp.spice`, `cells/lofter_mux.spice`; `cells/lofter_rx.spice` wires them; `cells/lofter_osc.spice`
(the correlator's oscillator) sits beside the receiver in the benches that run the mode. Logic: `rtl/`.
Benches: `benches/` (plain ngspice decks, each with a post script that turns its raw vectors into figures).

## Results

Figures from one run of `make test` by `.ci/run` on a clean clone of commit 24946ff, on 2026-12-26. It runs the
measurement tests and four configurations side by side: `signoff run
signoff/lofter.toml` (the receiver, with **lofter_front extracted** from its drawn layout, capacitance only,
and every other block on its **schematic**; the model bench's rows are the **model**'s, the logic rows
**logic simulation** in Icarus and the flow rows the kit's **stock OpenROAD flow**), `signoff run
signoff/lofter-cases.toml` (the design review's listed case and the supply-step rows at two crossings, on the
same receiver), `signoff run signoff/lofter-front.toml` (lofter_front alone, drawn: drc, lvs, pex and its own
rows on the extracted netlist) and `signoff run signoff/lofter-op.toml` (the operating-point audit, every
block on its **schematic**, where device paths exist; a capacitance-only extraction moves no DC point). Each
table is that run's `build/signoff/NAME/spec/table.md` with the margin column that `scripts/margins.py` adds
(distance from the worst figure to the nearer limit, positive when met) and, below it, each yield row's mean,
sigma and distance to its limits in sigma, as `make test` prints them. Rows read as the locked limits describe
them; rows of the project's own are marked "own row". signoff's status reads "on the schematic" wherever any
block of a run is on its schematic; in lofter.toml and lofter-cases.toml lofter_front is its extracted
netlist; lofter_osc (the correlator's oscillator) is on its schematic. The whole `.ci/run` took 32.8 min of
wall time on 8 cores (1,969 s, 255 min of processor time), **over the 30-minute aim** (signoff/pending; design
notes, speed). The datasheet's electrical table (`docs/datasheet.md`, section 4) gives each row's min, typ and
max over the corners from the same run. The commits after 24946ff change documents, and once the code that runs the model and corr benches' ngspice decks (one shared module in place of two copies; both benches then gave the same figures at tt in single-bench runs).

### Receiver (signoff/lofter.toml): verdict SIGNOFF OPEN (not signed off)

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| 1011 burst at -43 dBm recovered, typical | at most 0 | 0 | 0 bits | bits | tt prf_dbm=-43 | 0 | 0 | met on the schematic |
| test counter returns the burst's rising-edge count, typical | at most 0 | 0 | 0 edges | edges | tt prf_dbm=-43 | 0 | 0 | met on the schematic |
| 1011 burst at -40 dBm recovered, every corner | at most 0 | 0 | 0 bits | bits | tt prf_dbm=-40 | 0 | 0 | met on the schematic |
| 1011 burst at -50 dBm recovered, typical (stretch) | at most 0 | 3 | -3 bits | bits | tt prf_dbm=-50 | 3 | 3 | missed on the schematic (stretch) |
| wake transitions within 50 us of start-up, input terminated | at most 0 | 0 | 0 edges | edges | ss_cold sample 1 | 0 | 0 | met on the schematic |
| wake threshold, detector-referred, typical (the value the spread is referred to) | at least 9.5, at most 10.5 | 10.047 | 0.453 mV (4.314% of 10.5) | mV | tt | 10.047 | 10.047 | met on the schematic |
| wake threshold, detector-referred, slow DC ramp, 40 mismatch samples | at least 5.25, at most 19 | 7.6767 | 2.427 mV (46.22% of 5.25) | mV | ss_cold sample 1 | 7.6767 | 14.54 | met on the schematic |
| input S11 at 433.92 MHz | at most -10 | -22.39 | 12.39 dB | dB | ss_cold | -37.32 | -22.39 | met on the schematic |
| supply current, idle, from a transient | at most 130 | 127.16 | 2.84 uA (2.185% of 130) | uA | tt | 127.16 | 127.16 | met on the schematic |
| bias start: from the start of a 10 us supply ramp until the bias core current stays within 5% of its settled value | at most 20 | 9.3537 | 10.65 us (53.23% of 20) | us | ss_hot | 7.7024 | 9.3537 | met on the schematic |
| bias core loop gain, largest over frequency | at most -3 | -10.655 | 7.655 dB | dB | ss_cold | -10.942 | -10.655 | met on the schematic |
| model wake threshold against the transistors', input dBm, typical | at most 2 | 0.28128 | 1.719 dB | dB | tt | 0.28128 | 0.28128 | met on the schematic |
| model: 1000 bits at -43 dBm with noise from .noise (stretch) | at most 0 | 0 | 0 bits | bits | tt | 0 | 0 | met on the schematic (stretch) |
| test logic self-checking bench, failures | at most 0 | 0 | 0 checks | checks | tt | 0 | 0 | met |
| test logic reset test in Icarus, unknown outputs | at most 0 | 0 | 0 outputs | outputs | tt | 0 | 0 | met |
| test logic routed on sky130_fd_sc_hd, router violations | at most 0 | 0 | 0 violations | violations | tt | 0 | 0 | met |
| test logic worst setup slack, slow and fast corners, 5% derate | at least 0 | 3.6703 | 3.67 ns | ns | tt | 3.6703 | 3.6703 | met |
| test logic worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.0895 | 0.0895 ns | ns | tt | 0.0895 | 0.0895 | met |
| own row: detector swing at -43 dBm over the trip that the signal meets on a slow carrier ramp, on the extracted core (1.5 puts the typical part's threshold about 3 sigma of the threshold's spread below the -43 dBm row), typical | at least 1.5 | 1.2103 | -0.2897 ratio (-19.31% of 1.5) | ratio | tt | 1.2103 | 1.2103 | missed on the schematic |
| own row: rising wake edges in one crossing of the wake threshold up and back, on a slow force ramp (0.02 mV/us at the detector) with the receiver's noise (.noise, detector-referred) added, most over six crossings: exactly one | at most 1 | 1 | 0 edges (0% of 1) | edges | tt nseed=1 | 1 | 1 | met on the schematic |
| own row: rising wake edges in one crossing of the wake threshold up and back, on a slow force ramp with the receiver's noise added, fewest over six crossings: every crossing wakes | at least 1 | 1 | 0 edges (0% of 1) | edges | tt nseed=1 | 1 | 1 | met on the schematic |
| own row: lofter_osc on transistors clocking the correlator (d_cosim) at the corner's slowest trim code within 800 kHz +-10%, wake with each high run 1.5 us long and each low run 1.5 us short (the short low runs meet each class's lower bound on the slowest clock): wake_valid's rises on the signature (exactly one) | at least 1, at most 1 | 1 | 0 edges (0% of 1) | edges | tt | 1 | 1 | met on the schematic |
| own row: as corr_sig_slow, wake_valid's rises on the signature with one chip of W inverted (after wake_clr) | at most 0 | 0 | 0 edges | edges | tt | 0 | 0 | met on the schematic |
| own row: as corr_sig_slow, failed checks of its cases: the oscillator stopped in each case's last 4 us (every case starts from a stopped oscillator), trim[3:0] equal to the code written, wake_valid held after the stop until the host's wake_clr and cleared by it | at most 0 | 0 | 0 checks | checks | tt | 0 | 0 | met on the schematic |
| own row: as corr_sig_slow, outputs (osc_en, wake_valid, trim) between the rails for 20 ns or more, at the pin or the bridge, in the run's part at the slowest code | at most 0 | 0 | 0 outputs | outputs | tt | 0 | 0 | met on the schematic |
| own row: lofter_osc on transistors clocking the correlator (d_cosim) at the corner's fastest trim code within 800 kHz +-10% (written in the same run after the slowest code's cases), wake with each high run 1.5 us short and each low run 1.5 us long (the long low runs meet each class's upper bound on the fastest clock, a two-chip interval 18.92 of 19 clocks at 880 kHz): wake_valid's rises on the signature (exactly one) | at least 1, at most 1 | 1 | 0 edges (0% of 1) | edges | tt | 1 | 1 | met on the schematic |
| own row: as corr_sig_fast, wake_valid's rises on a 1011 burst at 100 kb/s (after wake_clr) | at most 0 | 0 | 0 edges | edges | tt | 0 | 0 | met on the schematic |
| own row: as corr_sig_fast, failed checks of its cases: the oscillator stopped in each case's last 4 us, trim[3:0] equal to the fastest code (its frame between the cases took effect), wake_valid held after the stop until the host's wake_clr and cleared by it | at most 0 | 0 | 0 checks | checks | tt | 0 | 0 | met on the schematic |
| own row: as corr_sig_fast, outputs (osc_en, wake_valid, trim) between the rails for 20 ns or more, at the pin or the bridge, in the run's part at the fastest code | at most 0 | 0 | 0 outputs | outputs | tt | 0 | 0 | met on the schematic |
| own row: lofter_osc on transistors clocking the correlator (d_cosim) at the fastest trim code within 800 kHz +-10%, wake with each interval 1.5 us off: failed checks of the event cases (pre_en written low, bias_ok falling and rst_n mid-signature, wake_clr held through a match, a wake edge at the predicted timeout, a clean signature after them, the oscillator stopped at the end of each case) | at most 0 | 0 | 0 checks | checks | tt | 0 | 0 | met on the schematic |
| own row: as corr_events, outputs (osc_en, wake_valid, trim) between the rails for 20 ns or more, at the pin or the bridge | at most 0 | 0 | 0 outputs | outputs | tt | 0 | 0 | met on the schematic |
| own row: the test counter returns the -40 dBm burst's rising-edge count at every corner (burst_corners samples wake at one instant a bit; an extra wake edge would pass it unseen) | at most 0 | 0 | 0 edges | edges | tt prf_dbm=-40 | 0 | 0 | met on the schematic |
| own row: each interval between consecutive wake edges against the envelope's (a chip multiple), the largest difference, -40 dBm burst, every corner: within the correlator's timing budget of 1.5 us (design notes, the signature's timing budget) | at most 1.5 | 0.169 | 1.331 us (88.73% of 1.5) | us | ff_hot prf_dbm=-40 | 0.031 | 0.169 | met on the schematic |
| own row: as wake_interval_error, -43 dBm burst at typical (the rising edge lags most near the threshold) | at most 1.5 | 1.018 | 0.482 us (32.13% of 1.5) | us | tt prf_dbm=-43 | 1.018 | 1.018 | met on the schematic |
| own row: idle supply current of the receiver and its oscillator with the correlator's mode on (pre_en written 1) and nothing received, from a transient: the supply_current row's limit | at most 130 | 127.16 | 2.84 uA (2.185% of 130) | uA | tt | 127.16 | 127.16 | met on the schematic |
| own row: rising edges of wake_valid through the -40 dBm 1011 burst with the correlator's mode on (1011 is not the signature), every corner | at most 0 | 0 | 0 edges | edges | tt prf_dbm=-40 | 0 | 0 | met on the schematic |
| own row: as mode_1011_no_valid, the -43 dBm burst at typical | at most 0 | 0 | 0 edges | edges | tt prf_dbm=-43 | 0 | 0 | met on the schematic |
| own row: the burst's first wake edge started lofter_osc (osc_en rose: the correlator's mode was on through the burst rows), -40 dBm, every corner | at least 1 | 1 | 0 flag (0% of 1) | flag | tt prf_dbm=-40 | 1 | 1 | met on the schematic |
| own row: wake transitions on a 50 mV supply step up and down after start-up, input terminated | at most 0 | 0 | 0 edges | edges | tt | 0 | 0 | met on the schematic |
| own row: wake transitions on a 50 mV supply step up and down after start-up, input terminated, 40 mismatch samples at 1.62 V, slow, hot and cold (where the threshold is least) | at most 0 | 0 | 0 edges | edges | ss_cold sample 1 | 0 | 0 | met on the schematic |
| own row: largest move of det_out - rep_out on a 50 mV supply step, at most three quarters of the least threshold that the spread row allows (5.25 mV) | at most 3.9 | 2.3335 | 1.567 mV (40.17% of 3.9) | mV | ss_hot | 2.0012 | 2.3335 | met on the schematic |
| own row: start-up branch current once the bias is up, as a share of the core current | at most 1 | 0.13371 | 0.8663 % (86.63% of 1) | % | ff_hot | 4.066e-07 | 0.13371 | met on the schematic |
| own row: supply level at which bias_ok rises on a 200 us supply ramp: below the 1.62 V operating range with room for mismatch (sigma about 20 mV), and no lower than 1.40 V, so that the bias core, its sourced currents and the comparator run when wake is enabled (row ramp_wake: no wake from there up) | at least 1.4, at most 1.6 | 1.4652 | 0.0652 V (4.657% of 1.4) | V | tt | 1.4652 | 1.502 | met on the schematic |
| own row: wake transitions on a 200 us supply ramp up, a hold, and a ramp down below the operating range, input terminated | at most 0 | 0 | 0 edges | edges | tt | 0 | 0 | met on the schematic |
| own row: common-gate stage f_-3dB from .ac against its zero-value time-constant estimate | at most 25 | 13.608 | 11.39 % (45.57% of 25) | % | ss_cold | 8.7859 | 13.608 | met on the schematic |
| own row: the bias core's settled current lies within 0.5 to 2 times its 3.5 uA design value (a core that never started cannot pass the start-up row on leakage) | at least 1.75, at most 7 | 2.5614 | 0.8114 uA (46.37% of 1.75) | uA | ss_cold | 2.5614 | 4.7091 | met on the schematic |
| own row: phase margin of the servo that holds the common-gate stage's output level (lofter_front, schematic: Middlebrook injection where its amplifier drives MPL's gate) | at least 45 | 74.235 | 29.23 deg (64.97% of 45) | deg | ff_hot | 74.235 | 79.988 | met on the schematic |
| own row: the servo's loop gain at low frequency (100 Hz), so that M1's and MPL's current errors reach cg_out divided by at least 30 | at least 30 | 38.316 | 8.316 dB | dB | ff_hot | 38.316 | 43.774 | met on the schematic |
| own row: baseband pair gain, detector output to comparator input (architecture budget) | at least 34 | 37.037 | 3.037 dB | dB | ss_cold | 37.037 | 38.224 | met on the schematic |
| own row: baseband output pole (architecture budget) | at least 150, at most 250 | 163.1 | 13.1 kHz (8.733% of 150) | kHz | ss_hot | 163.1 | 206.4 | met on the schematic |
| own row: comparator hysteresis referred to the detector output (architecture budget) | at least 0.3, at most 1 | 0.4427 | 0.1427 mV (47.57% of 0.3) | mV | ss_cold | 0.4427 | 0.63001 | met on the schematic |
| own row: wake edges while the comparator's enable (bias_ok) is low | at most 0 | 0 | 0 edges | edges | tt | 0 | 0 | met on the schematic |
| own row: test-mux read accuracy, det_out - rep_out read as the difference of two channels on atest | at most 1 | 0.27678 | 0.7232 mV (72.32% of 1) | mV | ss_cold | 0.1955 | 0.27678 | met on the schematic |
| own row: force channel, vgd against the forced atest at DC | at most 0.5 | 0.11398 | 0.386 mV (77.2% of 0.5) | mV | ff_hot | 0.027393 | 0.11398 | met on the schematic |
| own row: largest move of det_out or rep_out when the test mux switches | at most 0.1 | 0.036315 | 0.06369 mV (63.69% of 0.1) | mV | ss_cold | 0.02041 | 0.036315 | met on the schematic |
| own row: test-mux read accuracy of det_out - rep_out over 5 fixed-seed mismatch samples | at most 1 | 0.22878 | 0.7712 mV (77.12% of 1) | mV | tt sample 4 | 0.15979 | 0.22878 | met on the schematic |
| own row: the production tester's start point for the threshold ramp, vgd read through atest (force channel, its PMU compensating its own calibrated load), against the true idle vgd; at most 0.1 X, X taken at its 10 mV design value | at most 1 | 0.879 | 0.121 mV (12.1% of 1) | mV | ss_cold | 0.5669 | 0.879 | met on the schematic |
| own row: test logic through its d_cosim bridge, outputs between the rails after reset (smoke test) | at most 0 | 0 | 0 outputs | outputs | tt | 0 | 0 | met on the schematic |
| own row: test logic through its d_cosim bridge, mux_en and mux_sel follow the written frame (smoke test, 1 = yes) | at least 1 | 1 | 0 flag (0% of 1) | flag | tt | 1 | 1 | met on the schematic |
| own row: preamble correlator (lofter_corr) self-checking Icarus bench, failed checks: the signature raises wake_valid once, with one chip of W inverted, as 1011 bursts and as 50 kb/s Manchester never, on random 100 kb/s OOK within its bound, and the event cases (pre_en, bias_ok, wake_clr, a wake edge at the timeout, rst_n, osc_on), at 720 and 880 kHz with every wake interval 1.5 us long or short | at most 0 | 0 | 0 checks | checks | tt | 0 | 0 | met |
| own row: preamble correlator Icarus bench, outputs (osc_en, wake_valid) seen unknown from the first reset on | at most 0 | 0 | 0 outputs | outputs | tt | 0 | 0 | met |
| own row: the model's static wake threshold from the block figures that the model bench measures (slow ramp on the model), no higher than the -43 dBm burst level, typical | at most -43 | -44.089 | 1.089 dBm | dBm | tt | -44.089 | -44.089 | met on the schematic |
| own row: the model with the correlator (model bench): 1000 signatures (lead-in 1010 and the sync word) at -43 dBm with the bit run's noise, each into three correlators on oscillator models 10% slow, nominal and 10% fast; the signatures detected on the worst clock, all 1000 (stretch) | at least 1000 | 1000 | 0 signatures (0% of 1000) | signatures | tt | 1000 | 1000 | met on the schematic (stretch) |
| own row: the model with the correlator: rises of wake_valid other than one detection a signature, over the 1000 signatures at -43 dBm on all three clocks | at most 0 | 0 | 0 rises | rises | tt | 0 | 0 | met on the schematic |
| own row: the model with the correlator: false alarms (rises of wake_valid, the worst of the three clocks) on 80000 chip positions of random 100 kb/s OOK at -40 dBm with noise, 80 bursts of 1000 chips (0.0022 h of a channel at 10% occupancy); the design's rate, 2^-27 a position, expects 6.0e-4 in the record and any count over 0 with probability 6.0e-4, so the bound is 0 | at most 0 | 0 | 0 alarms | alarms | tt | 0 | 0 | met on the schematic |
| own row: the model with the correlator: false alarms (the worst of the three clocks) on 40960 chip positions of 50 kb/s Manchester payloads at -40 dBm with noise, 160 packets of 128 random bits (0.0011 h at 10% occupancy); the design's rate is 0 without chip errors (the word holds runs of three chips), so the bound is 0 | at most 0 | 0 | 0 alarms | alarms | tt | 0 | 0 | met on the schematic |
| own row: the false-alarm rate's known answer: a second correlator holding the product word's last 8 chips on the random OOK record (nominal clock); its count against 2^-9 a chip position times the share of places where the correlator holds a reference at the word's start (the runs before it within 3 chips: (7/8)^3), within 4 sigma of a Poisson count (about 105 expected) | at least -4, at most 4 | 0.423 | 3.577 sigma (89.42% of 4) | sigma | tt | 0.423 | 0.423 | met on the schematic |
| own row: lofter_osc trimmed by the tester (code nearest 800 kHz at 1.8 V, 27 C), its frequency at the corner's own supply and temperature against 800 kHz (the correlator's timing budget, +-10%) | at least -10, at most 10 | -1.618 | 8.382 % | % | tt | -1.618 | -0.953 | met on the schematic |
| own row: as osc_trim_freq, each of 40 fixed-seed mismatch samples at 1.62 V, slow, hot and cold (each sample trimmed at 1.8 V, 27 C, then used at the corner) | at least -10, at most 10 | -5.117 | 4.883 % | % | ss_hot sample 27 | -5.117 | 1.585 | met on the schematic |
| own row: lofter_osc's first rising clk_osc edge after osc_en rises (the signature's lead-in covers the start) | at most 2 | 0.3631 | 1.637 us (81.84% of 2) | us | ss_cold | 0.0886 | 0.3631 | met on the schematic |
| own row: lofter_osc's mean supply current while running at its trimmed code, its output stage included | at most 3 | 2.0101 | 0.9899 uA (33% of 3) | uA | ff_hot | 1.1894 | 2.0101 | met on the schematic |
| own row: lofter_osc stops only at the end of a high phase or in a low phase: no short clk_osc pulse, no rising edge while osc_en is low, clk_osc low once stopped (osc_en falls late in a low phase, then again after a restart) | at most 0 | 0 | 0 flag | flag | tt | 0 | 0 | met on the schematic |
| own row: the production test's gate-referred lower limit (9.54 mV of atest ramp) over each part's own ratio of gate- to detector-referred threshold, 40 mismatch samples at 1.62 V, slow, hot and cold: no part under the spread row's 5.25 mV passes | at least 5.25 | 5.8669 | 0.6169 mV (11.75% of 5.25) | mV | ss_hot sample 11 | 5.8669 | 6.1259 | met on the schematic |
| own row: the production test's gate-referred upper limit (25.45 mV of atest ramp) over each part's own ratio, 40 mismatch samples at 1.62 V, slow, hot and cold: no part over the spread row's 19 mV passes | at most 19 | 16.342 | 2.658 mV (13.99% of 19) | mV | ss_cold sample 23 | 15.651 | 16.342 | met on the schematic |
| own row: wake threshold over 100 fixed-seed mismatch samples at 1.62 V, slow, hot and cold: its mean less and plus three sigma inside the spread row's 5.25 to 19 mV (the low-voltage yield; bench threshold, the same figure as quiet's without the tester's procedure: its first 40 samples are the same parts as the locked 40-sample rows') | at least 5.25, at most 19 | 5.9764 | 0.7264 mV (13.84% of 5.25) | mV | ss_cold, 3sigma of 100 samples | 5.9764 | 15.051 | met on the schematic |
| own row: wake threshold, detector-referred, slow DC ramp, each of 100 fixed-seed mismatch samples at 1.62 V, slow, hot and cold, inside the spread row's 5.25 to 19 mV (bench threshold; its first 40 samples are the locked 40-sample row's parts) | at least 5.25, at most 19 | 7.3905 | 2.141 mV (40.77% of 5.25) | mV | ss_cold sample 87 | 7.3905 | 14.543 | met on the schematic |

Yield rows (mean and sigma over the samples, distance to each limit in sigma):

- mux_read_mismatch at tt: mean 0.2121, sigma 0.02942 over 5 samples; 26.78 sigma below 1
- no_false_wake at ss_cold: all 40 samples at 0 (no spread)
- no_false_wake at ss_hot: all 40 samples at 0 (no spread)
- osc_trim_freq_mismatch at ss_cold: mean -1.647, sigma 1.712 over 40 samples; 4.878 sigma above -10; 6.802 sigma below 10
- osc_trim_freq_mismatch at ss_hot: mean -1.562, sigma 1.801 over 40 samples; 4.686 sigma above -10; 6.421 sigma below 10
- prod_limit_high at ss_cold: mean 15.98, sigma 0.1403 over 40 samples; 21.53 sigma below 19
- prod_limit_high at ss_hot: mean 15.81, sigma 0.09504 over 40 samples; 33.61 sigma below 19
- prod_limit_low at ss_cold: mean 5.99, sigma 0.05258 over 40 samples; 14.07 sigma above 5.25
- prod_limit_low at ss_hot: mean 5.925, sigma 0.03563 over 40 samples; 18.94 sigma above 5.25
- supply_step_wake_mismatch at ss_cold: all 40 samples at 0 (no spread)
- supply_step_wake_mismatch at ss_hot: all 40 samples at 0 (no spread)
- threshold_100 at ss_cold: mean 10.48, sigma 1.503 over 100 samples; 3.483 sigma above 5.25; 5.667 sigma below 19
- threshold_100 at ss_hot: mean 10.66, sigma 1.463 over 100 samples; 3.701 sigma above 5.25; 5.7 sigma below 19
- threshold_3sigma at ss_cold: mean 10.48, sigma 1.503 over 100 samples; 3.483 sigma above 5.25; 5.667 sigma below 19
- threshold_3sigma at ss_hot: mean 10.66, sigma 1.463 over 100 samples; 3.701 sigma above 5.25; 5.7 sigma below 19
- threshold_spread at ss_cold: mean 10.12, sigma 1.429 over 40 samples; 3.409 sigma above 5.25; 6.215 sigma below 19
- threshold_spread at ss_hot: mean 10.31, sigma 1.376 over 40 samples; 3.677 sigma above 5.25; 6.317 sigma below 19

Printed beside the rows by the same run (lofter_front extracted): detector swing det_out - rep_out in the
burst 12.58 mV at -43 dBm, tt; at -40 dBm 23.69 (tt), 22.63 (ss_cold), 20.20 (ss_hot) and 22.78 mV (ff_hot)
(these five runs with device bypass: design notes, front end, item 17); 2.60 mV at -50 dBm, tt. At ss_hot the
-40 dBm swing is 1.34 times the threshold's 3-sigma-high end there (15.05 mV over 100 samples). Bench sens at tt: swing 12.41 mV over a measured trip of 10.26 mV (1.2102) and
the **wake threshold -43.88 dBm** of input power, 0.88 dB below the -43 dBm row. Wake threshold at tt
10.047 mV detector-referred (16.11 mV at the detector gate, ratio 1.603). Supply step excursion 2.00 to
2.33 mV over the corners; idle supply current 127.16 uA at tt; bias start 7.70 to 9.35 us and bias_ok 13.0
to 18.6 us after a 10 us ramp's start. The listed case: wake 1.91 us into the burst with bb out on atest.

Model bench at tt (labelled **model** where the figure is the model's): block parameters from its own runs
(lofter_front extracted, the rest schematic) G 23.61, X0 -9.657 mV, detector ln I0 form with n 1.388, baseband
A 76.99 and pole 188.0 kHz, comparator trips +19.64 / -19.98 mV at out - ref, input noise 150 nV/sqrt(Hz)
(from .noise of the baseband referred to its input, white over 1 kHz to 10 MHz). **Model** static wake
threshold -44.09 dBm; on one 0.5 dB/us ramp the **model** -43.67 dBm against the transistors' -43.39 dBm,
threshold_error_db 0.28 (limit 2); **model** bit errors 0 in 1000 bits at -43 dBm with that noise, 252 wake
edges for the pattern's 252 rising edges. Test logic: logic bench 0 failures, reset test 0 unknown outputs;
stock flow 0 route violations, worst setup slack 3.32 ns and hold 0.12 ns over the slow and fast corners with
a 5% derate. Planted faults caught: startup_kick_off (bias_startup), det_bias_half (threshold_typical),
counter_saturates_at_4094 (logic_bench) and, in lofter-front, the layout fault that wires one half of M4 to
M3's gate net (lvs).

### Listed cases and crossings (signoff/lofter-cases.toml): verdict SIGNOFF PASS

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| own row (design review R3, listed case): 1011 burst at -43 dBm recovered with the test mux reading bb out onto atest and its 10 pF tester load, typical | at most 0 | 0 | 0 bits | bits | tt prf_dbm=-43 | 0 | 0 | met on the schematic |
| own row (design review R3, listed case): the test counter returns the -43 dBm burst's rising-edge count with the test mux reading bb out onto atest, typical | at most 0 | 0 | 0 edges | edges | tt prf_dbm=-43 | 0 | 0 | met on the schematic |
| own row: rising edges of wake_valid through the listed case's burst, with the correlator's mode on (1011 is not the signature), typical | at most 0 | 0 | 0 edges | edges | tt prf_dbm=-43 | 0 | 0 | met on the schematic |
| own row (design review B2): largest move of det_out - rep_out on a 50 mV supply step, at most three quarters of the least threshold that the spread row allows (5.25 mV), at the two crossings where it once missed | at most 3.9 | 2.898 | 1.002 mV (25.69% of 3.9) | mV | x_ss_hot_highv | 1.6835 | 2.898 | met on the schematic |
| own row (design review B2): wake transitions on a 50 mV supply step up and down after start-up, input terminated, 40 mismatch samples at the crossing slow, cold, 1.62 V, resistors and capacitors low | at most 0 | 0 | 0 edges | edges | x_ss_cold_rclow sample 1 | 0 | 0 | met on the schematic |

### lofter_front alone, drawn (signoff/lofter-front.toml): verdict SIGNOFF PASS (drc, lvs, pex, spec, faults)

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| own row: detector swing det_out - rep_out of the extracted lofter_front at -40 dBm through the board's L-match, biased by the lofter_bias schematic that the bench includes, at least 1.3 times the 10.4 mV trip | at least 13.5 | 22.408 | 8.908 mV (65.99% of 13.5) | mV | ff_hot prf_dbm=-40 | 22.408 | 23.508 | met |
| own row: detector swing of the extracted lofter_front at -40 dBm over the wake trip (10.7 mV at ss_hot), 4 fixed-seed mismatch samples at ss_hot (40 in a recorded run outside CI), at least 1.26 (1 dB) | at least 1.26 | 1.8276 | 0.5676 ratio (45.05% of 1.26) | ratio | ss_hot prf_dbm=-40 sample 2 | 1.8276 | 2.025 | met |

front_swing_mismatch over 40 samples at ss_hot, a recorded run outside CI (`signoff sim
signoff/lofter-front.toml front_swing --corner ss_hot --samples 40 --at prf_dbm=-40`, commit b281819, whose
deck bounded the step at 1 ns): 1.687 to 2.155 (mean 1.894, sigma 0.104; the least 4.1 sigma above 1.26).

### Operating-point audit (signoff/lofter-op.toml, schematic): verdict SIGNOFF PASS

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| own row: least saturation margin Vds - Vdsat (PMOS: Vsd - \|Vdsat\|) of the common-gate stage (M1, M2, MPL, each finger), the detector pair and its sinks, the servo amplifier of the stage's level (its pair, tail and output device) and the baseband tail, 40 mismatch samples at 1.62 V, slow, hot and cold | at least 50 | 87.25 | 37.25 mV (74.5% of 50) | mV | ss_cold sample 40 | 87.25 | 121.31 | met on the schematic |
| own row: least saturation margin Vds - Vdsat (PMOS: Vsd - \|Vdsat\|) of the same devices, nominal, every corner | at least 50 | 93.67 | 43.67 mV (87.34% of 50) | mV | ss_cold | 93.67 | 118.32 | met on the schematic |

Yield rows: sat_margin_mismatch at ss_cold: mean 93.36, sigma 2.271 over 40 samples; 19.09 sigma above 50; sat_margin_mismatch at ss_hot: mean 116, sigma 2.416 over 40 samples; 27.33 sigma above 50.

Layout of lofter_front (414.8 x 108.1 um, `make layout-png`, from the GDS that `make layout` draws):

![lofter_front layout](docs/lofter_front_layout.png)

Still open, each in `signoff/pending` with its reason and best figure: the own row sensitivity_margin (1.21
against 1.5 at tt, after three recorded attempts), the stretch row at -50 dBm (missed and out of reach in the
specification's mode, gates nothing). Every part of the specification is built. The design review's findings and their status: `docs/review.md`. The datasheet: `docs/datasheet.md`.

## Tools

The project needs `signoff`, the project's sign-off command, installed on this machine kind with ngspice 45
(with d_cosim and Icarus), Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. **Only a `SIGNOFF PASS`
verdict is signed off.** `SIGNOFF OPEN` means that every failure is on the pending list (`signoff/pending`),
not that the design is done.

## Use

```
make demo     # the typical burst (1011, 100 kb/s, -43 dBm, 1.8 V, 27 C) on the whole receiver with its test
              # logic: prints the recovered bits and the count read back over the test port
make test     # what CI runs (.ci/run): build the logic and the layout, run the measurement tests and signoff
              # run on every configuration in signoff/ side by side, print each row's margin and signoff/pending
```

Parts on their own: `make model` (the model bench at tt), `make logic` (the logic bench and reset test),
`make flow` (the stock OpenROAD flow), `make datasheet` (the datasheet's curves and electrical table from a
whole run's folder, build/signoff/lofter by default; it installs matplotlib in a virtual environment of its
own).

Both build what they need first (`make rtl`, `make layout`). `make layout` draws lofter_front into
build/layout/ (Magic, batch); `make layout-png` redraws docs/lofter_front_layout.png from it. A whole
`make test` takes about 33 minutes of wall time on 8 cores (design notes, speed).

While designing, one bench at one corner: `signoff sim signoff/lofter.toml BENCH --corner tt`
(`--samples 0` skips the mismatch samples; `--at prf_dbm=-40` sets the input level of the burst;
`--schematic` runs lofter_front on its schematic in place of its extracted layout). Crossings, outside CI:
`signoff sim crossings/lofter-crossings.toml BENCH --corner x_ss_cold_rclow`. Recorded runs, outside CI:
`make signature` runs the correlator's whole signature on the receiver with lofter_osc and the logic, carrier
included, at tt and ss_cold (records/lofter-records.toml; over an hour and a half a run), recorded in the
design notes.

## Documents

- `docs/datasheet.md`: the IP's datasheet (pins, operating conditions, electrical table over the corners, test
  mode and production threshold test, the board's L-match, curves, what is not verified).
- `docs/design-notes.md`: every design failure met (cause and fix), the recorded attempts at unmet limits,
  and the benches' run times.
- `docs/review.md`: the design reviews' findings (R1 to R10, S1, L1 to L10 and the lesser notes), each with
  the run that answers it and its status.
- `signoff/pending`: every row not met yet, with its figure and reason, and every part not built yet.
- `cells/lofter_front.md`: the common-gate stage's bandwidth by zero-value time constants.
- `crossings/lofter-crossings.toml`: the crossing corners, run outside CI (results in the design notes).
