# retune-domino: `make` builds the library from source, `make test` runs the tests.
# Both set up their own venv (.venv) from requirements.txt first.
PY      ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

.PHONY: all venv cells array test clean

all: cells array

$(VENV)/.stamp: requirements.txt
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.stamp

# Stage: draw every cell (domino.rb), write its schematic CDL, run the kit's DRC and LVS.
cells: venv
	$(VPY) -m domino.cli build --jobs $(JOBS)

# Stage: every cell between kit cells, mirrored, two rows sharing a rail; kit DRC.
array: cells
	$(VPY) -m domino.cli array --jobs $(JOBS)

test: venv
	$(VPY) -m pytest -q tests

clean:
	rm -rf build
