# resize-tspc: each target is one stage of the flow; files pass between them under build/.
# Set-up makes the tool environments outside git (venvs/, pinned), then the stages run.
# The project runs from its own virtual environment (.venv), never the user's Python:
# two clones side by side each keep their own editable install.
BASE_PYTHON ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
# pyenv's root from where its command lies (HOME may be empty, PYENV_ROOT unset)
PYENV_ROOT  ?= $(shell d=$$(command -v pyenv) && dirname "$$(dirname "$$(readlink -f "$$d")")")
PY312       ?= $(shell ls -d $(PYENV_ROOT)/versions/3.12.*/bin/python 2>/dev/null | tail -n 1)
LCLAYOUT_PY := venvs/lclayout/bin/python
KPEX        := venvs/kpex/bin/kpex
RTSPC       := $(PYTHON) -m resize_tspc
export PDK := ihp-sg13g2

.PHONY: all setup refs cells drc lvs xor report check test clean

# The main job: build every cell from source and verify it in the kit's DRC and LVS.
all: setup cells drc lvs xor report

setup: $(VENV)/.installed $(LCLAYOUT_PY) $(KPEX)

$(VENV)/.installed: pyproject.toml
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# lclayout wants klayout<0.30 (its notch filling breaks on the 0.30 Region API)
$(LCLAYOUT_PY):
	$(BASE_PYTHON) -m venv venvs/lclayout
	venvs/lclayout/bin/pip install -q 'lclayout==0.0.18' 'klayout==0.29.12'

# klayout-pex needs Python 3.12 (used from the post-layout stages on)
$(KPEX):
	$(PY312) -m venv venvs/kpex
	venvs/kpex/bin/pip install -q 'klayout-pex==0.6.12'

# The papers, copied unchanged (never retyped); docs/references/README.md is the index.
refs:
	mkdir -p docs/references
	cp ../shared/references/*.txt ../shared/references/INDEX.md docs/references/

cells drc lvs xor report: setup
	$(RTSPC) $@

check: cells drc lvs xor

test: setup
	$(PYTHON) -m pytest -q $(PYTEST_ARGS)

clean:
	rm -rf build

# Post-layout: extraction, function against the Verilog models, metrics, report.
.PHONY: kpex pex sim measure postlayout
kpex: $(KPEX)
pex: setup $(KPEX)
	$(RTSPC) pex
# `make pex sim` writes reports/postlayout.md: the function benches, then the metrics and the
# report; the report is written even when a bench mismatches (it shows which), and make still fails.
sim: setup
	$(RTSPC) sim; status=$$?; $(RTSPC) measure postlayout && exit $$status
measure: setup
	$(RTSPC) measure
postlayout: setup
	$(RTSPC) postlayout

# Planted faults: each check proves it can fail; writes reports/faults.md.
.PHONY: faults
faults: setup
	$(RTSPC) faults

# Monte Carlo: the daily run, 1000 mismatch samples per cell at tt and ss.
.PHONY: mc
MC_SAMPLES ?= 1000
mc: setup
	$(RTSPC) mc --samples $(MC_SAMPLES)

# Sizing loop: make size CELL=rtspc_dff9n_1 [SIZE_ARGS="--mode smallest --corner ss --target-mhz 2000"]
.PHONY: size devicefit
CELL ?= rtspc_dff9n_1
size: setup
	$(RTSPC) size --cell $(CELL) $(SIZE_ARGS)
devicefit: setup
	$(PYTHON) -m resize_tspc.devicefit

# Library views: LEF from the drawn layouts, Liberty from the extracted netlists.
# `make views` regenerates both (all three corners); after re-sizing a cell run
# `make cells pex views` and commit lib/.
.PHONY: lef liberty views
lef: setup
	$(RTSPC) lef
liberty: setup
	$(RTSPC) liberty
views: setup
	$(RTSPC) lef liberty

# A block: OpenROAD places and routes blocks/tspc_demo; merged GDS through kit DRC and LVS.
.PHONY: block
block: setup
	$(RTSPC) block

# The figures list: every row of spec/targets.toml judged on the latest results;
# writes reports/figures.md and prints the rows not met. CI runs it after the tests.
.PHONY: figures release
figures: setup
	$(RTSPC) figures
# make release VERSION=X.Y.Z: refused while any row of the list (of any release) is not met;
# otherwise writes the CHANGELOG.md entry, commits it with reports/figures.md and tags vX.Y.Z.
release: setup
	$(RTSPC) release --version "$(VERSION)"
