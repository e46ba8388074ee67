# gulchop: the modulator at typical (make) and the tests with sign-off (make test)

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/gulchop.sim.modulator/spec/modulator/tt
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all modulator test pytest antenna signoff corners layout layout-plot flow records phases clean

all: modulator

# modulator at tt, figures and plot under build/modulator
modulator: layout
	mkdir -p build/modulator
	$(SIGNOFF) sim signoff/gulchop.toml modulator --corner tt | tee build/modulator/figures.txt
	$(PYTHON) -m model.plot $(RUN)/modulator.dat build/modulator/modulator.png --input 0.5 --avdd 3.3 --dvdd 1.2

test: pytest antenna signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, and each log is printed whole
# when all are done. A configuration that fails fails the target.
signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	mkdir -p build
	@status=0; pids=; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/$$(basename $$config .toml).log; done; \
	exit $$status

# every bench at every corner of the configuration, outside CI
corners: layout
	$(SIGNOFF) run signoff/gulchop.toml --only spec -v | tee build/corners.txt

# integ1 from the kit's PCells, and its picture in doc
layout:
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/integ1.py build/gds/integ1.gds

# the drawn block's configuration reads the GDS
signoff: layout

# the kit's antenna rules on the drawn integ1, which signoff does not check
antenna: layout
	$(LAYOUT_PYTHON) layout/antenna.py build/gds/integ1.gds build/antenna

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/integ1.gds doc/integ1_layout.png

# the decimator through the kit's OpenROAD flow, outside sign-off (build/flow)
flow:
	bash flow/run.sh

# the model's longer records and the datasheet curves, outside CI: doc/records.md and its PNGs.
# A corner's model bench runs only while its parameters are missing, all four at once with one thread each.
records: layout
	mkdir -p build/records
	for corner in tt ss_hot ff_cold ss_cold; do \
		folder=build/records/$$corner; \
		test -f $$folder/spec/model/$$corner/parameters.json \
			-a -f $$folder/spec/model_noise/$${corner}_temp_105/command.log && continue; \
		rm -f $$folder.status; \
		echo "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo ' with uncommitted changes')" > $$folder.commit; \
		( start=$$(date +%s); \
		  $(SIGNOFF) sim signoff/gulchop.toml model model_noise --corner $$corner -j 1 --out $$folder > $$folder.log 2>&1; \
		  status=$$?; echo "exit $$status after $$(( $$(date +%s) - start )) s" > $$folder.status ) & \
	done; wait
	$(PYTHON) -m model.records build/records doc

# clkgen's edges at every corner of both configurations, one clkgen_phases run each, into the
# committed table that the integrator benches and the model read (benches/clock_timing.txt), outside
# CI. The table is written from whatever ran, and a missed row still fails the target.
phases:
	rm -rf build/phases
	mkdir -p build/phases
	@status=0; $(SIGNOFF) sim crossings/gulchop_crossings.toml clkgen_phases --samples 0 -j 1 \
		--corner $$($(PYTHON) -m benches.clock_table corners) --out build/phases/run > build/phases/run.txt 2>&1 || status=1; \
		cat build/phases/run.txt; \
		$(PYTHON) -m benches.clock_table write build/phases/run/spec/clkgen_phases || status=1; \
		exit $$status

clean:
	rm -rf build

# Each block's shortest bench once at the crossings of the ranges, outside CI. The mismatch
# rows stay at their own corner, so the crossings run without samples.
CROSSINGS := ss_cold,ff_hot_low,ff_wcs_cold,ss_bcs_hot,ff_hot_high,ss_avdd_high_dvdd_low,ff_avdd_low_dvdd_high
CROSSING_BENCHES := bias_op loops settle comparator_decision clkgen_phases levelshift_delay

.PHONY: crossings
crossings:
	mkdir -p build/crossings
	status=0; for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim crossings/gulchop_crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 2 \
			--out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 || status=1; \
		cat build/crossings/$$bench.txt; \
	done; exit $$status

# The offset row's 20 samples where the switches' charge is largest, beside tt, and the comparator's
# offset with the same seeds, outside CI (doc/offset_conditions.md)
OFFSET_CORNERS := tt,ff_cold,ff_hot_high

.PHONY: offset-worst
offset-worst: layout
	mkdir -p build/offset_worst
	echo "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo ' with uncommitted changes')" > build/offset_worst/commit
	status=0; \
	$(SIGNOFF) sim crossings/gulchop_crossings.toml comparator_decision --corner $(OFFSET_CORNERS) --samples 20 -j 8 \
		--out build/offset_worst/comparator > build/offset_worst/comparator.txt 2>&1 || status=1; \
	$(SIGNOFF) sim crossings/gulchop_crossings.toml offset --corner $(OFFSET_CORNERS) --samples 20 -j 8 \
		--out build/offset_worst/offset > build/offset_worst/offset.txt 2>&1 || status=1; \
	$(PYTHON) benches/offset_conditions.py build/offset_worst doc/offset_conditions.md || status=1; \
	cat doc/offset_conditions.md; exit $$status

# settle and the model bench at both ends of the bias current's tolerance (IBIAS 10 uA +/-10 %,
# an on-chip reference) at every corner of the configuration, outside CI: doc/bias_tolerance.md.
# The benches take IBIAS as .param ibias, which --at sets after the deck.
IBIAS_ENDS := 9u,11u

.PHONY: bias-tolerance
bias-tolerance: layout
	rm -rf build/bias_tolerance; mkdir -p build/bias_tolerance
	echo "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo ' with uncommitted changes')" > build/bias_tolerance/commit
	start=$$(date +%s); \
	$(SIGNOFF) sim signoff/gulchop.toml settle model --at ibias=$(IBIAS_ENDS) -j 2 \
		--out build/bias_tolerance/run > build/bias_tolerance/run.txt 2>&1; status=$$?; \
	echo "exit $$status after $$(( $$(date +%s) - start )) s" > build/bias_tolerance/status; \
	cat build/bias_tolerance/run.txt; \
	$(PYTHON) -m model.bias_tolerance build/bias_tolerance doc/bias_tolerance.md && exit $$status
