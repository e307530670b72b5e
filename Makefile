# Lofter: build and check targets. Paths are relative to the project's root; run make from there.

IVERILOG ?= iverilog
SIGNOFF  ?= signoff
PYTHON   ?= python3

.PHONY: rtl tester smoke

## Test logic -------------------------------------------------------------------------------------------
# rtl: the test logic with its d_cosim wrapper, compiled for Icarus (ngspice's d_cosim loads the .vvp
# through ivlng). Every module of rtl/ is compiled; lofter_test_cosim is the root.
RTL_SRC   := $(sort $(wildcard rtl/*.sv))
RTL_COSIM := build/rtl/lofter_test_cosim.vvp

rtl: $(RTL_COSIM)

$(RTL_COSIM): $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lofter_test_cosim -o $@ $(RTL_SRC)

# tester: the tester's PWL drive of the test port for the burst, quiet and smoke benches (committed files).
TESTER_INC := benches/tester_burst.inc benches/tester_burst_bbsel.inc benches/tester_quiet.inc \
              benches/tester_smoke.inc benches/tester_idle.inc benches/tester_idle_pre.inc \
              benches/tester_signature.inc benches/tester_corr.inc benches/tester_corr_events.inc

tester: $(TESTER_INC)

benches/tester_%.inc: benches/gen_tester.py
	$(PYTHON) benches/gen_tester.py $*

# benches corr's and corr_events' timelines (frames, wake, bias_ok, wake_clr), from their own generator
benches/tester_corr.inc benches/tester_corr_events.inc &: benches/gen_corr.py benches/gen_tester.py
	$(PYTHON) benches/gen_corr.py

# smoke: the logic through the bridge at typical (bench logic_smoke).
smoke: rtl
	$(SIGNOFF) sim signoff/lofter.toml logic_smoke --corner tt

## Main job and tests --------------------------------------------------------------------------------------
.PHONY: demo test unit

# demo: the typical burst (1011 at 100 kb/s, -43 dBm, 1.8 V, 27 C) on the whole receiver with its test logic,
# printing the recovered bits and the count read back over the test port (lofter_front extracted from its
# layout, the other blocks on their schematics).
DEMO_RUN := build/signoff/lofter.sim.burst/spec/burst/tt_prf_dbm_-43
demo: rtl layout
	$(SIGNOFF) sim signoff/lofter.toml burst --corner tt --at prf_dbm=-43
	@grep -h '^# received' $(DEMO_RUN)*/post.log || { echo "demo: no result in $(DEMO_RUN)"; exit 1; }

# test: what CI runs. The measurement tests and signoff on every configuration in signoff/ (whole), side by
# side, then each row's margin from its results table (scripts/margins.py), then the pending list. The
# measurement tests' result and signoff's verdicts are the result; the pending list is printed whatever it
# was. Each runs into its own log (build/signoff/NAME.log, and unit.log for the tests; printed once all have
# ended), so that the listed cases' long runs start with the receiver's first ones rather than after its
# last, and the tests (about 40 s) take no time of their own.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# lofter-front (drc, lvs, pex and seven RF runs of about a minute and a quarter each) and lofter-op (84 runs of
# a few seconds) run at a lower priority: they take the cores that the receiver's long bursts leave rather
# than slowing them.
NICE_CONFIGS := lofter-front lofter-op

test: rtl layout
	@mkdir -p build/signoff; status=0; pids=""; \
	  ( $(PYTHON) tests/run.py > build/signoff/unit.log 2>&1; echo $$? > build/signoff/unit.rc ) & pids="$$!"; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	    nice=""; case " $(NICE_CONFIGS) " in *" $$n "*) nice="nice -n 10";; esac; \
	    ( $$nice $(SIGNOFF) run $$c > build/signoff/$$n.log 2>&1; echo $$? > build/signoff/$$n.rc ) & pids="$$pids $$!"; done; \
	  wait $$pids; \
	  echo "== measurement tests (tests/run.py)"; cat build/signoff/unit.log; \
	  [ "$$(cat build/signoff/unit.rc 2>/dev/null)" = 0 ] || status=1; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff/$$n.log; \
	    [ "$$(cat build/signoff/$$n.rc 2>/dev/null)" = 0 ] || status=1; done; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== margins, $$n (scripts/margins.py)"; \
	    $(PYTHON) scripts/margins.py build/signoff/$$n/spec/table.md $$c || status=1; done; \
	  echo "== signoff/pending"; cat signoff/pending; exit $$status

unit:
	$(PYTHON) tests/run.py

## Recorded runs (outside CI) ----------------------------------------------------------------------------
# signature: the Manchester preamble signature on the whole receiver with lofter_osc and the correlator, at
# -40 dBm, tt (trim 9) and ss_cold (trim 14, the tester's code for the slow process), side by side (over an
# hour each); results in build/records/signature/, recorded in the design notes.
.PHONY: signature
signature: rtl layout
	$(SIGNOFF) sim records/lofter-records.toml signature --corner tt --at prf_dbm=-40 --at trim=9 \
	  --out build/records/signature_tt & \
	$(SIGNOFF) sim records/lofter-records.toml signature --corner ss_cold --at prf_dbm=-40 --at trim=14 \
	  --out build/records/signature_ss_cold & \
	wait

## Layout ------------------------------------------------------------------------------------------------
# layout: the front end's layout from the kit's device generators (Magic, batch), into build/layout/
# (lofter_front.gds and .mag with the generated device cells). Always rerun: it takes about a second.
# layout-png: docs/lofter_front_layout.png (committed, generated from that GDS by layout/plot_layout.py).
.PHONY: layout layout-png
MAGIC     ?= magic
MAGICRC   ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY ?= $(PYTHON_EXE)

layout:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lofter_front.tcl </dev/null

layout-png: layout
	$(KLAYOUT_PY) layout/plot_layout.py build/layout/lofter_front.gds docs/lofter_front_layout.png

## Model, logic bench, datasheet --------------------------------------------------------------------------
.PHONY: model logic flow datasheet

# model: the model bench at typical (signoff bench "model"): the real-number model's parameters from block
# runs, its wake threshold against the transistors' (threshold_error_db) and its bit errors with noise.
model: layout
	$(SIGNOFF) sim signoff/lofter.toml model --corner tt

# logic: the test logic's self-checking bench around the receiver model and its Icarus reset test, as
# signoff's bench "logic" runs them; logs in build/logic/.
logic:
	IVERILOG=$(IVERILOG) $(PYTHON) benches/logic_bench.py

# flow: the test logic through the stock OpenROAD flow ($FLOW_HOME) on sky130_fd_sc_hd, slow and fast
# corners (flow/config.mk), outputs in build/flow/; prints route_violations, setup_slack_ns, hold_slack_ns.
flow:
	$(PYTHON) flow/run_flow.py

# datasheet: the datasheet's curves (docs/ds_*.png, committed) from a whole run's tables (DATASHEET_RUN, the
# folder of `signoff run signoff/lofter.toml`), by scripts/datasheet_plots.py in a virtual environment of
# its own with matplotlib; then its electrical table, written between the markers of docs/datasheet.md by
# scripts/datasheet_table.py (plain Python) from that folder and the other configurations' (DATASHEET_FRONT_RUN:
# lofter_front's own and the listed cases').
# DATASHEET_RUN_NAME names the run in the datasheet, e.g.
#   make datasheet DATASHEET_RUN_NAME="whole CI run of commit abc1234 on 2026-12-25"
DATASHEET_VENV      := build/venv-datasheet
DATASHEET_RUN       ?= build/signoff/lofter
DATASHEET_FRONT_RUN ?= build/signoff/lofter-front build/signoff/lofter-cases
DATASHEET_OUT       ?= docs
DATASHEET_DOC       ?= docs/datasheet.md
DATASHEET_RUN_NAME  ?=
MATPLOTLIB          ?= matplotlib==3.11.2

$(DATASHEET_VENV)/.installed:
	$(PYTHON) -m venv $(DATASHEET_VENV)
	$(DATASHEET_VENV)/bin/pip install -q '$(MATPLOTLIB)'
	touch $@

datasheet: $(DATASHEET_VENV)/.installed
	@test -n "$(DATASHEET_RUN_NAME)" || { echo 'datasheet: set DATASHEET_RUN_NAME="whole CI run of commit ... on ..."'; exit 1; }
	$(DATASHEET_VENV)/bin/python scripts/datasheet_plots.py $(DATASHEET_RUN) $(DATASHEET_OUT)
	$(PYTHON) scripts/datasheet_table.py $(DATASHEET_RUN) $(DATASHEET_FRONT_RUN) --run-name "$(DATASHEET_RUN_NAME)" \
	  --datasheet $(DATASHEET_DOC)
