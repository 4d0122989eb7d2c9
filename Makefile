# ROTAC

PYTHON ?= python3
CONFIG := signoff/rotac.toml
BENCH ?= staircase
CORNER ?= tt
JOBS ?= 4
TRIM ?= 8
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT ?= build/layout/slice.gds
TOP ?= slice
MODEL_RUNS ?= build/signoff/rotac.sim.model/spec/model
PARTS ?= 1000
RAMP_PARTS ?= 1000

export PYTHON_EXE

.PHONY: all triangle test pytest signoff bench setup mutations blocks comparator-samples crossings settings logic flow comparator-candidate steps gds layout layout-picture slice slice-bench rules model model-corners model-yield model-ramp plots trim-curve

all: triangle

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

triangle: setup layout
	$(PYTHON) scripts/triangle.py build/triangle

gds:
	rm -f build/layout/slice.gds
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/slice.py -rd output=build/layout/slice.gds
	test -s build/layout/slice.gds

layout: setup gds
	rm -f build/extracted/slice.spice build/extracted/slice_joined.spice
	signoff extract signoff/slice.toml slice -D joined=
	$(PYTHON) -m rotac.fingers build/extracted/slice.spice build/extracted/slice_joined.spice

# signoff sim exits non-zero while trim_monotonic is missed, so its exit is not taken here;
# scripts/plots.py fails on any trim curve that is missing.
plots: setup layout
	signoff sim $(CONFIG) ramp --corner tt -j $(JOBS) --out build/datasheet/ramp
	-signoff sim $(CONFIG) slice_trim --corner tt,ss_hot,ff_cold -j $(JOBS) --out build/datasheet/slice_trim
	$(PYTHON) scripts/triangle.py build/datasheet/triangle
	$(PYTHON) scripts/steps.py tt 4 build/datasheet/steps
	$(PYTHON) scripts/plots.py

trim-curve: setup layout
	-signoff sim $(CONFIG) slice_trim --corner tt,ss_hot,ff_cold -j $(JOBS) --out build/datasheet/slice_trim
	$(PYTHON) scripts/plots.py --only delay

layout-picture: gds
	klayout -zz -r layout/picture.py -rd gds=build/layout/slice.gds -rd png=doc/layout.png

pytest: setup
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

test: pytest layout rules
	signoff run signoff/slice.toml
	signoff run $(CONFIG)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

mutations: setup
	$(PYTHON) scripts/mutations.py

blocks:
	signoff sim $(CONFIG) comparator comparator_dc delay hold network -j $(JOBS)

comparator-samples:
	signoff sim $(CONFIG) comparator --corner tt --samples 10 -j $(JOBS)

steps: setup layout
	$(PYTHON) scripts/steps.py $(CORNER) $(TRIM)

comparator-candidate:
	signoff sim benches/candidate.toml comparator_decision comparator_decision_dc -j $(JOBS)

crossings:
	signoff sim benches/crossings.toml comparator delay hold network hysteresis -j $(JOBS)

settings: setup
	$(PYTHON) scripts/settings.py build/settings

slice: layout
	signoff run signoff/slice.toml

slice-bench: layout
	signoff sim signoff/slice.toml slice --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

model-corners:
	signoff sim $(CONFIG) model -j $(JOBS)

model-yield: setup model-corners
	$(PYTHON) scripts/model_sweeps.py yield $(MODEL_RUNS) build/model --parts $(PARTS) --jobs $(JOBS)

model-ramp: setup
	$(PYTHON) scripts/model_sweeps.py ramp $(MODEL_RUNS) build/model --parts $(RAMP_PARTS) --jobs $(JOBS)

flow:
	signoff sim $(CONFIG) flow

rules:
	@status=0; \
	$(PYTHON_EXE) scripts/latchup.py $(LAYOUT) $(TOP) || status=1; \
	$(PYTHON_EXE) scripts/wide_metal.py $(LAYOUT) $(TOP) || status=1; \
	exit $$status
