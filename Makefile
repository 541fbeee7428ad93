# gursk make targets

CONFIG  := signoff/gursk.toml
CORNER  ?= tt
BENCH   ?= ac
PYTHON  ?= python3

BLOCKS  := bias ref fres gain buf sel

.PHONY: all check deps plots sim blocks $(addprefix block-,$(BLOCKS)) test signoff pending validate clean

all: check

# Tests, the open list, then the whole sign-off
check: test pending signoff

# One bench at one corner, for design work
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Block benches at one corner
blocks: $(addprefix block-,$(BLOCKS))

$(addprefix block-,$(BLOCKS)): block-%:
	signoff sim $(CONFIG) $*_block --corner $(CORNER)

# Datasheet curves, tt, schematic
plots:
	signoff sim $(CONFIG) plots --corner tt
	$(PYTHON) scripts/plot_curves.py build/signoff/gursk.sim.plots/spec/plots/tt doc

# Python packages the scripts import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Measurement script tests
test: deps
	$(PYTHON) -m pytest -v tests

# Whole sign-off run, every row at every corner
signoff: deps validate
	signoff run $(CONFIG)

validate:
	signoff validate $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
