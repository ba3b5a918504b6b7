# Sizing of the power path and the trim

`dldo-sizer size` writes `design/dldo.toml`, the one source of sizes for the generators, schematics and benches. It reads the locked limits (`signoff/dldo.limits.toml` and `signoff/comparator.limits.toml`), the unit current per um of pfet_01v8_lvt at every corner and crossing, and the measured comparator (`design/comparator_measured.toml`). A test checks that the command reproduces the committed file exactly.

## Rules

| size | rule |
|---|---|
| unit L | 0.35 um, the shortest length the block allows |
| unit W | N units of the weakest condition carry 1.1 times the largest load (2.2 mA), rounded up to 0.01 um |
| N | the smallest N, in steps of 20 from 200, for which at least two capacitances of the study's grid hold every row at every condition |
| N limit | the register leakage of N + beta bits (sky130_fd_sc_hd Liberty at ff_100C_1v95) fits the IQ row after the measured comparator current and the plan's shares for the clocked groups (5 uA), gate toggling (1 uA) and margin (5 uA) |
| C_L | the largest capacitance of the grid at or below half of the largest one that holds, so the rest is left for the load's own capacitance (`max_load_cap_pf`) |
| MIM units | C_L divided by the capacitance of one 10 um by 10 um cap_mim_m3_1, from the PDK's area capacitance and width delta, rounded up |
| trim range | four times the comparator's measured raw offset sigma, rounded up to 1 mV |
| trim step | the comparator's residual limit, so that the quantisation leaves half of it for drift |

A cell holds when every load from 0.1 to 2 mA (20 points per LSB step) runs mode 1 inside the code range, the worst ripple is at most 40 mV, and the worst DC error is at most 12 mV. The 12 mV are the DC-error row's 15 mV less the comparator's residual limit (2 mV) and 1 mV for kickback and coupling, as in the plan's budget.

## Unit data

The unit current per um comes from `benches/unit.sp`, run by `python3 -m dldo_sizer.unitbench build/extracted/punit.spice` on the punit that `signoff extract signoff/dldo.toml punit` extracts from the drawn layout. It covers the three corners of the specification and the plan's crossings at their exact temperatures, and it writes `design/unit_current.txt`. The probe fixture `tests/fixtures/unit_current_probe.txt` served before the unit was drawn. Against it the extracted unit carries 7.18 against 7.09 uA/um at tt, and 10.16 against an interpolated 10.44 uA/um at fast_hot, where the probe has no 100 C point.

The unit width and the per-um current depend on each other slightly. Starting from the probe's sizes, three passes of `make power`, extraction, unit bench and `dldo-sizer size` settled at W = 2.24 um, and a fourth pass changed nothing.

## Result

The committed `design/dldo.toml` holds N = 300, W = 2.24 um, C_L = 10 pF (49 MIM units) and a trim range of 29 mV in 2 mV steps (4 bits). The sampled model predicts at most 24.8 mV of ripple and 11.7 mV of DC error over every condition, with full mode-1 coverage. The largest capacitance that holds at this width is 20 pF, so a load may add up to 10 pF. Note that the extracted wiring of `parray` adds about 2.9 pF that the sizing does not yet count against C_L.

The worst DC error lies close to half of the light-load step, so it moves by tenths of a mV with the unit width, and N = 300 keeps only 0.3 mV of the 12 mV budget. The sizing therefore checks every candidate at its rounded width. With the probe data the same rules gave N = 360 and W = 1.91 um, because the probe's interpolated unit at 100 C was 3 % stronger.

The comparator's trim is not yet generated from `design/dldo.toml`. Its drawn range is 15 steps of 1.5 to 1.7 mV on the extracted cell at 27 C (about 22 to 26 mV), which is below the 29 mV asked for here.
