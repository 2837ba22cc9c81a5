PYTHON ?= python3
CORNER ?= tt
NDIV ?= 24
export PYTHONPATH := $(CURDIR)

.PHONY: all setup gmid check lock tuning loop loop_gain logic model jitter signoff pending clean

all: check

setup: build/.setup

build/.setup: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q numpy scipy pytest matplotlib
	touch $@

gmid: build/gmid/tables.npz

build/gmid/tables.npz: build/.setup crobit/gmid.py
	$(PYTHON) -m crobit.gmid build/gmid

check: setup gmid
	$(PYTHON) -m pytest -q tests

lock: setup
	$(PYTHON) -m benches.loop --corner $(CORNER) --ndiv $(NDIV) --whole --plot build/lock_$(CORNER).png

loop: setup
	$(PYTHON) -m benches.loop --corner $(CORNER) --ndiv $(NDIV)

loop_gain: setup
	$(PYTHON) -m benches.loop_gain --corner $(CORNER)

tuning: setup
	$(PYTHON) -m benches.tuning --corner $(CORNER)

logic: setup
	$(PYTHON) -m benches.logic all

model: setup
	$(PYTHON) -m benches.model --corner $(CORNER)

jitter: setup
	$(PYTHON) -m crobit.jitter --corner $(CORNER) --plot build/phase_noise_$(CORNER).png

signoff: setup
	signoff run signoff/crobit.toml

pending:
	cat signoff/pending

clean:
	rm -rf build
