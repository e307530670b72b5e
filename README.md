# Lofter

Lofter is a 433.92 MHz on-off-keyed wake-up receiver IP for a SKY130 (sky130A, 1.8 V devices) sensor chip. It
recovers 100 kb/s bursts from a 50 ohm antenna port through an off-core L-match, raises a wake line, and has a
test mode that a production tester reads over a serial port: a transmission-gate test mux onto an analog test
pad and a gated 12-bit counter of wake edges. It runs from 1.62 to 1.98 V over -20 to 85 C.

Its input is a cascoded common-gate stage whose resistive 1/gm is matched to the antenna; a constant-gm
beta-multiplier bias with start-up holds that 1/gm across corners. A weak-inversion source-follower square-law
detector with a matched replica, a baseband differential pair, a hysteresis comparator and the test mux
follow. Every block is a hand-written transistor-level SPICE subcircuit on the kit's devices; the test logic
is synthesisable SystemVerilog, simulated inside ngspice through d_cosim (Icarus).

## Block diagram

```
 50 ohm port ── series C ──┬── rf_in ─────────────────────────────── lofter_front ─────────────────────────┐
 (board)                  shunt L (Q 30)   M1 common gate ─ M2 cascode ─ R_L ─ cg_out                    │
                           │               cg_out ─C_c─ M3 follower (weak inv.) ─ det_out ──┐            │
                          gnd              vdd    ─C_c─ M4 replica, no RF        ─ rep_out ─┤            │
                                                                                            │            │
 lofter_bias: constant-gm core + start-up ─ ib_cg ib_det ib_bb ib_cmp ib_mux, vg_det, bias_ok│            │
                                                                                            ▼            │
                          lofter_bb: NMOS pair, PMOS mirror load ── out, ref ──► lofter_cmp (hysteresis, │
                                                                                 enable = bias_ok) ─► wake
 lofter_mux: det_out, rep_out, bb out through powered-on followers ─┐
             vgd (force) through a T-switch ────────────────────────┴─► atest pad
 lofter_test (SystemVerilog): tclk tcs_n tsi ─► tso; mux_en, mux_sel[1:0]; 12-bit gated wake-edge counter
```

Cells: `cells/lofter_bias.spice`, `cells/lofter_front.spice`, `cells/lofter_bb.spice`,
`cells/lofter_cmp.spice`, `cells/lofter_mux.spice`; `cells/lofter_rx.spice` wires them. Logic: `rtl/`.
Benches: `benches/` (plain ngspice decks, each with a post script that turns its raw vectors into figures).

## Results

All figures below are from the **schematic** (no block is drawn yet), from one run of `make test` (that is,
`signoff run signoff/lofter.toml`, whole) by `.ci/run` on a clean clone of commit 49f0760, on 2026-12-25;
the commits after it changed documents and a no-colon line of the pending list only. The table is that run's
`build/signoff/lofter/spec/table.md`, copied, with "on the schematic" left out of the status column. Rows
read as the locked limits describe them; rows of the project's own are marked "own row".

| row | limit | figure (worst) | unit | where | range over the run | status |
|---|---|---|---|---|---|---|
| 1011 burst at -43 dBm recovered, typical | at most 0 | 0 | bits | tt prf_dbm=-43 | 0 | met |
| test counter returns the burst's rising-edge count, typical | at most 0 | 0 | edges | tt prf_dbm=-43 | 0 | met |
| 1011 burst at -40 dBm recovered, every corner | at most 0 | 0 | bits | tt prf_dbm=-40 | 0 | met |
| 1011 burst at -50 dBm recovered, typical (stretch) | at most 0 | 3 | bits | tt prf_dbm=-50 | 3 | missed (stretch) |
| wake transitions within 50 us of start-up, input terminated | at most 0 | 0 | edges | ss_cold sample 1 | 0 | met |
| wake threshold, detector-referred, typical (the value the spread is referred to) | at least 9.5, at most 10.5 | 10.154 | mV | tt | 10.154 | met |
| wake threshold, detector-referred, slow DC ramp, 40 mismatch samples | at least 5.25, at most 19 | 7.3651 | mV | ss_hot sample 33 | 7.3651 to 15.439 | met |
| input S11 at 433.92 MHz | at most -10 | -22.55 | dB | ss_cold | -37.95 to -22.55 | met |
| supply current, idle, from a transient | at most 130 | 121.65 | uA | tt | 121.65 | met |
| bias start: from the start of a 10 us supply ramp until the bias core current stays within 5% of its settled value | at most 20 | 8.957 | us | ss_cold | 6.7799 to 8.957 | met |
| bias core loop gain, largest over frequency | at most -3 | -10.748 | dB | ss_cold | -11.27 to -10.748 | met |
| model wake threshold against the transistors', input dBm, typical | at most 2 | not measured | dB |  |  | not measured |
| model: 1000 bits at -43 dBm with noise from .noise (stretch) | at most 0 | not measured | bits |  |  | not measured (stretch) |
| test logic self-checking bench, failures | at most 0 | not measured | checks |  |  | not measured |
| test logic reset test in Icarus, unknown outputs | at most 0 | not measured | outputs |  |  | not measured |
| test logic routed on sky130_fd_sc_hd, router violations | at most 0 | not measured | violations |  |  | not measured |
| test logic worst setup slack, slow and fast corners, 5% derate | at least 0 | not measured | ns |  |  | not measured |
| test logic worst hold slack, slow and fast corners, 5% derate | at least 0 | not measured | ns |  |  | not measured |
| own row: wake transitions on a 50 mV supply step up and down after start-up, input terminated | at most 0 | 0 | edges | tt | 0 | met |
| own row: start-up branch current once the bias is up, as a share of the core current | at most 1 | 0.40352 | % | ff_hot | 2.017e-08 to 0.40352 | met |
| own row: common-gate stage f_-3dB from .ac against its zero-value time-constant estimate | at most 25 | 16.098 | % | ss_hot | 6.5323 to 16.098 | met |
| own row: the bias core's settled current lies within 0.5 to 2 times its 3.5 uA design value (a core that never started cannot pass the start-up row on leakage) | at least 1.75, at most 7 | 2.5235 | uA | ss_cold | 2.5235 to 4.6655 | met |
| own row: baseband pair gain, detector output to comparator input (architecture budget) | at least 34 | 36.252 | dB | ff_hot | 36.252 to 38.399 | met |
| own row: baseband output pole (architecture budget) | at least 150, at most 250 | 157.53 | kHz | ss_hot | 157.53 to 235.27 | met |
| own row: comparator hysteresis referred to the detector output (architecture budget) | at least 0.3, at most 1 | 0.49343 | mV | ss_cold | 0.49343 to 0.61186 | met |
| own row: wake edges while the comparator's enable (bias_ok) is low | at most 0 | 0 | edges | tt | 0 | met |
| own row: test-mux read accuracy, det_out - rep_out read as the difference of two channels on atest | at most 1 | 0.30791 | mV | ss_cold | 0.2302 to 0.30791 | met |
| own row: force channel, vgd against the forced atest at DC | at most 0.5 | 0.086752 | mV | ss_hot | 0.035898 to 0.086752 | met |
| own row: largest move of det_out or rep_out when the test mux switches | at most 0.1 | 0.047967 | mV | ff_hot | 0.027138 to 0.047967 | met |
| own row: test-mux read accuracy of det_out - rep_out over 5 fixed-seed mismatch samples | at most 1 | 10.284 | mV | tt sample 4 | 1.6453 to 10.284 | missed |
| own row: test logic through its d_cosim bridge, outputs between the rails after reset (smoke test) | at most 0 | 0 | outputs | tt | 0 | met |
| own row: test logic through its d_cosim bridge, mux_en and mux_sel follow the written frame (smoke test, 1 = yes) | at least 1 | 1 | flag | tt | 1 | met |

Printed beside the rows by the same run (schematic, tt): detector swing at -43 dBm, 16.68 mV (5.11 mV at
-50 dBm) against the 10.15 mV threshold; threshold referred to the detector gate, 15.76 mV; idle supply
current, 121.65 uA. The one own row missed, mux_read_mismatch, the missed stretch row (burst at -50 dBm)
and the rows not measured stand in `signoff/pending`; the verdict of the run is **SIGNOFF OPEN** (not signed off).

Not built yet, and so not in the table: the drawn and extracted lofter_front, the real-number model and its
two rows, the test logic's self-checking bench, reset test and flow, the planted faults, the datasheet, and
the crossing runs of the front end and the whole receiver. They stand in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the project's sign-off command, installed on this machine kind with ngspice 45
(with d_cosim and Icarus), Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. **Only a `SIGNOFF PASS`
verdict is signed off.** `SIGNOFF OPEN` means that every failure is on the pending list (`signoff/pending`),
not that the design is done.

## Use

```
make demo     # the typical burst (1011, 100 kb/s, -43 dBm, 1.8 V, 27 C) on the whole receiver with its test
              # logic: prints the recovered bits and the count read back over the test port
make test     # what CI runs (.ci/run): build the logic, run the measurement tests, signoff run on every
              # configuration in signoff/, print signoff/pending
```

While designing, one bench at one corner: `signoff sim signoff/lofter.toml BENCH --corner tt`
(`--samples 0` skips the mismatch samples; `--at prf_dbm=-40` sets the input level of the burst).

## Documents

- `docs/design-notes.md`: every design failure met (cause and fix), the recorded attempts at unmet limits,
  and the benches' run times.
- `docs/review.md`: the design review's findings R1 to R10, each with the run that answers it and its status.
- `doc/design_review.rst`: the cases of the second review of the plan that held, and what answers them.
- `signoff/pending`: every row not met yet, with its figure and reason, and every part not built yet.
