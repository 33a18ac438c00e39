# ----------------------------------------------------------------------------
# Makefile  netlists, layouts, decimator build, tests and sign-off
# ----------------------------------------------------------------------------
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CONFIGS  := $(wildcard signoff/*.toml)
PACKAGES := numpy scipy matplotlib pytest

# The sign-off post scripts call python3, so the environment's comes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# The kit's xschemrc takes the kit from PDK, and xschem keeps its state
# under HOME, which is empty in CI.
export PDK := ihp-sg13g2

.PHONY: all venv netlist layout extracted caps-png rtl logic test signoff check convert long cpu robust crossings soa clean

all: netlist rtl

# Python environment of the measurement scripts
venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@touch $@

# xschem leaves
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@

# drawn cells
# Magic exits 0 after a script error, so the old GDS is removed first and
# the new one must exist.
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl $(wildcard layout/common/*.tcl)
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -n 20 build/layout/$*.log; exit 1; }

# The OTA's extraction with its fingers merged into the schematic's
# devices, for the whole-circuit runs once they start with it
extracted: build/extracted/ota_fingers.spice

build/extracted/ota_fingers.spice: build/layout/ota.gds build/netlist/ota.spice layout/fingers.py | venv
	signoff extract signoff/ota.toml ota
	$(PYTHON) -m layout.fingers build/extracted/ota.spice $@

# plot of the three arrays, with the Python that carries KLayout
caps-png: layout
	$(PYTHON_EXE) layout/caps_png.py

# decimator for d_cosim
rtl: build/rtl/iq_decimator.vvp

build/rtl/iq_decimator.vvp: rtl/iq_decimator.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# tests and sign-off
test: venv logic
	$(PYTHON) -m pytest -q tests

signoff: venv netlist rtl layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# whole-circuit conversion at tt: bitstream, words and spectrum
convert: venv netlist rtl layout
	signoff sim signoff/elebpsd.toml tracking --corner tt --at dc=0.75 --samples 0 \
	  --out build/convert/run
	$(PYTHON) -m meas.convert $$(dirname $$(find build/convert/run -name samples.txt | head -n 1)) \
	  --out build/convert

# the function run, which does not fit CI, at tt
long: venv netlist rtl layout
	signoff sim benches/long.toml function_long --corner tt --samples 0 --out build/long/function_long

# Newton iterations of the tracking deck over 16 us after its wait, at
# three corners side by side
cpu: venv netlist rtl layout
	$(PYTHON) -m meas.cpu --out build/cpu

# every whole-circuit deck at ss_cold from three excitation phases
robust: venv netlist rtl layout
	benches/robust.sh ss_cold build/robust 25 115 205

# block and cell benches at the crossing corners, two runs at a time
CROSSINGS        := ss_cold,ff_hot_low,ss_bcs,ff_wcs
CROSSING_BENCHES := swtg inmux ota_ac ota_loop integrator clkgen comparator bitreg lshift dac
CROSSING_JOBS    ?= 2

crossings: venv netlist layout
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  -j $(CROSSING_JOBS) --out build/crossings/run
	$(PYTHON) -m meas.crossings build/crossings/run --corners $(CROSSINGS) \
	  --out build/crossings/table.rst

# power window at ff_hot against the SOA limits of the sg13_hv cards
soa: venv netlist rtl layout
	signoff sim benches/soa.toml soa --corner ff_hot --samples 0 -j 1 --out build/soa/run
	cp build/soa/run/spec/soa/ff_hot/soa.csv build/soa/soa.csv
	$(PYTHON) -m meas.soa build/soa/run/spec/soa/ff_hot --summary build/soa/table.rst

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

# Only the reset figure is printed for sign-off, because the words that the
# reset bench checks come from its own count, not from the model.
.PHONY: logic-reset
logic-reset:
	@mkdir -p build/logic
	@$(MAKE) -s logic > build/logic/make.log 2>&1 || { cat build/logic/make.log >&2; exit 1; }
	@grep -x 'reset_unknowns = [0-9]*' build/logic/tb_reset.log

build/logic/tb_reset.vvp: tests/logic/tb_reset.sv rtl/iq_decimator.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^
