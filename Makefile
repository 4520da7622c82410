SIGNOFF ?= signoff
TCLSH ?= tclsh
IVERILOG ?= iverilog

RTL := rtl/offload_ctrl.sv

.PHONY: all rtl stimulus layout test signoff check clean

all: rtl stimulus layout

rtl: build/rtl/offload_ctrl.vvp

stimulus: build/stim/function.inc

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/tia_core.gds

build/layout/tia_core.gds: layout/tia_core.tcl
	mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/tia_core.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s $@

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
