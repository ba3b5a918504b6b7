# Offset trim study

The comparator's trim code is found once at 27 C and 1.8 V and then frozen. The mismatch offset it corrects is mostly input-pair Vt mismatch and hardly moves with corner, but the input-referred step of the capacitor trim follows the pair's I/gm. The residual at slow_cold and fast_hot therefore grows with the size of the correction. This study tried three ways to remove that cause on the schematic. None met every limit, and `cells/cmp.spice` was not changed.

## Method

Every idea was first screened without mismatch. The screen deck instantiates the variant cell as `benches/offset.sp` does and finds the threshold with the same 13-step binary search (single 5 ns decisions, `tran 10p 5n 0 10p`). It loads the tt, ss or ff section of `sky130.lib.spice` and runs five conditions.

| condition | process | temperature | VDD |
|---|---|---|---|
| tt | tt | 27 C | 1.8 V |
| ss nominal | ss | 27 C | 1.8 V |
| slow_cold | ss | -40 C | 1.6 V |
| ff nominal | ff | 27 C | 1.8 V |
| fast_hot | ff | 100 C | 1.95 V |

The step at code c is (threshold at -c minus threshold at +c) / 2c, given for c = 1 and c = 15. The tracking ratio is the step at the extreme condition divided by the step on the same process at 27 C and 1.8 V, because that is what a frozen code sees. A ratio of 1 means the frozen code keeps its correction. The screen was run as `python3 screen.py CELL`, a scratch script kept outside the repository (four ngspice runs at a time, one thread each), so its figures cannot be rerun from the repository alone. Some ideas were first tried as hardwired references, with a fixed svt device on p and a fixed lvt device on q and no switch, where the code 0 threshold itself is the effect.

The 20-sample figures come from `signoff sim`, run from the root of a copy of the repository at a0cd863 with only `cells/cmp.spice` changed.

## Baseline

The capacitor trim as committed at 2167039 (before the capacitors were doubled in 9ccfe7e) screens as follows (`screen.py cells/cmp.spice`). The ratios agree with the 20-sample record in `doc/comparator_runs.md` (0.69 to 0.76 and 1.15 to 1.21).

| cell | step tt | step ss nom. | step slow_cold | step ff nom. | step fast_hot | ratio slow_cold | ratio fast_hot |
|---|---|---|---|---|---|---|---|
| capacitor trim, code 1 | 2.34 mV | 2.15 mV | 1.53 mV | 2.55 mV | 2.95 mV | 0.71 | 1.16 |
| capacitor trim, code 15 | 1.96 mV | 1.83 mV | 1.41 mV | 2.09 mV | 2.38 mV | 0.77 | 1.14 |

## Attempt A, Vt-flavour slices

The capacitors were replaced by slices connected like input devices. A positive code enables an svt slice on p and an lvt slice of the same W/L on q, a negative code the opposite pair. The decode keeps the sign-magnitude contract on TRIM4..TRIM0. Six arrangements were screened.

| variant | slices | switch |
|---|---|---|
| A1 | 0.42 x 2^k by 0.8 um per bit | transmission gate 0.42 um to the input, pull-down to VSS |
| A1-3x | as A1 | transmission gate three times the slice width (10 um for bit 3) |
| A2 | as A1, gate on the input | series nfet in drain and in source |
| A3 | 0.42 by 1.6 um for bit 0, one, two and four units of 0.84 by 1.6 um for bits 1 to 3 | series nfet in source, every slice gate on VREF |
| A4 | as A3, gate through its side's input | lvt transmission gate 6 um, pull-down to VSS |
| A5 | as A4 | native nfet (nfet_03v3_nvt) pass device 6 by 0.5 um, pull-down to VSS |

| variant | step tt, c = 1 / 15 | step slow_cold, c = 1 / 15 | ratio slow_cold, c = 1 / 15 | ratio fast_hot, c = 1 / 15 |
|---|---|---|---|---|
| A1 | 1.36 / 0.32 mV | -0.06 / -0.12 mV | -0.06 / -0.74 | 1.22 / 1.78 |
| A1-3x | 1.65 / 1.28 mV | 0.23 / 0.32 mV | 0.16 / 0.24 | 1.14 / 1.09 |
| A2 | 0.90 / 0.37 mV | 0.55 / 0.32 mV | 0.79 / 0.88 | 1.21 / 1.23 |
| A3 | 0.62 / 0.66 mV | 0.56 / 0.73 mV | 1.02 / 1.06 | 1.26 / 1.24 |
| A4 | 0.64 / 0.66 mV | 0.50 / 0.65 mV | 0.87 / 0.94 | 1.22 / 1.21 |
| A5 | 0.64 / 0.67 mV | 0.55 / 0.73 mV | 0.96 / 1.05 | 1.29 / 1.24 |

The gate switch fails at slow_cold. With VDD at 1.6 V and the input at 0.8 V both devices of the transmission gate sit near their threshold (the source is at 0.8 V, so the body effect adds to it). The slice gate then floats during the decision, and the step collapses to well under 0.5 mV. A1 is not even monotonic at tt (code 8 gives +0.09 mV against -1.33 mV at code 1). A5 was rejected on its circuit alone, because a native device conducts at a gate voltage of 0 V, so the disabled slice connects the input to the pull-down and draws DC current from VFB.

The mechanism itself can track, but only without a switch. Hardwired pairs gave these ratios (`screen.py` on cells with one fixed pair, or eight parallel copies where marked).

| fixed pair, W by L | threshold tt | ratio slow_cold | ratio fast_hot |
|---|---|---|---|
| 3.36 by 0.8 um | -12.76 mV | 0.99 | 1.12 |
| 3.36 by 0.8 um, drain and source nfet held on | -9.71 mV | 1.01 | 1.09 |
| 3.36 by 1.6 um | -8.61 mV | 1.10 | 1.02 |
| 1.68 by 0.8 um | -6.04 mV | 0.98 | 1.13 |
| 1.68 by 0.4 um | -10.14 mV | 0.89 | 1.09 |
| 0.84 by 0.8 um | -3.04 mV | 0.94 | 1.17 |
| 0.42 by 0.3 um | -3.24 mV | 0.82 | 1.07 |
| 8 x 0.84 by 1.6 um | n/a | 0.96 | 1.01 |
| 8 x 0.84 by 2.0 um | n/a | 0.95 | 1.06 |
| 8 x 0.42 by 1.6 um | n/a | 1.02 | 1.10 |
| 8 x 0.42 by 0.8 um | n/a | 0.89 | 1.14 |

The ratio does not follow the geometry smoothly (3.36 um wide at L = 1.1 and 1.2 um gave 1.18 and 1.19 at fast_hot), so the choice is bound to the model bins. The best geometry, 0.84 by 1.6 um, lost its tracking once switched. In A3 to A5 the step at code 15 is 0.66 to 0.67 mV per code, while eight hardwired 0.84 by 1.6 um pairs give about 2.4 mV per pair, or 1.2 mV per code. The fast_hot ratio returns to 1.2 or more. The disabled slices are not neutral either. With only the positive slices of A4 in the cell, code 0 already sits at -4.02 mV and code 15 at -17.44 mV, so an svt device held off on p and an lvt device held off on q shift the threshold by 4 mV by themselves. A switched slice therefore trims the difference between its on and off states, and that difference tracks no better than the capacitors.

No switched arrangement kept the step or the tracking, and the range at code 15 is about 10 mV against the 20 mV the samples need. A was not taken to the 20-sample benches. Decision time, current and kickback were not measured for it.

## Attempt B, width slices

Switched lvt width slices of the input pair (0.42 x 2^k by 0.3 um, enabled on q for a positive code, transmission gate 1.8 times the slice width, pull-down to VSS) were screened for comparison.

| cell | step tt, c = 1 / 15 | step slow_cold, c = 1 / 15 | ratio slow_cold, c = 1 / 15 | ratio fast_hot, c = 1 / 15 |
|---|---|---|---|---|
| B | 2.94 / 1.93 mV | 0.23 / 0.21 mV | 0.11 / 0.12 | 1.22 / 1.19 |
| one fixed 0.42 by 0.3 um lvt device on q | -1.11 mV (threshold) | n/a | 0.10 | 1.21 |

The fixed device shows that a width step is small at slow_cold even without a switch (-0.04 mV against -0.38 mV at ss 27 C). B tracks worse than the capacitors at both corners and was not taken further.

## Attempt C, larger input pair

The pair was doubled to four devices a side (nfet_01v8_lvt W = 4 um, L = 0.3 um each). The tail, the latch and the doubled trim capacitors of 9ccfe7e were kept. The screen gives the same tracking as the capacitor trim and a slightly finer step.

| cell | step tt, c = 1 / 15 | step slow_cold, c = 1 / 15 | ratio slow_cold, c = 1 / 15 | ratio fast_hot, c = 1 / 15 |
|---|---|---|---|---|
| C | 2.21 / 1.80 mV | 1.55 / 1.36 mV | 0.73 / 0.80 | 1.17 / 1.13 |

The gain comes only from the smaller raw offset, so it was taken to the 20-sample benches.

| run | command, from the root of the copy |
|---|---|
| C1 | `signoff sim -j 2 --out build/signoff/off_tt signoff/comparator.toml offset --schematic --corner tt --samples 20` |
| C2 | `signoff sim -j 2 --out build/signoff/off_slow_cold signoff/comparator.toml offset --schematic --corner slow_cold --samples 20` |
| C3 | `signoff sim -j 2 --out build/signoff/off_fast_hot signoff/comparator.toml offset --schematic --corner fast_hot --samples 20` |
| C4 | `signoff sim -j 2 --out build/signoff/decide signoff/comparator.toml decide --schematic` |

| corner | raw offset range | raw sigma | residual, worst of 20 | samples over 2 mV | trim step at 27 C, 1.8 V | run |
|---|---|---|---|---|---|---|
| tt | -6.14 to 10.71 mV | 3.81 mV | 1.06 mV (sample 19) | 0 | 1.77 to 1.83 mV | C1 |
| slow_cold | -6.36 to 10.24 mV | 3.65 mV | 2.31 mV (sample 18) | 1 | 1.69 to 1.75 mV | C2 |
| fast_hot | -5.92 to 11.19 mV | 4.00 mV | 1.94 mV (sample 4) | 0 | 1.85 to 1.91 mV | C3 |

Sample 18 carries 10.24 mV of raw offset at slow_cold and is frozen at code 5 with 0.45 mV left at 27 C and 1.8 V. The missing quarter of its correction leaves 2.31 mV at slow_cold.

| corner | t_decide | iq | kickback | run |
|---|---|---|---|---|
| tt | 0.532 ns | 1.02 uA | 1.89 mV | C4 |
| slow_cold | 0.762 ns | 0.87 uA | 1.55 mV | C4 |
| fast_hot | 0.420 ns | 1.22 uA | 2.24 mV | C4 |

The doubled pair doubles the kickback. One compensation was tried, a copy of half the pair on each input (two nfet_01v8_lvt of 4 by 0.3 um) with source and drain on CLK, run as C4 in a second copy. It gave 1.78, 1.51 and 1.99 mV. The dummy lifts VFB by 0.88 mV at the rising CLK edge and pulls it down again at the falling edge, where the pair's charge is still returning, so the largest deviation (-1.78 mV at tt, just after the falling edge) only moved to the reset edge.

C meets the residual at tt and fast_hot, the decision time, the current and the sigma row, but misses the residual at slow_cold by 0.31 mV (1 sample of 20) and the kickback stretch limit by 0.55 to 1.24 mV, so it was not adopted. Note also that the layout generator places exactly two pair devices a side, so C would need a change in `layout/cmp.py`.

## Result

No attempt met every limit on the schematic, so `cells/cmp.spice`, the benches and the post script are unchanged. The closest was C, which lowers the raw offset sigma from 6.5 to about 3.8 mV and doubles the kickback. A Vt-flavour trim tracks well when the slices are wired in permanently (0.96 and 1.01 for eight 0.84 by 1.6 um pairs) but not through any switch tried here, because the off state of a slice is itself an svt-against-lvt imbalance.
