# retune-domino: `make` builds the library from source, `make test` runs the tests.
# Both set up their own venv (.venv) from requirements.txt first.
# The interpreter the venv is made from: pyenv's 3.11 (found without HOME or pyenv's shims), else python3.
PY      ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.11*/bin/python /root/.pyenv/versions/3.11*/bin/python) python3)
VENV    := .venv
VPY     := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

.PHONY: all venv kpex cells array bench truth table size size-fixtures views acs acs-flow blind extremes test test-quick unmet release clean
KPEXV   := .venv-kpex
# klayout-pex wants Python 3.12: pyenv's (PYENV_ROOT, or /root/.pyenv where HOME is not root's), else python3.12.
PY312   ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python /root/.pyenv/versions/3.12*/bin/python) \
                       $(shell command -v python3.12 2>/dev/null))

all: cells array bench truth table views acs

$(VENV)/.stamp: requirements.txt
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.stamp

# klayout-pex (the second extraction engine) wants Python 3.12: its own venv.
$(KPEXV)/.stamp:
	@test -n "$(PY312)" || { echo "make kpex: no Python 3.12 found (klayout-pex needs it): looked in" \
	  "\$$PYENV_ROOT/versions/3.12*, /root/.pyenv/versions/3.12* and python3.12 on PATH; set PY312=/path/to/python3.12" >&2; exit 1; }
	$(PY312) -m venv $(KPEXV)
	$(KPEXV)/bin/python -m pip install --quiet klayout-pex==0.6.12
	touch $@

kpex: $(KPEXV)/.stamp

# Stage: draw every cell (domino.rb), write its schematic CDL, run the kit's DRC and LVS.
cells: venv
	$(VPY) -m domino.cli build --jobs $(JOBS)

# Stage: every cell between kit cells, mirrored, two rows sharing a rail; kit DRC.
array: cells
	$(VPY) -m domino.cli array --jobs $(JOBS)

# Stage: ngspice benches (schematic + Magic extraction, kit controls), one session per corner.
# Writes the committed report reports/bench.md.
bench: cells
	$(VPY) -m domino.cli bench --corners typ,slow

# Stage: every cell's Magic extraction against its truth table, every input combination, typ and slow.
truth: cells
	$(VPY) -m domino.cli truth

# Stage: every cell beside its nearest kit cell (same benches, extracted layouts, both corners).
# Writes the committed report reports/comparison.md.
table: cells
	$(VPY) -m domino.cli table

# Stage: the cell views (committed under lib/): LEF from the GDS, Liberty typ and slow from our own
# characterisation, Verilog with specify delays from the Liberty, one datasheet per cell (quotes the table).
views: venv table
	$(VPY) -m domino.cli views --jobs $(JOBS)

# Stage: the sizing loop on the cells named in SIZE (fewest sites meeting the spec's targets and the droop limit);
# writes cells/<cell>.sized.json and reports/sizing_<cell>.md. Exits non-zero on an infeasible target.
# PATHS chooses the starts (comma-separated from given, spec, oversized; default all three: one alone follows that
# start by itself), SIZE_CACHE a verdict cache (default build/cache/; a new folder runs from an empty cache),
# SIZE_OUT a folder for the sized JSON and report instead of cells/ and reports/.
SIZE    ?= dom_and2_1 dom_or4_1
PATHS   ?=
SIZE_CACHE ?=
SIZE_OUT ?=
size: venv
	$(VPY) -m domino.cli size $(SIZE) --jobs $(JOBS) $(if $(PATHS),--paths $(PATHS)) \
	    $(if $(SIZE_CACHE),--cache $(SIZE_CACHE)) $(if $(SIZE_OUT),--out $(SIZE_OUT))

# Record the sizing runs the tests replay (tests/size/runs.py): each run for real from an empty cache, every verdict
# it read written to tests/size/fixtures/<run>.json. RUNS names some of them (default: all). A test fails on a
# fixture that an input has outdated (a source, the macro, the kit, a tool) and names this command.
# CACHE names a verdict cache to read the verdicts already judged at the same inputs from (default: none).
RUNS    ?=
CACHE   ?=
size-fixtures: venv
	$(VPY) -m tests.size.runs --jobs $(JOBS) $(if $(CACHE),--cache $(CACHE)) $(RUNS)

# Stage: the 4-bit ACS slice: its model's exhaustive cases (tests/cases/acs4_cases.txt), the structural netlist
# of our cells and kit flip-flops (flow/acs4/acs4_domino.v), every case in Icarus with lib/retune_domino.v.
acs: venv
	$(VPY) -m domino.cli acs

# Stage: the slice and its static baseline through OpenROAD-flow-scripts (flow/acs4, flow/acs4_static); kit DRC
# and LVS of the merged GDS, STA at typ and slow with the routed parasitics, the routed netlist in Icarus.
# Writes the committed report reports/acs4.md; routed results stay in build/acs4/.
acs-flow: views acs
	$(VPY) -m domino.cli acs-flow --jobs $(JOBS)

# Proof that the damage tests can fail: on scratch copies (build/blind/), one checker's detection removed at a
# time; its planted-damage tests must fail there and pass on an unchanged copy. Writes reports/blind_checks.md.
blind: venv
	$(VPY) -m domino.cli blind

# Proof that every worst, least and greatest value is tested: on scratch copies (build/extremes/), one min written
# for a max (or a pair taken the other way) at a time; its tests must fail there and pass on an unchanged copy.
# Writes reports/extremes.md.
extremes: venv
	$(VPY) -m domino.cli extremes

# The 12 slowest tests are printed; every test's time is written to build/test-times.xml (JUnit XML).
test: venv kpex
	$(VPY) -m pytest -q --durations=12 --junitxml=build/test-times.xml tests

# The quick tests alone (marked `quick`: parsers, netlists, macro refusals, bad input, the unmet list, the package's
# import layers): none of the session's long fixtures, 203 tests in about five minutes.
test-quick: venv
	$(VPY) -m pytest -q -m quick tests

# Every row of brief.yaml not yet built or met, the measured value beside its target (exit 0: the list reports).
BRIEF   ?= brief.yaml
unmet: venv
	@$(VPY) -m domino.cli unmet --brief $(BRIEF)

# The release archive (build/release/retune_domino-<version>.tar.gz); refused while the unmet list holds a row.
RELEASE_DIR ?= build/release
release: venv
	$(VPY) -m domino.cli release --brief $(BRIEF) --out $(RELEASE_DIR)

clean:
	rm -rf build
