# Block `dldo`

The block holds one `dldo_core` and one `ctrl`. The register sits above the core, and the 96 gate lines run between them through a channel of their own. The schematic is `cells/dldo.spice`, which `layout/dldo_schematic.py` writes from `design/dldo.toml` and the port orders of `dldo_core` and `ctrl` in the schematics of the same build (`build/cells/`). `layout/dldo.py` reads `build/gds/dldo_core.gds` and `build/gds/ctrl.gds`, places them, draws the gate lines and routes every other net with the project's router. `make dldo-layout` writes `build/gds/dldo.gds` and `build/cells/dldo.spice`, and `make layout` depends on it.

## Connectivity

| net in the block | `dldo_core` | `ctrl` |
|---|---|---|
| VIN, VOUT, VREF, CLK | the port of that name | |
| VDD, VSS | VDD, VSS | VDD, VSS |
| TRIM[k] | TRIMk | |
| CLK_REG | CLK_REG | CLK |
| UP | UP | UP |
| GF_N[k], GC_N[k] | GFk, GCk | GF_N[k], GC_N[k] |
| RST_N, MODE, PRESET[k] | | the port of that name |

The generator refuses a port of either cell that has no net at the sizes of the design file, a net that reaches neither cell, and a gate line, CLK_REG or UP that does not join both. The committed cells hold the design's sizes, so the schematic of other sizes needs their own cells.

## Floorplan

Every origin lies on a multiple of 0.92 um in x and 0.68 um in y, so the tracks of both macros coincide with the router's.

| instance | cell | origin (um) | extent (um) |
|---|---|---|---|
| `xcore` | `dldo_core` | 179.40, 6.80 | 179.40 to 333.04, 6.80 to 137.36 |
| `xctrl` | `ctrl` | 12.88, 172.72 | 12.88 to 466.44, 172.72 to 253.64 |

The outline is 471.04 um by 253.64 um (119,475 um2). The margins are 12.88 um on the left for the inputs and supply pads, 6.8 um under the core for the VDD and VSS routes, and 4.6 um on the right. The region left of the core and below `ctrl` holds only routes.

The core's x position is the one that balances the gate lines that move right against those that move left, so that the channel needs the fewest levels. At the present sizes the split falls between GF_N[47] and GF_N[48], where the third and fourth fine groups of `ctrl` are apart, and 48 lines move each way. The channel is 35.36 um high, from the core's top edge at 137.36 um to the bottom edge of `ctrl` at 172.72 um.

## Pins

| pins | layer and size | edge | place (um) |
|---|---|---|---|
| VREF, CLK, TRIM[0] to TRIM[5] | met3, 0.8 by 0.3 | left | y = 41.14 to 16.66, 2.72 apart, level with the core's pins |
| RST_N, MODE, PRESET[0] to PRESET[5] | met3, 0.8 by 0.3 | left | y = 224.74 to 205.70, 2.72 apart, level with the pins of `ctrl` |
| VDD | met5, 3.02 by 3.02 | left | y = 199.25 to 202.27, the end of the lower VDD strap of `ctrl` |
| VSS | met5, 3.02 by 3.02 | left | y = 209.57 to 212.59, the end of the lower VSS strap of `ctrl` |
| VOUT | met4, 4 by 4 | bottom | x = 319.24 to 323.24, the foot of the core's VOUT strap |
| VIN | met4, 4 by 4 | bottom | x = 324.76 to 328.76, the foot of the core's VIN strap |

The core's VIN and VOUT straps are carried down to the bottom edge on met4 at their own width (4 um) and are not routed. They carry the load current of up to 2 mA. Every pin is labelled once, on metal of the top cell.

## Probe nets

UP and the gate lines at both ends of every register group are labelled in the top cell, so they are ports of the schematic too and LVS compares them. The list follows from `fine_bits` and `coarse_bits` with groups of 16 bits.

| net | label |
|---|---|
| UP | met4, on the longest piece of its route, left of `ctrl` |
| GF_N[0], GF_N[15], GF_N[16], GF_N[31], GF_N[32], GF_N[47], GF_N[48], GF_N[49] | met2, on the line's vertical between its jog and `ctrl` |
| GC_N[0], GC_N[15], GC_N[16], GC_N[31], GC_N[32], GC_N[45] | met2, as above |

The other gate lines are nets of the block without a label.

## Routing

### Gate lines

The gate pins of `ctrl` lie 1.84 um apart on met2 along its bottom edge, each group's lines centred below the group, from x = 89.47 to 446.43 um. The core's gate ports lie 1.38 um apart on met2 along its top edge, from x = 201.25 to 332.35 um, in the same order. The lines are drawn, not routed, because a maze router that takes one net at a time can close off the later nets of such a fan-in.

Each line is a met2 vertical from the pin of `ctrl` down to its level, a via2, a met3 jog to the x of its core port, a second via2 and a met2 vertical down to the port. A line that meets its port straight needs no level. The lines that move right take levels from the leftmost line upwards, and those that move left from the rightmost line upwards, so a vertical never reaches a level of another line of its own half, and the two halves can share levels. The levels lie on the met3 tracks, 0.68 um apart, from 1.36 um above the core to 1.36 um below `ctrl`. The met3 jog is 0.33 um high so that it encloses the via2 cut, and a short jog is lengthened to the met3 area rule. The widths, spacings, enclosures and the area come from the technology LEF through `layout/tech.py`.

| item | value |
|---|---|
| lines | 96, every one with a jog |
| levels | 48, y = 139.06 to 171.02 um |
| longest jog | 114.08 um (GC_N[45]) |
| met2 and met3 of the lines | 10,678 um |
| via2 | 192 |

### Other nets

One `Router` routes the other 20 nets over the whole cell on met1 to met4. Every drawn shape of the macros near their edges is an obstacle, and a shape that touches a pin belongs to that pin's net. The inside of each macro is blocked on all four layers less the depth of the pins on each edge and 0.145 um more. The router keeps the wide-metal spacing from so large a block, and the extra depth lets it close the gap between its stub and a macro's own via pad at a pin. The channel of the gate lines is blocked on all four layers. Other met3 keeps capm.11 from the MIM plates of `cout`, and only VSS reaches the tab below them. CLK_REG, UP, VDD and VSS are routed first. When a net cannot be routed, every margin is widened by half and the assembly starts again, at most three times.

| net | route |
|---|---|
| VREF, CLK, TRIM[k] | straight met3 from the left edge to the core, 180.2 um each |
| RST_N, MODE, PRESET[k] | straight met3 from the left edge to `ctrl`, 13.7 um each |
| CLK_REG, UP | met3 out of the core's left edge, then up the left margin to the pins of `ctrl` on met2 (CLK_REG) and met4 (UP), 364 um each |
| VDD | from the core's met4 pad at its bottom edge to a met4 pad and via4 under the met5 end of the lower VDD strap, 381 um |
| VSS | from the core's met3 tab at its bottom edge, under the core, to a pad under the lower VSS strap, 458 um |

The present sizes route at the first attempt: 20 nets, 3118 um of wire and 7 vias, in about 3 s of routing and 10 s in all on one core.

### Supplies

`ctrl` takes VDD and VSS from its own met5 straps. Each of its four straps is extended on met5 to the left edge of the block, where the lower strap of each net carries the pin. The core is joined to those straps by one route a net at the minimum width of met3 and met4 (0.3 um). This is enough because the core draws from VDD only the comparator's and the buffers' current, a few microamperes on average. At 0.047 ohm per square the VDD route has about 60 ohm and the VSS route about 72 ohm, so 30 uA would drop less than 2.2 mV. The current pulse of the clock buffer at each edge sees the same resistance. This is a hand estimate. No IR-drop check was run.

## Sign-off

`taskset -c 2,3 signoff run -j 2 signoff/dldo.toml --only drc,lvs,pex,rebuilt -v` on the views that `make layout` built at commit 4e27398 passes every cell of the configuration. It took 74 s of wall time on cores 2 and 3. For `dldo` it gives:

| check | result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 8475 devices and 35 ports match |
| PEX | 12,865 fF of wiring |
| rebuilt | `cells/dldo.spice` equals `build/cells/dldo.spice` |
| area (`dldo.area_um2`, from LVS) | 119,475 um2, against the `area` row's 250,000 um2 |

The area row of the specification was not judged by a spec check, because `--only` takes checks and groups and not a single row, and the spec group would run the loop and register benches. The figure is the one that the LVS check reports for the outline. Antenna and density rules are not run.

## Wiring between the core and the register

`signoff extract signoff/dldo.toml dldo` writes `build/extracted/dldo.spice`. The figures below come from that extraction of the views of 45c7685, against the extractions of `dldo_core`, `ctrl`, `ctrl_group` and `parray` of the same build. Each is the sum of the extracted capacitors with one end on the net.

| net | whole net in `dldo` | parts already in the two benches | added by the block's routes |
|---|---|---|---|
| CLK_REG | 61.1 fF | 15.6 fF in `dldo_core`, 13.4 fF on CLK in `ctrl` | 32.1 fF |
| UP | 54.3 fF | 10.0 fF in `dldo_core`, 12.7 fF in `ctrl` | 31.6 fF |
| greatest fine gate line (GF_N[5]) | 89.2 fF | 80.0 fF of routes beside the array's and the group's own part | 28.3 fF over the 51.7 fF that the register bench loads |

The `loop` bench counts the core alone. In a hand estimate at 1.8 V and 10 MHz, CLK_REG toggles every period (0.58 uA), UP and one fine gate line once in two periods (0.28 and 0.25 uA), about 1.1 uA in all on VDD. `python3 -m dldo_sizer.ctrlwiring` writes these routes to the `[block_route_ff]` table of `design/ctrl_wiring.toml` (CLK_REG 39.8 fF and UP 38.5 fF with the routes inside `ctrl`, the greatest fine line 80.0 fF and the top fine line 76.7 fF), and the `register` bench loads its CLK, UP and gate lines with them (`doc/ctrl.md`, section Loads).

## Run times

The clean-clone `.ci/run` of 45c7685 under `taskset -c 0,1` with an empty HOME was the first with the whole block and the fault entries. It ended with exit 0 after 4068 s, over the 60 minutes that CI may take.

| step | wall time |
|---|---|
| install | 6 s |
| build (`make layout netlists paper`) | 189 s |
| tests (`make test`) | 173 s |
| `signoff run signoff/comparator.toml` | 346 s |
| `signoff run signoff/dldo.toml` | 3354 s, of which the spec check 1477 s and the faults check 1876 s |

The commits that followed build with `make -j` and run the tests beside the comparator's sign-off, since the tests use one core. The clean-clone `.ci/run` of c413ad1 under `taskset -c 0,1` with an empty HOME ended with exit 0 after 3832 s (63 min 52 s), still over the 60 minutes. Long-form runs of other work used the machine's other six cores at the same time.

| step | wall time |
|---|---|
| install | 9 s |
| build | 142 s |
| tests beside `signoff run signoff/comparator.toml` | 480 s (the tests alone 275 s) |
| `signoff run signoff/dldo.toml` | 3201 s, of which the spec check 1477 s and the faults check 1723 s |

The trim search then stopped each transient at the decision (`doc/loop.md`, section Probe runs). The clean-clone `.ci/run` of aac7411, under the same conditions on an otherwise quiet machine, ended with exit 0 after 3634 s (60 min 33 s), 33 s over the 60 minutes. It used 6150 s of CPU.

| step | wall time |
|---|---|
| install | 5 s |
| build | 110 s |
| tests beside `signoff run signoff/comparator.toml` | 399 s (the tests alone 261 s) |
| `signoff run signoff/dldo.toml` | 3119 s, of which the spec check 1284 s and the faults check 1834 s |

A run with the tests and both sign-off runs side by side (clean clone of a commit that differed from aac7411 only in `.ci/run`) was stopped after the block's spec check, which took 2063 s against 1284 s. That arrangement was dropped. Nine light-load runs of the loop bench take about 90 % of the spec check, and the faults check repeats the loop on the patched copies (`doc/loop.md`, section Probe runs). A relative tolerance of 2e-3 in the loop deck was tried in one clean-clone run and dropped again, because it changed the mode at two load points (`doc/loop.md`, section Probe runs).

## Tests

`tests/test_dldo_layout.py` builds the block from `build/gds` and checks that every pin and probe net is labelled exactly once on metal of the top cell, that the inputs lie on the left edge, VDD and VSS on met5 there and VIN and VOUT on the bottom edge, and that the macros lie apart inside the outline with `ctrl` above the core. For each gate net of the schematic it checks that the drawn line joins the pin of `ctrl` and the core port that carry that net, and that lines of different nets keep the spacing of met2 and met3. It checks that the router joins exactly the other nets, and that the schematic's ports equal the labels. It makes the same checks on stand-in macros with the agreed pins at N_F = 37, N_C = 20 and a trim of 4 bits (`tests/cases/dldo_sizes_37_20.toml`). The level order, the balance of the core's offset (in both mirror images), the order of the gate pins and the probe list at group sizes of 16 and 17 bits are tested apart. A missing input GDS, a missing cell schematic, a macro without a gate pin, committed cells of other sizes and a garbled design file must fail.
