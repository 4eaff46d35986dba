# ============================================================================
# Makefile   build, benches and tests of the two-step ADC
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
JOBS    ?= $(shell nproc)
BENCH   ?= ramp
VVP     := build/cosim/correction.vvp

.PHONY: all build ramp sim sine test pytest signoff pending plots clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build: $(VVP)

$(VVP): rtl/correction.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s correction -o $@ rtl/correction.sv

# ----------------------------------------------------------------------------
# Main job and single benches
# ----------------------------------------------------------------------------
ramp: build
	signoff sim signoff/adc.toml ramp --corner tt

sim: build
	signoff sim signoff/adc.toml $(BENCH) --corner $(CORNER)

# near-Nyquist sine through the whole converter, at one corner a call
sine: build
	signoff sim signoff/adc.toml sine --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests: Python tests and the whole sign-off
# ----------------------------------------------------------------------------
test: build pending signoff pytest

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in *"SIGNOFF PASS"*|*"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec

# ----------------------------------------------------------------------------
# Plots for the datasheet (needs matplotlib)
# ----------------------------------------------------------------------------
plots:
	$(PYTHON) scripts/plot_ramp.py build/signoff/adc.sim.ramp/spec/ramp/tt/ramp_codes.csv doc/ramp_tt.png \
	  "ramp bench, tt, schematic"
