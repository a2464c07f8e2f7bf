# Qualtick job control
PYTHON ?= python3
CORNER ?= tt_0p70v_25c
CELLS ?= DFFHQNx1 DFFHQx4 DHLx1 ICGx2 SDFHx2 DFFASRHQNx1
# the corners whose libraries signoff/qualtick.toml names
CORNERS ?= tt_0p70v_25c tt_0p55v_125c_dvth40_direct tt_0p50v_125c_dvth50_direct
# the cold corner, whose library holds the cells whose delay, constraint and capacitance tables are
# written there (DFFHQx4 and ICGx2 are not: plan:cold/DFFHQx4, plan:cold/ICGx2)
COLD ?= tt_0p50v_m40c_dvth50_direct
COLD_CELLS ?= DFFHQNx1 DHLx1

.PHONY: install tt netlists lib test replay history pending signoff ci

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

tt: install
	for cell in $(CELLS); do $(PYTHON) -m qualtick characterise --cell $$cell --corner $(CORNER) || exit 1; done
	$(PYTHON) -m qualtick liberty --corner $(CORNER) --cells $(CELLS)

netlists:
	$(PYTHON) -m qualtick netlist --cells $(CELLS)

lib: netlists
	for corner in $(CORNERS); do $(PYTHON) -m qualtick liberty --corner $$corner --cells $(CELLS) || exit 1; done
	$(PYTHON) -m qualtick liberty --corner $(COLD) --cells $(COLD_CELLS)

# the unit tests in parallel, one worker a core (nproc follows taskset), each file on one worker
JOBS ?= $(shell nproc)
test:
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile tests

replay:
	$(PYTHON) -m qualtick replay

history:
	$(PYTHON) -m qualtick.history check

pending:
	$(PYTHON) -m qualtick.pending signoff/pending

signoff: lib
	signoff run signoff/qualtick.toml
