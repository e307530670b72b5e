# Lofter test logic (lofter_test) on sky130hd by the stock OpenROAD-flow-scripts in $(FLOW_HOME).
# Read by the flow's Makefile as DESIGN_CONFIG; flow/run_flow.py runs it and reads its reports.
# lofter_test_cosim.sv (the d_cosim wrapper for ngspice) stays out: it is no part of the block.

FLOW_CONF_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOFTER_RTL    := $(abspath $(FLOW_CONF_DIR)/../rtl)

export DESIGN_NAME     = lofter_test
export DESIGN_NICKNAME = lofter_test
export PLATFORM        = sky130hd

# SystemVerilog through read_slang, which this Yosys has built in (scripts/synth_preamble.tcl of the flow).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOFTER_RTL)/lofter_sync2.sv \
                       $(LOFTER_RTL)/lofter_wake_counter.sv \
                       $(LOFTER_RTL)/lofter_corr.sv \
                       $(LOFTER_RTL)/lofter_test_port.sv \
                       $(LOFTER_RTL)/lofter_test.sv

# The SDC, under a second name of our own as well: the flow unsets SDC_FILE before clock tree synthesis, and
# flow/post_cts.tcl sources the SDC again once the tree is built.
export SDC_FILE   = $(FLOW_CONF_DIR)/constraint.sdc
export LOFTER_SDC = $(FLOW_CONF_DIR)/constraint.sdc

# tclk is 10 MHz (clk_osc, the correlator's clock, 880 kHz at most, and the wake latch's are slower): ABC's
# delay target is tclk's 100 ns period, in ps. Given here, since the flow would otherwise
# take it from the SDC's text, where the period is a Tcl variable.
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA = 1

# Two corners, timed and repaired together.
# Slow: ss_n40C_1v60. At 1.60 V the kit's cells are slower cold than hot (temperature inversion): over every
# cell_rise and cell_fall table of sky130_fd_sc_hd, ss_n40C_1v60 is 7% slower than ss_100C_1v60 (geometric
# mean), and slower in 70% of the entries.
# Fast: ff_n40C_1v95, the kit's fastest: 2.6% faster than ff_100C_1v95 by the same measure. The operating
# range reaches 1.98 V, for which the kit has no Liberty; 1.95 V is the nearest.
# Synthesis maps with the platform's typical Liberty (LIB_FILES); the cells are the same in all three.
LOFTER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LOFTER_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LOFTER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The clock tree: the flow's own arguments, with two changes.
# - No latency balancing between a clock's subtrees (-no_insertion_delay). The block has no macro and no clock
#   gate, but the tree builder takes every gate that a clock port feeds as data for a gated subtree: here the
#   gates that use tcs_n as the tclk side's frame enable. Balancing them put 384 delay buffers on tcs_n's
#   register tree (their latency read about half a tcs_n period: the inverted edge); the repair after the tree
#   then removed most of them, and the router ran over capacity (GRT-0232). -delay_buffer_derate 0 did not
#   stop it (this OpenROAD ignores that option).
# - No dummy loads (-dont_use_dummy_load). A bufinv_16 dummy load on clk_osc's tree (its output unconnected)
#   stopped the flow's final report in its clock tree images ("GUI-0111 Timing pin clkload18/Y has a null net")
#   with the process waiting for ever. The trees run at 10 MHz and below, where their skew is no concern.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load

# Timing repair: no repair inside the clock tree step (the SDC's port budgets follow the tree, so the repair
# runs in flow/post_cts.tcl after the SDC is read again); hold repaired to 0.1 ns over zero.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_CONF_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# The per-corner slack report that flow/run_flow.py reads, written after the flow's own final report.
export POST_FINAL_REPORT_TCL = $(FLOW_CONF_DIR)/final_slack.tcl

# 141 flip-flops and about 630 other cells from synthesis with the correlator (774 cells, 6,628 um^2): a small
# core, 30% of it taken by the synthesised netlist (39% once the clock trees, the hold buffers and the taps are
# in). Before the correlator (67 flip-flops, about 230 other cells), 40% made the detailed router take twice
# as long over its last few violations.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# One thread.
export NUM_CORES = 1
