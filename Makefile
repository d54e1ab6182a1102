# sar8 build, tests and benches

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := sar_bootstrap sar_cdac sar_comparator sar_clkgen sar_timer sar_bitlatch sar_flaglatch
NETLISTS := $(CELLS:%=build/%.spice)
BACKEND := build/sar8_backend.vvp
MAIN := build/main

.PHONY: all netlists test main signoff clean

all: netlists $(BACKEND) layout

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
# The sine bench's own script runs at the typical corner (tt, 1.8 V, 27 C) on the schematic
# netlists, with the kit's model header and startup file, so that it judges no row. A failed
# simulation or measurement still stops it with a non-zero exit.
main: all
	@mkdir -p $(MAIN)
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $(MAIN)/.spiceinit
	printf '* tt\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n' > $(MAIN)/header.spice
	sed -e '/^\.end$$/d' $(NETLISTS) > $(MAIN)/cells.spice
	SIGNOFF_DIR=$(CURDIR)/$(MAIN) SIGNOFF_HEADER=$(CURDIR)/$(MAIN)/header.spice \
	SIGNOFF_NETLIST=$(CURDIR)/$(MAIN)/cells.spice SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
	SPICE_USERINIT_DIR=$(CURDIR)/$(MAIN) $(PYTHON) benches/sine.py --rate 16e6 --plot doc/sine_tt_spectrum.png

# Whole sign-off, as CI runs it
signoff: all
	signoff run signoff/sar8.toml

clean:
	rm -rf build

# Drawn layouts and their pictures
# Every script layout/sar_*.tcl draws one cell.
.PHONY: layout doc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/sar_*.tcl))

layout: $(DRAWN:%=build/layout/%.mag)

# Draw one cell; Magic writes the .gds beside the .mag
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep '$*:' build/layout/$*.log
	@test -s $@ && test -s build/layout/$*.gds || { echo "Magic wrote no layout of $*"; exit 1; }

doc: $(DRAWN:%=doc/%.png)

# Picture one cell with KLayout
doc/%.png: build/layout/%.mag layout/layout_png.py
	klayout -zz -r layout/layout_png.py -rd gds=build/layout/$*.gds -rd png=$@

# Crossed corners, outside CI
# Each block's shortest bench once at the five crossed corners, into build/corners.
.PHONY: corners
corners: all
	bash scripts/corners.sh

# Near-threshold sweep, outside CI
# The near-threshold bench at tt, slow and fast, one corner after another, into build/nearthr.
.PHONY: nearthr
nearthr: all
	status=0; for corner in tt slow fast; do \
	  signoff sim benches/longer/sar8_nearthr.toml nearthr --corner $$corner --out build/nearthr/$$corner || status=1; \
	done; exit $$status
