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

The `loop` bench itself refuses the crossings. It reads the gate timing of its corner from `design/register_timing.toml` and the unit currents and capacitances of its sampled model by the corner's name, and both hold only tt, slow_cold and fast_hot. `signoff/crossings_dldo.toml` therefore adds the bench `loop_long`, which runs `python3 -m dldo_sizer.longloop`. It is the loop bench's schedule, decks and figures (`loopbench.condition` passes a condition that it is handed as such, so the bench's segments take the crossing), with three inputs of its own for a crossing:

| input | file | made by |
|---|---|---|
| gate timing of the register | `design/crossings/register_timing.toml` | `python3 -m dldo_sizer.longloop --timing FOLDER` from the crossings' register runs |
| unit currents of the sampled model | `design/crossings/unit_current.txt` | `python3 -m dldo_sizer.longloop --model-data`, the design's table with rows added by the unit bench |
| capacitance on VOUT | `design/crossings/vout_cap.toml` | the same command, with rows added by the capacitance bench |

The unit and capacitance benches needed new rows only for ff and ss at 27 C and 0.9 V, because the sizing already holds the other four conditions. The sampled model takes the comparator's decision time of the locked corner at the crossing's temperature. `longloop` checks that the process, temperature, VDD and VIN that signoff hands it equal those of its own crossing, and it records a window that holds no single mode with its ripple and DC error instead of ending the run. It also prints the run lengths of the decisions (`runs_1`, `runs_2`, `runs_longer`) and the signed DC error.

`python3 -m dldo_sizer.crossings FOLDER...` reads the run folders of `signoff sim` and judges each figure against the rows of `signoff/comparator.toml` and `signoff/dldo.toml` and their locked limits. A row of a statistic over samples (`offset_sigma`) is left out, and a row with samples is judged on the run without mismatch and marked so. A run that ended in an error is listed with that error.

## Comparator

Run C: `taskset -c 7 signoff sim -j 1 --out build/signoff/cross_cmp signoff/crossings_comparator.toml decide offset --corner sf_cold_vinlow,ff_cold_vinhigh,fs_cold_vinhigh,ff_hot_low,ff_rchigh,ss_rclow --samples 0` at 0988dff, on the extracted `cmp`, 5 min 45 s of wall time. Every run is without mismatch, and the offset bench trims at 27 C and 1.8 V on the crossing's process and then moves to the crossing.

| corner | t_decide | iq | kickback | raw offset | code | residual | trim step at 27 C | range at 27 C | range at the corner | range ratio | range margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_vinlow | 1.793 ns | 1.974 uA | 1.139 mV | -1.111 mV | -1 | 0.330 mV | 1.196 mV | 37.06 mV | 33.69 mV | 0.909 | 12.69 mV |
| ff_cold_vinhigh | 1.387 ns | 1.998 uA | 1.114 mV | -1.184 mV | -1 | 0.110 mV | 1.131 mV | 35.06 mV | 31.62 mV | 0.902 | 10.62 mV |
| fs_cold_vinhigh | 1.965 ns | 2.007 uA | 0.992 mV | -1.208 mV | -1 | 0.232 mV | 0.922 mV | 28.59 mV | 25.07 mV | 0.877 | 4.07 mV |
| ff_hot_low | 1.568 ns | 1.933 uA | 1.211 mV | -1.502 mV | -1 | 0.110 mV | 1.131 mV | 35.06 mV | 34.91 mV | 0.996 | 13.91 mV |
| ff_rchigh | 1.389 ns | 2.042 uA | 1.188 mV | -1.282 mV | -1 | 0.159 mV | 1.131 mV | 35.06 mV | 35.06 mV | 1.000 | 14.06 mV |
| ss_rclow | 2.231 ns | 2.021 uA | 1.084 mV | -1.233 mV | -1 | 0.012 mV | 0.972 mV | 30.13 mV | 30.13 mV | 1.000 | 9.13 mV |

| row | limit | worst at the crossings | state |
|---|---|---|---|
| `decision_time` | at most 10 ns | 2.231 ns at ss_rclow | met |
| `current` | at most 3 uA | 2.042 uA at ff_rchigh | met |
| `kickback` (stretch) | at most 1 mV | 1.211 mV at ff_hot_low | past its bar at 5 of 6, as at tt and fast_hot |
| `trim_range` | at least 0 | 4.07 mV at fs_cold_vinhigh | met |
| `offset_residual`, `offset_residual_drift` | at most 2 mV | 0.330 mV at sf_cold_vinlow, without mismatch | met on the nominal device |

The fs crossing leaves the least trim range. Its slow nfet input pair gives the smallest step at 27 C (0.92 mV), and at -40 C the frozen code keeps 0.877 of its range. The cold crossings run at 1.8 V, so their range ratio (0.88 to 0.91) lies well above that of slow_cold at 1.6 V (0.77 to 0.80 in the sign-off run). The residual of a mismatch sample grows with its correction and with one minus the ratio, so at the crossings it stays below that of slow_cold.

Run O: `taskset -c 1 signoff sim -j 1 --out build/signoff/cross_offset20 signoff/crossings_comparator.toml offset --corner fs_cold_vinhigh,sf_cold_vinlow --samples 20` at 23a59ce, 9 min 36 s, ran the 20 mismatch samples of the offset rows at the two crossings with the lowest range ratio.

| corner | residual, worst sample | samples over 2 mV | raw sigma | trim step at 27 C | range ratio |
|---|---|---|---|---|---|
| sf_cold_vinlow | 1.306 mV (sample 11) | 0 of 20 | 5.14 mV | 1.136 to 1.199 mV | 0.904 to 0.913 |
| fs_cold_vinhigh | 1.233 mV (sample 12) | 0 of 20 | 4.86 mV | 0.881 to 0.932 mV | 0.871 to 0.883 |

Both offset rows (`offset_residual` and `offset_residual_drift`, at most 2 mV) hold at these crossings with 0.69 mV of margin. The other four crossings were run without mismatch only.

## Register

Run R: `REGISTER_BENCH_JOBS=1 taskset -c 7 signoff sim -j 1 --out build/signoff/cross_register signoff/crossings_dldo.toml register --corner sf_cold_vinlow,ff_cold_vinhigh,fs_cold_vinhigh,ff_hot_low,ff_rchigh,ss_rclow` at e024d18, on the extracted `ctrl_top`, `ctrl_group` and `parray` with the block's routes, 22 min 14 s of wall time. The table was written by `registerbench.summary` on that folder.

| corner | worst position | top | active groups | CLK and UP pins | idle fine groups | their pins | idle coarse groups | register | inside | boundary | step |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_vinlow | boundary | 4.741 uA | 15.323 uA | 1.366 uA | 0.358 uA | 0.392 uA | 0.004 uA | 22.18 uA | 17.56 | 22.18 | 19.60 |
| ff_cold_vinhigh | boundary | 4.803 uA | 14.677 uA | 1.367 uA | 0.371 uA | 0.369 uA | 0.004 uA | 21.59 uA | 17.89 | 21.59 | 19.31 |
| fs_cold_vinhigh | boundary | 4.756 uA | 14.587 uA | 1.360 uA | 0.373 uA | 0.402 uA | 0.003 uA | 21.48 uA | 17.79 | 21.48 | 19.38 |
| ff_hot_low | boundary | 4.399 uA | 13.571 uA | 1.189 uA | 0.385 uA | 0.352 uA | 0.063 uA | 19.96 uA | 16.69 | 19.96 | 18.11 |
| ff_rchigh | boundary | 4.876 uA | 15.189 uA | 1.331 uA | 0.374 uA | 0.374 uA | 0.004 uA | 22.15 uA | 18.19 | 22.15 | 19.89 |
| ss_rclow | boundary | 6.193 uA | 14.382 uA | 1.366 uA | 0.351 uA | 0.440 uA | 0.003 uA | 22.74 uA | 19.15 | 22.74 | 20.57 |

The `iq_register` row (at most 14 uA) is missed at every crossing, by 6.0 to 8.7 uA, as it is at the three corners (18.7 to 26.8 uA, pending as `dldo:spec:iq_register`). The crossings lie between slow_cold and fast_hot, because the current is the charge of the clocked group at VDD and 10 MHz and every crossing but ff_hot_low runs at 1.8 V. ss_rclow draws the most. Its top block draws 6.19 uA against 4.4 to 4.9 uA elsewhere, and that share was not traced further. The gate timing of the inside runs went to `design/crossings/register_timing.toml` for the loop.

| corner | CLK to gate line rise | CLK to gate line fall | 10 to 90 % rise | 10 to 90 % fall |
|---|---|---|---|---|
| sf_cold_vinlow | 4.143 ns | 3.762 ns | 1.032 ns | 0.285 ns |
| ff_cold_vinhigh | 3.096 ns | 2.857 ns | 0.772 ns | 0.271 ns |
| fs_cold_vinhigh | 3.549 ns | 3.359 ns | 0.694 ns | 0.357 ns |
| ff_hot_low | 3.908 ns | 3.652 ns | 0.847 ns | 0.410 ns |
| ff_rchigh | 3.006 ns | 2.816 ns | 0.733 ns | 0.332 ns |
| ss_rclow | 3.929 ns | 3.645 ns | 0.932 ns | 0.435 ns |

## Loop

The bench first ran as it is. Run L0, `taskset -c 7 signoff sim -j 1 --out build/signoff/cross_loop_plain signoff/crossings_dldo.toml loop --corner sf_cold_vinlow --at iload=2m` at e024d18, ended at once in every run with `error: loopbench: design/register_timing.toml has no corner sf_cold_vinlow`, and the sampled model's table would have refused the name next. The loop itself did not fail there, so the crossings ran through `loop_long` on the same extracted `dldo_core`.

Run L: `taskset -c 7 signoff sim -j 1 --out build/signoff/cross_loop signoff/crossings_dldo.toml loop_long --corner sf_cold_vinlow,ff_cold_vinhigh,fs_cold_vinhigh,ff_hot_low,ff_rchigh,ss_rclow --at iload=2m,0.1m` at 160b6c4, 29 min 37 s of wall time for the 12 runs. Each figure is the worst of the run's points (eight at 0.1 mA, with and without `max_load_cap_pf`, and two at 2 mA), and the DC error is the signed value of the largest magnitude.

| corner, load | mode | mode agrees | ripple | settled ripple | DC error | IQ | runs of 1 / 2 / more | trim code |
|---|---|---|---|---|---|---|---|---|
| sf_cold_vinlow, 0.1 mA | 1 | 1 | 10.60 mV | 3.44 mV | +2.88 mV | 3.17 uA | 240 / 0 / 0 | -3 |
| sf_cold_vinlow, 2 mA | mixed | 0 | 2.17 mV | 0.35 mV | +0.89 mV | 3.20 uA | 44 / 8 / 0 | -3 |
| ff_cold_vinhigh, 0.1 mA | 1 | 1 | 23.01 mV | 14.77 mV | +6.71 mV | 3.19 uA | 240 / 0 / 0 | -3 |
| ff_cold_vinhigh, 2 mA | 1 | 1 | 3.38 mV | 0.75 mV | +0.91 mV | 3.20 uA | 60 / 0 / 0 | -3 |
| fs_cold_vinhigh, 0.1 mA | 1 | 1 | 21.76 mV | 14.54 mV | +6.41 mV | 3.21 uA | 240 / 0 / 0 | -3 |
| fs_cold_vinhigh, 2 mA | 1 | 1 | 3.05 mV | 0.75 mV | -0.09 mV | 3.22 uA | 60 / 0 / 0 | -3 |
| ff_hot_low, 0.1 mA | 1 | 1 | 14.22 mV | 6.61 mV | +2.71 mV | 3.08 uA | 240 / 0 / 0 | -3 |
| ff_hot_low, 2 mA | 1 | 1 | 2.23 mV | 0.32 mV | +0.11 mV | 3.09 uA | 60 / 0 / 0 | -3 |
| ff_rchigh, 0.1 mA | 1 | 1 | 17.38 mV | 10.90 mV | +5.70 mV | 3.28 uA | 240 / 0 / 0 | -3 |
| ff_rchigh, 2 mA | 1 | 1 | 2.90 mV | 0.50 mV | +0.61 mV | 3.30 uA | 60 / 0 / 0 | -3 |
| ss_rclow, 0.1 mA | 1 | 1 | 13.99 mV | 6.62 mV | +3.71 mV | 3.24 uA | 240 / 0 / 0 | -3 |
| ss_rclow, 2 mA | 1 | 1 | 2.28 mV | 0.34 mV | +0.36 mV | 3.24 uA | 60 / 0 / 0 | -3 |

`python3 -m dldo_sizer.crossings --worst build/signoff/cross_cmp build/signoff/cross_register build/signoff/cross_loop` gives the state of each row over runs C, R and L.

| row | limit | worst at the crossings | state |
|---|---|---|---|
| `iq` | at most 6 uA | 3.30 uA at ff_rchigh, 2 mA | met |
| `load_range` | regulates | 1 in every run | met |
| `mode` | exactly 1 | mixed run lengths at sf_cold_vinlow, 2 mA | missed |
| `mode_prediction` | 1 | 0 at sf_cold_vinlow, 2 mA | missed |
| `ripple` | at most 40 mV | 23.01 mV at ff_cold_vinhigh, 0.1 mA | met |
| `dc_error` | at most 15 mV | 6.71 mV at ff_cold_vinhigh, 0.1 mA | met |
| `iq_register` | at most 14 uA | 22.74 uA at ss_rclow | missed, as at the three corners |

The strongest units (ff and fs at -40 C with VIN high) give the largest ripple and DC error at 0.1 mA, 23.0 mV and 6.7 mV, with 17 mV and 8.3 mV of margin. The settled ripple lies within 2 % of the sampled model at 51 of the 60 points. Apart from the mixed point, the largest differences are at 0.1 mA: 23 % at fs_cold_vinhigh (16.96 mV predicted, 13.13 mV measured at the first point, with and without the added capacitance), 18 % at ff_rchigh, 12 % at ss_rclow and 8 to 9 % at sf_cold_vinlow. The bound of 15 % against the sampled model that `doc/loop.md` finds at the three corners therefore does not hold at two crossings. A likely cause is that the code is small at these light loads and the step changes with it, so that a cycle one code away from the model's has another ripple. It was not traced. Three runs at 2 mA (sf_cold_vinlow, fs_cold_vinhigh, ss_rclow) ran their segment a second time from the code of the first reversal, as the bench does when the model's code misses.

### Mixed run lengths at sf_cold_vinlow and 2 mA

At the row's load the decisions mixed runs of 1 and 2 (2 2 1 1 1 1 1 1 2 1 1 2 2 2 1 1 1 1 2 1 1 2), and the point one unit below ran mode 1 with 0.17 mV of settled ripple. The settled levels of codes 564, 565 and 566 were 800.695, 800.868 and 801.040 mV. The comparator always decided up at 800.695 mV and down at 801.040 mV, and at 800.868 mV it decided either way according to the decisions before, so its threshold at -40 C and 1.8 V, with the code frozen at 27 C, lies within microvolts of the level of code 565. This is the case of slow_cold at 2 mA in `doc/loop.md`, at another process. The sampled model has no comparator memory and predicts mode 1, so the `mode_prediction` row misses there as well. The step of 0.17 mV is smaller than the comparator's input-referred noise (210 to 370 uV, `doc/noise.md`), so on silicon the decisions at this load dither whatever the memory does. The case is listed and not mended.
