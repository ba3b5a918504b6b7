# Comparator noise and the loop

An ngspice transient holds no device noise, so the loop bench shows every decision of the comparator as if it were noiseless. At 2 mA one unit moves VOUT by only 0.2 to 0.7 mV, which is close to the comparator's own noise, so the noise is measured once on the extracted comparator and then fed back into the loop as an equivalent Gaussian source in series with VREF (the architecture, section Sizing relations, relation 6). Both runs are outside CI.

## Comparator

The StrongARM latch integrates the difference of the pair's drain currents on p and q from the rising CLK edge until the latch takes over. The decision is taken on that integrated charge, so the input-referred noise is the noise charge of the integration divided by the charge that a unit input moves. A white current of one-sided density S integrated over a time T has a variance of S T / 2, while the input moves the charge by gm T. The input-referred variance is therefore S / (2 gm^2 T), which is the white input density over a noise bandwidth of 1 / (2 T).

The gain and the noise change along the integration, so `python3 -m dldo_sizer.cmpnoise` measures them on the path that the comparator actually takes.

1. `benches/cmp_noise_phase.sp` runs one decision of the extracted `cmp` at code 0 with VREF and VFB at 0.8 V and 5 mV apart, and writes p, q, outa and outb.
2. The integration starts when CLK crosses VDD / 2. Its linear part ends when the common mode of outa and outb has fallen 50 mV below its peak, which is where the latch's nmos conduct. The peak, not VDD, is the reference, because the CLK edge lifts outa and outb about 0.15 V above VDD through the reset devices. The path is followed on to the time at which outa and outb have fallen as far as p and q had at that end, which is where the latch's pmos turn on.
3. `benches/cmp_noise.sp` holds a copy of the cell in which p, q, outa and outb are ports (`cmp_hold`), each held by a voltage source at its level at one of 24 instants on that path, with CLK high. A `.noise` analysis at each instant gives the density of the differential current into the p side (p and outa) less the q side, and its gain from VREF.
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
| `hand_uv`, `hand_ratio` | 4 kT (2/3) / (gm t_int), and `sigma_uv` over it |

### Results

Run P: `taskset -c 7 signoff sim -j 1 --out build/signoff/noise_cmp signoff/noise_comparator.toml noise --corner tt,slow_cold,fast_hot` at 77f924f, on the extracted cell, 24 s of wall time for the three corners. `design/comparator_noise.toml` was written from it by `python3 -m dldo_sizer.cmpnoise --write`.

| corner | sigma | sigma to pmos on | t_int | t to pmos on | gm | white density | gamma | flicker | window | hand (gamma 2/3) | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 284.4 uV | 198.4 uV | 0.374 ns | 0.807 ns | 0.903 mS | 7.79 nV/rtHz | 1.65 | 12.4 uV | 284.9 uV | 180.9 uV | 1.57 |
| slow_cold | 209.5 uV | 147.9 uV | 0.536 ns | 1.141 ns | 0.811 mS | 6.87 nV/rtHz | 1.48 | 9.3 uV | 210.0 uV | 140.5 uV | 1.49 |
| fast_hot | 370.1 uV | 256.6 uV | 0.287 ns | 0.621 ns | 0.934 mS | 8.88 nV/rtHz | 1.78 | 17.4 uV | 370.7 uV | 226.5 uV | 1.63 |

The gain and the white current hardly change along the linear part (0.91 to 0.88 mS and 7.00 to 7.03 pA/rtHz at tt), so the integral equals the window estimate `window_uv` to 0.2 %. That checks the integration and its bandwidth of 1 / (2 t_int), 1.34 GHz at tt.

The hand estimate 4 kT gamma / (gm t_int) with the long-channel gamma of 2/3 lies a factor 1.49 to 1.63 below the measured sigma. The difference lies in the density, not in the bandwidth. The kit's models give the 0.3 um lvt pair a white density of 2 x 4 kT gamma gm with gamma = 1.48 to 1.78, and the square root of gamma over 2/3 is 1.49 to 1.63, so the hand estimate with the kit's gamma equals the measured sigma to 0.1 %. An error of a factor 2 in the variance, such as a bandwidth of 1 / T in place of 1 / (2 T) or the noise of one side only, would move the sigma by a factor 1.41, so the comparison catches it.

The flicker noise of the pair has its corner near 300 kHz and rises faster than 1/f below it. At the ninth instant of the tt run (its spectrum is kept as `tests/cases/cmp_noise_spectrum.dat`) the density is 566 times the white level at 1 kHz, 3.2 times at 100 kHz and 1.14 times at 1 MHz. Above the white level it adds 9 to 17 uV rms between 1 kHz and the window's bandwidth, against 210 to 370 uV of white noise, so it is left out of the loop. Below a loop's read window of 32 periods it acts as a slow offset drift, far smaller than the residual of the trim.

Integrating on to the pmos turning on lowers the sigma by about 30 %. The loop takes the larger figure, because in that second part the latch's nmos already regenerate, so the charge is no longer a linear integral of the input and the held analysis overstates the gain.

## Loop with noise

`signoff/noise_dldo.toml` includes `signoff/dldo.toml` and adds the benches `loop_noise` and `loop_noise_seed2`, which run `python3 -m dldo_sizer.longloop --noise` with the seeds 1 and 2. The run is the loop bench's, with the schedule, the trim search and the figures of `doc/loop.md`, except that VREF is the source

    vreference vref 0 dc 0.8 trrandom(2 100n 0 SIGMA 0)

with SIGMA the corner's `sigma_uv` from `design/comparator_noise.toml`. trrandom draws a new Gaussian value every 100 ns from time 0 and holds it, so the value changes at every falling CLK edge, half a period away from the rising edge at which the comparator decides, and every decision sees one independent draw. The first 100 ns hold the DC value. The seed goes into the deck as `.option seed=N` on the line after the title, because ngspice keeps the first seed option that it reads and the model header brings its own. A seed gives the same sequence on every run. The trim search stays noiseless, as a production trim averages many decisions.

A window whose runs of equal decisions have mixed lengths is recorded with its ripple and DC error (mode 0) instead of ending the run, and the bench prints the count of complete runs of each length in its windows (`runs_1`, `runs_2`, `runs_longer`). The figures without noise come from the same command without `--noise` (`loop_long` of `signoff/crossings_dldo.toml`), on the same commit.
