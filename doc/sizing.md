# Sizing of the power path and the trim

`dldo-sizer size` writes `design/dldo.toml`, the one source of sizes for the generators, schematics and benches. It reads four inputs, and a test checks that the command reproduces the committed file exactly from them.

| input | content | made by |
|---|---|---|
| `signoff/dldo.limits.toml`, `signoff/comparator.limits.toml` | the locked rows: load range, ripple, DC error, residual limit | the specification |
| `design/unit_current.txt` | current per um of drawn width of the extracted `punit` and `punit_coarse` against VOUT (0.70 to 0.86 V in 10 mV steps) at every condition | `python3 -m dldo_sizer.unitbench` (`benches/unit.sp`) |
| `design/vout_cap.toml` | small-signal capacitance at VOUT of the extracted `parray` and `cout`, every unit off, at every condition, and the extracted VOUT wiring of both | `python3 -m dldo_sizer.capbench` (`benches/vout_cap.sp`) |
| `design/comparator_measured.toml` | per corner: worst frozen-trim residual, kickback on 10 pF, decision time, trim step and the range at the corner over the range at 27 C | `python3 -m dldo_sizer.cmpdata` from the comparator's last sign-off report |

The conditions are the three corners of the specification and the plan's crossings (the weakest unit at sf, -40 C, VIN 0.882 V; the strongest at ff and fs, -40 C, VIN 0.918 V; ff at 100 C with VIN and VDD low; fast transistors with high MIM capacitance and slow with low). A crossing takes the comparator figures of the corner at its own temperature, so the strongest units at -40 C carry the cold residual.

## Model

Every row is judged on the sampled-data model of `dldo_sizer/sampled.py`. The unit current is the tabulated curve, piecewise linear in VOUT, and the load is an ideal current sink. Each period is integrated exactly with the unit linearised at the midpoint that a first half step predicts, which agrees with 32 substeps within 0.05 mV of DC error and ripple. The comparator decides at the rising edge, and the register's shift and the aux units both take effect after the corner's decision time. The register is the fine window: the fine code moves by one at every edge, and at a full or empty fine section the coarse code steps and the fine section reloads N_F - m + 1 or m - 1, so the total moves by exactly one fine unit. A coarse unit carries m times the fine unit's current times one plus the coarse ratio error, which is the error measured at that condition (3 to 12 % with the devices drawn m times as wide, from the narrow-width effect of the fine unit) and 3 % either side of it.

The capacitance on VOUT is the MIM units at their corner (`cap_mim_m3_1` area capacitance and width delta of the PDK), the extracted array at that condition, the extracted wiring of the capacitor, and either no user load or `max_load_cap_pf`.

A design holds when, at every condition, with and without the user load, and at every ratio error:

- every load of a sweep from 0.1 to 2 mA at 20 points per fine step regulates (decisions alternate, the code stays inside 0 to N),
- every load runs mode 1, or lies inside a mode-1 gap narrower than 1e-4 of a fine step (the gap edges are bisected wherever a grid load misses mode 1, and at every code change from 0.1 to 0.2 mA),
- the worst ripple is within 40 mV less the scaled kickback,
- the worst DC error is within 15 mV less the corner's residual, less the kickback scaled from 10 pF to the smallest capacitance on VOUT (no user load), less 1 mV of margin.

## Rules

| size | rule |
|---|---|
| unit L | 0.35 um, the shortest length the block allows |
| `cout_units`, `max_load_cap_pf` | at 0.1 mA the output conductance is I_LOAD times the unit's slope over its current, and tau / T_S may reach 0.075 at every condition with the user load, so that a mode-1 gap is about 3e-6 of a step. Half of the room that leaves beside the array goes to 10 um by 10 um MIM units, the rest (rounded down to 0.1 pF) to the user |
| fine `unit_w_um` | the widest on a 0.01 um grid, starting 10 % above the width at which half the light-load step fills the tightest budget, for which the light loads hold at it and at the next two narrower widths, and then the whole range holds. The worst DC error is not monotonic in the width, so a single width that holds between failing ones is not taken |
| `coarse_ratio` (m), `fine_bits`, `coarse_bits` | N_F holds the code of 0.1 mA at the weakest condition, the aux units, one coarse step at the largest ratio error and the two codes of the limit cycle, so the light loads never move the coarse code. N_F plus m N_C reaches 2.2 mA at the weakest condition with the smallest ratio error. m is the one from 2 up that needs the fewest register bits, with the coarse device below 14 um, because its one n-tap sits below the diffusion and the latch-up rule keeps p-diffusion within 15 um of a tap |
| `trim_range_mv` | four times the comparator's raw offset sigma at tt, rounded up to 1 mV |
| `trim_step_mv` | the residual limit (2 mV), the largest step allowed at any corner |
| `trim_unit_w_um`, `trim_bits` | the measured LSB is kept while its step at every corner (step at 27 C times the range ratio) is within `trim_step_mv`, and scaled down otherwise; the magnitude bits are the fewest for which the weakest corner covers `trim_range_mv` with the code frozen at 27 C |

## Result

The committed `design/dldo.toml` holds a fine unit of 1.06 um (coarse unit 13.78 um), N_F = 50, m = 13 and N_C = 46, so 96 register bits drive 648 fine units. C_L is 10 MIM units (2.06 pF) and the user may add up to 2.5 pF. The trim covers 21 mV in 5 magnitude bits with the drawn 0.84 um LSB. The model predicts at most 15.2 mV of ripple and 6.98 mV of DC error, and every gap is narrower than 1.2e-5 of a step. `doc/study.md` gives each condition with its budget, and the design window around the chosen size.

The per-condition figures and budgets are the committed file's `[predicted]` tables, made by `dldo-sizer size` on the inputs of the same commit, and `doc/study.md` lists them. `dldo-sizer size --out /tmp/d.toml` at commit 6e03323 wrote a file equal to the committed one (15 s on one core), and `test_size_reproduces_committed_design` repeats that comparison in every CI run. Each is the worse of the two load capacitances and the three ratio errors.

## Iteration

The extracted array, the unit table and the VOUT capacitance depend on the sizes, and the comparator data on the drawn trim. The sizes were iterated by `make power`, `signoff extract signoff/dldo.toml punit punit_coarse parray cout`, the unit and capacitance benches and `dldo-sizer size` until a pass changed nothing (four passes from the provisional sizes, and two more after the comparator data changed). The comparator data comes from the sign-off run that `doc/comparator_runs.md` records.

## The uniform array

The committed sizes before the fine window (N = 300 uniform units of 2.24 um) fail on the present data: `check_uniform` reports the DC-error row at the strongest unit, where half the light-load step exceeds the budget. A test keeps that case.
