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
     - transfer (prints ``guard_p_ns``); agreement, not built yet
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
     - transfer, with each frame after a far level; wake, with the plates starting at 1.1 V
   * - 4
     - Decap fill adds 41 to 380 nA of leakage, and the synthesised netlist hides it.
     - high
     - Fill cells only, about 22 flops, leakage from the routed and filled netlist once it exists.
       The standby bench names the netlist it used.
     - standby; flow, not built yet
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
     - wake (requests its frame on the eighth edge, and a missing valid prints no figure)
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
     - The standby command takes the slow 125 C Liberty at hot corners as an upper bound, and says so.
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
