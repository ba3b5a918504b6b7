PYTHON ?= python3
BUILD := build

.PHONY: all setup layout power ctrl group-bench netlists paper test signoff signoff-comparator signoff-dldo clean

all: layout paper test

# the Debian tools that are missing, the Python packages and dldo-sizer itself; once per build folder
SETUP := $(BUILD)/.setup

setup: $(SETUP)

$(SETUP): tools/setup.sh pyproject.toml
	bash tools/setup.sh
	mkdir -p $(BUILD) && touch $@

SIZES ?= design/dldo.toml
CMP_BENCHES := $(BUILD)/benches/offset.sp $(BUILD)/benches/decide.sp

layout: $(SETUP) $(BUILD)/gds/cmp.gds $(CMP_BENCHES) power ctrl

$(BUILD)/cells/cmp.spice: layout/cmp_schematic.py dldo_sizer/trim.py $(SIZES)
	$(PYTHON) -m layout.cmp_schematic --sizes $(SIZES) --out $@

$(BUILD)/gds/cmp.gds: layout/cmp.py layout/devices.py layout/tech.py layout/router.py $(BUILD)/cells/cmp.spice $(SIZES)
	mkdir -p $(BUILD)/gds
	$(PYTHON) -m layout.cmp --schematic $(BUILD)/cells/cmp.spice --out $@

$(CMP_BENCHES) &: benches/offset.sp benches/decide.sp dldo_sizer/cmpbench.py dldo_sizer/trim.py $(SIZES)
	$(PYTHON) -m dldo_sizer.cmpbench decks --sizes $(SIZES) --out $(BUILD)/benches

POWER_CELLS := punit punit_coarse parray cout
POWER_GDS := $(POWER_CELLS:%=$(BUILD)/gds/%.gds)
POWER_SPICE := $(POWER_CELLS:%=$(BUILD)/cells/%.spice)

power: $(POWER_GDS) $(POWER_SPICE)

$(POWER_GDS) $(POWER_SPICE) &: layout/power.py layout/schematics.py layout/devices.py layout/tech.py layout/router.py \
		layout/sizes.py $(SIZES)
	$(PYTHON) -m layout.schematics --sizes $(SIZES) --out $(BUILD)/cells
	$(PYTHON) -m layout.power --sizes $(SIZES) --out $(BUILD)/gds

FLOW_HOME ?= /opt/orfs/flow
CTRL_RESULTS := $(BUILD)/orfs/results/sky130hd/ctrl_group/base
CTRL_VIEWS := $(BUILD)/gds/ctrl_group.gds $(BUILD)/ctrl_group/ctrl_group.v $(BUILD)/ctrl_group/ctrl_group.odb

ctrl: $(CTRL_VIEWS) cells/ctrl_group.spice

$(CTRL_VIEWS) &: rtl/ctrl_group.v flow/ctrl_group/config.mk flow/ctrl_group/constraint.sdc flow/ctrl_group/pdn.tcl \
		flow/ctrl_group/pins.py
	rm -rf $(BUILD)/orfs
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/ctrl_group/config.mk FLOW_HOME=$(FLOW_HOME) \
		WORK_HOME=$(CURDIR)/$(BUILD)/orfs NUM_CORES=2 finish
	mkdir -p $(BUILD)/gds $(BUILD)/ctrl_group
	$(PYTHON) flow/ctrl_group/pins.py $(CTRL_RESULTS)/6_final.gds $(BUILD)/gds/ctrl_group.gds
	cp $(CTRL_RESULTS)/6_final.v $(BUILD)/ctrl_group/ctrl_group.v
	cp $(CTRL_RESULTS)/6_final.odb $(BUILD)/ctrl_group/ctrl_group.odb

cells/ctrl_group.spice: $(BUILD)/ctrl_group/ctrl_group.odb flow/ctrl_group/write_spice.tcl
	ODB=$< KIT_SPICE=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice OUT=$@ \
		openroad -no_init -exit flow/ctrl_group/write_spice.tcl

group-bench: ctrl
	signoff extract signoff/dldo.toml ctrl_group
	$(PYTHON) -m dldo_sizer.groupbench --keep $(BUILD)/groupbench

netlists:
	@true

paper: $(SETUP)
	mkdir -p $(BUILD)/paper
	$(PYTHON) -m dldo_sizer paper --out $(BUILD)/paper

# the tests read built views (ctrl_group's routed netlist, the generated cells), so they come first
test: layout
	$(PYTHON) -m pytest -q

# the main job: every layout from source, then the sign-off of the comparator and of the block
signoff: layout
	status=0; for config in signoff/comparator.toml signoff/dldo.toml; do signoff run $$config || status=1; done; \
	exit $$status

signoff-comparator: layout
	signoff run signoff/comparator.toml

signoff-dldo: layout
	signoff run signoff/dldo.toml

clean:
	rm -rf $(BUILD)
