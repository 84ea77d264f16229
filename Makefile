# gumsettle

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gumsettle.toml
BENCH ?= conv
CORNER ?= tt

.PHONY: all deps build conv bench test signoff clean

all: build

include mk/seq.mk
include mk/logic.mk
include mk/flow.mk
include mk/sweeps.mk
include mk/layout.mk
include mk/model.mk
include mk/ibias.mk

# Install the Python packages the scripts and tests import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# Build every generated view
build: seq layout

# Run the conversion bench at the typical corner and print its table
conv: deps build
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --samples 0 --out build/conv
	cat build/conv/spec/table.md

# Run one bench at one corner
bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench-$(BENCH)-$(CORNER)

# Run the unit tests
test: deps build
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
