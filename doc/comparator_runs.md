# Comparator runs

The comparator `cmp` is a StrongARM latch with an SR latch on its outputs and a sign-magnitude offset trim. Its schematic and its two ngspice benches are generated from `design/dldo.toml`, so the number of trim bits and the width of the trim capacitors follow the sizing. Each deck writes raw data into its run folder, and `python3 -m dldo_sizer.cmpbench` turns that data into the figures that `signoff` judges. Every run below used ngspice 45 with one thread per run.

## Cell

`layout/cmp_schematic.py` writes `build/cells/cmp.spice` from `trim_bits` (b) and `trim_unit_w_um` of `design/dldo.toml`. `cells/cmp.spice` is the committed copy, and the `rebuilt` check of the sign-off compares it with the built one. Only the trim depends on the design file. The input quad, the latch, the reset devices, the output buffers and the SR latch are fixed in the generator.

| port | function |
|---|---|
| CLK | clock, the comparator decides on the rising edge and resets while CLK is low |
| VREF, VFB | inputs, UP is high when VREF > VFB |
| UP, UPB | outputs, held by the SR latch while CLK is low |
| TRIM0 to TRIM{b-1} | trim magnitude, LSB first |
| TRIM{b} | trim sign |
| VDD, VSS | supply |

With the provisional design (b = 5) the ports are CLK VREF VFB UP UPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS, and the code runs from -31 to 31. Magnitude bit k switches an nfet_01v8 MOS capacitor of 2^k times `trim_unit_w_um` by 0.15 um. The capacitor sits on p while the sign is low and on q while it is high, and it is inverted while its line is low, which slows that side. A positive code therefore lowers the threshold and a negative code raises it.

`layout/cmp.py` draws the schematic that it is given (`make layout` passes the built one). A trim capacitor wider than the input devices (4 um) is drawn as 2, 4 or more equal parallel fingers, which LVS merges. In the provisional design bits 3 and 4 are drawn as two and four fingers of 3.36 um. The capacitors sit in the first row of the input quad, the p side on the left and the q side on the right, mirrored about the quad.

## Benches

The decks are templates in `benches/`. `python3 -m dldo_sizer.cmpbench decks`, which `make layout` runs, fills in the port list, the trim code lines, the full code and the search range from `design/dldo.toml` and writes `build/benches/offset.sp` and `build/benches/decide.sp`, which the sign-off runs. The post script reads `trim_bits` and `trim_range_mv` from the same file and fails a run whose deck was written for another bit count.

`offset.sp` finds the threshold (VFB at which UP flips, VREF at 0.8 V) by a search of single decisions with a resolution of 0.1 V / 4096 (0.024 mV). The search range is plus and minus 100 mV, doubled until it holds 1.5 times the full code times `trim_step_mv` plus `trim_range_mv`, so that the threshold at full scale stays inside at every corner. With 31 codes and `trim_step_mv` = 2 mV the range must hold about 120 mV, so it spans plus and minus 200 mV.

Each decision is one transient from the operating point with CLK low, and CLK rises at once. The transient stops as soon as UP and UPB are half a supply apart while the StrongARM's set line on that side (`seta` or `setb`) is high. The set line is part of the condition because the SR latch starts from its metastable point and could drift before the StrongARM decides. A decision that has not ended after 50 ns of CLK high counts as undecided. The time step is held at 10 ps, because a 20 ps step already moves the threshold by one unit.

Only three steps rebuild the circuit with alterparam and reset: the start at 27 C and 1.8 V, the second measurement of code 0 and the move to the corner. The other steps set the trim lines with alter, so the second measurement of code 0 still shows whether the mismatch survives a rebuild. The deck keeps only the vectors that it reads (`.save`).

A search halves a bracket placed where the earlier searches put the threshold, and it accepts an end of the bracket only after a decision there has confirmed it. An end that fails moves out, twice as far each time. For a comparator whose decision is monotonic in VFB the result is the same pair of adjacent units that a binary search over the whole range finds, and a poor guess only costs decisions.

| search | centre of the bracket | width in units |
|---|---|---|
| code 0 | 0 | 1024 |
| full scale | code 0 threshold moved by 1.5 times `trim_range_mv` against the sign of the code | 1.5 times `trim_range_mv` |
| code c | on the line through the code 0 and full-scale thresholds | 256 |
| codes c-1 and c+1 | code c threshold moved by one mean step | 32 |
| code 0 again | code 0 threshold | 1 |
| corner, code 0 | code 0 threshold | 128 |
| corner, frozen code | corner code 0 threshold minus the correction of the frozen code at 27 C | 256 |
| corner, full scale | corner code 0 threshold minus the range at 27 C, scaled by the ratio of the two corrections when the frozen code corrects 32 units or more | 256 |

The full-scale bracket therefore holds a range at 27 C of 0.75 to 2.25 times `trim_range_mv`. The brackets are sized from the spread of the guesses over the 63 runs of a sign-off run (run L). A corner at 27 C and 1.8 V (tt) repeats the nominal searches, so its three corner searches start from a bracket of one unit and take two decisions each.

The trim follows a production test, on the corner's own process and mismatch sample but at 27 C and 1.8 V. The threshold is measured at code 0 and at the full-scale code of the needed sign, and the code c is computed from the two. Codes c, c-1 and c+1 are then applied in that order, and the one with the smallest residual is frozen (a tie goes to the lower code). The search of a neighbour stops as soon as its confirmed interval shows that it cannot beat the best code so far, because only the frozen code's threshold is used. Its line in `offset.dat` then holds that interval, which may reach the edge of the range. The deck then measures code 0 again (the mismatch check), moves to the corner's temperature and supply, and measures code 0 (`raw_mv`), the frozen code (`residual_mv`) and the full-scale code that the trim used (`range_mv`).

`decide.sp` first finds the threshold at code 0. Its decisions end once UP and UPB have passed three quarters and a quarter of the supply with the set line high, and its search halves a bracket of plus and minus 512 units (12.5 mV) that widens like the others when the threshold lies outside. It then runs five 100 ns periods with VREF stepped 1 mV above and below that threshold every period, so every decision starts from the opposite latch state. The first run has a stiff VFB and gives `t_decide_ns` and `iq_ua`. The second run feeds VFB through 1 Gohm onto 10 pF and gives `kickback_mv`.

The post script fails the run on a missing or garbled file, a deck written for another bit count, a search that did not converge or ended at the edge of its range, a neighbour left unfinished whose interval could still beat the frozen code, an undecided decision, a code that differs from the one it recomputes, a threshold at code 0 that moved across alterparam, and a frozen code at the end of the range with more than half a step left.

| figure | bench | meaning |
|---|---|---|
| `raw_mv` | offset | threshold minus VREF at code 0, at the corner, signed |
| `residual_mv` | offset | magnitude of the threshold with the frozen code, at the corner |
| `code`, `residual_nominal_mv` | offset | frozen code and its residual at 27 C and 1.8 V |
| `trim_step_mv` | offset | mean step per code at 27 C and 1.8 V, from the full-scale code |
| `alterparam_drift_mv` | offset | code 0 threshold after four trim codes and a rebuild with alterparam and reset, minus before |
| `range_nominal_mv` | offset | threshold at code 0 minus threshold at the full-scale code, at 27 C and 1.8 V, counted in the direction of the trim |
| `range_mv` | offset | the same at the corner's temperature and supply |
| `range_ratio` | offset | `range_mv` / `range_nominal_mv` |
| `range_margin_mv` | offset | `range_mv` minus `trim_range_mv` of `design/dldo.toml` |
| `t_decide_ns` | decide | CLK 50 % to UP 50 %, worst of the UP rising and UP falling decisions |
| `iq_ua` | decide | mean VDD current over four periods at 10 MHz, decisions alternating |
| `kickback_mv` | decide | largest VFB deviation within a period from its value before the edge |

A range counted in the direction of the trim is negative when the full-scale code moves the threshold the wrong way at the corner, so that case fails the range row instead of passing on its magnitude.

## Rows of the project

The locked rows come from `signoff/comparator.limits.toml`. `signoff/comparator.toml` adds the project's own rows. A row with samples runs at tt unless it names its corners, and a row without samples runs once at every corner with no mismatch. Rows that share a bench and its conditions share their runs, so the stretch rows below cost no simulation.

| row | figure | runs | use |
|---|---|---|---|
| `offset_residual_drift` | `offset.residual_mv` | 20 samples at slow_cold and fast_hot | the frozen code at the extreme corners |
| `trim_range` | `offset.range_margin_mv`, at least 0 | one run at every corner | the drawn range at the corner must reach `trim_range_mv` |
| `offset_residual_nominal` | `offset.residual_mv`, stretch | one run at every corner | recorded for the sizing |
| `trim_step` | `offset.trim_step_mv`, stretch | 20 samples at every corner | recorded for the sizing |
| `trim_range_ratio` | `offset.range_ratio`, stretch | 20 samples at every corner | recorded for the sizing |

## Figures for the sizing

`python3 -m dldo_sizer.cmpdata build/signoff/comparator/report.json [--out FILE] [--commit COMMIT]` writes `design/comparator_measured.toml`, which `dldo-sizer size` reads. It takes the verdict and each row's worst value from the report and every value with its corner and sample from `spec/values.csv`, which the same run writes beside the report, and it fails when the two disagree. The commit of the run is HEAD unless `--commit` names another, and every input of the run that git tracks must equal that commit's copy. The trim bits and the LSB width are read from `cells/cmp.spice` at that commit, which is the cell that the run signed off. A missing corner or figure, a garbled file or a value that is not finite ends the command with exit code 2 and one line on standard error.

| key | meaning |
|---|---|
| `offset_sigma_mv` | sigma of `raw_mv` over the 20 samples at tt |
| `iq_ua` | `iq_ua` of the worst corner |
| `trim_bits`, `trim_unit_w_um` | trim of the signed-off cell |
| `residual_mv` | per corner, worst `residual_mv` over every sample and run of that corner |
| `kickback_mv`, `t_decide_ns`, `iq_ua` | per corner, from the decide bench |
| `trim_step_mv` | per corner, largest step per code at 27 C and 1.8 V over the samples |
| `range_ratio_min`, `range_ratio_max` | per corner, over the samples |
| `range_margin_mv` | per corner, from the `trim_range` row |

## Sign-off run with the faster searches

The figures in this section come from run N, `taskset -c 0,1 signoff run -j 2 signoff/comparator.toml` at 5b47de8, on the netlist that signoff extracts from the layout, with the design of that commit (`trim_bits` = 5, `trim_unit_w_um` = 0.84 um, `trim_range_mv` = 21 mV). The run took 671 s of wall time and 1323 s of CPU time on two cores for 63 offset runs and 3 decide runs. `design/comparator_measured.toml` was written from its report.

DRC, LVS, extraction and the rebuilt comparison pass. The run ended SIGNOFF OPEN. The only failing item is the `offset_residual_drift` row at fast_hot (2.04 mV at sample 19, 1 of 40 samples over 2 mV), which is pending. The `trim_range` row passes at every corner, with 2.63 mV of margin at slow_cold, because `trim_range_mv` is now 21 mV.

| corner | residual, worst run | samples over 2 mV | t_decide | iq | kickback | trim step at 27 C, 1.8 V | range at 27 C, 1.8 V | range at the corner | range ratio | range margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.60 mV (sample 13) | 0 of 20 | 1.75 ns | 2.03 uA | 1.13 mV | 1.00 to 1.06 mV | 32.5 mV | 32.5 mV | 1.000 | 11.52 mV |
| slow_cold | 1.92 mV (sample 2) | 0 of 20 | 2.73 ns | 1.79 uA | 0.95 mV | 0.93 to 0.98 mV | 30.1 mV | 23.6 mV | 0.771 to 0.800 | 2.63 mV |
| fast_hot | 2.04 mV (sample 19) | 1 of 20 | 1.32 ns | 2.31 uA | 1.32 mV | 1.08 to 1.14 mV | 35.1 mV | 39.7 mV | 1.129 to 1.143 | 18.72 mV |

The columns mean the same as for run H below. The untrimmed offset at tt has a mean of -1.19 mV and a sigma of 5.200 mV. The frozen codes run from -11 to 8, and the threshold at code 0 was the same before and after the rebuild in all 63 offset runs. Apart from the range margin, which follows `trim_range_mv`, every figure of `design/comparator_measured.toml` equals that of run H to four digits, except the offset sigma (5.200 mV against 5.201 mV). Run O ran the old deck on the 20 samples at tt of the same cell. It gives the sigma of run H, and it differs from run N only in sample 15, whose code 0 threshold lies one search unit (0.024 mV) lower in run N, so that sample's trim step differs in the fourth digit. A decision that close to the threshold follows small differences in the start of the transient, so the new deck reproduces the old one to within one search unit.

## Simulation cost

The offset deck used to search the threshold with 14 decisions over the whole range for each of its 9 searches, each decision a 5 ns transient at a 10 ps step, and it rebuilt the circuit with reset before every search. Run J profiled that deck on the slow_cold run without mismatch, which took 99 s in `signoff sim`.

| part of an offset run | count | time points | time |
|---|---|---|---|
| first read of the deck | 1 | | 0.55 s |
| reset with alterparam | 9 | | 0.12 s each |
| transient of 5 ns | 126 | 514 each | 0.64 s each |
| transient of 50 ns for a decision still open at 5 ns | 1 | 5014 | 5.5 s |
| operating point at the start of a transient | 127 | | 0.01 to 0.02 s each |

The transients took about 90 % of the run, and the circuit rebuilds under 2 %. A decision was over 1.6 to 2.6 ns after the start at 27 C on ss, so more than half of every 5 ns transient came after it, and 0.5 ns came before the clock edge. Close to the threshold a decision takes longer, but only 1 of 756 decisions in the six runs of run K was still open at 5 ns.

The deck now stops each transient when the decision is over, lets CLK rise at the start, halves brackets predicted from the earlier searches, leaves neighbour codes unfinished once they cannot win, rebuilds the circuit three times instead of nine and keeps only the vectors that it reads. A decision then takes 200 to 300 time points on average, and none ran to 50 ns in runs L to N. The decide deck's threshold search ends its decisions in the same way and uses 10 decisions instead of 13. Its two transients of 505 ns at a 20 ps step are unchanged and take most of its run.

| run | commit | offset decisions per run, tt / slow_cold / fast_hot | offset run, tt / slow_cold / fast_hot | decide run | CPU time | wall time |
|---|---|---|---|---|---|---|
| H, 3 cores | 6db8245 | 126 at every corner | about 86 s | not recorded | about 95 min | 1899 s |
| L, 2 cores | b1affe9 | 67 / 67 / 67 | 22.6 / 34.3 / 20.1 s | 72 to 91 s | 31.0 min | 936 s |
| M, 2 cores | fe5cfde | 40.5 / 59.3 / 59.0 | 18.9 / 29.6 / 21.0 s | 73 to 84 s | 28.2 min | 855 s |
| N, 2 cores | 5b47de8 | 40.5 / 59.3 / 59.0 | 12.9 / 24.4 / 17.7 s | 54 to 60 s | 22.1 min | 671 s |

The CPU time is the user and system time of the whole `signoff run`. The times of a run are means over the 21 runs of a corner, from the start of the deck to the end of its post script. The machine was shared with other work, so the times scatter by 10 to 20 %. The decide runs of N, whose long transients are the same as in L and M, were about a quarter faster than in M, which shows the size of that effect. At the corners the three corner searches cost more than the nominal ones, because a decision at -40 C and 1.6 V takes up to 4.7 ns.

Run K ran the old and the new deck on the same six runs (no mismatch and two samples at slow_cold and fast_hot, with the cell of 55a88cb), and every value that signoff recorded is the same. Every search that finished in the new deck ended on the same pair of units as in the old one.

| run | command |
|---|---|
| J | `signoff sim -j 1 --out build/signoff/prof signoff/comparator.toml offset --corner slow_cold --samples 0` at 55a88cb, then `ngspice -b run.sp` in its run folder with `rusage all` added, and decks of that folder's header with only a read, five resets, ten transients of 5 ns or one of 50 ns, all with `SPICE_USERINIT_DIR=build/signoff/prof/spice` |
| K | `signoff sim -j 2 --out build/signoff/val signoff/comparator.toml offset --corner slow_cold,fast_hot --samples 2` in a copy of the tree at 55a88cb, and the same with `-j 1` in a copy at c27a4b6 |
| L | `taskset -c 0,1 signoff run -j 2 signoff/comparator.toml` at b1affe9 |
| M | `taskset -c 0,1 signoff run -j 2 signoff/comparator.toml` at fe5cfde |
| N | `taskset -c 0,1 signoff run -j 2 signoff/comparator.toml` at 5b47de8 |
| O | `signoff sim -j 3 --out build/signoff/tt20 signoff/comparator.toml offset --corner tt --samples 20` in a copy of the tree at b37bbf8, which has the old decks and the cell of run N |

## Sign-off run of the 5-bit trim

The figures in this section come from run H, `signoff run -j 3 signoff/comparator.toml` at 6db8245 on the netlist that signoff extracts from the layout, with the provisional design (`trim_bits` = 5, `trim_unit_w_um` = 0.84 um, `trim_range_mv` = 29 mV). The run took 1899 s of wall time for 63 offset runs and 3 decide runs, three at a time. `design/comparator_measured.toml` was written from its report.

DRC, LVS, extraction and the rebuilt comparison pass. The cell covers 1684.5 um2 and carries 249 fF of extracted wiring. The run ended SIGNOFF FAIL. The `trim_range` row fails at slow_cold and is not in `signoff/pending`. The `offset_residual_drift` row fails at fast_hot and is pending.

| corner | residual, worst run | samples over 2 mV | t_decide | iq | kickback | trim step at 27 C, 1.8 V | range at 27 C, 1.8 V | range at the corner | range ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.60 mV (sample 13) | 0 of 20 | 1.75 ns | 2.03 uA | 1.13 mV | 1.00 to 1.06 mV | 32.5 mV | 32.5 mV | 1.000 |
| slow_cold | 1.92 mV (sample 2) | 0 of 20 | 2.73 ns | 1.79 uA | 0.95 mV | 0.93 to 0.98 mV | 30.1 mV | 23.6 mV | 0.771 to 0.800 |
| fast_hot | 2.04 mV (sample 19) | 1 of 20 | 1.32 ns | 2.31 uA | 1.32 mV | 1.08 to 1.14 mV | 35.1 mV | 39.7 mV | 1.129 to 1.143 |

The step and the ratio are given over the 20 samples of the corner. The ranges are those of the run without mismatch, which the `trim_range` row judges, and its ratios are 1.000, 0.784 and 1.133. Over the samples the range at the corner is 31.0 to 32.8 mV at tt, 22.2 to 24.2 mV at slow_cold and 38.1 to 39.8 mV at fast_hot.

The untrimmed offset at tt has a mean of -1.19 mV and a sigma of 5.20 mV. The frozen codes run from -11 to 8, and the residual at 27 C and 1.8 V is at most 0.84 mV on every process corner. The threshold at code 0 was identical before and after the alterparam steps in all 63 offset runs.

The range misses `trim_range_mv` at slow_cold by 5.4 mV, in every sample. The range at 27 C is only 29 to 35 mV, and the frozen code keeps 0.77 to 0.80 of it at -40 C and 1.6 V. The fifth bit adds little range, because the shift of the threshold grows ever more slowly with the switched capacitance. On the schematic at tt (run I) the step is 1.38 mV and the range 42.8 mV, while the same cell with four bits gives 2.45 mV and 36.7 mV, so doubling the switched capacitance added 17 % of range. The extracted wiring (about 9 fF on each of p and q) lowers the step further to 1.05 mV.

The residual at the extreme corners is lower than in run G. The samples drew smaller offsets (sigma 5.20 mV against 7.15 mV at tt, largest magnitude 12.4 mV against 22.4 mV), and the frozen code keeps 0.77 to 0.80 of its correction at slow_cold against about three quarters before. One sample at fast_hot still ends 0.04 mV over the limit. The decision time and the current rose by about a fifth and a third against run G and still meet their rows, and the kickback still misses its stretch limit at tt and fast_hot.

| run | command |
|---|---|
| H | `signoff run -j 3 signoff/comparator.toml` at 6db8245 |
| I | `signoff sim -j 1 --out build/signoff/sch signoff/comparator.toml offset --schematic --corner tt --samples 0` at 6db8245, and the same in a copy of the repository at 6db8245 with `trim_bits = 4` in `design/dldo.toml`, `cells/cmp.spice` regenerated and the decks rewritten |

## Earlier runs of the 4-bit trim

Until 6db8245 `cells/cmp.spice` was not generated and held four magnitude bits (TRIM0 to TRIM3, sign on TRIM4), and the decks searched plus and minus 100 mV with 13 decisions and ended with the frozen code at the corner. The runs below were made on that cell.

| run | command |
|---|---|
| A | `signoff sim -j 3 --out build/signoff/cmp_offset_tt signoff/comparator.toml offset --schematic --corner tt --samples 20` |
| B | `signoff sim -j 3 --out build/signoff/cmp_offset_slow_cold signoff/comparator.toml offset --schematic --corner slow_cold --samples 20` |
| C | `signoff sim -j 3 --out build/signoff/cmp_offset_fast_hot signoff/comparator.toml offset --schematic --corner fast_hot --samples 20` |
| D | `signoff sim -j 3 --out build/signoff/cmp_decide signoff/comparator.toml decide --schematic` |
| E | `/usr/bin/time -f "%e s %M kB" ngspice -b run.sp` in the tt folder of runs A and D, with `SPICE_USERINIT_DIR=build/signoff/cmp_decide/spice` |
| F | as E, on a copy of `run.sp` whose control block only echoes a line |
| G | `signoff run signoff/comparator.toml` at 9ccfe7e (extracted layout, 20 samples at tt and at each extreme corner) |

### Offset and trim on the schematic

Runs A to D were made on the schematic as committed in 7a958c3. The untrimmed offset at tt over 20 samples has a mean of -0.81 mV and a sigma of 6.51 mV (run A), against the stretch limit of 10 mV.

| corner | raw mean | raw sigma | residual, worst sample | samples over 2 mV | frozen codes | run |
|---|---|---|---|---|---|---|
| tt | -0.81 mV | 6.51 mV | 0.99 mV (sample 14) | 0 of 20 | -5 to 6 | A |
| slow_cold | -0.76 mV | 6.39 mV | 3.65 mV (sample 16) | 7 of 20 | -5 to 6 | B |
| fast_hot | -0.87 mV | 6.64 mV | 3.06 mV (sample 16) | 2 of 20 | -5 to 6 | C |

The residual at 27 C and 1.8 V is at most 1.06 mV on every process corner. The trim step at 27 C and 1.8 V is 1.88 to 2.02 mV at tt, 1.76 to 1.89 mV at ss and 2.00 to 2.15 mV at ff.

The mismatch offset itself hardly moves with temperature and supply (the code 0 threshold at the corner lies within 0.4 mV of the one at 27 C in every sample). The trim step does move. At slow_cold the frozen code corrects only 0.69 to 0.76 of what it corrected at 27 C and 1.8 V, and at fast_hot it corrects 1.15 to 1.21 of it. The residual at the corner therefore grows with the size of the correction, by about a quarter of the trimmed offset at slow_cold and a sixth at fast_hot. Sample 16, with 13 mV of offset and code 6, is left with 3.65 mV at slow_cold.

Note that signoff judges the residual row (20 samples) at tt only, because a row with samples runs at the typical corner. Runs B and C were made with `signoff sim` for that reason, and the project row `offset_residual_drift` was added to judge both corners in every sign-off run.

The threshold at code 0 was identical before and after five alterparam and reset steps in all 60 samples (`alterparam_drift_mv` = 0), so a signoff run keeps its mismatch across alterparam, as stated.

### Decision time, current and kickback on the schematic

All three are made at code 0 with 1 mV overdrive from the measured threshold (run D).

| corner | t_decide | UP rising | UP falling | iq | kickback | threshold at code 0 |
|---|---|---|---|---|---|---|
| tt | 0.432 ns | 0.432 ns | 0.370 ns | 0.589 uA | 0.955 mV | 0.04 mV |
| slow_cold | 0.625 ns | 0.625 ns | 0.521 ns | 0.499 uA | 0.785 mV | 0.01 mV |
| fast_hot | 0.336 ns | 0.336 ns | 0.294 ns | 0.735 uA | 1.124 mV | 0.04 mV |

The kickback is the same for both decisions to within 0.3 uV. It misses the stretch limit of 1 mV at fast_hot by 0.12 mV and has 0.05 mV of margin at tt.

The decision time at tt agrees with a hand estimate of 0.35 ns (integration 131 ps, regeneration 71 ps with tau = 15.6 ps, edge and buffers 150 ps). The numbers and their sources are in `tests/test_cmpbench.py`, and the device figures come from `tests/cases/cmp_latch_probe.sp`.

### Simulation cost

Measured on the tt runs with one ngspice thread (runs E and F). The offset deck of that time read the circuit nine times, once at the start and once at each of its eight reset steps.

| bench | read time | simulated | whole run | per simulated us | peak memory | post script |
|---|---|---|---|---|---|---|
| offset | 0.4 s | 0.52 us in 104 transients | 29.2 s | 49 s, re-reads excluded | 94 MB | 0.2 s |
| decide | 0.4 s | 1.08 us in 15 transients | 31.7 s | 29 s | 109 MB | 0.7 s |

On the extracted cell a run takes about three times as long as these figures. A whole `signoff run` of the comparator now runs the offset deck on 20 samples at each of the three corners and once more at each corner without mismatch, and the decide deck once per corner. Run H took about 95 CPU minutes, or 32 minutes on 3 cores.

### Sign-off run on the extracted 4-bit cell

Two changes followed runs A to F. In both benches a decision still resolving after 5 ns now gets the rest of the CLK high phase, and in the cell the trim capacitors were doubled because the extracted wiring on the integration nodes had halved the trim step (0.95 mV at slow_cold, so the range no longer covered the samples). The figures below come from run G at 9ccfe7e, on the netlist that signoff extracts from the layout.

| corner | t_decide | iq | kickback | residual, worst of 20 | samples over 2 mV |
|---|---|---|---|---|---|
| tt | 1.44 ns | 1.54 uA | 1.14 mV | 0.82 mV | 0 |
| slow_cold | 2.27 ns | 1.35 uA | 0.95 mV | 5.11 mV (sample 10) | 2 |
| fast_hot | 1.07 ns | 1.77 uA | 1.32 mV | 3.43 mV (sample 10) | 1 |

The untrimmed offset sigma at tt is 7.15 mV. The trim step at 27 C and 1.8 V is 1.47 mV on ss, 1.60 mV on tt and 1.73 mV on ff (sample 10). Sample 10 has -22.4 mV of raw offset and needs code -15 at ss, so the frozen code leaves about a quarter of its correction undone at -40 C and 1.6 V.

The extracted wiring (about 180 fF) roughly triples the decision time and the current against the schematic, and both still meet their rows. The kickback misses its stretch limit at tt and fast_hot.
