SIGNOFF ?= signoff
TCLSH ?= tclsh
IVERILOG ?= iverilog

RTL := rtl/offload_ctrl.sv

.PHONY: all rtl stimulus test signoff check clean

all: rtl stimulus

rtl: build/rtl/offload_ctrl.vvp

stimulus: build/stim/function.inc

build/rtl/offload_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL)

build/stim/function.inc: scripts/function.tcl scripts/ppm.tcl scripts/measure.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/function.tcl stimulus $@

test: all
	$(TCLSH) tests/test_measure.tcl
	$(TCLSH) tests/test_cases.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
