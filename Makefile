# gursk make targets

CONFIG  := signoff/gursk.toml
CORNER  ?= tt
BENCH   ?= ac
PYTHON  ?= python3

BLOCKS  := bias ref fres gain buf sel
JOBS    ?= 6

# Crossing corners, outside CI
CROSSINGS_CONFIG  := crossings/gursk.crossings.toml
CROSSINGS_BENCHES ?= ac thd codes step startup restart ramp ramp10 bias_block ref_block fres_block gain_block buf_block sel_block
CROSSINGS_CORNERS := $(shell $(PYTHON) scripts/crossings_report.py --list-corners --config $(CROSSINGS_CONFIG) 2>/dev/null)

.PHONY: all check deps plots sim blocks $(addprefix block-,$(BLOCKS)) test signoff pending validate clean
.PHONY: crossings crossings-report $(addprefix crossings-,$(CROSSINGS_CORNERS)) mismatch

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

# Crossing corners, one signoff sim folder each, then the report
# A corner's run ends non-zero on any miss or failed run, so its exit is logged and the next
# corner still runs. The corners run one after another, because each takes JOBS cores.
.NOTPARALLEL: crossings

crossings: $(addprefix crossings-,$(CROSSINGS_CORNERS))
	$(MAKE) crossings-report

$(addprefix crossings-,$(CROSSINGS_CORNERS)): crossings-%:
	@mkdir -p build/crossings
	{ signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $* --samples 0 -j $(JOBS) \
	  --out build/crossings/$*; echo "signoff exit $$?"; } 2>&1 | tee build/crossings/$*.log

crossings-report:
	$(PYTHON) scripts/crossings_report.py build/crossings --config $(CROSSINGS_CONFIG) \
	  --benches $(CROSSINGS_BENCHES) --output doc/crossings.rst

# Gain, cutoff and Q under mismatch, 200 samples at tt
# The run ends non-zero while any row at tt is missed, so the report reads it regardless.
mismatch:
	-signoff sim $(CONFIG) ac --corner tt --samples 200 -j $(JOBS) --out build/mismatch
	$(PYTHON) scripts/mismatch_report.py build/mismatch/spec/values.csv --config $(CONFIG) \
	  --output doc/mismatch.rst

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
