# Lofter

Lofter is a 433.92 MHz on-off-keyed wake-up receiver IP for a SKY130 (sky130A, 1.8 V devices) sensor chip. It
recovers 100 kb/s bursts from a 50 ohm antenna port through an off-core L-match, raises a wake line, and has a
test mode that a production tester reads over a serial port: a transmission-gate test mux onto an analog test
pad and a gated 12-bit counter of wake edges. It runs from 1.62 to 1.98 V over -20 to 85 C.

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
 lofter_test (SystemVerilog): tclk tcs_n tsi ─► tso; mux_en, mux_sel[1:0]; 12-bit gated wake-edge counter
```

A servo holds the common-gate stage's output cg_out a fixed drop V_D below vdd (0.44 to 0.75 V over the
corners), so that its devices keep their headroom over mismatch at 1.62 V and cg_out follows a supply step at
every frequency; M4's C_c therefore hangs from vdd, and a step reaches both detector gates alike. bias_ok also
waits for the supply to reach about 1.47 V.

Cells: `cells/lofter_bias.spice`, `cells/lofter_front.spice`, `cells/lofter_bb.spice`,
`cells/lofter_cmp.spice`, `cells/lofter_mux.spice`; `cells/lofter_rx.spice` wires them. Logic: `rtl/`.
Benches: `benches/` (plain ngspice decks, each with a post script that turns its raw vectors into figures).

## Results

Figures from one run of `make test` by `.ci/run` on a clean clone of commit 845340e, on 2026-12-26. It runs
three configurations side by side: `signoff run signoff/lofter.toml` (the receiver, with **lofter_front
extracted** from its drawn layout, capacitance only, and every other block on its **schematic**; the model
bench's rows are the **model**'s, the logic rows **logic simulation** in Icarus and the flow rows the kit's
**stock OpenROAD flow**), `signoff run signoff/lofter-cases.toml` (the design review's listed case on the same
receiver) and `signoff run signoff/lofter-front.toml` (lofter_front alone, drawn: drc, lvs, pex and its own
row on the extracted netlist). Each table is that run's `build/signoff/NAME/spec/table.md` with the margin
column that `scripts/margins.py` adds (distance from the worst figure to the nearer limit, positive when
met), as `make test` prints it. Rows read as the locked limits describe them; rows of the project's own are
marked "own row". signoff's status reads "on the schematic" wherever any block of a run is on its schematic;
in these runs lofter_front is its extracted netlist (the run's notes list the blocks "simulated from the SPICE
netlist, with no layout extracted": lofter_bias, lofter_bb, lofter_cmp, lofter_mux and the kit buffers). The
whole `.ci/run` took 19.9 min of wall time on 8 cores (1,194 s). The datasheet's electrical table
(`docs/datasheet.md`, section 4) gives each row's min, typ and max over the corners from the same run. The
commits after 845340e change documents (this README, the datasheet, the review table, the design notes), drop
the pending list's row for the CI time, which that run met, and remove one comment line of a bench include.

### Receiver (signoff/lofter.toml): verdict SIGNOFF OPEN (not signed off)

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| 1011 burst at -43 dBm recovered, typical | at most 0 | 0 | 0 bits | bits | tt prf_dbm=-43 | 0 | 0 | met on the schematic |
| test counter returns the burst's rising-edge count, typical | at most 0 | 0 | 0 edges | edges | tt prf_dbm=-43 | 0 | 0 | met on the schematic |
| 1011 burst at -40 dBm recovered, every corner | at most 0 | 0 | 0 bits | bits | tt prf_dbm=-40 | 0 | 0 | met on the schematic |
| 1011 burst at -50 dBm recovered, typical (stretch) | at most 0 | 3 | -3 bits | bits | tt prf_dbm=-50 | 3 | 3 | missed on the schematic (stretch) |
| wake transitions within 50 us of start-up, input terminated | at most 0 | 0 | 0 edges | edges | ss_cold sample 1 | 0 | 0 | met on the schematic |
| wake threshold, detector-referred, typical (the value the spread is referred to) | at least 9.5, at most 10.5 | 9.9985 | 0.4985 mV (5.247% of 9.5) | mV | tt | 9.9985 | 9.9985 | met on the schematic |
| wake threshold, detector-referred, slow DC ramp, 40 mismatch samples | at least 5.25, at most 19 | 6.4496 | 1.2 mV (22.85% of 5.25) | mV | ss_cold sample 1 | 6.4496 | 14.215 | met on the schematic |
| input S11 at 433.92 MHz | at most -10 | -20.95 | 10.95 dB | dB | ss_cold | -34.6 | -20.95 | met on the schematic |
| supply current, idle, from a transient | at most 130 | 124.5 | 5.5 uA (4.231% of 130) | uA | tt | 124.5 | 124.5 | met on the schematic |
| bias start: from the start of a 10 us supply ramp until the bias core current stays within 5% of its settled value | at most 20 | 8.9429 | 11.06 us (55.29% of 20) | us | ss_cold | 6.7681 | 8.9429 | met on the schematic |
| bias core loop gain, largest over frequency | at most -3 | -10.748 | 7.748 dB | dB | ss_cold | -11.27 | -10.748 | met on the schematic |
| model wake threshold against the transistors', input dBm, typical | at most 2 | 0.30522 | 1.695 dB | dB | tt | 0.30522 | 0.30522 | met on the schematic |
| model: 1000 bits at -43 dBm with noise from .noise (stretch) | at most 0 | 0 | 0 bits | bits | tt | 0 | 0 | met on the schematic (stretch) |
| test logic self-checking bench, failures | at most 0 | 0 | 0 checks | checks | tt | 0 | 0 | met |
| test logic reset test in Icarus, unknown outputs | at most 0 | 0 | 0 outputs | outputs | tt | 0 | 0 | met |
| test logic routed on sky130_fd_sc_hd, router violations | at most 0 | 0 | 0 violations | violations | tt | 0 | 0 | met |
| test logic worst setup slack, slow and fast corners, 5% derate | at least 0 | 3.3197 | 3.32 ns | ns | tt | 3.3197 | 3.3197 | met |
| test logic worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1234 | 0.1234 ns | ns | tt | 0.1234 | 0.1234 | met |
| own row: detector swing at -43 dBm over the trip that the signal meets on a slow carrier ramp (1.26 is 1 dB of margin), typical | at least 1.26 | 1.2734 | 0.0134 ratio (1.063% of 1.26) | ratio | tt | 1.2734 | 1.2734 | met on the schematic |
| own row: the test counter returns the -40 dBm burst's rising-edge count at every corner (burst_corners samples wake at one instant a bit; an extra wake edge would pass it unseen) | at most 0 | 0 | 0 edges | edges | tt prf_dbm=-40 | 0 | 0 | met on the schematic |
| own row: wake transitions on a 50 mV supply step up and down after start-up, input terminated | at most 0 | 0 | 0 edges | edges | tt | 0 | 0 | met on the schematic |
| own row: wake threshold over the 40 mismatch samples at 1.62 V, slow, hot and cold: its mean less and plus three sigma inside the spread row's 5.25 to 19 mV (the low-voltage yield) | at least 5.25, at most 19 | 5.0099 | -0.2401 mV (-4.573% of 5.25) | mV | ss_cold, 3sigma of 40 samples | 5.0099 | 15.609 | missed on the schematic |
| own row: wake transitions on a 50 mV supply step up and down after start-up, input terminated, 40 mismatch samples at 1.62 V, slow, hot and cold (where the threshold is least) | at most 0 | 0 | 0 edges | edges | ss_cold sample 1 | 0 | 0 | met on the schematic |
| own row: largest move of det_out - rep_out on a 50 mV supply step, at most three quarters of the least threshold that the spread row allows (5.25 mV) | at most 3.9 | 3.3028 | 0.5972 mV (15.31% of 3.9) | mV | tt | 1.8616 | 3.3028 | met on the schematic |
| own row: start-up branch current once the bias is up, as a share of the core current | at most 1 | 0.19997 | 0.8 % (80% of 1) | % | ff_hot | 1.5789e-08 | 0.19997 | met on the schematic |
| own row: supply level at which bias_ok rises on a 200 us supply ramp: below the 1.62 V operating range with room for mismatch (sigma about 20 mV), and no lower than 1.40 V, so that the bias core, its sourced currents and the comparator run when wake is enabled (row ramp_wake: no wake from there up) | at least 1.4, at most 1.6 | 1.4641 | 0.0641 V (4.579% of 1.4) | V | ff_hot | 1.4641 | 1.4955 | met on the schematic |
| own row: wake transitions on a 200 us supply ramp up, a hold, and a ramp down below the operating range, input terminated | at most 0 | 0 | 0 edges | edges | tt | 0 | 0 | met on the schematic |
| own row: common-gate stage f_-3dB from .ac against its zero-value time-constant estimate | at most 25 | 16.766 | 8.234 % (32.94% of 25) | % | ss_cold | 16.303 | 16.766 | met on the schematic |
| own row: the bias core's settled current lies within 0.5 to 2 times its 3.5 uA design value (a core that never started cannot pass the start-up row on leakage) | at least 1.75, at most 7 | 2.5235 | 0.7735 uA (44.2% of 1.75) | uA | ss_cold | 2.5235 | 4.6655 | met on the schematic |
| own row: baseband pair gain, detector output to comparator input (architecture budget) | at least 34 | 36.86 | 2.86 dB | dB | ss_cold | 36.86 | 38.026 | met on the schematic |
| own row: baseband output pole (architecture budget) | at least 150, at most 250 | 162.68 | 12.68 kHz (8.453% of 150) | kHz | ss_hot | 162.68 | 201.26 | met on the schematic |
| own row: comparator hysteresis referred to the detector output (architecture budget) | at least 0.3, at most 1 | 0.45104 | 0.151 mV (50.35% of 0.3) | mV | ss_cold | 0.45104 | 0.64101 | met on the schematic |
| own row: wake edges while the comparator's enable (bias_ok) is low | at most 0 | 0 | 0 edges | edges | tt | 0 | 0 | met on the schematic |
| own row: test-mux read accuracy, det_out - rep_out read as the difference of two channels on atest | at most 1 | 0.26439 | 0.7356 mV (73.56% of 1) | mV | ss_cold | 0.19611 | 0.26439 | met on the schematic |
| own row: force channel, vgd against the forced atest at DC | at most 0.5 | 0.11842 | 0.3816 mV (76.32% of 0.5) | mV | ff_hot | 0.018314 | 0.11842 | met on the schematic |
| own row: largest move of det_out or rep_out when the test mux switches | at most 0.1 | 0.02723 | 0.07277 mV (72.77% of 0.1) | mV | ff_hot | 0.020356 | 0.02723 | met on the schematic |
| own row: test-mux read accuracy of det_out - rep_out over 5 fixed-seed mismatch samples | at most 1 | 0.25822 | 0.7418 mV (74.18% of 1) | mV | tt sample 3 | 0.14088 | 0.25822 | met on the schematic |
| own row: the production tester's start point for the threshold ramp, vgd read through atest (force channel, its PMU compensating its own calibrated load), against the true idle vgd; at most 0.1 X, X taken at its 10 mV design value | at most 1 | 0.2872 | 0.7128 mV (71.28% of 1) | mV | ss_cold | 0.164 | 0.2872 | met on the schematic |
| own row: test logic through its d_cosim bridge, outputs between the rails after reset (smoke test) | at most 0 | 0 | 0 outputs | outputs | tt | 0 | 0 | met on the schematic |
| own row: test logic through its d_cosim bridge, mux_en and mux_sel follow the written frame (smoke test, 1 = yes) | at least 1 | 1 | 0 flag (0% of 1) | flag | tt | 1 | 1 | met on the schematic |
| own row: the model's static wake threshold from the block figures that the model bench measures (slow ramp on the model), no higher than the -43 dBm burst level, typical | at most -43 | -44.396 | 1.396 dBm | dBm | tt | -44.396 | -44.396 | met on the schematic |

Printed beside the rows by the same run (lofter_front extracted): detector swing det_out - rep_out in the
burst 13.36 mV at -43 dBm, tt (1.40 X); at -40 dBm 25.02 (tt), 23.79 (ss_cold), 19.38 (ss_hot) and 23.50 mV
(ff_hot); 2.75 mV at -50 dBm, tt. Bench sens at tt: swing 13.16 mV over a measured trip of 10.34 mV (1.2734)
and the **wake threshold -44.19 dBm** of input power, 1.19 dB below the -43 dBm row. Wake threshold at tt
9.999 mV detector-referred (15.56 mV at the detector gate); over the 40 mismatch samples: ss_cold mean
10.31 mV, sigma 1.77 mV, 2.86 sigma above the 5.25 mV floor and 4.92 below 19 mV; ss_hot mean 10.40 mV,
sigma 1.68 mV, 3.06 and 5.11 sigma. Supply step excursion 1.86 to 3.30 mV; bias_ok rises at 1.464 to
1.496 V on a 200 us ramp; idle supply current 124.50 uA at tt. Common-gate stage f_-3dB 191.8 MHz at tt
(161.2 to 214.1 MHz over the corners).

Model bench at tt (labelled **model** where the figure is the model's): block parameters from its own runs
(lofter_front extracted, the rest schematic) G 24.45, X0 -9.569 mV, detector ln I0 form with n 1.394 (0.13 mV
rms over three levels, against 0.44 mV for the square law), baseband A 75.97 and pole 184.0 kHz, comparator
trips +19.71 / -20.08 mV at out - ref, input noise 284 nV/sqrt(Hz) (an estimate: .noise folded into a white
equivalent over 1 kHz to 10 MHz). **Model** static wake threshold -44.40 dBm; on one 0.5 dB/us ramp the
**model** -43.96 dBm against the transistors' -43.65 dBm, threshold_error_db 0.31 (limit 2); **model** bit
errors 0 in 1000 bits at -43 dBm with that noise. Test logic: **model**-driven logic bench 0 failures in 2,365
checks, reset test 0 unknown outputs in 888 looks; stock flow 457 cells, 0 route violations, worst setup
slack 3.32 ns and hold 0.12 ns over the slow and fast corners with a 5% derate. Planted faults caught:
startup_kick_off (bias_startup), det_bias_half (model_wake_level: -42.29 dBm), counter_saturates_at_4094
(logic_bench) and, in lofter-front, the layout fault that wires one half of M4 to M3's gate net (lvs).

### Listed cases (signoff/lofter-cases.toml): verdict SIGNOFF PASS

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| own row (design review R3, listed case): 1011 burst at -43 dBm recovered with the test mux reading bb out onto atest and its 10 pF tester load, typical | at most 0 | 0 | 0 bits | bits | tt prf_dbm=-43 | 0 | 0 | met on the schematic |
| own row (design review R3, listed case): the test counter returns the -43 dBm burst's rising-edge count with the test mux reading bb out onto atest, typical | at most 0 | 0 | 0 edges | edges | tt prf_dbm=-43 | 0 | 0 | met on the schematic |

### lofter_front alone, drawn (signoff/lofter-front.toml): verdict SIGNOFF PASS (drc, lvs, pex, spec, faults)

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| own row: detector swing det_out - rep_out of the extracted lofter_front at -40 dBm through the board's L-match, biased by the lofter_bias schematic that the bench includes, at least 1.3 times the 10.4 mV trip | at least 13.5 | 23.239 | 9.739 mV (72.14% of 13.5) | mV | ff_hot prf_dbm=-40 | 23.239 | 25.124 | met |

Layout of lofter_front (271.9 x 105.4 um, `make layout-png`, from the GDS that `make layout` draws):

![lofter_front layout](docs/lofter_front_layout.png)

Still open, each in `signoff/pending` with its reason and best figure: the own row threshold_3sigma (5.01 mV
against 5.25 at ss_cold, after three recorded attempts); the stretch row at -50 dBm (missed, gates nothing);
the supply-step excursion at two crossings (outside CI). Every part of the specification is built. The
design review's findings and their status: `docs/review.md`. The datasheet: `docs/datasheet.md`.

## Tools

The project needs `signoff`, the project's sign-off command, installed on this machine kind with ngspice 45
(with d_cosim and Icarus), Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. **Only a `SIGNOFF PASS`
verdict is signed off.** `SIGNOFF OPEN` means that every failure is on the pending list (`signoff/pending`),
not that the design is done.

## Use

```
make demo     # the typical burst (1011, 100 kb/s, -43 dBm, 1.8 V, 27 C) on the whole receiver with its test
              # logic: prints the recovered bits and the count read back over the test port
make test     # what CI runs (.ci/run): build the logic and the layout, run the measurement tests, signoff run
              # on every configuration in signoff/, print each row's margin and signoff/pending
```

Parts on their own: `make model` (the model bench at tt), `make logic` (the logic bench and reset test),
`make flow` (the stock OpenROAD flow), `make datasheet` (the datasheet's curves and electrical table from a
whole run's folder, build/signoff/lofter by default; it installs matplotlib in a virtual environment of its
own).

Both build what they need first (`make rtl`, `make layout`). `make layout` draws lofter_front into
build/layout/ (Magic, batch); `make layout-png` redraws docs/lofter_front_layout.png from it. A whole
`make test` takes about 20 minutes of wall time on 8 cores (design notes, speed).

While designing, one bench at one corner: `signoff sim signoff/lofter.toml BENCH --corner tt`
(`--samples 0` skips the mismatch samples; `--at prf_dbm=-40` sets the input level of the burst;
`--schematic` runs lofter_front on its schematic in place of its extracted layout). Crossings, outside CI:
`signoff sim crossings/lofter-crossings.toml BENCH --corner x_ss_cold_rclow`.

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
