# ==============================================================================
# Makefile -- SPOQI build, tests and sign-off
# ==============================================================================
CELLS   := sh int1 int2 comp dac clkgen
SOURCES := $(wildcard xschem/*.sch xschem/*.sym) xschemrc scripts/netlist.tcl

.PHONY: all netlist cosim test tones signoff tone-scan crossed hold clean

all: netlist cosim

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------
netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: $(SOURCES)
	tclsh scripts/netlist.tcl $*

# ------------------------------------------------------------------------------
# Sequencer for the transient
# ------------------------------------------------------------------------------
cosim: build/cosim/spoqi_cosim

build/cosim/spoqi_cosim: rtl/spoqi_seq.sv benches/spoqi_cosim.sv scripts/cosim.tcl
	tclsh scripts/cosim.tcl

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

clean:
	rm -rf build
