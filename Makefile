# ------------------------------------------------------------------
# Makefile   build, test and sign-off of ribbon-tally
# ------------------------------------------------------------------

PYTHON_BASE ?= $(shell command -v python3.11 || command -v python3)
VENV        ?= .venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
JOBS        ?= 4

.PHONY: all build bench test check guard-rings signoff-primitives signoff-rssi spread compare-bare model model-kit model-coupling warm-start gate-bound powerup-crossings clean

all: bench

# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,model]'
	touch $@

# ------------------------------------------------------------------
# Layouts, netlists and benches
# ------------------------------------------------------------------

build: $(VENV)/done
	$(PYTHON) -m ribbon_tally.build --out build

bench: build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim signoff/rssi.toml rectifier --corner tt

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test: $(VENV)/done
	$(PYTHON) -m pytest -q

guard-rings: build
	$(PYTHON) -m ribbon_tally.checks.guard_ring build/gds/*.gds

signoff-primitives: build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run signoff/primitives.toml

signoff-rssi: build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run signoff/rssi.toml

# The corner spread of the rectifier slope, from the last rssi sign-off run.
# While signoff/pending lists it, a failure is printed as a listed miss, and
# a pass fails until the row is removed.
spread: $(VENV)/done
	status=0; $(PYTHON) -m ribbon_tally.measure.spread build/signoff/rssi/spec/values.csv || status=$$?; \
	if grep -q '^plan:bench:rectifier_spread ' signoff/pending; then \
	    if [ $$status -eq 0 ]; then echo "spread: met, but signoff/pending still lists it"; exit 1; fi; \
	    echo "spread: listed miss in signoff/pending"; exit 0; \
	fi; \
	exit $$status

# Both configurations run even when an earlier step fails, so CI shows both.
check: test
	status=0; \
	$(MAKE) guard-rings || status=1; \
	$(MAKE) signoff-primitives || status=1; \
	$(MAKE) signoff-rssi || status=1; \
	$(MAKE) spread || status=1; \
	exit $$status

clean:
	rm -rf build

# ------------------------------------------------------------------
# Second simulation: the rectifier bench on the bare rectifier
# ------------------------------------------------------------------

compare-bare: build
	mkdir -p build/compare
	printf '%s\n' '* bare rectifier under the rectifier bench, tt' \
	    '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' \
	    '.temp 27' '.param vdd=1.8' '.include $(CURDIR)/benches/bare_rectifier.spice' \
	    '.include $(CURDIR)/build/spice/bias.spice' > build/compare/run.sp
	cp benches/rectifier_warm_start.spice build/compare/
	tail -n +2 benches/rectifier.sp >> build/compare/run.sp
	printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' > build/compare/.spiceinit
	cd build/compare && ngspice -b run.sp > run.log 2>&1
	$(PYTHON) -m ribbon_tally.measure.rectifier --folder build/compare --cycles 240 -25 -35

# ------------------------------------------------------------------
# Rectifier and timing model
# ------------------------------------------------------------------

MODEL_COUPLING := ribbon_tally/model/coupling_extracted.txt
MODEL_BIAS     := build/model/kit_bias.toml

# Measures the kit's averaged stage over gate offsets and its MIM corners
# (about a minute on three cores), then compares and studies. The study
# runs even when the comparison misses, so both show.
model: $(VENV)/done
	mkdir -p build/model
	$(PYTHON) -m ribbon_tally.model.characterise --bias $(MODEL_BIAS)
	status=0; \
	$(PYTHON) -m ribbon_tally.model.compare --extracted $(MODEL_COUPLING) --bias $(MODEL_BIAS) \
	    --out build/model/compare.txt || status=1; \
	$(PYTHON) -m ribbon_tally.model.study --extracted $(MODEL_COUPLING) --bias $(MODEL_BIAS) || status=1; \
	exit $$status

# Fits the device law to the kit and measures the schematic's coupling (about 9 minutes).
model-kit: build
	$(PYTHON) -m ribbon_tally.model.characterise

# Records the coupling of the extracted rectifier from its small-signal bench.
model-coupling: build
	printf '%s\n' '# Recorded by make model-coupling from signoff sim signoff/rssi.toml rectifier_coupling --corner tt' > $(MODEL_COUPLING)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim signoff/rssi.toml rectifier_coupling --corner tt >> $(MODEL_COUPLING)

# Writes the pump levels that start each RF run of the rectifier bench.
warm-start: $(VENV)/done
	$(PYTHON) -m ribbon_tally.model.warm_start --extracted $(MODEL_COUPLING) --out benches/rectifier_warm_start.spice

# The gate error that moves the rate at -25 dBm by 0.2 dB of input, from the
# model's sensitivity to the gates' DC at each locked corner.
gate-bound: $(VENV)/done
	mkdir -p build/model
	test -f $(MODEL_BIAS) || $(PYTHON) -m ribbon_tally.model.characterise --bias $(MODEL_BIAS)
	$(PYTHON) -m ribbon_tally.model.sensitivity

# The rectifier power-up bench at every crossing of supply and temperature
# with each corner's transistors, at the three supply ramps. CI runs only
# the cold and slow crossings.
powerup-crossings: build
	mkdir -p build/powerup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim signoff/rssi.toml rectifier_powerup -j $(JOBS) \
	    --out build/powerup/signoff --corner tt,ss_cold,ff_hot \
	    --at temp=-40,27,85 --at vdd=1.62,1.98 --at ramp=10u,100u,1m > build/powerup/crossings.txt
	cat build/powerup/crossings.txt
