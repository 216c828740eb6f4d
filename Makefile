PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT ?= klayout
BUILD := build
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all cells check-layout signoff test clean

all: signoff

# every catalogue cell as GDS and SPICE
cells:
	$(KLAYOUT) -zz -r scripts/build_catalog.py -rd out=$(BUILD)

check-layout: cells
	$(PYTHON) -m ganlay.layout_check --gds-dir $(BUILD)/gds

# the verdict is the last line; only SIGNOFF PASS is signed off
signoff: cells
	signoff run signoff/primitives.toml

test: check-layout signoff
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
