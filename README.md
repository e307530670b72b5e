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

All figures below are from the **schematic** (no block is drawn yet), from the run `make test` (that is,
`signoff run signoff/lofter.toml`, whole) on this commit; the verdict of that run is in the last line of its
output. Rows of the Lofter specification are named as in the locked limits file; own rows are marked.

RESULTS_TABLE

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
