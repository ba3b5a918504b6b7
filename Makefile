PYTHON ?= python3
BUILD := build

.PHONY: all setup layout views power ctrl ctrl-layout core-layout dldo-layout ctrl-wiring netlists paper test signoff \
	signoff-comparator signoff-dldo clean

all: layout paper test

# the Debian tools that are missing, the Python packages and dldo-sizer itself; once per build folder
SETUP := $(BUILD)/.setup

setup: $(SETUP)

$(SETUP): tools/setup.sh pyproject.toml
	bash tools/setup.sh
	mkdir -p $(BUILD) && touch $@

SIZES ?= design/dldo.toml
CMP_BENCHES := $(BUILD)/benches/offset.sp $(BUILD)/benches/decide.sp

layout: $(SETUP) $(BUILD)/gds/cmp.gds $(CMP_BENCHES) power ctrl ctrl-layout core-layout dldo-layout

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
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_NETLIST := $(BUILD)/ctrl/ctrl_sizes.vh $(BUILD)/ctrl/ctrl.v
GROUP_VIEWS := $(BUILD)/gds/ctrl_group.gds $(BUILD)/ctrl_group/ctrl_group.v $(BUILD)/ctrl_group/ctrl_group.odb
TOP_VIEWS := $(BUILD)/gds/ctrl_top.gds $(BUILD)/ctrl_top/ctrl_top.v $(BUILD)/ctrl_top/ctrl_top.odb \
	$(BUILD)/ctrl_top/ctrl_top.spef
CTRL_SPICE := $(BUILD)/cells/ctrl_group.spice $(BUILD)/cells/ctrl_top.spice

ctrl: $(CTRL_NETLIST) $(GROUP_VIEWS) $(TOP_VIEWS) $(CTRL_SPICE) $(BUILD)/ctrl_top/delay.txt

$(CTRL_NETLIST) &: layout/ctrl_netlist.py $(SIZES)
	$(PYTHON) -m layout.ctrl_netlist --sizes $(SIZES) --out $(BUILD)/ctrl

# place and route of one block, then its views: pins copied onto drawn metal, routed netlist, database
# The flow's own Makefile is not safe under -j, so it runs on one job while make -j builds the other cells beside it.
define orfs_block
	rm -rf $(BUILD)/orfs/$(1)
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/$(1)/config.mk FLOW_HOME=$(FLOW_HOME) \
		WORK_HOME=$(CURDIR)/$(BUILD)/orfs/$(1) NUM_CORES=2 finish
	mkdir -p $(BUILD)/gds $(BUILD)/$(1)
	$(PYTHON) flow/ctrl_group/pins.py $(BUILD)/orfs/$(1)/results/sky130hd/$(1)/base/6_final.gds $(BUILD)/gds/$(1).gds
	cp $(BUILD)/orfs/$(1)/results/sky130hd/$(1)/base/6_final.v $(BUILD)/$(1)/$(1).v
	cp $(BUILD)/orfs/$(1)/results/sky130hd/$(1)/base/6_final.odb $(BUILD)/$(1)/$(1).odb
endef

$(GROUP_VIEWS) &: rtl/ctrl_group.v flow/ctrl_group/config.mk flow/ctrl_group/constraint.sdc flow/ctrl_group/pdn.tcl \
		flow/ctrl_group/pins.py
	$(call orfs_block,ctrl_group)

$(TOP_VIEWS) &: rtl/ctrl_top.v $(BUILD)/ctrl/ctrl_sizes.vh flow/ctrl_top/config.mk flow/ctrl_top/constraint.sdc \
		flow/ctrl_top/keep.tcl flow/ctrl_group/pdn.tcl flow/ctrl_group/pins.py
	$(call orfs_block,ctrl_top)
	cp $(BUILD)/orfs/ctrl_top/results/sky130hd/ctrl_top/base/6_final.spef $(BUILD)/ctrl_top/ctrl_top.spef

$(BUILD)/cells/ctrl_group.spice: $(BUILD)/ctrl_group/ctrl_group.odb flow/ctrl_group/write_spice.tcl
	mkdir -p $(BUILD)/cells
	ODB=$< KIT_SPICE=$(KIT_SPICE) OUT=$@ openroad -no_init -exit flow/ctrl_group/write_spice.tcl

$(BUILD)/cells/ctrl_top.spice: $(BUILD)/ctrl_top/ctrl_top.odb flow/ctrl_group/write_spice.tcl
	mkdir -p $(BUILD)/cells
	ODB=$< KIT_SPICE=$(KIT_SPICE) OUT=$@ openroad -no_init -exit flow/ctrl_group/write_spice.tcl

$(BUILD)/ctrl_top/delay.txt: $(TOP_VIEWS) flow/ctrl_top/delay.tcl
	NETLIST=$(BUILD)/ctrl_top/ctrl_top.v SPEF=$(BUILD)/ctrl_top/ctrl_top.spef \
		LIBERTY=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib OUT=$@ sta -no_init -exit flow/ctrl_top/delay.tcl

# the assembly of ctrl_top and the groups, and its LVS schematic
ctrl-layout: $(BUILD)/gds/ctrl.gds $(BUILD)/cells/ctrl.spice

# ctrl reads only the register's sizes, which its netlist holds, so it waits for the netlist and not the design file
$(BUILD)/cells/ctrl.spice: layout/ctrl_schematic.py layout/ctrl_netlist.py cells/ctrl_top.spice cells/ctrl_group.spice \
		$(CTRL_NETLIST)
	$(PYTHON) -m layout.ctrl_schematic --sizes $(SIZES) --out $@

$(BUILD)/gds/ctrl.gds: layout/ctrl.py layout/ctrl_schematic.py layout/ctrl_netlist.py layout/router.py layout/tech.py \
		layout/power.py layout/devices.py \
		$(BUILD)/gds/ctrl_top.gds $(BUILD)/gds/ctrl_group.gds cells/ctrl_top.spice cells/ctrl_group.spice $(CTRL_NETLIST)
	$(PYTHON) -m layout.ctrl --sizes $(SIZES) --out $@

# the analog core: array, capacitor, comparator and the kit buffers, and its LVS schematic
core-layout: $(BUILD)/gds/dldo_core.gds $(BUILD)/cells/dldo_core.spice

$(BUILD)/cells/dldo_core.spice: layout/core_schematic.py layout/schematics.py $(SIZES)
	$(PYTHON) -m layout.core_schematic --sizes $(SIZES) --out $@

# the port orders come from the schematics of this build, so a change of the sizes reaches the core at once
$(BUILD)/gds/dldo_core.gds: layout/core.py layout/core_schematic.py layout/ctrl.py layout/router.py layout/tech.py \
		layout/power.py layout/devices.py $(BUILD)/gds/parray.gds $(BUILD)/gds/cout.gds $(BUILD)/gds/cmp.gds \
		$(BUILD)/cells/parray.spice $(BUILD)/cells/cout.spice $(BUILD)/cells/cmp.spice $(SIZES)
	$(PYTHON) -m layout.core --sizes $(SIZES) --cells $(BUILD)/cells --out $@

# the committed schematics from their generators, after a change of design/dldo.toml or of a generator
COMMITTED := punit punit_coarse parray cout cmp ctrl_group ctrl_top ctrl dldo_core dldo

views: layout
	for cell in $(COMMITTED); do cmp -s $(BUILD)/cells/$$cell.spice cells/$$cell.spice || \
		cp $(BUILD)/cells/$$cell.spice cells/$$cell.spice; done

# the block: core below ctrl, the gate lines between them, and its LVS schematic
dldo-layout: $(BUILD)/gds/dldo.gds $(BUILD)/cells/dldo.spice

$(BUILD)/cells/dldo.spice: layout/dldo_schematic.py layout/core_schematic.py layout/ctrl_schematic.py \
		layout/ctrl_netlist.py $(BUILD)/cells/dldo_core.spice $(BUILD)/cells/ctrl.spice $(SIZES)
	$(PYTHON) -m layout.dldo_schematic --sizes $(SIZES) --cells $(BUILD)/cells --out $@

$(BUILD)/gds/dldo.gds: layout/dldo.py layout/dldo_schematic.py layout/core.py layout/ctrl.py layout/router.py \
		layout/tech.py layout/power.py layout/devices.py $(BUILD)/gds/dldo_core.gds $(BUILD)/gds/ctrl.gds \
		$(BUILD)/cells/dldo_core.spice $(BUILD)/cells/ctrl.spice $(SIZES)
	$(PYTHON) -m layout.dldo --sizes $(SIZES) --cells $(BUILD)/cells --out $@

# wiring of the register's nets, from the extracted assemblies and cells, into design/ctrl_wiring.toml
ctrl-wiring: ctrl-layout dldo-layout
	signoff extract signoff/dldo.toml ctrl ctrl_top ctrl_group dldo dldo_core parray
	$(PYTHON) -m dldo_sizer.ctrlwiring

netlists:
	@true

paper: $(SETUP)
	mkdir -p $(BUILD)/paper
	$(PYTHON) -m dldo_sizer paper --out $(BUILD)/paper

# extracted register blocks, read by the hand check of the register bench
EXTRACTED := $(BUILD)/extracted/ctrl_top.spice $(BUILD)/extracted/ctrl_group.spice

$(EXTRACTED) &: $(BUILD)/gds/ctrl_top.gds $(BUILD)/gds/ctrl_group.gds cells/ctrl_top.spice cells/ctrl_group.spice
	signoff extract signoff/dldo.toml ctrl_top ctrl_group

# the tests read built views (the routed register blocks, their extraction, the generated cells), so they come first
test: layout $(EXTRACTED)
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
