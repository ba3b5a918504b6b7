# dldo_sizer and the SKY130 D-LDO

This project holds two parts that are built and checked together. `dldo_sizer` is a Python tool that predicts the limit cycle oscillation (LCO) of a digital LDO with a sampled comparator, a bidirectional shift-register integrator and beta auxiliary units driven straight from the comparator, and it sizes the unit PMOS, the output capacitor and the comparator's trim range. `dldo` is a SKY130 D-LDO (0.9 V in, 0.8 V out, beta = 2) sized by the tool, drawn by the project's own klayout.db generators and router, and signed off after extraction.

The analysis follows "Limit Cycle Oscillation Reduction for Digital Low Dropout Regulators" (Huang et al., IEEE TCAS-II, 2016), Sections II and III.

## Status

The StrongARM comparator `cmp`, the power path (`punit`, `punit_coarse`, `parray`, `cout`) and the register blocks `ctrl_group` and `ctrl_top` are drawn and pass DRC, LVS and extraction. The register `ctrl`, generated from the design file, is assembled from them by the project's router and passes DRC, LVS and extraction (`doc/ctrl.md`). The describing-function analysis, the paper's qualitative results, the sampled-data model with its load sweeps, the design-window study and the sizing are built. The analog core `dldo_core` is assembled from `parray`, `cout`, `cmp` and three kit buffers by the project's router and passes DRC, LVS and extraction (`doc/core.md`). The `loop` bench runs the extracted core in a closed loop with `ctrl` as its routed gate-level netlist in XSPICE d_cosim (`doc/loop.md`). On the extracted core it meets the rows `iq`, `load_range`, `ripple`, `dc_error` and `dc_error_mismatch` at every corner and load, and the `mode` and `mode_prediction` rows at every point but the 2 mA load at slow_cold, where the loop mixes run lengths 1 and 2. The block `dldo` is assembled from `dldo_core` and `ctrl` by the project's own code, with the 96 gate lines drawn through a channel between them, and passes DRC, LVS and extraction whole; it measures 471.04 um by 253.64 um (119,475 um2, `doc/dldo.md`). The faults of the specification are planted by `signoff` from `tests/faults/` (`doc/faults.md`). The `register` bench measures the register's VDD current on the extracted `ctrl_top`, `ctrl_group` and `parray` at every corner, with the routes of the assembled block (`doc/ctrl.md`): 21.6 uA at tt and 26.8 uA at fast_hot against the specification's 14 uA, so the row stands in `signoff/pending`. The long-form runs outside CI (crossings, dense loads, load step, noise and the register at transistor level) are made, and `doc/datasheet.md` gives every row's least, typical and greatest figure with the predicted mode beside each measured one. `signoff/pending` lists every item that is not met or not built, with its reason.

## Known issues

`signoff` runs the kit's KLayout deck `sky130A_mr.drc` and Magic's rules. The kit's older KLayout macro deck `libs.tech/klayout/drc/sky130A.lydrc` states some rules in other forms, and CI does not run it. It was run outside CI on `build/gds/CELL.gds` of each of the ten cells, one cell at a time, from a copy with `FEOL = true` (the deck fixes it to false) and one thread, in the deck's own deep mode. That run is of the layouts of the commit that adds this section. `cmp`, `punit`, `punit_coarse`, `parray`, `ctrl_group`, `ctrl_top` and `ctrl` are clean in it. Its rules lvtn.4b (lvtn around each gate, 0.18 um) and licon.15 (npc around each poly contact, 0.1 um) are met by the device generator. `tests/test_devices.py`, `tests/test_cmp_layout.py` and `tests/test_power_layout.py` check both on the drawn shapes. These items stay:

| item | places | what they are |
|---|---|---|
| `dldo:drc:cout/m4.5ab` | 26 | each 3.0 um met4 bar where it joins a wider top-plate cover |
| `dldo:drc:dldo_core/m4.5ab`, `dldo:drc:dldo/m4.5ab` | 58 in each | 30 ends of 3.0 um met4 bars: those of `cout` and the two that join `cout` to `parray`; 26 where the 1.08 um met4 stripes of `parray` join its met4 buses; 2 where a router wire ends on a met4 landing |
| `dldo:drc:dldo_core/m3.3ab`, `dldo:drc:dldo/m3.3ab` | 1 and 2 | router wires of 0.3 to 0.34 um where they end on the met3 bottom plate of `cout` |

The deck takes metal more than 3 um wide as huge and the rest of the same merged shape as other metal. It reports the edge that the two share as a spacing of 0 um. Every one of these places is such an edge, with no gap, on one net. `sky130A_mr.drc`, which states the same 0.4 um rules on the edges of huge metal outside the merged shape, and Magic's full rules, which hold met3.3d and met4.5b, find nothing in these cells (`signoff run signoff/dldo.toml --only drc,lvs` on the same layouts). The items stay until the geometry or the deck changes.

## Set-up

On a fresh machine two commands do everything, from the project's root:

    make signoff
    make test

`make signoff` is the main job: it sets the machine up, builds every layout and netlist from source and runs `signoff run signoff/comparator.toml` and `signoff run signoff/dldo.toml`. `make test` sets the machine up, builds the views that the tests read (the routed register blocks, their extraction and the generated cells) and runs `python3 -m pytest`. Run bare, `python3 -m pytest` needs `make layout` and the extraction of `ctrl_top` and `ctrl_group` first, and the tests that read a built view fail and name it while it is missing.

Both start with `make setup` (`tools/setup.sh`, once per build folder). It installs from Debian the tools that are missing (`ngspice`, `klayout`, `magic`, `netgen-lvs`, `yosys`, `iverilog`), and installs this project with pip as an editable package with what it imports (`numpy`, `matplotlib`, `klayout`, `pytest`), which puts `dldo-sizer` on PATH; pip fetches `setuptools` and `wheel`, the build system that `pyproject.toml` names. It then checks what no package serves and stops with a line for each that is missing: `signoff` (the machine's sign-off command), `openroad`, OpenROAD-flow-scripts at `$FLOW_HOME` (default `/opt/orfs/flow`) and the SKY130 kit at `$PDK_ROOT/sky130A`. Without make, the install is `python3 -m pip install --editable '.[layout,test]'`.

`bash .ci/run` does both commands from a clean tree, writes the status table of every row to `build/status.md`, prints it and `signoff/pending` with the wall time of each step, and fails when any step fails.

## The sizing tool

`dldo-sizer` (or `python3 -m dldo_sizer` from the project's root) has four commands. Every option has help text with its default (`dldo-sizer COMMAND --help`).

`dldo-sizer analyze` lists every LCO mode that the describing function allows (equations (1) to (11) and Table I of the paper) and its amplitude, which is peak to peak:

    dldo-sizer analyze --iunit 132u --iload 1m:20m:20 --cl 1n --fs 1meg --vds 0.1 --vout 0.5 --beta 2 [--plant table|exact] [--load resistive|current] [--vin 0.6] [--json]

| option | meaning |
|---|---|
| `--iunit` | current of one unit in A |
| `--iload` | load current in A, or START:STOP:COUNT for a linear sweep (START and STOP differ, COUNT at least 2) |
| `--cl` | output capacitance in F |
| `--fs` | sampling frequency in Hz |
| `--vds`, `--vout` | drop across the units and output voltage in V |
| `--vin` | optional; when given it must equal VDS + VOUT |
| `--beta` | auxiliary units, an integer from 0 to 5 |
| `--plant` | `table` for the plant phase of Table I, `exact` for the phase of P(z) (default `table`) |
| `--load` | `resistive` (R_LOAD = VOUT / I_LOAD) or `current` (a current sink) (default `resistive`) |

Values take SPICE suffixes (f, p, n, u, m, k, meg, g, in either case), and a negative value may follow its option after a space. `M` is refused, since SPICE reads it as milli and a frequency of `10M` almost always means `10meg`. A bad value ends the command with exit code 2 and one line on standard error.

A solution whose phase lies within 1e-9 rad of an end of the interval (0, pi/M) is on the edge. The tool computes its margin apart from pi, so such a mode is listed the same way at every load, marked `(edge, margin ... rad)` in the text, with `"edge": true` and `"margin_rad"` in the JSON, and drawn hollow in the mode maps. With the exact plant phase and beta = 2, mode 2 is such a solution at every fast plant (its margin is atan(exp(-T_S / tau))).

With `--json` the result is one object that holds its inputs (as given, in SI units), the plant form and the load model. The command

    dldo-sizer analyze --iunit 132u --iload 1m --cl 1n --fs 1meg --vds 0.1 --vout 0.5 --beta 2 --json

prints:

    {
     "inputs": {
      "iunit_a": 0.00013199999999999998,
      "iload_a": "1m",
      "cl_f": 1e-09,
      "fs_hz": 1000000.0,
      "vds_v": 0.1,
      "vout_v": 0.5,
      "vin_v": null
     },
     "plant": "table",
     "load": "resistive",
     "beta": 2,
     "edge_rad": 1e-09,
     "points": [
      {
       "iload_a": 0.001,
       "tau_over_ts": 0.08333333333333334,
       "modes": [
        {
         "mode": 1,
         "phi_rad": 2.8855398836090376,
         "amplitude_pp_v": 0.010999864828158748,
         "edge": false,
         "margin_rad": 0.2560527699807556
        }
       ]
      }
     ]
    }

`dldo-sizer size` writes `design/dldo.toml` (the fine window N_F, m and N_C, the fine unit, the MIM units, the user's largest load capacitance and the comparator's trim) from the locked limits and three measured inputs, as `doc/sizing.md` describes. It takes about 15 s on one core. A garbled input or an `--out` that cannot be written ends it with exit code 2 and one line before the work starts.

| input | written by |
|---|---|
| `design/unit_current.txt` | `python3 -m dldo_sizer.unitbench`, on the extracted `punit` and `punit_coarse` |
| `design/vout_cap.toml` | `python3 -m dldo_sizer.capbench`, on the extracted `parray` and `cout` |
| `design/comparator_measured.toml` | `python3 -m dldo_sizer.cmpdata build/signoff/comparator/report.json`, after `signoff run signoff/comparator.toml` |

The two benches read `build/extracted/`, which `signoff extract signoff/dldo.toml punit punit_coarse parray cout` writes after `make power`. The generators read `design/dldo.toml` and refuse an unknown key and a `unit_l_um` below 0.35.

`dldo-sizer study [--doc doc/study.md] [--plots doc/study]` sizes the block as `size` does, reports every condition of the sized design, and sweeps a window of fine widths and MIM capacitors around it at the light loads, into `doc/study.md`. It takes about 3 minutes on one core and prints a line for each window cell on standard error.

`dldo-sizer paper [--plant table|exact] [--out build/paper] [--no-plots]` prints the possible modes for beta 0 to 5 at the paper's conditions and writes mode maps over F_S and over load as PNG files. `--out` must name a folder, or a new folder whose parent exists. `doc/df.md` describes the model, the forms of the plant phase and the choice of unit current.

After a sign-off run of the comparator, the figures that the sizing reads are written from its report with `python3 -m dldo_sizer.cmpdata build/signoff/comparator/report.json` (default output `design/comparator_measured.toml`). It ends with exit code 2 and one line on standard error when a corner or figure is missing, a file is garbled or a value is not finite.

`python3 -m dldo_sizer.status` writes `doc/status.md`: one table of every specification row (and of the project's own rows) with met, not met or not built, its worst figure and the sign-off run that made it, from the last reports in `build/signoff/` and `signoff/pending`.

`python3 -m dldo_sizer.datasheet --reports build/signoff --run "WORDS"` writes `doc/datasheet.md` from the template `doc/datasheet.in.md`, the reports of both configurations and the loop bench's point lines, with the least, typical and greatest figure of every row and the predicted mode beside each measured one. It ends with exit code 2 on a missing or garbled table, a point line it cannot read, an unnamed run or a template without its three fields.

The long form runs outside CI with `signoff sim` on configurations that include the project's own: `signoff/crossings_comparator.toml` and `signoff/crossings_dldo.toml` add the six crossing corners (`doc/crossings.md`, judged by `python3 -m dldo_sizer.crossings`), `signoff/noise_comparator.toml` and `signoff/noise_dldo.toml` hold the comparator's noise bench and the loop with noise on VREF (`doc/noise.md`), `signoff/loop_dense.toml` the dense load sweep and the load step (`doc/dense_loads.md`), and `signoff/loop_whole.toml` and `signoff/ctrl_whole.toml` the runs with the register at transistor level (`doc/loop.md`, `doc/ctrl.md`).

`make views` builds every layout and schematic and copies each regenerated schematic over its committed copy in `cells/`, which the fault entries do on their patched copies. `python3 -m dldo_sizer.loopbench --predict [--sizes FILE]` prints the sampled model's mode and ripple at every point of the loop bench for a design file.

## Pins

`cmp`, the StrongARM comparator, generated by `layout/cmp_schematic.py` from `design/dldo.toml` (b is `trim_bits`, 5 today):

| pin | dir | function |
|---|---|---|
| CLK | in | evaluates while high, resets while low |
| VREF | in | reference |
| VFB | in | feedback, VOUT of the block |
| UP | out | high when VREF > VFB, held by the SR latch while CLK is low |
| UPB | out | complement of UP |
| TRIM0 to TRIM{b-1} | in | trim magnitude, LSB first |
| TRIM{b} | in | trim sign |
| VDD | supply | 1.8 V |
| VSS | ground | |

`dldo`, the block as planned and not drawn yet. PRESET has the bits that count the coarse code from 0 to N_C (k = 5 for N_C = 46) and TRIM the lines of `cmp` (m = b = 5 today):

| pin | dir | domain | function |
|---|---|---|---|
| VIN | supply | 0.9 V | power input, n-well of the array |
| VOUT | out | 0.8 V | regulated output |
| VDD | supply | 1.8 V | comparator, logic, gate drive |
| VSS | ground | | substrate ground |
| VREF | in | 0.8 V | reference; the comparator's input pair draws a charge pulse from it at every decision, so it must come from a low-impedance source or be decoupled at the pin (every figure here is measured with an ideal source) |
| CLK | in | VDD | sampling clock, 10 MHz |
| MODE | in | VDD | 1 regulates, 0 loads the preset code |
| PRESET[k:0] | in | VDD | start coarse code, loaded with the fine section at half while MODE is low |
| TRIM[m:0] | in | VDD | comparator offset trim, sign and magnitude |
| RST_N | in | VDD | asynchronous reset to code 0 |

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS and extraction of every cell, and the specification's rows on extracted netlists over corners and mismatch |
| ngspice 45 | every bench; its XSPICE `d_cosim` with `ivlng.so` and Icarus Verilog's `libvvp.so` (in `/usr/local/lib/ngspice`) runs the register inside the `loop` bench |
| KLayout (klayout.db in Python 3.11) | layout generators and the router |
| Magic and Netgen | used by `signoff` for extraction and LVS |
| Yosys, OpenROAD (`openroad`, not served by Debian) and OpenROAD-flow-scripts (sky130hd, at `$FLOW_HOME`), Icarus Verilog | synthesis, place and route and gate-level simulation of the register |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | models, technology files and rules |
| Python 3.11 with NumPy, Matplotlib, klayout and pytest (from PyPI through `make setup`) | the tool, its plots, the generators and the tests |

`signoff` decides sign-off. Its last line is one of SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | content |
|---|---|
| `dldo_sizer/` | the tool, and the post-processing of the benches |
| `design/` | sizes written by `dldo-sizer size`, and the unit and comparator data it reads |
| `cells/` | SPICE schematics of the project's own cells, every one generated (`cmp` and the power path from `design/dldo.toml`, `ctrl_group` and `ctrl_top` from their routed databases, `ctrl` from the design file) |
| `rtl/`, `flow/` | register Verilog and its OpenROAD-flow-scripts configurations |
| `layout/` | klayout.db generators, technology reader and router |
| `benches/` | ngspice benches |
| `signoff/` | sign-off configurations, copies of the locked limits, the pending list |
| `tests/` | unit tests, with inputs in `tests/cases/` and `tests/fixtures/` |
| `tools/` | `setup.sh`, the set-up of a fresh machine that `make setup` runs |
| `doc/` | design review table, run records and the generated status table |

Nothing in `build/` is committed.
