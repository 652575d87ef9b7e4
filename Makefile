CONFIG := signoff/vco.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := function startup testexit tuning kvco tempco imbalance loop loopdc noise deadcore divpath c2coffset model
DRAWN := vco_core sdc_loop
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup test signoff selftest selftest-cases selftest-gates stmacro flow skew loopband tuningcurves loopgain tapsweep osctap crossings cv varactor-record bankstress layout layout-png model-record rcstart $(BENCHES)

all: test function

$(BENCHES): setup extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: setup extract
	$(PYTHON) -m pytest -q tests

signoff: extract
	signoff run $(CONFIG)

selftest:
	$(PYTHON) scripts/selftest.py

selftest-cases:
	$(PYTHON) scripts/selftest_cases.py

# the reset test on the flow's final netlist with the kit's functional cell models, after make flow
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
selftest-gates:
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o build/flow/reset_gates.vvp tb/selftest_reset_tb.sv \
		build/flow/results/sky130hd/selftest/base/6_final.v $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/flow/reset_gates.vvp

flow:
	$(PYTHON) scripts/flow.py

stmacro: extract
	$(PYTHON) scripts/stmacro.py

loopband: extract
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/loopband.py

model-record: setup extract
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m model.record

tuningcurves: setup extract
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/tuningcurves.py

loopgain: setup extract
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/loopgain.py

tapsweep:
	$(PYTHON) scripts/tapsweep.py

osctap: extract
	$(PYTHON) scripts/osctap.py --core build/extracted/vco_core.merged.spice

crossings:
	$(PYTHON) scripts/crossings.py

skew: extract
	$(PYTHON) scripts/skew.py

cv:
	$(PYTHON) scripts/varactor_cv.py

varactor-record: setup
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/varactor_record.py

# start-up, net conductance and tank q on magic's resistive extraction of the tank's nets; about 80 minutes of wall time for ss and tt, two at a time
rcstart: setup build/gds/vco_core.gds build/extracted/vco_core.merged.spice
	$(PYTHON) scripts/rcstart.py

bankstress:
	$(PYTHON) scripts/plainrun.py benches/bank_stress.sp --process ff --vdd 1.98 --temp 85 --folder build/bankstress | grep '^row'

setup:
	$(PYTHON) -m pip install --quiet numpy pytest

layout: $(DRAWN:%=build/gds/%.gds)

# magic exits 0 after a script error, so the rule checks for the gds itself
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) $< > build/gds/$*.log 2>&1 < /dev/null
	test -s $@ || { tail -20 build/gds/$*.log; exit 1; }

# the whole-macro benches simulate the extraction with its parallel fingers merged, because magic writes
# every finger as a device and the drawn blocks would otherwise run several times slower
extract: $(DRAWN:%=build/extracted/%.merged.spice)

# merged devices keep their schematic names, so that a bench's alter reaches schematic and extraction alike
build/extracted/%.merged.spice: build/gds/%.gds cells/%.spice scripts/mergefingers.py
	signoff extract $(if $(filter vco_core,$*),-D merged=) signoff/$*.toml $*
	$(PYTHON) scripts/mergefingers.py build/extracted/$*.spice $@ cells/$*.spice

layout-png: $(DRAWN:%=doc/img/%_layout.png)

doc/img/%_layout.png: build/gds/%.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@
