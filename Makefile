# ==============================================================================
# Makefile -- SPOQI build, tests and sign-off
# ==============================================================================
CELLS   := sh int1 int2 comp dac clkgen
SOURCES := $(wildcard xschem/*.sch xschem/*.sym) xschemrc scripts/netlist.tcl

.PHONY: all netlist test signoff clean

all: netlist

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------
netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: $(SOURCES)
	tclsh scripts/netlist.tcl $*

clean:
	rm -rf build
