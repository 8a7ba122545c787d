# ============================================================================
# Makefile    build, main run and tests of frisk-gyrator
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/filter.toml
CORES    ?= $(shell nproc)

.PHONY: all setup build tables waveforms tune test unit signoff pending clean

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
build: rtl tables waveforms

tables: build/sizing/gmid_tt.csv

build/sizing/gmid_tt.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --out build/sizing

waveforms: build/waveforms/.done

build/waveforms/.done: model/waveform.py
	$(PYTHON) model/waveform.py --all --out build/waveforms
	touch $@

# ----------------------------------------------------------------------------
# Main run: closed-loop tuning at typical, band 4
# ----------------------------------------------------------------------------
tune: setup build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at band=4 --at cap_scale=1.0 --out build/tune
	$(PYTHON) benches/plot_vctrl.py build/tune doc/vctrl_tt_band4.png --until 12e-6

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: setup build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(CORES)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
