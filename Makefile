# ROTAC

PYTHON ?= python3
CONFIG := signoff/rotac.toml
BENCH ?= staircase
CORNER ?= tt

.PHONY: all triangle test pytest signoff bench setup mutations

all: triangle

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

triangle: setup
	$(PYTHON) scripts/triangle.py build/triangle

pytest: setup
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

test: pytest
	signoff run $(CONFIG)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

mutations: setup
	$(PYTHON) scripts/mutations.py
