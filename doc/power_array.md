# Power path cells

The pass devices form a fine window over a coarse array. N_F fine units and beta auxiliary units are single pfet_01v8_lvt devices of the unit width, and N_C coarse units are single devices m times as wide, so the loop sees N = N_F + m N_C unit steps while the extracted array holds only N_F + beta + N_C devices. Note that a coarse unit is one wide device and not m fingers, so its current differs from m fine units by the width effect.

The power path is four generated cells. `punit` is a fine or auxiliary unit, `punit_coarse` is a coarse unit, `parray` holds all of them, and `cout` is the output capacitor. `layout/schematics.py` writes the schematics to `build/cells/` and `layout/power.py` writes the layouts to `build/gds/`. The schematics are also committed in `cells/`, and the sign-off's `rebuilt` check compares them with the ones just built. `make power` runs both, and `make layout` includes it.

## Sizes

Every size comes from `design/dldo.toml`, which `layout/sizes.py` reads. A missing key, a value of the wrong type, a count of 0 or below, or a unit length under 0.35 um stops both generators with the name of the key.

| key | meaning | committed |
|---|---|---|
| `fine_bits` | N_F, fine units GF0 to GF{N_F-1} | 50 |
| `coarse_bits` | N_C, coarse units GC0 to GC{N_C-1} | 46 |
| `coarse_ratio` | m, width of a coarse unit in fine units | 13 |
| `beta` | auxiliary units GA0 to GA{beta-1}, each a fine unit | 2 |
| `unit_w_um`, `unit_l_um` | W and L of a fine unit in um | 1.06, 0.35 |
| `cout_units` | MIM units in `cout` | 10 |
| `cout_unit_w_um`, `cout_unit_l_um` | size of a MIM unit in um | 10, 10 |

The figures below are for these sizes, at commit 0d0cee7.

## punit and punit_coarse

Both cells are drawn by the same generator and differ only in W. The device is drawn with its width vertical and its gate contact on top. The n-well tap sits below the diffusion and is tied to the source on met1. The upper end of the drain column carries via1 and via2 cuts to a met3 VOUT strap, and the lower end of the source column, extended down to the tap, carries them to a met3 VIN strap. Both straps span the tile, so abutted tiles form continuous row straps. The straps are 0.3 um apart, or 0.4 um where a strap is more than 3 um high, because met3 wider than 3 um needs the wide spacing.

| cell | W | tile height | via1 and via2 cuts per rail | VIN and VOUT strap height |
|---|---|---|---|---|
| `punit` | 1.06 um | 2.04 um | 1 and 1 | 0.885 and 0.855 um |
| `punit_coarse` | 13.78 um | 14.76 um | 20 and 16 | 7.07 and 7.29 um |

Both tiles are 1.38 um wide, which is three met2 pitches. The tile and strap figures are printed by `python3 -m layout.power --cells parray --drop`.

| port | layer | function |
|---|---|---|
| G | met1 | gate |
| VIN | met3 | source and n-well |
| VOUT | met3 | drain |

## parray

### Grid

The array is built from rows of two heights. A band of fine rows holds the auxiliary and fine units, and equal numbers of coarse rows lie above and below it. Every row has the same number of columns and a gate channel above it. The generator tries every column count, takes ceil((N_F + beta) / columns) fine rows and the smallest even number of coarse rows that holds N_C, and keeps the count that gives the smallest longer side.

With the committed sizes the array is 4 rows of 26 columns, a coarse row, two fine rows and a coarse row from bottom to top. The column pitch is 1.38 um and the row origins are 13.94, 7.48 and 13.94 um apart. The outline is 41.4 um wide and 59.0 um high, and the cell holds 98 devices. `make power` prints the grid and outline.

### Order

The slots of the band and those of the coarse rows are each sorted by their distance from the array centre and then by angle, and each slot is paired with its mirror about the centre. The auxiliary units take the first pairs of the band and the fine units the next ones, two by two, so GF{2k} and GF{2k+1} are mirrors. The coarse units take the pairs of the coarse rows in the same way. An odd unit goes last in its kind, on the centre slot when there is one, or else on one half of the next pair, whose other half then goes to the next kind's odd unit. An odd beta and an odd N_F therefore share one pair.

Codes are thermometer codes, so fine code F turns on GF0 to GF{F-1} and coarse code C turns on GC0 to GC{C-1}. For every even code the centroid of the units of that kind that are on lies exactly at the centre, and for an odd code k it lies off the centre by the distance of the last unit divided by k. The auxiliary pair takes two of the four slots around the centre and GF0 and GF1 the other two, so code F = 1 puts its unit half a column and half the fine row spacing (0.69 um and 3.74 um) from the centre. Code C = 1 puts its unit on the nearest coarse slot, half a column and 17.68 um from the centre, which is half the fine row spacing plus the spacing from the band to the first coarse row.

The tests check every fine code with and without the auxiliary units and every coarse code separately, on the committed sizes and on the small cases in `tests/cases/`. From code 2 up the centroid must lie within one column pitch and one row pitch of the centre, and the first unit of each kind must lie on the nearest pair of its slots.

### Gates

Each row's channel holds one met1 track for every gate that leaves on one side, plus three. The left half of a row leaves to the left edge of the array and the right half to the right edge, routed by the project router on met1 and met2, with the unit's met1 columns and met2 via strips as obstacles. Each gate ends in a labelled met1 pin at the array edge, where the controller connects. The channel of the top row lies under the VIN bus.

### VIN and VOUT

VIN and VOUT form a mesh. Every tile column carries a met4 stripe, alternately VIN and VOUT, with via3 arrays onto the row straps of its own net in every row. The VIN stripes join a met3 bus above the array and the VOUT stripes a met3 bus below it. The buses carry the VIN and VOUT labels. One n-well covers the whole array and is tied to VIN in every tile.

| port | layer | function |
|---|---|---|
| GF0 to GF{N_F-1} | met1, left and right edge | fine unit gates |
| GA0 to GA{beta-1} | met1, left and right edge | auxiliary unit gates |
| GC0 to GC{N_C-1} | met1, left and right edge | coarse unit gates |
| VIN | met3, top bus | power input and n-well |
| VOUT | met3, bottom bus | regulated output |

### IR drop

The drop is computed for 2.2 mA through one rail with every unit on. The bus is fed at its centre label and loads its stripes evenly, so each half drops I R / 2. Each stripe is fed from its own bus and carries its share of the current of every row beyond each point, so the coarse rows far from the bus set its drop. The row strap, the via3 crossings and the unit vias are taken at the worst row and unit. The sheet resistance of met3 and met4 is 0.047 ohm per square and the via resistances are those of the tech LEF (`sky130_fd_sc_hd__nom.tlef`).

| run | geometry | drop per rail |
|---|---|---|
| bus, met3 | 3.74 um high, 20.7 um from the centre to each end | 143 uV |
| bus to stripe, via3 | 13 stripes per rail, 18 cuts at each crossing | 32 uV |
| stripe, met4 | 1.08 um wide, 54.3 um long | 228 uV |
| stripe to strap, via3 | 4 cuts in a fine row, 34 in a coarse row | 8 uV |
| row strap, met3 | one tile to the nearest stripe | 0.4 uV |
| unit via1 and via2 | cuts as in the unit table | 27 uV |
| total | | 0.44 mV |

VIN and VOUT together drop about 0.88 mV at full load, which is 1.1 percent of the smallest 82 mV across the array. The drop and its geometry were printed at commit 0d0cee7 by

    python3 -m layout.power --cells parray --drop

## cout

The capacitor is `cout_units` sky130_fd_pr__cap_mim_m3_1 units of `cout_unit_w_um` by `cout_unit_l_um` on a square grid at the capm spacing. One met3 plate under every unit is the bottom plate on VSS, with a tab below the units that carries the VSS label. Each top plate has a via3 array to a met4 cover, and met4 bars across the gaps join the covers, so that met4 stays off the bottom plate elsewhere. In the schematic the top plate is the first node of each unit.

| port | layer | function |
|---|---|---|
| VOUT | met4 | top plates |
| VSS | met3 | bottom plate |

## Extracted VOUT wiring

The wiring capacitance on VOUT is the sum of the extracted capacitors with one end on VOUT. The MIM units and the devices' junctions are left out, because the netlist carries them as devices. `design/vout_cap.toml` carries both sums and, beside them, the small-signal capacitance at VOUT of the extracted cells, which adds the devices. The figures were made at commit 0d0cee7 by

    make power
    signoff extract signoff/dldo.toml punit punit_coarse parray cout
    python3 -m dldo_sizer.wiring build/extracted/parray.spice build/extracted/cout.spice
    python3 -m dldo_sizer.wiring build/extracted/parray.spice --to VIN
    python3 -m dldo_sizer.wiring build/extracted/cout.spice --to VSS

| cell | VOUT wiring | of which |
|---|---|---|
| `parray` | 475.8 fF | 437.9 fF to VIN |
| `cout` | 99.6 fF | 95.7 fF to VSS |

Most of the array's figure is the coupling between the interleaved VIN and VOUT straps and stripes, and the rest couples to the gate lines and the substrate (4.2 fF). The rest of the capacitor's figure couples to the substrate (3.9 fF). Both substrate figures come from `--to untied_substrate`.

## Sign-off

At commit 0d0cee7, after `make power`, `signoff run signoff/dldo.toml --only drc,lvs,pex,rebuilt -v` found no DRC violation in `punit`, `punit_coarse`, `parray` and `cout`, matched 1, 1, 98 and 10 devices in LVS, and extracted all four. The `rebuilt` check found the committed schematics equal to the ones just built.
