PYTHON ?= python3
BUILD := build

.PHONY: all layout power netlists paper test signoff signoff-comparator signoff-dldo clean

all: layout paper test

layout: $(BUILD)/gds/cmp.gds power

$(BUILD)/gds/cmp.gds: layout/cmp.py layout/devices.py layout/tech.py layout/router.py cells/cmp.spice
	mkdir -p $(BUILD)/gds
	$(PYTHON) -m layout.cmp --out $@

SIZES ?= design/dldo.toml
POWER_GDS := $(BUILD)/gds/punit.gds $(BUILD)/gds/parray.gds $(BUILD)/gds/cout.gds
POWER_SPICE := $(BUILD)/cells/punit.spice $(BUILD)/cells/parray.spice $(BUILD)/cells/cout.spice

power: $(POWER_GDS) $(POWER_SPICE)

$(POWER_GDS) $(POWER_SPICE) &: layout/power.py layout/schematics.py layout/devices.py layout/tech.py layout/router.py \
		layout/sizes.py $(SIZES)
	$(PYTHON) -m layout.schematics --sizes $(SIZES) --out $(BUILD)/cells
	$(PYTHON) -m layout.power --sizes $(SIZES) --out $(BUILD)/gds

netlists:
	@true

paper:
	$(PYTHON) -m dldo_sizer paper --out $(BUILD)/paper

test:
	$(PYTHON) -m pytest -q

signoff: signoff-comparator signoff-dldo

signoff-comparator: layout
	signoff run signoff/comparator.toml

signoff-dldo:
	signoff run signoff/dldo.toml

clean:
	rm -rf $(BUILD)
