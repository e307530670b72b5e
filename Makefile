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
TESTER_INC := benches/tester_burst.inc benches/tester_quiet.inc benches/tester_smoke.inc

tester: $(TESTER_INC)

benches/tester_%.inc: benches/gen_tester.py
	$(PYTHON) benches/gen_tester.py $*

# smoke: the logic through the bridge at typical (bench logic_smoke).
smoke: rtl
	$(SIGNOFF) sim signoff/lofter.toml logic_smoke --corner tt
