Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
They worked concrete cases through it by hand and ran no simulation. A second reading of the plan
added one case (13). Every fix below is in the design, except those whose last column names a part
that is not built yet, and no requirement was eased. The last column names the bench or run that
covers each case. Figures from those runs are in the README and in
the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - P opened on the clock-3 edge that fires the transfer gate. With 1 to 5 ns of switch delay and
       the column slewing at 0.87 mV/ns, the reset sample takes 1 to 3 LSB of the signal step, and
       an offset that no block bench sees.
     - high
     - P opens on the falling edge in clock 2, 312 ns before the transfer gate.
     - transfer (prints ``guard_p_ns``); logic (P's window in each half clock)
   * - 2
     - N opened on the clock-5 edge on which b9 moves. With 0.5 ns of overlap, MN bleeds 4 to 19 LSB
       back into the column.
     - high
     - dac_switches holds a side's plates at code 0 until that side's sampling gate has crossed off.
     - transfer (prints ``guard_n_ns``); levels; dac_switches bench (``interlock_ns``, ``early_move_mv``)
   * - 3
     - The signal window assumed 1.64 pF, but both halves of a side are sampled (2.3 to 2.4 pF). A
       bright frame after a dark one, or the first frame after power-down, had 1.1 to 1.3x margin.
     - medium
     - N closes with P at clock 1, so phase S starts from the reset level and lasts 1.25 us. The
       plates follow the column while idle.
     - transfer, with each frame after a far level; wake, with the plates starting at 1.1 V; logic
       (both sides track while idle)
   * - 4
     - Decap fill adds 41 to 380 nA of leakage, and the synthesised netlist hides it.
     - high
     - Fill cells only (sg13g2_fill_1 to 8, placed before detailed routing), about 22 flops, and
       leakage from the routed and filled netlist. The standby bench names the netlist it used.
     - standby; flow
   * - 5
     - With the diode left on in power-down the ibias pin draws 250 nA. An ideal bench source into an
       open pin leaves the operating point undefined.
     - medium
     - pd opens the ibias input and grounds the mirror gates. The bench's generator is a PMOS source
       from vdd that goes to its compliance.
     - standby (prints ``ibias_na``); wake
   * - 6
     - Full scale had 3% headroom, and a large comparator pair (30 to 100 fF) would clip the top
       levels and shift the mid-scale code with common mode.
     - high
     - Comparator input under 25 fF per side, changing by under 0.6 fF over 0.5 to 0.6 V (see 13).
       The reset input now measures 25.6 to 26.6 fF (comparator bench in the sign-off run,
       schematic), so the first half is open.
       vrefp set from the measured gain. In the sign-off run (schematic) the lowest level reads 34
       to 46 and the highest 983 to 995 over the corners and mismatch samples.
     - transfer (``gain_error_pct``, ``function_faults``); levels; comparator bench (``cin_change_ff``)
   * - 7
     - A synchroniser followed by an 8-clock count raised ready 5.6 to 6.25 us after release, so a
       start at 5.0 us was ignored and the wake test compared two later frames.
     - high
     - The synchroniser's two edges count in the eight. ready rises on the seventh edge.
     - wake (requests its frame on the eighth edge, and a missing valid prints no figure); logic
       (ready after the seventh edge, a request on the seventh refused and one on the eighth taken)
   * - 8
     - At 0.64 to 0.70 V common mode and slow_cold the PMOS pair is below threshold, and a small pair
       takes 90 to 560 ns to decide.
     - medium
     - Decision within 250 ns at 0.2 LSB over 0.40 to 0.70 V at slow_cold, integrating over the
       whole half clock.
     - comparator bench at slow_cold (``decision_ns``); function_corners
   * - 9
     - The sign-off time was never measured: 13 transfer runs of 165 us.
     - medium
     - The first transfer run was timed with an explicit maximum step (design notes). Planted faults
       aim at short benches.
     - recorded run time; faults, not built yet
   * - 10
     - The 2 uA column current comes from vpix, not vdd: 5.0 uW rather than 2.4 uW.
     - medium
     - The power command counts the column current at vpix.
     - power (prints ``column_uw``)
   * - 11
     - Levels 25 mV apart from 12.5 mV all sit at code 0 of the LSB half, so a bridge error is unseen.
     - medium
     - Levels 15.0 mV + k x 24.4 mV, a 62.5-code step.
     - transfer
   * - 12
     - At fast_hot, logic leakage from the typical Liberty is about 4.6 times too low.
     - low
     - The slow 125 C Liberty is taken at hot corners and understates fast_hot, so powerdown_current_hot
       fails there.
     - standby at fast_hot (stretch row)
   * - 13
     - The levels bench compared one pair of whole codes. A true shift of 1.3 LSB reads 1 for an input
       at 512.1 and 2 for one at 512.8, so about 30% of mid-scale inputs miss the requirement while
       the row passes.
     - medium
     - The levels bench converts four pairs a quarter LSB apart and reports the largest code change.
       The comparator's input capacitance may change by at most 0.6 fF from 0.5 to 0.6 V.
     - levels (``shift_lsb``); comparator bench, rows comparator_cin_change and
       comparator_cin_change_evaluating (``cin_change_ff``, ``cin_end_change_ff``)

Second review
-------------

After the first column landed, its netlists, benches and a clean-clone sign-off run were read,
three frames at typical were simulated with their waveforms, and the bit weights were printed. A
second reading of the plan against the landed design then worked cases through it by hand. Its
findings and their fixes are below, under the second review's own numbers (the 13 of the first
table is a different case, added in an earlier reading of the plan). Figures are from the sign-off run named in the README unless the
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The input range clipped at both ends. At typical 381 mV read 990 with an offset of 3.3 LSB and a
       gain error of +1.18%, so 0.40 V read about 1039, and over five mismatch samples a zero
       difference read 0 in one.
     - high
     - A pedestal of 24 codes and vrefp = 0.232 V, chosen on the extracted array. The comparator's
       offset sigma over 200 mismatch samples is 4.79 LSB at typical, so the pedestal holds 4.5 sigma
       (21.6 LSB) above a zero difference with the systematic offset of every corner, and the top
       leaves at least 21 codes above 0.40 V. In the clean-clone sign-off run (extracted array) a zero difference reads 24 to 26 over the corners and 23 to 33 over the five samples, and 0.40 V reads 976 to 994 and 985 to 995.
     - transfer (``code_zero``, ``code_full``), rows range_zero, range_full and their mismatch rows;
       ``make comparator-offset`` (doc/comparator_offset.rst)
   * - 14
     - A pedestal preset in the register never reached the plates, because the interlock forced code
       0 while the gate was on, and a model that added it would have disagreed by the pedestal.
     - high
     - The pedestal is the code the bottom-plate switches force while a side samples (bits 4 and 3
       at their set reference), and sar_control starts the register from it.
     - range rows; dac_switches bench (early movement against each bit's sampling state); the
       model starts each frame from the pedestal read from sar_control, and the agreement bench
       compares it with the transistors at every corner
   * - 15
     - Five seeds sized the range. With sigma about 4.4 LSB, 5 to 11% of columns would still clip
       their dark level.
     - medium
     - Sigma from 200 samples (4.79 LSB at 0.45 V common mode, typical, schematic, buffered comparator with 2 fF on its latch-stage nodes), and the pedestal
       and headroom sized from it.
     - ``make comparator-offset``; datasheet (operating conditions)
   * - 16
     - Whole-column runs were too slow for CI: 33 minutes and 188 CPU-minutes, about 0.9 CPU-minutes a
       frame.
     - high
     - A 10 ns maximum step (same codes as 2 ns), the level search at 20 ns, and eight devices a bit
       in the bottom-plate switches in place of eighteen (182 transistors for both sides in place of
       378). The whole-column decks run at a 5 ns step on gear; the 10 ns step lost the timestep at slow_cold (design notes). With the model and the agreement runs at four corners, the clean-clone run of commit 2b72665 took 29 minutes and 180 CPU-minutes, about 0.40 CPU-minutes a frame, so the 0.25 CPU-minute and 120 CPU-minute aims are not met and stay pending (run_cost).
     - ``.ci/run`` prints the wall and CPU time of the test command and the run time of each bench
   * - 17
     - The bridge was weak before layout: b5_excess 0.71 LSB at typical and 0.81 at fast_hot.
     - high
     - The bridge is sized on the extracted array (3.65 by 3.61 um, because the MSB-to-LSB wiring
       coupling adds to it), dummy columns shield the halves, and no bottom-plate line runs beside a
       top-plate line. b5_excess reads -0.03 to +0.01 LSB and b9_excess +0.29 to +0.32 LSB.
     - rows dac_bit5_excess and dac_bit9_excess on the extracted array
   * - 18
     - The worst corner had the least margin: 2.05 LSB at fast_hot and 2.04 at slow_hot, with hold
       droop of 0.9 nA suspected.
     - medium
     - A fast_hot transfer run with the dummies' gate current switched off in a copy of the model
       read 1.60 LSB against 2.09, so the droop is about 0.5 LSB of it. No fix keeps the injection
       spread in budget, so the droop row stays pending with these figures. With the extracted array, transfer_corners reads 0.82 LSB at typical, 1.44 at fast_hot, 1.85 at slow_cold and 2.03 at slow_hot, so the 1.5 LSB aim is missed at the slow corners.
     - transfer_corners on the extracted array; sample_switch bench (``droop_lsb``)
   * - 19
     - Benches share no results, so the standby bench cannot read a routed netlist made by the flow
       bench.
     - medium
     - ``make`` runs the flow into build/flow, where both benches read it.
     - flow and standby
   * - 20
     - The kit-rule script would measure no shape on a capacitor array and print 0.
     - low
     - The script prints the shapes it measured for each rule and leaves out the violations of a rule
       that measured none, so its row fails. It runs on the drawn array and on the routed logic's
       GDS, where the latch-up rule finds N+ areas.
     - rows kit_rule_wide_metal, kit_rule_wide_metal_measured and kit_rule_latchup
   * - 21
     - The comparator's threshold depended on its history, about 1.4 LSB, and code 511 read 3.5 LSB
       wide across the major carry.
     - high
     - Two causes. The SR latch loaded outp and outn by its stored state, which the history bench
       showed as 0.31 to 0.59 LSB; the latch now sits behind two inverters per side (0.01 LSB). In
       the column the tail's 40 mV common-mode kick met P and N plates on opposite references at the
       major carry and turned differential during the decision. Wider switches were reverted because
       they took level_shift at fast_hot to 2 LSB. The switches are now a P and an N cell whose switch
       to vrefp is 1.2 times as wide as the one to vrefn, so the kick divides alike between the
       halves; carry_widest reads 1.5 LSB at typical and carry_missing 0. At fast_hot a sweep
       centred on that corner's carry skips code 511, which stays in the pending list
       (carry_fast_hot, design notes).
     - row comparator_history at every corner; rows carry_missing and carry_widest at typical
   * - 22
     - The level shift was at its limit at fast_hot, every pair moving by -1 LSB.
     - high
     - Runs with the dummies' gate current switched off, or without either dummy, left the shift as
       it was, so the hold droop is not its cause. The levels bench prints the mean signed change of
       its pairs. With the extracted array the largest change is 1 LSB at every corner and the mean change -0.25 to -0.75 LSB. In the fast_hot frames the sampled difference itself moves by about 0.7 LSB between the two common modes, a cause not yet found.
     - level_shift at every corner with the extracted array (``shift_mean_lsb`` printed)

Third review
------------

The landed column with its model, logic and drawn array was read (netlists, benches, design notes,
pending list), its clean-clone sign-off run was repeated, and held-out carry sweeps that no bench
runs were simulated at typical and fast_hot. A reading of the plan's changes against the landed
design then worked cases through it. Where the last column names a row that is still pending, the
case is covered but not yet fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A width ratio between the vrefp and vrefn switches balanced the comparator's kick at one
       corner: code 511 was 1.5 LSB wide at typical and skipped at fast_hot, and held-out sweeps
       found a second missing code at fast_hot and codes 2.5 LSB wide at the slow corners.
     - high
     - Both switches are the same width, so no ratio is tuned to a corner, and the upper half's
       switches are twelve times the old vrefn switch (7.2u for 16 units). The threshold still
       rises by 0.28 to 0.40 LSB from code 64 to 960. A hold-off before the comparator integrates
       took it to 0.08 to 0.10 LSB but was not kept: the offset record lost its timestep in 4 of
       200 samples, and code 511 was skipped at fast_hot (design notes).
     - threshold sweeps in the transfer bench, rows threshold_spread (pending) and
       threshold_reversals at every corner; carry rows at every corner
   * - 24
     - level_shift was met by cancellation at fast_hot: the sampled difference moved by -0.30 mV
       between reset levels of 0.6 and 0.7 V.
     - high
     - The charge on the held plates was budgeted at fast_hot (design notes). Its largest part, the
       first P step disturbing the references while N's switch closed, is removed: the P drivers
       wait for N's gate. N's injection and the dummies' gate current remain.
     - row plate_shift at every corner (pending at fast_hot); ``dummy_gate_shift_fc`` in the
       sample_switch bench; level_shift
   * - 25
     - The model's threshold could not be pinned down: near code 960 the decision was not monotonic
       over about 1 mV.
     - high
     - The threshold is searched at codes 64, 512 and 960 at reltol=1e-5, each code on the same
       copy of the column, and the model interpolates through the three. A 16-step sweep of
       0.05 mV around each threshold counts the reversals.
     - row threshold_reversals at every corner; model_agreement
   * - 26
     - The references came from ideal sources.
     - medium
     - Every whole-column bench feeds vrefp and vrefn through 1 kOhm into 1 pF each
       (bench/references.spice); the power bench prints the charge each conversion draws.
     - every whole-column bench; power (``vrefp_charge_fc``, ``vrefn_charge_fc``); datasheet
   * - 27
     - The sign-off needed 180 CPU-minutes, and the agreement bench repeated the transfer bench's
       16 frames at every corner.
     - medium
     - The transfer bench runs the model's block benches and the model at its own 16 levels and
       prints agreement_rms_lsb; the agreement bench is gone.
     - model_agreement; ``.ci/run`` prints the CPU time of the sign-off and of each bench; run_cost
       (pending)
   * - 28
     - The carry sweep's centre was typed in from one typical fit.
     - low
     - A two-frame first pass locates the carry at each corner and fails if it misses it.
     - carry rows at every corner; tests/test_carry.py
   * - 29
     - The cost plan did not reach 120 CPU-minutes.
     - high
     - The frame was profiled by phase and by function (design notes). Setting xtrtol=7 saved 22%
       but read a wrong code at slow_cold and was not kept. The model's threshold search strobes
       once a clock in one run a code, at about a third of the cost, and now also gives the
       threshold rows, so the threshold bench is gone.
     - run_cost (pending)
   * - 30
     - Threshold rows were finer than the simulation's tolerance.
     - high
     - The model's threshold search, which also gives the threshold rows in the transfer bench,
       runs at reltol=1e-5 and checks that the setting is in force.
     - threshold rows; tests/test_threshold.py
   * - 31
     - The held kick raises the comparator's common mode to about 0.74 V at slow_cold, and no bench
       decided there with floating inputs.
     - high
     - Speed cells with floating inputs on 0.7 pF, and a zero-difference frame from a 0.70 V reset
       level in the transfer bench. The cancelling caps of 44 make the floating cells decide
       within 250 ns at every corner.
     - row comparator_decision_floating; range_zero at every corner
   * - 32
     - A smaller input pair would break the range sizing.
     - medium
     - The pair was not changed. Any change to it reruns ``make comparator-offset`` and re-derives
       the pedestal and vrefp.
     - ``make comparator-offset``; range rows
   * - 33
     - The mean level shift on codes read the major carry at fast_hot.
     - medium
     - The levels bench also reads v(mp) - v(mn) just before the first strobe and prints the mean
       change between the two reset levels.
     - row plate_shift at every corner; level_shift as locked
   * - 34
     - A held-out slow_cold sweep near code 512 lost its timestep on col at reltol=1e-4.
     - medium
     - Not fixed. On the present design the sweep stops in its frame 19 while the comparator
       regenerates; the analog circuit alone converges there, and a 10 ns step, KLU or
       reltol=1e-5 converge with the same codes, so the failure is numerical. The carry bench at
       slow_cold met it too when an initial condition moved its time points. A command bench's
       whole-column run that loses its timestep is rerun once at reltol=1e-5 (design notes).
     - carry rows at every corner; design notes

Fourth review
-------------

The column with its whole specification built was read again (netlists, benches, design notes,
pending list), its clean-clone sign-off run was repeated on an idle machine, and the transfer runs'
frame waveforms were read for the kick on the held plates. Held-out carry sweeps and mid-level
frames that no bench runs were simulated. A reading of the plan's next changes against the landed
design then worked cases through it. Rows marked open are covered by a later part of the plan, not
yet built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - A half-LSB carry sweep read a code half an LSB wide as one step or as none, so carry_missing
       passed or failed by where the steps fell. At fast_hot codes 511 and 512 were each about
       half an LSB wide.
     - high
     - The carry bench finds the edges 510|511, 511|512 and 512|513 by bisection to 1/16 LSB
       after its first pass and prints both widths. The model's drift along each code's path and
       its linearity over every code at every corner are open.
     - rows carry_missing, carry_widest and carry_narrowest at every corner; the model's
       linearity is open
   * - 36
     - level_shift stood at its limit at slow_cold, because the held kick slows the floating
       decision from a 0.70 V reset level.
     - high
     - The kick is taken back at its source (44).
     - comparator_decision_floating, transfer_high_reset
   * - 37
     - Both sides' gate detectors loaded gate_n and nothing loaded gate_p, so N's injection
       followed the level through its slower edge.
     - high
     - The two sides now share one detector, which halves gate_n's extra load. Equal loads and
       edges on both gates, with the detector buffered from gate_n, are open.
     - open; row plate_shift at every corner (pending)
   * - 38
     - The sign-off was over its CPU bound: 194 CPU-minutes and 31 minutes on an idle machine,
       253 CPU-minutes on a loaded one.
     - high
     - Each measure was priced in simulated clocks first (design notes, "Run time"). The threshold
       rows come from the transfer bench, the bottom-plate switch cells lost 51 devices, the
       replica ramp runs with the column powered down, the history runs end at their last strobe
       and the whole-column decks take a 10 ns step cap. The clean-clone run of 865ceda still took
       244 CPU-minutes and 42 minutes on a machine about 1.6 times slower than the idle one of
       f760c28 (about 153 CPU-minutes scaled, an estimate).
     - ``.ci/run`` prints wall and CPU time; run_cost (pending)
   * - 39
     - A neutralising device of the pair's size would break the input capacitance and range rows.
     - high
     - No neutraliser of the pair's size is built. The cancelling caps are sized to the charge
       that the pair takes at 0.70 V and slow_cold (44).
     - comparator_cin_change, range rows
   * - 40
     - A precharged tail cannot remove the kick without drawing power or dragging the held plate.
     - medium
     - Dropped from the remedies.
     - none needed
   * - 41
     - Even a 5 mV held kick would leave the floating decision at about 270 ns at slow_cold.
     - medium
     - The rows are the results, and both are met with the cancelling caps (44).
     - threshold rows, comparator_decision_floating
   * - 42
     - The cost plan landed near 165 CPU-minutes, and a machine's speed moves a run's cost by up to
       1.7 times.
     - high
     - Every measure was priced in simulated clocks before it was made, and the time points were
       judged against tight runs at every corner: any xtrtol above 1 misreads codes, and a 10 ns
       step cap keeps them (design notes, "Run time").
     - ``.ci/run``; run_cost (pending)
   * - 43
     - The DAC array would lose its matching in a 20 um strip.
     - medium
     - Open: the strip is 40 um wide in the plan, and the array is to be redrawn along it.
     - open; dac_bit5_excess on the redrawn array
   * - 44
     - From a 0.70 V reset level at slow_cold the held kick stalled the comparator, so a zero
       difference read 30 against about 23.
     - high
     - A 16 fF cap from each input to clkb takes the kick back; vrefp is 0.236 V.
     - transfer_high_reset and comparator_decision_floating at every corner
