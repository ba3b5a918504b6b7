PYTHON ?= python3
BUILD := build

.PHONY: all layout netlists test signoff signoff-comparator signoff-dldo clean

all: layout test

layout: $(BUILD)/gds/cmp.gds

$(BUILD)/gds/cmp.gds: layout/cmp.py layout/devices.py layout/tech.py layout/router.py cells/cmp.spice
	mkdir -p $(BUILD)/gds
	$(PYTHON) -m layout.cmp --out $@

netlists:
	@true

test:
	$(PYTHON) -m pytest -q

signoff: signoff-comparator signoff-dldo

signoff-comparator: layout
	signoff run signoff/comparator.toml

signoff-dldo:
	signoff run signoff/dldo.toml

clean:
	rm -rf $(BUILD)
