# Uxel: `make` installs what is missing and builds + signs off every cell; `make test` runs the tests.
# Every kit tool needs PDK=ihp-sg13g2 (this machine's default PDK is another kit). A PDK given on the
# command line (make PDK=...) is kept, and the flow then stops with a clear error if it is not SG13G2.
PDK = ihp-sg13g2
export PDK
export OMP_NUM_THREADS = 1
PY ?= python3
CELL ?=

.PHONY: all setup cell check drc ring lvs pex sim views lef lib pinaccess xor block overview bench test unmet release clean
all: setup check views unmet

# committed views regenerated from the built cells
views: lef lib overview

lib:
	$(PY) -m uxel.char

overview:
	$(PY) -m uxel.overview

lef:
	$(PY) -m uxel.lef
	$(PY) -m uxel.lef --check

pinaccess:
	$(PY) -m uxel.pinaccess

xor:
	$(PY) -m uxel.xor

# the demonstration block: build/block/uxel_demo.gds (merged) and .cdl, docs/block.md
block: setup
	$(PY) -m uxel.block

setup:
	@$(PY) -c "import klayout.db, numpy, scipy, pytest, jinja2, liberty" 2>/dev/null || \
	  $(PY) -m pip install -q -e .

# make cell CELL=x -> build/x/x.gds (top cell x) and build/x/x.spice (xschem netlist, subckt x)
cell:
	@test -n "$(CELL)" || { echo "make cell needs CELL=<name>"; exit 2; }
	$(PY) -m uxel.flow build $(CELL)

# every check (DRC alone and abutted, guard-ring closure, LVS, extraction, tt/ss simulation) for CELL or all cells
check: setup
	$(PY) -m uxel.flow check $(CELL)
drc: setup
	$(PY) -m uxel.flow check --steps drc,abut $(CELL)
ring: setup
	$(PY) -m uxel.flow check --steps ring $(CELL)
lvs: setup
	$(PY) -m uxel.flow check --steps lvs $(CELL)
pex: setup
	$(PY) -m uxel.flow check --steps pex $(CELL)
sim: setup
	$(PY) -m uxel.flow check --steps sim $(CELL)

# what CI costs: the whole test suite on 2 cores (taskset -c 0,1), then docs/cost.json and docs/cost.md (CPU and
# wall seconds per cell per step, per block step, per stage); run it in a clean clone. `python3 -m uxel.flow
# bench` and bench/char_bench.py time the cells' sign-off and the Liberty run alone.
bench: setup
	$(PY) bench/cost.py

test: setup
	$(PY) -m pytest -q tests

# the one list of promises not yet kept (targets.toml, cells/*/spec.toml, block/constraints.toml against
# build/ and the committed reports): one line per miss, the last line `unmet: N`
unmet:
	@$(PY) -m uxel.unmet

# a release is cut only when the unmet list is empty: build/release/uxel-<version>.tar.gz (LEF, Liberty,
# Verilog models, datasheets)
release:
	@$(PY) -m uxel.unmet --release
	@mkdir -p build/release
	tar -czf build/release/uxel-$$($(PY) -c "import tomllib;print(tomllib.load(open('pyproject.toml','rb'))['project']['version'])").tar.gz \
	  lib docs cells/*/*.v targets.toml

clean:
	rm -rf build
