# Dense loads and load step

Two benches of the long form run the closed loop of the `loop` bench (the extracted `dldo_core` at transistor level, `ctrl` in d_cosim) away from the sign-off points. The `loop_dense` bench sweeps the load from 0.1 to 2 mA with no added capacitance and with `max_load_cap_pf`, and compares the measured mode with the sampled model at every point. The `load_step` bench steps the load from 0.1 to 2 mA and back and measures the droop, the overshoot and the time to regain mode 1. Both reuse the decks, the trim search, the presets and the measurement of the `loop` bench unchanged (section Closed-loop bench of the project's loop documentation), and no row binds their figures.

Both benches are in `signoff/loop_dense.toml`, which includes `signoff/dldo.toml`, and run outside CI, one corner a run:

| bench | command | run |
|---|---|---|
| `loop_dense` | `python3 -m dldo_sizer.loopdense` | `signoff sim signoff/loop_dense.toml loop_dense --corner NAME` |
| `load_step` | `python3 -m dldo_sizer.loadstep --cap none` | `signoff sim signoff/loop_dense.toml load_step --corner NAME` |
| `load_step_max` | `python3 -m dldo_sizer.loadstep --cap max` | `signoff sim signoff/loop_dense.toml load_step_max --corner NAME` |

Each run searches the trim code once and writes its point lines and figures to `command.log` in its run folder. `python3 -m dldo_sizer.loopdense --table LOG` prints the tables below from such a log. `--caps none` or `--caps max` limits a dense run to one capacitance, and `--jobs N` (or `LOOP_DENSE_JOBS`) runs its segments N at a time.

## Dense sweep

### Points

The load points are the same at both capacitances of a corner. Twenty lie within one unit step of 0.1 mA, at 0.1 mA + k I_unit / 20 for k = 0 to 19, where I_unit is the fine unit's current at VOUT = 0.8 V in the corner's table (7.53 uA at tt, 3.99 uA at slow_cold, 11.03 uA at fast_hot). Twelve more lie on a logarithmic scale above them, at 0.1 mA times 20^(k / 12) for k = 1 to 12, which ends at 2 mA. A unit so large that the twentieth point reaches the first of these fails the run.

Neighbouring points whose codes in the sampled model lie at most 4 units apart share one transient (a segment), at most 12 points to a segment. Every segment loads its own preset, the coarse code nearest the model's code at its first point, and then runs as a segment of the `loop` bench: the first window opens 16 periods plus four after the slew from the preset, every point reads 32 periods, and the load steps within 1 ns and settles 16 periods before the next window. The 20 points near 0.1 mA fill two segments, the first one or two spread points join the second at tt and fast_hot, and every other point has a segment of its own. A first reversal too late for the first window runs the segment once more from the code reached, as in the `loop` bench.

### Figures

Each point gives one line with the measured figures of the `loop` bench at that point and the sampled model's mode and ripple at the same load, corner, capacitance and preset (with the model's comparator at the threshold that the trim search left). A point agrees when its measured mode equals the model's. A window whose complete runs mix lengths gives no mode and is written as mixed, and a mixed point never agrees. A point whose window has not reached its limit cycle or leaves it (the transient checks of the `loop` bench) gives no figures, and the run then fails after every line has been written.

| figure | meaning |
|---|---|
| `points` | load points of the run at both capacitances |
| `measured` | points with figures |
| `mode_agree_count` | measured points whose mode equals the model's |
| `mode1_count` | measured points that run mode 1 |

The ripple, settled ripple, DC error and IQ of a point are those of the `loop` bench. The DC error is given with its sign here.

### Results

Every dense run was made on 483b5ea with `signoff sim signoff/loop_dense.toml loop_dense --corner NAME`, one corner a run on core 6 of the shared 8-core machine, with one ngspice run at a time (1568 s of wall time at tt, 1664 s at slow_cold and 1463 s at fast_hot). Every point was measured. At slow_cold the segment at 1.21392 mA started too far from its code with both capacitances (first reversal at codes 278 and 277) and ran again from preset 19.

| corner | added C | points | agree with sampled | mode 1 | greatest ripple | greatest settled ripple | greatest DC error | IQ |
|---|---|---|---|---|---|---|---|---|
| tt | none | 32 | 32 | 32 | 16.14 mV | 8.48 mV | 5.03 mV | 3.233 to 3.278 uA |
| tt | 2.5 pF | 32 | 32 | 32 | 13.16 mV | 8.56 mV | 4.28 mV | 3.228 to 3.266 uA |
| slow_cold | none | 32 | 29 | 29 | 8.97 mV | 3.86 mV | 2.37 mV | 2.547 to 2.852 uA |
| slow_cold | 2.5 pF | 32 | 29 | 29 | 10.81 mV | 7.43 mV | 1.83 mV | 2.474 to 2.853 uA |
| fast_hot | none | 32 | 31 | 31 | 24.16 mV | 14.11 mV | 7.47 mV | 3.572 to 3.785 uA |
| fast_hot | 2.5 pF | 32 | 31 | 31 | 19.85 mV | 14.20 mV | 6.89 mV | 3.668 to 3.779 uA |

In all, 184 of the 192 points run mode 1 and agree with the sampled model, and every point that differs runs a mode other than 1 where the model predicts mode 1. Every ripple stays below the 40 mV and every DC error below the 15 mV of the rows. The greatest DC error, 7.47 mV at fast_hot and 0.10883 mA, lies above the 5.59 mV that the four points of the `loop` bench found there, because the dense points reach the load at which the limit cycle moves to the next pair of levels.

The eight points that differ are listed below, and each is a miss of the mode row and of the mode-prediction row. Of them only slow_cold at 2 mA with no added capacitance is a point of the `loop` bench, which mixed there in the same way at sign-off.

| corner | added C | load | measured | settled ripple | DC error | IQ | run lengths in the window |
|---|---|---|---|---|---|---|---|
| slow_cold | 2.5 pF | 0.10339 mA | mode 2 | 7.43 mV | +0.15 mV | 2.474 uA | 2 throughout, codes 24 to 26 |
| slow_cold | none | 1.21392 mA | mixed | 0.65 mV | -0.03 mV | 2.547 uA | 1 1 1 2 2 2 2 2 2 2 2 1 1 2 2 2 2 |
| slow_cold | none | 1.55816 mA | mixed | 0.51 mV | -0.10 mV | 2.554 uA | 2 2 2 2 1 1 2 2 2 2 1 1 2 2 1 1 2 |
| slow_cold | none | 2.00000 mA | mixed | 0.40 mV | -0.19 mV | 2.766 uA | 1 1 1 1 1 1 1 2 2 1 1 1 1 1 1 1 1 1 1 2 1 1 2 1 1 1 |
| slow_cold | 2.5 pF | 1.55816 mA | mixed | 0.51 mV | -0.11 mV | 2.505 uA | 2 2 2 2 2 2 2 2 2 2 2 2 1 1 2 |
| slow_cold | 2.5 pF | 2.00000 mA | mixed | 0.40 mV | -0.17 mV | 2.645 uA | 2 2 2 2 2 1 1 1 1 1 1 1 1 1 1 1 1 2 2 1 1 |
| fast_hot | none | 0.94574 mA | mixed | 2.93 mV | +1.92 mV | 3.572 uA | 2 2 2 1 1 1 1 1 1 1 1 1 1 1 1 2 2 1 1 2 2 1 1 |
| fast_hot | 2.5 pF | 2.00000 mA | mixed | 1.40 mV | +1.21 mV | 3.668 uA | 1 1 1 2 2 1 1 1 1 1 1 1 1 1 1 1 1 2 2 1 1 1 1 1 1 1 |

The run lengths are the complete runs of the window. The mixed points at heavy load are the case that the `loop` bench found at slow_cold and 2 mA. A unit moves VOUT by 1.5 mV or less there, so one settled level lies within a fraction of a millivolt of the comparator's threshold, the decision at that level follows the decisions before it, and the loop switches between mode 1 and mode 2. At slow_cold the levels lie 0.2 to 0.33 mV apart from 1.2 mA up, and three of its four heavy points mix. The sampled model has no comparator memory and gives mode 1 at each of them.

The point at slow_cold, 0.10339 mA and 2.5 pF runs a steady mode 2. It lies where the limit cycle moves to the next pair of levels (the DC error steps from -1.50 mV at 0.10319 mA to +1.83 mV at 0.10359 mA), and the code cycles 24, 25, 26, 25 with twice the ripple of mode 1. Without added capacitance the same move lies between 0.10279 and 0.10299 mA and no point there runs mode 2. This is a mode-2 gap between mode-1 bands of the kind named in the design review (first review, finding 2), narrower than a tenth of a unit (0.4 uA), and the model misses it.

IQ falls by 0.1 to 0.4 uA at every point that runs mode 2 for part of its window, which fits the aux gates toggling at half the rate in mode 2.

The settled ripple agrees with the sampled model within 10 % at 167 of the 192 points. Beside the eight points above, it lies 10 to 20 % off at 0.16475 mA and at the points just past the load where the loop moves to the next pair of levels (0.10414 to 0.10527 mA at tt, 0.10359 mA at slow_cold, 0.10883 to 0.10993 mA at fast_hot). The loop makes that move 0.1 to more than 0.2 of a unit of load before the model does, so the two sit on neighbouring pairs of levels there, both in mode 1. The model's DC error is therefore off by a fraction of a unit step near those loads, which was not traced further.

### tt

#### No added capacitance

| load | segment | predicted mode | sampled ripple | mode | ripple | settled ripple | DC error | IQ |
|---|---|---|---|---|---|---|---|---|
| 0.10000 mA | 00 | 1 | 8.09 mV | 1 | 15.74 mV | 8.10 mV | +1.71 mV | 3.234 uA |
| 0.10038 mA | 00 | 1 | 8.13 mV | 1 | 15.78 mV | 8.13 mV | +1.30 mV | 3.235 uA |
| 0.10075 mA | 00 | 1 | 8.17 mV | 1 | 15.86 mV | 8.17 mV | +0.89 mV | 3.233 uA |
| 0.10113 mA | 00 | 1 | 8.21 mV | 1 | 15.86 mV | 8.21 mV | +0.47 mV | 3.234 uA |
| 0.10151 mA | 00 | 1 | 8.25 mV | 1 | 15.91 mV | 8.25 mV | +0.06 mV | 3.235 uA |
| 0.10188 mA | 00 | 1 | 8.29 mV | 1 | 15.91 mV | 8.29 mV | -0.35 mV | 3.234 uA |
| 0.10226 mA | 00 | 1 | 8.33 mV | 1 | 15.98 mV | 8.33 mV | -0.77 mV | 3.234 uA |
| 0.10264 mA | 00 | 1 | 8.37 mV | 1 | 16.02 mV | 8.37 mV | -1.18 mV | 3.235 uA |
| 0.10301 mA | 00 | 1 | 8.41 mV | 1 | 16.05 mV | 8.40 mV | -1.59 mV | 3.235 uA |
| 0.10339 mA | 00 | 1 | 8.45 mV | 1 | 16.10 mV | 8.44 mV | -2.01 mV | 3.238 uA |
| 0.10377 mA | 00 | 1 | 8.49 mV | 1 | 16.14 mV | 8.48 mV | -2.42 mV | 3.245 uA |
| 0.10414 mA | 00 | 1 | 8.53 mV | 1 | 14.68 mV | 7.25 mV | +5.03 mV | 3.249 uA |
| 0.10452 mA | 01 | 1 | 8.57 mV | 1 | 14.80 mV | 7.29 mV | +4.65 mV | 3.241 uA |
| 0.10490 mA | 01 | 1 | 8.61 mV | 1 | 14.84 mV | 7.32 mV | +4.27 mV | 3.236 uA |
| 0.10527 mA | 01 | 1 | 8.65 mV | 1 | 14.87 mV | 7.35 mV | +3.89 mV | 3.236 uA |
| 0.10565 mA | 01 | 1 | 7.36 mV | 1 | 14.89 mV | 7.38 mV | +3.51 mV | 3.236 uA |
| 0.10603 mA | 01 | 1 | 7.40 mV | 1 | 14.93 mV | 7.42 mV | +3.13 mV | 3.236 uA |
| 0.10640 mA | 01 | 1 | 7.43 mV | 1 | 14.99 mV | 7.45 mV | +2.75 mV | 3.233 uA |
| 0.10678 mA | 01 | 1 | 7.47 mV | 1 | 14.99 mV | 7.48 mV | +2.37 mV | 3.235 uA |
| 0.10716 mA | 01 | 1 | 7.50 mV | 1 | 15.02 mV | 7.51 mV | +1.98 mV | 3.235 uA |
| 0.12836 mA | 01 | 1 | 6.14 mV | 1 | 13.37 mV | 6.17 mV | +2.84 mV | 3.235 uA |
| 0.16475 mA | 01 | 1 | 5.32 mV | 1 | 11.51 mV | 4.78 mV | +3.05 mV | 3.242 uA |
| 0.21147 mA | 02 | 1 | 3.82 mV | 1 | 10.09 mV | 3.84 mV | +1.64 mV | 3.239 uA |
| 0.27144 mA | 03 | 1 | 3.15 mV | 1 | 8.61 mV | 2.97 mV | +2.26 mV | 3.243 uA |
| 0.34841 mA | 04 | 1 | 2.49 mV | 1 | 7.48 mV | 2.36 mV | +1.26 mV | 3.240 uA |
| 0.44721 mA | 05 | 1 | 1.91 mV | 1 | 6.40 mV | 1.84 mV | +1.30 mV | 3.243 uA |
| 0.57403 mA | 06 | 1 | 1.45 mV | 1 | 5.34 mV | 1.42 mV | +1.66 mV | 3.252 uA |
| 0.73681 mA | 07 | 1 | 1.13 mV | 1 | 4.62 mV | 1.12 mV | +1.26 mV | 3.247 uA |
| 0.94574 mA | 08 | 1 | 0.89 mV | 1 | 4.02 mV | 0.88 mV | +0.83 mV | 3.249 uA |
| 1.21392 mA | 09 | 1 | 0.69 mV | 1 | 3.46 mV | 0.69 mV | +0.63 mV | 3.254 uA |
| 1.55816 mA | 10 | 1 | 0.55 mV | 1 | 2.95 mV | 0.54 mV | +0.73 mV | 3.257 uA |
| 2.00000 mA | 11 | 1 | 0.42 mV | 1 | 2.54 mV | 0.42 mV | +0.35 mV | 3.278 uA |

#### 2.5 pF added

| load | segment | predicted mode | sampled ripple | mode | ripple | settled ripple | DC error | IQ |
|---|---|---|---|---|---|---|---|---|
| 0.10000 mA | 00 | 1 | 8.09 mV | 1 | 12.70 mV | 8.10 mV | +1.73 mV | 3.233 uA |
| 0.10038 mA | 00 | 1 | 8.13 mV | 1 | 12.73 mV | 8.13 mV | +1.32 mV | 3.229 uA |
| 0.10075 mA | 00 | 1 | 8.17 mV | 1 | 12.78 mV | 8.17 mV | +0.91 mV | 3.230 uA |
| 0.10113 mA | 00 | 1 | 8.21 mV | 1 | 12.82 mV | 8.21 mV | +0.49 mV | 3.231 uA |
| 0.10151 mA | 00 | 1 | 8.25 mV | 1 | 12.85 mV | 8.25 mV | +0.08 mV | 3.232 uA |
| 0.10188 mA | 00 | 1 | 8.29 mV | 1 | 12.88 mV | 8.29 mV | -0.33 mV | 3.228 uA |
| 0.10226 mA | 00 | 1 | 8.33 mV | 1 | 12.92 mV | 8.33 mV | -0.74 mV | 3.228 uA |
| 0.10264 mA | 00 | 1 | 8.37 mV | 1 | 12.96 mV | 8.37 mV | -1.16 mV | 3.229 uA |
| 0.10301 mA | 00 | 1 | 8.41 mV | 1 | 12.99 mV | 8.40 mV | -1.57 mV | 3.230 uA |
| 0.10339 mA | 00 | 1 | 8.45 mV | 1 | 13.04 mV | 8.44 mV | -1.99 mV | 3.233 uA |
| 0.10377 mA | 00 | 1 | 8.49 mV | 1 | 13.08 mV | 8.48 mV | -2.40 mV | 3.233 uA |
| 0.10414 mA | 00 | 1 | 8.53 mV | 1 | 13.12 mV | 8.52 mV | -2.81 mV | 3.240 uA |
| 0.10452 mA | 01 | 1 | 8.57 mV | 1 | 13.16 mV | 8.56 mV | -3.22 mV | 3.246 uA |
| 0.10490 mA | 01 | 1 | 8.61 mV | 1 | 11.88 mV | 7.32 mV | +4.28 mV | 3.244 uA |
| 0.10527 mA | 01 | 1 | 8.65 mV | 1 | 11.91 mV | 7.35 mV | +3.91 mV | 3.237 uA |
| 0.10565 mA | 01 | 1 | 7.36 mV | 1 | 11.95 mV | 7.38 mV | +3.52 mV | 3.234 uA |
| 0.10603 mA | 01 | 1 | 7.40 mV | 1 | 11.99 mV | 7.42 mV | +3.15 mV | 3.235 uA |
| 0.10640 mA | 01 | 1 | 7.43 mV | 1 | 12.02 mV | 7.45 mV | +2.76 mV | 3.231 uA |
| 0.10678 mA | 01 | 1 | 7.47 mV | 1 | 12.04 mV | 7.48 mV | +2.38 mV | 3.230 uA |
| 0.10716 mA | 01 | 1 | 7.50 mV | 1 | 12.09 mV | 7.51 mV | +2.00 mV | 3.230 uA |
| 0.12836 mA | 01 | 1 | 6.14 mV | 1 | 10.60 mV | 6.17 mV | +2.85 mV | 3.236 uA |
| 0.16475 mA | 01 | 1 | 5.32 mV | 1 | 9.02 mV | 4.78 mV | +3.05 mV | 3.249 uA |
| 0.21147 mA | 02 | 1 | 3.82 mV | 1 | 7.89 mV | 3.84 mV | +1.64 mV | 3.242 uA |
| 0.27144 mA | 03 | 1 | 3.15 mV | 1 | 6.67 mV | 2.97 mV | +2.25 mV | 3.264 uA |
| 0.34841 mA | 04 | 1 | 2.49 mV | 1 | 5.85 mV | 2.36 mV | +1.26 mV | 3.247 uA |
| 0.44721 mA | 05 | 1 | 1.91 mV | 1 | 5.03 mV | 1.84 mV | +1.30 mV | 3.250 uA |
| 0.57403 mA | 06 | 1 | 1.45 mV | 1 | 4.39 mV | 1.47 mV | +0.22 mV | 3.253 uA |
| 0.73681 mA | 07 | 1 | 1.13 mV | 1 | 3.77 mV | 1.15 mV | +0.12 mV | 3.266 uA |
| 0.94574 mA | 08 | 1 | 0.89 mV | 1 | 3.16 mV | 0.88 mV | +0.83 mV | 3.252 uA |
| 1.21392 mA | 09 | 1 | 0.69 mV | 1 | 2.71 mV | 0.69 mV | +0.63 mV | 3.253 uA |
| 1.55816 mA | 10 | 1 | 0.55 mV | 1 | 2.24 mV | 0.54 mV | +0.73 mV | 3.264 uA |
| 2.00000 mA | 11 | 1 | 0.42 mV | 1 | 1.99 mV | 0.42 mV | +0.35 mV | 3.260 uA |

### slow_cold

#### No added capacitance

| load | segment | predicted mode | sampled ripple | mode | ripple | settled ripple | DC error | IQ |
|---|---|---|---|---|---|---|---|---|
| 0.10000 mA | 00 | 1 | 3.67 mV | 1 | 8.79 mV | 3.71 mV | +1.53 mV | 2.844 uA |
| 0.10020 mA | 00 | 1 | 3.69 mV | 1 | 8.78 mV | 3.72 mV | +1.34 mV | 2.843 uA |
| 0.10040 mA | 00 | 1 | 3.70 mV | 1 | 8.79 mV | 3.73 mV | +1.15 mV | 2.843 uA |
| 0.10060 mA | 00 | 1 | 3.72 mV | 1 | 8.85 mV | 3.74 mV | +0.96 mV | 2.840 uA |
| 0.10080 mA | 00 | 1 | 3.73 mV | 1 | 8.86 mV | 3.75 mV | +0.77 mV | 2.842 uA |
| 0.10100 mA | 00 | 1 | 3.75 mV | 1 | 8.87 mV | 3.76 mV | +0.58 mV | 2.843 uA |
| 0.10120 mA | 00 | 1 | 3.76 mV | 1 | 8.89 mV | 3.77 mV | +0.40 mV | 2.841 uA |
| 0.10139 mA | 00 | 1 | 3.78 mV | 1 | 8.86 mV | 3.78 mV | +0.21 mV | 2.841 uA |
| 0.10159 mA | 00 | 1 | 3.79 mV | 1 | 8.89 mV | 3.79 mV | +0.02 mV | 2.843 uA |
| 0.10179 mA | 00 | 1 | 3.81 mV | 1 | 8.92 mV | 3.80 mV | -0.17 mV | 2.845 uA |
| 0.10199 mA | 00 | 1 | 3.83 mV | 1 | 8.94 mV | 3.81 mV | -0.36 mV | 2.844 uA |
| 0.10219 mA | 00 | 1 | 3.84 mV | 1 | 8.95 mV | 3.82 mV | -0.55 mV | 2.845 uA |
| 0.10239 mA | 01 | 1 | 3.86 mV | 1 | 8.95 mV | 3.83 mV | -0.74 mV | 2.846 uA |
| 0.10259 mA | 01 | 1 | 3.87 mV | 1 | 8.94 mV | 3.85 mV | -0.93 mV | 2.852 uA |
| 0.10279 mA | 01 | 1 | 3.89 mV | 1 | 8.97 mV | 3.86 mV | -1.12 mV | 2.852 uA |
| 0.10299 mA | 01 | 1 | 3.90 mV | 1 | 8.51 mV | 3.52 mV | +2.37 mV | 2.848 uA |
| 0.10319 mA | 01 | 1 | 3.92 mV | 1 | 8.53 mV | 3.53 mV | +2.19 mV | 2.847 uA |
| 0.10339 mA | 01 | 1 | 3.93 mV | 1 | 8.55 mV | 3.54 mV | +2.01 mV | 2.846 uA |
| 0.10359 mA | 01 | 1 | 3.95 mV | 1 | 8.56 mV | 3.55 mV | +1.83 mV | 2.843 uA |
| 0.10379 mA | 01 | 1 | 3.96 mV | 1 | 8.59 mV | 3.56 mV | +1.65 mV | 2.842 uA |
| 0.12836 mA | 02 | 1 | 3.12 mV | 1 | 7.56 mV | 2.90 mV | +1.87 mV | 2.845 uA |
| 0.16475 mA | 03 | 1 | 2.45 mV | 1 | 6.51 mV | 2.29 mV | +1.16 mV | 2.843 uA |
| 0.21147 mA | 04 | 1 | 1.81 mV | 1 | 5.67 mV | 1.84 mV | +0.22 mV | 2.844 uA |
| 0.27144 mA | 05 | 1 | 1.48 mV | 1 | 4.76 mV | 1.43 mV | +0.59 mV | 2.845 uA |
| 0.34841 mA | 06 | 1 | 1.15 mV | 1 | 4.07 mV | 1.11 mV | +0.49 mV | 2.848 uA |
| 0.44721 mA | 07 | 1 | 0.89 mV | 1 | 3.49 mV | 0.88 mV | +0.28 mV | 2.848 uA |
| 0.57403 mA | 08 | 1 | 0.67 mV | 1 | 2.96 mV | 0.69 mV | +0.12 mV | 2.848 uA |
| 0.73681 mA | 09 | 1 | 0.54 mV | 1 | 2.54 mV | 0.53 mV | +0.19 mV | 2.850 uA |
| 0.94574 mA | 10 | 1 | 0.42 mV | 1 | 2.21 mV | 0.42 mV | +0.12 mV | 2.850 uA |
| 1.21392 mA | 11 | 1 | 0.33 mV | **mixed** | 2.24 mV | 0.65 mV | -0.03 mV | 2.547 uA |
| 1.55816 mA | 12 | 1 | 0.25 mV | **mixed** | 1.90 mV | 0.51 mV | -0.10 mV | 2.554 uA |
| 2.00000 mA | 13 | 1 | 0.20 mV | **mixed** | 1.60 mV | 0.40 mV | -0.19 mV | 2.766 uA |

#### 2.5 pF added

| load | segment | predicted mode | sampled ripple | mode | ripple | settled ripple | DC error | IQ |
|---|---|---|---|---|---|---|---|---|
| 0.10000 mA | 00 | 1 | 3.67 mV | 1 | 7.07 mV | 3.71 mV | +1.53 mV | 2.842 uA |
| 0.10020 mA | 00 | 1 | 3.69 mV | 1 | 7.08 mV | 3.72 mV | +1.34 mV | 2.843 uA |
| 0.10040 mA | 00 | 1 | 3.70 mV | 1 | 7.10 mV | 3.73 mV | +1.15 mV | 2.842 uA |
| 0.10060 mA | 00 | 1 | 3.72 mV | 1 | 7.12 mV | 3.74 mV | +0.96 mV | 2.843 uA |
| 0.10080 mA | 00 | 1 | 3.73 mV | 1 | 7.12 mV | 3.75 mV | +0.78 mV | 2.841 uA |
| 0.10100 mA | 00 | 1 | 3.75 mV | 1 | 7.12 mV | 3.76 mV | +0.59 mV | 2.841 uA |
| 0.10120 mA | 00 | 1 | 3.76 mV | 1 | 7.13 mV | 3.77 mV | +0.40 mV | 2.843 uA |
| 0.10139 mA | 00 | 1 | 3.78 mV | 1 | 7.14 mV | 3.78 mV | +0.21 mV | 2.843 uA |
| 0.10159 mA | 00 | 1 | 3.79 mV | 1 | 7.15 mV | 3.79 mV | +0.02 mV | 2.843 uA |
| 0.10179 mA | 00 | 1 | 3.81 mV | 1 | 7.16 mV | 3.80 mV | -0.17 mV | 2.842 uA |
| 0.10199 mA | 00 | 1 | 3.83 mV | 1 | 7.18 mV | 3.81 mV | -0.36 mV | 2.842 uA |
| 0.10219 mA | 00 | 1 | 3.84 mV | 1 | 7.18 mV | 3.82 mV | -0.55 mV | 2.843 uA |
| 0.10239 mA | 01 | 1 | 3.86 mV | 1 | 7.21 mV | 3.83 mV | -0.74 mV | 2.843 uA |
| 0.10259 mA | 01 | 1 | 3.87 mV | 1 | 7.21 mV | 3.85 mV | -0.93 mV | 2.845 uA |
| 0.10279 mA | 01 | 1 | 3.89 mV | 1 | 7.23 mV | 3.86 mV | -1.12 mV | 2.847 uA |
| 0.10299 mA | 01 | 1 | 3.90 mV | 1 | 7.24 mV | 3.87 mV | -1.31 mV | 2.846 uA |
| 0.10319 mA | 01 | 1 | 3.92 mV | 1 | 7.26 mV | 3.88 mV | -1.50 mV | 2.847 uA |
| 0.10339 mA | 01 | 1 | 3.93 mV | **2** | 10.81 mV | 7.43 mV | +0.15 mV | 2.474 uA |
| 0.10359 mA | 01 | 1 | 3.95 mV | 1 | 6.88 mV | 3.55 mV | +1.83 mV | 2.845 uA |
| 0.10379 mA | 01 | 1 | 3.96 mV | 1 | 6.88 mV | 3.56 mV | +1.65 mV | 2.847 uA |
| 0.12836 mA | 02 | 1 | 3.12 mV | 1 | 6.35 mV | 3.13 mV | -1.14 mV | 2.849 uA |
| 0.16475 mA | 03 | 1 | 2.45 mV | 1 | 5.26 mV | 2.29 mV | +1.16 mV | 2.851 uA |
| 0.21147 mA | 04 | 1 | 1.81 mV | 1 | 4.61 mV | 1.84 mV | +0.21 mV | 2.849 uA |
| 0.27144 mA | 05 | 1 | 1.48 mV | 1 | 3.91 mV | 1.43 mV | +0.59 mV | 2.851 uA |
| 0.34841 mA | 06 | 1 | 1.15 mV | 1 | 3.33 mV | 1.11 mV | +0.49 mV | 2.850 uA |
| 0.44721 mA | 07 | 1 | 0.89 mV | 1 | 2.85 mV | 0.88 mV | +0.28 mV | 2.849 uA |
| 0.57403 mA | 08 | 1 | 0.67 mV | 1 | 2.42 mV | 0.69 mV | +0.12 mV | 2.847 uA |
| 0.73681 mA | 09 | 1 | 0.54 mV | 1 | 2.06 mV | 0.53 mV | +0.19 mV | 2.851 uA |
| 0.94574 mA | 10 | 1 | 0.42 mV | 1 | 1.76 mV | 0.42 mV | +0.12 mV | 2.852 uA |
| 1.21392 mA | 11 | 1 | 0.33 mV | 1 | 1.52 mV | 0.33 mV | -0.21 mV | 2.853 uA |
| 1.55816 mA | 12 | 1 | 0.25 mV | **mixed** | 1.53 mV | 0.51 mV | -0.11 mV | 2.505 uA |
| 2.00000 mA | 13 | 1 | 0.20 mV | **mixed** | 1.31 mV | 0.40 mV | -0.17 mV | 2.645 uA |

### fast_hot

#### No added capacitance

| load | segment | predicted mode | sampled ripple | mode | ripple | settled ripple | DC error | IQ |
|---|---|---|---|---|---|---|---|---|
| 0.10000 mA | 00 | 1 | 12.83 mV | 1 | 22.92 mV | 12.83 mV | +5.54 mV | 3.744 uA |
| 0.10055 mA | 00 | 1 | 12.92 mV | 1 | 23.00 mV | 12.92 mV | +4.87 mV | 3.743 uA |
| 0.10110 mA | 00 | 1 | 13.01 mV | 1 | 23.05 mV | 13.00 mV | +4.20 mV | 3.744 uA |
| 0.10166 mA | 00 | 1 | 13.10 mV | 1 | 23.13 mV | 13.09 mV | +3.53 mV | 3.742 uA |
| 0.10221 mA | 00 | 1 | 13.19 mV | 1 | 23.21 mV | 13.17 mV | +2.85 mV | 3.740 uA |
| 0.10276 mA | 00 | 1 | 13.27 mV | 1 | 23.26 mV | 13.26 mV | +2.18 mV | 3.741 uA |
| 0.10331 mA | 00 | 1 | 13.35 mV | 1 | 23.34 mV | 13.34 mV | +1.50 mV | 3.740 uA |
| 0.10386 mA | 00 | 1 | 13.43 mV | 1 | 23.49 mV | 13.43 mV | +0.83 mV | 3.740 uA |
| 0.10441 mA | 00 | 1 | 13.51 mV | 1 | 23.58 mV | 13.51 mV | +0.15 mV | 3.741 uA |
| 0.10497 mA | 00 | 1 | 13.59 mV | 1 | 23.65 mV | 13.60 mV | -0.53 mV | 3.742 uA |
| 0.10552 mA | 00 | 1 | 13.67 mV | 1 | 23.73 mV | 13.68 mV | -1.21 mV | 3.743 uA |
| 0.10607 mA | 00 | 1 | 13.76 mV | 1 | 23.81 mV | 13.77 mV | -1.88 mV | 3.744 uA |
| 0.10662 mA | 01 | 1 | 13.84 mV | 1 | 23.89 mV | 13.85 mV | -2.56 mV | 3.744 uA |
| 0.10717 mA | 01 | 1 | 13.92 mV | 1 | 23.97 mV | 13.94 mV | -3.24 mV | 3.745 uA |
| 0.10772 mA | 01 | 1 | 14.02 mV | 1 | 24.05 mV | 14.02 mV | -3.92 mV | 3.751 uA |
| 0.10828 mA | 01 | 1 | 14.11 mV | 1 | 24.16 mV | 14.11 mV | -4.59 mV | 3.771 uA |
| 0.10883 mA | 01 | 1 | 14.20 mV | 1 | 21.34 mV | 11.39 mV | +7.47 mV | 3.758 uA |
| 0.10938 mA | 01 | 1 | 14.29 mV | 1 | 21.41 mV | 11.46 mV | +6.87 mV | 3.750 uA |
| 0.10993 mA | 01 | 1 | 14.39 mV | 1 | 21.45 mV | 11.53 mV | +6.26 mV | 3.748 uA |
| 0.11048 mA | 01 | 1 | 11.59 mV | 1 | 21.51 mV | 11.60 mV | +5.65 mV | 3.748 uA |
| 0.12836 mA | 01 | 1 | 11.35 mV | 1 | 21.10 mV | 11.36 mV | -1.73 mV | 3.748 uA |
| 0.16475 mA | 01 | 1 | 9.20 mV | 1 | 17.09 mV | 7.94 mV | +4.57 mV | 3.750 uA |
| 0.21147 mA | 02 | 1 | 6.45 mV | 1 | 15.13 mV | 6.46 mV | +2.12 mV | 3.749 uA |
| 0.27144 mA | 03 | 1 | 5.28 mV | 1 | 12.69 mV | 4.83 mV | +4.46 mV | 3.785 uA |
| 0.34841 mA | 04 | 1 | 4.10 mV | 1 | 11.11 mV | 3.82 mV | +3.61 mV | 3.765 uA |
| 0.44721 mA | 05 | 1 | 3.24 mV | 1 | 9.73 mV | 3.07 mV | +2.04 mV | 3.754 uA |
| 0.57403 mA | 06 | 1 | 2.49 mV | 1 | 8.39 mV | 2.39 mV | +2.08 mV | 3.756 uA |
| 0.73681 mA | 07 | 1 | 1.94 mV | 1 | 7.26 mV | 1.88 mV | +1.52 mV | 3.759 uA |
| 0.94574 mA | 08 | 1 | 1.47 mV | **mixed** | 7.73 mV | 2.93 mV | +1.92 mV | 3.572 uA |
| 1.21392 mA | 09 | 1 | 1.15 mV | 1 | 5.28 mV | 1.14 mV | +1.88 mV | 3.776 uA |
| 1.55816 mA | 10 | 1 | 0.92 mV | 1 | 4.57 mV | 0.89 mV | +1.63 mV | 3.780 uA |
| 2.00000 mA | 11 | 1 | 0.71 mV | 1 | 3.96 mV | 0.70 mV | +1.30 mV | 3.779 uA |

#### 2.5 pF added

| load | segment | predicted mode | sampled ripple | mode | ripple | settled ripple | DC error | IQ |
|---|---|---|---|---|---|---|---|---|
| 0.10000 mA | 00 | 1 | 12.83 mV | 1 | 18.54 mV | 12.83 mV | +5.58 mV | 3.741 uA |
| 0.10055 mA | 00 | 1 | 12.92 mV | 1 | 18.62 mV | 12.92 mV | +4.91 mV | 3.739 uA |
| 0.10110 mA | 00 | 1 | 13.01 mV | 1 | 18.70 mV | 13.00 mV | +4.24 mV | 3.739 uA |
| 0.10166 mA | 00 | 1 | 13.10 mV | 1 | 18.77 mV | 13.09 mV | +3.57 mV | 3.736 uA |
| 0.10221 mA | 00 | 1 | 13.19 mV | 1 | 18.84 mV | 13.17 mV | +2.89 mV | 3.738 uA |
| 0.10276 mA | 00 | 1 | 13.27 mV | 1 | 18.91 mV | 13.25 mV | +2.22 mV | 3.736 uA |
| 0.10331 mA | 00 | 1 | 13.35 mV | 1 | 19.01 mV | 13.34 mV | +1.54 mV | 3.737 uA |
| 0.10386 mA | 00 | 1 | 13.43 mV | 1 | 19.08 mV | 13.42 mV | +0.87 mV | 3.735 uA |
| 0.10441 mA | 00 | 1 | 13.51 mV | 1 | 19.20 mV | 13.51 mV | +0.19 mV | 3.736 uA |
| 0.10497 mA | 00 | 1 | 13.59 mV | 1 | 19.28 mV | 13.59 mV | -0.49 mV | 3.736 uA |
| 0.10552 mA | 00 | 1 | 13.67 mV | 1 | 19.34 mV | 13.68 mV | -1.16 mV | 3.737 uA |
| 0.10607 mA | 00 | 1 | 13.76 mV | 1 | 19.43 mV | 13.77 mV | -1.84 mV | 3.737 uA |
| 0.10662 mA | 01 | 1 | 13.84 mV | 1 | 19.52 mV | 13.85 mV | -2.52 mV | 3.738 uA |
| 0.10717 mA | 01 | 1 | 13.92 mV | 1 | 19.59 mV | 13.94 mV | -3.20 mV | 3.740 uA |
| 0.10772 mA | 01 | 1 | 14.02 mV | 1 | 19.69 mV | 14.02 mV | -3.88 mV | 3.740 uA |
| 0.10828 mA | 01 | 1 | 14.11 mV | 1 | 19.78 mV | 14.11 mV | -4.56 mV | 3.744 uA |
| 0.10883 mA | 01 | 1 | 14.20 mV | 1 | 19.85 mV | 14.20 mV | -5.24 mV | 3.754 uA |
| 0.10938 mA | 01 | 1 | 14.29 mV | 1 | 17.16 mV | 11.46 mV | +6.89 mV | 3.757 uA |
| 0.10993 mA | 01 | 1 | 14.39 mV | 1 | 17.19 mV | 11.53 mV | +6.29 mV | 3.747 uA |
| 0.11048 mA | 01 | 1 | 11.59 mV | 1 | 17.26 mV | 11.60 mV | +5.68 mV | 3.742 uA |
| 0.12836 mA | 01 | 1 | 11.35 mV | 1 | 16.93 mV | 11.36 mV | -1.71 mV | 3.744 uA |
| 0.16475 mA | 01 | 1 | 9.20 mV | 1 | 13.34 mV | 7.94 mV | +4.57 mV | 3.754 uA |
| 0.21147 mA | 02 | 1 | 6.45 mV | 1 | 11.67 mV | 6.46 mV | +2.12 mV | 3.754 uA |
| 0.27144 mA | 03 | 1 | 5.28 mV | 1 | 10.24 mV | 5.27 mV | -0.58 mV | 3.760 uA |
| 0.34841 mA | 04 | 1 | 4.10 mV | 1 | 8.80 mV | 4.09 mV | -0.34 mV | 3.768 uA |
| 0.44721 mA | 05 | 1 | 3.24 mV | 1 | 7.48 mV | 3.07 mV | +2.04 mV | 3.764 uA |
| 0.57403 mA | 06 | 1 | 2.49 mV | 1 | 6.46 mV | 2.39 mV | +2.08 mV | 3.768 uA |
| 0.73681 mA | 07 | 1 | 1.94 mV | 1 | 5.61 mV | 1.88 mV | +1.51 mV | 3.764 uA |
| 0.94574 mA | 08 | 1 | 1.47 mV | 1 | 4.89 mV | 1.49 mV | +0.82 mV | 3.768 uA |
| 1.21392 mA | 09 | 1 | 1.15 mV | 1 | 4.22 mV | 1.16 mV | +0.73 mV | 3.773 uA |
| 1.55816 mA | 10 | 1 | 0.92 mV | 1 | 3.62 mV | 0.90 mV | +0.74 mV | 3.779 uA |
| 2.00000 mA | 11 | 1 | 0.71 mV | **mixed** | 3.81 mV | 1.40 mV | +1.21 mV | 3.668 uA |

## Load step

### Schedule

The step runs as one transient of the `loop` deck. The preset is that of the `loop` bench at 0.1 mA, and the first window of 32 periods opens as in that bench. The load steps to 2 mA 30 ns after the rising edge that closes this window, and back to 0.1 mA after a hold of H periods, and the transient runs H periods past the step down. H is 1.25 times the difference of the model's codes at 0.1 and 2 mA, plus 16 periods of settling and a window of 32, because the register moves the code by exactly one unit a period. Both steps have the 1 ns edges of the bench's load.

The units at the light-load code deliver far less than 2 mA at any VOUT, so the bench's ideal sink would pull VOUT below ground and on without limit. The load is therefore an ideal sink whose current folds back near ground, I = I_set tanh(VOUT / 50 mV). Above 0.48 V it draws the set current to better than 1e-8, so the settled windows and the load edge itself (VOUT stays above 0.48 V within it at every run) see the bench's load, and near ground it behaves as a resistance of 25 ohm at 2 mA. The lowest VOUT after the up step is therefore set by this fold-back and not by the design.

### Figures

| figure | meaning |
|---|---|
| `light_mode`, `heavy_mode` | mode of the 32-period window that closes before the up and the down step (0 when mixed) |
| `light_mean_mv`, `heavy_mean_mv` | mean VOUT over the same windows, the settled means |
| `droop_mv` | settled mean before the up step less the lowest VOUT from the up step to the down step |
| `overshoot_mv` | highest VOUT from the down step to the end less the settled mean before the down step |
| `regain_up_us`, `regain_down_us` | time from the start of the step's load edge to the rising CLK edge of the first decision of the first 16 consecutive decisions that alternate, all of them after the step and, for the up step, before the down step |
| `regained_up`, `regained_down` | 1 when such a window was found, 0 when mode 1 was not regained within the simulated time |
| `edge_fall_mv` | VOUT at the start of the up step's load edge less VOUT at its end |
| `edge_fall_hand_mv` | the same fall from a linear ramp of the load into the capacitance alone, (I_heavy - I_light) t_edge / 2 C, with C the model's total capacitance of the corner and cap |

The edge fall is the hand check of the droop. Within the 1 ns edge the code holds, so the capacitance carries the load's ramp less the units' small gain in current as VOUT falls, and the measured fall must lie a little below the hand value.

### Results

The runs were made on 483b5ea with `signoff sim signoff/loop_dense.toml load_step --corner NAME` (no added capacitance, on core 6) and `signoff sim signoff/loop_dense.toml load_step_max --corner NAME` (2.5 pF, on core 0). The slow_cold run without added capacitance was made twice, on core 6 and again on core 0 to keep its waveform, and gave the same figures. A run took 4 to 8 minutes of wall time on core 6 (230 s at fast_hot, 477 s at slow_cold), and 223 to 742 s on core 0.

| corner | added C | settled mean at 0.1 mA | droop | mode, settled mean at 2 mA | overshoot | mode 1 after the up step | mode 1 after the down step | edge fall | I t / 2 C |
|---|---|---|---|---|---|---|---|---|---|
| tt | none | 801.71 mV | 793.27 mV | 1, 800.65 mV | 95.85 mV | 23.67 us | 23.57 us | 289.69 mV | 315.09 mV (3.015 pF) |
| tt | 2.5 pF | 801.73 mV | 793.08 mV | 1, 800.23 mV | 96.02 mV | 23.77 us | 23.57 us | 163.39 mV | 172.26 mV (5.515 pF) |
| slow_cold | none | 801.53 mV | 793.70 mV | 2, 799.80 mV | 79.15 mV | not regained | 43.57 us | 269.42 mV | 291.05 mV (3.264 pF) |
| slow_cold | 2.5 pF | 801.53 mV | 793.58 mV | 2, 799.80 mV | 79.08 mV | not regained | 43.57 us | 158.11 mV | 164.81 mV (5.764 pF) |
| fast_hot | none | 805.54 mV | 796.37 mV | 1, 801.51 mV | 112.70 mV | 18.57 us | 16.67 us | 319.17 mV | 342.69 mV (2.772 pF) |
| fast_hot | 2.5 pF | 805.59 mV | 796.11 mV | 1, 800.81 mV | 112.92 mV | 16.67 us | 16.67 us | 175.47 mV | 180.19 mV (5.272 pF) |

The light-load mode is 1 in every run. The register adds one unit a period, and the array at the light-load code delivers only about a sixth of 2 mA with VOUT near ground, so VOUT falls below 10 mV within 10 ns of the up step and reaches its lowest a few tens of nanoseconds later (8.4 mV at tt, 7.8 mV at slow_cold, 9.2 mV at fast_hot, without added capacitance), where the sink's fold-back balances the array. The droop is therefore the whole output, and the 2.5 pF change it by less than 0.3 mV. VOUT returns as the code climbs, and mode 1 is regained after about one period for each unit between the two codes (229 units at tt, 163 at fast_hot). After the down step the array at the heavy-load code pulls VOUT to within 3 to 4 mV of VIN (896.5 mV at tt, 878.9 mV at slow_cold, 914.2 mV at fast_hot), so the overshoot is about VIN - VREF, and the code then falls by one unit a period.

At slow_cold the loop ends its slew at 2 mA in mode 2 with both capacitances and stays there until the down step, about 150 periods later. Without added capacitance the code cycles 456, 457, 458, 457, and the level of code 457 (799.801 mV 1 ns before the edges, against 799.602 and 800.000 mV) lies within microvolts of the comparator's threshold, so the decision there follows the decisions before it. This is the heavy-load case of the dense sweep and of the `loop` bench, reached from below. It is a miss of the mode row after a load step. At fast_hot without added capacitance the loop also runs a few periods of mode 2 after its first reversal at 2 mA, so mode 1 is regained about 2 us after the slew ends.

The edge fall lies 2.6 to 8.1 % below I t / 2 C at every run, which passes the hand check. The shortfall is the units' own current, which grows as VOUT falls. At tt the unit's table gives about 57 uA more per volt of fall, and with about 14 units on this takes back about 28 mV at the end of the edge against the 25.4 mV measured.

## Tests

`tests/test_loopdense.py` checks the point grid (twenty points a twentieth of a unit apart, twelve on the logarithmic scale, a unit just inside and past the first spread point, a unit current that is zero, negative or not a number), the grouping of codes just inside and past 4 units in both directions and at the segment size, the plan of every corner and cap, the mode comparison (equal and unequal modes in both orders, a mixed window), the counts with an unmeasured point, and the point lines written, parsed back and read from `tests/cases/loop_dense_log.txt`. A garbled line, a figure that is not a number, a line whose agreement contradicts its modes, a log without point lines, a missing log and an unknown cap fail.

`tests/test_loadstep.py` checks the droop and the overshoot on synthetic waveforms (a dip just before and just after the step, a dip after the step down, two dips and two peaks of unequal size in both orders, the settled mean), the regained window (16 alternating decisions that open at the last decision of the slew, 15 that do not, a window just inside and just past the end of the search, alternation before the step that does not count), the edge fall against a ramp into 3 pF (316.7 mV) and against half that capacitance (a factor of 2), the schedule of every corner and its hold against a hand calculation, and the sink's fold-back in the deck. A missing or non-finite VOUT, a window past the data, a deck without exactly one sink and a run outside signoff fail.
