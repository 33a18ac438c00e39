# ----------------------------------------------------------------------------
# Makefile  netlists, decimator build, tests and sign-off
# ----------------------------------------------------------------------------
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlist rtl test signoff clean

all: netlist rtl

# xschem leaves
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@

# decimator for d_cosim
rtl: build/rtl/iq_decimator.vvp

build/rtl/iq_decimator.vvp: rtl/iq_decimator.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build
