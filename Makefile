# Bunvic build and benches

CORNER ?= tt
CONFIG := signoff/bunvic.toml
PYTHON ?= python3

.PHONY: all setup test sim cal check signoff clean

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

# Every check of the specification
signoff: logic
	signoff run $(CONFIG)

clean: logic-clean
	rm -rf build
