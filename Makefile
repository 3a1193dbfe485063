# atchain: flip-flops for IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff

# CELLS
DRAWN := at_dffr_1
NEAREST := $(shell $(PYTHON) -m atchain.cells nearest $(DRAWN))
ifeq ($(NEAREST),)
$(error the cell table names no nearest kit cell for $(DRAWN))
endif
KIT_COMPARED := sg13g2_dfrbpq_1 sg13g2_sdfrbpq_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
JOBS ?= $(shell nproc)

# VENVS
VENV := .venv
VENV_HDL21 := .venv-hdl21
PY := $(VENV)/bin/python
PY_HDL21 := $(VENV_HDL21)/bin/python

# BUILT VIEWS
RULES := build/tech/rules.tsv
SPICE := $(DRAWN:%=build/spice/%.spice)
GDS := $(DRAWN:%=build/gds/%.gds)
LEF := $(DRAWN:%=build/lef/%.lef)
VERILOG := $(DRAWN:%=build/verilog/%.v)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
KIT_EXTRACTED := $(NEAREST:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/atchain_%.lib)
TYPICAL := build/lib/atchain_typ_1p20V_25C.lib
CHARACTERISE_SOURCES := $(wildcard atchain/characterise/*.py) atchain/cells.py
PIN_ACCESS := $(DRAWN:%=build/doc/pin-access/%.tsv)
PIN_ACCESS_SOURCES := $(wildcard atchain/pinaccess/*.py atchain/pinaccess/*.tcl) doc/pin-access-misses.tsv
COMPARE := $(DRAWN:%=build/compare/%.tsv)
COMPARE_SOURCES := atchain/compare.py $(filter-out benches/compare/loop.sp,$(wildcard benches/compare/*.sp)) \
	$(CHARACTERISE_SOURCES)
PERIOD := $(DRAWN:%=build/period/%.tsv)
PERIOD_SOURCES := atchain/period.py benches/compare/loop.sp atchain/compare.py $(CHARACTERISE_SOURCES)
STA := $(DRAWN:%=build/sta/%.tsv)
STA_SOURCES := atchain/sta.py atchain/cells.py atchain/characterise/corners.py atchain/characterise/state.py
DATASHEETS := $(DRAWN:%=build/doc/cells/%.md)

define stage
@start=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; echo "== stage $(1): $$(( $$(date +%s) - start )) s"
endef

.PHONY: all check venvs views liberty characterise datasheets update test pin-access pin-access-kit pin-access-full \
	pin-access-probes compare period sta signoff extract clean
.DELETE_ON_ERROR:

all:
	$(call stage,venvs)
	$(call stage,views)
	$(call stage,liberty)
	$(call stage,pin-access)
	$(call stage,signoff)

check:
	$(call stage,venvs)
	$(call stage,views)
	$(call stage,liberty)
	$(call stage,test)
	$(call stage,pin-access)
	$(call stage,signoff)

venvs: $(VENV)/ready $(VENV_HDL21)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(VENV_HDL21)/ready: netlists/requirements.txt
	rm -rf $(VENV_HDL21)
	$(PYTHON) -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/pip install --quiet --disable-pip-version-check -r netlists/requirements.txt
	touch $@

views: $(RULES) $(SPICE) $(GDS) $(LEF) $(EXTRACTED) $(KIT_EXTRACTED)

$(RULES): atchain/rules.py $(VENV)/ready
	$(PY) -m atchain.rules $@

build/spice/%.spice: netlists/%.py netlists/export.py atchain/cells.py $(VENV_HDL21)/ready
	$(PY_HDL21) netlists/export.py $* --out build/spice

build/gds/%.gds: cells/%.stick build/spice/%.spice $(RULES) atchain/draw.py atchain/stick.py atchain/template.py
	$(PY) -m atchain.draw $< --schematic build/spice/$*.spice --gds $@

build/lef/%.lef: build/gds/%.gds atchain/lef.py atchain/cells.py
	$(PY) -m atchain.lef $* --gds $< --out $@

build/extracted/%.spice: build/gds/%.gds build/spice/%.spice
	$(SIGNOFF) extract signoff/atchain.toml $*

# The kit's cells do not change with our sources, so they are extracted once, from the kit's own views.
$(KIT_EXTRACTED): build/extracted/%.spice:
	$(SIGNOFF) extract signoff/atchain.toml $*

# LIBERTY AND VERILOG
# The build checks the committed constraints, two copies a point. make characterise searches where they are
# stale and writes lib/ itself, and make update then checks those values and writes lib/ again from the check.
liberty: $(LIBERTY) $(VERILOG) datasheets

$(LIBERTY) &: $(EXTRACTED) $(LEF) $(CHARACTERISE_SOURCES) $(wildcard lib/*.lib) $(VENV)/ready
	$(PY) -m atchain.characterise $(DRAWN) --command "make liberty"
	$(PY) -m atchain.characterise.cost summary build/characterise

characterise: $(EXTRACTED) $(LEF) $(VENV)/ready
	$(PY) -m atchain.characterise $(DRAWN) --full --out lib --command "make characterise"

build/verilog/%.v: atchain/verilog.py atchain/cells.py $(TYPICAL) $(VENV)/ready
	$(PY) -m atchain.verilog $* --liberty $(TYPICAL) --out build/verilog

# DATASHEETS
# Pin access comes from the committed reports, because the full sweep and the kit's rows are not rerun in CI.
# The loop periods come from make period (build/period) and make sta (build/sta), and the kit's Liberty and LEF
# from PDK_ROOT. The rule is a static pattern, so that make names a missing input rather than the datasheet.
datasheets: $(DATASHEETS)

$(DATASHEETS): build/doc/cells/%.md: build/lef/%.lef build/compare/%.tsv build/period/%.tsv build/sta/%.tsv \
		doc/pin-access/%.tsv doc/pin-access/full/%.tsv $(wildcard doc/pin-access/kit/*.tsv) $(LIBERTY) \
		$(wildcard atchain/datasheet/*.py) atchain/cells.py $(VENV)/ready
	$(PY) -m atchain.datasheet $* --liberty $(LIBERTY) --lef build/lef --compare build/compare \
		--period build/period --sta build/sta --pin-access doc/pin-access --out build/doc/cells \
		--command "make datasheets"

# KIT COMPARISON
# Each drawn cell beside its nearest kit cell at both corners, for the datasheets.
compare: $(COMPARE)

$(COMPARE) &: $(EXTRACTED) $(KIT_EXTRACTED) $(COMPARE_SOURCES) $(VENV)/ready
	$(PY) -m atchain.compare $(DRAWN) --out build/compare --command "make compare"

# The least period of a loop of each drawn cell and of its nearest kit cell in OpenSTA, each with its own Liberty,
# ours from the committed lib/.
sta: $(STA)

$(STA) &: $(wildcard lib/*.lib) $(STA_SOURCES) $(VENV)/ready
	$(PY) -m atchain.sta $(DRAWN) --liberty 'lib/atchain_{corner}.lib' --out build/sta --command "make sta"

# A loop of two copies of each drawn cell and of its nearest kit cell, searched for its least clock period.
period: $(PERIOD)

$(PERIOD) &: $(EXTRACTED) $(KIT_EXTRACTED) $(PERIOD_SOURCES) $(VENV)/ready
	$(PY) -m atchain.period $(DRAWN) --out build/period --command "make period"

# PIN ACCESS
# Every row cell at 28 placements, judged together against the accepted misses.
pin-access: build/doc/pin-access/judged

build/doc/pin-access/judged: $(LEF) $(PIN_ACCESS_SOURCES) $(VENV)/ready
	$(PY) -m atchain.pinaccess $(DRAWN) --lef $(LEF) --out build/doc/pin-access \
		--misses doc/pin-access-misses.tsv --command "make pin-access"
	touch $@

# The kit does not change with our sources, so its rows are made once and committed.
pin-access-kit: $(VENV)/ready
	$(PY) -m atchain.pinaccess $(KIT_COMPARED) --out doc/pin-access/kit --work build/pin-access/kit \
		--command "make pin-access-kit"

# All 112 placements: the four row phases of each orientation too.
pin-access-full: $(LEF) $(VENV)/ready
	$(PY) -m atchain.pinaccess $(DRAWN) --lef $(LEF) --full --out doc/pin-access/full --work build/pin-access/full \
		--misses doc/pin-access-misses.tsv --command "make pin-access-full"

# One-pin probe cells beside chosen Metal2 links, for the drawing rules of the pin-access note.
pin-access-probes: $(VENV)/ready
	$(PY) -m atchain.pinaccess.probes --out build/pin-access/probes

# Copies the views just built over the committed ones, after a change to their sources.
# The datasheets read the committed pin-access reports, so they are made again once those are copied.
update: views liberty pin-access
	mkdir -p tech spice lef lib verilog doc/pin-access doc/cells
	cp $(RULES) tech/
	cp $(SPICE) spice/
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/
	cp $(PIN_ACCESS) doc/pin-access/
	$(MAKE) --no-print-directory datasheets
	cp $(DATASHEETS) doc/cells/

test: $(VENV)/ready
	$(PY) -m pytest -q -n $(JOBS) tests

signoff: views liberty pin-access
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	$(SIGNOFF) run signoff/atchain.toml

extract: $(EXTRACTED)

clean:
	rm -rf build
