# Planted faults

Two faults of the specification are planted in copies of the project by `signoff`. Each is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. The `[[fault]]` entries of `signoff/dldo.toml` apply it to a copy, run `make views` there, which builds every layout and schematic from the patched sources and copies the regenerated schematics over the committed ones, and then simulate the one row that the entry names on the copy's extracted `dldo_core`.

| entry | patch | row | expected |
|---|---|---|---|
| `beta1_mode` | `tests/faults/beta1.patch` | `mode` | fails: the copy runs mode 2 |
| `beta1_ripple` | `tests/faults/beta1.patch` | `ripple` | passes on the copy, a listed miss |
| `unbalanced_pair` | `tests/faults/unbalanced_pair.patch` | `dc_error` | fails: the trim cannot cancel the offset |

## One auxiliary unit

`beta1.patch` sets `beta = 1` in `design/dldo.toml`. The copy's `parray` then holds one aux unit (GA0), and the core drives it from the latch's UPB as before. The register, the comparator and the capacitor are unchanged, so `make views` leaves `ctrl` alone (its netlist writer keeps an unchanged file's time) and rebuilds the array, the core and the block.

In the regime of the sizing, tau is far shorter than T_S, so each level of the output settles within the period. With beta = 2 the output alternates between the levels of D + 1 and D + 2 units (mode 1). With beta = 1 the loop runs mode 2, and its levels also lie one unit step apart, so the ripple is the same (the architecture, section Sizing relations, relation 4).

The hand check is the tool's own prediction, which the loop bench prints beside each measured point. `python3 -m dldo_sizer.loopbench --predict --sizes FILE` prints the model's mode and ripple at every point of the bench. On `design/dldo.toml` with `beta = 1` (at 980f26b) it gives mode 2 at all 30 points, with the same sampled ripple as beta = 2 to 0.01 mV: 7.36 to 8.49 mV at tt and 0.1 mA, 3.67 to 3.90 mV at slow_cold and 12.83 to 14.11 mV at fast_hot.

## Unbalanced input pair

`unbalanced_pair.patch` draws both devices of the VREF side of the input quad (`xina1`, `xina2`) 2 um wide in place of 4 um, in the schematic generator and through it in the layout. The comparator generator sizes the rows of the quad by its widest device, so the patched quad is still drawn without overlap.

At the start of integration the tail switch is on and both drains are precharged to VDD, so both sides of the pair are saturated with their sources at the tail node. An operating point of the tail switch and the pair with the kit's models at tt and 27 C (`benches/pair_offset.sp`) gives a tail voltage of 0.11 V, VGS = 0.69 V and a threshold with body effect of 0.571 to 0.575 V (L = 0.3 um), so VOV is about 0.115 to 0.119 V. In the square law the two sides carry equal current when (W / 2) VOV,A^2 = W VOV,B^2, so the threshold of VOUT moves by -(sqrt(2) - 1) VOV,B = -48 to -49 mV. The same balance solved with the kit's device models, by the DC sweep of VFB in the same deck with both drains at VDD, gives -62.9 mV. The deck runs as `sed "s|@pdk_root@|$PDK_ROOT|" benches/pair_offset.sp > build/pair_offset.sp && ngspice -b build/pair_offset.sp`.

The trim reaches about 30 mV at tt (code 31 moves the threshold by 30.2 mV on the extracted core at 27 C), so by these estimates the copy keeps 18 to 33 mV of offset after trim, more than the 15 mV of the DC-error row.

## Results

The figures below come from `signoff run -j 4 signoff/dldo.toml -v` at 45c7685 on cores 2 to 5 (32 min 21 s of wall time, 1052 s of it in the faults check), and the clean-clone `.ci/run` of the same commit under `taskset -c 0,1` gave the same figures (1876 s in the faults check). Both ended SIGNOFF OPEN with every failing item on the pending list.

| entry | verdict of the check | figures on the copy | figures without the fault |
|---|---|---|---|
| `beta1_mode` | not counted: the mode row fails without the fault (slow_cold, 2 mA) | mode 2 at five runs, mixed run lengths (mode 0) at tt and 2 mA | mode 1 at five runs, mixed at slow_cold and 2 mA |
| `beta1_ripple` | not caught | ripple 1.47 to 23.29 mV, worst at fast_hot and 0.1 mA | ripple 1.60 to 24.18 mV, worst at fast_hot and 0.1 mA |
| `unbalanced_pair` | caught by `spec:dc_error` | DC error 22.75 to 32.45 mV at all six runs, worst at fast_hot and 0.1 mA | DC error 0.23 to 5.59 mV |

Both open entries stand in `signoff/pending`. The beta = 1 copy fails the mode row at every run, so it would be caught once the row passes without the fault. Its ripple stays within 1 mV of the design's at every corner and load, as the analysis expects.

### Hand checks against the runs

| figure | by hand or model | measured on the copy |
|---|---|---|
| mode of the beta = 1 copy at the 30 points | 2 at every point (`loopbench --predict`) | 2 at every point of five runs; at tt and 2 mA the runs mixed lengths 2 and 1 |
| threshold shift of the unbalanced pair at tt | -48 to -49 mV (square law), -62.9 mV (DC solve with the kit's models) | -52.7 mV: -56.6 mV at code 0 on the copy against -3.9 mV on the design, in the trim search of the tt run |
| the same at the process of slow_cold and fast_hot, 27 C | | -51.7 mV and -54.2 mV |
| threshold left after trim | about 30 mV of trim at tt, so -18 to -33 mV | -24.5 mV at tt, -25.7 mV and -23.2 mV at the other two, with code -31 |

The measured shift lies 7 to 10 % above the square law and 16 % below the DC solve, which takes the pair's current at the start of integration and leaves out the regeneration. At 2 mA the first reversal came later than the schedule allows, at code 202 at tt, where the model with the trimmed threshold settles near 198.5 from preset 13, and at code 365 at slow_cold. Both segments therefore ran a second time from the preset nearest the code reached (`doc/loop.md`, section Schedule and load points). No run of the design without the fault needed a second transient.
