# Comparator noise and the loop

An ngspice transient holds no device noise, so the loop bench shows every decision of the comparator as if it were noiseless. At 2 mA one unit moves VOUT by only 0.2 to 0.7 mV, which is close to the comparator's own noise, so the noise is measured once on the extracted comparator and then fed back into the loop as an equivalent Gaussian source in series with VREF (the architecture, section Sizing relations, relation 6). Both runs are outside CI.

## Comparator

The StrongARM latch integrates the difference of the pair's drain currents on p and q from the rising CLK edge until the latch takes over. The decision is taken on that integrated charge, so the input-referred noise is the noise charge of the integration divided by the charge that a unit input moves. A white current of one-sided density S integrated over a time T has a variance of S T / 2, while the input moves the charge by gm T. The input-referred variance is therefore S / (2 gm^2 T), which is the white input density over a noise bandwidth of 1 / (2 T).

The gain and the noise change along the integration, so `python3 -m dldo_sizer.cmpnoise` measures them on the path that the comparator actually takes. It is the bench `noise` of `signoff/noise_comparator.toml`, which includes `signoff/crossings_comparator.toml` and so reaches the crossings too.

1. `benches/cmp_noise_phase.sp` runs one decision of the extracted `cmp` at code 0 with VREF and VFB at 0.8 V and 5 mV apart, and writes p, q, outa and outb.
2. The integration starts when CLK crosses VDD / 2. Its linear part ends when the common mode of outa and outb has fallen 50 mV below its peak, which is where the latch's nmos conduct. The peak, not VDD, is the reference, because the CLK edge lifts outa and outb about 0.15 V above VDD through the reset devices. The path is followed on to the time at which outa and outb have fallen as far as p and q had at that end, which is where the latch's pmos turn on.
3. `benches/cmp_noise.sp` holds a copy of the cell in which p, q, outa and outb are ports (`cmp_hold`), each held by a voltage source at its level at one of 24 instants on that path, with CLK high. A `.noise` analysis at each instant gives the density of the differential current into the p side (p and outa) less the q side, and its gain from VREF. A change of VREF alone moves that difference by gm, as a differential input does, because the move of the tail node cancels in the difference.
4. The white density is read at 1 GHz and the gain at 1 MHz. The input-referred sigma is the square root of the integral of S / 2 over time, divided by the integral of the gain, both from the start of the integration to its end.

The held sources leave only the pair and the tail free, so the analysis holds the pair's thermal and flicker noise and nothing of the latch in its linear part. The reset noise of p and q is not included. It adds 2 kT / C_p divided by the square of the integration's gain gm t_int / C_p, which at tt and C_p near 20 fF is about 40 uV rms, 2 % of the variance.

| figure | meaning |
|---|---|
| `sigma_uv` | input-referred sigma, integration to the latch's nmos turning on, used for the loop |
| `sigma_regen_uv` | the same, integration on to the latch's pmos turning on |
| `t_int_ns`, `t_regen_ns` | time from the CLK edge to those two ends |
| `gm_ms` | mean gain from VREF to the differential current over the linear part |
| `white_nv` | white input-referred density a quarter of the way along the path |
| `gamma` | the pair's excess noise factor there, from S = 2 x 4 kT gamma gm |
| `flicker_ratio` | density at 1 MHz over the white density there |
| `flicker_uv` | input-referred rms of the density above the white level, from 1 kHz to 1 / (2 t_int) |
| `window_uv` | `white_nv` over the bandwidth 1 / (2 t_int) |
| `hand_uv`, `hand_ratio` | the square root of 4 kT (2/3) / (gm t_int), and `sigma_uv` over it |

### Results

Run P: `taskset -c 7 signoff sim -j 1 --out build/signoff/noise_cmp signoff/noise_comparator.toml noise --corner tt,slow_cold,fast_hot` at 77f924f, on the extracted cell, 24 s of wall time for the three corners. Run P2 repeated it with the six crossings of `doc/crossings.md` (`--out build/signoff/noise_cmp_all --corner tt,slow_cold,fast_hot,sf_cold_vinlow,ff_cold_vinhigh,fs_cold_vinhigh,ff_hot_low,ff_rchigh,ss_rclow` at 8894d31, 31 s) and gave the same figures at the three corners. `design/comparator_noise.toml` was written from run P2 by `python3 -m dldo_sizer.cmpnoise --write`.

| corner | sigma | sigma to pmos on | t_int | t to pmos on | gm | white density | gamma | flicker | window | hand (gamma 2/3) | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 284.4 uV | 198.4 uV | 0.374 ns | 0.807 ns | 0.903 mS | 7.79 nV/rtHz | 1.65 | 12.4 uV | 284.9 uV | 180.9 uV | 1.57 |
| slow_cold | 209.5 uV | 147.9 uV | 0.536 ns | 1.141 ns | 0.811 mS | 6.87 nV/rtHz | 1.48 | 9.3 uV | 210.0 uV | 140.5 uV | 1.49 |
| fast_hot | 370.1 uV | 256.6 uV | 0.287 ns | 0.621 ns | 0.934 mS | 8.88 nV/rtHz | 1.78 | 17.4 uV | 370.7 uV | 226.5 uV | 1.63 |
| sf_cold_vinlow | 240.9 uV | 168.9 uV | 0.273 ns | 0.583 ns | 1.220 mS | 5.63 nV/rtHz | 1.50 | 12.2 uV | 241.3 uV | 160.6 uV | 1.50 |
| ff_cold_vinhigh | 232.7 uV | 163.4 uV | 0.285 ns | 0.609 ns | 1.238 mS | 5.56 nV/rtHz | 1.48 | 12.1 uV | 233.1 uV | 156.0 uV | 1.49 |
| fs_cold_vinhigh | 208.5 uV | 144.9 uV | 0.492 ns | 1.086 ns | 0.874 mS | 6.56 nV/rtHz | 1.46 | 9.2 uV | 209.3 uV | 141.3 uV | 1.48 |
| ff_hot_low | 356.1 uV | 250.5 uV | 0.350 ns | 0.741 ns | 0.838 mS | 9.43 nV/rtHz | 1.80 | 14.7 uV | 356.4 uV | 216.5 uV | 1.65 |
| ff_rchigh | 295.7 uV | 206.8 uV | 0.296 ns | 0.634 ns | 1.053 mS | 7.21 nV/rtHz | 1.65 | 14.6 uV | 296.1 uV | 188.2 uV | 1.57 |
| ss_rclow | 273.9 uV | 190.8 uV | 0.474 ns | 1.027 ns | 0.764 mS | 8.46 nV/rtHz | 1.64 | 11.3 uV | 274.5 uV | 174.6 uV | 1.57 |

The gain and the white current hardly change along the linear part (0.91 to 0.88 mS and 7.00 to 7.03 pA/rtHz at tt), so the integral equals the window estimate `window_uv` to 0.4 % at every corner. That checks the integration and its bandwidth of 1 / (2 t_int), 1.34 GHz at tt.

The hand estimate 4 kT gamma / (gm t_int) with the long-channel gamma of 2/3 lies a factor 1.48 to 1.65 below the measured sigma. The difference lies in the density, not in the bandwidth. The kit's models give the 0.3 um lvt pair a white density of 2 x 4 kT gamma gm with gamma = 1.46 to 1.80, and the square root of gamma over 2/3 is 1.48 to 1.65, so the hand estimate with the kit's gamma equals the measured sigma to 0.2 %. An error of a factor 2 in the variance, such as a bandwidth of 1 / T in place of 1 / (2 T) or the noise of one side only, would move the sigma by a factor 1.41, so the comparison catches it.

The flicker noise of the pair has its corner near 300 kHz and rises faster than 1/f below it. At the ninth instant of the tt run (its spectrum is kept as `tests/cases/cmp_noise_spectrum.dat`) the density is 566 times the white level at 1 kHz, 3.2 times at 100 kHz and 1.14 times at 1 MHz. Above the white level it adds 9 to 17 uV rms between 1 kHz and the window's bandwidth, against 208 to 370 uV of white noise, so it is left out of the loop. Below a loop's read window of 32 periods it acts as a slow offset drift, far smaller than the residual of the trim.

Integrating on to the pmos turning on lowers the sigma by about 30 %. The loop takes the larger figure, because in that second part the latch's nmos already regenerate, so the charge is no longer a linear integral of the input and the held analysis overstates the gain.

## Loop with noise

`signoff/noise_dldo.toml` includes `signoff/crossings_dldo.toml`, and so the crossings, and adds the benches `loop_noise` and `loop_noise_seed2`, which run `python3 -m dldo_sizer.longloop --noise` with the seeds 1 and 2. The run is the loop bench's, with the schedule, the trim search and the figures of `doc/loop.md`, except that VREF is the source

    vreference vref 0 dc 0.8 trrandom(2 100n 0 SIGMA 0)

with SIGMA the corner's `sigma_uv` from `design/comparator_noise.toml`. trrandom draws a new Gaussian value every 100 ns from time 0 and holds it, so the value changes at every falling CLK edge, half a period away from the rising edge at which the comparator decides, and every decision sees one independent draw. The first 100 ns hold the DC value. The seed goes into the deck as `.option seed=N` on the line after the title, because ngspice keeps the first seed option that it reads and the model header brings its own. A seed gives the same sequence on every run. The trim search stays noiseless, as a production trim averages many decisions.

A window whose runs of equal decisions have mixed lengths is recorded with its ripple and DC error (mode 0) instead of ending the run, and the bench prints the count of complete runs of each length in its windows (`runs_1`, `runs_2`, `runs_longer`). The figures without noise come from the same command without `--noise` (`loop_long` of `signoff/crossings_dldo.toml`), on the same commit.

### Results at the three corners

All runs were made on the extracted `dldo_core` with `--samples 0`, one ngspice thread and `taskset -c 7` unless named. The rows without noise are `loop_long` of `signoff/crossings_dldo.toml`, the rows with noise `loop_noise` (seed 1) and `loop_noise_seed2` (seed 2) of `signoff/noise_dldo.toml`. Each figure is the worst of the run's points, the DC error is the signed value of the largest magnitude, and the run lengths count the complete runs of equal decisions over all the run's windows.

| corner, load | noise | mode | ripple | settled ripple | DC error | IQ | runs of 1 / 2 / more | run |
|---|---|---|---|---|---|---|---|---|
| tt, 2 mA | none | 1 | 2.54 mV | 0.42 mV | +0.35 mV | 3.28 uA | 60 / 0 / 0 | T0 |
| tt, 2 mA | 284.4 uV, seed 1 | mixed | 3.42 mV | 1.27 mV | +0.59 mV | 3.04 uA | 28 / 11 / 3 | T1 |
| tt, 2 mA | 284.4 uV, seed 2 | mixed | 3.43 mV | 1.27 mV | +0.69 mV | 3.04 uA | 22 / 17 / 1 | T2 |
| tt, 0.1 mA | none | 1 | 16.14 mV | 8.48 mV | +3.53 mV | 3.25 uA | 240 / 0 / 0 | T0 |
| tt, 0.1 mA | 284.4 uV, seed 1 | mixed at 1 of 8 points | 23.33 mV | 15.70 mV | +3.52 mV | 3.24 uA | 230 / 5 / 0 | T1 |
| tt, 0.1 mA | 284.4 uV, seed 2 | mixed at 1 of 8 points | 23.33 mV | 15.70 mV | +3.52 mV | 3.24 uA | 228 / 6 / 0 | T3 |
| slow_cold, 2 mA | none | mixed | 1.60 mV | 0.40 mV | -0.23 mV | 2.86 uA | 52 / 4 / 0 | E0 |
| slow_cold, 2 mA | 209.5 uV, seed 1 | mixed | 1.98 mV | 0.80 mV | -0.18 mV | 2.64 uA | 22 / 15 / 2 | E1 |
| slow_cold, 0.1 mA | none | 1 | 8.93 mV | 3.87 mV | +2.37 mV | 2.85 uA | 240 / 0 / 0 | E2 |
| slow_cold, 0.1 mA | 209.5 uV, seed 1 | mixed at 1 of 8 points | 12.48 mV | 7.39 mV | +1.68 mV | 2.85 uA | 228 / 6 / 0 | E3 |
| fast_hot, 2 mA | none | 1 | 3.96 mV | 0.70 mV | +1.31 mV | 3.78 uA | 60 / 0 / 0 | E0 |
| fast_hot, 2 mA | 370.1 uV, seed 1 | mixed | 5.41 mV | 2.11 mV | +1.26 mV | 3.59 uA | 28 / 15 / 0 | E1 |
| fast_hot, 0.1 mA | none | 1 | 24.16 mV | 14.11 mV | +5.58 mV | 3.77 uA | 240 / 0 / 0 | E2 |
| fast_hot, 0.1 mA | 370.1 uV, seed 1 | mixed at 1 of 8 points | 35.42 mV | 25.44 mV | +5.58 mV | 3.75 uA | 216 / 12 / 0 | E3 |
| fast_hot, 0.1 mA | 370.1 uV, seed 2 | mixed at 1 of 8 points | 35.45 mV | 25.44 mV | +5.58 mV | 3.75 uA | 220 / 10 / 0 | T3 |

| run | command | commit | wall time |
|---|---|---|---|
| T0 | `signoff sim -j 1 --samples 0 --out build/signoff/clean_tt signoff/crossings_dldo.toml loop_long --corner tt --at iload=2m,0.1m` | 23a59ce | 4 min 11 s |
| T1 | `signoff sim -j 1 --samples 0 --out build/signoff/noise_tt signoff/noise_dldo.toml loop_noise --corner tt --at iload=2m,0.1m` | 160b6c4 | 4 min 6 s |
| T2 | `signoff sim -j 1 --samples 0 --out build/signoff/noise_tt_seed2 signoff/noise_dldo.toml loop_noise_seed2 --corner tt --at iload=2m` | 23a59ce | 59 s |
| T3 | `signoff sim -j 1 --samples 0 --out build/signoff/noise_light_seed2 signoff/noise_dldo.toml loop_noise_seed2 --corner tt,fast_hot --at iload=0.1m`, on core 1 | 23a59ce | 8 min 19 s |
| E0 | `signoff sim -j 1 --samples 0 --out build/signoff/clean_ext_2m signoff/crossings_dldo.toml loop_long --corner slow_cold,fast_hot --at iload=2m` | 23a59ce | 2 min 3 s |
| E1 | `signoff sim -j 1 --samples 0 --out build/signoff/noise_ext_2m signoff/noise_dldo.toml loop_noise --corner slow_cold,fast_hot --at iload=2m` | 23a59ce | 2 min 37 s |
| E2 | `signoff sim -j 1 --samples 0 --out build/signoff/clean_ext_light signoff/crossings_dldo.toml loop_long --corner slow_cold,fast_hot --at iload=0.1m` | 23a59ce | 6 min 30 s |
| E3 | `signoff sim -j 1 --samples 0 --out build/signoff/noise_ext_light signoff/noise_dldo.toml loop_noise --corner slow_cold,fast_hot --at iload=0.1m` | 23a59ce | 6 min 32 s |

Run T1 at 2 mA was repeated at 23a59ce (`--out build/signoff/noise_tt_repeat`) and printed every figure to the last digit, so the seed fixes the run. The figures without noise lie within 0.16 mV of the sign-off table in `doc/loop.md` (a3c9a13), whose runs predate the deck options described there, except the settled ripple at slow_cold and 2 mA (0.40 against 0.20 mV). `loop_long` also measures the settled ripple in a window of mixed runs, which the loop bench leaves out.

### Crossings at 2 mA

Run X1: `taskset -c 7 signoff sim -j 1 --samples 0 --out build/signoff/noise_cross_2m signoff/noise_dldo.toml loop_noise --corner sf_cold_vinlow,ff_cold_vinhigh,fs_cold_vinhigh,ff_hot_low,ff_rchigh,ss_rclow --at iload=2m` at e5f42e4, 7 min 57 s, with each crossing's own sigma from run P2. The figures without noise are those of run L in `doc/crossings.md`.

| corner | sigma | mode without noise | with noise | ripple | settled ripple without / with | DC error | runs of 1 / 2 / more |
|---|---|---|---|---|---|---|---|
| sf_cold_vinlow | 240.9 uV | mixed | mixed | 2.69 mV | 0.35 / 0.86 mV | +0.91 mV | 25 / 12 / 3 |
| ff_cold_vinhigh | 232.7 uV | 1 | mixed | 4.19 mV | 0.75 / 1.51 mV | +0.91 mV | 52 / 4 / 0 |
| fs_cold_vinhigh | 208.5 uV | 1 | mixed | 3.80 mV | 0.75 / 1.50 mV | +0.19 mV | 35 / 12 / 0 |
| ff_hot_low | 356.1 uV | 1 | mixed | 3.58 mV | 0.32 / 1.60 mV | +0.33 mV | 19 / 14 / 3 |
| ff_rchigh | 295.7 uV | 1 | mixed | 3.92 mV | 0.50 / 1.50 mV | +0.82 mV | 29 / 9 / 4 |
| ss_rclow | 273.9 uV | 1 | mixed | 3.26 mV | 0.34 / 1.35 mV | +0.44 mV | 26 / 12 / 3 |

Mode 1 breaks at 2 mA at every crossing as well, and the ripple and the DC error stay under 4.2 mV and 0.92 mV.

### Crossings at 0.1 mA

Run X2 ran the light load at the crossings in two halves at 855fa7c, `taskset -c 7 signoff sim -j 1 --samples 0 --out build/signoff/noise_cross_light_a signoff/noise_dldo.toml loop_noise --corner sf_cold_vinlow,ff_cold_vinhigh,fs_cold_vinhigh --at iload=0.1m` (10 min 12 s) and the same with `taskset -c 1`, `--out build/signoff/noise_cross_light_b` and `--corner ff_hot_low,ff_rchigh,ss_rclow` (9 min 37 s).

| corner | mode with noise | points broken | ripple | settled ripple without / with | DC error | runs of 1 / 2 / more |
|---|---|---|---|---|---|---|
| sf_cold_vinlow | mixed | 0.1 mA without and 0.10085 mA with the added C | 13.72 mV | 3.44 / 6.60 mV | +2.88 mV | 218 / 11 / 0 |
| ff_cold_vinhigh | 1 | none | 23.00 mV | 14.77 / 14.77 mV | +6.71 mV | 240 / 0 / 0 |
| fs_cold_vinhigh | 1 | none | 21.74 mV | 14.54 / 14.54 mV | +6.41 mV | 240 / 0 / 0 |
| ff_hot_low | mixed | 0.10185 mA with and without the added C | 19.86 mV | 6.61 / 12.29 mV | +2.71 mV | 224 / 8 / 0 |
| ff_rchigh | mixed | 0.1 mA with and without the added C | 27.63 mV | 10.90 / 19.82 mV | +3.85 mV | 218 / 10 / 0 |
| ss_rclow | mixed | 0.10438 mA with the added C | 17.13 mV | 6.62 / 12.68 mV | +3.71 mV | 216 / 12 / 0 |

At four of the six crossings one or two light points break into stretches of mode 2, as at the three corners, and here also with the added capacitance. The strongest units (ff and fs at -40 C), whose step is largest, keep mode 1. The largest ripple, 27.6 mV at ff_rchigh, stays 12.4 mV under the row.

### Where mode 1 breaks

At 2 mA mode 1 breaks at every corner with the noise. A unit moves VOUT by 0.2 to 0.7 mV there (the settled ripple without noise), while the comparator's sigma is 0.21 to 0.37 mV, about one step. A wrong decision every few periods turns a run of one into a run of two or three, and the settled ripple doubles to triples (1.27 mV against 0.42 mV at tt, 2.11 mV against 0.70 mV at fast_hot). The peak-to-peak ripple stays under 5.5 mV and the DC error under 1.3 mV, far inside the rows of 40 mV and 15 mV. The decisions dither by a unit or two about the balance point, which on silicon is the expected behaviour at full load, so the mode-1 rows of the loop bench at 2 mA hold only for the noiseless simulation and are not claimed for silicon.

At 0.1 mA the step is 3.9 to 14 mV, ten to forty times the sigma, and seven of the eight points of each run keep mode 1 with unchanged figures. One point each breaks, always without the added capacitance: 0.10377 mA at tt, 0.10299 mA at slow_cold and 0.10828 mA at fast_hot. Seed 2, run at tt and fast_hot, breaks the same points. In those windows the loop leaves mode 1 for stretches of runs of two (for example 2 2 1 1 2 2 2 2 2 2 2 2 2 1 1 1 1 2 at fast_hot), which is a mode-2 cycle with about twice the settled ripple (25.44 mV against 14.11 mV at fast_hot), and returns. The loop without noise keeps mode 1 at these points with DC errors of -2.42, +2.37 and -4.59 mV. The likely cause is that a mode-2 cycle also exists at these loads and a few wrong decisions in a row move the loop onto it; it was not traced further. The ripple reaches 35.4 mV at fast_hot, 4.6 mV under the row's 40 mV, and the DC error does not change.

The listed cases, with the figures of seed 1:

| case | load | ripple | settled ripple | DC error | mode |
|---|---|---|---|---|---|
| tt | 2 mA | 3.43 mV | 1.27 mV | +0.69 mV | mixed 1, 2, 3 |
| slow_cold | 2 mA | 1.98 mV | 0.80 mV | -0.18 mV | mixed 1, 2, 3 |
| fast_hot | 2 mA | 5.41 mV | 2.11 mV | +1.26 mV | mixed 1, 2 |
| tt | 0.10377 mA, no added C | 23.33 mV | 15.70 mV | -0.96 mV | mixed 1, 2 |
| slow_cold | 0.10299 mA, no added C | 12.48 mV | 7.39 mV | +1.68 mV | mixed 1, 2 |
| fast_hot | 0.10828 mA, no added C | 35.42 mV | 25.44 mV | +1.73 mV | mixed 1, 2 |
