# Register `ctrl`

The register integrates the comparator's decisions into the code D = m C + F. The fine section holds F in 0 to N_F as a thermometer code and drives N_F fine units. The coarse section holds C in 0 to N_C and drives N_C coarse units, each of m fine units. The sizes come from `design/dldo.toml` (`fine_bits` = N_F, `coarse_bits` = N_C, `coarse_ratio` = m), which holds 50, 46 and 13 today. Bit i of a section is 1 exactly when i < its code, and each gate line is the inverse of its bit.

`ctrl` holds one `ctrl_top` and two chains of `ctrl_group` blocks of 16 bits, ceil(N_F / 16) fine groups and ceil(N_C / 16) coarse groups (4 and 3 today). The last group of a section may be partial. Its unused bits are loaded with 0 and never set, and their gate lines are not pins of `ctrl`.

| file | content |
|---|---|
| `rtl/ctrl_group.v` | the group, one macro for both sections |
| `rtl/ctrl_top.v` | decision, coarse steps, shift clock, super-group gates, preset decoder |
| `layout/ctrl_netlist.py` | writes `build/ctrl/ctrl_sizes.vh` (the sizes that `ctrl_top` includes) and the structural netlist `build/ctrl/ctrl.v` from `design/dldo.toml` |
| `flow/ctrl_group/`, `flow/ctrl_top/` | OpenROAD-flow-scripts configurations |

The generator refuses a design file whose m lies outside 1 to N_F, because the coarse steps load the fine section with N_F - m + 1 and m - 1.

## Operation

UP is high when more current is needed. At the falling edge of CLK the decision flop in `ctrl_top` captures UP as UPQ. The next rising edge of the shift clock, a copy of CLK delayed past the comparator's decision, moves the code:

| MODE | UPQ | state | next state |
|---|---|---|---|
| 0 | any | any | C = min(PRESET, N_C), F = floor(N_F / 2) |
| 1 | 1 | F < N_F | F + 1 |
| 1 | 1 | F = N_F, C < N_C | C + 1, F = N_F - m + 1 (coarse step up) |
| 1 | 1 | F = N_F, C = N_C | held (saturated) |
| 1 | 0 | F > 0 | F - 1 |
| 1 | 0 | F = 0, C > 0 | C - 1, F = m - 1 (coarse step down) |
| 1 | 0 | F = 0, C = 0 | held (saturated) |

D therefore moves by exactly one at every edge in mode 1 except at saturation. After a coarse step the fine code lies m - 1 units from the end it left, so a limit cycle never reaches the coarse section. RST_N clears every bit, UPQ and the step flags at once.

MODE and PRESET are sampled at the shift edge. The constraints time them as inputs that change 4 ns after a rising edge of CLK, so they must never change in the first 4 ns after one. The testbench changes them 40 ns after the rising edge. RST_N is asynchronous and untimed, and the testbench releases it 10 ns after a falling edge.

### Group

Every group has its own sky130_fd_sc_hd__dlclkp_1 gate on the super-group clock. It is enabled only when the next edge writes one of its bits:

    enable = LOAD | (UPQ ? (BELOW & !TOP) : (BOTTOM & !ABOVE))

A shift up sets the lowest clear bit, which lies in the group whose BELOW is 1 and TOP is 0. A shift down clears the highest set bit, in the group whose BOTTOM is 1 and ABOVE is 0. At a boundary shared by two groups only the group that holds the written bit is enabled (the upper one going up), so exactly one fine group is clocked at every fine shift. The direction muxes see UPQ only through an instantiated and2 cell (select = UPQ & enable), so the flops and muxes of a group that is not enabled stay still while UPQ toggles in a limit cycle. A load takes priority over the shift, and each bit is a flop with asynchronous reset.

### Top

`ctrl_top` holds three flops on the falling edge of the ungated CLK: UPQ and the two step flags.

    step_up   = UP & F full & !(C full)
    step_down = !UP & F empty & !(C empty)

The flags are captured with the decision rather than decoded from UPQ and the section ends. Decoded, they would be set for the half period after every edge that fills or empties the fine section, and the fine loads would toggle in a limit cycle next to a coarse step.

| output | logic |
|---|---|
| GCLK_F | shift clock gated by !MODE \| !saturated, saturated = UPQ ? (F full & C full) : (F empty & C empty) |
| GCLK_C | shift clock gated by !MODE \| step_up \| step_down |
| UPQ_F | UPQ |
| UPQ_C | step_up |
| LOAD_F | !MODE \| step_up \| step_down |
| LOAD_C | !MODE |
| PAT_F | thermometer of N_F - m + 1 when MODE & step_up, of m - 1 when MODE & step_down, otherwise of floor(N_F / 2) |
| PAT_C | bit i is PRESET > i |

UPQ_C, PAT_F, PAT_C, LOAD_F and LOAD_C change only at a coarse step, a preset or a change of PRESET, so a limit cycle toggles nothing in the coarse section and no pattern line. The coarse super-group gate opens only at a coarse step or while MODE is low. At a coarse step every fine group loads and the one coarse group that holds the written coarse bit shifts. The fine super-group gate closes at saturation, when neither a shift nor a load is possible.

The section ends come from the group outputs. F empty is the inverse of F_BOTTOM, which is BOTTOM of the first fine group. F full is the inverse of F_TOP_N, which is the gate line of fine bit N_F - 1 (GF_N[N_F - 1]). The gate line is used instead of TOP because bit N_F - 1 is not a group's top bit when the last group is partial. The coarse ends C_BOTTOM and C_TOP_N are taken in the same way.

The shift clock is CLK through three sky130_fd_sc_hd__dlygate4sd3_1 cells and one dlygate4sd1_1. The delay cells slow down more than the comparator at the slow corner, so the line is sized at ff. The gate lines move after the shift clock by the group's gate, its clock buffers and the flop. The flow marks the delay cells as not to be touched, because the resizer would remove a chain of buffers.

## Pins

`ctrl_group`:

| pin | dir | function |
|---|---|---|
| CLK | in | super-group clock (GCLK_F or GCLK_C) |
| RST_N | in | asynchronous clear |
| UPQ | in | shift direction, 1 up (UPQ_F or UPQ_C) |
| LOAD | in | 1 loads PAT at the next clocked edge (LOAD_F or LOAD_C) |
| PAT[15:0] | in | load pattern |
| BELOW | in | bit below the group (TOP of the group below, 1 for the first group of a section) |
| ABOVE | in | bit above the group (BOTTOM of the group above, 0 for the last group) |
| BOTTOM | out | the group's lowest bit |
| TOP | out | the group's highest bit |
| GATE_N[15:0] | out | unit gate drive, low turns the unit on |
| VDD, VSS | supply | 1.8 V logic supply and ground, on met4 straps |

`ctrl_top`, with the widths of the present sizes (PRESET has the bits that count 0 to N_C):

| pin | dir | function |
|---|---|---|
| CLK | in | sampling clock, ungated |
| UP | in | comparator decision, captured on the falling edge of CLK |
| RST_N | in | asynchronous clear of UPQ and the step flags |
| MODE | in | 1 regulates, 0 loads the preset code |
| PRESET[5:0] | in | coarse code loaded while MODE is low, saturated at N_C |
| F_BOTTOM | in | fine bit 0 |
| F_TOP_N | in | inverse of fine bit N_F - 1 |
| C_BOTTOM | in | coarse bit 0 |
| C_TOP_N | in | inverse of coarse bit N_C - 1 |
| GCLK_F | out | fine super-group clock |
| GCLK_C | out | coarse super-group clock |
| UPQ_F | out | direction of the fine groups |
| UPQ_C | out | direction of the coarse groups |
| LOAD_F | out | load of the fine groups |
| LOAD_C | out | load of the coarse groups |
| PAT_F[49:0] | out | fine load pattern |
| PAT_C[45:0] | out | coarse preset pattern |
| VDD, VSS | supply | 1.8 V logic supply and ground, on met4 straps |

`ctrl`:

| pin | dir | function |
|---|---|---|
| CLK | in | sampling clock |
| UP | in | comparator decision |
| RST_N | in | asynchronous reset to code 0 |
| MODE | in | 1 regulates, 0 loads the preset code |
| PRESET[5:0] | in | start coarse code |
| GF_N[49:0] | out | fine gate lines |
| GC_N[45:0] | out | coarse gate lines |
| VDD, VSS | supply | layout views only |

In `build/ctrl/ctrl.v` the groups are `fine_0` to `fine_3` and `coarse_0` to `coarse_2`, the control nets are `gclk_f`, `gclk_c`, `upq_f`, `upq_c`, `load_f`, `load_c`, `pat_f` and `pat_c`, and the gate lines of unused bits are `fine_spare_n` and `coarse_spare_n`. The pattern bits of unused bits and the BELOW of each first group and ABOVE of each last group are constants, which the layout assembly must tie to VSS or VDD.

## Implementation

Both blocks are synthesised with Yosys (`read_slang`) to sky130_fd_sc_hd and placed and routed by OpenROAD-flow-scripts on sky130hd. The figures below come from `make ctrl` at commit 3db0062 and `signoff run signoff/dldo.toml --only drc,lvs,pex,rebuilt` on its views.

| item | `ctrl_group` | `ctrl_top` |
|---|---|---|
| block size | 46.3 um by 46.3 um (2145 um2) | 50 um by 50 um (2500 um2) |
| sequential and clock cells | 16 dfrtp_1, 1 dlclkp_1, 3 clkbuf_2 on the gated clock | 3 dfrtn_1, 2 dlclkp_2, 3 dlygate4sd3_1, 1 dlygate4sd1_1 |
| other cells | 1 and2_1 (select), 103 logic cells | 114 logic cells, 26 buf_4 on output ports, 24 conb_1 |
| standard cell area | 961 um2 | 991 um2 |
| transistors | 1030 | 1028 |
| extracted wiring (signoff PEX) | 688.7 fF | 762.3 fF |
| setup slack at a 20 ns clock | 15.1 ns | 5.1 ns |
| hold slack | 0.58 ns | 2.29 ns |

`ctrl` with the present sizes holds 7 groups and `ctrl_top`, 8238 transistors.

The ungated CLK reaches only the decision flops and the delay line in `ctrl_top`, without a clock tree, because it toggles every period. In the group, clock tree synthesis runs only on the gated net, with no delay buffers to balance it against anything. `ctrl_top` has no gated sinks of its own, so its clock tree step finds no net and does nothing. The input and output ports are not buffered, except in `ctrl_top` where several pattern bits have the same logic (bits 12 to 24 and 25 to 37 of PAT_F today). Ports on one net are shorted ports to LVS, so each of them keeps its own buf_4 from synthesis, and each constant port keeps its own tie cell. `flow/ctrl_top/keep.tcl` connects the supplies of those buffers and of the delay cells before it marks them, because the later global connection skips an instance that may not be touched.

The flow writes a pin only on the pin purpose of its metal, so `flow/ctrl_group/pins.py` copies each pin onto drawn metal when it writes `build/gds/ctrl_group.gds` and `build/gds/ctrl_top.gds`. The LVS schematics `cells/ctrl_group.spice` and `cells/ctrl_top.spice` are the routed netlists written as kit cells by `flow/ctrl_group/write_spice.tcl` into `build/cells/`, and the committed copies are compared with them by the `rebuilt` check. Two builds from the same sources gave identical netlists.

### Shift clock delay

`flow/ctrl_top/delay.tcl` reads the routed `ctrl_top` with its extracted wiring into OpenSTA and writes `build/ctrl_top/delay.txt`. It takes CLK with a 0.1 ns slew and loads each gate output with 20 fF for the group clock pins and the assembly's wiring. The decision time is CLK to UP of the signed-off comparator (`design/comparator_measured.toml`).

| corner | Liberty | CLK to GCLK_F | CLK to GCLK_C | comparator decision |
|---|---|---|---|---|
| tt | tt_025C_1v80 | 2.06 ns | 2.06 ns | 1.76 ns |
| ss | ss_n40C_1v60 | 3.96 ns | 3.96 ns | 2.73 ns |
| ff | ff_100C_1v95 | 1.44 ns | 1.44 ns | 1.32 ns |

## Assembly

`layout/ctrl.py` draws `ctrl` with klayout.db from `build/gds/ctrl_top.gds`, `build/gds/ctrl_group.gds` and the netlist that `layout/ctrl_netlist.py` writes for `design/dldo.toml`. The connectivity is read from that Verilog, so the layout and the LVS schematic follow the same nets. `make ctrl-layout` writes `build/gds/ctrl.gds` and `build/cells/ctrl.spice`, and `make layout` depends on it.

### Placement and channels

The macros stand in one row in netlist order: `ctrl_top` at the left, then `fine_0` to `fine_3`, then `coarse_0` to `coarse_2`. The fine groups are next to `ctrl_top` because their clock and UPQ toggle every period. Every origin lies on a multiple of 0.92 um in x and 0.68 um in y, so the macros' met1 to met4 tracks coincide with the router's.

| channel | width |
|---|---|
| left and right margins | 8 um |
| between macros | 8 um |
| above the row | 10 um |
| below the row, towards the gate-line pins | 20 um |

All signal nets are routed by one `Router` over the whole cell on met1 to met4. Every drawn shape of the macros on met1 to met4 and on via to via3 is an obstacle, and a shape that touches a pin belongs to that pin's net. The inside of each macro, its outline less the depth of its deepest pin, is blocked on all four layers, so the routes stay in the channels and only the pins reach past the macro edge. The spine nets are routed first (`gclk_f`, `upq_f`, `load_f`, `gclk_c`, `upq_c`, `load_c`, RST_N, CLK, UP). When a net cannot be routed, every channel is widened by half and the assembly starts again, at most three times. The present sizes route at the first attempt.

The constant inputs are tied to the supplies by the router. The pins of one macro that are tied to one supply form one net (BELOW of each first group to VDD, ABOVE of each last group and the pattern bits of unused bits to VSS). It ends on a met4 pad with a via4 under a met5 strap of that supply, in the vertical channel nearest to the centre of its pins. The gate lines of unused bits stay open.

### Power

Four met5 straps, 3.02 um wide, cross the whole cell, VDD and VSS in turn. They are spread over the height that the met4 straps of every macro share. A via4 array of two cuts joins each met5 strap to the labelled met4 strap of its own net in every macro, and the macro's rails join its other straps. VDD and VSS are labelled on met5 at the left end of each strap.

### Pins

| pins | layer | edge | order |
|---|---|---|---|
| GF_N[0] to GF_N[N_F-1], GC_N[0] to GC_N[N_C-1] | met2, 0.14 um by 0.49 um | bottom | left to right in this order, each group's lines centred below that group, 1.84 um apart |
| CLK, UP, RST_N, MODE, PRESET[0] to PRESET[k] | met3, 0.3 um by 0.8 um | left | top to bottom in this order, 2.72 um apart, centred on `ctrl_top` |
| VDD, VSS | met5 | left | the strap ends |

### Schematic

`layout/ctrl_schematic.py` writes `cells/ctrl.spice`, the subcircuit `ctrl` with one instance of `ctrl_top` and one of `ctrl_group` for each group. It reads the Verilog that `layout/ctrl_netlist.py` writes for the design file, with the port orders of the committed `cells/ctrl_top.spice` and `cells/ctrl_group.spice`, and writes the constants as VDD and VSS. The ports follow the Verilog, bus bits ascending, then VDD and VSS. The reader refuses a connection whose width differs from the pin's, an unknown pin or net and a pin left open. LVS compares the flattened layout with the macros' own schematics, so no cell of the project is a black box.

### Size and sign-off

The figures come from `make ctrl-layout` at commit 41cae10 and `signoff run signoff/dldo.toml --only drc,lvs,pex,rebuilt -v` on its views.

| item | value |
|---|---|
| outline | 453.56 um by 80.92 um (36,702 um2), macros 17,512 um2 of it |
| routed nets | 220 signal nets and 4 tie nets, 36,872 um of wire, 771 vias |
| DRC | no violation |
| LVS | 8238 devices and 108 ports match |
| extracted wiring (signoff PEX) | 9455 fF |

### Extracted wiring

`make ctrl-wiring` runs `signoff extract signoff/dldo.toml ctrl ctrl_top ctrl_group dldo dldo_core parray` and `python3 -m dldo_sizer.ctrlwiring`, which writes `design/ctrl_wiring.toml`. A net's wiring is the sum of every extracted capacitor with one end on it, to the supplies and to other nets. Gate and junction capacitance are not in it. The routes alone are the whole net less the capacitance on its member pins in each macro's own extraction. The tool fails on a missing netlist, a net with no capacitor, a capacitor line that is not NAME NODE NODE VALUE, a negative value, and a macro part larger than the whole net.

| net | whole net | routes alone |
|---|---|---|
| CLK | 13.4 fF | 7.7 fF |
| UP | 12.7 fF | 6.9 fF |
| RST_N | 444.4 fF | 103.4 fF |
| gclk_f (GCLK_F) | 70.2 fF | 45.2 fF |
| gclk_c (GCLK_C) | 91.2 fF | 71.1 fF |
| upq_f (UPQ_F) | 69.3 fF | 44.5 fF |
| upq_c (UPQ_C) | 82.0 fF | 64.4 fF |
| load_f (LOAD_F) | 199.2 fF | 58.3 fF |
| load_c (LOAD_C) | 187.9 fF | 85.0 fF |
| pattern lines, least (pat_f[0]) | 7.1 fF | 3.5 fF |
| pattern lines, greatest (pat_c[41]) | 98.6 fF | 95.6 fF |
| gate lines, least (GC_N[32]) | 5.4 fF | 2.9 fF |
| gate lines, greatest (GC_N[45], which also reaches `ctrl_top`) | 69.3 fF | 60.3 fF |

The routes of gclk_f are charged once a period, which at 1.8 V and 10 MHz is 0.81 uA. UPQ_F changes at most once a period in a limit cycle, so its routes add at most 0.40 uA.

### Run times

Measured on cores 4 and 5 of the shared 8-core machine.

| run | wall time |
|---|---|
| `make ctrl-layout` (routing 30 s of it) | 33 s |
| `signoff run signoff/dldo.toml --only drc,lvs,pex,rebuilt` (every cell of the configuration) | 43 s |
| `signoff extract signoff/dldo.toml ctrl` | 21 s |
| `python3 -m dldo_sizer.ctrlwiring` | 0.4 s |
| `python3 -m pytest tests/test_ctrl_layout.py tests/test_ctrlwiring.py` | 48 s |

### Tests

`tests/test_ctrl_layout.py` assembles the built macros and checks that the labelled pins are exactly the Verilog's ports with VDD and VSS, that the gate lines lie on the bottom edge in port order and the inputs on the left edge, that no two macros overlap or touch, and that every net and tie is routed. It assembles stand-in macros with the agreed pins at N_F = 37, N_C = 20 and m = 7 and makes the same checks, and it fails a macro without a pin, a missing macro and macro schematics of other sizes. It also checks the Verilog reader. `tests/test_ctrlwiring.py` checks the wiring tool on a small case from `tests/cases/ctrl_pex/`, with the least and greatest nets in both orders, and each bad input above.

## Build and sign-off

`make ctrl` writes the sizes header and `ctrl.v`, runs both flows into `build/orfs/`, and writes the GDS, the routed netlists and databases in `build/ctrl_group/` and `build/ctrl_top/`, the extraction `build/ctrl_top/ctrl_top.spef`, the two schematics and the delay report. `make test` depends on it.

`signoff run signoff/dldo.toml --only drc,lvs,pex,rebuilt -v` gives for the register blocks:

    pass ctrl_group: no violation
    pass ctrl_top: no violation
    pass ctrl_group: 1030 devices and 42 ports match
    pass ctrl_top: 1028 devices and 118 ports match
    pass ctrl_group: 688.7 fF and 0 resistors of wiring in build/signoff/dldo/netlists/ctrl_group.spice
    pass ctrl_top: 762.3 fF and 0 resistors of wiring in build/signoff/dldo/netlists/ctrl_top.spice
    pass cells/ctrl_group.spice: equals build/cells/ctrl_group.spice
    pass cells/ctrl_top.spice: equals build/cells/ctrl_top.spice

## Gate-level test

`tests/ctrl_tb.v` simulates `ctrl` in Icarus Verilog with the kit's cell models and unit delays, against a reference model of C and F that applies the table of the operation section. The model also checks itself, so that D moves by exactly one at every mode-1 edge and stays only at the ends. CLK runs at 10 MHz. Each period checks every gate line of both sections, the spare lines of partial groups, and the pulses of every group's own clock gate and of both super-group clocks since the last check. An extra or missing pulse is an error. The expected pulses are one in every group at a preset, one in every fine group and in the coarse group of the written coarse bit at a coarse step, one in the fine group of the written bit at a fine shift, and none at saturation.

`tests/test_ctrl.py` runs each sequence as its own test:

| sequence | content |
|---|---|
| `presets` | every code of PRESET, in range and beyond N_C, each followed by one step up and one down |
| `runs` | from D = 0 up to the top and into saturation, then down to 0 |
| `fine_boundaries` | reversals at each fine group boundary and two codes either side |
| `coarse_steps` | coarse steps up from F = N_F, N_F - 1 and N_F - 2 and down from F = 0, 1 and 2, each with reversals, at C = 0, 1, N_C - 1, N_C and either side of every coarse group boundary |
| `saturation` | repeated decisions against both ends, with reversals |
| `random` | 20,000 decisions from a fixed seed, in ten runs from presets spread over the coarse code |
| `reset` | an asynchronous reset in the middle of a period after an up decision was captured, which must clear UPQ |
| `limit_cycles` | 200 periods of alternating decisions inside a group, on both sides of a group boundary, next to both coarse steps and after a coarse step, counting every change of UPQ_C, PAT_F, PAT_C, LOAD_F and LOAD_C, which must be none |

Every sequence runs on three builds: the RTL at the design sizes, the routed netlists of `ctrl_top` and `ctrl_group` under the generated `ctrl`, and the RTL at N_F = 37, N_C = 20, m = 7 and at N_F = 64, N_C = 106, m = 8. A test fails on a mismatch, on fewer periods than the sequence must hold, on an unknown sequence, and on a missing netlist, model or tool. `tests/test_ctrl_delay.py` runs the delay report on the built block, requires the shift clock to be past the comparator's decision at each corner, and fails the report on a missing, garbled or wrong netlist, an extraction of another design and an unset input.

## Run times

Measured on cores 6 and 7 of an 8-core machine shared with other work.

| run | wall time |
|---|---|
| `make ctrl` from a clean build folder, both flows, schematics and delay report | 1 min 52 s |
| `ctrl_top` flow alone | 50 to 57 s |
| `signoff run signoff/dldo.toml --only drc,lvs,pex,rebuilt` (every cell of the configuration) | 10 s |
| `python3 -m pytest tests/test_ctrl.py tests/test_ctrl_delay.py` (39 tests) | 22 s |

## Current

The `register` bench measures the VDD current of the whole register in a mode-1 limit cycle at 10 MHz, with the charge of its input pins included, and reports the worst of three code positions as `register.iq_ua`. It is a `[[bench]]` with a command in `signoff/dldo.toml`. For each corner, `python3 -m dldo_sizer.registerbench` fills the template `benches/register.sp` from `design/dldo.toml` and the port lists of the netlists that signoff supplies (the extracted `ctrl_top`, `ctrl_group` and `parray`, and the kit's `sky130_fd_sc_hd__clkbuf_4` and `sky130_fd_sc_hd__buf_2`). It then runs five ngspice decks in `$SIGNOFF_DIR`, two at a time with one thread each, and prints the figures.

### Method

Every run starts with an asynchronous reset and one period with MODE low, so the preset edge loads every transistor-level group. The decisions then alternate from the first period on (up first), and UP changes 5 ns after each rising edge of CLK, as the comparator's latch would drive it. The current is the charge that each supply delivers over periods 2 and 3 after the preset edge, divided by their length. Each window opens 30 ns after a rising edge, where no node moves. The run fails when the charge over periods 1 and 2 differs from it by more than 5 %, which would mean that the cycle has not settled. In every run so far the two agree within 0.02 %.

Only `ctrl_top` and the groups that switch at a position are at transistor level. The bench drives each group's PAT inputs with the code of its position, so the preset edge places the code directly and no shifting period is simulated. PAT is static in a limit cycle, so this changes none of the measured current. The groups that are not simulated are replaced by the levels of their boundary bits (BELOW, ABOVE, F_BOTTOM, F_TOP_N, C_BOTTOM and C_TOP_N) and of their gate lines.

| position | toggling bit | groups at transistor level | idle fine groups | idle coarse groups |
|---|---|---|---|---|
| inside a group | 25 (the preset's half code) | fine group 1 | 3 | 3 |
| group boundary | 31, the top bit of fine group 1 | fine groups 1 and 2 | 2 | 3 |
| next to a coarse step | 49, the top fine bit, in the partial group 3 | fine group 3 | 3 | 3 |

The coarse code is N_C / 2 (23) at every position, and PRESET carries it. In a mode-1 cycle the code moves between two values, so one bit toggles and exactly one group is clocked. At the boundary the neighbour's BELOW toggles, and that group is at transistor level for that reason.

Two small runs at each corner measure one idle group of each section, empty, with BELOW and ABOVE low. The fine one's clock gate receives a shifted clock at every edge and its UPQ toggles every period, while the coarse one is clocked only at the preset. Both inputs arrive through kit buffers on a supply of their own. In the first tt runs a full and an empty idle fine group differed by less than 0.1 %, so the empty group stands for both states. An ammeter at the fine group's CLK and UPQ pins reads the charge that one rising edge draws (13.1 fC at CLK and 13.7 fC at UPQ at tt). In the register the top block's drivers supply that charge from VDD, so each idle fine group adds the measured idle current and the pin charge per period. The counts are the number of groups of the section minus the active ones.

### Loads

| net | load in the bench | source of the figure |
|---|---|---|
| gate line of a simulated group | its unit in the extracted `parray` (gate and the array's own wiring) and the greatest fine gate route in `dldo`, from `ctrl` through the channel and the core (80.0 fF, GF_N[5]) | `build/extracted/parray.spice`, `design/ctrl_wiring.toml` |
| gate line of a group that is not simulated | the same unit, held at its level by an ideal source | |
| GA0, GA1 | held high (the aux drive belongs to the core) | |
| GCLK_F, UPQ_F, LOAD_F, GCLK_C, UPQ_C, LOAD_C | the route of each net in `ctrl` (45.2, 44.5, 58.3, 71.1, 64.4 and 85.0 fF) | `design/ctrl_wiring.toml` |
| PAT_F and PAT_C lines | the greatest pattern route (95.6 fF) | `design/ctrl_wiring.toml` |
| links between simulated groups | the greatest link route (10.6 fF) | `design/ctrl_wiring.toml` |
| F_TOP_N from the top fine bit | the route of that line in `dldo` (76.7 fF) | `design/ctrl_wiring.toml` |
| CLK and UP from the core's buffers | their routes in `dldo`, less the core's own part (39.8 and 38.5 fF) | `design/ctrl_wiring.toml` |
| VIN, VOUT of the array | the corner's VIN and 0.8 V | |

The extracted macros in the bench hold their own part of every net, so the bench adds only the assembly's routes. `python3 -m dldo_sizer.ctrlwiring` writes them to `design/ctrl_wiring.toml`: the `[route_ff]` table from the extraction of `ctrl`, and the `[block_route_ff]` table from the extraction of `dldo` less the parts that `dldo_core`, `parray` and the macros hold in their own extractions (`doc/dldo.md`). A pattern line, the gate lines and the links take the greatest figure of their kind. The bench prints `spine_provisional = 0` when it reads the file and falls back to provisional figures (50 fF a spine net) with `spine_provisional = 1` only when the file is missing. One toggling gate line charges once per cycle of two periods, so every 10 fF of its route adds about 0.09 uA.

CLK and UP reach `ctrl_top` through a `sky130_fd_sc_hd__clkbuf_4` and a `sky130_fd_sc_hd__buf_2` on VDD. They stand for the planned core's clock and decision buffers. An unloaded copy of each buffer receives the same input on its own supply. The difference between the two currents is the charge of the CLK and UP pins and routes, and that difference is counted. The buffers' own current belongs to the core's `iq` row.

Every input that changes reaches an extracted cell through a kit buffer, every source edge is 0.2 ns, and the method is gear. The deck uses the KLU solver: on the tt inside run it took 64 s against 115 s with ngspice's default solver, with every measure equal to six digits (runs on cores 2 and 3 at 659b55a). No run at any corner stopped on a time step.

### Results

Made with `signoff sim -j 3 signoff/dldo.toml register` on the extracted views of the assembled block, with the routes of `ctrl` and of `dldo` read from `design/ctrl_wiring.toml` (the commit that added the block's routes, cores 2 to 5). The parts are those of the worst position, and the table was written by `python3 -m dldo_sizer.registerbench --summary build/signoff/dldo.sim.register/spec/register`.

| corner | worst position | top | active groups | CLK and UP pins | idle fine groups | their pins | idle coarse groups | register | inside | boundary | step |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | boundary | 4.776 uA | 14.729 uA | 1.349 uA | 0.379 uA | 0.398 uA | 0.004 uA | 21.63 uA | 17.92 | 21.63 | 19.55 |
| slow_cold | boundary | 4.274 uA | 12.520 uA | 1.213 uA | 0.303 uA | 0.404 uA | 0.002 uA | 18.72 uA | 15.61 | 18.72 | 16.75 |
| fast_hot | boundary | 5.608 uA | 18.828 uA | 1.409 uA | 0.487 uA | 0.402 uA | 0.098 uA | 26.83 uA | 21.43 | 26.83 | 23.69 |

The first runs of this bench on 84092e3, with provisional spine loads of 50 fF and 10 fF, gave 21.15, 18.53 and 25.90 uA. With the routes of `ctrl` alone (1ab695f) it gave 20.61, 18.17 and 25.03 uA. The routes of the block add about 1 uA at every corner, most of it the charge of CLK_REG and UP between the core and `ctrl` (the CLK and UP pins went from 0.485 to 1.349 uA at tt).

The row `iq_register` (at most 14 uA) is therefore not met at any corner. The groups dominate. The table below is from the run of 1ab695f, before the block's routes.

| corner | group 1 inside | group 1 at the boundary | group 2 at the boundary | group 3 at the step | one idle fine group | its pins | one idle coarse group |
|---|---|---|---|---|---|---|---|
| tt | 10.53 uA | 9.24 uA | 5.31 uA | 11.93 uA | 0.189 uA | 0.199 uA | 1.2 nA |
| slow_cold | 9.17 uA | 8.02 uA | 4.73 uA | 10.55 uA | 0.152 uA | 0.202 uA | 0.7 nA |
| fast_hot | 12.94 uA | 10.99 uA | 7.01 uA | 15.42 uA | 0.243 uA | 0.201 uA | 32.7 nA |

A clocked group draws 10 to 15 uA, against the 5 to 5.5 uA in the register budget of the architecture. Its 16 dfrtp_1 flops alone take 3.7 uA at tt from their clock pins (Liberty gives 0.041 pJ for the two clock edges of one flop). The direction line and its inverted copy each carry about 80 fF and toggle once per cycle, and every bit's next state is formed from GATE_N of its neighbours in NAND gates that these lines select. The NAND outputs toggle for the clear bits, so the current grows with the number of clear bits in the clocked group (group 3 at the step, with 14 clear bits, draws 1.4 uA more than group 1 inside, with 7). The code inside a group at its second bit would therefore draw about as much as the step position. At a boundary the upper neighbour is not clocked, but its enable rises for half a period after the lower group fills while UPQ is still high, so its direction line and NAND gates toggle as well (5.3 uA at tt).

### Hand check

`python3 -m dldo_sizer.registerhand` estimates the inside position at tt from the routed netlists of `ctrl_top` and `ctrl_group`, the tt_025C_1v80 Liberty of sky130_fd_sc_hd and the extracted capacitance of every net. An Icarus Verilog run of the two routed blocks with the kit's cell models and the bench's stimulus gives the rises and falls of every net in the read window. Each rise then draws C V, where C is the extracted wiring of the net plus the Liberty capacitance of the pins on it, and the route of the assembled `ctrl` (`design/ctrl_wiring.toml`) and the unit's gate where the net leaves the block. Each transition of a cell pin adds the cell's internal energy at 0.05 ns input slew and the net's load, and every cell adds its leakage. The sky130 tables hold the energy of the load in the rise values and subtract it in the fall values, so a rise and a fall together give the internal energy alone.

| part | estimate | bench |
|---|---|---|
| `ctrl_top` | 4.11 uA | 4.57 uA |
| fine group 1 | 10.68 uA | 10.83 uA |
| CLK and UP pins | 1.40 uA | 1.35 uA |
| sum | 16.20 uA | 16.75 uA |

The ratio is 1.03 (`python3 -m dldo_sizer.registerhand --run tests/cases/register_tt.txt`, the measure lines of the run with the block's routes). With the routes of `ctrl` alone (run of 1ab695f) the sum was 15.59 uA against an estimate of 15.08 uA, also 1.03. `tests/test_registerhand.py` runs the estimate on the built views and fails when the bench's sum lies outside 0.7 to 1.4 times the estimate, so a factor of two either way is caught. The estimate leaves out the array's own 3 fF on the toggling gate line and the short-circuit current of slow edges.

### Run cost

The fifteen runs of the three corners took 20 min 22 s of CPU in all, about 6.8 minutes a corner. A lone inside run at tt took 93 s on one core, and each run holds about 1.5 GB of memory. `signoff sim build/probe.toml register` for the three corners took 10 min 29 s under `taskset -c 2,3` (signoff ran two corners at once, each with two ngspice runs). `signoff run -j 2 signoff/dldo.toml --only spec` under `taskset -c 2,3` on 4b0b7a0 gave the same figures in 11 min 5 s, of which the spec check took 665 s, and leaves the row open as `signoff/pending` lists it. Saving only the supply currents halved the time of a run against saving every node, and a maximum step of 10 ns changed the charges by less than 1 % against 2 ns. The measures integrate the charge, because ngspice's `avg` measure extends a window to the next time point and read up to 4 % high.

### Whole ctrl at transistor level

`python3 -m dldo_sizer.ctrlwhole` fills `benches/ctrl_whole.sp` from `design/dldo.toml` and simulates the whole extracted `ctrl`, with every macro at transistor level and the assembly's wiring, loaded by the extracted `parray` on all 96 gate lines. The stimulus, the CLK and UP buffers with their unloaded copies, the windows and the settling test are those of the register bench. PRESET carries N_C / 2 (23), so the preset edge loads F = floor(N_F / 2) = 25, which is the bench's inside position. The script refuses a design file for which the two differ, and a deck in which a corner of the clock source lies closer than 0.1 ns to a corner of another source (the present deck keeps 4.9 ns). The figure is the charge that ctrl's VDD and the two buffers, less their copies, deliver over periods 2 and 3 after the preset edge. The bench is run outside CI, once for each corner, by `signoff sim signoff/ctrl_whole.toml ctrl_whole --corner NAME`. That configuration includes `signoff/dldo.toml` and adds the bench, so the extraction and the model header are the register bench's own.

The second bench of the configuration, `ctrl_whole_split`, runs the script with `--split`. It first cuts the flat extracted VDD into one supply for each macro and one for the capacitors between VDD and the routes of `ctrl`. A device belongs to the macro whose instance prefix its nodes carry. The 41 devices whose nodes are all nets of `ctrl` are the end-bit output inverters of the groups, which count with the group of their gate line, and tie and pattern drivers, which count with `ctrl_top`. VDD is one ideal node in the extraction, so the split changes the measurement and not the circuit.

#### Results

| corner | whole `ctrl` | of it VDD | of it CLK and UP pins | register bench, inside | ratio |
|---|---|---|---|---|---|
| tt | 16.599 uA | 16.102 uA | 0.497 uA | 17.919 uA | 0.926 |
| slow_cold | 14.476 uA | 14.005 uA | 0.471 uA | 15.610 uA | 0.927 |
| fast_hot | 20.071 uA | 19.576 uA | 0.496 uA | 21.429 uA | 0.937 |

The whole `ctrl` ran by `signoff sim signoff/ctrl_whole.toml ctrl_whole --corner NAME -j 1 --out build/signoff/cw_NAME`, at tt and slow_cold on c413ad1 and at fast_hot on b8a08cc, which leaves the bench and its deck unchanged. The register bench ran on b8a08cc by `signoff sim signoff/dldo.toml register --corner NAME -j 1 --out build/signoff/reg_NAME` with `REGISTER_BENCH_JOBS=1`, on the same views and with the block's routes from `design/ctrl_wiring.toml`. The ratio is the output of `python3 -m dldo_sizer.ctrlwhole --compare` on the two command logs of each corner. Every run settled within 0.02 % (`settle_change_pct` 0.018, 0.011 and 0.019), and the tt figure equals that of the earlier run on 1ab695f (16.599 uA).

The whole `ctrl` draws 0.926 to 0.937 times the bench's inside sum, within the plan's 10 %. Before the block's routes were added to the register bench the ratio at tt was 0.991 (below). The bench now loads the register with routes of `dldo` that lie outside `ctrl` and that the whole run does not hold: CLK and UP between the core and `ctrl` (39.8 and 38.5 fF), and the toggling fine gate line with the greatest route through the channel and the core (80.0 fF in place of 51.7 fF). The bench's CLK and UP pins draw 1.350, 1.220 and 1.409 uA at tt, slow_cold and fast_hot against 0.497, 0.471 and 0.496 uA in the whole run, which is 0.853, 0.749 and 0.913 uA of the differences of 1.320, 1.134 and 1.358 uA. At tt the toggling fine group of the bench rose from 10.533 to 10.827 uA with the longer gate route. The remaining 0.17 uA equals the difference of the register's own parts before the block's routes (16.270 uA in the bench against 16.102 uA from the whole run's VDD). The inside parts come from the deck logs of each run through `registerbench.parts`.

| run | corner | wall time | CPU | peak memory |
|---|---|---|---|---|
| `ctrl_whole`, ngspice | tt | 26 min 54 s | 1596 s | 4.9 GiB |
| `ctrl_whole`, ngspice | slow_cold | 21 min 55 s | 1304 s | 4.9 GiB |
| `ctrl_whole`, ngspice | fast_hot | 20 min 40 s | 1234 s | 4.9 GiB |
| `ctrl_whole`, signoff in all | tt, slow_cold, fast_hot | 27 min 25 s, 22 min 23 s, 21 min 5 s | | |
| `register`, signoff in all | tt, slow_cold, fast_hot | 3 min 12 s, 3 min 17 s, 2 min 59 s | 185, 191 and 174 s | 1.9 GiB |

Every run was pinned to cores 2 to 5 with one ngspice thread, and up to four runs (two of them `ctrl_whole` at most) shared those cores at any time. The register bench's CPU time includes the extraction. The 480 ns of a run take 2.6 to 3.3 s of CPU per simulated nanosecond. The split run was not repeated at any corner.

#### First runs at tt, before the block's routes

Both runs were made at tt on 1ab695f with the bench of 641706e (the unsplit run with an earlier copy of the script that wrote the same deck). The register bench ran on the same views by `signoff sim signoff/dldo.toml register --corner tt` with `REGISTER_BENCH_JOBS=1`, before the block's routes were added to it, and its inside parts were read from its deck logs with `registerbench.parts`.

| part | whole `ctrl`, split run | register bench, inside | difference |
|---|---|---|---|
| `ctrl_top`, with the CLK and UPQ pin charge of every fine group | 5.250 uA | 5.166 uA (top 4.569, idle pins 0.597) | +0.084 uA |
| fine group 1 | 10.285 uA | 10.533 uA | -0.248 uA |
| fine groups 0, 2 and 3 | 0.559 uA | 0.568 uA | -0.009 uA |
| coarse groups | 0.0051 uA | 0.0035 uA | +0.0016 uA |
| capacitors from VDD to the routes | 0.0047 uA | | +0.0047 uA |
| CLK and UP pins | 0.498 uA | 0.485 uA | +0.013 uA |
| register | 16.601 uA | 16.755 uA | -0.154 uA |

The unsplit run gave 16.599 uA (16.102 uA from VDD and 0.497 uA at the pins), so the whole `ctrl` draws 0.991 times the bench's inside sum, within the plan's 10 %. Both runs settled within 0.02 %, and the split run's total lies within 0.01 % of the unsplit one.

Most of the difference is in the toggling gate line. The bench loads every fine gate line of a simulated group with the greatest fine gate route (51.7 fF, GF_N[49]), while the route of GF_N[25] is 15.3 fF in the extraction (the whole net less the group's own part). The 36 fF that the bench adds are charged once per cycle of two periods, which is 0.33 uA. With the route of its own line the bench would read about 16.43 uA, and the whole `ctrl` lies 0.17 uA (1 %) above that, in fine group 1 (0.08 uA), `ctrl_top` (0.08 uA) and the pins (0.01 uA). These remainders were not traced further. The idle fine groups of the whole run, one full and two empty, draw 0.186 to 0.188 uA each against the bench's 0.189 uA.

| run | wall time | CPU | peak memory |
|---|---|---|---|
| `ctrl_whole`, one ngspice run | 26 min 22 s | 1580 s | 4.9 GiB |
| `ctrl_whole_split`, one ngspice run | 28 min 11 s | 1688 s | 4.9 GiB |
| `signoff sim signoff/ctrl_whole.toml ctrl_whole --corner tt` in all | 26 min 51 s | | |
| `signoff sim signoff/dldo.toml register --corner tt`, one ngspice run at a time | 6 min 22 s | | 1.9 GiB |

Each run was pinned to one core of 6 and 7, and the two long runs overlapped. The 480 ns of a run take about 3.3 s of CPU per simulated nanosecond.

## Time-step stop of the uniform register's group bench

The group bench of the uniform register stopped at slow_cold at 3.95 us with "timestep too small" (timestep 2.5e-22) naming vabove#branch, at the falling clock edge that opens the empty-group program. It was run again on the extracted group of the clean-clone build at commit d9039a0 (`python3 -m dldo_sizer.groupbench --corner slow_cold`, about 18 minutes on one core) and stopped at the same time. Four copies of the deck then isolated the trigger.

| copy of the deck | result |
|---|---|
| as generated | stop at 3.95 us, vabove#branch |
| ABOVE driven from its source through 1 kohm | stop at 3.95 us, now naming vbelow#branch |
| ABOVE driven through a sky130_fd_sc_hd__buf_2 | stop at 3.95 us, vabove#branch (the source now drives only the buffer's input) |
| clock edges of 2 ns instead of 0.5 ns | stop at 4.15 us, the next falling edge of the same program |
| every clock point moved 0.137 ns later, all other sources unchanged | runs to the end (4.5 us), every current measured |

The extracted netlist connects ABOVE only to six gates, so no source fights a node that the group drives. The named branch is only the largest unknown of a Newton iteration that fails to converge, and it moves to whichever ideal source is left. The stop follows the clock's falling edge: it moves with the edge when the edge is slowed, and it leaves when the clock alone is moved 0.137 ns against the other sources, whose points all lie on a 0.1 ns grid and, for ABOVE and BELOW, on the end points of the clock's rising edges. The mechanism inside ngspice was not traced further. The bench that replaces this one therefore keeps the points of its clock off the points of every other source, by about 0.1 ns or more.
