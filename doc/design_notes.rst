Design notes
============

Each note is a failure met while designing the column, with its cause, its fix and the bench that
now covers it. Figures come from ``signoff sim`` runs on the schematic at the corner named.

Column load
-----------

**Load current 36% low at slow_cold.** The first load copied a plain diode reference, and its
cascode bias sat only 45 mV above the sink's gate. The sink then had 41 mV across it at -40 C, in
triode, and the column drew 1.27 uA. We made the cascode bias diode long and narrow (0.3u/20u) and
cascoded the reference too, so the reference sees the same drain voltage as the sink. The load now
draws 1.94 to 2.12 uA over the corners and loses under 1% at col = 0.2 V at slow_cold. Covered by the
column_load bench (``load_ua``, ``compliance_drop_pct``).

**Output resistance below plan.** The cascoded load measures 22 to 26 Mohm between 0.5 and 0.7 V
(column_load bench, every corner), against about 50 Mohm in the plan. The difference is a
level-dependent current that the offset and gain fit takes out, so we kept the smaller devices.
This is open, not fixed.

Comparator
----------

The comparator is a PMOS-input StrongARM latch. The input pair is 28u/0.2u in 2 um fingers with its
body on vdd, the tail switch is 2u/0.5u, and each integration node carries about 63 fF of
cap_cmim. In reset the integration nodes, the latch outputs and the tail are held at vss. A 16 fF
cap_cmim from each input to clkb takes back the charge that the pair puts on the held top plates at
each strobe, and the compare inverter that drives clkb is twice minimum width. The latch outputs
drive a NOR SR latch through two inverters a side.

**Too little current from one wide finger.** A 20u/0.3u input device in one finger carried 62 nA at
slow_cold and 0.70 V common mode, against about 330 nA from twenty 1 um fingers, and the latch missed
the half clock. The pair is now 28u/0.2u in 2 um fingers.

**Long L did not lower the threshold.** In this kit the PMOS threshold falls with L only up to about
0.5 um, and current for a given gate area peaks near 0.2 um, so the pair uses L = 0.2 um rather than a
long channel. Decision time at 0.2 LSB and 0.70 V is 230 ns at slow_cold against 250 ns. Covered by
the comparator bench (``decision_ns``).

**Noise against speed.** The first cut read 250 to 290 uV at slow_hot, because integrated noise is set
by the integration capacitance and the trip voltage, not the current. We put about 63 fF of cap_cmim
on each integration node and lengthened the tail to 0.5 um. Noise is now 116 uV at slow_hot against
120 uV, as a .noise estimate at the integration bias. Covered by the comparator_noise bench.

**Input capacitance moved with common mode.** With the pair's body on the floating tail, the tail
settled above the gates in reset at slow_hot, and the input capacitance changed by 1.31 fF from 0.5
to 0.6 V. The body now sits on vdd and the change is at most 0.06 fF in reset. Covered by the
comparator bench (``cin_change_ff``). At the end of an evaluation the input pair is fully inverted
and the input capacitance rises to 51 to 75 fF. That charge returns at reset, and the levels bench
shows whether it does harm.

**Floating tail gave the column a memory of the previous frame.** In reset the tail switch was off
and nothing else held the tail, so it drifted down through the input pair for microseconds, at a
rate set by the previous frame's top-plate voltages. While P held its reset sample, the drift pulled
the floating P top plate through the pair's gate capacitance. In a four-frame copy of the typical
transfer run (schematic), with the levels in the order 0, 7, 15, 7, the held P plate fell by 1.85 mV
during the signal window after level 0 and by 0.97 mV after level 15, and level 7 read 481 and then
484. In the transfer bench's order every lower level follows a higher one, so this showed up as a 3
to 4 LSB step at mid-scale. A minimum NMOS (MR5) now holds the tail at vss in reset. The held plate
then moves by under 0.03 mV in every frame, level 7 reads 485 both times, and the reset-state input
capacitance change rises to 0.20 to 0.32 fF, still under 0.6 fF. The reset input capacitance itself
rose from 23.7 fF to 25.6 to 26.6 fF, above the 25 fF that the design review asked for, and the
highest level still reads 995 at most (sign-off run, schematic). Decision time at slow_cold went
from 230 to 231 ns. Covered by the transfer bench and the comparator bench.

**The held kick stalled the comparator at slow_cold.** In the column the top plates float during
the trials, so the charge that the pair's overlap takes as the tail rises from vss stays on them
until reset. At slow_cold it raised a 0.70 V common mode by 16 mV 20 ns into the evaluation and by
23 mV at its end (the comparator bench's floating cells, which leave the inputs on 0.7 pF), and there
the weakly inverted pair carries too little current: the floating cells did not decide within the
312 ns evaluation (457 ns in a longer copy of the deck), against 230 ns through 3 kOhm. In the column
a zero difference from a 0.70 V reset level read 30 where the line through the other levels gives
about 23, and the run then lost its timestep (transfer_high_reset, slow_cold, commit e6298ac). Each
input now has a 16 fF cap_cmim to clkb, which falls by vdd as the tail rises. At 1.08 V that takes
back about 17 fC, the charge that the pair puts on a plate by the end of an evaluation at 0.70 V. The
floating common mode then sits 9 mV below the driven level 20 ns into the evaluation and 4 mV above
it at the end, and the floating cells decide in 196 ns at slow_cold and 198 ns at slow_cold_bcs.
At the other corners, where the pair has headroom, the same cap leaves a net kick of the old sign.
The threshold spread over codes 64 to 960 fell from 0.28 to 0.40 LSB to 0.20 to 0.22 LSB
(clean-clone sign-off run at 2fb4c14), since less kick is left to divide between the halves
through the bottom-plate switches. The caps add about 17 fF to each input (41 to 44 fF in reset,
comparator bench), which lowers the DAC's share a by about 2% and raised the code of 0.40 V by
about 20, so vrefp went from 0.232 to 0.236 V to keep the same margin below code 1023. Covered by the comparator bench (row comparator_decision_floating), the
transfer_high_reset bench and the threshold rows. At the crossings of supply and temperature with
tt, ss and ff transistors (1.08 and 1.32 V, -40 and 105 C, ss with wcs and bcs passives, ff with
bcs and wcs), every floating cell decides right, within 198 ns at 0.70 V at ss, 1.08 V and -40 C
with bcs passives and within 41 ns at every crossing that is not ss and cold at 1.08 V (comparator
bench on 20 corners of a probe configuration kept outside the repository, schematic, before the
compare inverter was widened). On the final cell ``make crossings`` reads 196 ns at slow_cold and
198 ns at slow_cold_bcs.

Tried and not kept (comparator bench floating cells, schematic, and ``signoff sim`` transfer at the
four corners with the old vrefp):

- 12 fF caps alone decided in 241 ns at slow_cold, too little margin under 250 ns.
- 12 fF caps with a 0.3 um pair decided in 194 ns, as fast as the 16 fF caps, for the same input
  capacitance. The larger gate draws 1.3 times the gate current from the held plates at fast_hot,
  where transfer_corners read 2.31 LSB and model_agreement 1.03 LSB.
- The 0.3 um pair alone still did not decide within the evaluation.
- Earlier, a tail held near vdd in reset by a weak PMOS dragged the held P plate by up to 4.8 mV
  with the level, and 26 fF integration caps raised noise at slow_hot to 136 uV (Rows and their
  attempts, floating decision).

**An integration hold-off met the threshold spread but was not kept.** The integration nodes' reset
switches (MR1, MR2) were driven from a release node that rises through a 0.15u/10u PMOS, so that the
pair integrated only 5.6 ns (fast_hot), 6.8 ns (typical) and 9.8 ns (slow_cold) after the tail switch
closed and the kick's return through the bottom-plate switches had settled, and reset at once when
compare fell (probe deck on the comparator, ``ngspice``, schematic). While the nodes are held, the
pair's current runs to vss through them, so it starts integrating at full current: with the 2u/0.5u
tail it integrated for 1.3 ns at typical and 0.40 V, and noise rose to 133 uV at typical, 149 at
slow_hot and 184 at fast_hot (comparator_noise bench counting integration from the release). A
0.7u/0.5u tail limits that current, and a 0.3 um pair, whose threshold is lower than at 0.2 um at
slow_cold, paid back the 0.70 V decision there (223 ns, against 254 ns with a 1u tail and the 0.2 um
pair). That cell read a threshold spread of 0.08 LSB at typical and slow_cold and 0.10 at slow_hot
and fast_hot with no reversal (``signoff sim`` threshold, every corner, extracted array), noise of
105, 126 and 147 uV, transfer 0.47 LSB at typical, and carries with no missing code at typical and
both slow corners (``signoff sim`` transfer and carry). It was not kept for two reasons:

- The 200-sample offset record lost its timestep in 1 sample with reset_int a NAND of compare and
  release, and in 4 samples with reset_int the inverse of release (5.5 to 9.4 ns of hold-off),
  each time on compare 11 to 16 ns after a strobe while the latch regenerated; the hold-off-free
  cell lost none. The record drives compare through 1 kOhm into about 2 fF of gate, and the cell
  has no wire estimate on that input. Rerun alone, one failing sample converged with 2 fF on
  compare, with a 2 um release PMOS, or with the 2u/0.5u tail, but the whole record with 2 fF on
  compare still lost 2 of 200 samples, on compare again. So the failure is marginal and not yet
  tied to one cause, and a whole-column run makes far more decisions than the record.
- At fast_hot the carry bench's half-LSB sweep skipped code 511, as it did for every variant tried:
  the hold-off with the old tail and pair, the hold-off with the new tail and a 0.2 um pair, a 1 ns
  hold-off, and the new tail and pair without a hold-off. Copies of the carry bench with
  quarter-LSB steps read code 511 on two steps and code 512 on two steps with the hold-off cell,
  and the same with the kept cell, so code 511 is about half an LSB wide at fast_hot on both, and
  which cell's half-LSB sweep finds it is a matter of where the steps fall. The carry at fast_hot
  is met with no margin, set by the held plates' drift along the carry's two paths (Whole column,
  the held charge), and a cell that the half-LSB sweep reads as skipping code 511 would turn a
  met row into a miss.

A tail kept near vdd in reset by a weak PMOS, in place of MR5, was also tried (rows below): it cut
the threshold spread only to 0.28 and 0.32 LSB at typical and fast_hot.

Sampling switches
-----------------

**On resistance at slow_cold.** Minimum-length devices of 1 um width gave about 180 kOhm near
col = 0.6 V. A 0.5 um NMOS has the lower threshold and brings the worst case to 16.2 kOhm. Covered by
the sample_switch bench (``ron_kohm``).

**Injection spread.** A plain transmission gate spread its charge step by 6 to 8.5 LSB over 0.2 to
0.7 V, because the NMOS and PMOS charge moved the step the same way. Half-size dummies left about
1 LSB, and an NMOS dummy at 0.55 of its switch brings the spread to 0.33 to 0.81 LSB. Covered by the
sample_switch bench (``injection_spread_lsb``).

**Hold droop is over budget (open).** With the plate at 0.2 V and col at 0.7 V, the held plate leaks
about 0.9 nA at fast_hot, 28.7 LSB over 8 us against 0.25 LSB. Most of it is gate current of the NMOS
dummy, whose gate sits at vdd during hold, and the low-threshold switch itself leaks 60 to 80 pA.
A single-device run at fast_hot gives 0.75 nA from the dummy at a 0.2 V plate and 5 pA at 0.9 V, so
the droop is strongly level dependent. To see its share in the column we reran the fast_hot
transfer bench (schematic array, 16 levels) on a copy of the kit's NMOS model with gate current
switched off for the four dummies only, an experiment and not a design. The largest error fell from
2.09 to 1.60 LSB and the top level moved by 0.5 LSB, so the droop is about 0.5 LSB of the fast_hot
error. The dummy is what cancels the slope of the switch's own injection, and an NMOS that holds an
inverted channel at vdd during the hold is the only device with the matching slope, so we found no
fix that keeps the injection spread under 1 LSB. The row stays open with these figures.

**compose merged negative values.** ``compose x values $&a $&b`` with a negative b gave the one value
a - b, so the sample_switch bench would have shown an injection spread of 0 whenever an injection
step was negative. Every value is now in parentheses.

**PSP terminal currents of a PMOS disagree with a meter.** With the kit's compiled model, the
operating-point currents of a PMOS dummy read 21.8 pA out of the plate where a 0 V meter in series
reads 21.8 pA into it, while an NMOS agrees with its meter (70.5 against 70.4 pA). The charge budget
below meters every device, and the sample_switch bench's ``dummy_gate_shift_fc`` reads only the NMOS
dummy.

Bottom-plate switches
---------------------

Each side's cell (dac_switches_p, dac_switches_n) has ten bit slices of two inverters and two NMOS
switches of the same width, one to each reference. The first inverter takes the DAC bit from
sar_control and drives the clear switch, and the second drives the set switch from the clear gate.
Both pair a 0.3u NMOS with a weak 0.15u/0.5u PMOS, so a gate falls fast and rises late, and the set
gate falls before the clear switch turns on (break before make). One detector, gate_detector,
watches N's sampling gate: a 1u/0.5u NMOS against a switched stack of four long PMOS loads, with a
keeper, trips at 0.26 to 0.28 V at slow_cold, and two inverters give gate_off. sar_control shows
the pedestal on the DAC bits while sample_n is high or gate_off is low, and code 0 in power-down.
N's gate is on whenever P's is, so neither side's plates move while their top plates are connected.

**The hold moved into the logic.** Each slice used to gate its bit with the sampling gate itself (a
NAND with gate_off, or a NOR with gate_on for bits 4 and 3), and each side had its own detector, so
the two cells held 182 of the column's 263 transistors. With the hold in sar_control and one
detector they hold 120 and the detector 11, and the column 212. The runs below are ``signoff sim``
with the extracted array, old and new cells in the same session. The transfer bench's N guard
(gate_n at 0.2 V to the first 1 mV move of the b9 plate) reads 2.48 ns at typical against 1.55,
and 3.37, 2.45 and 3.58 ns at slow_cold, fast_hot and slow_hot (the -1.0 ns above is gone). The
wake bench now prints the guards of its first frame after release: 2.49, 3.36, 2.55 and 3.54 ns
at typical, slow_cold, fast_hot and slow_hot, with the first code equal to the settled one. The dac_switches
bench, which drives the cells through a copy of the logic's hold on the detector, reads the b9
plate moving 0.87 to 1.50 ns after the gate crosses 0.3 V over the four corners, with the gate at
1.8 to 5.0 mV by then (0.84 to 1.94 ns and 2.6 to 11.7 mV before). Standby reads 450.0 nA at
fast_hot against 477.4 and 33.4 nA at typical against 31.5 (the logic leaks 14 and 3 nA more). At
typical the transfer codes are unchanged but for one level one code lower (0.48 against 0.45 LSB),
and the thresholds searched at codes 64, 512 and 960 moved by 0.25 uV at most. The same transfer
run took 704 CPU-seconds against 910 (795 against 823 at fast_hot), and the wake bench 92 against
143. The flow gives the path
from gate_off to the DAC bits 5 ns, which the routed logic meets with 3.67 ns to spare at the slow
Liberty corner. Covered by the transfer and wake benches (``guard_n_ns``, ``guard_p_ns``), the
dac_switches bench and the logic bench, which checks at every change that the DAC bits hold the
pedestal until gate_off rises (0 failures in 85706 checks on the RTL and the mapped netlist).

**A faster N gate edge moved three codes at fast_hot.** With one detector in place of two, gate_n
carries less load and falls faster. At fast_hot three of the 16 transfer levels, all above 0.2 V,
read one code lower (537, 833 and 950 against 538, 834 and 951), and error_lsb rose from 1.51 to
2.02 LSB (3 allowed) and the model's RMS difference from 0.75 to 0.94 LSB (1 allowed). A copy of
the column with the second detector's gate load put back on gate_n read the old codes exactly, so
the edge is the cause. The same edge takes the plate-read shift at fast_hot from -0.84 to -0.71
LSB and the mean level shift from -1 to -0.75 LSB (levels bench), so we kept it. slow_cold and
slow_hot read 0.54 and 0.70 LSB with no function fault, and the carry bench finds no missing code,
and its widest code is 1.00 LSB at fast_hot and 1.50 at typical.

**Gate detector tripped too high at slow_cold.** A skewed inverter on the sampling gate tripped at
0.43 V at slow_cold, where the sampling NMOS can still conduct. A 0.5 um NMOS against a long switched
load trips at 0.26 to 0.28 V. Covered by the dac_switches bench (``interlock_ns``, ``gate_at_move_mv``).

**Static current at fast_hot.** Detector leakage at 105 C held its output near mid-rail, and the next
inverter drew 4.5 uW per side. A keeper from the released state pulls it to the rail and the side now
takes 0.23 uW. Covered by the dac_switches bench (``power_per_side_uw``).

**Negative N guard at slow_cold.** The transfer bench times the guard from the sampling gate at
0.2 V to the first 1 mV move of the b9 plate. At slow_cold it printed -1.0 ns (``signoff sim``
transfer, slow_cold, schematic), because the detector releases the plates at its 0.26 to 0.28 V
trip, before the gate reaches 0.2 V. The sampling NMOS then has its gate within 0.03 V of a top
plate that sits at 0.25 V or more, far below its threshold at -40 C, and the same run converts
within 1.1 LSB. We kept the 0.2 V point in the bench, so the figure stays conservative, and left the
detector as it is. This is recorded, not fixed.

**Eighteen devices a bit set the run time.** Each bit had an input inverter, a request gate with
the interlock, an inverter and a cross-coupled NOR pair for break-before-make, 18 devices, and the
two sides held 378 of the column's 450 transistors. A bit then became one NAND (or NOR) of the bit
and the sampling gate, an inverter and the two switches. The NAND's weak pull-up and the inverter's
low trip point order the edges, so set falls before clear turns its switch on, and the largest
reference overlap charge was 45 nA over 20 ns (dac_switches bench, typical, schematic), against 72
nA before. The two sides then held 182 transistors.

**A pedestal in the register never reached the plates.** The interlock forces a side's plates to
code 0 while its sampling gate is on, so the plates sample at code 0 whatever the register holds.
Bits 4 and 3 then took a NOR in place of the NAND and sat at their set reference while the side
sampled, so the plates sample at code 24 (the logic now holds the same code). sar_control starts the register from the same code, so
nothing moves when the gate opens. Covered by the transfer bench (``code_zero``) and the
dac_switches bench, which measures early movement against each bit's sampling state.

**Code 511 was 3.5 LSB wide.** A sweep of 16 half-LSB steps across the major carry (carry
bench, typical, extracted array) read 511 over seven steps. Reading the plates around each strobe of
one frame showed why. The comparator's tail rises to vdd in 5 ns and kicks both floating top plates
up by about 40 mV, and at the major carry the P and N plates sit on opposite references, whose
switches differ in on resistance. The common-mode kick then turns differential during the decision:
-0.17 mV at the first trial and +0.07 to +0.10 mV at the last ones, a threshold that follows the code.
The switch cells are now one for each side, with the switch to vrefp wider; the attempts are listed
under Rows and their attempts.

**A width ratio balanced the kick at one corner only.** With the switch to vrefp 1.2 times as wide,
code 511 was 1.5 LSB wide at typical and skipped at fast_hot, because the on-resistance ratio of the
two switches runs from 1.32 at fast_hot to 2.54 at slow_cold. Both switches are now the same width
and three times as wide as the old vrefn switch (1.8u for 16 units). With the references behind
their network, the threshold searched on the column's loads still rises from code 64 to code 960,
by 1.50 LSB at typical, 1.72 at slow_cold, 1.85 at slow_hot and 1.28 at fast_hot (``signoff sim``
threshold, extracted array), against about 8.6 LSB between codes 63 and 939 with the 1.2 ratio.
A one-strobe probe at typical reads the top nodes +0.15 to +0.32 mV apart 1 to 5 ns after the strobe
at code 64 and -0.24 to -0.41 mV at code 960, while both references bounce by about 15 mV and
recover within 20 ns. With ideal references the same probe read up to -1.9 mV at code 960, so the
conversion is the switches' unequal paths, and the reference network only shares it out. The spread
shrinks about in proportion to the switches' resistance, so width alone would need several times
more, with its leakage (standby at fast_hot already rose from 399 to 426 nA with these switches).
The kick has to be made smaller at its source, which changes the comparator's pair or tail. No
decision reversal was found in 16 steps of 0.05 mV around any threshold at any corner. Covered by
the threshold bench (rows threshold_spread and threshold_reversals), and threshold_spread stays
pending.

**The kick turns differential in the upper half's switches.** Probes on a scratch copy of the
threshold bench at typical (a network for each cell, extracted array) held the comparator's
integration nodes in reset for a further 5, 10 or 30 ns after its tail switch closed, with an ideal
delay line standing in for a delay cell. Every delay read the same thresholds to 0.1 uV, and the
spread fell from 1.95 to 0.90 LSB, so about half of it is converted while the tail rises and the rest
while the pair integrates. With ideal references and the delay it read 1.07 LSB, so the switches,
not the network, convert it. Switches four times as wide in every bit read 0.35 LSB without the
delay and 0.21 LSB with it. The plates of the lower half see the kick only through the bridge, so
only the upper half's switches are now four times as wide (7.2u for 16 units, 3.6u for 8 and 1.8u
for 4, 2 and 1, the same to both references). That reads 0.34 LSB at typical, 0.28 at slow_cold,
0.36 at slow_hot and 0.40 at fast_hot (``signoff sim`` threshold, one cell a run, extracted array),
and still no reversal. Wider switches leak more from vrefp to
vrefn in power-down, where every plate sits on one reference and the off switch beside it holds
0.232 V: standby at fast_hot rose from 369.7 to 477.4 nA (``signoff sim`` standby, fast_hot, against
500 nA), which rules out widening further. The delay would take the spread under its 0.25 LSB at
typical, but it adds to every decision, and the 0.70 V decision at slow_cold already takes 230 of
its 250 ns. A hold-off of that kind in the comparator (Comparator) took the spread to 0.08
to 0.10 LSB, but was not kept.

**A reference step through a closing switch.** The first trial's P step was released as soon as P's
own gate was off, and it pulled vrefn up by about 24 mV through its 1 kOhm just as N's switch was
turning off, so part of it leaked back onto mn by an amount that followed the level (0.43 fC at a
0.4 V signal and 0.19 fC at 0.5 V, fast_hot). The P drivers now wait for N's gate, which is on
whenever P's is, so no plate still moves while connected. Both sides' detectors then loaded gate_n,
so each was 1u wide, which kept gate_n's edge as it was, since a slower N edge makes N's injection
follow the level. The plate-read level shift at fast_hot went from -1.79 to -0.85 LSB (``signoff
sim`` levels, extracted array). Covered by the levels bench (``plate_shift_lsb``, row plate_shift).

DAC array layout
----------------

The figures here come from ``signoff sim`` dac_weights on the extracted array (sample switch and
comparator schematic) and from ``signoff run signoff/dac_array.toml``.

**MSB and LSB straps side by side.** Adjacent MSB and LSB TopMetal1 straps coupled about 3 fF each
across the bridge, and that coupling does not follow the MIM corners. The columns are now grouped as
MSB, MSB, dummy, four LSB, dummy, MSB, MSB, and the dummy columns shield the two interfaces.
Covered by the dac_weights rows.

**Bar coupling.** The LSB bar 2 um above the MSB bar, with the stubs crossing it, gave 2.66 fF between
the two top nodes. Raising the LSB bar by 10 um brought it to 1.56 fF, and the bridge length takes
the rest. Covered by the dac_weights rows.

**LSB tracks under MSB straps.** LSB bottom-plate tracks passing under the MSB columns picked up
fringe to the MSB top node, 0.2 fF on bit 3, which made b4_excess -0.53 LSB. The LSB buses now run
down the dummy column beside the LSB half, and b4_excess is -0.07 LSB (printed, no row).

**Bridge bottom plate beside an LSB unit.** The bridge's bottom plate (MSB node) sat 1.56 um from a
bit 3 plate and coupled 0.16 fF to it. A vss Metal5 line between them brings this under 0.01 fF.

**Bridge shorter than a unit.** The plan expected a bridge about 2% larger than a unit. Drawn 2.2%
longer it read b5_excess -1.02 LSB, because the 1.56 fF between the MSB and LSB top-plate wiring adds
to the bridge and outweighs the LSB node's own 16 fF. The bridge is now 3.65 by 3.61 um, 1.1%
shorter than a unit, and b5_excess reads -0.03 to +0.01 LSB at the four corners.

**End-row units.** Units in the end rows have less strap over their plate margin, so the bit 5 unit
gets 0.44 fF of top-to-bottom fringe against 0.52 fF elsewhere, which raises b9. The straps run as
far as the ring spacing allows, and b9_excess reads +0.29 to +0.32 LSB against 0.5 LSB.

**First-cut slips.** LVS found the N-side bars two columns short, because their extent was taken
from the outer and inner columns without a min and max. DRC found 92 Metal4 end-cap violations
(M4.c1) at Via3, fixed by running the tracks 0.15 um past the buses. Both are covered by
``signoff run signoff/dac_array.toml``.

Column model
------------

**Weights read with the top nodes floating at DC.** The first DAC bench of the model held the top
nodes through 1 TOhm to ground, as the dac_weights bench does. A leakage of a few pA through 1 TOhm
leaves the nodes volts away from where the column holds them, and the switch junctions and the
comparator's gates are nonlinear, so the weights came out at an arbitrary bias. The model's DAC
bench now holds the top nodes at 0.55 V through 1 GOhm, which moved bit 9's share from 0.45610 to
0.45637 at typical. Covered by the agreement bench.

**Interlock and timestep at the start of a bench.** Two of the model's decks start from uic with
the bottom-plate switches in place, and the interlock's detector started halfway through its slow
release. The settling deck stopped with 'timestep too small' at slow_hot sample 1, and the threshold
deck stopped when the P plates moved to their code while N was still sampling. The decks now give
the detector its released state as an initial condition, and the threshold deck holds the bits at
the pedestal until the edge that opens N, as the logic did then. With the hold in the logic, it now
takes the bits through a bench copy of that hold on the detector (Bottom-plate switches).

**Threshold search lost its timestep at gate edges.** With the search inside one ngspice run, a
single strobe that stopped with 'timestep too small' a few ns after a sampling gate turned off
voided the whole bench: 1 of 5 slow_hot samples and the fast_hot run failed (``signoff sim`` model).
A 1 ns maximum step or a 1 ns print step did not cure every case, and the column line's own ladder
in place of a lumped 1 pF cured one of them. The search then ran one ngspice run a strobe, and now
runs one strobe a clock in one run for each code (below). A run that fails is repeated at 1.5, 3
and 1 ns before the search gives up, so a numerical failure at one step costs a rerun, and a
failure at every step still fails the bench.

**One run a strobe cost too much.** The threshold bench took 859 to 920 CPU-seconds a corner in
25 one-strobe runs, and the model's search about 340 s each time it ran. The deck now samples once
and strobes once a clock, and an ideal source in series with each comparator input sets the input
difference. It adds no impedance, so the kick still reaches the references through the column's
own paths. The sources step the difference as a binary search against each decision, then through
the 16-step sweep. Thresholds agreed with the one-strobe bench within its 8 uV resolution at
typical and within 15 uV at slow_cold (three-cell version of the deck, ``signoff sim`` threshold).

**Held plates drifted the search open.** The held plates drift by about 3 uV a clock at typical,
as much as the search's last steps. Stepping the sources open loop left code 960's bracket 16.8 uV
wide. The sources now track their target against the top nodes during each reset and hold from
20 ns before the strobe, so the drift does not enter the search.

**Deck parameters arrive off their integers.** In a B-source expression ``search_strobes - 1``
arrived 4e-16 below its integer, so floor and comparison tests on strobe counts picked the wrong
strobe. Every integer test in the deck is made half a step away from the integer.

**The last measure fell past the last time point.** The final decision was read at the stop time,
which lay a few ulp past the last time point, so the measure failed and every maximum step was
retried. The transient now runs 10 ns past the last reading. A sin-squared target ramp integrated
at a 10 ns step was up to 15 uV off, so the windows are pulse sources, whose corners are
breakpoints.

**The threshold cells shared one reference network.** The threshold deck put its three cells
(codes 64, 512 and 960) behind one 1 kOhm and 1 pF network, which is one column's share of the
bank's, so each strobe pushed three columns' kick into it. With a network for each cell the spread
at typical rose from 1.50 to 1.95 LSB (``signoff sim`` threshold, typical, extracted array, the
1.8u switches), so the shared network had hidden part of it.

**Three cells drew three comparators in a mismatch sample.** In a mismatch sample every instance
gets its own draw, so the three cells were three columns with three comparator offsets, and the
model interpolated between them as if they were one column's threshold at three codes. That is
the kink at code 512 in the slow_hot samples: sample 4 read -1.44, -2.71 and +1.50 mV at codes 64,
512 and 960, 10.8 LSB apart (``signoff sim`` model, slow_hot, five samples), against 0.35 LSB
without mismatch. The deck now holds one cell, and each code has runs of its own on the same draw.

**The model missed the comparator's gate current.** Once the comparator has decided, the pair's
source and drains sit at vdd and its gates take current from the held plates: at fast_hot the input
gives a plate 2.2 nA at 0.2 V and 0.31 nA at 0.70 V, against 26 to 106 pA the other way in reset
(model_switch bench, fast_hot, schematic). Over the ten trials the low N plate of a large difference
therefore rises faster than the P plate, and the transistors read up to 3 LSB below the model at the
top levels, which held model_agreement at 0.90 to 1.03 LSB at fast_hot over the comparator variants
tried. The model_switch bench now measures the comparator's input current in reset and decided
against the plate voltage, and the model applies the decided current for half of each trial clock
and the reset current for the rest of the hold. Agreement reads 0 LSB at typical, 0.25 at slow_cold,
0.56 at slow_hot and 0.61 at fast_hot (clean-clone sign-off run at 2fb4c14, schematic leaves,
extracted array). Covered by model_agreement and the model's tests.

Whole column
------------

**Input range clipped at both ends.** With the plates sampling at code 0 and vrefp at 0.21 V, a
zero difference read 3 LSB above 0 at typical and below 0 in one of five mismatch samples, and 0.40 V
would have read about 1039. The comparator's offset over 200 mismatch samples at typical has a sigma
of 4.77 LSB with the buffered comparator (4.70 before, and 4.79 with 2 fF on its latch-stage nodes, doc/comparator_offset.rst), so 4.5 sigma is 21.6 LSB. The pedestal of 24 codes leaves a
zero difference at 26 to 28 over the corners, and vrefp is 0.232 V on the extracted array, which
puts 0.40 V at 984 to 991 (transfer bench, typical and fast_hot, before the sign-off run). The
comparator's cancellation caps later lowered a by about 2%, and vrefp went to 0.236 V: the offset
record then reads 4.80 LSB at 0.45 V and 4.50 LSB at 0.65 V (comparator of commit 2fb4c14), a zero
difference reads 22 to 26 and 0.40 V 985 to 1000 over the corners and samples. Covered by the range
rows on ``code_zero`` and ``code_full``.

**Hold droop is not what shifts the level at fast_hot.** The levels bench at fast_hot (extracted
array) moved its four pairs by -1, -1, 0 and 0. With the dummies' gate current switched off in a
copy of the model, the pairs moved by -2, -1, -1 and 0; without the NMOS dummies, -1, 0, 0 and -1;
without the PMOS dummies, -1, -1, -2 and -1. None of these removes the shift, so the droop is not its
cause. With the buffered comparator, before the wider switches, the mean change was -0.5 LSB at
fast_hot and -0.25 LSB at typical (``signoff sim`` levels, extracted array, ``shift_mean_lsb``).

**Timestep lost at a decision.** After this round's changes, sign-off runs lost their timestep now
and then, each time a few nanoseconds after a strobe, where the comparator decides: the transfer
bench at slow_cold (43 us, node col), the levels bench at slow_cold (21 us), transfer at slow_hot (84
and 104 us), transfer at typical (172.5 us) and the power bench (20.0 us, node pixel_out). Each
failure repeats exactly. A 5 ns or 2 ns maximum step, ``rshunt=1e12``, ``maxord=2``, ``itl4=100``,
reltol 5e-5 and the trapezoidal method each cured some of these cases and failed on others. The
failures began with the comparator's new buffer inverters, whose four nodes, like q and qb and
clkb, had no capacitance in the schematic, so the latch's regeneration ran between nodes of a few
tenths of a femtofarad. Each of them now carries an estimated 1 fF of wire, as outp and outn did.
With that, the failing transfer runs at slow_cold and slow_hot, the levels run at slow_cold and the
power run all pass on gear at reltol 1e-4 and a 5 ns step, which the whole-column decks then used.
With the P and N switch cells, the transfer bench's fifth mismatch sample at typical lost its
timestep again, at 54.4 us, 6 ns after the last trial's strobe (clean-clone sign-off run). Rerun
alone, the same deck passed that point with reltol=5e-5, with a 2 ns step, with rshunt=1e12, with
the trapezoidal method, and with 2 fF in place of 1 fF on each of those nine comparator nodes, while
gmin=1e-11 and maxord=2 failed as before. The nodes now carry 2 fF, which is nearer what wiring
between two gates adds than 1 fF; decision time at slow_cold went from 234 to 230 ns and the
history shift stayed at 0.01 LSB (``signoff sim`` comparator and comparator_history, schematic).
The clean-clone run with those 2 fF then lost the timestep in the wake bench at slow_cold, 51 ns
after the start, on col, as the column rises from its initial conditions with the load powered down;
every other run passed. Rerun alone, that deck passed at reltol=5e-5, with a 2 ns step and with the
trapezoidal method, each reading the same first code (740). The wake deck then ran at reltol=5e-5,
which was a setting, not a cause: with the wider upper-half switches the clean-clone run lost the
same timestep at 50.6 ns at that tolerance too (run of commit 7333e9a). Stopping the same deck at
60 ns instead of its full length moved its time points and it passed, so the failure was marginal.
The nodes that jumped at the failing point were the detectors' pull-up stacks, four 0.15u/20u PMOS
in series from vdd, whose inner nodes start at 0 V under uic and swung to -2.3 V. No current flows
in those stacks once gate_low has settled, so they sit at vdd in every state. The wake deck now
gives them that as an initial condition, is back at reltol=1e-4, and reads 0 LSB at the four
corners with the same codes as before (742 at slow_cold, 748 at typical, ``signoff sim`` wake,
extracted array). Given to every whole-column deck, the same initial condition moved the carry
deck's time points at slow_cold, and its sweep lost the timestep at 18.8 us with "cause
unrecorded", the failure of the held-out sweep below (clean-clone run of commit da3b85b). So only
the wake deck carries it until that failure is understood. A wake run that stopped early would
still have printed error_lsb = 0, since both codes then read 0 alike; the deck now checks that its
transient reached its end, and otherwise prints an error and no figure (``signoff sim`` wake at
typical and slow_cold read 748 and 742 as before).

**The held charge at fast_hot.** We budgeted the charge on each held top plate at fast_hot at
reset levels of 0.6 and 0.7 V (a difference of 0.20 V), from the moment its gate opens to the first
strobe, with a 0 V meter on every device around the plates of a four-frame probe built from the
levels deck (P drivers on N's gate, 2u detectors, extracted array, reltol=1e-4; a two-frame rerun at
1e-5 read -0.420 mV against -0.416 mV). The change is that of Q(mp) - Q(mn) from 0.6 to 0.7 V, and
1 LSB is 0.258 fC on 0.66 pF.

.. list-table::
   :header-rows: 1

   * - Term
     - mp at 0.6 / 0.7 V (fC)
     - mn at 0.6 / 0.7 V (fC)
     - Change (LSB)
   * - First P step through the references while N closes (before the fix above)
     - 0.020 / 0.015
     - -0.426 / -0.189
     - -0.94
   * - Injection when the gate opens, in the column
     - 0.264 / 0.228
     - -0.006 / 0.108
     - -0.58
   * - NMOS dummy gate current
     - 0.153 / 0.075
     - 0.043 / 0.022
     - -0.22
   * - Comparator pair gate current
     - -0.149 / -0.190
     - -0.019 / -0.025
     - -0.14
   * - PMOS dummy (well junction and gate)
     - 0.043 / 0.027
     - 0.009 / 0.007
     - -0.05
   * - Open switch, PMOS and NMOS
     - 0.061 / 0.051
     - 0.012 / 0.010
     - -0.03
   * - Settling of the sample
     - 0.000 / 0.000
     - 0.000 / 0.000
     - 0.00

Without the first row the terms add up to -1.07 LSB, which the levels bench read on the same
design. In the sample_switch cells alone (16 kOhm source, 2 fF of gate load) N's injection changes
by under 0.01 fC between the levels, but in the column it changes by 0.11 fC: its slope follows the
speed of N's gate edge, and raising the cell's gate load from 2 fF to 30 fF reverses it. From the
first strobe to the last trial the two paths of the major carry drift apart: mp - mn gains +0.67 LSB
(0.6 V) and +0.47 LSB (0.7 V) with bit 9 kept and -0.70 and -0.47 LSB with it dropped, mostly NMOS
dummy gate current (0.09 fC) and comparator gate current (0.07 fC). That drift moves the two sides
of a carry in opposite directions, which fits the narrow codes 511 and 512 at fast_hot. A copy with
no NMOS dummy and a 2u PMOS switch cut the droop from 28.7 to 5.6 LSB, but its injection was about
-21 mV, so it was not kept. The largest hold term, the NMOS dummy's, is printed by the sample_switch
bench (``dummy_gate_shift_fc``, -0.058 fC at fast_hot). After the P drivers moved to N's gate and the
detectors to 1u, the plate-read shift at fast_hot is -0.85 LSB against 0.5 (row plate_shift,
pending); the budget was not split again for that design.

**Carry window typed in.** The carry sweep was centred on 202.4 mV from one typical fit, but the
carry sits at 199.4 mV at fast_hot and at 203.6 to 203.9 mV at the slow corners, so a fixed window
could miss it and the bench would fail rather than measure. A two-frame first pass at 202.4 +- 6 mV
now interpolates where the code crosses 511.5, and the 12-step sweep is centred there. A first pass
that does not straddle the carry fails the bench. Covered by tests/test_carry.py and the carry rows
at every corner.

**Timestep lost at slow_cold names the wrong node.** A held-out sweep of 24 half-LSB frames around
204.2 mV at slow_cold on the transfer bench's settings aborted 15 ns after a strobe in its tenth
frame, now "on vrefp" where the same sweep on the earlier design had named col. ngspice names the
first node in its numbering that has not converged, and the reference network is now numbered
first. At the failure col is steady (an AC run of follower, line and load shows a smooth 14 to 21
kOhm with no resonance) and the comparator is regenerating on 0.18 ns steps; the comparator alone on
floating plates, bisected to within 1e-17 V of its threshold, never lost its timestep. The same
frames at reltol=1e-5 converge and read the same codes in frames 0 to 9, at 1.45 times the cost. The
cause is still open; no setting was changed, and the carry sweeps at every corner converge.
On the present column the same sweep (24 frames from 201.95 mV in steps of 0.195 mV, slow_cold,
5 ns step, reltol=1e-4) passes frame 10 and stops in frame 19 at 202.514 us, 14 ns after a strobe,
with "cause unrecorded". There the comparator regenerates slowly and outn crosses its buffer
inverter's threshold; a Newton failure on a 1.1 ns step is followed by failures at every smaller
step, and itl4=100 stops at the same time. The analog circuit alone, restarted from the saved
state with the logic replaced by fixed sources, crossed the same point cleanly in 12 runs, and the
logic recorded no event after the strobe. A 10 ns step, ``.options klu`` and reltol=1e-5 each
converge through all 24 frames with the same codes (507 to 518), so the failure is numerical, and
we suspect the state that a failed Newton attempt leaves in the XSPICE bridges or the OSDI models.
It stays open, covered only by the held-out sweep.

**N's guard read negative behind the reference network.** With vrefp and vrefn each behind 1 kOhm
and 1 pF, the transfer bench read ``guard_n_ns`` = -0.63 at typical: the bench timed the first plate
move by bn9 rising 1 mV above ground, and vrefn itself, which bn9 sits on, moves by that much as the
sampling gate turns off. Read against vrefn, the guard is 1.64 ns, as it was with ideal references
(1.64 and 1.51 ns on a three-frame copy of the deck with ideal references, new and old switches).
The bench now reads the plate against vrefn.

**Standby operating point found no solution.** With the eight-device bottom-plate switches the
standby deck's operating point failed every stepping method and its transient stopped with too many
iterations. The deck now starts from rest (uic) and still averages the currents from 30 to 40 us, by
when power-down has long settled (4.9 nA from vdd, 0.6 nA from vrefn at typical in a trial run).

**Level search by a DC sweep never finished.** A DC sweep of the level replica also solves the
whole column, whose operating point falls back to a transient one at every point. 900 points ran for
6.5 minutes and aborted. The replica is now swept by a slow transient ramp while the column is still
powered down, and the decks take the pixel drive for each level from that run.

**Operating point looped between the analog and the logic solution.** With every leaf on
transistors, the operating point failed its gmin and source stepping, and each fallback landed the
comparator's SR latch in a different state, so the logic's input bridge never settled. vdd now ramps
up from 0 V in the benches, which gives an operating point with every latch at rest.

**Timestep lost on a floating column.** With the load powered down the pixel follower carried a few
nA, and the simulator lost its timestep on the column line. The bench's column line now includes
100 Mohm of leakage (about 7 nA) for the array's other pixels.

**Activity check raced the output slot.** The gate simulation for the power command read the code on
the edge that raises valid, and took the bit just before it settled. It now reads the code on the
falling edge in the output slot.

Tools
-----

**xschem folds long port lists.** The top-level port list is broken after 130 characters with
commented continuation lines, which the netlist step did not restore. The Makefile now restores
continuation lines after the subcircuit line.

**CI failed a correct OPEN verdict.** The CI script compared the whole verdict line, which goes on
with a summary, to the bare words ``SIGNOFF OPEN``, so a clean clone failed although every failing
row was pending. It now accepts the verdict word followed by its summary.

**vlnggen names its library after a .v file.** From .sv sources it writes a file named ``.so``, which
the Makefile renames.

Run time
--------

The sign-off's cost is counted in simulated clocks of the column, because about 80% of a
whole-column frame is the PSP model's evaluation of its transistors. Each measure below was priced
in clocks before it was made. In the clean-clone run of 865ceda the whole ``.ci/run`` took 42
minutes and 244 CPU-minutes on the 8-core machine, against 194 CPU-minutes for the run of f760c28
on an idle machine. The machine was slower this time: comparator_history, whose circuit is the same
and whose runs are 6% shorter, took 1339 CPU-seconds against 893, so the run would take about 153
CPU-minutes on that idle machine, an estimate and not a measurement. The README gives each bench's
time with its clocks.

.. list-table::
   :header-rows: 1

   * - Measure
     - Price in clocks
     - What it saved or cost
   * - Threshold rows from the transfer bench; threshold bench removed
     - the bench's 3 runs of 27 clocks a corner go, and the model's search in the transfer bench
       grows from 3 x 11 to 3 x 27 clocks, so 33 clocks a corner of one column copy are saved
     - about 50 CPU-seconds in all (the bench took 711 s at f760c28, and the search with its sweeps
       about 280 s a corner at typical on a loaded machine)
   * - Bottom-plate switch cells with two drivers and two switches a bit, one shared detector
     - no clock changes, 263 to 212 transistors in every whole-column clock
     - 23% of the typical transfer run, 36% of the typical wake run (Bottom-plate switches)
   * - Power-down held while the level replica ramps
     - 19.2 clocks a whole-column run (22 runs) go from the active column to the idle one
     - the ramp's points fall from 4,161 to 1,197, 19 to 6 s a run at typical, with the same codes
       at typical and the same wake code at slow_cold
   * - History runs end just past the last strobe read
     - 12 runs of 8.16 clocks become 12 of 7.66 a corner, on 8 comparators, and the same in the
       planted fault's reruns
     - 6% of the bench, with the same eight thresholds at all four corners
   * - Carry edges by bisection in one held run
     - 241 clocks in two runs become at most 280.5 in one run, with one replica ramp
     - about 20% more than the half-LSB sweep (Rows and their attempts)
   * - 10 ns step cap in the whole-column decks
     - no clock changes, 17% fewer points
     - 8 to 10% of the Newton iterations, with the tight run's codes at every corner (below)
   * - transfer_high_reset, 16 levels from a 0.70 V reset level at each corner
     - 4 runs of 19.2 clocks in power-down and 264.5 active (8.5 and 16 frames), 1,058 active clocks,
       against 9 x 256 if its frames joined the transfer runs, whose mismatch samples no row needs here
     - 1,075 CPU-seconds at 1e-4 in the first sign-off run on the new comparator, and about three
       times a run's time again whenever a run loses its timestep and is rerun at 1e-5

Two more measures were priced and not taken. Ten bisection steps in the history bench in place of
twelve would save two of its twelve runs (17%), but its step would grow from 0.01 to 0.04 LSB, and
the planted unbuffered latch reset reads 0.100 LSB at typical against the row's 0.1 LSB (0.200 at
fast_hot), so the coarser search could let the fault through at typical. One run a corner for the
history bench saves only its operating points, because each bisection step needs its own history
clocks. Any xtrtol above 1 misreads codes (below).

The first typical transfer run on transistors took 846 s of wall time (``signoff sim`` transfer,
typical, schematic), with three other whole-column benches running beside it on the 8-core machine.
It simulates 10 us of level search and 165 us of frames with a 2 ns maximum step, on the column's 450
transistors and 193 capacitors (estimated wire and plate loads included). The bottom-plate switches hold 378 of those transistors, so they set most of the
run time.

With the latch nodes loaded, a 10 ns maximum step gave the same 18 codes as 5 ns at typical and
fast_hot, but lost the timestep at 161 us at slow_cold (``signoff sim`` transfer, extracted array),
so the decks stayed at 5 ns until the check against a tight run described below. trtol=15 gave the same codes and no saving at slow_cold and typical
(389 s against 376 s). A two-frame run with ``rusage`` spends 91% of its time loading the devices
(17,636 time points, 3 Newton iterations each), so the cost follows the number of time points and
devices, not the matrix.

**A frame by phase.** We counted the time points of the typical transfer run with the references
behind their network and the wider switches (``signoff sim`` transfer, typical, extracted array,
19 frames, 103,849 points, 5,466 a frame) with scripts/frame_profile.py. The ten trial clocks hold
75% of them, the four sampling clocks 14%, and the reset and output clocks 9%. Inside a trial clock
(about 410 points) the 10 ns after the rising edge hold 30% of all points, where the logic's bridges
switch with 0.3 ns edges and the bottom plates move, and the 10 ns after the strobe another 29%,
where the latch regenerates. The remaining 41% are the 5 ns step cap between edges. A copy of the
deck on the old switches and ideal references gave the same points within 4% (three frames, 16,860
against 17,541), so neither change made a frame dearer. The deck took 852 s for its 19 frames, 45 s
a frame, against about 24 s in the earlier runs recorded above, with the same count of points: this
machine evaluates a time point about 1.9 times slower.

**Where a frame's time goes.** A profile of the typical wake bench (``perf``, extracted array)
puts 80% of the CPU time in the PSP model's evaluation of the column's 263 transistors and 11% in
its power functions; the matrix takes under 6%. The same wake run on the column of commit 4981727
took 114 s against 117 s on the present one, on the same machine, so the design has not made a
frame dearer. ``.options klu`` saved 7% on that run and nothing on the held-out sweep at slow_cold,
and a 10 ns maximum step cut the sweep's points by 17% but its CPU time by only 8%, since each point
then takes more iterations; neither was adopted at the time. The threshold bench with one cell a run and one
strobe a clock takes 280 CPU-seconds at typical against 859 s for 25 one-strobe runs of three
cells.

**trtol has no say while the logic is in the circuit.** ngspice lowers trtol from 7 to 1 whenever
XSPICE devices are present ("Reducing trtol to 1 for xspice 'A' devices"), which is why trtol=15
saved nothing above. The control variable xtrtol overrides it, and ngspice reads it at each analysis,
so a deck could set it in its control block before ``tran``. An earlier three-frame run with
``set xtrtol=7`` read code 0 against 118 in its third frame at slow_cold. That code did not come back,
neither on the present cells nor on the switches of commit 6afbd82 (both read 118), so its exact path
is not known. What we did find is below.

**A looser trtol breaks the latch's regeneration.** We ran six-frame copies of the transfer deck at
every corner (schematic cells and the extracted array of commit f760c28, the sign-off's corner
headers) and judged each setting against a tight run of the same frames at reltol=1e-5. The frames
are the transfer bench's first three (15.0, 210.2 and 39.4 mV) and three levels no bench was tuned
on: 202.4 mV next to the major carry, 25 mV near code 64 and 375 mV near code 960. The sign-off's
setting (reltol=1e-4, trtol 1, 5 ns step cap) read the tight run's codes in all 24 frames, and its
decisions followed the tight run's in all 240 trials. Every xtrtol value read some code 1 LSB or more
away from the tight run. Points are those of the frames' transient. Iterations and CPU seconds cover
the whole run with its 12 us replica sweep, on a machine whose other cores were busy, so the Newton
iterations are the better measure of cost.

.. list-table::
   :header-rows: 1

   * - Setting
     - Codes off the tight run (typical, slow_cold, slow_hot, fast_hot)
     - Points
     - Iterations
     - CPU s
   * - reltol=1e-5 (tight run)
     - reference
     - 52,259 to 54,194
     - 199,390 to 211,632
     - 346 to 424
   * - reltol=1e-4, trtol 1, 5 ns cap (sign-off)
     - none, none, none, none
     - 32,694 to 33,697
     - 123,460 to 132,177
     - 197 to 244
   * - 10 ns step cap
     - none, none, none, none
     - 26,829 to 27,771
     - 111,922 to 122,085
     - 198 to 218
   * - xtrtol=2
     - 1 of 6 (-1 LSB), not run, not run, 2 of 6 (-1, +1 LSB)
     - 29,514 to 29,672
     - 111,253 to 113,081
     - 178 to 194
   * - xtrtol=3
     - none, none, none, 3 of 6 (+1, -1, +1 LSB)
     - 27,175 to 27,831
     - 102,915 to 109,335
     - 180 to 229
   * - xtrtol=7
     - 1 of 6 (-1), 1 of 6 (+1), 1 of 6 (-1), 4 of 6 (-2, -1, +3, -2 LSB)
     - 23,880 to 24,341
     - 86,789 to 96,271
     - 149 to 181

Every wrong code comes from one comparator decision that the latch got numerically wrong, not from a
doubtful residue. After the strobe, outp minus outn grows with a time constant that falls from about
0.35 to 0.15 ns at typical as the latch tips. Gear's second-order formula follows a growing mode only
while the step stays below 1.5 time constants. With a longer step the computed differential changes
sign from one step to the next, and beyond 4 time constants it decays, so the latch stays at its
metastable point. The time-step control judges node voltages of some hundred mV and does not see a
differential of a few mV, so trtol alone sets the step while the latch tips. These cases were seen:

- At trtol=1 the step across the tipping point is about 0.25 ns at typical, and the differential
  grows as in the tight run.
- At xtrtol=3 that step was 0.32 ns at typical, and the differential rang (+4.8, -19.6 and
  +41.7 mV on three steps in the 202.4 mV frame) before it settled on the right side. At fast_hot,
  where the latch is fastest, xtrtol=3 reversed decisions on residues of -186, +49 and -84 uV.
- At xtrtol=7 the latch sat at its metastable point for the rest of the strobe at typical and
  slow_hot (outp and outn both near 0.5 V, once after the differential had reached 7 mV), which the
  logic reads as a 0. At slow_cold it took 60 ns in 5 ns steps to tip on a -24 uV residue and then
  jumped into the wrong state in one 1 ns step.
- xtrtol=2 still missed codes at typical and fast_hot, on residues of +10 and -84 uV, so its runs
  at the slow corners were stopped.

So xtrtol=7 makes a real numerical error that trtol=1 does not hide. Four stress frames at
slow_cold, placed so that one trial meets a residue of -9, +11, -40 or +41 uV, read the same codes
at trtol=1 as in the tight run. The whole-column decks keep trtol at 1.

**A 10 ns step cap keeps the codes.** The step cap acts between edges, where nothing moves, while
trtol still sets the steps through a regeneration. With a 10 ns cap the same six frames read the
tight run's codes at every corner and their 240 decisions followed the tight run's, and so did the
four stress frames at slow_cold, where the slow start of a decision took steps of up to 9 ns. It
also passed where it once lost the timestep: the transfer bench's 19 frames in their order at
slow_cold (through 195 us, all 19 codes as at 5 ns), and carry sweeps of 12 half-LSB frames from
202.93 to 205.07 mV at slow_cold and from 198.33 to 200.47 mV at fast_hot (codes 509 to 514 and 508
to 514, each as at 5 ns). It saves 17% of the points but only 8 to 10% of the iterations, which the
CPU time follows, since each longer step takes more iterations. The benches themselves, run side by
side at 5 and 10 ns (``signoff sim``, schematic cells with the extracted array), printed the same
codes and figures: levels at slow_cold (shift_lsb 1, plate_shift_lsb -0.3257 against -0.3247 LSB,
380 against 349 s of wall time), wake at slow_cold (code 742 from the first frame, 117 against 100
s) and power at fast_hot (10.92 uW and the same four codes, 156 against 153 s). The transfer bench
on the 10 ns cap at fast_hot and slow_hot (``signoff sim`` transfer, extracted array) gave the fit
of the clean-clone run of fe64954 on 5 ns: offset 24.7 and 24.2 LSB, gain error -4.88 and -6.56%,
largest error 1.51 and 0.63 LSB, with range codes 24 and 996 or 980. The whole-column decks
(transfer, levels, carry, wake and power_frames) now use a 10 ns cap. The threshold and
comparator_history decks keep their own steps and reltol=1e-5.

**A minimum compare inverter under the cancellation caps lost the timestep.** With the cancelling
caps in the comparator, the transfer_high_reset run at typical stopped with 'timestep too small' at
161.255 us, 5 ns after the strobe of its last frame's bit-5 trial, while the latch regenerated
("trouble with node vrefp"). It repeats exactly, and a dump of every node over the last 95 points
shows no node outside its rails and none oscillating. The same deck passed with a 5 ns cap, at
reltol=5e-5, with the trapezoidal method, with the cancelling caps typed as plain capacitors or
turned round, without them, and with vrefp at 0.232 V, and failed as before with gmin=1e-11. Three
sign-off runs of that circuit, at reltol=1e-4 on the 10 ns cap, at 5e-5 on 10 ns and at 1e-4 on a 5
ns cap, each lost the timestep in one of their whole-column runs, always in a regeneration:
transfer_high_reset at typical, transfer_high_reset at slow_hot (31.888 us, where a 5 ns cap,
itl4=50 and maxord=2 failed at the same instant) and carry at slow_cold (68.762 us), and the
200-sample offset record lost 2 samples (48 and 181, on compare). What the failures share is clkb:
it now carries 16 fF to each input, and the minimum compare inverter let it move by up to 1.7 mV
(1.1 mV median) while the latch regenerated. With the inverter twice as wide it moves by at most
0.85 mV, and all five failing runs pass at their own settings (the same decks rerun with only the
inverter changed, schematic leaves, extracted array). The decks stay on the 10 ns cap at 1e-4. That
did not end it: the clean-clone run of 2fb4c14 lost the timestep once more, in the transfer run at
slow_hot (83.76 us, again in a regeneration), where the run before the wider inverter had passed.

Timestep failures have come and gone with small changes before, so the command benches' runner
(kusan/column_run.py) also repeats a whole-column run that loses its timestep once at reltol=1e-5,
the tolerance that every setting is judged against, checks in the log that 1e-5 was in force, and
prints a note. A rerun costs about three times its run (853 to 923 s a corner for
transfer_high_reset), and at 1e-5 transfer_high_reset reads the same 16 codes at every corner as at
1e-4 (``signoff sim``, schematic leaves, extracted array, before the wider inverter). In the
clean-clone run of 2fb4c14 the slow_hot transfer run was rerun so, and read the same largest error
(0.956 LSB) as the sign-off run of 1d1a65b at 1e-4. The levels and wake decks, which signoff runs itself,
get no rerun.

**A narrower history search missed the planted fault.** The comparator_history bench bisects its
eight thresholds from +-8 mV in 12 runs, while on the column's comparator every threshold lies within
4 uV of zero. Starting from +-1 mV in 9 runs read the same thresholds at the four corners (``signoff
sim`` comparator_history), but in the clean-clone run of 8009b54 the planted unbuffered latch reset
put every threshold beyond -1 mV, the bench printed a search fault and no shift, and the fault check
failed, since a bench that prints no figure does not catch a fault. The span is back at +-8 mV.

**The same run, a different cost.** The clean-clone run of commit af958e8 took 12965 CPU-seconds
(216 CPU-minutes) and 35 minutes, and the run of 5aaae6e 22466 CPU-seconds (374 CPU-minutes) and 58
minutes, with the same circuits, the same benches but for the wake deck's end check, and the same
figures, on the same kind of 8-core machine in two sessions. Every bench's time moved by about the
same factor (transfer 5468 against 10143 s, carry 1646 against 2696 s), and the run of fe64954, the
same again, took 15180 CPU-seconds (253 CPU-minutes) and 42 minutes later in the session of
af958e8. So the machine's speed alone moves the sign-off's cost by up to 1.7 times, and a
CPU-minute figure holds only for the run that made it.

Rows and their attempts
-----------------------

**Transfer error at typical, met at attempt 2.** Attempt 1 read 2.55 LSB against 2 LSB (``signoff
sim`` transfer, typical, schematic), with offset 3.8 LSB, gain error +0.42% and no function fault.
The residual rose by about 0.5 LSB a level over the lower half and fell by 3.7 LSB where the code
crossed 512. A two-frame rerun at levels 7 and 8 showed static bit weights within 0.7 LSB (also the
dac_weights bench) and the sampled levels within 0.3 mV of the column. Attempt 2 reordered the
levels in a copy of the run as 0, 7, 15, 7, 0, 8, 15, 8. Level 7 read 481 after level 0 and 484 after
level 15, and level 8 read 543 and 546, so the column remembered the previous frame. The cause was
the comparator's floating tail (see Comparator). With the tail held in reset, the whole sign-off run
reads 1.28 LSB at typical, offset 3.3 LSB and gain error +1.18%, 0.96 to 1.42 LSB over the five
mismatch samples, and 1.10 to 2.05 LSB over the corners (schematic).

**Level shift, met at attempt 2.** Attempt 1 read 2 LSB against 1 LSB (``signoff sim`` levels,
typical, schematic), with code changes of -1, +2, +2 and +1 over the four pairs. The same floating
tail moved the held P plate by an amount that followed the column's swing. With the tail held in
reset, the whole sign-off run reads 1 LSB at every corner (schematic).

**Input capacitance at the end of an evaluation, two attempts, open.** The comparator bench reads a
change of 2.6 fF at typical and 11.2 fF at slow_cold from 0.5 to 0.6 V common mode, against the
project's 0.6 fF, while the reset-state change is 0.20 to 0.32 fF. Late in an evaluation the pair
inverts with its tail near vdd, and at slow_cold a 0.1 V step in common mode moves it across the
edge of inversion. That charge is drawn from the top plates during the evaluation and returns at
reset, so it does not stay on the plates from one trial to the next, and level_shift is met at
every corner. A smaller pair
would lower it, but decision time at slow_cold is already 231 ns of 250 ns. The row stays in the
pending list.

Attempt 2 returned the core to reset as soon as it had decided: a NOR of the two buffered latch
outputs set a NAND latch that held the compare gate off until compare fell, while the SR latch held
the decision (14 more devices). The comparator bench then read 0.21 to 0.39 fF at the four corners,
decision time 234 ns at slow_cold, and 98 and 116 uV of noise at typical and slow_hot (``signoff sim``
comparator and comparator_noise, schematic, with the noise bench pinning the new latch before its
decision). On this circuit the bench's charge integral needed tighter settings: at reltol=1e-4 and
the default chgtol it read 5.05 fF at typical, at reltol=1e-5 1.56 fF, at chgtol=1e-18 0.72 fF, at
both 0.39 fF and at reltol=1e-6 with chgtol=1e-18 0.33 fF, close to the reset-state change of 0.31
fF, so on that circuit the default settings carry an integration error of a few fF. The comparator
that stays (with 2 fF on its latch-stage nodes, under Whole column) reads 0.96 to 13.8 fF at the
tighter settings, 2.12 fF at typical against 2.28 fF at the default ones, so its miss is no
integration error. In the column, though, the transfer bench at typical lost its timestep in four of
its five mismatch samples (at 49, 72, 93 and 173 us), so the early reset was not kept.

**Carry rows, met at attempt 4.** Attempt 1 put the comparator's SR latch behind two inverters
per side, which took its own history shift from 0.31 to 0.01 LSB (comparator_history bench), but the
carry bench still read code 511 over seven half-LSB steps (``signoff sim`` carry, typical). Attempt 2
made the bottom-plate switches three times wider. The kick's differential step fell under 0.02 mV at
every trial, and a sign-off run read the widest code at 1.5 LSB with no code missing, but the levels
bench at fast_hot then read a largest change of 2 LSB (pairs -2, -1, -1 and 0) against 1 LSB before.
Attempt 3, twice as wide, still read 2 LSB at fast_hot (mean -1.25). Reading the plates in the
fast_hot levels frames shows that the sampled difference itself moves by -0.30 mV (0.73 LSB) between
the two common modes at every width, and that the pairs' codes sit on the major carry, so the largest
change reads 1 or 2 depending on where the carry's edges fall. The switches went back to their
first widths, which kept level_shift within 1 LSB, and the carry rows stayed pending with 1.5 LSB as
the best figure, until the whole specification was built.

Attempt 4 came after the whole specification was built. The bottom-plate switches are now two cells,
dac_switches_p and dac_switches_n, typed out by one script, so that the switch to vrefp can be wider
than the switch to vrefn on both sides: a P plate and the N plate of the same bit always sit on
opposite references, so with equal on resistance the kick divides alike between the halves at every
code. An operating point of one 0.6 um switch at 1 mV across it (a deck of its own, outside the
benches) gives 1.22 kOhm to vrefn and 2.02 kOhm to vrefp at typical; the ratio is 1.66 there, 1.32
at fast_hot, 2.02 at slow_hot and 2.54 at slow_cold. The carry bench at typical (``signoff sim``
carry, extracted array) read code 511 over 3.5 LSB with the vrefp switch as wide as the other, 1.5
LSB at 1.2 times as wide, 1.0 LSB at 1.4 times, and skipped code 511 at 1.8 times. Copies of the
carry deck with the sweep centred on fast_hot's carry (run once each, extracted array) read code 511
2 LSB wide at 1.0 times, skipped code 511 at 1.2 times and skipped 509 to 511 at 1.4 times: fast_hot
wants a smaller ratio than its on resistance suggests, and no single ratio serves both corners.
Every switch twice as wide, at 1.2 and at 1.3 times, read as the single width at 1.2 times (1.5 LSB
at typical, code 511 skipped at fast_hot), and the levels bench at fast_hot read 2 LSB at 1.2 times.
A 23 fF MIM capacitor from the comparator's inverted strobe to each input, to cancel the kick's
charge, moved the offset by 16 LSB and left code 511 half an LSB wide at typical, so it was not taken
further. The switch to vrefp is now 1.2 times as wide: code 511 reads 1.5 LSB wide at typical with no
code missing, level_shift reads 0 to 1 LSB over the corners, and transfer_corners reads 0.50 LSB at typical, 0.98 at slow_cold and 1.74 at slow_hot,
but 2.31 at fast_hot, where the top level falls 2.3 LSB behind the fitted line and the codes step by
about 2 LSB more than their neighbours at the carries of bits 8 and 9 (clean-clone sign-off run,
extracted array, the same figures as ``signoff sim`` transfer before it). That corner stayed in the
pending list until attempt 5, the equal switches three times as wide (under Bottom-plate switches),
after which the carry rows, now judged at every corner, read no missing code and at most 1.5 LSB,
and transfer_corners at most 1.47 LSB (clean-clone sign-off run).

**Carry edges by bisection.** A half-LSB sweep reads a code half an LSB wide on one step or on
none, so at fast_hot, where codes 511 and 512 are each about half an LSB wide, carry_missing passed
or failed by where the steps fell. The carry bench now finds the edges 510|511, 511|512 and 512|513
themselves. The two-frame first pass at 202.4 +- 6 mV still interpolates where the code crosses
511.5, and each edge starts in a 2 LSB window around that crossing: 511|512 centred on it, the other
two 1 LSB lower and higher. The frames then step the three edges in turn, 511|512 first, each to the
middle of its window, and every code read narrows every edge that it tells about. An edge is closed
when its window is 1/16 LSB wide, after at most five steps of its own, and its level is the middle
of that window, so a width is good to 1/16 LSB. An edge found beyond a window end where no frame has been read moves that end out by
2 LSB. A code outside 510 to 513, a frame without valid or a code that falls as the level rises
stops the bench with an error. Code 511 or 512 counts as missing when it was never read or its two
edges meet, and carry_widest (at most 1.5 LSB) and carry_narrowest (at least 0.5 LSB) take the two
widths.

Each level depends on the code before it, so the deck holds its run after every code (ngspice's
``stop when``, an ``alter`` of the drive's levels, ``resume``) and pays the start-up and the
replica's level ramp once. The drive waveform carries every frame's time points from the start,
because ngspice takes its breakpoints from the waveform that the run began with and misses points
added later (seen on a small RC deck). With every edge in its first window a corner costs at most
8.5 + 17 x 16 = 280.5 clocks in one run, against 241 clocks in two runs with two replica ramps for
the old 2 + 12 frames. The command replays the record with its own copy of the search and fails if
any frame was converted anywhere else, and a test runs the deck's control section on an ideal
converter built from behavioural sources to check that both copies agree.

At every corner the bench as it now stands reads the edges below (``signoff sim`` carry, one run a
corner, schematic leaves and extracted array, reltol=1e-4, commit 03bf7b7). Every window held its
edge, so no window moved. Code 511 at fast_hot reads 0.4375 LSB against the 0.5 LSB of
carry_narrowest, and at reltol=1e-5 (the same deck and header in a copy outside signoff) 511|512
moves down by one step of 1/16 LSB and the widths become 0.375 and 0.5625 LSB, so the row is missed
at both settings. The four corners took 2423 CPU-seconds in all, against 2018 for the half-LSB sweep
in the run of fe64954, and the fast_hot run at reltol=1e-5 took 887.

.. list-table::
   :header-rows: 1

   * - Corner
     - 510|511 (mV)
     - 511|512 (mV)
     - 512|513 (mV)
     - Code 511 (LSB)
     - Code 512 (LSB)
     - Frames
     - CPU (s)
   * - typical
     - 201.486
     - 201.998
     - 202.389
     - 1.3125
     - 1.0
     - 17
     - 632
   * - slow_cold
     - 203.351
     - 203.888
     - 204.327
     - 1.375
     - 1.125
     - 17
     - 649
   * - slow_hot
     - 203.165
     - 203.678
     - 204.117
     - 1.3125
     - 1.125
     - 17
     - 604
   * - fast_hot
     - 199.544
     - 199.715
     - 199.910
     - 0.4375
     - 0.5
     - 16
     - 538
   * - fast_hot, reltol=1e-5
     - 199.544
     - 199.690
     - 199.910
     - 0.375
     - 0.5625
     - 16
     - 887


**Model agreement, four attempts before it was met.** Attempt 1 took the comparator's offset from
its own bench (inputs through 3 kOhm from ideal sources) and read 2.70 LSB RMS against the
transistors (``signoff sim`` agreement, typical): model minus transistor went from -3 at the lowest
level to +5 at the highest. The transfer deck, rerun for four frames with the top plates saved,
showed why. The comparator's common-mode kick of 21 to 25 mV at each strobe divides between the two
halves through the bottom-plate switches, whose on resistance differs between vrefp and vrefn, so a
differential kick of -1.2 to +0.7 mV (at 2 ns) follows the DAC code, and the threshold that the
column shows runs from about -1.35 mV at code 63 to +2.0 mV at code 939. Attempt 2 searched the
threshold with the array, both switch cells and the sampling switches in place, at codes 64 and 960
(-1.07 and +2.78 mV), and read 1.39 LSB. Attempt 3 gave that search the column's own timing (bits
held at the pedestal until N opens, the strobe straight from a 0.3 ns edge), which read -1.02 and
+1.63 mV and 1.03 LSB, with the model between 1 LSB low at the bottom and 2 LSB high at the top. A
strobe before the test strobe left the threshold where it was. A sweep of eight levels at code 960
(typical, one strobe each) then showed the decision itself is not monotonic in the input: 1.69 to
1.99 mV decided high, 2.14 and 2.29 mV low, and 2.44 mV high again, so a bisection lands anywhere
between 1.4 and 2.4 mV and no search pins the threshold to better than about 1 LSB. A clean-clone
sign-off run with the span centred on the nominal level read 1.00 LSB at typical, 1.39 at slow_hot,
2.05 at fast_hot and 3.36 at slow_cold. The next one, with the span centred where the top nodes meet
(below), read 1.09, 2.12, 3.36 and 3.36, and fast_hot's threshold at code 960 moved from 3.68 to
0.09 mV. Attempt 4 is the balanced switches of the carry rows above: with the vrefp switch 1.2
times as wide the bench read 0.75 LSB at typical, 3.06 at fast_hot, 2.63 at slow_cold and 1.44 at
slow_hot (``signoff sim`` agreement, extracted array), against 1.09, 3.36, 3.36 and 2.12 before. At
1.8 times it read 0.71, 2.35, 1.52 and 0.66, but that ratio skips code 511 at typical. With 2 fF on
the comparator's latch-stage nodes as well (under Whole column), the clean-clone sign-off run reads
0.75 at typical, 0.97 at fast_hot, 1.58 at slow_cold and 1.54 at slow_hot. At the two slow corners,
which still miss, model minus transistor is 0 to -1 LSB at the ends of the range and down to -3 LSB
in its middle, and the threshold searched at codes 64 and 960 differs by 2.2 and 2.7 mV between
them, so the row stayed pending. Attempt 5 met it at every corner (under Column model).

**Model agreement met at every corner.** Attempt 5 took the threshold from a search on the column's
loads at codes 64, 512 and 960 at reltol=1e-5 (kusan/threshold.py, shared with the threshold bench),
with the equal, wider switches and the references behind their network, and the model interpolates
between the three codes. The transfer bench, which now runs the model at its own 16 levels, reads
0.35 LSB RMS at typical and slow_cold, 0.50 at slow_hot and 0.90 at fast_hot (clean-clone sign-off
run). With the two-code line, fast_hot read 1.75 LSB: model minus transistor stepped by -2 LSB at the
major carry, which the threshold at code 512 accounts for.

**ENOB in the slow_hot mismatch samples fell with the third code, met again.** The three-code
threshold gave the model 8.63, 8.81, 7.05, 6.89 and 7.55 bit over the five slow_hot samples, against
8.85 to 9.04 with the two-code line (clean-clone sign-off run at c0a8426). In samples 3 to 5 the
threshold at code 512 lay 2.6 to 3.0 mV off the line through codes 64 and 960, and interpolated in
the code such a kink makes up to 7 LSB of INL. The cause was the deck, not the column: its three
cells were three draws of the column in a mismatch sample (see Column model). With one cell a run,
the three codes of each sample agree within 0.05 to 0.31 mV, and the model reads 8.88 to 9.05 bit
(``signoff sim`` model, slow_hot, five samples, extracted array) and 9.14 bit at typical.

**Model fault not caught for want of a figure.** With the planted 2 pF on ln, the model's threshold
search, centred on the level that the measured weights balance, found every decision low at code
960: the top nodes still stood 18.6 mV apart there, beyond the 16 mV span, and the bench printed no
ENOB, which a fault check does not count as a catch. The search now strobes once at that level,
reads how far apart the top nodes are, and centres its span where they meet.

**Threshold spread, met at attempt 4.** Attempt 1 made both switches of every bit equal and
three times as wide, and attempt 2 made the upper half's four times as wide again (Bottom-plate
switches), which read 0.28 to 0.40 LSB against 0.25 (clean-clone sign-off run at 865ceda). Attempt
3 held the comparator's integration off for some ns after its tail switch closed and read 0.08 to
0.10 LSB, but was not kept (Comparator). Attempt 4 took the kick back at its source with the
comparator's cancellation caps (Comparator, the held kick), and the transfer bench's threshold
sweeps read 0.22 LSB at typical and 0.20 at the other corners with no reversal (clean-clone sign-off
run at 2fb4c14, schematic leaves, extracted array).

**Floating decision at slow_cold, met at attempt 2.** The held kick raised the inputs to about 0.72
V at slow_cold, where the PMOS pair carries about 0.1 uA. Attempt 1, on a probe deck of speed cells
and floating cells (``ngspice``, slow_cold, schematic), kept neither of two changes: a tail held
near vdd in reset through a weak PMOS (0.15u/20u) in place of MR5 decided in 231 ns with a 0.3 um
pair, but in reset the tail then followed the lower input and dragged the held P plate by 0.43 to
4.8 mV with the level, and a 26 fF integration capacitance with a 0.3 um pair decided in 204 ns but
raised noise at slow_hot to 136 uV and the threshold spread to 0.50 to 0.64 LSB. A wider pair buys
current only with more kick: 36u/0.4u with 5 um integration caps read 259 ns. Attempt 2 is the
cancellation caps (Comparator), which decide in 196 ns at slow_cold.
