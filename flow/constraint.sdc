# Lofter test logic (lofter_test): constraints for the stock OpenROAD flow on sky130_fd_sc_hd (flow/config.mk).
# The flow reads this file at synthesis, and flow/post_cts.tcl sources it again once the clock tree is built
# (::clock_tree_built set), so that the port budgets count from the tree's mean clock arrival.
# Times in ns, capacitance in pF (the kit's Liberty units).

# at_mean_arrival: port budgets against the mean clock arrival at the registers ('signoff help timing').
source /opt/signoff/sdc.tcl

set tclk_period 100.0

## Clocks -------------------------------------------------------------------------------------------------
# tclk: the serial port's clock, 10 MHz at most, rising at 0 and falling at 50 ns.
create_clock -name tclk -period $tclk_period [get_ports tclk]

# tcs_n: the port's other two edges (its fall captures the frame out and steps frame_tog, its rise writes the
# register), on a clock of its own. The tester's framing (Lofter test port, clocking) moves tcs_n only while
# tclk is low, a quarter tclk period or more from tclk's edges. With tclk low from 50 to 100 ns, the one time
# that is a quarter period from both of its edges is 75 ns: tcs_n rises at 75 and falls at 175 (75 mod 100)
# on a 200 ns clock. Every crossing between the two clocks is then timed against the framing's worst case,
# 25 ns (tcs_n's edge to the next rising tclk, the falling tclk to tcs_n's next edge); the same-clock paths
# of tcs_n get its 100 ns high or low time, where a real frame holds tcs_n low for 16 tclk periods.
create_clock -name tcs_n -period [expr {2 * $tclk_period}] \
    -waveform [list [expr {0.75 * $tclk_period}] [expr {1.75 * $tclk_period}]] [get_ports tcs_n]

# clk_osc: lofter_osc's clock into the preamble correlator (lofter_corr), at its trimmed maximum: 800 kHz + 10%,
# 880 kHz. Its falling edge clocks one flop (the timeout's acknowledge), so its half period counts too.
set clk_osc_period [expr {1.0e3 / 0.88}]
create_clock -name clk_osc -period $clk_osc_period [get_ports clk_osc]

# wake: the comparator's output clocks the correlator's start latch (its rising edge sets it). 10 us chips give
# at most a 20 us period (1010...). The latch's data (pre_en, bias_ok) and clear (rst_n, pre_en, the timeout)
# are quasi-static or asynchronous to it; its output (osc_en) starts the oscillator and the correlator's reset
# synchroniser releases on clk_osc, so nothing is timed on this clock's edges but the tree that reaches it.
create_clock -name wake_clk -period 20000.0 [get_ports wake]

# The three sources are independent: tclk and tcs_n (the tester's, synchronous to each other), clk_osc, and
# wake. Every path between groups crosses through a two-flop synchroniser (wake into each domain, clk_osc into
# tclk's for the trim count, wake_valid into tclk's for the frame out), a reset synchroniser (osc_en into
# clk_osc's, the correlator's reset), or is a quasi-static register bit (pre_en, osc_on, trim) or an
# asynchronous clear (the timeout into the latch, rst_n and wake_clr): none is timed across.
set_clock_groups -asynchronous -group {tclk tcs_n} -group {clk_osc} -group {wake_clk}

# After the tree: every clock propagated, as in sign-off.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Jitter and skew allowance of the tester's clock: 0.2 ns on setup, 0.05 ns on hold.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

## Ports --------------------------------------------------------------------------------------------------
# Every input driven by a kit buffer: buf_4 for the tester's lines (its pin behind the pad ring), and buf_1 for
# wake, bias_ok, clk_osc and wake_clr, the receiver's own buffer on each bridge from the transistors or pad. Every output loaded by 10 fF
# (the kit buffer on each bridge to the analog mux, or the pad's input for tso).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {tclk tcs_n tsi rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {wake bias_ok clk_osc wake_clr}]
set_load 0.01 [all_outputs]

# tsi: sampled on the rising tclk. The tester moves it on the falling tclk (bits 14 to 0), and with tcs_n's
# fall for bit 15 (25 ns ahead of the first rising tclk at the framing's worst); 20 ns after either edge is
# its clock-to-out and the board (-max). For hold it may move as early as the rising tclk itself (-min 0).
# rst_n: asynchronous assert, released while tclk and tcs_n are still (the tester's order). Its recovery and
# removal are timed as if it were released 20 ns after a rising tclk, which that order more than meets, and
# which keeps the reset tree bounded at both corners.
set tclk_ref [at_mean_arrival tclk]
set tcs_ref  [at_mean_arrival tcs_n]
set_input_delay {*}$tclk_ref -clock_fall -max 20.0 [get_ports tsi]
set_input_delay {*}$tclk_ref -min 0.0 -add_delay [get_ports tsi]
set_input_delay {*}$tcs_ref -clock_fall -max 20.0 -add_delay [get_ports tsi]
set_input_delay {*}$tclk_ref -max 20.0 [get_ports rst_n]
set_input_delay {*}$tclk_ref -min 0.0 [get_ports rst_n]

# tso: read by the tester on the rising tclk. It moves on the falling tclk (50 ns ahead) and on tcs_n's fall
# (25 ns ahead at the framing's worst); the tester's setup and the board take 10 ns, its hold 0 ns.
set_output_delay {*}$tclk_ref -max 10.0 [get_ports tso]
set_output_delay {*}$tclk_ref -min 0.0 [get_ports tso]

# mux_en, mux_sel: the analog test mux's controls, written on tcs_n's rise. They are held to land within one
# tcs_n period of this clock (less the 10 ns of the bridge's buffer and the board), the mux then settles
# for microseconds before anything is read through it.
set_output_delay {*}$tcs_ref -max 10.0 [get_ports {mux_en mux_sel[*]}]
set_output_delay {*}$tcs_ref -min 0.0 [get_ports {mux_en mux_sel[*]}]

# trim, osc_en: lofter_osc's controls. trim is a register written on tcs_n's rise, as mux_sel; osc_en follows
# osc_on (the same register) and bias_ok, and the start latch (wake's clock, asynchronous to tcs_n: not timed
# from there). They are held to the same budget as the mux's controls; the oscillator starts within 2 us.
set_output_delay {*}$tcs_ref -max 10.0 [get_ports {osc_en trim[*]}]
set_output_delay {*}$tcs_ref -min 0.0 [get_ports {osc_en trim[*]}]

# wake_valid: the host's wake line, from a clk_osc flop (set) cleared asynchronously by wake_clr and rst_n. The
# host reads a level; it is held to land within a clk_osc period less 10 ns of board, like the other outputs.
set clk_osc_ref [at_mean_arrival clk_osc]
set_output_delay {*}$clk_osc_ref -max 10.0 [get_ports wake_valid]
set_output_delay {*}$clk_osc_ref -min 0.0 [get_ports wake_valid]

# wake, bias_ok, clk_osc, wake_clr: asynchronous levels into the two-flop synchronisers (lofter_sync2, and
# lofter_corr's reset synchroniser and wake_valid's clear). A zero input delay on the capturing domain's clock
# makes their paths timed ones (check_setup counts an input with no clock, and the first flop's D, as
# unconstrained); the exceptions then replace that clock's checks on these paths alone. wake enters both
# domains (tclk's synchroniser for the frame out and the count, clk_osc's for the correlator); bias_ok enters
# tclk's synchroniser and, through osc_en, the correlator's reset; clk_osc enters tclk's synchroniser as data
# (the trim count); wake_clr clears wake_valid (clk_osc's recovery and removal). Setup: the wire to the first
# flop is bounded at 5 ns from the port's edge, clock latency aside, which keeps the inputs' paths short and
# alike. Hold: false, since an asynchronous level has no edge for it to be held against.
set_input_delay 0.0 -clock tclk [get_ports {wake bias_ok clk_osc}]
set_input_delay 0.0 -clock clk_osc -add_delay [get_ports {wake bias_ok wake_clr}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {wake bias_ok clk_osc wake_clr}]
set_false_path -hold -from [get_ports {wake bias_ok clk_osc wake_clr}]
# bias_ok and wake_clr also reach outputs without a flop between (bias_ok gates osc_en, wake_clr clears
# wake_valid): an asynchronous level through to an asynchronous consumer (the oscillator's enable, the host's
# level), which has no clock edge to be timed against.
set_false_path -from [get_ports {bias_ok wake_clr}] -to [get_ports {osc_en wake_valid}]

## Derates ------------------------------------------------------------------------------------------------
# 5% on cells and nets, early and late, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
