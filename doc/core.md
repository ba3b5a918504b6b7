# Analog core `dldo_core`

The core holds the power array `parray`, the output capacitor `cout`, the comparator `cmp` and one row of kit cells: the clock buffer `sky130_fd_sc_hd__clkbuf_4` (CLK to CLK_REG, which clocks the comparator) and two `sky130_fd_sc_hd__buf_2` (UP of the latch to the port UP, and UPB of the latch to both aux gates GA0 and GA1 of the array). The comparator's VFB input is on VOUT. The schematic is `cells/dldo_core.spice`, which `layout/core_schematic.py` writes from `design/dldo.toml`.

`layout/core.py` reads `build/gds/parray.gds`, `build/gds/cout.gds`, `build/gds/cmp.gds` and the kit cells from the sky130_fd_sc_hd GDS under `$PDK_ROOT`, places them, draws VIN and VOUT on met4 and routes every other net with the project's router. The connections come from the schematic generator and the port orders of `parray`, `cout` and `cmp` in the schematics of the same build (`build/cells/`, which the `rebuilt` check compares with the committed copies) and of the kit's SPICE library, so the layout follows the same netlist as LVS and a change of the design file reaches the core in one build. `make core-layout` writes `build/gds/dldo_core.gds` and `build/cells/dldo_core.spice`, and `make layout` depends on it.

## Floorplan

The comparator sits at the bottom left and `cout` beside it on the bottom edge. `parray` stands above `cout`, centred on it, with a channel of 18 um on either side for the gate lines and a band of 30 um above it where they fan out to the top edge. The kit row lies above the right half of the comparator, next to its UP and UPB pins. Every origin of the own cells lies on a multiple of 0.92 um in x and 0.68 um in y, so their met1 to met4 tracks coincide with the router's. The kit row sits on the met2 and met1 track grid (0.46 um and 0.34 um), which puts the kit's pin contacts on tracks.

| instance | cell | origin (um) | extent (um) |
|---|---|---|---|
| `xcmp` | `cmp` | 41.40, 4.76 | 10.36 to 72.52, 4.51 to 31.61 |
| `xcout` | `cout` | 83.72, 8.14 | 78.58 to 121.38, 0 to 34.96 |
| `xarray` | `parray` | 79.12, 44.20 | 79.58 to 120.98, 40.99 to 99.95 |
| `tap0`, `xclock`, `tap1`, `xup`, `tap2`, `xaux`, `tap3` | kit row | 54.28, 35.02 | 54.28 to 62.56 |

The row holds a `sky130_fd_sc_hd__tapvpwrvgnd_1` at both ends and between the buffers, so Magic's full rules find the well and substrate taps that every kit cell needs. The taps join the row's n-well to VPWR and its substrate to VGND, so the assembly refuses a row cell whose VPB or VNB is on another net. The n-well of `parray` is on VIN and every other n-well (comparator and row) is on VDD. The assembly measures the least distance between n-wells of different nets before it routes and stops below the 1.27 um of nwell.2a. The present placement leaves 19.8 um.

The outline is 153.64 um by 130.56 um (20,059 um2). The area above the comparator and left of the array holds only gate-line routes.

## Pins

| pins | layer and size | edge | order and place |
|---|---|---|---|
| GF0 to GF49, GC0 to GC45 | met2, 0.14 um by 0.485 um | top | left to right in this order, 1.38 um apart (three met2 tracks), from x = 21.85 um to 152.95 um |
| VREF, CLK, CLK_REG, UP, TRIM0 to TRIM5 | met3, 0.8 um by 0.3 um | left | top to bottom in this order, 2.72 um apart, from y = 34.34 um to 9.86 um |
| VDD | met4, 4 um by 4 um | bottom | x = 12.88 um to 16.88 um, below the comparator |
| VSS | met3, 42.8 um by 3 um | bottom | the tab of the bottom plate of `cout`, x = 78.58 um to 121.38 um |
| VOUT | met4, 4 um wide | bottom | foot of the VOUT strap, x = 139.84 um to 143.84 um |
| VIN | met4, 4 um wide | bottom | foot of the VIN strap, x = 145.36 um to 149.36 um |

`ctrl` will sit above the top edge. Its gate pins are 1.84 um apart in one group for each register group, so the assembly of `dldo` must route between the two pitches.

## VIN and VOUT

Both rails are drawn on met4 and not routed. A bar lies over each met3 bus of the array and joins the array's met4 stripes of its own net. It stops 0.1 um past the wide spacing from the other rail's stripe ends. The VOUT bar runs to a strap 4 um wide at x = 139.84 um and the VIN bar to a strap at x = 145.36 um, and both straps run down to the bottom edge, so neither crosses the other. Two links 3 um wide join the VOUT bar to the top row of MIM plates. The comparator senses VOUT at the port, through a route that joins VFB to the foot of the VOUT strap, so the drop along the bar and strap does not enter the regulation.

| piece | size (um) | resistance (ohm) |
|---|---|---|
| VIN strap | 4 by 99.4 | 1.17 |
| VIN bar, end to end | 69.8 by 3.64 | 0.90 |
| VOUT strap | 4 by 44.6 | 0.52 |
| VOUT bar, end to end | 64.3 by 3.64 | 0.83 |

The resistances follow from the 0.047 ohm per square of met4 in the technology LEF. At 2 mA the VIN strap drops 2.3 mV and the VOUT strap 1.0 mV. The bars feed the stripes along their length, so they add less than their end-to-end figure. This is a hand estimate; no IR-drop check was run.

VDD and VSS are routed at the minimum width, because they carry only the comparator's and the buffers' current. VSS joins the comparator, the row's VGND rail and the tab of `cout`. Other met3 keeps 1.34 um (capm.11) from the MIM plates, and only VSS may reach the tab below them.

## Routing

One `Router` routes every net but VIN and VOUT over the whole cell on met1 to met4. Every drawn shape of the cells on met1 to met4 and via to via3 is an obstacle, and a shape that touches a pin belongs to that pin's net. The inside of `parray` is blocked on all four layers less the depth of its met1 gate pins, and `cout` is blocked on met1, met2 and met4. The comparator's pins lie inside it on met1, so the router reaches them through the free met1 and met2 of the comparator. A contact and a met1 pad are drawn on the li1 pins A and X of each kit cell. The comparator's nets, CLK, UP, VREF, the trim inputs, VOUT, VDD, VSS and aux_gate are routed first, then the gate lines. When a net cannot be routed, every space is widened by half and the assembly starts again, at most three times.

At commit 0d1536e the present sizes route at the first attempt: 112 nets, 10,772 um of wire and 255 vias, in about 35 s of routing on one core.

## Sign-off

`taskset -c 2,3 signoff run -j 2 signoff/dldo.toml --only drc,lvs,pex,rebuilt -v` at commit 0d1536e passes every cell of the configuration. For `dldo_core` it gives:

| check | result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 237 devices and 110 ports match |
| PEX | 2261 fF of wiring |
| rebuilt | `cells/dldo_core.spice` equals `build/cells/dldo_core.spice` |

`cmp` is a cell of `signoff/dldo.toml` as well as of `signoff/comparator.toml`, because LVS of `dldo_core` takes the comparator's subcircuit from a cell of its own configuration. Antenna and density rules are not run.

## Extracted wiring

`signoff extract signoff/dldo.toml dldo_core` writes `build/extracted/dldo_core.spice`. The figures below are its wiring capacitances at commit 0d1536e.

| net | wiring (fF) |
|---|---|
| whole cell | 2261 |
| VOUT | 601.2, of which 442.1 to VIN and 119.1 to VSS |
| gate lines GF0 to GC45 | 9.7 to 37.0, mean 20.6 |
| aux_gate | 24.1 |
| CLK_REG | 15.6 |
| UP | 10.0 |

The extracted `parray` and `cout` alone hold 475.8 fF and 99.6 fF of VOUT wiring (`design/vout_cap.toml`), so the assembly adds about 26 fF to VOUT.

## Tests

`tests/test_core_layout.py` builds the core from `build/gds` and checks that every port is labelled once, that the gate ports run in order along the top edge, the inputs down the left edge and the supplies on the bottom edge, that the cells lie apart inside the outline, that the row abuts between taps and that the n-wells of VIN and VDD keep nwell.2a. It checks the well distance just under and at the rule and with the nearer well first and last. A missing input GDS, a GDS without its cell, a label off its pin shape, a schematic without the subcircuit and a garbled design file must fail.
