CONFIG := signoff/vco.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := function startup tuning kvco tempco imbalance loop loopdc noise deadcore

.PHONY: all setup test signoff tapsweep osctap crossings cv bankstress $(BENCHES)

all: test function

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

tapsweep:
	$(PYTHON) scripts/tapsweep.py

osctap:
	$(PYTHON) scripts/osctap.py

crossings:
	$(PYTHON) scripts/crossings.py

cv:
	$(PYTHON) scripts/varactor_cv.py

bankstress:
	$(PYTHON) scripts/plainrun.py benches/bank_stress.sp --process ff --vdd 1.98 --temp 85 --folder build/bankstress | grep '^row'

setup:
	$(PYTHON) -m pip install --quiet numpy pytest
