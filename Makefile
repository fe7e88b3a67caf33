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

# --- the daily run --------------------------------------------------------------------------------
# `make all`: every stage that feeds the figures list, in dependency order, each rerun only when
# its inputs changed (a stamp per stage in build/stamp/), and the list printed at the end.
# Stages run with --keep-going: a design finding (DRC errors, a bench that mismatches) goes to
# the list instead of stopping the run. Exit 0 unless a stage crashed or a row that the
# committed reports/figures.md shows as met is not met now (the rows are named).
STAMP       := build/stamp
# a change to the tool reruns every stage
CODE        := pyproject.toml spec/corners.toml $(wildcard resize_tspc/*.py resize_tspc/*/*.py)
CELL_SRC    := $(wildcard cells/*/*)
BENCHES     := $(wildcard sim/*)
BLOCK_SRC   := $(wildcard blocks/*.tcl blocks/*/*)
DAILY_RUN   := $(RTSPC) --keep-going
# samples per cell and corner: the daily rows ask >= 1000
MC_DAILY    := 1000
# the sizing loop whose time and top choice are rows
SIZE_CELL   := rtspc_dff9n_1
# the loop-time row is a limit on 2 cores: the daily run gives the loop the first two it may use
TWO_CORES   := $(shell python3 -c 'import os; print(",".join(map(str, sorted(os.sched_getaffinity(0))[:2])))')
DAILY       := cells drc lvs xor report pex sim measure postlayout mc lef liberty size block repeat figures

# a stage's place in DAILY, so the progress lines follow the list
DAILY_NUMBERS := $(shell seq $(words $(DAILY)))
stage_number  = $(strip $(foreach i,$(DAILY_NUMBERS),$(if $(filter $(1),$(word $(i),$(DAILY))),$(i))))
progress      = @mkdir -p $(STAMP); echo "== make all: $(1) (stage $(call stage_number,$(1)) of $(words $(DAILY)))"

# one stage of the daily run: its progress line, the stage with --keep-going, then its stamp
# ($(1) the stage, $(2) its options, $(3) a command prefix)
define daily_stage
$(call progress,$(1))
$(3) $(DAILY_RUN) $(1) $(2) && touch $@
endef

all: setup $(STAMP)/figures
	@cat build/figures.txt

$(STAMP)/cells: $(CODE) $(CELL_SRC) $(LCLAYOUT_PY)
	$(call daily_stage,cells)
$(STAMP)/drc: $(STAMP)/cells
	$(call daily_stage,drc)
$(STAMP)/lvs: $(STAMP)/cells
	$(call daily_stage,lvs)
$(STAMP)/xor: $(STAMP)/cells
	$(call daily_stage,xor)
$(STAMP)/report: $(STAMP)/drc $(STAMP)/lvs
	$(call daily_stage,report)
$(STAMP)/pex: $(STAMP)/cells $(KPEX)
	$(call daily_stage,pex)
$(STAMP)/sim: $(STAMP)/pex $(BENCHES)
	$(call daily_stage,sim)
$(STAMP)/measure: $(STAMP)/pex $(BENCHES)
	$(call daily_stage,measure)
$(STAMP)/postlayout: $(STAMP)/sim $(STAMP)/measure
	$(call daily_stage,postlayout)
$(STAMP)/mc: $(STAMP)/pex $(BENCHES)
	$(call daily_stage,mc,--samples $(MC_DAILY))
$(STAMP)/lef: $(STAMP)/cells
	$(call daily_stage,lef)
$(STAMP)/liberty: $(STAMP)/pex $(BENCHES)
	$(call daily_stage,liberty)
# its report goes to build/: reports/sizing.md is the record of the sizing studies (make size)
$(STAMP)/size: $(STAMP)/pex $(BENCHES)
	$(call daily_stage,size,--cell $(SIZE_CELL) --k 4 --report-dir build/sizing,taskset -c $(TWO_CORES))
$(STAMP)/block: $(STAMP)/lef $(STAMP)/liberty $(BLOCK_SRC)
	$(call daily_stage,block)
# after every stage that writes reports/ or lib/: the files it left changed against the commit
# (the row daily-run-repeats; in a fresh clone 0 means the run repeated the committed outputs)
$(STAMP)/repeat: $(foreach s,$(filter-out repeat figures,$(DAILY)),$(STAMP)/$(s))
	$(call daily_stage,repeat)
# the list: judged against the committed reports/figures.md; printed at the end of every `make all`
$(STAMP)/figures: $(foreach s,$(filter-out figures,$(DAILY)),$(STAMP)/$(s)) spec/targets.toml $(wildcard reports/ci.json)
	$(call progress,figures)
	@$(DAILY_RUN) figures > build/figures.txt || { cat build/figures.txt; exit 1; }
	@touch $@

# `make check`: the quick path (draw, kit DRC and LVS, XOR, the cells report), a few minutes.
check: setup
	$(RTSPC) cells drc lvs xor report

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

test: setup
	$(PYTHON) -m pytest -q $(PYTEST_ARGS)

# build/, and the one file runs leave outside the project: the link to lclayout's venv in /tmp
clean:
	rm -rf build
	test ! -x $(PYTHON) || $(PYTHON) -c 'from resize_tspc.layout import draw; draw.lclayout_link().unlink(missing_ok=True)'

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
	$(PYTHON) -m resize_tspc.sizing.devicefit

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
