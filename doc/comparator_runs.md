# Comparator runs

The comparator `cmp` is judged by two ngspice benches. Each deck writes raw data into its run folder, and `python3 -m dldo_sizer.cmpbench` turns that data into the figures that `signoff` judges. Every figure below was made on the schematic of `cells/cmp.spice` as committed in 7a958c3, with ngspice 45 and one thread per run.

## Benches

`benches/offset.sp` finds the threshold (VFB at which UP flips, VREF at 0.8 V) by a binary search of 13 single decisions over plus and minus 100 mV, so the threshold is known to 0.024 mV. The trim follows a production test, on the corner's own process and mismatch sample but at 27 C and 1.8 V. The threshold is measured at code 0 and at the full-scale code of the needed sign, the code is computed from the two, and it and its two neighbours are applied with alterparam. The best of the three is frozen. The deck then measures code 0 again (the mismatch check), moves to the corner's temperature and supply, and measures code 0 (`raw_mv`) and the frozen code (`residual_mv`).

`benches/decide.sp` first finds the threshold at code 0, then runs five 100 ns periods with VREF stepped 1 mV above and below that threshold every period, so every decision starts from the opposite latch state. The first run has a stiff VFB and gives `t_decide_ns` and `iq_ua`. The second run feeds VFB through 1 Gohm onto 10 pF and gives `kickback_mv`.

The post script fails the run on a missing or garbled file, a search that did not converge or ended at the edge of its range, an undecided decision, a code that differs from the one it recomputes, a threshold at code 0 that moved across alterparam, and a frozen code at the end of the range with more than half a step left.

| figure | bench | meaning |
|---|---|---|
| `raw_mv` | offset | threshold minus VREF at code 0, at the corner, signed |
| `residual_mv` | offset | magnitude of the threshold with the frozen code, at the corner |
| `code`, `residual_nominal_mv` | offset | frozen code and its residual at 27 C and 1.8 V |
| `trim_step_mv` | offset | mean step per code at 27 C and 1.8 V, from the full-scale code |
| `alterparam_drift_mv` | offset | code 0 threshold after five alterparam steps minus before |
| `t_decide_ns` | decide | CLK 50 % to UP 50 %, worst of the UP rising and UP falling decisions |
| `iq_ua` | decide | mean VDD current over four periods at 10 MHz, decisions alternating |
| `kickback_mv` | decide | largest VFB deviation within a period from its value before the edge |

## Commands

| run | command |
|---|---|
| A | `signoff sim -j 3 --out build/signoff/cmp_offset_tt signoff/comparator.toml offset --schematic --corner tt --samples 20` |
| B | `signoff sim -j 3 --out build/signoff/cmp_offset_slow_cold signoff/comparator.toml offset --schematic --corner slow_cold --samples 20` |
| C | `signoff sim -j 3 --out build/signoff/cmp_offset_fast_hot signoff/comparator.toml offset --schematic --corner fast_hot --samples 20` |
| D | `signoff sim -j 3 --out build/signoff/cmp_decide signoff/comparator.toml decide --schematic` |
| E | `/usr/bin/time -f "%e s %M kB" ngspice -b run.sp` in the tt folder of runs A and D, with `SPICE_USERINIT_DIR=build/signoff/cmp_decide/spice` |
| F | as E, on a copy of `run.sp` whose control block only echoes a line |
| G | `signoff run signoff/comparator.toml` (extracted layout, 20 samples at tt and at each extreme corner) |

## Offset and trim

The untrimmed offset at tt over 20 samples has a mean of -0.81 mV and a sigma of 6.51 mV (run A), against the stretch limit of 10 mV.

| corner | raw mean | raw sigma | residual, worst sample | samples over 2 mV | frozen codes | run |
|---|---|---|---|---|---|---|
| tt | -0.81 mV | 6.51 mV | 0.99 mV (sample 14) | 0 of 20 | -5 to 6 | A |
| slow_cold | -0.76 mV | 6.39 mV | 3.65 mV (sample 16) | 7 of 20 | -5 to 6 | B |
| fast_hot | -0.87 mV | 6.64 mV | 3.06 mV (sample 16) | 2 of 20 | -5 to 6 | C |

The residual at 27 C and 1.8 V is at most 1.06 mV on every process corner. The trim step at 27 C and 1.8 V is 1.88 to 2.02 mV at tt, 1.76 to 1.89 mV at ss and 2.00 to 2.15 mV at ff.

The mismatch offset itself hardly moves with temperature and supply (the code 0 threshold at the corner lies within 0.4 mV of the one at 27 C in every sample). The trim step does move. At slow_cold the frozen code corrects only 0.69 to 0.76 of what it corrected at 27 C and 1.8 V, and at fast_hot it corrects 1.15 to 1.21 of it. The residual at the corner therefore grows with the size of the correction, by about a quarter of the trimmed offset at slow_cold and a sixth at fast_hot. Sample 16, with 13 mV of offset and code 6, is left with 3.65 mV at slow_cold.

Note that signoff judges the residual row (20 samples) at tt only, because a row with samples runs at the typical corner. Runs B and C were made with `signoff sim` for that reason. The project row `offset_residual_drift` now judges both corners in every sign-off run.

The threshold at code 0 was identical before and after five alterparam and reset steps in all 60 samples (`alterparam_drift_mv` = 0), so a signoff run keeps its mismatch across alterparam, as stated.

## Decision time, current and kickback

All three are made at code 0 with 1 mV overdrive from the measured threshold (run D).

| corner | t_decide | UP rising | UP falling | iq | kickback | threshold at code 0 |
|---|---|---|---|---|---|---|
| tt | 0.432 ns | 0.432 ns | 0.370 ns | 0.589 uA | 0.955 mV | 0.04 mV |
| slow_cold | 0.625 ns | 0.625 ns | 0.521 ns | 0.499 uA | 0.785 mV | 0.01 mV |
| fast_hot | 0.336 ns | 0.336 ns | 0.294 ns | 0.735 uA | 1.124 mV | 0.04 mV |

The kickback is the same for both decisions to within 0.3 uV. It misses the stretch limit of 1 mV at fast_hot by 0.12 mV and has 0.05 mV of margin at tt.

The decision time at tt agrees with a hand estimate of 0.35 ns (integration 131 ps, regeneration 71 ps with tau = 15.6 ps, edge and buffers 150 ps). The numbers and their sources are in `tests/test_cmpbench.py`, and the device figures come from `tests/cases/cmp_latch_probe.sp`.

## Simulation cost

Measured on the tt runs with one ngspice thread (runs E and F). The offset deck reads the circuit nine times, once at the start and once at each of its eight reset steps.

| bench | read time | simulated | whole run | per simulated us | peak memory | post script |
|---|---|---|---|---|---|---|
| offset | 0.4 s | 0.52 us in 104 transients | 29.2 s | 49 s, re-reads excluded | 94 MB | 0.2 s |
| decide | 0.4 s | 1.08 us in 15 transients | 31.7 s | 29 s | 109 MB | 0.7 s |

A `signoff run` of the comparator runs the offset deck on the 20 samples at tt and the decide deck once per corner. That is about 11 CPU minutes, or about 6 minutes on 2 cores, which uses the whole CI budget for this step.

## Sign-off run on the extracted cell

The figures above were made on the schematic at 7a958c3. Two changes followed. In both benches a decision still resolving after 5 ns now gets the rest of the CLK high phase, and in the cell the trim capacitors were doubled because the extracted wiring on the integration nodes had halved the trim step (0.95 mV at slow_cold, so the range no longer covered the samples). The figures below come from one run, `signoff run signoff/comparator.toml` at 9ccfe7e, on the netlist that signoff extracts from the layout (run G).

| corner | t_decide | iq | kickback | residual, worst of 20 | samples over 2 mV |
|---|---|---|---|---|---|
| tt | 1.44 ns | 1.54 uA | 1.14 mV | 0.82 mV | 0 |
| slow_cold | 2.27 ns | 1.35 uA | 0.95 mV | 5.11 mV (sample 10) | 2 |
| fast_hot | 1.07 ns | 1.77 uA | 1.32 mV | 3.43 mV (sample 10) | 1 |

The untrimmed offset sigma at tt is 7.15 mV. The trim step at 27 C and 1.8 V is 1.47 mV on ss, 1.60 mV on tt and 1.73 mV on ff (sample 10). Sample 10 has -22.4 mV of raw offset and needs code -15 at ss, so the frozen code leaves about a quarter of its correction undone at -40 C and 1.6 V.

The extracted wiring (about 180 fF) roughly triples the decision time and the current against the schematic, and both still meet their rows. The kickback misses its stretch limit at tt and fast_hot.
