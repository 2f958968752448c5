# ============================================================================
# Makefile  Auric-tank runs and tests
# ============================================================================
SIGNOFF ?= signoff
CONFIG  := signoff/auric_tank.toml
PYTHON  ?= python3
KLAYOUT ?= klayout
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
RUN     ?= build/signoff/auric_tank
EXTRA   ?= $(wildcard build/signoff/auric_core build/blocks build/disabled)

.PHONY: typical blocks disabled crossings datasheet layout pex test pytest signoff pending clean

# whole oscillator at typical, every mode's frequency and swing
typical: pex
	$(SIGNOFF) sim $(CONFIG) coverage function --corner tt --samples 0

# block benches that sized the first cut, typical and slow-hot
blocks: pex
	$(SIGNOFF) sim $(CONFIG) xcore tswitch varactor bank buffer --corner tt,ss_hot --samples 0 --out build/blocks

# whole oscillator with en held low
disabled: pex
	$(SIGNOFF) sim $(CONFIG) disabled --corner tt,ff_hot --samples 0 --out build/disabled

# block benches and coverage at the crossings of the ranges, outside CI
crossings: pex
	$(SIGNOFF) sim benches/crossings.toml xcore tswitch varactor bank buffer coverage --samples 0 -j 4 --out build/crossings

# datasheet plots and tables from finished runs, outside CI
datasheet:
	$(PYTHON) doc/plots.py $(RUN) $(EXTRA)

# drawn core and its picture
layout:
	mkdir -p build
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/core.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/snapshot.py

# extracted core with its parallel fingers merged, for every simulation
pex: layout
	mkdir -p build/pex
	$(SIGNOFF) extract signoff/auric_core.toml core -D pex=
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/pex/core.spice

# what CI runs
test: pytest pex signoff pending

pytest:
	$(PYTHON) -m pytest -q tests/python

signoff:
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/auric_core.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
