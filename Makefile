# =============================================================================
# Makefile  Build, test and sign-off of the SAR ADC macro
# =============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIG  := signoff/sar_adc.toml
BENCH   ?= conversion
CORNER  ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup rtl test signoff sim clean

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done:
	apt-get update -qq
	apt-get install -y -qq make python3 python3-venv
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest
	touch $@

# -----------------------------------------------------------------------------
# Sequencer for d_cosim
# -----------------------------------------------------------------------------
rtl: build/rtl/sar_sequencer_cosim.vvp

build/rtl/sar_sequencer_cosim.vvp: rtl/sar_sequencer.sv benches/cosim/sar_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	signoff run $(CONFIG)

sim: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
