# Bunvic build and benches

CORNER ?= tt
CONFIG := signoff/bunvic.toml
PYTHON ?= python3

.PHONY: all setup test sim cal core model sweep-long crossings mismatch-check check signoff datasheet clean

all: logic test

include logic/logic.mk

# Install the Python packages that the measurements import
setup:
	$(PYTHON) -m pip install --quiet -r tests/requirements.txt

# Measurement code and logic tests
test: logic-cosim logic-test
	$(PYTHON) -m pytest -p no:cacheprovider tests

# Whole converter at one corner, on the extracted core
sim: core
	signoff sim $(CONFIG) power --corner $(CORNER)
	signoff sim $(CONFIG) startup --corner $(CORNER)

# Calibration on the model with the logic, then the whole converter at the selected code on the extracted core
cal: logic-cosim core
	signoff sim $(CONFIG) whole --corner $(CORNER) --out build/cal/$(CORNER) -j 3

# Model card fitted from block runs at one corner, kept in the run folder
model:
	signoff sim $(CONFIG) fit --corner $(CORNER) --out build/model/$(CORNER) -j 1
	test -s build/model/$(CORNER)/spec/fit/$(CORNER)/vfc_fitted.model

# 65-point linearity and temperature sweeps on the model, recorded in doc/sweeps whatever their outcome
sweep-long:
	-signoff sim benches/studies.toml sweep_long --corner $(CORNER) --out build/sweep_long/$(CORNER) -j 1
	test -s doc/sweeps/sweep_long_$(CORNER).md

# Drawn core and its picture
# Magic reads no standard input, so a failing script stops instead of waiting at its prompt.
core:
	mkdir -p build/layout
	rm -f build/layout/vfc_vic_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vfc_vic_core.tcl </dev/null
	test -s build/layout/vfc_vic_core.gds
	klayout -zz -r layout/vfc_vic_core_png.py -rd source=build/layout/vfc_vic_core.gds -rd target=doc/vfc_vic_core.png

# Block benches at the crossings of the corners
# Every run is kept, failures too, and the summary lists each bench's last lines.
CROSSINGS := ff_cold ss_hot ff_hot_low sf fs ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := margin trim_dnl comparator loop

crossings:
	mkdir -p build/crossings
	rm -f build/crossings/summary.txt
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "crossings: $$bench at $$corner"; \
			signoff sim benches/studies.toml $$bench --corner $$corner -j 2 > build/crossings/$$bench.$$corner.log 2>&1; \
			echo "$$bench $$corner exit $$?" >> build/crossings/summary.txt; \
			grep -E "^(row|$$bench )" build/crossings/$$bench.$$corner.log >> build/crossings/summary.txt; \
		done; \
	done
	cat build/crossings/summary.txt

# Transfer model against whole-circuit transients of three mismatch samples at tt
mismatch-check:
	signoff sim benches/studies.toml mismatch_check --corner tt --samples 3 -j 1

# Every check of the specification
signoff: logic-cosim logic-test core
	signoff run $(CONFIG)

# Datasheet from the last sign-off's figures, with its own runs at one corner
VALUES ?= build/signoff/bunvic/spec/values.csv

datasheet: core
	$(PYTHON) doc/make_datasheet.py $(VALUES) --corner $(CORNER)

clean: logic-clean
	rm -rf build
