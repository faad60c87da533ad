# =============================================================================
# Makefile  Build, test and sign-off of the SAR ADC macro
# =============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIG  := signoff/sar_adc.toml
BENCH   ?= conversion
CORNER  ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup rtl logic_bench logic_reset layout plots figures rules test signoff sim mismatch crossings ramps flow clean

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done:
	apt-get update -qq
	apt-get install -y -qq make python3 python3-venv
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest klayout matplotlib
	touch $@

# -----------------------------------------------------------------------------
# Sequencer for d_cosim
# -----------------------------------------------------------------------------
rtl: build/rtl/sar_sequencer_cosim.vvp

build/rtl/sar_sequencer_cosim.vvp: rtl/sar_sequencer.sv benches/cosim/sar_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# -----------------------------------------------------------------------------
# Sequencer benches in Icarus
# -----------------------------------------------------------------------------
# Each prints its figure last; a bench that stops early prints none and fails.
LOGIC_OUT := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/logic)
LOGIC_SIM  = vvp -n $(LOGIC_OUT)/$@.vvp $(1) > $(LOGIC_OUT)/$@.log; status=$$?; \
	cat $(LOGIC_OUT)/$@.log; test $$status -eq 0 && grep -q '^$(2) = ' $(LOGIC_OUT)/$@.log

logic_bench:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -Wall -o $(LOGIC_OUT)/$@.vvp rtl/sar_sequencer.sv model/sar_adc_model.sv \
		benches/logic/sar_sequencer_tb.sv
	$(call LOGIC_SIM,+model_parameters=tests/cases/logic_bench_model.txt,failures)

logic_reset:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -Wall -o $(LOGIC_OUT)/$@.vvp rtl/sar_sequencer.sv benches/logic/sar_sequencer_reset_tb.sv
	$(call LOGIC_SIM,,unknown_outputs)

# -----------------------------------------------------------------------------
# CDAC layout and its picture
# -----------------------------------------------------------------------------
# Always redrawn: the script is the source, and a stale GDS would pass a check
# that the script no longer meets.
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/layout
	rm -f build/layout/cdac.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/cdac.tcl </dev/null > build/layout/magic.log 2>&1 \
		|| { tail -5 build/layout/magic.log; exit 1; }
	test -s build/layout/cdac.gds

plots: setup layout
	$(PYTHON) layout/plot_layout.py

# The datasheet's curves, from the records of the last sign-off run
figures: setup
	$(PYTHON) doc/plot_figures.py build/signoff/sar_adc/spec doc/plots

# -----------------------------------------------------------------------------
# Own measurement of LU.b and wide-line spacing
# -----------------------------------------------------------------------------
# The drawn CDAC holds its drivers, so its cell must contain Activ.
rules: setup layout
	$(PYTHON) rules/layout_rules.py build/layout/cdac.gds cdac --require Activ

# -----------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow, products in build/flow
# -----------------------------------------------------------------------------
flow:
	bash flow/run_flow.sh

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout
	signoff run $(CONFIG)

sim: setup rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# -----------------------------------------------------------------------------
# Longer runs outside CI, recorded in the README
# -----------------------------------------------------------------------------
# Fixed-seed mismatch: the whole circuit at tt, the comparator at both extremes.
mismatch: setup rtl layout
	signoff sim $(CONFIG) conversion --corner tt --samples 8 --out build/mismatch/conversion
	signoff sim $(CONFIG) comparator --corner ss_cold,ff_hot --samples 30 --out build/mismatch/comparator

# Each block's shortest bench at the crossings of the specification's ranges.
CROSSINGS := ss_cold_hv,ss_hot,ff_hot_lv,ss_pass_bcs,ff_pass_wcs

crossings: setup rtl layout
	signoff sim corners/crossings.toml sampling_switch comparator droop --corner $(CROSSINGS) --out build/crossings/blocks
	signoff sim corners/cdac_crossings.toml cdac_settle --corner $(CROSSINGS) --out build/crossings/cdac

# Whole-circuit staircases against the model, one corner after the other;
# each run holds two ngspice decks at once.
RAMP_CORNERS := tt ss_cold
RAMP_OUT     ?= build/ramps

ramps: setup rtl layout
	for corner in $(RAMP_CORNERS); do \
		signoff sim $(CONFIG) ramps --corner $$corner -j 1 --out $(RAMP_OUT)/$$corner || exit 1; \
	done

clean:
	rm -rf build
