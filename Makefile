# TEAL receive slice
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist/rx_slice.spice
CELLS := $(wildcard cells/*.spice) $(wildcard top/*.spice)

.PHONY: all netlist schematic test lane-typ lane-shift signoff plots clean

all: netlist

# rx_slice from its schematic, with the kit's xschemrc
netlist: $(NETLIST)

$(NETLIST): xschem/rx_slice.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o $(CURDIR)/$(@D) rx_slice.sch
	@grep -q '^\.subckt rx_slice ' $@ || { echo "netlist of rx_slice is missing or cut off"; rm -f $@; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist of rx_slice has no .ends"; rm -f $@; exit 1; }

# symbols and the rx_slice schematic, written from the cells' port lists
schematic:
	$(PYTHON) scripts/xschem_gen.py

test: netlist
	$(PYTHON) -m pytest -q tests

# whole lane at the typical corner, printing its figures
lane-typ: netlist
	signoff sim signoff/teal.toml lane --corner typ

# the same lane with the transmitter half a unit interval late: the printed sampling offset must
# move by 0.5 UI and errors must appear
lane-shift: netlist
	LANE_SHIFT_UI=0.5 signoff sim signoff/teal.toml lane --corner typ

signoff: netlist
	signoff run signoff/teal.toml

plots:
	$(PYTHON) scripts/plot_channel.py

clean:
	rm -rf build
