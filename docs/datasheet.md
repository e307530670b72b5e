# Lofter datasheet

433.92 MHz on-off-keyed wake-up receiver IP for SKY130 (sky130A, 1.8 V devices), with a serial test port.

**Status: not signed off.** Only a `SIGNOFF PASS` verdict is signed off. In the last whole run (the whole CI
run of commit 24946ff, 2026-12-26, `make test` by `.ci/run` on a clean clone) the receiver's configuration
ended `SIGNOFF OPEN` (every failure on the pending list), and the listed cases', lofter_front's own and the
operating-point audit's configurations ended `SIGNOFF PASS`. Rows that are missed or open
are listed under "What is not verified" below, with their best figures.

Every measured figure here names its view (model, schematic or extracted) and the run that made it. The electrical
table is generated from a whole run's result tables. Figures in the text are the ones that the table does
not hold (figures that benches print beside their rows, block figures, single-bench runs), each with its run.

## 1. What it is

Lofter recovers 100 kb/s OOK bursts on a 433.92 MHz carrier from a 50 ohm antenna port and raises a wake line.
It is built for a sensor chip that sleeps while Lofter listens, on at most 130 uA at typical.

- Input: a cascoded common-gate stage whose resistive input 1/(gm + gmb), about 490 ohm at typical (schematic;
  Lofter architecture, measured against the plan), is matched to 50 ohm by an off-core L-match (section 8). There is
  no Miller capacitance at the input, and a constant-gm (beta-multiplier) bias with start-up holds that 1/gm over
  process, supply and temperature.
- Load of the input stage: R_L with a PMOS current source whose gate a servo drives, so that the stage's output
  sits a fixed drop below vdd (0.44 to 0.75 V over the corners) whatever the devices' mismatch, and follows a
  supply step at every frequency (loop gain 38 to 44 dB, phase margin 74 to 80 degrees; rows servo_loop_gain,
  servo_phase_margin).
- Detector: a source follower in weak inversion (nfet W 20 L 0.5) with a matched replica that sets the reference.
  With no carrier det_out sits a designed X (10 mV by design) below rep_out, an offset held flat over temperature;
  the carrier lifts det_out by its square-law term, and wake rises when det_out - rep_out crosses zero. X, referred
  to the detector's differential output, is the wake threshold; it is untrimmed.
- Baseband: an NMOS differential pair with a PMOS mirror load and one output pole (rows bb_gain, bb_pole).
- Comparator: continuous-time with hysteresis (row cmp_hysteresis, referred to the detector), enabled by
  bias_ok.
- Test mode: a transmission-gate test mux onto an analog test pad (three read channels through one shared
  follower, one force channel), and a gated 12-bit counter of wake edges, both driven by a serial test port
  in synthesisable SystemVerilog.

```
 50 ohm port -- series C --+-- rf_in --> lofter_front: common gate M1 + cascode M2 + R_L || PMOS source (servo)
 (board)          shunt L (Q 30)                      detector M3 / replica M4 --> det_out, rep_out
                           |                          --> lofter_bb --> lofter_cmp (en = bias_ok) --> wake
                          gnd         lofter_bias: constant-gm core + start-up, sourced currents, vg_det, bias_ok
                                      lofter_mux: det_out, rep_out, bb out (read) / vgd (force) <--> atest
                                      lofter_test: rst_n tclk tcs_n tsi --> tso, mux_en, mux_sel[1:0], counter
```

Circuits: hand-written transistor-level SPICE on the kit's devices (lofter_bias, lofter_front, lofter_bb,
lofter_cmp, lofter_mux, wired by lofter_rx). lofter_front is also drawn (Magic Tcl from the kit's device
generators, 414.8 x 108.1 um) and the receiver is judged on its extracted netlist. Test logic: lofter_test
(SystemVerilog). Behavioural model: real-number SystemVerilog (section 10).

## 2. Pins and levels

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | one supply for the analog blocks and the test logic |
| vss | ground | 0 V | |
| rf_in | RF input | DC 0 V | source of the common-gate M1; its DC return (the stage's 90 uA at typical) is the match's shunt coil to ground, so the coil must be DC-coupled to vss; about 490 ohm resistive at the carrier (typical, schematic) |
| wake | digital output | 0 / vdd | high while the detected carrier is above the threshold; held low while bias_ok is low; benches load it with 10 pF in parallel with 1 Mohm |
| bias_ok | digital output | 0 / vdd | high once the bias core is up, an RC and Schmitt delay has passed and vdd is above the supply detector's trip (section 3). The delay runs only when the bias core starts from off: after a dip below the trip that leaves the core running, bias_ok rises again at the trip with no delay. Early in a slow supply ramp, far below the operating range, it can also pulse high before the supply detector holds it low. Read by the test logic, which returns it in every frame |
| atest | analog I/O | 0 to vdd | test mux common node: released (every switch off) while mux_en is low; a read channel drives it through a PMOS follower (1.1 to 1.7 V); the force channel connects it to vgd, which idles at vg_det (1.375 to 1.475 V over the corners, lofter_bias's schematic figures); benches load it with the tester's 10 pF in parallel with 10 Mohm |
| rst_n | digital input | 0 / vdd | asynchronous reset of the test logic, low active; clears every flop, so every output is 0 during and after reset; hold it low through the supply ramp, release it with tclk and tcs_n still |
| tclk | digital input | 0 / vdd | test clock, at most 10 MHz, low and stopped outside test |
| tcs_n | digital input | 0 / vdd | frame select, low active; moves only while tclk is low, a quarter tclk period or more from its edges |
| tsi | digital input | 0 / vdd | serial data in, sampled on the rising tclk, MSB first |
| tso | digital output | 0 / vdd | serial data out, changes on the falling tclk; 0 between frames and in reset; drives the chip's output pad driver (benches: 50 fF of route and a kit buffer) |
| wake_valid | digital output | 0 / vdd | the preamble correlator's wake line (section 6): rises once on Lofter's signature while pre_en is 1, holds until wake_clr; 0 after rst_n and while wake_clr is high (benches: 50 fF of route into a kit buffer) |
| wake_clr | digital input | 0 / vdd | the host's clear of wake_valid, a level, asynchronous (no clock needed); hold it low to let wake_valid rise |

mux_en and mux_sel[1:0] run from lofter_test to lofter_mux inside the IP, and osc_en, trim[3:0] and clk_osc
between lofter_test and lofter_osc.

## 3. Operating conditions

| Parameter | Min | Typ | Max | Unit | Notes |
|---|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V | |
| Temperature | -20 | 27 | 85 | C | |
| Carrier | | 433.92 | | MHz | OOK, 20 ns envelope edges in the benches |
| Data rate | | 100 | | kb/s | 10 us bits; benches send 1011 after silence |
| Input power, available at the 50 ohm port | -40 | | | dBm | every corner; -43 dBm at typical (1.8 V, 27 C) |
| Source | | 50 | | ohm | through the L-match of section 8 |
| Supply ramp at power-up | | | | | verified at 10 us (start-up and false-wake rows) and 200 us (bias_ok level rows); other ramps not run |
| Test clock tclk | | | 10 | MHz | stopped outside test |

Corners of every row (the specification's locked limits; Lofter architecture, corners): tt (typical process, 1.8
V, 27 C), ss_cold (slow, 1.62 V, -20 C, resistors and capacitors high), ss_hot (slow, 1.62 V, 85 C, high), ff_hot
(fast, 1.98 V, 85 C, low). Mismatch: 40 fixed-seed samples at ss_cold and ss_hot where the threshold and false
wakes are judged, 5 at tt for the test mux. The crossings (slow and cold with passives low; fast and hot at 1.62
V; fast and cold at 1.98 V; slow and hot at 1.98 V) were run once, outside CI (section 12).

Power-up: bias_ok rises once the core is up and its delay has passed (on a 10 us ramp: 15.7 us from the ramp's
start at tt, 13.0 to 18.6 us over the corners, bench startup in the whole CI run of 24946ff, lofter_front
extracted) and vdd is above the supply detector's trip, which lies at 1.465 to 1.502 V over the corners on a
200 us ramp (row supply_ok_level, same run), with 66 to 68 mV of hysteresis (single-bench runs of bench ramp,
Lofter design notes, bias, item 15). wake stays low until bias_ok rises. A brown-out (the supply below the trip
and back, with the bias core still running) lies outside the operating range and fails: wake can pulse once
with no carrier as the supply returns, at typical and at the slow corners. A burst is best sent after bias_ok
is high; the benches send their first frame at 20 us, 1.4 us after bias_ok at its latest corner.

## 4. Electrical characteristics

How to read the table: min and max are taken over every corner and mismatch sample at which the row is judged
(its condition column), typ is the value at tt, 1.8 V, 27 C, and the status is signoff's for the row. The
view column says what was simulated: "extracted core" is the receiver with lofter_front on its extracted
netlist (capacitance only) and every other block on its schematic, with the schematic's estimated wire
loads; "model" is the real-number model; "logic simulation" is Icarus; "stock flow" is the kit's OpenROAD
flow. signoff's own status words read "on the schematic" for every row of the receiver's configuration,
because some of its blocks have no layout; the table leaves those words out and says it in the view column.

<!-- electrical table: generated by scripts/datasheet_table.py; do not edit -->

Generated by scripts/datasheet_table.py (`make datasheet`) from the whole CI run of commit 24946ff on 2026-12-26. Min and max are taken over every corner and mismatch sample of the row, typ at tt (1.8 V, 27 C); a row's status is signoff's. Only a `SIGNOFF PASS` verdict is signed off.

**Receiver, `signoff run signoff/lofter.toml`**

| Row | Condition | Min | Typ | Max | Unit | Limit | View | Status |
|---|---|---|---|---|---|---|---|---|
| `burst_typical`: 1011 burst at -43 dBm recovered, typical | prf_dbm=-43; tt | 0 | 0 | 0 | bits | at most 0 | extracted core | met |
| `test_count`: test counter returns the burst's rising-edge count, typical | prf_dbm=-43; tt | 0 | 0 | 0 | edges | at most 0 | extracted core | met |
| `burst_corners`: 1011 burst at -40 dBm recovered, every corner | prf_dbm=-40; tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | bits | at most 0 | extracted core | met |
| `burst_stretch`: 1011 burst at -50 dBm recovered, typical (stretch) | prf_dbm=-50; tt | 3 | 3 | 3 | bits | at most 0 | extracted core | missed (stretch) |
| `no_false_wake`: wake transitions within 50 us of start-up, input terminated | ss_cold, ss_hot: 40 samples each | 0 | - | 0 | edges | at most 0 | extracted core | met |
| `threshold_typical`: wake threshold, detector-referred, typical (the value the spread is referred to) | tt | 10.047 | 10.047 | 10.047 | mV | at least 9.5, at most 10.5 | extracted core | met |
| `threshold_spread`: wake threshold, detector-referred, slow DC ramp, 40 mismatch samples | ss_cold, ss_hot: 40 samples each | 7.6767 | - | 14.54 | mV | at least 5.25, at most 19 | extracted core | met |
| `s11`: input S11 at 433.92 MHz | tt, ss_cold, ss_hot, ff_hot | -37.32 | -37.32 | -22.39 | dB | at most -10 | extracted core | met |
| `supply_current`: supply current, idle, from a transient | tt | 127.16 | 127.16 | 127.16 | uA | at most 130 | extracted core | met |
| `bias_startup`: bias start: from the start of a 10 us supply ramp until the bias core current stays within 5% of its settled value | tt, ss_cold, ss_hot, ff_hot | 7.7024 | 8.5035 | 9.3537 | us | at most 20 | extracted core | met |
| `bias_loop`: bias core loop gain, largest over frequency | tt, ss_cold, ss_hot, ff_hot | -10.942 | -10.822 | -10.655 | dB | at most -3 | extracted core | met |
| `model_threshold`: model wake threshold against the transistors', input dBm, typical | tt | 0.28128 | 0.28128 | 0.28128 | dB | at most 2 | model against extracted core | met |
| `model_ber`: model: 1000 bits at -43 dBm with noise from .noise (stretch) | tt | 0 | 0 | 0 | bits | at most 0 | model | met (stretch) |
| `logic_bench`: test logic self-checking bench, failures | tt | 0 | 0 | 0 | checks | at most 0 | logic simulation | met |
| `logic_reset`: test logic reset test in Icarus, unknown outputs | tt | 0 | 0 | 0 | outputs | at most 0 | logic simulation | met |
| `flow_routed`: test logic routed on sky130_fd_sc_hd, router violations | tt | 0 | 0 | 0 | violations | at most 0 | stock flow | met |
| `flow_setup`: test logic worst setup slack, slow and fast corners, 5% derate | tt | 3.6703 | 3.6703 | 3.6703 | ns | at least 0 | stock flow | met |
| `flow_hold`: test logic worst hold slack, slow and fast corners, 5% derate | tt | 0.0895 | 0.0895 | 0.0895 | ns | at least 0 | stock flow | met |
| `sensitivity_margin`: own row: detector swing at -43 dBm over the trip that the signal meets on a slow carrier ramp, on the extracted core (1.5 puts the typical part's threshold about 3 sigma of the threshold's spread below the -43 dBm row), typical | tt | 1.2103 | 1.2103 | 1.2103 | ratio | at least 1.5 | extracted core | missed |
| `chatter_max`: own row: rising wake edges in one crossing of the wake threshold up and back, on a slow force ramp (0.02 mV/us at the detector) with the receiver's noise (.noise, detector-referred) added, most over six crossings: exactly one | nseed=1 or nseed=2 or nseed=3; tt | 1 | 1 | 1 | edges | at most 1 | extracted core | met |
| `chatter_min`: own row: rising wake edges in one crossing of the wake threshold up and back, on a slow force ramp with the receiver's noise added, fewest over six crossings: every crossing wakes | nseed=1 or nseed=2 or nseed=3; tt | 1 | 1 | 1 | edges | at least 1 | extracted core | met |
| `corr_sig_slow`: own row: lofter_osc on transistors clocking the correlator (d_cosim) at the corner's slowest trim code within 800 kHz +-10%, wake with each high run 1.5 us long and each low run 1.5 us short (the short low runs meet each class's lower bound on the slowest clock): wake_valid's rises on the signature (exactly one) | tt, ss_cold, ss_hot, ff_hot | 1 | 1 | 1 | edges | at least 1, at most 1 | schematic | met |
| `corr_bad_slow`: own row: as corr_sig_slow, wake_valid's rises on the signature with one chip of W inverted (after wake_clr) | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | edges | at most 0 | schematic | met |
| `corr_cases_slow`: own row: as corr_sig_slow, failed checks of its cases: the oscillator stopped in each case's last 4 us (every case starts from a stopped oscillator), trim[3:0] equal to the code written, wake_valid held after the stop until the host's wake_clr and cleared by it | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | checks | at most 0 | schematic | met |
| `corr_unknowns_slow`: own row: as corr_sig_slow, outputs (osc_en, wake_valid, trim) between the rails for 20 ns or more, at the pin or the bridge, in the run's part at the slowest code | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | outputs | at most 0 | schematic | met |
| `corr_sig_fast`: own row: lofter_osc on transistors clocking the correlator (d_cosim) at the corner's fastest trim code within 800 kHz +-10% (written in the same run after the slowest code's cases), wake with each high run 1.5 us short and each low run 1.5 us long (the long low runs meet each class's upper bound on the fastest clock, a two-chip interval 18.92 of 19 clocks at 880 kHz): wake_valid's rises on the signature (exactly one) | tt, ss_cold, ss_hot, ff_hot | 1 | 1 | 1 | edges | at least 1, at most 1 | schematic | met |
| `corr_1011_fast`: own row: as corr_sig_fast, wake_valid's rises on a 1011 burst at 100 kb/s (after wake_clr) | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | edges | at most 0 | schematic | met |
| `corr_cases_fast`: own row: as corr_sig_fast, failed checks of its cases: the oscillator stopped in each case's last 4 us, trim[3:0] equal to the fastest code (its frame between the cases took effect), wake_valid held after the stop until the host's wake_clr and cleared by it | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | checks | at most 0 | schematic | met |
| `corr_unknowns_fast`: own row: as corr_sig_fast, outputs (osc_en, wake_valid, trim) between the rails for 20 ns or more, at the pin or the bridge, in the run's part at the fastest code | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | outputs | at most 0 | schematic | met |
| `corr_events`: own row: lofter_osc on transistors clocking the correlator (d_cosim) at the fastest trim code within 800 kHz +-10%, wake with each interval 1.5 us off: failed checks of the event cases (pre_en written low, bias_ok falling and rst_n mid-signature, wake_clr held through a match, a wake edge at the predicted timeout, a clean signature after them, the oscillator stopped at the end of each case) | tt | 0 | 0 | 0 | checks | at most 0 | extracted core | met |
| `corr_events_unknowns`: own row: as corr_events, outputs (osc_en, wake_valid, trim) between the rails for 20 ns or more, at the pin or the bridge | tt | 0 | 0 | 0 | outputs | at most 0 | extracted core | met |
| `test_count_corners`: own row: the test counter returns the -40 dBm burst's rising-edge count at every corner (burst_corners samples wake at one instant a bit; an extra wake edge would pass it unseen) | prf_dbm=-40; tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | edges | at most 0 | extracted core | met |
| `wake_interval_error`: own row: each interval between consecutive wake edges against the envelope's (a chip multiple), the largest difference, -40 dBm burst, every corner: within the correlator's timing budget of 1.5 us (design notes, the signature's timing budget) | prf_dbm=-40; tt, ss_cold, ss_hot, ff_hot | 0.031 | 0.151 | 0.169 | us | at most 1.5 | extracted core | met |
| `wake_interval_error_typical`: own row: as wake_interval_error, -43 dBm burst at typical (the rising edge lags most near the threshold) | prf_dbm=-43; tt | 1.018 | 1.018 | 1.018 | us | at most 1.5 | extracted core | met |
| `supply_current_mode_on`: own row: idle supply current of the receiver and its oscillator with the correlator's mode on (pre_en written 1) and nothing received, from a transient: the supply_current row's limit | tt | 127.16 | 127.16 | 127.16 | uA | at most 130 | extracted core | met |
| `mode_1011_no_valid`: own row: rising edges of wake_valid through the -40 dBm 1011 burst with the correlator's mode on (1011 is not the signature), every corner | prf_dbm=-40; tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | edges | at most 0 | extracted core | met |
| `mode_1011_no_valid_typical`: own row: as mode_1011_no_valid, the -43 dBm burst at typical | prf_dbm=-43; tt | 0 | 0 | 0 | edges | at most 0 | extracted core | met |
| `mode_osc_started`: own row: the burst's first wake edge started lofter_osc (osc_en rose: the correlator's mode was on through the burst rows), -40 dBm, every corner | prf_dbm=-40; tt, ss_cold, ss_hot, ff_hot | 1 | 1 | 1 | flag | at least 1 | extracted core | met |
| `supply_step_wake`: own row: wake transitions on a 50 mV supply step up and down after start-up, input terminated | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | edges | at most 0 | extracted core | met |
| `supply_step_wake_mismatch`: own row: wake transitions on a 50 mV supply step up and down after start-up, input terminated, 40 mismatch samples at 1.62 V, slow, hot and cold (where the threshold is least) | ss_cold, ss_hot: 40 samples each | 0 | - | 0 | edges | at most 0 | extracted core | met |
| `supply_step_excursion`: own row: largest move of det_out - rep_out on a 50 mV supply step, at most three quarters of the least threshold that the spread row allows (5.25 mV) | tt, ss_cold, ss_hot, ff_hot | 2.0012 | 2.0605 | 2.3335 | mV | at most 3.9 | extracted core | met |
| `startup_branch`: own row: start-up branch current once the bias is up, as a share of the core current | tt, ss_cold, ss_hot, ff_hot | 4.066e-07 | 0.00027322 | 0.13371 | % | at most 1 | extracted core | met |
| `supply_ok_level`: own row: supply level at which bias_ok rises on a 200 us supply ramp: below the 1.62 V operating range with room for mismatch (sigma about 20 mV), and no lower than 1.40 V, so that the bias core, its sourced currents and the comparator run when wake is enabled (row ramp_wake: no wake from there up) | tt, ss_cold, ss_hot, ff_hot | 1.4652 | 1.4652 | 1.502 | V | at least 1.4, at most 1.6 | extracted core | met |
| `ramp_wake`: own row: wake transitions on a 200 us supply ramp up, a hold, and a ramp down below the operating range, input terminated | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | edges | at most 0 | extracted core | met |
| `cg_bandwidth_estimate`: own row: common-gate stage f_-3dB from .ac against its zero-value time-constant estimate | tt, ss_cold, ss_hot, ff_hot | 8.7859 | 11.936 | 13.608 | % | at most 25 | extracted core | met |
| `bias_settled_current`: own row: the bias core's settled current lies within 0.5 to 2 times its 3.5 uA design value (a core that never started cannot pass the start-up row on leakage) | tt, ss_cold, ss_hot, ff_hot | 2.5614 | 3.4266 | 4.7091 | uA | at least 1.75, at most 7 | extracted core | met |
| `servo_phase_margin`: own row: phase margin of the servo that holds the common-gate stage's output level (lofter_front, schematic: Middlebrook injection where its amplifier drives MPL's gate) | tt, ss_cold, ss_hot, ff_hot | 74.235 | 77.094 | 79.988 | deg | at least 45 | extracted core | met |
| `servo_loop_gain`: own row: the servo's loop gain at low frequency (100 Hz), so that M1's and MPL's current errors reach cg_out divided by at least 30 | tt, ss_cold, ss_hot, ff_hot | 38.316 | 43.611 | 43.774 | dB | at least 30 | extracted core | met |
| `bb_gain`: own row: baseband pair gain, detector output to comparator input (architecture budget) | tt, ss_cold, ss_hot, ff_hot | 37.037 | 37.727 | 38.224 | dB | at least 34 | extracted core | met |
| `bb_pole`: own row: baseband output pole (architecture budget) | tt, ss_cold, ss_hot, ff_hot | 163.1 | 188.02 | 206.4 | kHz | at least 150, at most 250 | extracted core | met |
| `cmp_hysteresis`: own row: comparator hysteresis referred to the detector output (architecture budget) | tt, ss_cold, ss_hot, ff_hot | 0.4427 | 0.52188 | 0.63001 | mV | at least 0.3, at most 1 | extracted core | met |
| `cmp_enable_hold`: own row: wake edges while the comparator's enable (bias_ok) is low | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | edges | at most 0 | extracted core | met |
| `mux_read`: own row: test-mux read accuracy, det_out - rep_out read as the difference of two channels on atest | tt, ss_cold, ss_hot, ff_hot | 0.1955 | 0.2235 | 0.27678 | mV | at most 1 | extracted core | met |
| `mux_force`: own row: force channel, vgd against the forced atest at DC | tt, ss_cold, ss_hot, ff_hot | 0.027393 | 0.040714 | 0.11398 | mV | at most 0.5 | extracted core | met |
| `mux_kick`: own row: largest move of det_out or rep_out when the test mux switches | tt, ss_cold, ss_hot, ff_hot | 0.02041 | 0.026481 | 0.036315 | mV | at most 0.1 | extracted core | met |
| `mux_read_mismatch`: own row: test-mux read accuracy of det_out - rep_out over 5 fixed-seed mismatch samples | tt: 5 samples | 0.15979 | - | 0.22878 | mV | at most 1 | extracted core | met |
| `tester_start_error`: own row: the production tester's start point for the threshold ramp, vgd read through atest (force channel, its PMU compensating its own calibrated load), against the true idle vgd; at most 0.1 X, X taken at its 10 mV design value | tt, ss_cold, ss_hot, ff_hot | 0.5669 | 0.7092 | 0.879 | mV | at most 1 | extracted core | met |
| `logic_smoke_unknowns`: own row: test logic through its d_cosim bridge, outputs between the rails after reset (smoke test) | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | outputs | at most 0 | extracted core | met |
| `logic_smoke_mux_control`: own row: test logic through its d_cosim bridge, mux_en and mux_sel follow the written frame (smoke test, 1 = yes) | tt, ss_cold, ss_hot, ff_hot | 1 | 1 | 1 | flag | at least 1 | extracted core | met |
| `corr_bench`: own row: preamble correlator (lofter_corr) self-checking Icarus bench, failed checks: the signature raises wake_valid once, with one chip of W inverted, as 1011 bursts and as 50 kb/s Manchester never, on random 100 kb/s OOK within its bound, and the event cases (pre_en, bias_ok, wake_clr, a wake edge at the timeout, rst_n, osc_on), at 720 and 880 kHz with every wake interval 1.5 us long or short | tt | 0 | 0 | 0 | checks | at most 0 | logic simulation | met |
| `corr_reset`: own row: preamble correlator Icarus bench, outputs (osc_en, wake_valid) seen unknown from the first reset on | tt | 0 | 0 | 0 | outputs | at most 0 | logic simulation | met |
| `model_wake_level`: own row: the model's static wake threshold from the block figures that the model bench measures (slow ramp on the model), no higher than the -43 dBm burst level, typical | tt | -44.089 | -44.089 | -44.089 | dBm | at most -43 | model | met |
| `model_sig_detect_all`: own row: the model with the correlator (model bench): 1000 signatures (lead-in 1010 and the sync word) at -43 dBm with the bit run's noise, each into three correlators on oscillator models 10% slow, nominal and 10% fast; the signatures detected on the worst clock, all 1000 (stretch) | tt | 1000 | 1000 | 1000 | signatures | at least 1000 | model | met (stretch) |
| `model_sig_extra`: own row: the model with the correlator: rises of wake_valid other than one detection a signature, over the 1000 signatures at -43 dBm on all three clocks | tt | 0 | 0 | 0 | rises | at most 0 | model | met |
| `model_false_alarms_ook`: own row: the model with the correlator: false alarms (rises of wake_valid, the worst of the three clocks) on 80000 chip positions of random 100 kb/s OOK at -40 dBm with noise, 80 bursts of 1000 chips (0.0022 h of a channel at 10% occupancy); the design's rate, 2^-27 a position, expects 6.0e-4 in the record and any count over 0 with probability 6.0e-4, so the bound is 0 | tt | 0 | 0 | 0 | alarms | at most 0 | model | met |
| `model_false_alarms_manchester`: own row: the model with the correlator: false alarms (the worst of the three clocks) on 40960 chip positions of 50 kb/s Manchester payloads at -40 dBm with noise, 160 packets of 128 random bits (0.0011 h at 10% occupancy); the design's rate is 0 without chip errors (the word holds runs of three chips), so the bound is 0 | tt | 0 | 0 | 0 | alarms | at most 0 | model | met |
| `model_rate_check`: own row: the false-alarm rate's known answer: a second correlator holding the product word's last 8 chips on the random OOK record (nominal clock); its count against 2^-9 a chip position times the share of places where the correlator holds a reference at the word's start (the runs before it within 3 chips: (7/8)^3), within 4 sigma of a Poisson count (about 105 expected) | tt | 0.423 | 0.423 | 0.423 | sigma | at least -4, at most 4 | model | met |
| `osc_trim_freq`: own row: lofter_osc trimmed by the tester (code nearest 800 kHz at 1.8 V, 27 C), its frequency at the corner's own supply and temperature against 800 kHz (the correlator's timing budget, +-10%) | tt, ss_cold, ss_hot, ff_hot | -1.618 | -1.618 | -0.953 | % | at least -10, at most 10 | schematic | met |
| `osc_trim_freq_mismatch`: own row: as osc_trim_freq, each of 40 fixed-seed mismatch samples at 1.62 V, slow, hot and cold (each sample trimmed at 1.8 V, 27 C, then used at the corner) | ss_cold, ss_hot: 40 samples each | -5.117 | - | 1.585 | % | at least -10, at most 10 | schematic | met |
| `osc_first_edge`: own row: lofter_osc's first rising clk_osc edge after osc_en rises (the signature's lead-in covers the start) | tt, ss_cold, ss_hot, ff_hot | 0.0886 | 0.186 | 0.3631 | us | at most 2 | schematic | met |
| `osc_run_current`: own row: lofter_osc's mean supply current while running at its trimmed code, its output stage included | tt, ss_cold, ss_hot, ff_hot | 1.1894 | 1.4248 | 2.0101 | uA | at most 3 | schematic | met |
| `osc_stop_runt`: own row: lofter_osc stops only at the end of a high phase or in a low phase: no short clk_osc pulse, no rising edge while osc_en is low, clk_osc low once stopped (osc_en falls late in a low phase, then again after a restart) | tt, ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | flag | at most 0 | schematic | met |
| `prod_limit_low`: own row: the production test's gate-referred lower limit (9.54 mV of atest ramp) over each part's own ratio of gate- to detector-referred threshold, 40 mismatch samples at 1.62 V, slow, hot and cold: no part under the spread row's 5.25 mV passes | ss_cold, ss_hot: 40 samples each | 5.8669 | - | 6.1259 | mV | at least 5.25 | extracted core | met |
| `prod_limit_high`: own row: the production test's gate-referred upper limit (25.45 mV of atest ramp) over each part's own ratio, 40 mismatch samples at 1.62 V, slow, hot and cold: no part over the spread row's 19 mV passes | ss_cold, ss_hot: 40 samples each | 15.651 | - | 16.342 | mV | at most 19 | extracted core | met |
| `threshold_3sigma`: own row: wake threshold over 100 fixed-seed mismatch samples at 1.62 V, slow, hot and cold: its mean less and plus three sigma inside the spread row's 5.25 to 19 mV (the low-voltage yield; bench threshold, the same figure as quiet's without the tester's procedure: its first 40 samples are the same parts as the locked 40-sample rows') | ss_cold, ss_hot: 3sigma of 100 samples each | 5.9764 | - | 15.051 | mV | at least 5.25, at most 19 | extracted core | met |
| `threshold_100`: own row: wake threshold, detector-referred, slow DC ramp, each of 100 fixed-seed mismatch samples at 1.62 V, slow, hot and cold, inside the spread row's 5.25 to 19 mV (bench threshold; its first 40 samples are the locked 40-sample row's parts) | ss_cold, ss_hot: 100 samples each | 7.3905 | - | 14.543 | mV | at least 5.25, at most 19 | extracted core | met |

- extracted core: lofter_front on its extracted netlist (capacitance only), lofter_bias, lofter_bb, lofter_cmp, lofter_mux and the kit buffers on their schematics, the test logic in Icarus through d_cosim where the bench holds it.
- logic simulation: the test logic's self-checking bench, reset test and the correlator's bench in Icarus.
- model: the real-number model (model/lofter_rx_model.sv) with parameters from block runs at tt.
- model against extracted core: the model's wake threshold against the receiver's on the same carrier ramp.
- schematic: lofter_osc on its schematic alone (bench osc), or with the test logic in Icarus through d_cosim (bench corr).
- stock flow: the test logic through the kit's stock OpenROAD flow on sky130_fd_sc_hd.

**lofter_front alone, `signoff run signoff/lofter-front.toml`**

| Row | Condition | Min | Typ | Max | Unit | Limit | View | Status |
|---|---|---|---|---|---|---|---|---|
| `front_swing_40dbm`: own row: detector swing det_out - rep_out of the extracted lofter_front at -40 dBm through the board's L-match, biased by the lofter_bias schematic that the bench includes, at least 1.3 times the 10.4 mV trip | prf_dbm=-40; tt, ss_cold, ff_hot | 22.408 | 23.508 | 23.508 | mV | at least 13.5 | extracted core | met |
| `front_swing_mismatch`: own row: detector swing of the extracted lofter_front at -40 dBm over the wake trip (10.7 mV at ss_hot), 4 fixed-seed mismatch samples at ss_hot (40 in a recorded run outside CI), at least 1.26 (1 dB) | prf_dbm=-40; ss_hot: 4 samples | 1.8276 | - | 2.025 | ratio | at least 1.26 | extracted core | met |

- extracted core: lofter_front on its extracted netlist (capacitance only), biased by the lofter_bias schematic that its bench includes.

**Listed cases, `signoff run signoff/lofter-cases.toml`**

| Row | Condition | Min | Typ | Max | Unit | Limit | View | Status |
|---|---|---|---|---|---|---|---|---|
| `burst_bb_out_selected`: own row (design review R3, listed case): 1011 burst at -43 dBm recovered with the test mux reading bb out onto atest and its 10 pF tester load, typical | prf_dbm=-43; tt | 0 | 0 | 0 | bits | at most 0 | extracted core | met |
| `burst_bb_out_selected_count`: own row (design review R3, listed case): the test counter returns the -43 dBm burst's rising-edge count with the test mux reading bb out onto atest, typical | prf_dbm=-43; tt | 0 | 0 | 0 | edges | at most 0 | extracted core | met |
| `burst_bb_out_selected_no_valid`: own row: rising edges of wake_valid through the listed case's burst, with the correlator's mode on (1011 is not the signature), typical | prf_dbm=-43; tt | 0 | 0 | 0 | edges | at most 0 | extracted core | met |
| `supply_step_excursion_crossings`: own row (design review B2): largest move of det_out - rep_out on a 50 mV supply step, at most three quarters of the least threshold that the spread row allows (5.25 mV), at the two crossings where it once missed | x_ss_cold_rclow, x_ss_hot_highv | 1.6835 | - | 2.898 | mV | at most 3.9 | extracted core | met |
| `supply_step_wake_mismatch_rclow`: own row (design review B2): wake transitions on a 50 mV supply step up and down after start-up, input terminated, 40 mismatch samples at the crossing slow, cold, 1.62 V, resistors and capacitors low | x_ss_cold_rclow: 40 samples | 0 | - | 0 | edges | at most 0 | extracted core | met |

- extracted core: the receiver as in signoff/lofter.toml, lofter_front extracted, the other blocks on their schematics, the test logic in Icarus through d_cosim.

<!-- end of electrical table -->

Figures printed beside the rows, not held in the table (whole CI run of commit 24946ff, extracted core):

| Figure | Value | Bench |
|---|---|---|
| Wake threshold in input power, slow carrier ramp (0.15 dB/us), tt | -43.88 dBm | sens |
| Detector swing det_out - rep_out at -43 dBm, tt | 12.58 mV (12.41 mV in bench sens, over a 10.26 mV trip) | burst, sens |
| Detector swing at -40 dBm: tt, ss_cold, ss_hot, ff_hot | 23.69, 22.64, 20.19, 22.78 mV | burst |
| Detector swing at -50 dBm, tt | 2.60 mV | burst |
| Wake threshold at tt, gate-referred (the production test's figure) | 16.11 mV | quiet |
| Wake threshold over 100 samples: ss_cold mean, sigma | 10.48 mV, 1.50 mV (3.48 sigma above 5.25 mV) | threshold |
| Wake threshold over 100 samples: ss_hot mean, sigma | 10.66 mV, 1.46 mV (3.70 sigma above 5.25 mV) | threshold |
| Least saturation margin over 40 samples at ss_cold and ss_hot | 87.3 mV (baseband tail) | op_audit |
| Servo of cg_out's level: loop gain, unity gain, phase margin | 38.3 to 43.8 dB, 1.2 to 2.8 MHz, 74.2 to 80.0 deg | servo_loop |

Supply current: the idle current row is judged at typical only. At the crossing fast, hot, 1.62 V the receiver
draws 160.85 uA (crossing run outside CI, extracted core; Lofter design notes, front end, item 11): the
constant-gm current rises as 1 / (mu C_ox R^2) with resistors low. The idle current counts the receiver's analog
blocks with the test mux off; the test logic's standard cells (leakage only with tclk stopped) are not counted.
With mux_en high the mux adds about 2 uA by design (its 1 uA reference, 1 uA follower and 25 nA enable branch;
lofter_mux).

## 5. Test mode

The test port takes 16-bit frames, MSB first, while tcs_n is low: tsi is sampled on the rising tclk and tso
changes on the falling tclk.

Frame in:

| Bits | Field | Values |
|---|---|---|
| [15:14] | command | 01 write, 10 read, others do nothing |
| [13:12] | ignored | |
| [11:10] | cnt_src | counter source: 00 and 11 wake's rising edges, 01 clk_osc's rising edges in a 2048-tclk window, 10 wake_valid's rising edges |
| [9] | osc_on | 1 forces the oscillator on (the tester's trim measurement) |
| [8] | pre_en | 1 enables the preamble correlator (wake_valid); 0 after reset |
| [7:4] | trim | oscillator trim code, 0 to 15 |
| [3] | cnt_en | 1 counts (the source that cnt_src selects) |
| [2] | mux_en | 1 powers the test mux and connects atest |
| [1:0] | mux_sel | 0 det_out, 1 rep_out, 2 baseband out, 3 force vgd |

A write takes effect when tcs_n rises after exactly 16 rising tclk edges; a shorter or longer frame writes
nothing. A read writes nothing: it is the frame in which the tester reads tso.

Frame out, captured when tcs_n falls and shifted out in every frame: `{bias_ok, wake, cnt_en, wake_valid,
count[11:0]}`. bias_ok, wake and wake_valid pass two-flop synchronisers in the tclk domain. Bit 15 is on tso from tcs_n's
fall; bit 15-k follows the k-th falling tclk; tso is 0 after the 16th.

Counter: each rising edge of the synchronised wake adds one while cnt_en is high; the count clears at the first
rising tclk that sees cnt_en high after it was low, saturates at 4095 and never wraps, and holds while cnt_en
is low, so it can be read after counting stops. wake must stay high and low for at least one tclk period each
to be counted. tclk must run while a burst is counted (the benches run it at 1 MHz then).

Channels (mux_sel with mux_en = 1):

| Code | Channel | Use | Figures (rows of the table) |
|---|---|---|---|
| 0 | det_out | read, through the shared follower | mux_read, mux_read_mismatch: the difference det_out - rep_out read as two channels |
| 1 | rep_out | read, through the shared follower | as above |
| 2 | baseband out | read (printed only: 14 mV off at ss_cold, schematic; Lofter design notes, baseband, item 13) | not a row |
| 3 | vgd (detector gate node) | force, through a T-switch whose middle is tied to vg_det when off | mux_force; mux_kick for the channels' switching |

Every read passes the same follower at the same current, so its offset cancels in a difference of two
channels; the absolute level of one channel carries the follower's Vsg. After mux_en rises the follower powers
up over 25 to 60 us and each switch turns on over about 11 us (det_out's and rep_out's input switches 25 to
40 us). The mux_read bench reads 140 us after mux_en rises and 70 us after each change of mux_sel; the quiet
bench forces 15 us after its write frame. Counting frames write mux_en = 0 (the production condition): the
mux's 10 pF pad load then stays off the baseband. The design review's listed case counts the -43 dBm burst
with bb out selected on atest (rows burst_bb_out_selected and burst_bb_out_selected_count, signoff/lofter-cases.toml,
in the table): the mux's follower keeps the pad off bb out, and the bits and the count come out as with the mux
off. In the whole CI run of 24946ff (tt, extracted core) wake rose 1.91 us into the burst with bb out
selected (burst_bbsel's wake_delay_us; the mux-off figure was not read in that run); the pad on bb out had
delayed it by about 5 us before the follower. The follower powers up 25 to 60 us after
mux_en rises, so the case writes the mux at 20 us and sends the burst at 100 us.

Frames used by the benches: `0x4008` (count, mux off) and `0x8000` (read) around a burst; `0x4007` (mux on,
force vgd) for the production threshold test.

## 6. Preamble correlator (a mode)

A second wake line, **wake_valid**, that rises only on Lofter's own signature, so that ordinary 433 MHz
traffic (remotes, weather stations, peer nodes' packets) does not wake the host. It is a mode: the test
register's bit pre_en enables it, and pre_en is 0 after rst_n. With pre_en 0 the oscillator never starts and
the correlator stays in reset: the receiver, its wake line and every row of section 4 are as without the mode.

Blocks: lofter_osc (transistors, schematic): a startable RC relaxation oscillator, 800 kHz (8 clocks a chip),
trimmed by a 4-bit code; lofter_corr (synthesisable SystemVerilog, inside the test logic, in the clk_osc
domain): a start latch, a reset synchroniser, a two-flop synchroniser of wake, a counter of clocks between wake
edges that classifies each interval as one, two or three chips, a chip shift register and the match.

```
 wake --+--> start latch (set by wake's rising edge while pre_en and bias_ok) --> osc_en --> lofter_osc
        |                 cleared by the timeout, pre_en low, rst_n                            | clk_osc
        +--> 2-flop sync --> interval counter --> class 1/2/3 chips --> chip register --> match --> wake_valid
                             (held in reset while osc_en is low, released two clk_osc edges later)    ^
                                                                            wake_clr (level) clears --+
```

**Signature.** Chips of 10 us, each one OOK symbol at 100 kb/s (1: carrier on): the lead-in `1010`, then the
sync word `11100011010010110110011011` (26 chips), then the carrier off; 300 us in all. The sync word holds a
run of three ones and a run of three zeros, Manchester code violations that no valid Manchester payload holds.
The first rising edge of the lead-in starts the oscillator; the correlator takes the lead-in's first falling
edge as its reference; the falling edge after the last chip completes the match, and wake_valid rises a few
clock periods later.

**Use.** Write pre_en = 1 and the part's trim code (frame `0x41t0` with the code t in bits [7:4]); the host
then waits on wake_valid. wake_valid is a level: it holds until the host raises **wake_clr** (asynchronous:
wake_valid falls while wake_clr is high, with no clock needed, and a match while wake_clr is high does not set
it); release wake_clr before the next signature. wake keeps working as in section 4 whatever pre_en is.

| Parameter | Min | Typ | Max | Unit | Conditions, view |
|---|---|---|---|---|---|
| Chip | | 10 | | us | one OOK symbol at 100 kb/s |
| Interval classes (clk_osc clocks between wake edges) | | 4-11 / 12-19 / 20-28 | | clocks | one, two, three chips; 3 or fewer restarts, 29 with no edge times out |
| Wake interval error the classes take | | | 1.5 | us | each interval against its chip multiple, at a clock within 10% of 800 kHz |
| Oscillator, trimmed | 720 | 800 | 880 | kHz | rows osc_trim_freq (every corner) and osc_trim_freq_mismatch (40 samples, ss_cold and ss_hot) |
| Oscillator's first edge after osc_en | | | 2 | us | row osc_first_edge |
| Oscillator's current while running | | | 3 | uA | row osc_run_current; off at idle (leakage, nA) |
| Timeout after the last wake edge | 33 | | 40 | us | 29 clocks; the oscillator then stops |
| False alarms, random 100 kb/s OOK at 10% occupancy | | 0.10 | 0.27 | per hour | computed (design notes); the model's records show none |
| False alarms, 50 kb/s Manchester payloads at 10% occupancy | | 0 | | per hour | no run of three chips; at least 5 wrong chips needed |

**Trim procedure (tester).** The tester measures clk_osc through the counter: it writes osc_on = 1 (the
oscillator forced on, bias_ok high), the code under test in [7:4], cnt_src = 01 and cnt_en = 1; the counter
counts clk_osc's rising edges in a window of exactly 2048 tclk periods from the first tclk edge that sees
cnt_en high (204.8 us at 10 MHz: about 164 counts at 800 kHz, 0.6% a count), and the read frame returns the
count: f = count x f_tclk / 2048. The frequency rises monotonically with the code, so a bisection over the 16
codes finds the code nearest 800 kHz in four or five measurements. The tester trims at 1.8 V and room
temperature; the oscillator bench does the same on each corner's process and each sample's mismatch, then
runs the part at the corner's supply and temperature (rows osc_trim_freq and osc_trim_freq_mismatch): the
trimmed frequency then includes the drift to the corner. The IP holds no memory of the code: the test register
clears with rst_n, so the host keeps the code found at test (in its own non-volatile memory) and writes it with
pre_en after each reset.

**Figures** (schematic; whole CI run of commit 24946ff, benches osc and corr; the table of section 4 holds the
rows): the tester's code 9 at tt, 14 at ss_cold and ss_hot, 2 at ff_hot; trimmed error -1.62% (tt), -1.07%
(ss_cold), -0.95% (ss_hot), -1.49% (ff_hot); untrimmed at code 9 -22.9% (ss_hot) to +28.6% (ff_hot); codes 0 to
15 span 571 to 1071 kHz at tt; first edge 0.09 to 0.36 us; 1.19 to 2.01 uA while running; idle 1.6 nA
(ss_cold) to 257 nA (ff_hot, leakage). Over 40 samples: -4.93% to +0.87% at ss_cold (mean -1.65%, sigma
1.71%), -5.12% to +1.59% at ss_hot (mean -1.56%, sigma 1.80%). The trim extremes that bench corr runs (the
slowest and fastest codes within 10%): tt 7 and 11 (727 and 861 kHz), ss_cold 13 and 15 (750 and 840 kHz),
ss_hot 13 and 15 (749 and 842 kHz), ff_hot 0 and 5 (736 and 869 kHz); at each the signature raised wake_valid
once and the inverted signature and the 1011 burst never. With the mode on the idle current is 127.16 uA at
tt, as with it off; while the oscillator runs it adds 1.42 uA at tt.

Checks: the correlator's Icarus bench (rows corr_bench and corr_reset: the signature at 720 and 880 kHz with
every wake interval 1.5 us long or short, one chip inverted at each position, 1011 bursts, Manchester payloads,
random OOK, and the event cases: pre_en written low and bias_ok falling mid-signature, wake_clr held, a wake
edge at the timeout, rst_n); lofter_osc on transistors clocking the logic in d_cosim at each corner's slowest
and fastest trim code within 10% (bench corr, a carrier-free wake with the 1.5 us edge error); every burst of
the receiver with the mode on (rows mode_1011_no_valid, mode_osc_started: 1011 never raises wake_valid); the
idle current with the mode on (row supply_current_mode_on); the model over 1000 noisy signatures at -43 dBm and
long seeded traffic (rows model_sig_detect_all, model_sig_extra, model_false_alarms_ook,
model_false_alarms_manchester, model_rate_check); the whole signature on transistors, carrier included, as a
recorded run outside CI (`make signature`, Lofter design notes).

## 7. Production threshold test

The wake threshold is specified referred to the detector's differential output (X, det_out - rep_out from idle
to the wake edge). A tester cannot reach det_out - rep_out; it forces the detector's gate node vgd through
atest, and a step on vgd moves det_out - rep_out by less than the step (Lofter design review of the plan, R4).
The test therefore measures the gate-referred threshold, the ramp of atest from the idle vgd to the first wake
edge, and holds it to the specification's band scaled by the gate-to-detector ratio that the bench measures.

Procedure (bench quiet, as a tester runs it, no inner probe in its path): input terminated in 50 ohm; the PMU
holds atest at 1.30 V (force voltage), below the lowest idle vgd; with the mux off it calibrates its own load
(open pin); frame `0x4007` closes the force channel; the PMU reads vgd in force-current mode, forcing the current
that its calibrated load draws at the last voltage read (three steps of 30 us), and holds the third read; it
then forces that value and ramps atest up by 0.15 mV/us until wake rises. The start point's error against the
true idle vgd is the own row tester_start_error (at most 1 mV, 0.1 X). Lofter design notes, baseband, item 15.

Bench figures (bench quiet, lofter_front extracted, the other blocks schematic), the four corners' nominal runs
in the whole CI run of commit 24946ff:

| Corner | threshold_mv (detector-referred) | gate_threshold_mv (atest ramp) | ratio gate / detector |
|---|---|---|---|
| tt | 10.047 | 16.105 | 1.603 |
| ss_cold | 10.488 | 16.667 | 1.589 |
| ss_hot | 10.663 | 17.132 | 1.607 |
| ff_hot | 9.768 | 15.579 | 1.595 |

The ratio is larger than the detector's slope factor alone (1.388 from the model bench's fit, section 10): the
forced step also lifts vg_det, and with it the replica's gate, by about a fifth (R_f against vg_det's source
resistance; Lofter design notes, front end, item 4). It includes the tester's own start error.

**Production limit, gate-referred:** 9.54 mV to 25.45 mV of atest ramp from the held idle vgd to the first wake
edge. It is the specification's detector-referred band, 5.25 to 19 mV (Lofter specification, section 2: 0.5 to
2 times its typical value, locked as 5.25 to 19 mV with the typical value held to 9.5 to 10.5 mV; Lofter design
review of the plan, R6), scaled by each part's own ratio r (the gate step against the detector's) at the least
favourable end of its spread and widened by the tester's read error e (at most 1 mV, own row
tester_start_error): L_lo = 5.25 mV x R_hi + 1 mV, L_hi = 19 mV x R_lo - 1 mV, with R_lo 1.3925 and R_hi
1.6253, each corner's mean less and plus 4 sigma of r over a recorded 40-sample run at ss_cold and ss_hot
(benches/post_quiet.py gives the run; 40 samples reach about 2.2 sigma). A part passes when L_lo <= G <= L_hi,
so every part that passes lies inside 5.25 to 19 mV: the own rows prod_limit_low and prod_limit_high hold each
sample's limits over its own ratio, with the PMU's current error (0.5 nA on a 1 uA range) and the pad's leakage
(2 nA, hot) as stated sources in the bench: 5.87 to 6.13 mV and 15.65 to 16.34 mV over the 80 samples of the
whole run (README), none rejected. The recorded run was made before the front end's servo; the ratio of the
design as built (first 40 samples of the whole run at each corner) lies at 1.46 to 1.53 (ss_cold) and 1.51 to
1.55 (ss_hot), inside R_lo to R_hi, so the limits stand (wider than they need be by about 0.3 mV at L_lo).

## 8. Board: the L-match

The match lies off the core, on the board (the benches' lofter_match): from the 50 ohm port a series
capacitor to the pad, and a shunt coil from the pad to ground, which is also the common-gate stage's DC return.

| Part | Value | Notes |
|---|---|---|
| Series C, port to pad | 2.63 pF | |
| Shunt L, pad to ground | 50.2 nH | Q 30 at 433.92 MHz: 4.56 ohm in series; carries the stage's DC current (90 uA at typical) |
| Pad (ESD diodes and bond wire) | 200 fF | an estimate, not a designed pad |

It was designed at typical from the input admittance of lofter_front with its pad, Y = 2.03 mS + j 0.95 mS at
433.92 MHz (schematic). The 20 fF route from the pad ring to lofter_front is an estimate inside the IP
(lofter_rx). S11 at the carrier over the corners is the row s11 of the table; the curve over 380 to 490 MHz is
ds_s11.png (section 9).

## 9. Curves

Drawn by `make datasheet` (scripts/datasheet_plots.py) from the same whole run's folder as the table; each
figure's title names its view and corners.

- Wake threshold over mismatch, 100 samples at ss_cold and ss_hot (own row threshold_100), with the 5.25 and
  19 mV limits:
  ![wake threshold over mismatch](ds_threshold_hist.png)
- Input S11 over 380 to 490 MHz at each corner, with 433.92 MHz and the -10 dB limit:
  ![input S11](ds_s11.png)
- Bias start-up on a 10 us supply ramp at each corner: core current, bias_ok and vdd, with each start time:
  ![bias start-up](ds_startup.png)
- Detector swing against input power at tt, the transistors' points and the model's fit, with the typical
  wake threshold: ![detector swing](ds_detector.png)

Layout of lofter_front (414.8 x 108.1 um, `make layout-png`): the RF island (M1, M2, the PMOS source, R_L's
lower half, C_c and R_g of each side) and the detector pair as an ABBA common-centroid row with dummies; the
servo's amplifier, its sense resistor and R_L's upper half to the left, its long resistors to the right; the
large MIM capacitors above:

![lofter_front layout](lofter_front_layout.png)

## 10. Behavioural model

A real-number SystemVerilog model of the receiver, port to wake: a = G sqrt(2 R0 P) at the detector gate; the
detector in its weak-inversion form dV = U_T ln I0(a / (n U_T)) above an idle X0; a one-pole baseband of gain
A clipped at its rails; the comparator's trips with hysteresis; white Gaussian noise at the baseband input.
Its parameters come from block runs at the same corner inside the model bench; the bench compares the model
with the transistors on one figure, the wake threshold on a carrier ramp.

Model bench at tt (the whole CI run of commit 24946ff; block runs on the extracted core):

| Parameter or figure | Value |
|---|---|
| G, detector gate swing over the port's peak voltage | 23.61 V/V |
| Detector law | ln I0 form, n 1.388 |
| X0, det_out - rep_out with no carrier | -9.657 mV |
| Baseband gain A, pole | 76.99 V/V, 188.0 kHz |
| Comparator trips, out - ref | +19.64 mV rising, -19.98 mV falling |
| Input noise, white over 1 kHz to 10 MHz (from .noise of the baseband, referred to its input) | 150 nV/sqrt(Hz) |
| Model static wake threshold (0.01 dB/us ramp) | -44.09 dBm |
| Wake threshold on a 0.5 dB/us ramp: model, transistors (extracted core) | -43.67 dBm, -43.39 dBm |
| threshold_error_db (row model_threshold, at most 2 dB) | 0.28 dB |
| Bit errors in 1000 bits at -43 dBm, with the noise estimate (row model_ber, stretch) | 0 |
| Wake's rising edges in those bits, against the pattern's | 252, 252 (at most one a bit) |

The model holds at typical only: it is compared with the transistors at tt and nowhere else.

## 11. Verification done

Each whole run of `signoff run signoff/lofter.toml` runs the receiver's benches at the four corners on the
extracted core, with fixed-seed mismatch where matching matters: the whole receiver with its test logic (Icarus
through d_cosim, the kit's buffers as loads on the bridges) recovering a 1011 burst and reading the count back
over the test port; false wakes through start-up, on supply steps and on slow ramps; the threshold by a slow DC
ramp through the tester's own path; S11; idle current; bias start-up and the bias loop's gain; the baseband,
comparator and mux in the receiver. `signoff run signoff/lofter-cases.toml` counts the burst with bb out on
the test mux (the design review's listed case). `signoff run signoff/lofter-cases.toml` also holds the supply-step rows at two crossings of
passives against transistors. `signoff run signoff/lofter-front.toml` checks lofter_front
alone: drc (KLayout and Magic), lvs, pex and its own swing rows on its extracted netlist, one of them over four
mismatch samples at ss_hot. `signoff run signoff/lofter-op.toml` audits the saturation margin of the signal
and bias paths' devices over 40 samples at ss_cold and ss_hot (schematic). The receiver's configuration also
runs the servo's loop gain and phase margin, the threshold over 100 samples at ss_cold and ss_hot (bench
threshold: the production ramp without the tester's procedure), each of the 40 samples' production limits, and wake edges on a noisy slow ramp through the threshold (chatter). Planted faults, each a patch on a
copy, must fail: the start-up's kick device off (row bias_startup), the detector's bias source drawn at half
its ratio (row threshold_typical: the typical threshold leaves its band), the wake counter saturating one short of full
(row logic_bench), the correlator's two-chip class one clock too wide (row corr_bench), the oscillator's
trim MSB segment drawn at twice its weight (row osc_trim_freq), and one half of M4 wired to M3's gate net
(lvs). The preamble correlator's mode runs in every burst (1011 never raises wake_valid), in the idle-current
bench with the mode on, on lofter_osc alone at the four corners and over 40 samples at ss_cold and ss_hot
(bench osc), with lofter_osc clocking the logic in d_cosim at each corner's trim extremes (bench corr) and
through the event cases at tt (bench corr_events), in the correlator's Icarus bench, and on the model over
1000 signatures and seeded traffic (section 6). The test logic also runs through its
self-checking bench around the model, a reset test in Icarus and the kit's stock OpenROAD flow at slow and fast
corners with a 5% derate. The figures and the run of each row are those of the table (section 4).

## 12. What is not verified, and why

Missed or open in the last whole run (whole CI run of commit 24946ff; each stands in the pending list,
signoff/pending, with its reason):

- **sensitivity_margin** (own row at 1.5, missed after three recorded attempts): 1.21 at tt (swing 12.42 mV
  over a trip of 10.26 mV at -43 dBm, extracted core); the wake threshold is -43.88 dBm, 0.88 dB below the
  -43 dBm row, about 1.3 sigma of the threshold's spread. The servo that holds the input stage's headroom over
  mismatch costs 4% of the swing, and the redraws tried gained none back (Lofter design notes, front end,
  items 13 and 15).
- **burst_stretch** (stretch, missed; gates nothing; out of reach in the specification's mode): 3 bit errors of
  1011 at -50 dBm, tt; about 3.7 times the detector swing would be needed (Lofter design notes, front end,
  item 16).

Met with little room: the threshold's 3-sigma band at ss_cold sits 3.48 sigma above the 5.25 mV floor (100
samples), against the architecture's 3.5-sigma aim; the chatter bench shows one wake edge per crossing, but
with 1.5 times the estimated noise one crossing of six gave two (outside CI).

Not verified by construction of the checks:

- **Extraction covers lofter_front only**, and capacitance only (no wire resistance). lofter_bias, lofter_bb,
  lofter_cmp and lofter_mux are simulated on their schematics with estimated wire capacitors, and have no
  layout, drc or lvs. The servo's loop gain and the operating-point audit run on lofter_front's schematic (an
  opened loop and device paths cannot come from its extraction). The test logic has no layout beyond the flow's.
- **No device noise in any transient.** ngspice's devices are silent in transient, so the burst, sensitivity
  and threshold figures on transistors are noiseless. The chatter bench adds a seeded noise on the tester's
  force channel, sized from .noise of the baseband (284 nV/sqrt(Hz) at the detector), at tt; the model's bit
  run uses the same figure. No bit error rate on transistors is claimed.
- **The model is compared at tt only**, on one figure (the wake threshold on a carrier ramp).
- **Mismatch** is sampled where the specification asks and where this design's yield rows need it: 40 fixed
  seeds at ss_cold and ss_hot for false wakes, the spread row, the supply step and the operating-point audit,
  100 for the threshold's 3-sigma band, 40 at one crossing for the supply step, 4 at ss_hot for the front
  end's swing, 5 at tt for the mux, 10 (outside CI, former sizing) for the bias_ok trip. A sigma from 100
  samples carries about 7% of standard error. The schematic writes the multi-finger devices as their fingers,
  as the extraction draws them.
- **Not simulated at all**: interferers and blocking (no out-of-band rejection is characterised), the antenna's
  impedance other than 50 ohm, supply ramps other than 10 and 200 us, supply steps other than 50 mV (a brown-out
  below the trip and back fails, section 3), ESD and the pad itself (200 fF estimated), ageing.
- **Supply current** is held at typical only; the idle current leaves out the test logic's standard cells.
- **The preamble correlator's mode**: lofter_osc is on its schematic (no layout yet). CI runs the correlator
  with lofter_osc on transistors on a carrier-free wake (bench corr) and the receiver's bursts with the mode on,
  not the whole signature with its carrier: that is a recorded run outside CI (`make signature`, tt and
  ss_cold; Lofter design notes). Through d_cosim the event cases run at tt only, and a wake edge at the timeout
  ended with the oscillator stopped there; the other outcome (running on) is shown in Icarus only. CI's bursts
  run with the mode on; with it off they were rerun at tt only (-40 and -43 dBm, the same bits, count and swing;
  Lofter design notes), the other corners last in the run before the mode. The
  false-alarm rates are computed and checked on the model's records (0.0022 and 0.0011 hours of a 10%-occupied
  channel), which cannot show the product word's own rate; a short word's measured count checks the formula.
- **CI time**: the whole CI run of 24946ff took 32.8 min on 8 cores, over the 30-minute aim (signoff/pending).

## 13. Documents

- Lofter specification, sections 1 to 4 (the product, the rows, layout, logic and model, the check).
- Lofter architecture (signal path, budgets, corners, rows and benches).
- Lofter design review of the plan (R1 to R10), review of the receiver at typical (L1 to L10) and review of the built receiver (B1 to B7, P5); their
  status in the Lofter review table.
- Lofter design notes: front end, wake threshold, bias, baseband, comparator and test mux, test logic, layout,
  speed.
- lofter_front bandwidth by zero-value time constants, after "Frequency response", chapter 4 of an analog CMOS
  course.
- Lofter README, results: the whole CI run of commit 24946ff with each row's margin.
