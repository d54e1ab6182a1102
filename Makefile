# sar8 build, tests and benches

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := sar_bootstrap sar_cdac sar_comparator sar_clkgen sar_timer sar_bitlatch sar_flaglatch
NETLISTS := $(CELLS:%=build/%.spice)
BACKEND := build/sar8_backend.vvp
RUNS := build/signoff/sar8.sim.sine/spec/sine/tt

.PHONY: all netlists test main signoff clean

all: netlists $(BACKEND)

netlists: $(NETLISTS)

# Netlist one leaf cell
# xschem comments out the top .subckt line, so the sed below restores it.
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# Compile the back end for d_cosim
$(BACKEND): rtl/sar8_backend.sv sim/sar8_backend_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ -s sar8_backend_cosim $^

# Measurement tests
test: all
	$(PYTHON) -m pytest -q tests

# Main job: sine at typical, SNDR and spectrum
main: all
	signoff sim signoff/sar8.toml sine --corner tt
	$(PYTHON) -m sar8meas.sine sine_waves.txt --first 1 --count 64 --cycles 31 --vdd 1.8 --run $(RUNS) --plot doc/sine_tt_spectrum.png

# Whole sign-off, as CI runs it
signoff: all
	signoff run signoff/sar8.toml

clean:
	rm -rf build
