# Closed-loop bench

The `loop` bench runs the regulator as one closed loop. The extracted `dldo_core` (array, output capacitor, comparator, clock and decision buffers, aux gate drive) is simulated at transistor level, and `ctrl` runs as its routed gate-level netlist in an XSPICE `d_cosim` instance under Icarus Verilog. The bench is the command `python3 -m dldo_sizer.loopbench`, which signoff starts once for each corner, load and mismatch sample of the rows `iq`, `load_range`, `mode`, `mode_prediction`, `ripple`, `dc_error` and `dc_error_mismatch`. It fills `benches/loop_trim.sp` and `benches/loop.sp` from `design/dldo.toml`, runs them in the run's own folder and prints the figures.

## Deck

| part | in the deck |
|---|---|
| core | the extracted `dldo_core` from signoff's netlist, the first instance of both decks |
| supplies | VIN and VDD of the corner, VSS at 0, VREF 0.8 V from an ideal source |
| load | an ideal current sink on VOUT, stepped inside the running loop, and an ideal capacitor of 0 or `max_load_cap_pf` |
| CLK | a 10 MHz pulse on the core's CLK pin with 0.2 ns edges |
| register inputs | CLK_REG and UP of the core, RST_N, MODE and PRESET through one adc_bridge (VDD / 2, 10 ps) |
| register | `ctrl_cosim`, a wrapper of `ctrl` with scalar ports, compiled with the routed `ctrl_top` and `ctrl_group` and the kit's cell models |
| gate lines | three dac_bridge instances of at most 32 lines, 0 to VDD, with the edge times of the register bench |
| code | a B source that sums the gate lines into the number of units on, read by the post processing only |

The bit order of a `d_cosim` vector port is most significant first, so the wrapper has scalar ports only. The instance holds 106 connections. Every digital input is driven to the opposite level at 5 ns and to its own level at 10 ns, because `d_cosim` sees no event at time 0. RST_N is low from 10 to 30 ns. MODE goes high 30 ns after rising edge 1, so the preset loads at edges 0 and 1 and the loop regulates from edge 2 on (edges at 50 ns + n 100 ns).

The kit's Verilog models delay only the sequential cells, so in the simulation a gate line follows CLK by exactly one flop delay. The wrapper is compiled with that delay set so that the gate line crosses VDD / 2 at the delay that the register bench measures on the extracted register (`design/register_timing.toml`, written by `python3 -m dldo_sizer.registerbench --timing FOLDER` from a sign-off run of that bench). The delay is the mean of the rising and falling gate lines, less the adc_bridge's 10 ps and half of the dac_bridge's ramp. A dac ramp has the measured 10 to 90 % time divided by 0.8.

| corner | CLK to gate line rise | CLK to gate line fall | 10 to 90 % rise | 10 to 90 % fall |
|---|---|---|---|---|
| tt | 3.649 ns | 3.440 ns | 0.789 ns | 0.366 ns |
| slow_cold | 5.591 ns | 4.925 ns | 1.370 ns | 0.400 ns |
| fast_hot | 2.712 ns | 2.551 ns | 0.683 ns | 0.328 ns |

The table is the register bench's `inside` run on the extracted `ctrl_top`, `ctrl_group` and `parray`, with the gate line loaded by its route in the assembled block (`signoff sim -j 3 signoff/dldo.toml register` on the commit that added the block's routes). Before that, with the route inside `ctrl` alone (ccde96a), the delays were 0.06 to 0.28 ns shorter and the rising edges 0.2 to 0.4 ns faster.

## Trim

The trim code is found once in each run, at 27 C with VDD 1.8 V and VIN 0.9 V, on the run's process and mismatch sample. `benches/loop_trim.sp` holds the same core with VOUT forced by a voltage source and every unit off. A threshold is found by bisection to 0.25 mV, one decision per transient with a 0.1 ns maximum step, which stops once UP has passed three quarters of its swing with the comparator's set line of that side high, or at 12 ns: at code 0 and at full scale within +-150 mV, then at the code that the two predict and its two neighbours within +-3 mV of the prediction. The code whose threshold lies nearest VREF is frozen. A search that ends on the edge of its bracket or meets an undecided decision fails the run. An offset beyond the trim range leaves the full code of the opposing sign, and the loop then shows the rest as DC error. The bracket is wide enough to measure the input pair of the unbalanced_pair fault (about -57 mV at code 0).

The sky130 models draw mismatch at parse time in the order of the instances, so the core is the first instance of both decks and a sample draws the same devices in the trim search and in the loop. The XSPICE elements draw nothing.

## Schedule and load points

At 0.1 mA a run holds two transients, one with no added capacitance and one with `max_load_cap_pf`. Each holds four load points a quarter of a fine unit apart (0.1 mA + k I_unit / 4, with I_unit the fine unit's current at VOUT = 0.8 V in the corner's table). At 2 mA a run holds one transient with no added capacitance, at 2 mA and one unit below. The preset is the coarse code nearest the code that `dldo_sizer/sampled.py` settles to at the first load, with the model's comparator at the threshold that the trim search left at 27 C. The first window opens 16 periods plus four after the number of periods that the preset lies from that code. Each point reads 32 periods, and the load then steps within 1 ns, 30 ns after the next rising edge, and settles for 16 periods before the next window. At 2 mA a unit moves VOUT by only 0.2 to 0.7 mV, so a small miss of the model's code (a threshold that drifts between 27 C and the corner, or a comparator far from VREF) can bring the first reversal too late for the first window. The segment is then run once more with the preset nearest the code at that reversal, and the run fails if the second transient is late again. The command log names every segment that ran twice.

## Figures

Each window is read by `dldo_sizer/decisions.py`. UP is sampled a quarter period after every rising CLK edge. Mixed run lengths, a window that opens with a run longer than four decisions, and fewer than 16 periods between the first reversal and the first window fail. A code at a sampling instant that is not within 0.05 of a whole number, or that reaches 0 or N, gives `regulated` = 0.

| figure | meaning |
|---|---|
| `regulated` | 1 when every point's decisions alternate and its code stays inside 0 to N |
| `mode` | 1 when every point runs mode 1; otherwise the greatest other mode, or 0 where a window holds no single mode |
| `mode_agree` | 1 when the measured mode of every point equals the mode of `sampled` at the same load, corner, capacitance and preset |
| `ripple_mv` | greatest peak-to-peak VOUT of the points, kickback and gate feedthrough included |
| `ripple_settled_mv` | greatest range of VOUT 1 ns before the rising edges, where the comparator samples it |
| `ripple_model_error` | greatest relative difference between `ripple_settled_mv` and the ripple of `sampled` |
| `dc_error_mv` | greatest magnitude of the window's mean VOUT minus 0.8 V |
| `iq_ua` | greatest I(VIN) + I(VDD) - I(load) of the core over a window |
| `trim_code` | the frozen trim code |

The sampled model holds no kickback and no gate feedthrough, so its ripple is compared with the settled range. The kickback shows as a dip of about 3 mV at each rising edge on the 4.5 pF of the core at tt.

## Sign-off figures

`signoff sim signoff/dldo.toml loop` on the extracted `dldo_core` at a3c9a13, on cores 2 to 5 of the shared 8-core machine. Each figure is the worst of the run's points.

| corner, load | mode | mode agrees | ripple | settled ripple | sampled | DC error | IQ | trim code | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0.1 mA | 1 | 1 | 16.05 mV | 8.48 mV | 8.49 mV | 3.53 mV | 3.24 uA | -3 | 434 s |
| tt, 2 mA | 1 | 1 | 2.50 mV | 0.42 mV | 0.42 mV | 0.35 mV | 3.27 uA | -3 | 178 s |
| slow_cold, 0.1 mA | 1 | 1 | 8.89 mV | 3.87 mV | 3.90 mV | 2.38 mV | 2.85 uA | -3 | 469 s |
| slow_cold, 2 mA | mixed | 0 | 1.58 mV | 0.20 mV | 0.19 mV | 0.23 mV | 2.86 uA | -3 | 172 s |
| fast_hot, 0.1 mA | 1 | 1 | 24.00 mV | 14.11 mV | 14.11 mV | 5.59 mV | 3.77 uA | -3 | 443 s |
| fast_hot, 2 mA | 1 | 1 | 3.87 mV | 0.70 mV | 0.72 mV | 1.31 mV | 3.78 uA | -3 | 147 s |
| tt, 0.1 mA, 6 mismatch samples | 1 | 1 | 15.64 to 16.40 mV | 8.15 to 8.83 mV | | 3.70 to 5.14 mV | 3.24 to 3.28 uA | -8 to 3 | 426 s each |

The settled ripple lies within 10 % of the sampled model at every corner (`ripple_model_error` 0.3 %, 9.7 % and 0.1 % at 0.1 mA, 0.1 %, 2.6 % and 2.0 % at 2 mA). On the mismatch samples it lies up to 20 % off, because the model holds the nominal unit and the toggling units of a sample differ from it. Against the amplitude of the describing function the settled ripple lies 2 to 22 % higher at 0.1 mA and 7 to 25 % higher at 2 mA, and 13 of the 30 corner points lie more than 15 % off. The describing function takes the pass device as a linear resistance VDS / I_load, while the sampled model and the loop follow the unit's tabulated I-V, and the df amplitude printed by the bench has two decimals, which at 2 mA (0.16 mV at slow_cold) is itself a few percent. A bound of 15 % therefore holds against the sampled model at every corner point but against the describing function at only 17 of the 30, and that is a miss. The peak-to-peak ripple is the settled ripple plus the comparator's kickback at the edges.

At slow_cold and 2 mA the first point (the row's load) mixed run lengths 1 and 2 (2 2 1 1 1 ... 1 2 2 1 1 2). The settled level of code 456 was 799.869 mV, within microvolts of the comparator's threshold with the code frozen at 27 C. At that level the comparator decided up at some edges and down at others, according to the decisions before, so Sum visited three levels. The point one unit below ran mode 1. The step at that point is 0.2 mV. A probe on a schematic-level core (below) showed the same at slow_cold, 0.103 mA and 2.5 pF, where a level lay within a fraction of a millivolt of the threshold. The sampled model has no comparator memory and decides a tie the same way every time, so it gives mode 1 at both points, and neither the `mode` row nor the `mode_prediction` row holds there.

## Probe runs

The figures below come from probe runs on a24d99a with a schematic-level core (the extracted `parray` and `cmp`, the schematic `cout` and the kit cells, without the core's own wiring), each on one core of the shared 8-core machine.

| corner, load, added C | mode | ripple | settled ripple | sampled | df | DC error | IQ | time |
|---|---|---|---|---|---|---|---|---|
| tt, 0.1 mA, none | 1 | 14.6 mV | 8.48 mV | 8.49 mV | 7.26 mV | 3.51 mV | 2.61 uA | 110 s |
| tt, 2 mA, none | 1 | 2.48 mV | 0.84 mV | 0.42 mV | 0.38 mV | 0.78 mV | 2.58 uA | 106 s with the trim |
| slow_cold, 0.1 mA, none and 2.5 pF | 1 at 7 points, mixed at 1 | 7.77 mV | 3.81 mV | 3.82 mV | 3.20 mV | 2.37 mV | 2.25 uA | 297 s |
| slow_cold, 2 mA, none | 1 | 1.29 mV | 0.20 mV | 0.19 mV | 0.16 mV | 0.17 mV | 2.25 uA | 102 s |
| fast_hot, 0.1 mA, none and 2.5 pF | 1 | 22.1 mV | 14.1 mV | 14.1 mV | 12.0 mV | 5.51 mV | 3.08 uA | 312 s |

The tt run at 2 mA stepped its load inside the first window in that probe (fixed since), which is where its settled ripple of two steps comes from. At slow_cold with 2.5 pF the fourth light point (0.10299 mA) put the settled level of code 25 at 800.58 mV, within a fraction of a millivolt of the comparator's threshold with the code frozen at 27 C. At that level the comparator decided up at some edges and down at others, so the runs mixed lengths 1 and 2 and neither the mode row nor the prediction holds there. The sampled model has no comparator memory, so it gives mode 1 at that load.

On the schematic-level core a transient cost about 5 s of CPU per simulated microsecond on one thread with a 1 ns maximum step, and the trim search 34 s. On the extracted core one tt window of 7 us took 61 s with ngspice's default sparse solver and 41 s with KLU, with the same time points and the same figures to four digits, so both decks use KLU (`.option klu`); the sign-off figures above were made before that change. A relative tolerance of 2e-3 saved another 9 % on that window but moved IQ by 0.7 %, and it was left out (see below). A 2 ns maximum step took 12 % less time on one tt window and changed no figure by more than 0.002 mV or 0.1 %.

Both decks were made cheaper again for the fault runs, which repeat the loop on three copies of the block. The loop deck now uses a 5 ns maximum step and ngspice's device bypass (`.option bypass=1`). On the first 4 us of the tt light-load deck (extracted core of a3c9a13, one thread) this took 16.9 s against 22.2 s, with 5556 time points against 6549. The VOUT samples 1 ns before each edge moved by at most 0.18 uV, the peak-to-peak VOUT of the last microsecond by +0.08 mV and IQ by +0.14 %. A relative tolerance of 2e-3 (ngspice's default is 1e-3) was tried as well and is not used. On the whole first light segment at tt (the deck of the sign-off run of 45c7685, 21.25 us, one core each, run side by side) the three settings compare as follows.

| deck options | CPU time | ripple of the four points | settled ripple | DC error | IQ |
|---|---|---|---|---|---|
| KLU, bypass, 5 ns step (the bench's) | 106 s | 15.737, 15.908, 16.144, 14.894 mV | 8.097, 8.288, 8.481, 7.384 mV | +1.711, -0.350, -2.415, +3.514 mV | 3.2349 to 3.2460 uA |
| KLU, 2 ns step, without bypass (before) | 135 s | 15.659, 15.851, 16.045, 14.831 mV | the same | +1.719, -0.342, -2.406, +3.520 mV | 3.2301 to 3.2437 uA |
| KLU, bypass, 5 ns step, reltol 2e-3 | 78 s | 15.665, 15.899, 16.070, 14.845 mV | the same | +1.704, -0.356, -2.427, +3.512 mV | 3.2102 to 3.2194 uA |

On that segment the tolerance moved the ripple by at most 0.07 mV, the DC error by at most 0.012 mV and IQ by -0.6 %, and left the settled ripple and the mode unchanged. In the clean-clone `.ci/run` of 166dd9a, which used it, two light-load points changed their mode against the runs without it: mismatch sample 1 at tt, 0.10377 mA with 2.5 pF ran mode 2 (15.66 mV settled ripple), and slow_cold at 0.1 mA with 2.5 pF mixed run lengths 1 and 2. The same decks with the default tolerance ran mode 1 at both points (mode 1, +4.91 mV DC error, and mode 1 at all four points of the slow_cold segment), so the tolerance decides the mode where a level lies close to the threshold, and the bench keeps the default. The loop deck keeps only the six vectors that the post processing reads (`.save`), which changes no number of the output and took 22.4 s against 29.2 s on the first 4 us of the tt light-load deck, run side by side on one core each. The trapezoidal method took 79 s on the same segment but raised IQ by 0.9 %, and it is not used. The trim deck's maximum step went from 20 ps to 0.1 ns, which cut the tt search from 54 s to 17 s. The thresholds of the five codes moved by at most 0.16 mV, less than the search's resolution, and the frozen code stayed -3.

A 10 ns maximum step in the loop deck was tried on six segments of the same run (two cores of the shared machine). It cut the accepted time points by only 4 to 5 % (for example 14,766 against 15,760 at slow_cold and 2 mA), because the quiet part of each period holds few points. At slow_cold and 2 mA it left the second point's figures within 0.002 mV and 0.1 % and the first point still mixing run lengths 1 and 2, in another order. It is not used.

The stop at the decision took the trim search of the slow_cold light-load run of c413ad1 from 28.3 s to 14.6 s on one core, with the same five thresholds to the last digit and the same code (-3).

Where the time goes was read from one `signoff run signoff/dldo.toml --only spec` of c413ad1 on six cores of the shared machine (10 min 32 s, 3535 s of user CPU), from the times of each run's files. A light-load run took 272 to 344 s, of which 16 to 26 s for the trim search and 120 to 184 s for each of its two segments. A heavy-load run took 80 to 83 s, of which 58 to 60 s for its one segment. No segment was run a second time. The nine light-load runs (three corners and six mismatch samples) hold about 90 % of the time. On the fast_hot 2 mA segment alone (`rusage all`, one core), device loading took 56.0 s of 84.8 s, factoring 9.6 s and solving 2.9 s, over 15,719 accepted and 5262 rejected time points with 71,890 iterations for 239 transistors, 10 MIM capacitors, 3969 extracted capacitors and the XSPICE instances. `perf` put 0.3 % of the time in Icarus Verilog and the code models. About 56 % of the accepted points lie in the 5 ns after each rising CLK edge (decision, register and gate lines) and 25 % in the 5 ns after each falling edge (the comparator's reset), and the rest of each period runs at the 5 ns maximum step.

With an XSPICE instance in the circuit ngspice lowers the truncation error tolerance `trtol` from 7 to 1 (its log says so). The control variable `xtrtol=7` keeps the default, and on the same fast_hot 2 mA segment it took 44.4 s against 84.8 s with 8927 accepted points. It moved IQ from 3.779 to 5.129 uA, the DC error from +1.30 to +0.62 mV, and the second point (1.98897 mA) from mode 1 with 0.70 mV of settled ripple to mode 2 with 1.41 mV, so the bench keeps ngspice's choice.

## Register at transistor level

Outside CI, `python3 -m dldo_sizer.loopwhole` runs the first point of one segment of the bench twice on the same extracted core with the same frozen trim code. With `--load light` (the default) the point is the first light-load point (0.1 mA, no added capacitance, the first of the four points), and with `--load heavy` it is the first point of the 2 mA segment, the row's load. The first run is the bench's own mixed-signal deck. In the second, `benches/loop_whole.sp` holds the extracted `ctrl_top` and the fine groups that switch, at transistor level, and every other group is replaced by the levels of its gate lines and boundary bits. The trim search runs once, before the first run, and the preset follows the threshold that it left, as in the loop bench. When the first reversal of the mixed-signal run comes too late for the window, that run is repeated once with the preset nearest the code reached, and the transistor-level run takes the moved preset. The command log then names the move.

The groups are chosen from the mixed-signal run. Every fine group that holds a bit which toggles from the last preset edge on, or within two codes of one, is taken, and so is the neighbour whose BELOW or ABOVE is such a bit. The fine code is the code less m times the preset's coarse code. At tt and 0.1 mA it runs from the preset's 25 down to a limit cycle between 12 and 13, so fine groups 0 and 1 are at transistor level. The second run fails when its own code moves a group that it holds at constant levels. No coarse group is simulated, so either run fails when its fine code leaves 0 to N_F, which only a coarse step can cause because the code moves by one at every edge. The mixed-signal run is checked before the transistor-level run starts.

The connections are those of the register bench's position runs: the same pin names and tie levels, the routes of `design/ctrl_wiring.toml` as loads, and PAT of each simulated group tied to the thermometer of the preset's fine code, which equals PAT_F of `ctrl_top` while no coarse step is due. `ctrl_top` takes CLK_REG and UP straight from the core. MODE and RST_N have the mixed-signal run's waveforms and reach the register through sky130_fd_sc_hd__buf_2, and PRESET is tied to the preset's coarse code. The gate lines of the simulated groups go straight to the core's GF pins, and the idle fine gate lines are held high above the code and low below it. The coarse gate lines below the preset's coarse code are held low and the others high, and C_BOTTOM and C_TOP_N follow that code (at 0.1 mA the coarse code is 0). The register has its own supplies, so `iq_ua` stays the core's.

| figure | meaning |
|---|---|
| `mixed_*`, `whole_*` | `mode`, `ripple_mv`, `ripple_settled_mv`, `dc_error_mv` and `dc_error_signed_mv` of the mixed-signal and the transistor-level run |
| `*_difference_mv` | transistor-level run less mixed-signal run, for the ripple, the settled ripple and the signed DC error |
| `agree` | 1 only when the modes are equal and the ripple and the signed DC error differ by at most 1 mV |
| `groups` | the number of fine groups at transistor level |
| `trim_cpu_s`, `mixed_cpu_s`, `whole_cpu_s` | CPU time of each ngspice run |

A window of mixed run lengths has mode 0 and still gives its ripple, settled ripple and DC error, so it is compared like any other. The mixed-signal figures are checked before the transistor-level run starts.

The light point is run by `signoff sim signoff/loop_whole.toml loop_whole --corner NAME` and the 2 mA point by the bench `loop_whole_heavy` of the same configuration, which passes `--load heavy`. That configuration includes `signoff/dldo.toml` and adds both benches with the extracted `dldo_core`, `ctrl_top` and `ctrl_group` and the kit's sky130_fd_sc_hd__buf_2. The buffer must be named, because the extraction of the core is flat and holds no kit subcircuit. Each bench has a limit of 180 minutes.

`tests/test_loopwhole.py` checks the points of both loads against the loop bench's segments, the deck (every pin connected, every net with one connection an output, the gate lines of the simulated groups on the core's pins, the levels of the idle groups and of PRESET at coarse codes 0 and 3 and at the 2 mA preset, the code expression, the route loads), the choice of groups at and beside the group boundaries, the code range read from a transient, the figures of a window with one mode and with mixed run lengths in both orders, a fine code at either end and one past it, a first reversal at the last edge in time and one edge later in both directions, the comparison just inside and past 1 mV in both orders, and the two benches of the configuration. It fails a load without a point, an unknown `--load`, a missing transient, a missing cell, an unknown pin, a choice of groups that misses the preset's code, a code between whole numbers and a missing or non-finite figure.

### Results

Each comparison ran at tt on one core of the shared machine, the stand-in on core 7 and the sign-off run on core 6.

| core netlist | run | mode | ripple | settled ripple | DC error | CPU |
|---|---|---|---|---|---|---|
| schematic-level stand-in | mixed-signal | 1 | 14.183 mV | 8.097 mV | +1.708 mV | 35 s |
| schematic-level stand-in | transistor level, fine groups 0 and 1 | 1 | 13.882 mV | 8.097 mV | +1.706 mV | 2581 s |
| extracted `dldo_core` | mixed-signal | 1 | 15.659 mV | 8.097 mV | +1.719 mV | 59 s |
| extracted `dldo_core` | transistor level, fine groups 0 and 1 | 1 | 15.550 mV | 8.097 mV | +1.715 mV | 2629 s |

The extracted rows come from `signoff sim signoff/loop_whole.toml loop_whole --corner tt` on aed426a (the core of 46bd309 merged), about 47 minutes in all. The trim search froze code -3 (-0.07 mV) and took 57 s more. The stand-in rows come from a call of `loopwhole.run` outside signoff on 892057d with the stand-in core of the probe runs above, the same extracted `ctrl_top` and `ctrl_group` as the sign-off run, and trim code -1. Both runs agree (`agree = 1`). The modes are equal, the ripple differs by -0.11 mV (stand-in -0.30 mV), the settled ripple by less than 0.001 mV and the DC error by -0.004 mV (stand-in -0.002 mV). The settled ripple is equal, so the difference in ripple lies in the peaks between the sampling instants, where the gate lines of the extracted groups have their own slopes and feedthrough in place of the dac_bridge's ramps. It was not traced further.

The transistor-level run of 6.85 us costs about 384 s of CPU per simulated microsecond on the extracted core (377 s on the stand-in) and holds about 2 GB of memory.

The other corners and the 2 mA point ran on the extracted core with the same configuration. Every figure below comes from the command log of one `signoff sim signoff/loop_whole.toml BENCH --corner NAME -j 1 --out build/signoff/RUN`, with the bench `loop_whole` at 0.1 mA and `loop_whole_heavy` at 2 mA, except the tt row at 0.1 mA, which is the run of aed426a above.

| corner, load | commit | preset | fine code | groups | run | mode | ripple | settled ripple | DC error | CPU | agree |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0.1 mA | aed426a | 0 | 12 to 25 | 0, 1 | mixed-signal | 1 | 15.659 mV | 8.097 mV | +1.719 mV | 59 s | 1 |
| | | | | | transistor level | 1 | 15.550 mV | 8.097 mV | +1.715 mV | 2629 s | |
| slow_cold, 0.1 mA | c413ad1 | 0 | 24 to 25 | 1 | mixed-signal | 1 | 8.795 mV | 3.709 mV | +1.526 mV | 31 s | 1 |
| | | | | | transistor level | 1 | 8.674 mV | 3.709 mV | +1.526 mV | 1200 s | |
| fast_hot, 0.1 mA | c413ad1 | 0 | 8 to 25 | 0, 1 | mixed-signal | 1 | 22.923 mV | 12.834 mV | +5.545 mV | 38 s | 1 |
| | | | | | transistor level | 1 | 22.680 mV | 12.834 mV | +5.555 mV | 2295 s | |
| tt, 2 mA | b8a08cc | 17 | 22 to 25 | 1 | mixed-signal | 1 | 2.543 mV | 0.422 mV | +0.349 mV | 26 s | 1 |
| | | | | | transistor level | 1 | 2.246 mV | 0.422 mV | +0.348 mV | 917 s | |
| slow_cold, 2 mA | 2453757 | 33 | 24 to 28 | 1 | mixed-signal | 0 (mixed lengths) | 1.604 mV | 0.397 mV | -0.192 mV | 32 s | 0 |
| | | | 24 to 27 | | transistor level | 1 | 1.286 mV | 0.199 mV | -0.230 mV | 868 s | |
| fast_hot, 2 mA | b8a08cc | 11 | 24 to 32 | 1, 2 | mixed-signal | 1 | 3.965 mV | 0.698 mV | +1.298 mV | 24 s | 1 |
| | | | | | transistor level | 1 | 3.603 mV | 0.698 mV | +1.297 mV | 1689 s | |

The fine code is the range at the sampling instants from the last preset edge on, and no run took a coarse step. The trim search froze code -3 at every corner (threshold -0.20 to +0.16 mV at 27 C) and took 12 to 18 s in the new runs. No mixed-signal run had to be repeated for a late first reversal. The light rows ran before the 2 mA change, whose preset follows the trimmed threshold, and that threshold moves no light-load window at these corners.

Five of the six points agree. At those the transistor-level ripple lies 0.11 to 0.36 mV below the mixed-signal one, the settled ripple within 0.001 mV and the DC error within 0.01 mV. At 2 mA the difference in ripple is 9 to 12 % of the mixed-signal ripple, against about 1 % at 0.1 mA, because the peak-to-peak ripple there is mostly kickback and gate feedthrough at the edges, where the two runs differ, and the settled ripple is a single unit step.

At slow_cold and 2 mA the two runs do not agree (`agree = 0`), because the modes differ. The mixed-signal run mixed run lengths 1 and 2 in its window (1 1 1 1 1 1 1 2 2 1 1 1 1 1 1 1 1 1 1 2 1 1 2 1 1 1), as the loop bench did at the same point (section Sign-off figures), and its settled ripple of 0.397 mV spans two unit steps. The transistor-level run ran mode 1 with a settled ripple of 0.199 mV, one step. The ripple differs by -0.317 mV, the settled ripple by -0.198 mV and the DC error by -0.038 mV. In the loop bench the settled level of this point lies within microvolts of the comparator's threshold, so a small difference such as the edges of the gate lines, which differ between the dac_bridge and the extracted groups, may decide the run lengths. That was not traced further. The first run of this point on b8a08cc stopped after its transistor-level run with "the mixed run gave no ripple_settled_mv", because a window of mixed run lengths gave no settled ripple then. 2453757 measures it in that case too and checks the mixed-signal figures before the transistor-level run starts, and the row above is the run on 2453757.

| run | CPU per simulated us | peak memory | signoff in all |
|---|---|---|---|
| one fine group (slow_cold 0.1 mA, tt and slow_cold 2 mA) | 154 to 212 s | 1.4 GiB | 15 min 30 s to 21 min 5 s |
| two fine groups (fast_hot 0.1 and 2 mA) | 284 to 317 s | 2.0 GiB | 28 min 55 s and 39 min 32 s |

Every run was pinned to cores 2 to 5 of the shared machine with one ngspice thread, beside up to three other runs of this work on the same cores. Peak memory is the greatest resident set of the run's processes.
