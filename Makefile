# TEAL receive slice
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist/rx_slice.spice
CELLS := $(wildcard cells/*.spice) $(wildcard top/*.spice)

.PHONY: all netlist layout test lane-typ lane-shift cid signoff plots clean logic synth reset-test jtol-sweep crossed crossed-slice \
	vco-temp ring-noise logic-temperature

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

# oscillator core from the kit's PCells; the GDS is built, never committed
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/vco_core.gds

build/gds/vco_core.gds: layout/vco_core.py
	@mkdir -p $(@D)
	klayout -zz -r layout/vco_core.py

test: netlist synth reset-test
	$(PYTHON) -m pytest -q tests

# whole lane at the typical corner, printing its figures
lane-typ: netlist
	signoff sim signoff/teal.toml lane --corner typ

# the same lane with the transmitter half a unit interval late: the printed sampling offset must
# move by 0.5 UI and errors must appear
lane-shift: netlist
	LANE_SHIFT_UI=0.5 signoff sim signoff/teal.toml lane --corner typ

# ring drift through 72 identical digits at typ and both slow corners; CI runs typ alone
cid: netlist
	@failed=""; \
	for corner in typ slow_hot slow_cold; do \
	  signoff sim signoff/teal.toml cid --corner $$corner || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "cid: corners that failed:$$failed"; exit 1; fi

signoff: netlist
	signoff run signoff/teal.toml

plots: layout
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_schematic.py
	$(PYTHON) scripts/plot_layout.py

# logic: self-checking bench around the closed-loop model, synthesis and reset test
RTL := $(addprefix rtl/,rx_word.sv rx_bbpd.sv rx_ref_pd.sv rx_loop_filter.sv rx_band_search.sv \
	rx_sequencer.sv rx_prbs_check.sv rx_regs.sv rx_watchdog.sv rx_logic.sv)

logic:
	$(PYTHON) tests/logic/run.py

# lock held from -40 to 105 C and back on the model's tt, ss and ff drift, not part of CI
logic-temperature:
	@mkdir -p build/logic-temperature
	set -o pipefail; $(PYTHON) tests/logic/temperature.py --workers $(JOBS) | tee build/logic-temperature/result.txt

# Yosys with read_slang built in; abc can hang on a long TMPDIR
synth:
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_slang $(RTL); synth -top rx_logic; \
	  select -assert-none t:\$$dlatch* t:\$$adlatch* t:\$$_DLATCH* t:\$$_SR_*; check -assert; stat" \
	  > build/synth/stat.txt
	@echo "synth: rx_logic, no latch, no error"

reset-test:
	@mkdir -p build/reset
	iverilog -g2012 -o build/reset/reset.vvp $(RTL) tests/logic/reset_tb.sv
	vvp -n build/reset/reset.vvp | tee build/reset/reset.log
	@grep -q '^RESET TEST PASS$$' build/reset/reset.log

# jitter tolerance over a finer amplitude grid, not part of CI
jtol-sweep:
	$(PYTHON) -m model.loop figures --sweep --params $(or $(PARAMS),tests/cases/logic_params.json) --build build/jtol-sweep

# short block benches at the crossed corners of benches/crossed.toml, not part of CI
CROSSED := ss_bcs_cold ff_wcs_hot ff_bcs_hot slow_hot_vcc_high fast_cold_vcc_low sf_cold

crossed: netlist
	@set -o pipefail; failed=""; \
	for corner in $(CROSSED); do \
	  for bench in cml2cmos deser vco front cmos_deser bias; do \
	    signoff sim benches/crossed.toml $$bench --corner $$corner || failed="$$failed $$bench@$$corner"; \
	  done; \
	  signoff sim benches/crossed.toml sampler --corner $$corner --samples 0 || failed="$$failed sampler@$$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossed: runs that failed:$$failed"; exit 1; fi

# the whole slice at its worst crossing: stress at 2.625 V and both temperature ends, and the lane,
# at ff_bcs_hot (about 45 CPU minutes), not part of CI
crossed-slice: netlist
	@mkdir -p build/crossed-slice
	@set -o pipefail; failed=""; \
	signoff sim benches/crossed.toml stress --corner ff_bcs_hot --at vcc=2.625 --at temp=-40,105 \
	  | tee build/crossed-slice/stress.txt || failed="$$failed stress"; \
	signoff sim benches/crossed.toml lane --corner ff_bcs_hot \
	  | tee build/crossed-slice/lane.txt || failed="$$failed lane"; \
	if [ -n "$$failed" ]; then echo "crossed-slice: runs that failed:$$failed"; exit 1; fi

# oscillator at fixed codes at -40, 25 and 105 C on each process corner, not part of CI
VCO_TEMP_CORNERS := typ slow fast
JOBS ?= 2

vco-temp:
	@mkdir -p build/vco-temp
	@set -o pipefail; failed=""; \
	for corner in $(VCO_TEMP_CORNERS); do \
	  signoff sim -j $(JOBS) benches/oscillator.toml vco_temp --corner $$corner --at temp=-40,25,105 \
	    | tee build/vco-temp/$$corner.txt || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "vco-temp: corners that failed:$$failed"; exit 1; fi

# the ring's phase noise from a seeded transient-noise run at typ, against the model's estimate
ring-noise:
	@mkdir -p build/ring-noise
	set -o pipefail; signoff sim -j 1 benches/oscillator.toml ring_noise --corner typ | tee build/ring-noise/typ.txt

clean:
	rm -rf build
