# Stages print their wall and CPU time so that a creeping budget shows in the log.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
TARC ?= tarc
CONFIG := signoff/tarc.toml

stage = TIMEFORMAT="stage $(1): %R s wall, %U s user, %S s system"; time { $(2); }

.PHONY: all test unit built netlist build extract lib leak study block block-picture signoff pending views clean

all: leak study signoff pending

test: unit built leak study signoff pending

unit:
	@$(call stage,unit,$(PYTHON) -m pytest -q tests --ignore=tests/built)

# Tests that read what the rebuild made: the extracted cells, the Liberty files and the short study.
built: lib study
	@$(call stage,built,$(PYTHON) -m pytest -q tests/built)

netlist:
	@$(call stage,netlist,$(TARC) netlist --all)

build: netlist
	@$(call stage,build,$(TARC) build --all)

extract: build
	@$(call stage,extract,$(TARC) pex --tool magic --all)

lib: extract
	@$(call stage,characterisation,$(TARC) lib)

# Leakage of every input state of each cell and 4-bit topology, at both corners.
leak: extract
	@$(call stage,leak,$(TARC) leak --states all --corner tt && $(TARC) leak --states all --corner ss)

# The study's short run: 20 operations of each list at tt, and the report from it. The full
# report, out/compare.md, comes from runs of all 200 at tt and ss.
study: leak
	@$(call stage,study,$(TARC) sim --corner tt --ops random --n 20 && $(TARC) sim --corner tt --ops longcarry --n 20 \
		&& $(TARC) compare --corner tt > build/compare.md)

block: lib
	@$(call stage,block,$(TARC) block)

signoff: block
	@$(call stage,signoff,signoff run $(CONFIG))

# The routed block as a picture, from the last tarc block run.
block-picture:
	$(PYTHON) block/picture.py build/block/results/ihp-sg13g2/tarc_add8/base/6_final.gds build/tarc_add8.png

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

# Rewrites the committed LEF, Liberty, Verilog and datasheets from a fresh build;
# commit the result with the change that moved them.
views: extract
	$(TARC) build --all --update-views
	$(TARC) lib --update-views

clean:
	rm -rf build
