Design review
=============

The plan of the D-LDO had two reviews before the block was built. The first review had three parts (ordinary operation, limits and mode changes, budgets), and its fixes are already part of the plan. The second review was made by reading the plan and the specification. This table holds every finding of both, the fix, and the test or run that covers it. A covering test that belongs to a later step of the work is named as such, and it does not exist yet. The findings of the plan's third version follow in their own section.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 25 22 23

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - Resolution was sized at the typical corner.
     - critical
     - At fast_hot and 0.1 mA with N = 200 the unit carries 30.7 uA and R_eff is 1.03 kohm, so one unit moves the output by 31.5 mV and the quantisation error alone reaches 15.8 mV.
     - N is sized from the strongest unit at light load and the weakest unit at full load (about 300 units), and it is an output of the sizing tool.
     - ``tests/test_sampled.py`` checks the 31.5 mV step against the hand calculation and that a sweep from 0.1 to 0.2 mA reaches 15.8 mV of DC error, over the 12 mV budget. The loop bench on the extracted core reads at most 14.1 mV of settled ripple and 5.59 mV of DC error at fast_hot and 0.1 mA (``signoff sim signoff/dldo.toml loop`` on 46bd309, ``doc/loop.md``).
   * - 2
     - Mode-2 gaps lie between mode-1 load bands.
     - critical
     - N = 200, C_L = 40 pF, fast_hot, 0.107 mA gives tau / T_S = 0.38. Table I allows only mode 1, but no mode-1 orbit exists and the loop runs mode 2 with 66 mV ripple.
     - C_L is kept small enough that tau / T_S is about 0.15 or less at light load. The predicted mode comes from the sampled model at the bench point, and the load sweep reports mode-1 coverage.
     - The case at 0.107 mA is a listed miss in ``tests/test_sampled.py``: the sampled model runs mode 1 there with 25 mV of ripple. The gaps do exist, near whole multiples of the unit current (0.121 to 0.124 mA, 0.153 and 0.184 mA), and cover 5.5 % of the loads from 0.1 to 0.2 mA, with about 50 mV of ripple. A test at 0.1225 mA covers them, and the study sweeps every condition. The dense load sweep of the extracted block (``signoff sim signoff/loop_dense.toml loop_dense`` at 483b5ea, 32 loads from 0.1 to 2 mA at each corner, with no added capacitance and with 2.5 pF) ran mode 1 as predicted at 184 of 192 points. It found one mode-2 gap that the sampled model misses, at slow_cold and 0.10339 mA with 2.5 pF (narrower than 0.4 uA), and seven points that mix run lengths 1 and 2 at 0.95 to 2 mA, where a level lies within a fraction of a millivolt of the comparator's threshold (``doc/dense_loads.md``). These stand with the ``mode`` and ``mode_prediction`` rows in ``signoff/pending``.
   * - 3
     - Table I approximates the plant phase.
     - major
     - With the exact P(z) of equation (2), beta = 2 and M = 2 give a solution phi in (0, pi/2) at every tau, so mode 2 is always allowed.
     - The describing-function module reports both the Table I form and the exact form. The paper's qualitative results are tested with Table I.
     - ``tests/test_df.py`` tests both forms at the paper's 1 mA, 1 nF, 1 MHz point (the exact form lists mode 2 with phi = pi/2 - atan(exp(-T_S/tau)), the Table I form does not). ``doc/df.md`` records the finding.
   * - 4
     - The beta = 1 copy cannot fail the ripple row in a passing design.
     - major
     - Where beta = 2 passes (tau / T_S of 0.2 or less), both copies have the same ripple (N = 263, 10 pF gives 24.0 mV for both).
     - The fault entry stays, the design is not weakened, and the miss is listed with the analysis.
     - ``doc/study.md`` gives the beta = 1 ripple at every point of the design window, and ``tests/test_sampled.py`` checks that both copies have the same ripple where tau is short. The ``[[fault]]`` entry ``beta1_ripple`` of ``signoff/dldo.toml`` plants ``tests/faults/beta1.patch`` in a copy of the block. In ``signoff run -j 4 signoff/dldo.toml`` at 45c7685 the copy's ripple reached at most 23.29 mV against 24.18 mV of the design, so the entry does not catch, and ``dldo:faults:beta1_ripple`` and ``mission:fault:beta1_ripple`` list the miss (``doc/faults.md``).
   * - 5
     - The bench read the slew from the preset as steady state.
     - major
     - A preset 32 codes away, 48 periods run and the last 32 read gives, at 0.1 mA and fast_hot, a mean run length of 1.68 (mode 2), 97 mV ripple and +33 mV error.
     - The preset lies within half a group of the predicted code, the loop settles 16 periods after the first reversal, and a window that opens with a run longer than four decisions fails.
     - ``tests/test_decisions.py`` fails a window of 20 up decisions followed by alternation and passes the part taken 16 periods after the first reversal. ``dldo_sizer/loopbench.py`` opens its first window 20 periods plus the preset's distance after regulation starts, fails the run on fewer than 16 periods after the first reversal or on a window that opens with a long run, and ``tests/test_loop_post.py`` fails a recorded slew window.
   * - 6
     - CI time and memory did not close.
     - critical
     - The 2-core budget summed to 72 minutes, and six parallel whole-block runs needed about 30 GB.
     - The loop bench simulates a window of the core and four register groups, CI is budgeted on 2 cores, and the whole-block run moved to the long form.
     - ``.ci/run`` prints the wall time of every step. The comparator benches' read time, time per simulated microsecond and memory are in ``doc/comparator_runs.md``. The loop bench's runs on the extracted core took 434 to 469 s at 0.1 mA and 147 to 178 s at 2 mA on a loaded machine (``doc/loop.md``).
   * - 7
     - Leakage of an off unit was quoted at the simulator's gmin floor.
     - minor
     - 0.14 pA/um is gmin times VDS, and the probe had no junction areas.
     - The wording of the plan was corrected. Leakage is measured on the extracted array with its junction areas.
     - The extracted array carries its junction areas, and the loop bench's IQ of the core at fast_hot is 3.77 uA, array leakage included (``doc/loop.md``).
   * - (found)
     - The register leaks too much at 125 C (found while fixing the plan).
     - major
     - A dfxtp_1 leaks 14 nA and a mux2_1 6 nA at ff and 100 C (Liberty), about 6 uA for 300 bits, and roughly three times as much at 125 C.
     - The hot corner is 100 C, which is also the hot Liberty corner, and the IQ budget carries leakage explicitly.
     - The locked corner fast_hot (100 C). The ``iq`` row judges fast_hot on the loop bench (3.78 uA at 2 mA).

Second review
-------------

The second review was made from the plan and the specification alone. Each case was checked with the shortest simulation that could show it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 25 23

   * - #
     - case
     - finding
     - fix
     - status and cover
   * - 1
     - A re-trim at every corner hides offset drift.
     - The offset bench measured and trimmed at each corner's own temperature and supply, so the drift of a part trimmed once in production was never seen. The trim capacitors' effect depends on the pair's overdrive, while a threshold mismatch does not.
     - The offset bench trims once at 27 C and 1.8 V on the corner's process and mismatch sample, freezes the code, and then measures the threshold at the corner's temperature and supply.
     - The bench is fixed in ``benches/offset.sp``, and the project row ``offset_residual_drift`` judges the frozen code on 20 samples at slow_cold and fast_hot. The case holds on the circuit. The worst frozen-code residual of each sign-off run is in ``doc/comparator_runs.md``, and the row stands in ``signoff/pending`` while a sample exceeds 2 mV. The loop bench trims once at 27 C, 1.8 V and 0.9 V on the run's process and mismatch sample and freezes the code (``doc/loop.md``).
   * - 2
     - A clock-gated UPQ goes stale at a group boundary.
     - If the clock gate also clocks the UPQ capture, a group that stopped after a reversal keeps an old decision, and a later down step can set a bit above the code and lock the register.
     - UPQ is captured on the ungated clock. A group's clock is enabled whenever the code's boundary lies inside the group or at either of its edges, and this rule is written down with the register.
     - Built in ``rtl/ctrl_top.v``, whose one decision flop captures UP on the ungated clock for every group. The fine-window register enables only the group that the next edge writes (``doc/ctrl.md``). ``tests/test_ctrl.py`` runs ``ctrl`` on the RTL and on the routed netlists with reversals at and beside every group boundary and coarse step and 20,000 random decisions from a fixed seed, and counts every group's clock pulses.
   * - 3
     - A wrong threshold is invisible at the fixed light load.
     - At fast_hot four and five units give 791 and 814 mV at 0.1 mA, so any threshold between them gives the same mean. A threshold moved to 792 mV by coupling reads 2.5 mV of error at 0.1 mA but 21 mV at 0.124 mA.
     - Each loop run steps the load from the row's value through one unit current, staying inside 0.1 to 2 mA, and reports the worst DC error, for the mismatch samples too.
     - Built in ``dldo_sizer/loopbench.py``: four points a quarter unit apart at 0.1 mA and the row's load and one unit below at 2 mA, each set in one transient, the worst DC error reported, for the mismatch samples too. At fast_hot and 0.1 mA the four points read 5.59, 2.22, 1.17 and 4.56 mV.
   * - 4
     - Comparator noise exceeds half a step at 2 mA.
     - At slow_cold and 2 mA one unit moves the output by about 0.3 mV, so mode 1 leaves the comparator about 0.15 mV of overdrive. Transient runs without device noise cannot show wrong decisions.
     - A noise budget against half a step at 2 mA, checked with a noise run of the comparator. If the comparator's current limit cannot meet it, several main units switch per step at high load, with the auxiliary units scaled to match.
     - Still open. The transient loop bench has no device noise, and the pending row ``mission:noise`` names the noise run.
   * - 5
     - A mixed limit cycle passes as mode 1.
     - The sequence U D UU D U DD has a mean run length of 1.33, which rounds to 1 although Sum covers three levels.
     - Mode M is reported only when every complete run of the steady-state window has length M, and a window with mixed run lengths fails.
     - ``dldo_sizer/decisions.py`` reports a mode only when every complete run has the same length, and ``tests/test_decisions.py`` fails the sequence U D UU D U DD. The loop bench gives mode 0 for a point with mixed runs, which fails the ``mode`` row, and ``tests/test_loop_post.py`` checks a mixed window made from recorded periods.
   * - 6
     - The load's own capacitance is missing from the mode-1 limit.
     - A user such as the delay line that adds 10 pF raises tau to 26 ns at light load, so about 4 % of load positions run mode 2 with about 47 mV ripple.
     - A maximum load capacitance on VOUT is stated, and the sizing subtracts it and the wiring from the allowed total. The loop bench and the sweeps run with no added load and with the maximum.
     - ``dldo-sizer size`` takes the capacitance that tau / T_S of 0.075 at 0.1 mA allows beside the extracted array (its AC capacitance at VOUT, wiring and devices) and the capacitor's wiring, gives half of it to the MIM and writes the rest as ``max_load_cap_pf``, and every sweep runs with no added load and with the maximum (``tests/test_sizing.py`` checks that 0.2 pF more breaks the limit). The loop bench runs the light points with no added load and with 2.5 pF.

Third version of the plan
-------------------------

The design review of the plan, section Third version, records two reviews of the plan's third version, one of the whole plan and one of the fine-window register. This table holds every finding of both, numbered as there, with the test or run that covers it in the present design.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 38

   * - #
     - finding
     - severity
     - fix as built
     - covered by
   * - 8
     - A uniform array needs far more units than planned, and one XSPICE instance cannot carry them.
     - critical
     - The register is a fine window over a coarse array, N_F = 50, m = 13 and N_C = 46 (96 bits for 648 fine units). The loop bench's d_cosim instance has 106 connections, and the gate lines leave through three dac_bridge instances of at most 32 lines.
     - ``tests/test_sizing.py`` (``test_uniform_array_of_300_units_is_infeasible``, ``test_fine_window_holds_the_light_load_and_a_coarse_step``). ``tests/test_ctrl.py`` runs every coarse step at C = 0, 1, N_C - 1 and N_C and 20,000 random decisions on the RTL and on the routed netlists. The loop bench on the extracted core at every corner gives mode 1 at every point but slow_cold and 2 mA (``doc/loop.md``).
   * - 9
     - The DC-error budget was closed at fast_hot, not at the strongest crossing.
     - major
     - The sizing closes the budget at the strongest crossing with the cold residual and the kickback scaled to the smallest capacitance on VOUT, plus 1 mV.
     - ``tests/test_sizing.py`` (``test_budget_by_hand``, ``test_budget_takes_each_corner_residual_in_both_orders``, ``test_step_follows_the_strongest_condition_in_both_orders``). The loop runs at the crossings are not made (``mission:crossings`` in ``signoff/pending``).
   * - 10
     - The register's 14 uA did not hold at fast_hot.
     - major
     - UPQ reaches a group's direction muxes only through that group's enable, the coarse groups are clocked only at a coarse step, and the bench takes the wiring from the extraction of ``ctrl`` (``doc/ctrl.md``).
     - The ``register`` bench at every corner and code position, and the whole extracted ``ctrl`` at transistor level, which draws 0.991 times the bench's sum at tt. The row is not met: 21.6 uA at tt and 26.8 uA at fast_hot with the block's routes, because one clocked group alone draws 10 to 15 uA (``iq_register`` in ``signoff/pending``).
   * - 11
     - The CI budget did not close on 2 cores.
     - major
     - Every issue that adds a bench times ``.ci/run`` under ``taskset -c 0,1``, and no row, sample, point or fault is dropped.
     - ``.ci/run`` prints the time of every step. The first clean-clone run with the whole block and its faults took 4068 s, over the limit, and the changes that followed are in ``doc/dldo.md``, section Run times.
   * - 12
     - Some charges were counted by neither current bench.
     - minor
     - The register bench loads every gate output with the extracted route and the unit's gate, and CLK and UP arrive through copies of the core's buffers. The loop bench counts the core alone.
     - The ``register`` bench (``doc/ctrl.md``, section Loads) and the whole-``ctrl`` comparison. Since ``dldo`` is assembled the bench loads CLK, UP and the fine gate lines with their routes in the block's extraction, less the parts that the core, the array and the macros hold (``design/ctrl_wiring.toml``, table ``block_route_ff``; ``tests/test_ctrlwiring.py`` checks the subtraction on a small case against a hand calculation).
   * - 13
     - Mode-1 gaps narrow but never close.
     - major
     - C_total with the user's maximum is sized for tau / T_S of at most 0.075 at 0.1 mA, and ``sweep`` bisects every gap edge.
     - ``tests/test_sampled.py`` (``test_gap_width_follows_the_settling_of_one_period``, ``test_gap_bisection_bounds_a_gap_it_does_not_reach``) and ``tests/test_sizing.py`` (``test_capacitor_split_keeps_tau_within_the_limit``). The committed sizes give a widest gap of 1.2e-5 of a step.
   * - 14
     - The register moved before the aux units.
     - major
     - The register shifts on a copy of CLK delayed in ``ctrl_top`` past the comparator's slowest decision, and ``sampled`` carries both delays.
     - ``tests/test_ctrl_delay.py`` requires the shift clock to follow the comparator's decision at every corner, and ``tests/test_sampled.py`` (``test_delay_keeps_mode1``). In the loop bench the settled ripple lies within 10 % of ``sampled`` at every corner point. Against the describing function it lies 2 to 25 % higher, more than 15 % at 13 of 30 points (``doc/loop.md``). The gate lines still move 1 to 2.5 ns after the aux units (section Found while building the loop).
   * - 15
     - Both groups at a shared edge were clocked.
     - major
     - Only the group that the next shift writes is enabled.
     - ``tests/test_ctrl.py`` counts the pulses of every group's clock gate at every period, with reversals at and beside every group boundary. The ``register`` bench measures the boundary position, where the unclocked neighbour's direction line still toggles (5.3 uA at tt).
   * - 16
     - The register and loop benches cost more than budgeted.
     - major
     - Register positions are loaded by reset and preset and run two periods with only the switching cells at transistor level. The light-load points step the load inside one transient. A coarse unit is one device m times as wide.
     - ``tests/test_registerbench.py``, ``tests/test_loopbench.py`` (``test_light_run_holds_four_points_a_quarter_unit_apart_at_both_capacitances``, ``test_load_steps_inside_the_loop_between_windows``), and the step times of ``.ci/run`` under ``taskset -c 0,1``.
   * - 17
     - The fine reload ignored the ends of the coarse code.
     - minor
     - The coarse step and the reload are gated on C below N_C and above 0.
     - ``tests/test_sampled.py`` (``test_coarse_code_saturates_at_both_ends``) and the ``coarse_steps`` and ``saturation`` sequences of ``tests/test_ctrl.py``, which run at C = 0 and C = N_C on the RTL and on the routed netlists.

Found while building the comparator
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - finding
     - case
     - fix and cover
   * - SR latch state loads the regeneration nodes.
     - With a NAND SR latch on the StrongARM outputs, the latch's previous state changed the load on the two output nodes. At tt the decision followed the old state for inputs within about 3 mV of the threshold.
     - Two equal inverters now sit between the output nodes and a NOR SR latch, so both nodes carry the same load before every decision. The offset bench's threshold search covers it.
   * - Series trim legs act as capacitors.
     - Trim legs made of a long input device and two series switches moved the threshold the wrong way, and not monotonically, because the long device's channel charge dominated its current.
     - The trim is a set of binary-weighted MOS capacitors on the integration nodes, switched by their drain and source line. The offset bench measures the trim gain on every sample.
   * - Extracted wiring halves the trim step.
     - About 180 fF of extracted wiring lands largely on the integration nodes, so the trim step fell from about 1.9 mV on the schematic to 0.95 mV at slow_cold, and a sample with 22 mV of offset lay outside the trim range.
     - The trim capacitors were doubled. The offset bench fails a run whose offset lies beyond the range, and the sign-off run judges the extracted netlist.
   * - The register's current breaks the IQ row.
     - The extracted group bench draws 11.4 uA (tt) to 13.4 uA (fast_hot) for the active group and 0.57 to 0.80 uA for each idle group. With 19 groups for N = 300 the register alone takes 22 to 28 uA, against the 20 uA row and the plan's 5 uA share for the clocked groups.
     - Revisited in the fine-window register (``doc/ctrl.md``). It still draws 21.6 uA at tt and 26.8 uA at fast_hot (20.6 and 25.0 uA before the block's routes were counted), and the pending row of ``iq_register`` names it.
   * - The windowed loop bench does not fit CI.
     - Four extracted groups and the core hold about 7,000 transistors, not the 3,000 planned. One extracted group simulates at about 226 s per microsecond, so a 6 us loop run would take one to two hours on one thread.
     - The third version of the plan runs the register in CI as its routed gate-level netlist in XSPICE d_cosim beside the extracted core, and that is how ``dldo_sizer/loopbench.py`` is built. The comparison with the register at transistor level runs outside CI.

Found while sizing the fine window
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - finding
     - case
     - fix and cover
   * - The coarse ratio error is larger than a few percent.
     - With a coarse unit drawn m times as wide as the fine unit, the extracted units carry 3 % (fast_hot) to 12.5 % (fs, -40 C) more current per um in the coarse unit, from the narrow-width effect of the fine unit.
     - ``sampled`` takes the error measured at each condition from ``design/unit_current.txt`` and the sizing checks it and 3 % either side. A positive error only makes a coarse step larger, so the model refuses an error only where a coarse step would move the output the wrong way. ``tests/test_sampled.py`` covers the coarse steps against sequences worked out step by step.
   * - A long coarse device breaks the latch-up rule.
     - A coarse unit of 19.5 um (m = 25 at W = 0.78 um) failed Magic's LU.3, because its one n-tap sits below the diffusion.
     - The sizing keeps the coarse device below 14 um when it picks m, and ``tests/test_sizing.py`` checks the committed sizes against it.
   * - The extracted array is far below the 3 pF of the plan.
     - The AC capacitance at VOUT of the extracted array is about 0.95 pF, of which about 0.55 pF is wiring (mostly to VIN), so the tau limit leaves room for both a MIM and a user load.
     - ``python3 -m dldo_sizer.capbench`` measures it at every condition into ``design/vout_cap.toml``, and ``tests/test_capbench.py`` checks the capacitor's AC figure against the PDK's MIM model within 3 %.
   * - The worst DC error is not monotonic in the fine width.
     - A width 0.06 um above the widest steady one held every row at one pass of the iteration and failed at the next, after the array capacitance moved by a few tens of fF.
     - The sizing takes a width only where the two next narrower widths hold too.
   * - A mode-1 gap is rarely hit by a grid.
     - At tau / T_S near 0.075 a gap is about 2 exp(-T_S / tau), 3e-6 of a step, wide, so a 20-point grid finds it only by chance.
     - ``sweep`` brackets every code change from 0.1 to 0.2 mA and every load off mode 1, and bisects the edges. ``tests/test_sampled.py`` checks the width against 2 exp(-T_S / tau) at two capacitances, and that an unreached gap is reported by its bound.

Review of a lower-power register group
--------------------------------------

The register bench measured 20.6 uA at tt and 25.0 uA at fast_hot against the 14 uA of ``iq_register`` (``doc/ctrl.md``, section Current). A change to ``ctrl_group`` was written up and given to a fresh reviewer with the plan, the specification and the present sizes only: (A) the direction select taken from a latch that is transparent while the group's clock is low, (B) a three-input majority of the two neighbours and the select as the next state in place of the direction mux, (C) four nibble clock gates inside the group under the group's gate, with the group's enable rule applied at nibble level. The reviewer checked the next state in every one of the 4794 states of C, F and UPQ with a Python model, and ran an Icarus event model with delays over 400 random episodes (coarse steps, saturation, presets, resets at random phases) without a mismatch or a set unused bit.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - finding
     - case
     - status
   * - A decision flop on the delayed clock would defeat the latched select.
     - F alternating 15 and 16 at slow_cold: with UPQ captured on the delayed shift clock, the upper group's latch opens 0.22 ns after the falling edge and UPQ arrives 0.68 to 0.79 ns later, so its select pulses every second period.
     - Holds in the present design: ``ctrl_top`` captures UPQ on the falling edge of the undelayed CLK. A timing-annotated gate-level count of the neighbour's select is not written.
   * - LOAD decoded from UPQ and the section ends pulses next to a coarse step.
     - F alternating 49 and 50: after the edge to 50 a decoded LOAD stays high for the high phase with the old UPQ, and reaches every fine group's pattern select.
     - Holds in the present design: the step flags are flops captured with the decision, so LOAD_F moves only when a step is due (``tests/test_ctrl.py`` counts the toggles of LOAD_F in limit cycles next to a coarse step).
   * - The coarse groups would see UPQ every period.
     - Any fine position: the coarse super-group clock rests low, so a select latch there stays transparent.
     - Holds in the present design: UPQ_C is the step-up flag and is still in a limit cycle (``tests/test_ctrl.py``).
   * - Unused bits of a partial group are protected by the super-group gate alone, and an out-of-range preset could set them.
     - PRESET of 47 to 63 with N_C = 46, or the fine gate forced open at top saturation.
     - The preset decoder writes only bits below N_C (PRESET > k for k < N_C), so a preset above N_C loads N_C. The gate-level test checks that unused bits never go high; a run with the super-group gate forced open is not written.
   * - Hold of loads across separately hardened groups.
     - LOAD_F and the end bits pass through ``ctrl_top`` to every fine flop and gate enable within the same edge; no single timing run covers the assembled ``ctrl``.
     - Open: a hold check of the assembled ``ctrl`` with its extracted wiring is not done (also listed in ``doc/ctrl.md``).
   * - The change cannot close the row.
     - From the kit's Liberty clock energies: nibble gates save 12 flop clocks (3.1 uA) but add 4 gate clock pins (0.87 uA), and the select latches add about 0.7 uA at every position. Estimated at tt: inside 14 to 15 uA, next to a coarse step 16 to 17 uA, boundary 13 to 14 uA; fast_hot runs about 22 % above tt. ``ctrl_top`` (4.7 uA, with UPQ fanned out to every fine group each period), the pin charge and the idle groups stay.
     - Not built. ``iq_register`` stays in ``signoff/pending`` with the measured figures. A register that meets 14 uA at fast_hot needs the group's change and a lower-power ``ctrl_top`` together, with a new review.

Found while building the loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - finding
     - case
     - status
   * - A settled level at the comparator's threshold gives no single mode.
     - slow_cold, 2 mA, extracted core: code 456 settles at 799.869 mV, within microvolts of the threshold of the code frozen at 27 C, and the comparator decides up at some edges and down at others after the same level, so the runs mix lengths 1 and 2. A schematic-level probe showed the same at slow_cold, 0.103 mA and 2.5 pF.
     - Open. The ``mode`` and ``mode_prediction`` rows stand in ``signoff/pending`` with the figure. The sampled model decides a tie the same way every time. A fix needs a larger step at heavy load or a comparator whose decision does not follow its history, which is a change of the plan and needs its own review.
   * - The peak-to-peak ripple holds the comparator's kickback.
     - At tt and 0.1 mA the loop reads 16.0 mV peak to peak against 8.48 mV between the settled levels. The difference is a dip of about 3 mV at each rising edge on the 4.5 pF at VOUT.
     - The ``ripple`` row judges the peak-to-peak figure (24.0 mV at most). The bench compares the settled range with the sampled model, within 10 % at every corner.
   * - The gate lines move after the aux units.
     - The register bench measures CLK to gate line at 3.4 to 3.5 ns at tt, 4.9 to 5.3 ns at slow_cold and 2.5 to 2.6 ns at fast_hot, against a decision time of 1.76, 2.73 and 1.32 ns, so Sum is D + 3 or D for 1 to 2.5 ns after each edge.
     - Measured and kept. The loop runs with that delay (``design/register_timing.toml``), and the settled ripple stays within 10 % of the model, so the lag does not break the analysis at these loads. It is not yet traced whether it widens the band of the finding above.
   * - The mixed-signal loop agrees with the register at transistor level at tt and 0.1 mA.
     - The first light-load point at tt (0.1 mA, no added capacitance) ran twice on the extracted ``dldo_core`` with trim code -3: once with ``ctrl`` in ``d_cosim``, and once with the extracted ``ctrl_top`` and fine groups 0 and 1 at transistor level and every other group at constant levels. The fine code ran from 25 to a limit cycle between 12 and 13 in both. Mixed-signal: mode 1, ripple 15.659 mV, settled ripple 8.097 mV, DC error +1.719 mV, 59 s of CPU. Transistor level: mode 1, ripple 15.550 mV, settled ripple 8.097 mV, DC error +1.715 mV, 2629 s of CPU.
     - Agrees (``agree = 1``) by ``signoff sim signoff/loop_whole.toml loop_whole --corner tt`` on aed426a. The ripple differs by -0.11 mV and the DC error by -0.004 mV, against 1 mV. The same run on the schematic-level stand-in core (892057d, trim code -1) gave -0.30 and -0.002 mV. ``tests/test_loopwhole.py`` covers the deck and the comparison. The same comparison at slow_cold and fast_hot and at 2 mA (Closed-loop bench, section Register at transistor level) agrees at four more points. At slow_cold and 2 mA it does not: the mixed-signal run mixes run lengths 1 and 2 (0.397 mV settled ripple) and the transistor-level run gives mode 1 (0.199 mV), so ``mission:whole_block_run`` stays in ``signoff/pending`` with that figure.
   * - The extracted core holds no kit subcircuit.
     - The extraction of ``dldo_core`` is flat, so a deck that buffers MODE and RST_N with sky130_fd_sc_hd__buf_2 finds no such subcircuit in a netlist of ``dldo_core``, ``ctrl_top`` and ``ctrl_group`` alone.
     - ``signoff/loop_whole.toml`` names the buffer among its cells, and the bench fails before any run when a cell or the buffer is missing (``tests/test_loopwhole.py``).
   * - VREF was called a gate load only.
     - Kickback from the input pair draws charge from VREF; a resistive source moves the threshold.
     - Mended: pin tables ask for a stiff or decoupled source; the loop deck table names its ideal one.
