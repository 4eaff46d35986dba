# ============================================================================
# Makefile   build, benches and tests of the two-step ADC
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?= ramp
VVP     := build/cosim/correction.vvp

.PHONY: all build ramp sim test pytest signoff pending crossings clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build: $(VVP)

$(VVP): rtl/correction.sv rtl/correction_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/correction_cosim.sv rtl/correction.sv

# ----------------------------------------------------------------------------
# Main job and single benches
# ----------------------------------------------------------------------------
ramp: build
	signoff sim signoff/adc.toml ramp --corner tt

sim: build
	signoff sim signoff/adc.toml $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests: Python tests and the whole sign-off
# ----------------------------------------------------------------------------
test: build pending signoff pytest

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in *"SIGNOFF PASS"*|*"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
