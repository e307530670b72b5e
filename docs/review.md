# Lofter review table

One line for each finding of the design review of the plan (Lofter design review, findings R1 to R10): the
run that answers it and its status. Runs are `signoff run signoff/lofter.toml` (the whole configuration, as CI
runs it; figures from its run on commit 49f0760, the one the README's results table copies) unless the line names another; all figures are from the schematic. "Closed" means the named run shows
the failing case gone; "open" means a row or a part is still in signoff/pending.

| id | finding | answered by | status |
|---|---|---|---|
| R1 | supply ramp couples into the detector gate only | identical gate networks on M3 and M4 (C_c to cg_out and to vdd, equal R_a + R_b + R_g), R_g (C_c + C_g) about 34 ns, wake held low until bias_ok (15.0 us at tt, at most 17.6 us); rows no_false_wake (quiet, 40 samples at ss_cold and at ss_hot) and own row supply_step_wake (step, 50 mV up and down, every corner) | closed: 0 wake edges in every sample and at every corner |
| R2 | comparator trip not tied to the baseband's balance point | lofter_bb exports its mirror-diode node as ref and lofter_cmp compares out against it; rows threshold_typical and threshold_spread (quiet) | closed: see the results table of the README for the whole run's figures |
| R3 | test mux hangs the pad on high-impedance nodes | read channels through followers powered only by mux_en, force channel as a T-switch tied to vg_det when off; burst counts with mux_en = 0 (frame 0x4008); own rows mux_read, mux_force, mux_kick (mux_read bench) | closed for the burst and the force channel; own row mux_read_mismatch open (the read followers' mismatch); the listed case "burst with bb out selected" is not built yet (signoff/pending) |
| R4 | forcing vgd measures n X, not X | quiet reports threshold_mv as the change of v(det_out) - v(rep_out), probed inside, from idle to the first wake edge; it also prints gate_threshold_mv, the gate-referred figure for the production limit | closed |
| R5 | a PTAT threshold leaves too little margin at ss_cold | three recorded attempts (docs/design-notes.md): an I_x R offset (7.54 mV at ss_cold), a sink ratio (PTAT, 9.26 mV), a flat current into the detector alone (10.76 mV at ss_cold, 10.15 at tt, flat within 6% over the four corners); row threshold_spread (quiet, 40 samples at ss_cold and ss_hot); measured sigma 1.55 and 1.48 mV against the 1.2 mV budget | closed by attempt 3 (see the results table of the README); the sigma budget itself is missed, and the review's 3.5-sigma rule holds only just at ss_cold |
| R6 | the locked band was absolute while the typical value was free | row threshold_typical 9.5 to 10.5 mV at tt | closed (see the results table of the README) |
| R7 | the start-up bench could pass a start-up that never lets go | startup.sp: t_start = entry into and staying within 5% of the settled value; refuses a run where bias_ok never rose, the settled current lies outside 0.5 to 2 times the design value, or the current still moves; own rows startup_branch (start-up branch under 1%) and bias_settled_current; at every corner | closed for the bench (t_start 6.8 to 9.0 us, branch at most 0.41%); the planted start-up fault is not built yet (signoff/pending) |
| R8 | reset left outputs unknown | rst_n clears every flop of the test logic; every bench with the logic holds rst_n low until 12 us, past the 10 us supply ramp; logic_smoke prints unknown_outputs = 0 at four corners | open: the Icarus reset test (row logic_reset) is not built yet |
| R9 | the link omitted the C_c divider and overlap capacitance | lna_ac prints f_-3dB from .ac beside the zero-value time-constant estimate (own row cg_bandwidth_estimate, every corner); burst prints det_swing_mv at -43 dBm | closed: estimate 6.5 to 16.1% above .ac (279.4 against 261.0 MHz at tt); detector swing 16.68 mV at -43 dBm, typical |
| R10 | the -3 dB loop-gain limit is tight for a strong-inversion core | K = 16 core; row bias_loop at every corner | closed: -10.7 to -11.3 dB |
