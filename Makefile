# Stages print their wall and CPU time so that a creeping budget shows in the log.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
TARC ?= tarc
CONFIG := signoff/tarc.toml

stage = TIMEFORMAT="stage $(1): %R s wall, %U s user, %S s system"; time { $(2); }

.PHONY: all test unit netlist build extract signoff pending views clean

all: signoff pending

test: unit signoff pending

unit:
	@$(call stage,unit,$(PYTHON) -m pytest -q tests)

netlist:
	@$(call stage,netlist,$(TARC) netlist --all)

build: netlist
	@$(call stage,build,$(TARC) build --all)

extract: build
	@$(call stage,extract,$(TARC) pex --tool magic --all)

signoff: extract
	@$(call stage,signoff,signoff run $(CONFIG))

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

# Rewrites the committed LEF from a fresh build; commit the result with the generator change.
views: netlist
	$(TARC) build --all --update-views

clean:
	rm -rf build
