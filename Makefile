# zarbiq build and test entry points

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias ota cmfb vgswitch tgate driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/zarbiq.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt
JOBS ?= 8
CROSSING_BENCHES := startup ota_gain cmfb loop switch
CROSSING_CORNERS := ss_hot_low,ff_cold_high,ff_hot_low,sf_cold_low,sf_hot_low,fs_cold_low,fs_hot_low,ss_passives_bcs,ff_passives_wcs
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist venv step check model-check bench crossings clean layout layout-png \
	sweeps sweep-model sweep-level thd-transistor offset-transistor plots plot-step plot-gain plot-spectrum plot-charge

all: netlist

# NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# PYTHON
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@touch $@

# DESIGN RUNS
step: netlist venv
	signoff sim $(CONFIG) step --corner tt

bench: netlist venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each block's shortest bench once at the crossings, without mismatch samples; outside CI, results go into doc/crossings.md
crossings: netlist venv
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--out build/crossings 2>&1 | tee build/crossings.log

# LAYOUT
layout: build/layout/integ1.gds build/layout/integ2.gds build/layout/bias.gds build/layout/driver.gds \
	build/layout/zarbiq.gds build/layout/top_loads.spice

build/layout/%.gds: layout/%.tcl layout/integrator.tcl layout/amplifier.tcl layout/geometry.tcl layout/build.tcl
	@mkdir -p build/layout
	LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/layout/$*.log 2>&1 || { tail -5 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Magic leaves EXTBlock and rhigh's nSD out of its resistors, so they are added after it writes
build/layout/bias.gds: layout/bias.tcl layout/geometry.tcl layout/build.tcl scripts/resistor_layers.py | $(VENV)/.installed
	@mkdir -p build/layout
	LAYOUT_CELL=bias magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/layout/bias.log 2>&1 || { tail -5 build/layout/bias.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	$(PYTHON) scripts/resistor_layers.py $@ || { rm -f $@; exit 1; }

# Magic writes the rppd without its EXTBlock, which the resistor script adds in place
build/layout/driver.gds: layout/driver.tcl layout/geometry.tcl layout/build.tcl scripts/resistor_layers.py | $(VENV)/.installed
	@mkdir -p build/layout
	LAYOUT_CELL=driver magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/layout/driver.log 2>&1 || { tail -5 build/layout/driver.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	$(PYTHON) scripts/resistor_layers.py $@ || { rm -f $@; exit 1; }

# the top reads its blocks' GDS and lists its own wires beside its own
build/layout/zarbiq.gds: layout/zarbiq.tcl layout/geometry.tcl layout/build.tcl build/layout/integ1.gds \
		build/layout/integ2.gds build/layout/bias.gds build/layout/driver.gds
	LAYOUT_CELL=zarbiq magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/layout/zarbiq.log 2>&1 || { tail -5 build/layout/zarbiq.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# the top's wiring cell extracted alone, split at the loop breaks for the benches that need it,
# and the phase lines' whole wiring for the switch benches
build/layout/top_loads.spice: build/layout/zarbiq.gds layout/extract_top.tcl scripts/top_loads.py scripts/symmetry.py
	@mkdir -p build/layout/wiring
	cd build/layout/wiring && TOP_GDS=$(CURDIR)/build/layout/zarbiq.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/extract_top.tcl > extract.log 2>&1 || { tail -5 extract.log; exit 1; }
	python3 scripts/top_loads.py build/layout/wiring/zarbiq_wiring.spice build/layout/zarbiq_wires.tsv \
		--blocks integ1=build/layout/wiring/integ1.spice integ2=build/layout/wiring/integ2.spice --out $@

layout-png: build/layout/integ1.gds build/layout/integ2.gds build/layout/bias.gds build/layout/driver.gds \
		build/layout/zarbiq.gds venv
	$(PYTHON) scripts/layout_png.py build/layout/integ1.gds doc/integ1.png
	$(PYTHON) scripts/layout_png.py build/layout/integ2.gds doc/integ2.png --cell integ2
	$(PYTHON) scripts/layout_png.py build/layout/bias.gds doc/bias.png --cell bias
	$(PYTHON) scripts/layout_png.py build/layout/driver.gds doc/driver.png --cell driver
	$(PYTHON) scripts/layout_png.py build/layout/zarbiq.gds doc/zarbiq.png --cell zarbiq --width 900

# TESTS
check: venv model-check
	$(PYTHON) -m pytest -q tests

# The model's own testbench against the capacitor plan, in Icarus
model-check: venv
	$(PYTHON) scripts/model_run.py tests/cases/model/ideal.params --selftest

# LONG SWEEPS
# Outside CI and make check; results go into doc/sweeps.md. SWEEP_PARAMS lists the model's
# parameter files, one a corner, and SPECTRUM_PARAMS the one at fast_hot. STEP_RUNS lists
# step run folders whose fits the gain plot adds.
SWEEP_CORNERS := tt slow_cold fast_hot
SWEEP_PARAMS ?=
SPECTRUM_PARAMS ?=
STEP_RUN ?= build/signoff/zarbiq
STEP_RUNS ?=
GAIN_TABLES ?= build/sweeps/gain.tsv

sweeps: sweep-model sweep-level

sweep-model: venv
	@test -n "$(SWEEP_PARAMS)" || { echo "SWEEP_PARAMS names no parameter file"; exit 1; }
	$(PYTHON) scripts/sweeps.py gain $(SWEEP_PARAMS) --out build/sweeps/gain.tsv
	$(PYTHON) scripts/sweeps.py thd $(SWEEP_PARAMS) --out build/sweeps/thd.tsv

sweep-level: netlist layout venv
	$(PYTHON) scripts/sweeps.py level $(SWEEP_CORNERS) --out build/sweeps/level.tsv

# THD on transistors at the two extreme corners, about an hour of one core each
thd-transistor: netlist layout venv
	signoff sim benches/sweeps.toml sine_thd --corner slow_cold,fast_hot -j 2 --out build/thd_transistor \
		2>&1 | tee build/thd_transistor.log

# Output offset on transistors: the step record under the offset row's 30 seeds at tt, about
# ten minutes of one core each
offset-transistor: netlist layout venv
	signoff sim benches/sweeps.toml offset_record --corner tt --samples 30 -j $(JOBS) --out build/offset_transistor \
		2>&1 | tee build/offset_transistor.log

# DATASHEET PLOTS
plots: plot-step plot-gain plot-spectrum plot-charge

plot-step: venv
	$(PYTHON) scripts/plots.py step $(STEP_RUN) --out doc/step.png

plot-gain: venv
	$(PYTHON) scripts/plots.py gain $(GAIN_TABLES) --steps $(STEP_RUNS) --out doc/gain.png

plot-spectrum: venv
	@test -n "$(SPECTRUM_PARAMS)" || { echo "SPECTRUM_PARAMS names no parameter file"; exit 1; }
	$(PYTHON) scripts/plots.py spectrum $(SPECTRUM_PARAMS) --out doc/thd_spectrum.png

plot-charge: venv
	$(PYTHON) scripts/plots.py charge build/sweeps/level.tsv --params $(SWEEP_PARAMS) --out doc/charge_level.png

clean:
	rm -rf build
