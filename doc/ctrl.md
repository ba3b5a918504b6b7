# Register `ctrl`

## Current

The `register` bench measures the VDD current of the whole register in a mode-1 limit cycle at 10 MHz, with the charge of its input pins included, and reports the worst of three code positions as `register.iq_ua`. It is a `[[bench]]` with a command in `signoff/dldo.toml`. For each corner, `python3 -m dldo_sizer.registerbench` fills the template `benches/register.sp` from `design/dldo.toml` and the port lists of the netlists that signoff supplies (the extracted `ctrl_top`, `ctrl_group` and `parray`, and the kit's `sky130_fd_sc_hd__clkbuf_4` and `sky130_fd_sc_hd__buf_2`). It then runs five ngspice decks in `$SIGNOFF_DIR`, two at a time with one thread each, and prints the figures.

### Method

Every run starts with an asynchronous reset and one period with MODE low, so the preset edge loads every transistor-level group. The decisions then alternate from the first period on (up first), and UP changes 5 ns after each rising edge of CLK, as the comparator's latch would drive it. The current is the charge that each supply delivers over periods 2 and 3 after the preset edge, divided by their length. Each window opens 30 ns after a rising edge, where no node moves. The run fails when the charge over periods 1 and 2 differs from it by more than 5 %, which would mean that the cycle has not settled. In every run so far the two agree within 0.02 %.

Only `ctrl_top` and the groups that switch at a position are at transistor level. The bench drives each group's PAT inputs with the code of its position, so the preset edge places the code directly and no shifting period is simulated. PAT is static in a limit cycle, so this changes none of the measured current. The groups that are not simulated are replaced by the levels of their boundary bits (BELOW, ABOVE, F_BOTTOM, F_TOP_N, C_BOTTOM and C_TOP_N) and of their gate lines.

| position | toggling bit | groups at transistor level | idle fine groups | idle coarse groups |
|---|---|---|---|---|
| inside a group | 25 (the preset's half code) | fine group 1 | 3 | 3 |
| group boundary | 31, the top bit of fine group 1 | fine groups 1 and 2 | 2 | 3 |
| next to a coarse step | 49, the top fine bit, in the partial group 3 | fine group 3 | 3 | 3 |

The coarse code is N_C / 2 (23) at every position, and PRESET carries it. In a mode-1 cycle the code moves between two values, so one bit toggles and exactly one group is clocked. At the boundary the neighbour's BELOW toggles, and that group is at transistor level for that reason.

Two small runs at each corner measure one idle group of each section, empty, with BELOW and ABOVE low. The fine one's clock gate receives a shifted clock at every edge and its UPQ toggles every period, while the coarse one is clocked only at the preset. Both inputs arrive through kit buffers on a supply of their own. In the first tt runs a full and an empty idle fine group differed by less than 0.1 %, so the empty group stands for both states. An ammeter at the fine group's CLK and UPQ pins reads the charge that one rising edge draws (13.1 fC at CLK and 13.7 fC at UPQ at tt). In the register the top block's drivers supply that charge from VDD, so each idle fine group adds the measured idle current and the pin charge per period. The counts are the number of groups of the section minus the active ones.

### Loads

| net | load in the bench | source of the figure |
|---|---|---|
| gate line of a simulated group | its unit in the extracted `parray` (gate and the array's own wiring) | `build/extracted/parray.spice` |
| gate line of a group that is not simulated | the same unit, held at its level by an ideal source | |
| GA0, GA1 | held high (the aux drive belongs to the core) | |
| GCLK_F, UPQ_F, LOAD_F, GCLK_C, UPQ_C, LOAD_C | 50 fF each, provisional | 0.2 fF/um over four group pitches |
| PAT_F and PAT_C lines, links between simulated groups | 10 fF each, provisional | 0.2 fF/um over one group pitch (46 um) |
| F_TOP_N from the top fine bit | 50 fF, provisional | |
| CLK and UP from the core | 50 fF each, provisional | |
| route from a gate output of `ctrl` to its unit | missing | not drawn |
| VIN, VOUT of the array | the corner's VIN and 0.8 V | |

The spine figures are placeholders until the extraction of the assembled `ctrl` is written. The bench reads `design/ctrl_wiring.toml` when it exists and then expects a `[register_bench_ff]` table with the classes `section`, `link`, `end`, `pattern` and `input` in fF. While the file is missing it prints `spine_provisional = 1`. At tt the provisional capacitors draw about 2.7 uA (CLK and GCLK_F 0.9 uA each, UP and UPQ_F 0.45 uA each), and F_TOP_N adds 0.45 uA at the step position. One toggling gate line charges once per cycle of two periods, so every 10 fF of missing route adds about 0.09 uA.

CLK and UP reach `ctrl_top` through a `sky130_fd_sc_hd__clkbuf_4` and a `sky130_fd_sc_hd__buf_2` on VDD. They stand for the planned core's clock and decision buffers. An unloaded copy of each buffer receives the same input on its own supply. The difference between the two currents is the charge of the CLK and UP pins and routes, and that difference is counted. The buffers' own current belongs to the core's `iq` row.

Every input that changes reaches an extracted cell through a kit buffer, every source edge is 0.2 ns, and the method is gear. No run at any corner stopped on a time step.

### Results

Made with `signoff sim build/probe.toml register` on 84092e3 plus this bench (`build/probe.toml` is `signoff/dldo.toml` with the bench entry), ngspice 45, extracted netlists. The parts are those of the worst position, and the table was written by `python3 -m dldo_sizer.registerbench --summary build/probe/spec/register`.

| corner | worst position | top | active groups | CLK and UP pins | idle fine groups | their pins | idle coarse groups | register | inside | boundary | step |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | boundary | 4.682 uA | 14.050 uA | 1.642 uA | 0.379 uA | 0.398 uA | 0.003 uA | 21.15 uA | 17.44 | 21.15 | 19.54 |
| slow_cold | boundary | 4.153 uA | 12.190 uA | 1.473 uA | 0.303 uA | 0.404 uA | 0.002 uA | 18.53 uA | 15.27 | 18.53 | 17.15 |
| fast_hot | boundary | 5.513 uA | 17.671 uA | 1.726 uA | 0.487 uA | 0.402 uA | 0.098 uA | 25.90 uA | 20.63 | 25.90 | 23.77 |

The row `iq_register` (at most 14 uA) is therefore not met at any corner. The groups dominate.

| corner | group 1 inside | group 1 at the boundary | group 2 at the boundary | group 3 at the step | one idle fine group | its pins | one idle coarse group |
|---|---|---|---|---|---|---|---|
| tt | 10.17 uA | 8.71 uA | 5.34 uA | 12.11 uA | 0.189 uA | 0.199 uA | 1.2 nA |
| slow_cold | 8.76 uA | 7.72 uA | 4.47 uA | 10.52 uA | 0.152 uA | 0.202 uA | 0.8 nA |
| fast_hot | 12.23 uA | 10.45 uA | 7.23 uA | 15.18 uA | 0.243 uA | 0.201 uA | 32.6 nA |

A clocked group draws 10 to 15 uA, against the 5 to 5.5 uA in the register budget of the architecture. Its 16 dfrtp_1 flops alone take 3.7 uA at tt from their clock pins (Liberty gives 0.041 pJ for the two clock edges of one flop). The direction line and its inverted copy each carry about 80 fF and toggle once per cycle, and every bit's next state is formed from GATE_N of its neighbours in NAND gates that these lines select. The NAND outputs toggle for the clear bits, so the current grows with the number of clear bits in the clocked group (group 3 at the step, with 14 clear bits, draws 2 uA more than group 1 inside, with 7). The code inside a group at its second bit would therefore draw about as much as the step position. At a boundary the upper neighbour is not clocked, but its enable rises for half a period after the lower group fills while UPQ is still high, so its direction line and NAND gates toggle as well (5.3 uA at tt).

### Hand check

`python3 -m dldo_sizer.registerhand` estimates the inside position at tt from the routed netlists of `ctrl_top` and `ctrl_group`, the tt_025C_1v80 Liberty of sky130_fd_sc_hd and the extracted capacitance of every net. An Icarus Verilog run of the two routed blocks with the kit's cell models and the bench's stimulus gives the rises and falls of every net in the read window. Each rise then draws C V, where C is the extracted wiring of the net plus the Liberty capacitance of the pins on it, and the provisional spine load or the unit's gate where the net leaves the block. Each transition of a cell pin adds the cell's internal energy at 0.05 ns input slew and the net's load, and every cell adds its leakage. The sky130 tables hold the energy of the load in the rise values and subtract it in the fall values, so a rise and a fall together give the internal energy alone.

| part | estimate | bench |
|---|---|---|
| `ctrl_top` | 4.03 uA | 4.46 uA |
| fine group 1 | 9.96 uA | 10.17 uA |
| CLK and UP pins | 1.69 uA | 1.64 uA |
| sum | 15.68 uA | 16.27 uA |

The ratio is 1.04. `tests/test_registerhand.py` runs the estimate on the built views and fails when the bench's sum lies outside 0.7 to 1.4 times the estimate, so a factor of two either way is caught. The estimate leaves out the array's own 3 fF on the toggling gate line and the short-circuit current of slow edges.

### Run cost

The fifteen runs of the three corners took 20 min 22 s of CPU in all, about 6.8 minutes a corner. A lone inside run at tt took 93 s on one core, and each run holds about 1.5 GB of memory. `signoff sim build/probe.toml register` for the three corners took 10 min 29 s under `taskset -c 2,3` (signoff ran two corners at once, each with two ngspice runs). `signoff run -j 2 signoff/dldo.toml --only spec` under `taskset -c 2,3` on 4b0b7a0 gave the same figures in 11 min 5 s, of which the spec check took 665 s, and leaves the row open as `signoff/pending` lists it. Saving only the supply currents halved the time of a run against saving every node, and a maximum step of 10 ns changed the charges by less than 1 % against 2 ns. The measures integrate the charge, because ngspice's `avg` measure extends a window to the next time point and read up to 4 % high.
