# Stages print their wall and CPU time so that a creeping budget shows in the log. Stages whose
# inputs are ready run side by side, and each prints its lines when it ends; SERIAL=1 runs them one
# at a time, which is how the budget's CPU per stage is taken. The tests, the leakage sweep and the
# short study are off the critical path (characterisation, block, signoff), so they run niced and
# take the cores that it leaves idle without slowing it.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

ifndef SERIAL
MAKEFLAGS += --jobs --output-sync=target
endif

PYTHON ?= python3
TARC ?= tarc
NICE := nice -n 10
CONFIG := signoff/tarc.toml

stage = TIMEFORMAT="stage $(1): %R s wall, %U s user, %S s system"; time { $(2); }
print_pending = echo "signoff/pending:"; grep -vE '^\s*(\#|$$)' signoff/pending || echo "(empty)"

.PHONY: all test unit built netlist build extract lib leak leak-tt leak-ss sim study block block-picture signoff \
	pending views clean

all: leak study signoff
	@$(print_pending)

test: unit built leak study signoff
	@$(print_pending)

unit:
	@$(call stage,unit,$(NICE) $(PYTHON) -m pytest -q tests --ignore=tests/built)

# Tests that read what the rebuild made: the extracted cells, the Liberty files and the short study.
built: lib study
	@$(call stage,built,$(NICE) $(PYTHON) -m pytest -q tests/built)

netlist:
	@$(call stage,netlist,$(TARC) netlist --all)

build: netlist
	@$(call stage,build,$(TARC) build --all)

extract: build
	@$(call stage,extract,$(TARC) pex --tool magic --all)

lib: extract
	@$(call stage,characterisation,$(TARC) lib)

# Leakage of every input state of each cell and 4-bit topology, a corner each.
leak: leak-tt leak-ss

leak-tt leak-ss: leak-%: extract
	@$(call stage,leak $*,$(NICE) $(TARC) leak --states all --corner $*)

# The study's short run: 20 operations of each list at tt, and the report from it. The full
# report, out/compare.md, comes from runs of all 200 at tt and ss.
sim: extract
	@$(call stage,sim,$(NICE) $(TARC) sim --corner tt --ops random longcarry --n 20)

study: sim leak
	@$(call stage,study,$(TARC) compare --corner tt > build/compare.md)

block: lib
	@$(call stage,block,$(TARC) block)

# signoff gets none of this make's flags, as it did when stages ran one at a time.
signoff: block
	@$(call stage,signoff,env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run $(CONFIG))

# The routed block as a picture, from the last tarc block run.
block-picture:
	$(PYTHON) block/picture.py build/block/results/ihp-sg13g2/tarc_add8/base/6_final.gds build/tarc_add8.png

pending:
	@$(print_pending)

# Rewrites the committed LEF, Liberty, Verilog and datasheets from a fresh build;
# commit the result with the change that moved them.
views: extract
	$(TARC) build --all --update-views
	$(TARC) lib --update-views

clean:
	rm -rf build
