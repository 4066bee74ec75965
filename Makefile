SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PDK_ROOT ?= /opt/pdk

RTL_BUILD := build/rtl
DEMO_RUN := build/cosim_demo

.PHONY: all tables rtl rtl-test cosim-demo test clean

all: rtl tables

rtl: $(RTL_BUILD)/cyclic_seq.vvp

# d_cosim loads this image from $ROOT/build/rtl in every bench
$(RTL_BUILD)/cyclic_seq.vvp: rtl/cyclic_seq.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

$(RTL_BUILD)/tb_cyclic_seq.vvp: rtl/tb_cyclic_seq.sv rtl/cyclic_seq.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

tables:
	$(PYTHON) design/gmid.py

# A missing figure counts as a failure, as does a non-zero one
rtl-test: $(RTL_BUILD)/tb_cyclic_seq.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/tb_cyclic_seq.log
	grep -q '^failures = 0$$' $(RTL_BUILD)/tb_cyclic_seq.log
	grep -q '^reset_unknowns = 0$$' $(RTL_BUILD)/tb_cyclic_seq.log

# By hand, $ROOT is replaced here as the sign-off runs do in a deck's text
cosim-demo: $(RTL_BUILD)/cyclic_seq.vvp
	rm -rf $(DEMO_RUN)
	mkdir -p $(DEMO_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(DEMO_RUN)/
	sed 's|\$$ROOT|$(CURDIR)|g' rtl/seq.spice > $(DEMO_RUN)/seq.spice
	sed 's|\$$ROOT/rtl/seq.spice|seq.spice|; s|\$$ROOT|$(CURDIR)|g' rtl/cosim_demo.sp > $(DEMO_RUN)/cosim_demo.sp
	cd $(DEMO_RUN) && PDK=ihp-sg13g2 $(NGSPICE) -b cosim_demo.sp 2>&1 | tee cosim_demo.log
	! grep -q -i -E 'unable to open|mismatched|error' $(DEMO_RUN)/cosim_demo.log

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(RTL_BUILD) $(DEMO_RUN)

# the main job: every check of the specification, slow (about an hour on eight cores)
.PHONY: signoff
signoff: all
	signoff run signoff/adc.toml
