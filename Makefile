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

.PHONY: typical blocks disabled crossings steady map map-time datasheet layout pex test pytest signoff pending clean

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

# steady oscillation with every pin static at each crossing of the supply
# and temperature ranges, typical, slow and fast process, with vhv at the
# supply's end of its range, outside CI (the sign-off rows run 1.32 V and
# -40 C)
steady: pex
	$(SIGNOFF) sim $(CONFIG) steady --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.32 --at vhv=3.6 --at temp=-40,85 --at steady_mode=0,1,2,3 -j 4 --out build/steady/high
	$(SIGNOFF) sim $(CONFIG) steady --corner tt,ss_cold,ff_hot --samples 0 --at vdd=1.08 --at vhv=3.0 --at temp=-40,85 --at steady_mode=0,1,2,3 -j 4 --out build/steady/low

# model at every corner, gathered into doc/data and tests/cases
map: pex
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 --out build/map
	$(PYTHON) python/auric_tank/collect_map.py build/map

# whole tuning map on transistors against the model, CPU time, outside CI
MAP_OUT   := build/map-time
MAP_MODES ?= 0,1,2,3
MAP_JOBS  ?= 4
MAP_CSV   := doc/data/tuning_map_transistors.csv
MAP_TIME  := $(PYTHON) python/auric_tank/map_time.py

map-time: pex
	rm -rf $(MAP_OUT)
	mkdir -p $(MAP_OUT)
	$(MAP_TIME) timed $(MAP_OUT)/transistors.cpu -- $(SIGNOFF) sim $(CONFIG) tuning_map --corner tt --samples 0 --at map_mode=$(MAP_MODES) --at map_code=0,1,2,3,4,5,6,7 -j $(MAP_JOBS) --out $(MAP_OUT)/transistors
	$(MAP_TIME) csv $(MAP_OUT)/transistors $(MAP_CSV) --modes $(MAP_MODES)
	$(MAP_TIME) timed $(MAP_OUT)/model.cpu -- $(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out $(MAP_OUT)/model
	$(MAP_TIME) ratio $(MAP_OUT)/transistors.cpu $(MAP_OUT)/model.cpu $(MAP_CSV) $(MAP_OUT)/ratio.txt

# datasheet plots and tables from finished runs, outside CI
datasheet:
	$(PYTHON) doc/plots.py $(RUN) $(EXTRA)

# drawn blocks and their pictures, one at a time, because the kit's PCell
# library writes one shared file while it loads
BLOCKS := core bias buffer varactor macro
LAYOUT_LOCK ?= /tmp/auric_layout.lock
CELL_macro  := auric_tank

layout:
	for block in $(BLOCKS); do $(MAKE) --no-print-directory layout-$$block || exit 1; done

layout-%:
	mkdir -p build
	flock $(LAYOUT_LOCK) env KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/$*.py
	flock $(LAYOUT_LOCK) env GDS=build/$(or $(CELL_$*),$*).gds PNG=doc/$*_layout.png KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/snapshot.py

# extracted core and macro with their parallel fingers merged, for every
# simulation
pex: layout
	mkdir -p build/pex
	$(SIGNOFF) extract signoff/auric_core.toml core -D pex=
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/pex/core.spice
	$(SIGNOFF) extract signoff/auric_macro.toml auric_tank -D pex=
	$(PYTHON) layout/merge_fingers.py build/extracted/auric_tank.spice build/pex/auric_tank.spice

# band search testbench in Icarus, every corner of the band table
.PHONY: search flow
search:
	$(SIGNOFF) sim $(CONFIG) search --corner tt --samples 0 --out build/search

# band search through the stock OpenROAD flow, slow and fast corners
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt --samples 0 --out build/flow

# what CI runs
test: pytest pex signoff pending

pytest:
	$(PYTHON) -m pytest -q tests/python

# The drawn blocks' and the macro's configurations run beside the
# oscillator's, one core each; the core's follows, since its one bench has a
# short time-out.
signoff:
	mkdir -p build/logs
	$(SIGNOFF) run -j 1 signoff/auric_varactor.toml > build/logs/auric_varactor.log 2>&1 & v=$$!; \
	$(SIGNOFF) run -j 1 signoff/auric_bias.toml > build/logs/auric_bias.log 2>&1 & b=$$!; \
	$(SIGNOFF) run -j 1 signoff/auric_buffer.toml > build/logs/auric_buffer.log 2>&1 & u=$$!; \
	$(SIGNOFF) run -j 1 signoff/auric_macro.toml > build/logs/auric_macro.log 2>&1 & m=$$!; \
	status=0; $(SIGNOFF) run $(CONFIG) || status=1; \
	for pid in $$v $$b $$u $$m; do wait $$pid || status=1; done; \
	cat build/logs/auric_varactor.log build/logs/auric_bias.log build/logs/auric_buffer.log build/logs/auric_macro.log; \
	exit $$status
	$(SIGNOFF) run signoff/auric_core.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
