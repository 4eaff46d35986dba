# ============================================================================
# Makefile   build, benches and tests of the two-step ADC
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
JOBS    ?= $(shell nproc)
BENCH   ?= ramp
VVP     := build/cosim/correction.vvp

.PHONY: all build layout extracted rbody couplings ramp ramp-points overlap-options sim sine test pytest signoff pending plots clean crossings mismatch-ramp

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build: $(VVP) rbody

$(VVP): rtl/correction.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s correction -o $@ rtl/correction.sv

# drawn leaves of the MDAC core, GDS only
LAYOUT_CELLS := ota mdac_array

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/$*.py $@

# the drawn leaves' extracted netlists, which every bench simulates, and the rbodymod
# includes of the decks that hold them, whose device names come from those netlists
extracted: layout
	signoff extract signoff/adc.toml $(LAYOUT_CELLS)

rbody: extracted
	$(PYTHON) scripts/body_alters.py --drawn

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

# Short decks of the ramp for comparing solver settings, outside the sign-off. Each
# NAME gets its own configuration in build/, so that several can run side by side:
#   make ramp-points NAME=tight POINTS_OPTIONS="klu reltol=1e-4" BODY=--body-resistance
NAME           ?= points
POINTS         ?= 15,16,127,128,239,240
POINTS_OPTIONS ?= klu chgtol=1e-16
BODY           ?=
ramp-points: build
	mkdir -p build/points
	sed -n '1,/^# Whole converter/p' signoff/adc.toml | grep -v '^# Whole converter' > build/points/$(NAME).toml
	printf '[[bench]]\nname    = "$(NAME)"\ncommand = "python3 scripts/ramp_bench.py points $(POINTS) --parts 1 --options \\"$(POINTS_OPTIONS)\\" $(BODY)"\ncell    = ["comparator", "ladder", "ota", "mdac_array", "clockgen"]\nminutes = 120\n' >> build/points/$(NAME).toml
	signoff sim build/points/$(NAME).toml $(NAME) --corner $(CORNER)

# The overlap bench with other solver options, outside the sign-off:
#   make overlap-options NAME=loose OVERLAP_OPTIONS="klu" CORNER=ss_cold BODY=--no-body-resistance
OVERLAP_OPTIONS ?= klu reltol=1e-4
overlap-options: build
	mkdir -p build/points
	sed -n '1,/^# Whole converter/p' signoff/adc.toml | grep -v '^# Whole converter' > build/points/$(NAME).toml
	printf '[[bench]]\nname    = "$(NAME)"\ncommand = "python3 scripts/overlap_bench.py --options \\"$(OVERLAP_OPTIONS)\\" $(BODY)"\ncell    = ["comparator", "ladder", "ota", "mdac_array", "clockgen"]\nminutes = 60\n' >> build/points/$(NAME).toml
	signoff sim build/points/$(NAME).toml $(NAME) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests: Python tests and the whole sign-off
# ----------------------------------------------------------------------------
test: build pending couplings signoff pytest

pytest:
	$(PYTHON) -m pytest -q -rxX tests

# summing-node couplings and wiring of the drawn core, from its extracted netlists
couplings: build
	$(PYTHON) scripts/couplings.py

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
# Sweeps outside CI, results recorded in the design notes
# ----------------------------------------------------------------------------
SWEEPS    := sweeps/sweeps.toml
CROSSINGS := ff_hot_low ss_cold_fastrc
SHORTEST  := comparator taps clocks cosim mdac loop startup

# each block's shortest bench once at both crossing corners, without mismatch
crossings: build
	mkdir -p build/sweeps
	printf '%s\n' $(foreach c,$(CROSSINGS),$(foreach b,$(SHORTEST),$(b):$(c))) | \
	  xargs -P $(JOBS) -I{} sh -c 'b=$${1%%:*}; c=$${1##*:}; \
	    signoff sim $(SWEEPS) $$b --corner $$c --samples 0 --out build/sweeps/$$b-$$c > build/sweeps/$$b-$$c.log 2>&1; \
	    echo "$$b at $$c: exit $$?"' _ {}
	@grep -h "^row " build/sweeps/*-ff_hot_low.log build/sweeps/*-ss_cold_fastrc.log

# the transistor ramp with three fixed mismatch seeds at tt; each sample runs two halves
mismatch-ramp: build
	mkdir -p build/sweeps
	signoff sim $(SWEEPS) ramp_mismatch --corner tt --samples 3 -j 3 --out build/sweeps/ramp_mismatch \
	  | tee build/sweeps/ramp_mismatch.log

# ----------------------------------------------------------------------------
# Plots for the datasheet (needs matplotlib)
# ----------------------------------------------------------------------------
plots:
	$(PYTHON) scripts/plot_ramp.py build/signoff/adc.sim.ramp/spec/ramp/tt/ramp_codes.csv doc/ramp_tt.png \
	  "ramp bench, tt, schematic"
