# dldo_sizer and the SKY130 D-LDO

This project holds two parts that are built and checked together. `dldo_sizer` is a Python tool that predicts the limit cycle oscillation (LCO) of a digital LDO with a sampled comparator, a bidirectional shift-register integrator and beta auxiliary units driven straight from the comparator, and it sizes the unit PMOS, the output capacitor and the comparator's trim range. `dldo` is a SKY130 D-LDO (0.9 V in, 0.8 V out, beta = 2) sized by the tool, drawn by the project's own klayout.db generators and router, and signed off after extraction.

The analysis follows "Limit Cycle Oscillation Reduction for Digital Low Dropout Regulators" (Huang et al., IEEE TCAS-II, 2016), Sections II and III.

## Status

The StrongARM comparator `cmp`, the power path (`punit`, `punit_coarse`, `parray`, `cout`) and the controller group `ctrl_group` are drawn and pass DRC, LVS and extraction. The describing-function analysis, the paper's qualitative results, the sampled-data model with its load sweeps, the design-window study and the sizing are built. The assembly of the block (`dldo_core`, `ctrl`, `dldo`) and its closed-loop bench are not built yet. `signoff/pending` lists every item that is not met or not built, with its reason.

## The sizing tool

`dldo-sizer` (or `python3 -m dldo_sizer`) has four commands so far.

`dldo-sizer analyze` lists every LCO mode that the describing function allows (equations (1) to (11) and Table I of the paper) and its amplitude:

    dldo-sizer analyze --iunit 132u --iload 1m:20m:20 --cl 1n --fs 1meg --vds 0.1 --vout 0.5 --beta 2 [--plant table|exact] [--load resistive|current] [--vin 0.6] [--json]

| option | meaning |
|---|---|
| `--iunit` | current of one unit in A |
| `--iload` | load current in A, or START:STOP:COUNT for a linear sweep |
| `--cl` | output capacitance in F |
| `--fs` | sampling frequency in Hz |
| `--vds`, `--vout` | drop across the units and output voltage in V |
| `--vin` | optional, checks that VDS and VOUT lie below it |
| `--beta` | auxiliary units, an integer from 0 to 5 |
| `--plant` | `table` for the plant phase of Table I, `exact` for the phase of P(z) |
| `--load` | `resistive` (R_LOAD = VOUT / I_LOAD) or `current` (a current sink) |

Values take SPICE suffixes (f, p, n, u, m, k, meg, g). A bad value ends the command with exit code 2 and one line on standard error. With `--json` the result is one object:

    {"plant": "table", "beta": 2, "points": [{"iload": 0.001, "tau_over_ts": 0.0833, "modes": [{"mode": 1, "phi_rad": 2.886, "amplitude_v": 0.011}]}]}

`dldo-sizer size` writes `design/dldo.toml` (the fine window N_F, m and N_C, the fine unit, the MIM units, the user's largest load capacitance and the comparator's trim) from the locked limits and three measured inputs, as `doc/sizing.md` describes. It takes about half a minute on one core.

| input | written by |
|---|---|
| `design/unit_current.txt` | `python3 -m dldo_sizer.unitbench`, on the extracted `punit` and `punit_coarse` |
| `design/vout_cap.toml` | `python3 -m dldo_sizer.capbench`, on the extracted `parray` and `cout` |
| `design/comparator_measured.toml` | `python3 -m dldo_sizer.cmpdata build/signoff/comparator/report.json`, after `signoff run signoff/comparator.toml` |

The two benches read `build/extracted/`, which `signoff extract signoff/dldo.toml punit punit_coarse parray cout` writes after `make power`.

`dldo-sizer study [--doc doc/study.md] [--plots doc/study]` sizes the block as `size` does, reports every condition of the sized design, and sweeps a window of fine widths and MIM capacitors around it at the light loads, into `doc/study.md`. It takes about 3 minutes on one core.

`dldo-sizer paper [--plant table|exact] [--out build/paper]` prints the possible modes for beta 0 to 5 at the paper's conditions and writes mode maps over F_S and over load as PNG files. `doc/df.md` describes the model, the forms of the plant phase and the choice of unit current.

## Set-up and use

The main job builds every layout and netlist from source and signs off the comparator and the block:

    make layout && signoff run signoff/comparator.toml && signoff run signoff/dldo.toml

After a sign-off run of the comparator, the figures that the sizing reads are written from its report with `python3 -m dldo_sizer.cmpdata build/signoff/comparator/report.json` (default output `design/comparator_measured.toml`). The command ends with exit code 2 and one line on standard error when a corner or figure is missing, a file is garbled or a value is not finite.

The tests run with:

    python3 -m pytest

`bash .ci/run` does both from a clean tree, installs what it uses, prints `signoff/pending` and the wall time of each step, and fails when any step fails.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS and extraction of every cell, and the specification's rows on extracted netlists over corners and mismatch |
| ngspice 45 | every bench |
| KLayout (klayout.db in Python 3.11) | layout generators and the router |
| Magic and Netgen | used by `signoff` for extraction and LVS |
| Yosys, OpenROAD-flow-scripts (sky130hd), Icarus Verilog | synthesis, place and route and gate-level simulation of `ctrl_group` |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | models, technology files and rules |
| Python 3.11 with pytest, NumPy and Matplotlib | the tool, its plots and its tests |

`signoff` decides sign-off. Its last line is one of SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | content |
|---|---|
| `dldo_sizer/` | the tool, and the post-processing of the benches |
| `design/` | sizes written by `dldo-sizer size`, and the unit and comparator data it reads |
| `cells/` | SPICE schematics of the project's own cells, every one generated (`cmp` and the power path from `design/dldo.toml`, `ctrl_group` from its routed database) |
| `rtl/`, `flow/` | controller group Verilog and its OpenROAD-flow-scripts configuration |
| `layout/` | klayout.db generators, technology reader and router |
| `benches/` | ngspice benches |
| `signoff/` | sign-off configurations, copies of the locked limits, the pending list |
| `tests/` | unit tests, with inputs in `tests/cases/` and `tests/fixtures/` |
| `doc/` | design review table and run records |

Nothing in `build/` is committed.
