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

# decimator reset bench; the log must end in a clean count
.PHONY: logic
logic: build/logic/tb_reset.vvp
	vvp -n $< > build/logic/tb_reset.log; status=$$?; cat build/logic/tb_reset.log; \
	  test $$status -eq 0 && \
	  grep -qx 'reset_unknowns = 0' build/logic/tb_reset.log && \
	  grep -qx 'failures = 0' build/logic/tb_reset.log && \
	  grep -Eqx 'words_checked = [1-9][0-9]*' build/logic/tb_reset.log

build/logic/tb_reset.vvp: tests/logic/tb_reset.sv rtl/iq_decimator.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^
