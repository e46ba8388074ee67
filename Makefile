# gulchop: the modulator at typical (make) and the tests with sign-off (make test)

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/gulchop.sim.modulator/spec/modulator/tt

.PHONY: all modulator test pytest signoff corners clean

all: modulator

# modulator at tt, figures and plot under build/modulator
modulator:
	mkdir -p build/modulator
	$(SIGNOFF) sim signoff/gulchop.toml modulator --corner tt | tee build/modulator/figures.txt
	$(PYTHON) -m model.plot $(RUN)/modulator.dat build/modulator/modulator.png --input 0.5 --avdd 3.3 --dvdd 1.2

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# every bench at every corner of the configuration, outside CI
corners:
	$(SIGNOFF) run signoff/gulchop.toml --only spec -v | tee build/corners.txt

clean:
	rm -rf build
