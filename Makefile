# Bunvic build and benches

CORNER ?= tt
CONFIG := signoff/bunvic.toml
PYTHON ?= python3

.PHONY: all setup test sim cal core check signoff clean

all: logic test

include logic/logic.mk

# Install the Python packages that the measurements import
setup:
	$(PYTHON) -m pip install --quiet -r tests/requirements.txt

# Measurement code and logic tests
test: logic
	$(PYTHON) -m pytest -p no:cacheprovider tests

# Whole converter at one corner
sim:
	signoff sim $(CONFIG) power --corner $(CORNER)
	signoff sim $(CONFIG) startup --corner $(CORNER)

# Trim search on transistors at one corner
cal:
	signoff sim $(CONFIG) trim --corner $(CORNER)

# Drawn core and its picture
# Magic reads no standard input, so a failing script stops instead of waiting at its prompt.
core:
	mkdir -p build/layout
	rm -f build/layout/vfc_vic_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vfc_vic_core.tcl </dev/null
	test -s build/layout/vfc_vic_core.gds
	klayout -zz -r layout/vfc_vic_core_png.py -rd source=build/layout/vfc_vic_core.gds -rd target=doc/vfc_vic_core.png

# Every check of the specification
signoff: logic
	signoff run $(CONFIG)

clean: logic-clean
	rm -rf build
