# Controller group `ctrl_group`

`ctrl_group` holds 16 bits of the thermometer register that integrates the comparator's decisions. The register is a chain of these groups, and each bit turns one main unit on. The group captures UP on the falling edge of CLK as UPQ, and on the next rising edge it shifts by one in the direction that UPQ gives. Up, each bit takes the bit below it and the code grows by one. Down, each bit takes the bit above it. The bit below the group's lowest bit and the bit above its highest bit come from the adjacent groups. The first group's BELOW is tied high and the last group's ABOVE is tied low, so the code saturates at 0 and at the register's length.

The RTL is `rtl/ctrl_group.v`. It is synthesised with Yosys (`read_slang`) to sky130_fd_sc_hd and placed and routed by OpenROAD-flow-scripts on the sky130hd platform, with the configuration in `flow/ctrl_group/`.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | sampling clock, ungated |
| UP | in | comparator decision, captured on the falling edge of CLK |
| MODE | in | 1 shifts, 0 loads the preset code at the rising edge |
| PRESET[8:0] | in | code of the whole register loaded while MODE is low |
| GROUP[4:0] | in | strap, position of the group in the chain (0 is the lowest) |
| RST_N | in | asynchronous clear of the group's bits and of UPQ |
| BELOW | in | bit below the group (TOP of the group below, 1 for group 0) |
| ABOVE | in | bit above the group (BOTTOM of the group above, 0 for the last group) |
| BOTTOM | out | the group's lowest bit, to ABOVE of the group below |
| TOP | out | the group's highest bit, to BELOW of the group above |
| GATE_N[15:0] | out | unit gate drive, low turns the unit on |
| VDD, VSS | supply | 1.8 V logic supply and ground, on met4 straps |

## Operation

### Clock gating

UPQ is captured by its own flop on the ungated CLK in every group. A UPQ held by a gated clock would keep an old decision in a group that stopped after a reversal, and a later step could then set a bit above the code and lock the register (second review, case 2).

The 16 bits are clocked by a sky130_fd_sc_hd__dlclkp_1 gate. The gate is enabled when MODE is low, or when the shift that UPQ selects changes at least one bit of the group:

    enable = !MODE | (shifted != bits), shifted = UPQ ? {bits[14:0], BELOW} : {ABOVE, bits[15:1]}

A shift changes a bit exactly when the bit's source differs from it, so no needed edge is missed and no other edge is given. In the thermometer code this means that the group is clocked when the code's boundary lies inside it, when it is full, ABOVE is 0 and UPQ is down, and when it is empty, BELOW is 1 and UPQ is up. Only one group changes at each edge, so the groups never race each other across a boundary. The enable settles while CLK is low, because UPQ changes on the falling edge and the gate's latch is transparent while CLK is low.

In a limit cycle UPQ toggles every period in every group. A group whose bits and both neighbours are all equal holds its shift select low through an instantiated and2 cell, so its data path and enable logic stay still. The mask does not change the next state, which is why it is a kit cell and not RTL that synthesis could fold away.

### Preset and reset

While MODE is low every group is clocked and loads its share of PRESET as an exact code, so that bit i of the register is 1 exactly when i < PRESET. The group compares PRESET[8:4] with its strap GROUP. It is full when PRESET[8:4] is larger, empty when it is smaller, and otherwise holds the lowest PRESET[3:0] bits. One layout therefore serves every position. RST_N clears the bits and UPQ at once, without the clock.

## Implementation

| item | value |
|---|---|
| block size | 56.9 um by 56.9 um (3232 um2) |
| standard cells | 16 dfrtp_1, 1 dfrtn_1, 1 dlclkp_1, 1 and2_1 (mask), 3 clkbuf_2 and 210 logic cells, 1536 um2 |
| transistors | 1648 |
| extracted wiring | 1162 fF |
| timing | 5.9 ns of setup slack at a 20 ns clock, no hold violation |

The ungated CLK reaches only the UPQ flop and the clock gate, without a clock tree, because it toggles in every group of the register. Clock tree synthesis runs only on the gated net (`CTS_ARGS`), with no delay buffers that would balance the UPQ flop against the gated flops, since the two capture half a period apart. The input and output ports are not buffered.

The flow writes a pin only on the pin purpose of its metal, and the router's wire can end short of the pin's label. `flow/ctrl_group/pins.py` therefore copies each pin onto drawn metal when it writes `build/gds/ctrl_group.gds`.

The LVS schematic `cells/ctrl_group.spice` is the routed netlist written as kit cells by `flow/ctrl_group/write_spice.tcl` from the final database, with the kit's port order from `sky130_fd_sc_hd.spice`. It holds the tap and fill cells as placed. They contain no devices, so netgen flattens them away.

## Build and sign-off

`make ctrl` runs the flow into `build/orfs` and writes `build/gds/ctrl_group.gds`, `build/ctrl_group/ctrl_group.v` and `cells/ctrl_group.spice`. The flow takes about 1 min 35 s on 2 cores, and the three sign-off checks of the group take about 10 s.

`signoff run signoff/dldo.toml --only drc,lvs,pex -v` gives for the group:

    pass ctrl_group: no violation
    pass ctrl_group: 1648 devices and 40 ports match
    pass ctrl_group: 1162 fF and 0 resistors of wiring in build/signoff/dldo/netlists/ctrl_group.spice

## Gate-level test

`tests/ctrl_group_tb.v` simulates a chain of three groups (GROUP 0 to 2) in Icarus Verilog against a reference model of the code and the clock gate. `tests/test_ctrl_group.py` runs it on the RTL and on the routed netlist `build/ctrl_group/ctrl_group.v`, with the kit's cell models and unit delays, and fails on any mismatch or on a missing netlist or tool. Every period is checked, both the 48 outputs and the number of gated clock pulses in each group. The test covers every preset from 0 to 49 and two beyond the register, full runs up from 0 and down from 48 across both boundaries, reversals at and beside both boundaries, a reversal in the upper group while the lower one is idle followed by a run down through it, 2000 random decisions from a fixed seed, and an asynchronous reset in the middle of a period. It takes about 2 s.

## Group bench

`benches/group.sp` holds one extracted group (`build/extracted/ctrl_group.spice`) at position 1, so it carries bits 16 to 31. Its BELOW and ABOVE come from ideal sources that follow the reference code 0.5 ns after each rising edge, as the neighbouring flops would, so both of the group's boundaries move. UP, MODE and PRESET change 5 ns after the rising edge, as the comparator latch would, CLK runs at 10 MHz, and every output carries 20 fF. After reset the bench runs this program:

| step | decisions | code |
|---|---|---|
| lower boundary | preset 14, then U U D U U D U D D | 14 to 17 and back, reversals at 15, 16 and 17 |
| upper boundary | preset 30, then U U D U U D U D D | 30 to 33 and back, reversals at 31, 32 and 33 |
| active | preset 24, then U D four times | 24 and 25, the group is clocked every period |
| idle, full | preset 40, then U D three times | 40 and 41, the group is full and gated |
| idle, empty | preset 8, then U D three times | 8 and 9, the group is empty and gated |

`python3 -m dldo_sizer.groupbench` writes the deck for each corner, runs the three corners at once with one ngspice thread each, and compares the 18 outputs 60 ns after every rising edge with the reference. It exits with an error on any wrong output or a transient that stopped early. A current is the mean of the group's own VDD over four or six periods of alternating decisions, as in a mode-1 limit cycle. The charge that CLK and UP draw from their drivers is not included.

`make group-bench` builds the group, extracts it and runs the bench into `build/groupbench`.

## Bench results

Made with `python3 -m dldo_sizer.groupbench --keep build/groupbench` on the extracted group of commit 88494de (1648 transistors), ngspice 45, one thread per corner. Read time is ngspice's elapsed time before the transient, and memory is the peak resident size from `/usr/bin/time -f %M`.

| corner | decisions checked | wrong decisions | active | idle, full | idle, empty | read | time per simulated us | peak memory |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.80 V | 43 | 0 | 11.41 uA | 0.567 uA | 0.576 uA | 8.1 s | 227 s | 1057 MB |
| ss, -40 C, 1.60 V | 37 | 0 | 9.77 uA | 0.517 uA | not measured | 11.1 s | 224 s | 1056 MB |
| ff, 100 C, 1.95 V | 43 | 0 | 13.43 uA | 0.803 uA | 0.807 uA | 8.7 s | 226 s | 1056 MB |

At slow_cold the transient stopped at 3.95 us with a time step too small (ngspice names vabove#branch) at the falling clock edge that opens the empty-group program. It stopped there with both a PULSE and a PWL clock, and at the same time with the trapezoidal method and with gear plus rshunt = 1e12 and reltol = 2e-3 (`python3 -m dldo_sizer.groupbench --corner slow_cold` on copies of the deck), so the integration method is not the cause. The 37 decisions before it are all correct, and the six after it and the empty-group current are missing.

A run of 4.5 us takes about 17 minutes at each corner.

## Consequences for the loop bench

A loop run with four extracted groups and the core holds about 4 x 1648 + 302 (parray) + 71 (cmp), or about 7,000 transistors, which is more than twice the 3,000 of the CI budget. Scaled linearly from one group it would need about 950 s per simulated microsecond, and the three-group chain of the first, unmasked netlist took 830 s per microsecond for 4,300 transistors, so the real figure lies nearer 1,300 s. The 6 us of a loop run would then take 1.6 to 2.2 hours on one thread instead of about 2.5 minutes, with 1.5 to 3 GB of memory. The loop bench as planned therefore does not fit CI, and the plan must be revised.

The current figures also bear on the IQ row. With 19 groups, 18 idle groups draw about 10 uA at tt and 14.5 uA at fast_hot, and the active group adds 11.4 uA and 13.4 uA, so the register alone takes 22 to 28 uA against the 20 uA row and its 5 uA share of the budget. Before the shift select was masked, an empty idle group drew 1.88 uA at tt.
