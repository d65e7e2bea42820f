CONFIG := signoff/makvic.toml
CORNER ?= tt
BENCH ?= channel
RUNS ?= build/signoff/makvic/spec
PYTHON ?= python3
PLOT_RUN ?= $(RUNS)
JOBS ?= 4
CROSSINGS := ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
CORE := integrator trim_array comp latch
CROSSING_BENCHES := bias_startup stability trim integrator_mirror comp window_shrink midcode
SUPPLY_CORNERS := ss_low_hot,ss_high_cold,ss_high_hot,ff_low_cold,ff_hot_low,ff_high_cold

.PHONY: setup channel sim sizing lowend crossings startup_corners layout rules test pytest signoff plots clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# MAIN JOB
channel: setup layout
	signoff sim $(CONFIG) channel --corner $(CORNER)

# ONE BENCH AT ONE CORNER
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MISMATCH SEEDS AT 0.05 V, OUTSIDE CI
lowend:
	signoff sim bench/mismatch/lowend.toml lowend --corner tt --samples 20 -j $(JOBS)

# RANGE CROSSINGS, OUTSIDE CI
crossings:
	signoff sim bench/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/crossings

# START-UP AT THE SUPPLY AND TEMPERATURE CORNERS, OUTSIDE CI
startup_corners:
	signoff sim bench/crossings/crossings.toml startup --corner $(SUPPLY_CORNERS) --samples 0 -j $(JOBS) --out build/signoff/startup_corners

# SIZING TABLES
sizing:
	$(PYTHON) bench/sizing/gmid.py
	$(PYTHON) bench/sizing/comp_delay.py

# DRAWN CORE
layout:
	$(PYTHON) -m layout.draw

rules: layout
	$(PYTHON) -m layout.rules $(addprefix build/gds/,$(addsuffix .gds,$(CORE)))
	$(PYTHON) -m layout.trim_array build/gds/trim_array.gds

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/$$name.signoff.log; \
	  tail -n 1 build/$$name.signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: setup layout pytest rules signoff

plots:
	$(PYTHON) -m pip install -q matplotlib
	PLOT_RUN="$(PLOT_RUN)" $(PYTHON) -m makvic.plots $(RUNS) $(CORNER)

clean:
	rm -rf build
