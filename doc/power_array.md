# Power path cells

The power path is three generated cells. `punit` is one pass device, `parray` holds the main and auxiliary units, and `cout` is the output capacitor. Every size comes from `design/dldo.toml`, which `layout/sizes.py` reads and checks. `layout/schematics.py` writes the schematics to `build/cells/` and `layout/power.py` writes the layouts to `build/gds/`. The schematics are also committed in `cells/`, and the sign-off's `rebuilt` check compares them with the ones just built. `make power` runs both, and `make layout` includes it. A missing key in `design/dldo.toml` stops both generators with the name of the key.

## punit

The unit is one sky130_fd_pr__pfet_01v8_lvt of W = `unit_w_um` and L = `unit_l_um`. Its n-well tap sits below the diffusion and is tied to the source on met1. The gate contact is on top. The source and drain columns each carry a via1 and via2 stack up to two met3 straps that span the tile, VIN below and VOUT above, so that abutted units form continuous row straps. The tile is 1.38 um wide, which is the met2 pitch times three.

| port | layer | function |
|---|---|---|
| G | met1 | gate |
| VIN | met3 | source and n-well |
| VOUT | met3 | drain |

## parray

The array holds `n_units` main units (G0 up) and `beta` auxiliary units (GA0 up) as punit instances on a grid of rows and columns. The grid is the squarest outline that holds every unit with less than one row of empty slots. With the present sizes it is 6 rows of 61 columns, at a pitch of 1.38 um by 14.62 um, with 4 empty slots at the corners.

The slots are sorted by their distance from the array centre and then by angle, and each slot is paired with its mirror about the centre. The auxiliary units take the first pair. Main unit k and unit k + 1 take the next pairs in turn, so code D turns on pairs spiralling outward and the centroid of the units that are on stays within one pitch of the centre for every D. A test checks this for every code from 1 to `n_units`, with and without the auxiliary units.

Every row has a channel above its gate contacts. The left half of a row leaves on met1 tracks to the left edge of the array, and the right half to the right edge. Each row is routed by the project router on met1 and met2. Each gate ends in a labelled met1 pin at the array edge, where the controller connects.

VIN and VOUT form a mesh. Every tile column carries a met4 stripe, alternately VIN and VOUT, with via3 arrays onto the row straps of its own net. The VIN stripes join a met3 bus above the array and the VOUT stripes a met3 bus below it. The buses carry the VIN and VOUT labels.

| port | layer | function |
|---|---|---|
| G0 to G{n-1} | met1, left and right edge | main unit gates, code D turns G0 to G{D-1} on |
| GA0 to GA{beta-1} | met1, left and right edge | auxiliary unit gates |
| VIN | met3, top bus | power input and n-well |
| VOUT | met3, bottom bus | regulated output |

### IR drop

The drop is computed for 2.2 mA through one rail, fed at the centre of its bus. Loads spread evenly along a bus or a stripe, so each of those runs drops I R / 2. The sheet resistance of met3 and met4 is 0.047 ohm per square and the via resistances are those of the tech LEF (`sky130_fd_sc_hd__nom.tlef`). `python3 -m layout.power --cells parray --drop` prints the same figures from the drawn geometry.

| run | geometry | drop per rail |
|---|---|---|
| bus, met3 | 3.74 um wide, 44.9 um from the centre to each end | 310 uV |
| bus to stripe, via3 | 31 VIN stripes, the fewest cuts at one crossing | 13 uV |
| stripe, met4 | 1.08 um wide, 80.1 um long | 124 uV |
| row strap, met3 | 1.32 um high, one tile to the nearest stripe | 0.3 uV |
| unit via1 and via2 | one cut each | 48 uV |
| total | | 0.50 mV |

VIN and VOUT together drop about 1.0 mV at full load, which is 1.2 percent of the smallest 82 mV across the array. The highest current density is 0.29 mA/um, at the centre of each bus, against the 6.8 mA/um that the tech LEF allows on met3 at 90 C.

## cout

The capacitor is `cout_units` sky130_fd_pr__cap_mim_m3_1 units of `cout_unit_w_um` by `cout_unit_l_um` on a square grid at the capm spacing. One met3 plate under every unit is the bottom plate on VSS, with a tab below the units that carries the VSS label. Each top plate has a via3 array to a met4 cover, and met4 bars across the gaps join the covers, so that met4 stays off the bottom plate elsewhere. In the schematic the top plate is the first node of each unit.

| port | layer | function |
|---|---|---|
| VOUT | met4 | top plates |
| VSS | met3 | bottom plate |

Magic extracts about 9.6 fF of VOUT to VSS wiring capacitance per unit beside the devices, which is about 5 percent of the drawn capacitance.
