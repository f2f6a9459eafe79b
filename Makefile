# ------------------------------------------------------------------------------
# Makefile: builds, main job and tests of blucaldac
# ------------------------------------------------------------------------------
# Everything is written under build/ (git-ignored). Needs no HOME.

BUILD    ?= build
IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

RTL      := rtl/bcd_cal.sv

.PHONY: all rtl-test cosim layout clean run test pytest signoff decks setup
all: rtl-test cosim layout

# ---------------------------------------------------------------- logic bench
# vvp -N: the bench's $stop on a failure exits with code 1.
RTL_TB := $(BUILD)/rtl/tb_bcd_cal.vvp

rtl-test: $(RTL_TB)
	$(VVP) -N $(RTL_TB)

$(RTL_TB): rtl/tb_bcd_cal.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ rtl/tb_bcd_cal.sv $(RTL)

# ---------------------------------------------------------------- d_cosim
# `ngspice vlnggen` names the library after the first argument ending in .v
# (a .sv name gives the default verilated.so), so the source is copied to
# bcd_cal.v; the top is bcd_cal_cosim (31-bit output words, see bcd_cal.sv).
# vlnggen quits with status 0 on a failure: the library's existence is the
# check. Verilator builds with its own flags (-Os) and make -j 1.
COSIM_LIB := $(BUILD)/cosim/bcd_cal.so

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cp $(RTL) $(BUILD)/cosim/bcd_cal.v
	cd $(BUILD)/cosim && $(NGSPICE) vlnggen -- --top-module bcd_cal_cosim \
	  bcd_cal.v < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; \
	  echo "cosim: $@ was not built"; exit 1; }

# ---------------------------------------------------------------- layout
# The drawn array (Magic Tcl): GDS, .mag cells and its extraction.
layout:
	$(MAKE) -C layout

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------- main job
PYTHON  ?= python3
SIGNOFF ?= signoff

# Python packages the benches and tests import (numpy; pytest for the tests;
# matplotlib for the plots). Needs no HOME.
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

# One calibration at tt without mismatch, its phases shown as they come, then
# the figures and build/run/static_tt.png.
run: setup cosim layout
	$(PYTHON) benches/main_run.py

decks:
	$(PYTHON) benches/make_decks.py

# ---------------------------------------------------------------- tests
pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/: the drawn array's own (DRC, LVS, pex, its
# row, its fault) runs beside the DAC's, whose benches simulate the array's
# extraction. The array's log is printed after the DAC's.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: cosim layout
	@mkdir -p $(BUILD); rm -f $(BUILD)/signoff-*.log; rc=0; \
	for c in $(filter-out signoff/blucaldac.toml,$(CONFIGS)); do \
	  ( $(SIGNOFF) run $$c > $(BUILD)/signoff-$$(basename $$c .toml).log 2>&1; \
	    echo $$? > $(BUILD)/signoff-$$(basename $$c .toml).rc ) & \
	done; \
	$(SIGNOFF) run signoff/blucaldac.toml || rc=1; \
	wait; \
	for c in $(filter-out signoff/blucaldac.toml,$(CONFIGS)); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat $(BUILD)/signoff-$$n.log; \
	  [ "$$(cat $(BUILD)/signoff-$$n.rc 2>/dev/null)" = 0 ] || rc=1; \
	done; \
	exit $$rc

test: pytest rtl-test signoff
