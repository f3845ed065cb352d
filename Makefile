PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := qvco bias detector comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/intaq.toml

.PHONY: all netlists logic sequencer stimuli layout layout-plot setup test wake signoff crossings clean

all: netlists logic stimuli layout

# SCHEMATIC NETLISTS
# xschem needs its folder under HOME, and several netlisters started together
# must keep their undo buffer in memory.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	test -s $@

# DRAWN CORE
# Magic draws the qvco core from its Tcl script into build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/qvco.mag

build/layout/qvco.mag: $(wildcard layout/*.tcl)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/qvco.tcl > magic.log 2>&1
	test -s $@

# The committed picture of the layout, made from the built cell's GDS.
layout-plot: build/layout/qvco.mag scripts/layout_png.py
	cd build/layout && printf 'load qvco\ngds write qvco.gds\nquit -noprompt\n' > gds.tcl \
	  && magic -dnull -noconsole -rcfile $(MAGICRC) gds.tcl > gds.log 2>&1
	test -s build/layout/qvco.gds
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/qvco.gds --cell qvco \
	  --layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -o doc/qvco_layout.png

# SEQUENCER
# Yosys scripts do not expand PDK_ROOT, so the kit's typical Liberty is linked
# into the build folder.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

logic: build/logic/sequencer.spice build/logic/sequencer.vvp

build/logic/sequencer.json: rtl/sequencer.sv syn/sequencer.ys
	mkdir -p build/logic
	ln -sf $(LIBERTY) build/logic/cells.lib
	yosys -q -l build/logic/yosys.log -s syn/sequencer.ys

build/logic/sequencer.spice: build/logic/sequencer.json scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< --library $(CELL_SPICE) -o $@

build/logic/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# The logic testbench around the model and the reset tests on the RTL and the
# synthesised netlist, in build/sequencer.
sequencer:
	verif/sequencer.sh

# TESTBENCH STIMULI
# Start-up noise of the wake-up testbenches: 18.9 pA/rtHz is the tank noise
# current that the noise testbench reads at tt. The windows follow BIAS_EN in
# the first two wake-ups. Each PWL point is a breakpoint, so the samples are
# 100 ps apart (5 GHz of band, above the carrier), which takes 15% off the
# wake-up run at ff against 50 ps.
stimuli: build/bench/wake_noise.spice build/bench/wake_sense_noise.spice

build/bench/wake_noise.spice: scripts/noise_pwl.py Makefile
	mkdir -p build/bench
	$(PYTHON) scripts/noise_pwl.py --density 18.9e-12 --step 100e-12 \
	  --windows 100e-9:300e-9,1545e-9:1745e-9 --seed 1 --names noise_i noise_q -o $@

# The wrong-sense testbench draws its noise from another seed.
build/bench/wake_sense_noise.spice: scripts/noise_pwl.py Makefile
	mkdir -p build/bench
	$(PYTHON) scripts/noise_pwl.py --density 18.9e-12 --step 100e-12 \
	  --windows 80e-9:280e-9,580e-9:780e-9,1075e-9:1275e-9 --seed 2 --names noise_i noise_q -o $@

# CHECKS
setup:
	$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt \
	  || $(PYTHON) -m pip install -q --break-system-packages -r requirements.txt

test: setup all
	$(PYTHON) -m pytest -q tests

wake: setup all
	signoff sim $(CONFIG) wake --corner tt

signoff: setup all
	signoff run $(CONFIG)

# CROSSINGS
# Each block's shortest testbench at the crossings of the specification's
# ranges, outside CI. Corners run side by side with make -j, one ngspice each.
# The logs go to build/crossings and the figures are recorded by hand in
# doc/crossings.rst.
CROSSING_CORNERS := ss ff_hot_low ff_cold_high ss_passives_low ff_passives_high
CROSSING_BENCHES := startup detect quad tune wake

crossings: setup all
	$(MAKE) $(foreach corner,$(CROSSING_CORNERS),build/crossings/$(corner).done)

build/crossings/%.done:
	mkdir -p build/crossings/$*
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $* --samples 0 -j 1 \
	    --out build/crossings/$*/$$bench > build/crossings/$$bench.$*.log 2>&1 \
	    || echo "failed: $$bench at $*"; \
	done
	touch $@

clean:
	rm -rf build
