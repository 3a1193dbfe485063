# atchain: flip-flops for IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff

# CELLS
DRAWN := at_dffr_1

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

define stage
@start=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; echo "== stage $(1): $$(( $$(date +%s) - start )) s"
endef

.PHONY: all check venvs views update test signoff extract clean
.DELETE_ON_ERROR:

all:
	$(call stage,venvs)
	$(call stage,views)
	$(call stage,signoff)

check:
	$(call stage,venvs)
	$(call stage,views)
	$(call stage,test)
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

views: $(RULES) $(SPICE) $(GDS) $(LEF) $(VERILOG)

$(RULES): atchain/rules.py $(VENV)/ready
	$(PY) -m atchain.rules $@

build/spice/%.spice: netlists/%.py netlists/export.py atchain/cells.py $(VENV_HDL21)/ready
	$(PY_HDL21) netlists/export.py $* --out build/spice

build/gds/%.gds: cells/%.stick build/spice/%.spice $(RULES) atchain/draw.py atchain/stick.py atchain/template.py
	$(PY) -m atchain.draw $< --schematic build/spice/$*.spice --gds $@

build/lef/%.lef: build/gds/%.gds atchain/lef.py atchain/cells.py
	$(PY) -m atchain.lef $* --gds $< --out $@

build/verilog/%.v: atchain/verilog.py atchain/cells.py $(VENV)/ready
	$(PY) -m atchain.verilog $* --out build/verilog

# Copies the views just built over the committed ones, after a change to their sources.
update: views
	mkdir -p tech spice lef verilog
	cp $(RULES) tech/
	cp $(SPICE) spice/
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

test: $(VENV)/ready
	$(PY) -m pytest -q tests

signoff: views
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	$(SIGNOFF) run signoff/atchain.toml

extract: views
	$(SIGNOFF) extract signoff/atchain.toml $(DRAWN)

clean:
	rm -rf build
