# ============================================================================
# Makefile    build, main run and tests of frisk-gyrator
# ============================================================================

SHELL    := /bin/bash
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/filter.toml
CORES    ?= $(shell nproc)

.PHONY: all setup build tables waveforms layout extracted tune test unit signoff logic flow crossings montecarlo pending clean

all: build

include rtl/Makefile.inc

# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build: rtl tables waveforms layout extracted

tables: build/sizing/gmid_tt.csv

build/sizing/gmid_tt.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --out build/sizing

waveforms: build/waveforms/.done

build/waveforms/.done: model/waveform.py
	$(PYTHON) model/waveform.py --all --out build/waveforms
	touch $@

layout: build/gds/gm_cell.gds

build/gds/gm_cell.gds: layout/gm_cell.py
	$(PYTHON) layout/gm_cell.py

# The extraction with each device's fingers as one instance, which every
# position of the ladder simulates: on the first drawing a closed-loop run at
# tt, band 4 took 13 minutes in place of 20, and moved the cutoff by 0.04%
# and the ripple by 0.01 dB against Magic's own netlist.
extracted: build/extracted/gm_cell_merged.spice

build/extracted/gm_cell_merged.spice: build/gds/gm_cell.gds cells/gm_cell.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/gm_cell.toml gm_cell
	$(PYTHON) layout/merge_fingers.py build/extracted/gm_cell.spice $@

# The committed picture of the layout, made by the same script.
doc/gm_cell_layout.png: layout/gm_cell.py
	$(PYTHON) layout/gm_cell.py --png $@

# ----------------------------------------------------------------------------
# Main run: closed-loop tuning at typical, band 4
# ----------------------------------------------------------------------------
tune: setup build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at band=4 --at cap_scale=1.0 --at temp=27 \
	    --at vdd=1.8 --at vdd_dig=1.8 --out build/tune
	$(PYTHON) benches/plot_vctrl.py build/tune doc/vctrl_tt_band4.png --until 12e-6

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: setup build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Both configurations run, and either verdict fails the target. Each run's
# wall time and CPU seconds (its own and its simulators') are printed.
signoff:
	status=0; \
	TIMEFORMAT="time of signoff run $(CONFIG): %R s wall, %U s user, %S s system, on $(CORES) cores"; \
	time $(SIGNOFF) run $(CONFIG) -j $(CORES) || status=1; \
	TIMEFORMAT="time of signoff run signoff/gm_cell.toml: %R s wall, %U s user, %S s system, on $(CORES) cores"; \
	time $(SIGNOFF) run signoff/gm_cell.toml -j $(CORES) || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/design_notes.rst
# ----------------------------------------------------------------------------
# Each block's shortest bench, and the loop at bands 2 and 4, at the crossings
# of the specified ranges. The loop takes each crossing's own temperature and
# supply by --at. The loop's crossings of temperature and supply ran in CI
# until CI outgrew its time; they now run only here.
CROSSINGS := ss_hot,ff_cold,ff_hot_low,ss_passives_low,ff_passives_high

crossings: build
	$(SIGNOFF) sim benches/sweeps/crossings.toml gm detector startup ladder tuning vhold bias \
	    --corner $(CROSSINGS) --samples 0 -j $(CORES) --out build/crossings/blocks
	for crossing in ss_hot:85:1.62 ff_cold:0:1.98 ff_hot_low:85:1.62 ss_passives_low:0:1.62 ff_passives_high:85:1.98; do \
	    corner=$${crossing%%:*}; rest=$${crossing#*:}; temp=$${rest%%:*}; supply=$${rest#*:}; \
	    $(SIGNOFF) sim benches/sweeps/crossings.toml loop --corner $$corner \
	        --at temp=$$temp --at vdd=$$supply --at vdd_dig=$$supply --at band=2,4 --at cap_scale=1.0 \
	        -j $(CORES) --out build/crossings/loop_$$corner || exit 1; \
	done

# The closed loop at ss_cold, band 4, with 30 fixed-seed mismatch samples.
montecarlo: build
	$(SIGNOFF) sim benches/sweeps/montecarlo.toml loop --corner ss_cold \
	    --at temp=0 --at vdd=1.62 --at vdd_dig=1.62 --at band=4 --at cap_scale=1.0 \
	    -j $(CORES) --out build/montecarlo

# The sequencer's testbench and reset test, and its flow, as the sign-off
# runs them.
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/run.py

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
