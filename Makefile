# =============================================================================
# Makefile -- build, test and sign-off targets of chosenedge
# =============================================================================

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIG  := signoff/chosenedge.toml
TYPICAL := tt_0p70V_25C
RTL     := $(wildcard rtl/*.sv)
SW      := $(wildcard sw/*.cpp sw/*.hpp)

export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv rtl synth sw test loop loop-behavioural line stdc div power model logic signoff wire2x clean

all: venv rtl synth sw

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

rtl: build/rtl/ce_logic.vvp

build/rtl/ce_logic.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s ce_logic -o $@ $(RTL)

synth: build/rtl/synth.log

build/rtl/synth.log: $(RTL)
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang $(RTL); synth -top ce_logic; stat"

# -----------------------------------------------------------------------------
# Bring-up library
# -----------------------------------------------------------------------------

sw: build/sw/libce_bringup.so

build/sw/libce_bringup.so: $(SW)
	mkdir -p build/sw
	g++ -std=c++17 -O2 -fPIC -shared -Wall -Wextra -Werror -o $@ $(filter %.cpp,$(SW))

# -----------------------------------------------------------------------------
# Tests and benches
# -----------------------------------------------------------------------------

test: venv rtl sw
	$(PYTHON) -m pytest -q tests

loop: venv
	signoff sim $(CONFIG) loop --corner $(TYPICAL)

loop-behavioural: venv
	signoff sim $(CONFIG) loop_behavioural --corner $(TYPICAL)

line stdc div power model logic: venv
	signoff sim $(CONFIG) $@ --corner $(TYPICAL)

signoff: all
	signoff run $(CONFIG)

# Layout stand-in: every row with local wire loads doubled
wire2x: all
	signoff run $(CONFIG) -D wire=0.30f --out build/signoff/wire2x

clean:
	rm -rf build
