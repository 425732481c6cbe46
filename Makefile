# benpnp

PYTHON ?= python3
CONFIG := signoff/benpnp.toml
LONG := benches/long.toml
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := slow_hot,fast_low_hot,fast_cold,slow_fast_passives,fast_slow_passives
CORNER ?= typical
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: run spectrum long stress crossings layout check test signoff deps lock bench cases clean

# the modulator at one corner, with the spectrum of its 512 decisions
run: deps layout
	signoff sim $(LONG) modulator --corner $(CORNER) --samples 0 --out build/run
	$(PYTHON) -m measure.plot build/run/spec/modulator/$(CORNER)/bits.txt doc/spectrum.png \
		--title "extracted core, $(CORNER), 512 decisions"

# the 2048-decision SNDR record, several hours at 0.1 ns steps
spectrum: deps layout
	signoff sim $(LONG) spectrum --corner $(CORNER) --samples 0 --out build/spectrum
	$(PYTHON) -m measure.plot build/spectrum/spec/spectrum/$(CORNER)/bits.txt doc/spectrum.png \
		--title "extracted core, $(CORNER)"

# the whole-macro benches that do not fit in CI yet, at one corner
long: deps layout
	for bench in supply modulator; do \
		signoff sim $(LONG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# the modulator for 10 us with a 2 ns step limit at the corners and crossings; every run must go through
stress: deps layout
	signoff sim $(CROSSINGS) stress -j 4 --corner typical,slow,fast,$(CROSSING_CORNERS) --samples 0 --out build/stress

# the ring-down rows and each block's shortest bench at the crossings that CI does not run
crossings: deps layout
	signoff run $(CROSSINGS) --only spec
	signoff sim $(CROSSINGS) stability ota_headroom clocks comparator bootstrap dac_driver \
		--corner $(CROSSING_CORNERS) --samples 0 --out build/crossings

# the drawn blocks: GDS under build/gds, a PNG of each in doc/
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := resonator ota cmfb

layout: $(DRAWN:%=build/gds/%.gds)

# The kit's PCell library writes a preprocessed module under TMPDIR and deletes it,
# so each layout gets its own folder to keep parallel runs apart.
build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -rd output=$@ -rd png=doc/$*_layout.png -r $<

# everything CI runs
check: deps test layout signoff

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
	status=0; for config in $(DRAWN) benpnp; do signoff run signoff/$$config.toml || status=1; done; exit $$status

# one bench while designing: make bench BENCH=clocks CORNER=slow
bench: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

deps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

lock:
	rsync -rl --exclude pending ../shared/lock/ .

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
