# Crossings

The specification judges every row at three corners (tt, slow_cold and fast_hot). The ranges of process, temperature, VIN, VDD and the MIM and wiring corners also allow combinations that none of the three holds, and these crossings are run once, outside CI, with the shortest bench of each block: the comparator's `decide` and `offset` benches, the `register` bench, and the loop at 0.1 and 2 mA.

| corner | process | temp | VDD | VIN | R, C | what it stresses |
|---|---|---|---|---|---|---|
| `sf_cold_vinlow` | sf | -40 C | 1.80 V | 0.882 V | nominal | the weakest unit (slow pfet) |
| `ff_cold_vinhigh` | ff | -40 C | 1.80 V | 0.918 V | nominal | the strongest unit, largest step |
| `fs_cold_vinhigh` | fs | -40 C | 1.80 V | 0.918 V | nominal | the strongest unit with a slow comparator pair |
| `ff_hot_low` | ff | 100 C | 1.60 V | 0.882 V | nominal | fast devices on low supplies |
| `ff_rchigh` | ff | 27 C | 1.80 V | 0.900 V | high | fast transistors, slow RC |
| `ss_rclow` | ss | 27 C | 1.80 V | 0.900 V | low | slow transistors, fast RC |

Where a crossing names no VDD it runs at 1.8 V, and the two transistor and capacitance crossings run at 27 C and the nominal supplies.

## Configurations

`signoff/crossings_comparator.toml` includes `signoff/comparator.toml` and `signoff/crossings_dldo.toml` includes `signoff/dldo.toml`. Each adds the six crossings as `[[corner]]` entries, and `signoff validate` accepts both, so corners added in an including file are read like those of the locked limits. A run names the crossings with `--corner`, and the rows of the included files are judged there as usual.

The `loop` bench itself refuses the crossings. It reads the gate timing of its corner from `design/register_timing.toml` and the unit currents and capacitances of its sampled model by the corner's name, and both hold only tt, slow_cold and fast_hot. `signoff/crossings_dldo.toml` therefore adds the bench `loop_long`, which runs `python3 -m dldo_sizer.longloop`. It is the loop bench's schedule, decks and figures, with three inputs of its own for a crossing:

| input | file | made by |
|---|---|---|
| gate timing of the register | `design/crossings/register_timing.toml` | `python3 -m dldo_sizer.longloop --timing FOLDER` from the crossings' register runs |
| unit currents of the sampled model | `design/crossings/unit_current.txt` | `python3 -m dldo_sizer.longloop --model-data`, the design's table with rows added by the unit bench |
| capacitance on VOUT | `design/crossings/vout_cap.toml` | the same command, with rows added by the capacitance bench |

The unit and capacitance benches needed new rows only for ff and ss at 27 C and 0.9 V, because the sizing already holds the other four conditions. The sampled model takes the comparator's decision time of the locked corner at the crossing's temperature. `longloop` checks that the process, temperature, VDD and VIN that signoff hands it equal those of its own crossing, and it records a window that holds no single mode with its ripple and DC error instead of ending the run. It also prints the run lengths of the decisions (`runs_1`, `runs_2`, `runs_longer`) and the signed DC error.

`python3 -m dldo_sizer.crossings FOLDER...` reads the run folders of `signoff sim` and judges each figure against the rows of `signoff/comparator.toml` and `signoff/dldo.toml` and their locked limits. A row of a statistic over samples (`offset_sigma`) is left out, and a row with samples is judged on the run without mismatch and marked so. A run that ended in an error is listed with that error.
