CONFIG := signoff/ook_tx.toml
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
MAGIC ?= magic
KLAYOUT ?= klayout

STIMULUS := tests/cases/prbs7_50mbps.spice tests/cases/prbs7_100mbps.spice

.PHONY: all deps stream stimulus test meas-test signoff gds layout-plot blocks keying channel idle stream100 match model logic flow crossings plots clean

all: stream

# python packages the measurement code and its tests import
deps:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

stream: deps $(STIMULUS) gds
	$(SIGNOFF) sim $(CONFIG) stream --corner $(CORNER) --samples 0

stimulus: $(STIMULUS)

tests/cases/prbs7_50mbps.spice: meas/prbs.py
	$(PYTHON) -m meas.prbs --rate 50e6 --lead 100e-9 --tail 60e-9 --edge 100e-12 --name vdata --plus data_src > $@

tests/cases/prbs7_100mbps.spice: meas/prbs.py
	$(PYTHON) -m meas.prbs --rate 100e6 --lead 100e-9 --tail 60e-9 --edge 100e-12 --name vdata --plus data_src > $@

test: meas-test signoff

meas-test: deps
	$(PYTHON) -m pytest -q tests

# the drawn core's run is short and uses three cores, so it runs beside the macro's and its
# report is printed after it
signoff: $(STIMULUS) gds
	mkdir -p build
	status=0; \
	$(SIGNOFF) run signoff/tx_core.toml > build/signoff-tx_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	cat build/signoff-tx_core.log; \
	exit $$status

# the drawn core, from the kit's Magic generators
gds: build/gds/tx_core.gds

build/gds/tx_core.gds: layout/tx_core.tcl
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tx_core.tcl < /dev/null > build/gds/tx_core.log 2>&1
	test -s $@ || { tail -20 build/gds/tx_core.log; exit 1; }

# its picture for the datasheet
layout-plot: doc/tx_core_layout.png

doc/tx_core_layout.png: build/gds/tx_core.gds layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=build/gds/tx_core.gds -rd png=$@

# single benches at one corner, while designing
keying stress channel idle stream100 match model: gds
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# the trim search through the stock OpenROAD flow
# the trim search's testbench and reset test, once
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --samples 0

flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt --samples 0

# block benches of the design review, at tt and ss_cold
BLOCK_BENCHES := stack_gm switch_ron damp_ron driver_delay driver_idle core_tank

blocks: gds
	for bench in $(BLOCK_BENCHES); do \
	  for corner in tt ss_cold; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

# keying, stress and channel at the crossings of the supply, temperature and passive ranges,
# and idle at the hot ones; outside ci, recorded in the datasheet
CROSSINGS := ss_cold_cap_low,ss_hot_cap_low,ff_hot_cap_high,ff_cold_high_supply_cap_high,ff_hot_low_supply,ff_hot_low_supply_cap_high,tt_low_supply,tt_high_supply,ss_cold_high_supply,ff_cold_high_supply,ff_cold_low_supply
HOT_CROSSINGS := ss_hot_cap_low,ff_hot_cap_high,ff_hot_low_supply,ff_hot_low_supply_cap_high
JOBS ?= 4

# a crossing that misses a row still runs the rest, and the target fails at the end
crossings: $(STIMULUS) gds
	status=0; \
	$(SIGNOFF) sim benches/crossings.toml keying stress channel --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/run || status=1; \
	$(SIGNOFF) sim benches/crossings.toml idle --corner $(HOT_CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/idle || status=1; \
	exit $$status

# datasheet plots, from the run folders of the last make signoff
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py build/signoff/ook_tx/spec

clean:
	rm -rf build
