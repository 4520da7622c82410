SIGNOFF ?= signoff
TCLSH ?= tclsh
IVERILOG ?= iverilog
OPENVAF ?= openvaf

RTL := rtl/offload_ctrl.sv

.PHONY: all rtl stimulus layout model test signoff check clean

all: rtl stimulus layout model

rtl: build/rtl/offload_ctrl.vvp

stimulus: build/stim/function.inc build/stim/startup.inc

model: build/model/nislume.osdi

build/model/nislume.osdi: model/nislume.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Each drawn block is one Magic script, layout/BLOCK.tcl, which sources layout/draw.tcl.
LAYOUT_BLOCKS := tia_core servo

layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/add_extblock.py
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	test -s $@
	$(PYTHON_EXE) layout/add_extblock.py $@

build/rtl/offload_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL)

build/stim/function.inc: scripts/function.tcl scripts/ppm.tcl scripts/measure.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/function.tcl stimulus $@

build/stim/startup.inc: scripts/startup.tcl scripts/ppm.tcl scripts/measure.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/startup.tcl stimulus $@

test: all
	$(TCLSH) tests/test_measure.tcl
	$(TCLSH) tests/test_startup.tcl
	$(TCLSH) tests/test_cases.tcl
	$(TCLSH) tests/test_model.tcl
	$(TCLSH) tests/test_logic.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, so the core's checks stay off the function run's path.
signoff: all
	mkdir -p build/logs
	status=0; jobs=""; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

check: test signoff

clean:
	rm -rf build

# CROSSINGS AND MISMATCH
# Outside CI. Each command leaves its table in spec/table.md under its own folder.

CORES ?= 4
CROSSING_BENCHES := bias_startup_block tia_op cmfb_loop_block servo_loop_block window_step offload_noise

.PHONY: crossings crossings-power-down mismatch

crossings: rtl stimulus
	status=0; \
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --schematic -j $(CORES) --out build/crossings/blocks || status=1; \
	$(SIGNOFF) sim benches/crossings.toml ac cutoff -j $(CORES) --out build/crossings/receiver || status=1; \
	exit $$status

crossings-power-down: rtl stimulus
	$(SIGNOFF) sim benches/crossings.toml startup --corner ss_3v6_0c,ff_3v0_70c -j 2 --out build/crossings/power_down

# The function runs are listed first so that they start first, because each takes about 20 minutes.
mismatch: rtl stimulus
	$(SIGNOFF) sim benches/mismatch.toml function offset cutoff -j $(CORES) --out build/mismatch

.PHONY: layout-png

layout-png: build/layout/tia_core.gds
	$(PYTHON_EXE) layout/render_png.py $< doc/tia_core.png $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp 600

# DATASHEET PLOTS
# Drawn from the folder of a finished sign-off run, outside CI.

RUN ?= build/signoff/nislume

.PHONY: plots

plots:
	$(TCLSH) scripts/datasheet_plots.tcl $(RUN) doc/plots

# CONTROLLER FLOW
# The stock OpenROAD flow on the controller, as the flow bench runs it; results in build/flow.

.PHONY: flow

flow:
	$(TCLSH) flow/offload_ctrl.tcl
