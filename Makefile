# ---------------------------------------------------------------------------
# Makefile: tsense set-up, tests and design runs
# ---------------------------------------------------------------------------
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/tsense.toml
SIM     := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG)
export PDK_ROOT ?= /opt/pdk
export TMPDIR   ?= /tmp

.PHONY: all setup main test unit signoff layout rules buffer picture area plots gmid strings dr1 dr8 r1-open crossings \
        record-model-linearity record-model-corners record-mismatch record-startup-hold record-acquisition times

all: test

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
$(VENV)/ready: Makefile
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet pytest numpy gdstk matplotlib
	touch $@

setup: $(VENV)/ready

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------
main: setup
	$(SIM) trim --corner tt --samples 0
	$(PYTHON) scripts/show_sweep.py build/signoff/tsense.sim.trim/spec/trim/tt/trim_sweep.csv

test: layout rules unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# Both configurations run whole even when the first one fails.
signoff: setup layout
	status=0; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/buffer.toml || status=1; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG) || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Buffer layout
# ---------------------------------------------------------------------------
layout: setup
	$(PYTHON) scripts/draw_buffer.py

rules: layout
	$(PYTHON) scripts/check_rules.py build/gds/buffer.gds

buffer: layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/buffer.toml

picture: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/buffer.gds doc/buffer_layout.png

# The blocks not drawn yet are scaled by the drawn buffer's packing factor.
area: layout
	$(PYTHON) scripts/estimate_area.py build/gds/buffer.gds

# ---------------------------------------------------------------------------
# Datasheet plots from the sign-off run
# ---------------------------------------------------------------------------
plots: setup
	$(PYTHON) scripts/plot_datasheet.py build/signoff/tsense --out doc/plots

# ---------------------------------------------------------------------------
# Run time of the sign-off runs, summed over each bench's run folders
# ---------------------------------------------------------------------------
times: setup
	$(PYTHON) scripts/run_times.py build/signoff/tsense
	$(PYTHON) scripts/run_times.py build/signoff/buffer

# ---------------------------------------------------------------------------
# Generated sources
# ---------------------------------------------------------------------------
gmid: setup
	$(PYTHON) scripts/gmid.py build/gmid --markdown doc/gmid_tables.md

strings: setup
	$(PYTHON) scripts/gen_trim_string.py

# ---------------------------------------------------------------------------
# Design runs, recorded in doc/design_runs.md
# ---------------------------------------------------------------------------
dr1: setup
	$(SIM) core_state --corner tt --at temp=-40,60,125

dr8: setup
	$(SIM) core_state --corner tt,slow_cold,fast_hot --at temp=-40,60,125 --at vdd=3.0,3.6

# R1 left open on a copy of the circuits: the core cannot hold, and an enable
# onto a bus charged to 1.2 V must leave the bus undriven.
r1-open: setup layout
	rm -rf build/r1_open
	mkdir -p build/r1_open
	cp -r circuits build/r1_open/
	cd build/r1_open && patch -p1 -s < ../../tests/faults/r1_open.patch
	$(SIM) undriven --corner tt -D blocks=build/r1_open/circuits

# ---------------------------------------------------------------------------
# Corner crossings, recorded in doc/crossings.md
# ---------------------------------------------------------------------------
CROSS   := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim crossings/crossings.toml
CORNERS := slow_cold,fast_hot_3v0,tt_wcs,tt_bcs,slow_cold_bcs,fast_hot_wcs

# Every bench runs even when an earlier one misses a row.
crossings: setup layout
	status=0; \
	for bench in core_state wakeup kick loop margin disabled; do \
	    $(CROSS) $$bench --corner $(CORNERS) -j 6 || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------------------
# Records too long for CI, recorded in doc/records.md
# ---------------------------------------------------------------------------
# Each record stamps the commit, runs signoff sim into its own folder and
# writes its section to build/records/NAME.md. A sim that fails still gets
# its section, since the summary lists the runs that failed; the summary's
# own status ends the recipe.
RECORDS := build/records
JOBS    ?= 3

record-model-linearity: setup layout
	mkdir -p $(RECORDS)
	$(PYTHON) -m tsense.records stamp $(RECORDS)/linearity.stamp
	status=0; $(SIM) model --corner tt --out $(RECORDS)/linearity \
	    > $(RECORDS)/linearity.log 2>&1 || status=$$?; \
	cat $(RECORDS)/linearity.log; \
	$(PYTHON) scripts/record_linearity.py $(RECORDS)/linearity/spec/model/tt --work $(RECORDS)/linearity_sweeps \
	    --stamp $(RECORDS)/linearity.stamp --command "make $@" --status $$status > $(RECORDS)/linearity.md; \
	summary=$$?; cat $(RECORDS)/linearity.md; exit $$summary

record-model-corners: setup layout
	mkdir -p $(RECORDS)
	$(PYTHON) -m tsense.records stamp $(RECORDS)/corners.stamp
	status=0; $(SIM) model --corner tt,slow_cold,fast_hot --samples 5 -j $(JOBS) --out $(RECORDS)/corners \
	    > $(RECORDS)/corners.log 2>&1 || status=$$?; \
	cat $(RECORDS)/corners.log; \
	$(PYTHON) scripts/record_corners.py $(RECORDS)/corners/spec/model --corners tt,slow_cold,fast_hot --samples 5 \
	    --stamp $(RECORDS)/corners.stamp --sim-log $(RECORDS)/corners.log --command "make $@" --status $$status \
	    > $(RECORDS)/corners.md; \
	summary=$$?; cat $(RECORDS)/corners.md; exit $$summary

record-mismatch: setup layout
	mkdir -p $(RECORDS)
	$(PYTHON) -m tsense.records stamp $(RECORDS)/mismatch.stamp
	status=0; $(SIM) trim --corner tt --samples 100 -j $(JOBS) --out $(RECORDS)/mismatch \
	    > $(RECORDS)/mismatch.log 2>&1 || status=$$?; \
	cat $(RECORDS)/mismatch.log; \
	$(PYTHON) scripts/record_mismatch.py $(RECORDS)/mismatch/spec/trim --corner tt --samples 100 \
	    --stamp $(RECORDS)/mismatch.stamp --sim-log $(RECORDS)/mismatch.log --command "make $@" --status $$status \
	    > $(RECORDS)/mismatch.md; \
	summary=$$?; cat $(RECORDS)/mismatch.md; exit $$summary

# The hold_macro bench has no CI row, so records/startup_hold.toml gives it
# one with samples. HOLD_SAMPLES=3 makes a short trial of the target.
HOLD_SAMPLES ?= 100
HOLD := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim records/startup_hold.toml

record-startup-hold: setup layout
	mkdir -p $(RECORDS)
	$(PYTHON) -m tsense.records stamp $(RECORDS)/startup_hold.stamp
	status=0; $(HOLD) hold_macro --corner tt --at temp=-40 --samples $(HOLD_SAMPLES) -j $(JOBS) --out $(RECORDS)/startup_hold \
	    > $(RECORDS)/startup_hold.log 2>&1 || status=$$?; \
	cat $(RECORDS)/startup_hold.log; \
	$(PYTHON) scripts/record_startup_hold.py $(RECORDS)/startup_hold/spec/hold_macro --corner tt_temp_-40.0 --samples $(HOLD_SAMPLES) \
	    --stamp $(RECORDS)/startup_hold.stamp --sim-log $(RECORDS)/startup_hold.log --command "make $@" --status $$status \
	    > $(RECORDS)/startup_hold.md; \
	summary=$$?; cat $(RECORDS)/startup_hold.md; exit $$summary

# The acquisition bench has no CI row, so records/acquisition.toml gives it
# two stretch rows, which leave out 1000 ns at 1 MS/s. A combination that
# misses 1 mV is printed as missed, and a run that fails ends the recipe
# with an error.
ACQUIRE := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim records/acquisition.toml

record-acquisition: setup layout
	mkdir -p $(RECORDS)
	$(PYTHON) -m tsense.records stamp $(RECORDS)/acquisition.stamp
	status=0; $(ACQUIRE) acquisition --corner tt,slow_cold,fast_hot -j 2 --out $(RECORDS)/acquisition \
	    > $(RECORDS)/acquisition.log 2>&1 || status=$$?; \
	cat $(RECORDS)/acquisition.stamp $(RECORDS)/acquisition.log $(RECORDS)/acquisition/spec/table.md; \
	exit $$status
