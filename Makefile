SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

VENV := build/venv
PYTHON := $(VENV)/bin/python3
HOST_PYTHON := $(shell command -v python3)
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PDK_ROOT ?= /opt/pdk

# Every target, and the benches that signoff starts, run the project's own Python packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL_BUILD := build/rtl
COSIM_RUN := build/seq_cosim

.PHONY: all venv tables rtl rtl-test cosim-test test clean

all: venv rtl tables

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

rtl: $(RTL_BUILD)/cyclic_seq.vvp

# d_cosim loads this image from $ROOT/build/rtl in every bench
$(RTL_BUILD)/cyclic_seq.vvp: rtl/cyclic_seq.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

$(RTL_BUILD)/tb_cyclic_seq.vvp: rtl/tb_cyclic_seq.sv rtl/cyclic_seq.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

tables: venv
	$(PYTHON) design/gmid.py

# A missing figure counts as a failure, as does a non-zero one
rtl-test: $(RTL_BUILD)/tb_cyclic_seq.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/tb_cyclic_seq.log
	grep -q '^failures = 0$$' $(RTL_BUILD)/tb_cyclic_seq.log
	grep -q '^reset_unknowns = 0$$' $(RTL_BUILD)/tb_cyclic_seq.log

# The sequencer inside ngspice through d_cosim, as every converter bench loads it. $ROOT is
# replaced here as the sign-off runs do in a deck's text, and a missing count is a failure.
cosim-test: $(RTL_BUILD)/cyclic_seq.vvp
	rm -rf $(COSIM_RUN)
	mkdir -p $(COSIM_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(COSIM_RUN)/
	sed 's|\$$ROOT|$(CURDIR)|g' rtl/seq.spice > $(COSIM_RUN)/seq.spice
	sed 's|\$$ROOT/rtl/seq.spice|seq.spice|; s|\$$ROOT|$(CURDIR)|g' rtl/seq_cosim_tb.sp > $(COSIM_RUN)/seq_cosim_tb.sp
	cd $(COSIM_RUN) && PDK=ihp-sg13g2 $(NGSPICE) -b seq_cosim_tb.sp 2>&1 | tee seq_cosim_tb.log
	! grep -q -i -E 'unable to open|mismatched|error' $(COSIM_RUN)/seq_cosim_tb.log
	grep -q '^failures = 0$$' $(COSIM_RUN)/seq_cosim_tb.log

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(RTL_BUILD) $(COSIM_RUN)

# the main job: every configuration in signoff/, each run whole even when one before it fails
.PHONY: signoff
signoff: all
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status
