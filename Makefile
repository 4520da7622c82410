SIGNOFF ?= signoff
TCLSH ?= tclsh
IVERILOG ?= iverilog
OPENVAF ?= openvaf

RTL := rtl/offload_ctrl.sv

.PHONY: all rtl stimulus layout reduced model test signoff check clean

all: rtl stimulus layout reduced model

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
LAYOUT_BLOCKS := tia_core tia_loads cmfb servo offload window bias

layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds)

reduced: $(LAYOUT_BLOCKS:%=build/reduced/%.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/add_extblock.py
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	test -s $@
	$(PYTHON_EXE) layout/add_extblock.py $@

# The receiver's runs take each drawn block's extraction with its fingers merged and its
# dummies dropped, which evaluates as many MOS devices as the schematic has.
build/reduced/%.spice: build/layout/%.gds signoff/%.toml cells/%.spice scripts/reduce_netlist.tcl
	mkdir -p $(dir $@)
	$(SIGNOFF) extract signoff/$*.toml
	$(TCLSH) scripts/reduce_netlist.tcl build/extracted/$*.spice $@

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
	$(TCLSH) tests/test_reduce.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out signoff/nislume.toml,$(CONFIGS))

# The receiver's configuration starts first. The drawn blocks' own configurations, which take
# seconds each, follow one after another at a lower priority beside it, so they take the cores
# that the receiver's runs leave idle and stay off the function runs' path.
signoff: all
	mkdir -p build/logs
	status=0; \
	$(SIGNOFF) run signoff/nislume.toml > build/logs/nislume.log 2>&1 & receiver=$$!; \
	for config in $(BLOCK_CONFIGS); do \
	    nice -n 10 $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$receiver || status=1; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

check: test signoff

clean:
	rm -rf build

# CROSSINGS AND MISMATCH
# Outside CI. Each command leaves its table in spec/table.md under its own folder.

CORES ?= 4
CROSSING_BENCHES := bias_startup_block cmfb_loop_block servo_loop_block window_step offload_noise

.PHONY: crossings crossings-power-down mismatch

# tia_op reads a device's gm, which only the schematic keeps.
crossings: rtl stimulus layout
	status=0; \
	$(SIGNOFF) sim benches/crossings.toml tia_op --schematic -j $(CORES) --out build/crossings/probes || status=1; \
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j $(CORES) --out build/crossings/blocks || status=1; \
	$(SIGNOFF) sim benches/crossings.toml ac cutoff -j $(CORES) --out build/crossings/receiver || status=1; \
	exit $$status

crossings-power-down: rtl stimulus layout
	$(SIGNOFF) sim benches/crossings.toml startup --corner ss_3v6_0c,ff_3v0_70c -j 2 --out build/crossings/power_down

# The function runs are listed first so that they start first, because each takes about 20 minutes.
mismatch: rtl stimulus layout
	$(SIGNOFF) sim benches/mismatch.toml function offset cutoff -j $(CORES) --out build/mismatch

# WAKE FROM POWER-DOWN
# Outside CI. The deck holds the code itself and needs the controller's build only because
# nislume.spice loads it.

WAKE_CORNERS := tt,slow_cold,slow_hot,fast_cold

.PHONY: wake

wake: rtl
	$(SIGNOFF) sim benches/blocks.toml wake_blocks --corner $(WAKE_CORNERS) -j 4 --out build/wake

.PHONY: layout-png

layout-png: layout
	for block in $(LAYOUT_BLOCKS); do \
	    $(PYTHON_EXE) layout/render_png.py build/layout/$$block.gds doc/$$block.png $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp 600 || exit 1; \
	done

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
