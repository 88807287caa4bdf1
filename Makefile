# ==============================================================================
# Makefile -- SPOQI build, tests and sign-off
# ==============================================================================
CELLS   := sh int1 int2 comp dac clkgen
SOURCES := $(wildcard xschem/*.sch xschem/*.sym) xschemrc scripts/netlist.tcl
LAYOUT  := $(wildcard layout/*.tcl)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist cosim flow layout merged layout-png test tones signoff tone-scan crossed hold model-share \
        datasheet plots area clean

all: netlist cosim layout merged

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------
netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: $(SOURCES)
	tclsh scripts/netlist.tcl $*

# ------------------------------------------------------------------------------
# First integrator layout
# ------------------------------------------------------------------------------
layout: build/layout/int1.gds

# Magic exits 0 after a script error, so the old GDS is removed first and a
# failed script leaves none behind.
build/layout/int1.gds: $(LAYOUT)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl > build/layout.log 2>&1 \
		|| { tail -20 build/layout.log; exit 1; }
	test -s $@

# Magic's netlist of the drawn int1 (signoff extract, matched to the schematic
# and named as it) with each group of parallel fingers and MIM units as one
# device of m units. The modulator benches simulate this one; int1's own
# sign-off simulates Magic's netlist as it is.
merged: build/merged/int1.spice

build/merged/int1.spice: build/layout/int1.gds build/xschem/int1.spice scripts/merge_fingers.tcl
	signoff extract signoff/int1.toml int1
	tclsh scripts/merge_fingers.tcl build/extracted/int1.spice $@

# The picture in doc/ is committed; this remakes it
layout-png: build/layout/int1.gds
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/int1.gds -rd png=doc/int1_layout.png

# ------------------------------------------------------------------------------
# Sequencer for the transient
# ------------------------------------------------------------------------------
cosim: build/cosim/spoqi_cosim

build/cosim/spoqi_cosim: rtl/spoqi_seq.sv benches/spoqi_cosim.sv scripts/cosim.tcl
	tclsh scripts/cosim.tcl

# ------------------------------------------------------------------------------
# Sequencer through the OpenROAD flow, into build/flow
# ------------------------------------------------------------------------------
flow:
	tclsh flow/flow.tcl

# ------------------------------------------------------------------------------
# Tests, main transient and sign-off
# ------------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

tones: all
	signoff sim signoff/spoqi.toml tones --corner tt

signoff: all
	tclsh scripts/signoff.tcl

# ------------------------------------------------------------------------------
# Sweeps outside CI, recorded in the design notes
# ------------------------------------------------------------------------------
tone-scan:
	tclsh scripts/tone_scan.tcl 32 1.5
	tclsh scripts/tone_scan.tcl 64 0.4

crossed: all
	tclsh scripts/crossed.tcl

hold: all
	signoff sim signoff/outside/hold.toml int1_hold --corner tt

model-share: all
	signoff sim signoff/outside/share.toml model_share --corner tt

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# The tables come from the values.csv of a whole sign-off run. Another run can
# be named, e.g. make datasheet SIGNOFF_RUNS=../clone/build/signoff
# DATASHEET_RUN="the clean-clone CI run at 08bcc9a".
SIGNOFF_RUNS  ?= build/signoff
DATASHEET_RUN ?= make signoff in build/ at $(shell git rev-parse --short HEAD)

datasheet:
	tclsh scripts/datasheet.tcl -run "$(DATASHEET_RUN)" -output doc/datasheet_tables.rst \
		signoff/spoqi.toml $(SIGNOFF_RUNS)/spoqi/spec/values.csv \
		signoff/int1.toml $(SIGNOFF_RUNS)/int1/spec/values.csv \
		signoff/schematic.toml $(SIGNOFF_RUNS)/schematic/spec/values.csv

# Runs int1_settle, int1_loop and model at typical first: about 5 CPU minutes
# and 5 minutes on 8 cores, the model's block runs two at a time. Debian's
# matplotlib serves Debian's own interpreter, which need not be the python3
# first on PATH.
PLOT_PYTHON := /usr/bin/python3

plots: all
	$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || apt-get install -y python3-matplotlib
	signoff sim signoff/spoqi.toml int1_settle --corner tt
	signoff sim signoff/spoqi.toml int1_loop --corner tt
	signoff sim signoff/spoqi.toml model --corner tt
	$(PLOT_PYTHON) scripts/plots.py build/signoff doc

# Device area of every cell, scaled by int1's drawn area of 250 x 285 um
area: netlist
	tclsh scripts/device_area.tcl int1 71250 $(CELLS:%=build/xschem/%.spice)

clean:
	rm -rf build
