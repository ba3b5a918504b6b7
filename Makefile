PYTHON ?= python3
BUILD := build

.PHONY: all layout netlists paper test signoff signoff-comparator signoff-dldo clean

all: layout paper test

layout: $(BUILD)/gds/cmp.gds

$(BUILD)/gds/cmp.gds: layout/cmp.py layout/devices.py layout/tech.py layout/router.py cells/cmp.spice
	mkdir -p $(BUILD)/gds
	$(PYTHON) -m layout.cmp --out $@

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
