# benpnp

PYTHON ?= python3
CONFIG := signoff/benpnp.toml
CORNER ?= typical
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: run check test signoff deps lock bench cases clean

# the modulator at one corner, with its spectrum plot
run: deps
	signoff sim $(CONFIG) modulator --corner $(CORNER)
	signoff sim $(CONFIG) spectrum --corner $(CORNER)
	$(PYTHON) -m measure.plot build/signoff/benpnp.sim.spectrum/spec/spectrum/$(CORNER)/bits.txt doc/spectrum.png \
		--title "schematic, $(CORNER)"

# everything CI runs
check: deps test signoff

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

# one bench while designing: make bench BENCH=ringdown CORNER=slow
bench: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

deps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

lock:
	rsync -rl --exclude pending ../shared/lock/ .

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
