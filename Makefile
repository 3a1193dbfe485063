# atchain: flip-flops for IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff

# CELLS
DRAWN := at_dffr_1
KIT_COMPARED := sg13g2_dfrbpq_1 sg13g2_sdfrbpq_1
CORNERS := typ_1p20V_25C slow_1p08V_125C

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
LIBERTY := $(CORNERS:%=build/lib/atchain_%.lib)
TYPICAL := build/lib/atchain_typ_1p20V_25C.lib
CHARACTERISE_SOURCES := $(wildcard atchain/characterise/*.py) atchain/cells.py
PIN_ACCESS := $(DRAWN:%=build/doc/pin-access/%.tsv)
PIN_ACCESS_SOURCES := $(wildcard atchain/pinaccess/*.py atchain/pinaccess/*.tcl) doc/pin-access-misses.tsv

define stage
@start=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; echo "== stage $(1): $$(( $$(date +%s) - start )) s"
endef

.PHONY: all check venvs views liberty characterise update test pin-access pin-access-kit pin-access-full signoff \
	extract clean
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

views: $(RULES) $(SPICE) $(GDS) $(LEF) $(EXTRACTED)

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

# LIBERTY AND VERILOG
# The build checks the committed constraints, two copies a point; make characterise searches where they are stale.
liberty: $(LIBERTY) $(VERILOG)

$(LIBERTY) &: $(EXTRACTED) $(LEF) $(CHARACTERISE_SOURCES) $(wildcard lib/*.lib) $(VENV)/ready
	$(PY) -m atchain.characterise $(DRAWN) --command "make characterise"

characterise: $(EXTRACTED) $(LEF) $(VENV)/ready
	$(PY) -m atchain.characterise $(DRAWN) --full --command "make characterise"

build/verilog/%.v: atchain/verilog.py atchain/cells.py $(TYPICAL) $(VENV)/ready
	$(PY) -m atchain.verilog $* --liberty $(TYPICAL) --out build/verilog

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

# Copies the views just built over the committed ones, after a change to their sources.
update: views liberty pin-access
	mkdir -p tech spice lef lib verilog doc/pin-access
	cp $(RULES) tech/
	cp $(SPICE) spice/
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/
	cp $(PIN_ACCESS) doc/pin-access/

test: $(VENV)/ready
	$(PY) -m pytest -q tests

signoff: views liberty pin-access
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	$(SIGNOFF) run signoff/atchain.toml

extract: $(EXTRACTED)

clean:
	rm -rf build
