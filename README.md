# kusan-column

kusan-column is one column of a column-parallel 10-bit SAR ADC for a global-shutter image sensor, a
hard macro on IHP SG13G2 (sg13_lv devices, cap_cmim) for 1.08 to 1.32 V, -40 to 105 C and 100 kS/s
per column. The pixel's reset level is sampled onto the P half of a differential bridged capacitor
DAC and its signal level onto the N half, so the SAR search itself performs correlated double
sampling, with no subtractor and no trim. It is meant for chip teams that place one instance per
column under a shared clock, reference and bias.

```
 pixel follower (vpix)          column line (1 pF)
        |                             |
        +--> col --+------------------+-----------------------------+
                   |                  |                             |
             column_load        sample_switch P (mp, lp)      sample_switch N (mn, ln)
             2 uA, pd                 |                             |
                   |            dac_array P half              dac_array N half
             bias_mirror              | bottom plates               | bottom plates
             ibias, pd          dac_switches_p               dac_switches_n
                                      | (vrefp/vrefn)               |
                                      +--> comparator (+)  (-) <----+
                                             StrongARM, SR latch
                                                  |
                                      sar_control (SystemVerilog, d_cosim) <-- gate_off <-- gate_detector (N's gate)
                                                  +--> code[9:0], valid
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` at commit 2fb4c14 (`signoff run` on both
configurations), with every leaf on its schematic except the DAC array, which is drawn and extracted
(marked extracted). Every whole-column bench feeds the references through 1 kOhm into 1 pF each.
Rows marked own are the project's rows, not the specification's. Rows that are not met are listed in
`signoff/pending`, and are marked unmet here. The datasheet, doc/datasheet.rst, gives every row with
its worst figure, the curves and the model.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| function_typical | 0 faults | 0 | typical | transfer, extracted |
| function_corners | 0 faults | 0 | all four corners | transfer, extracted |
| transfer_typical | at most 2 LSB | 0.49 LSB | typical | transfer, extracted |
| transfer_mismatch | at most 2 LSB | 0.44 to 1.00 LSB | five samples at typical | transfer, extracted |
| transfer_corners | at most 3 LSB | 0.49 to 2.21 LSB | all four corners | transfer, extracted |
| transfer_high_reset (own) | at most 3 LSB | 0.43 to 1.79 LSB | all four corners, 16 levels from 0 to 0.40 V from a 0.70 V reset level | transfer_high_reset, extracted |
| level_shift | at most 1 LSB | 0 to 1 LSB (mean change 0 to -1 LSB) | all four corners | levels, extracted |
| wake | at most 2 LSB | 0 LSB | all four corners | wake, extracted |
| active_power | at most 12 uW | 9.37 uW | typical | power, extracted |
| powerdown_current | at most 50 nA | 33.4 nA (logic 27.7 nA) | typical | standby, extracted, logic from the routed and filled netlist |
| powerdown_current_hot (stretch) | at most 500 nA | 453.1 nA (vrefp and vrefn 150 nA, logic 132.4 nA), fails at fast_hot. The logic leaks far more at ff, 1.32 V, 105 C than the slow 125 C Liberty used for this figure gives. | fast_hot | standby, extracted, logic from the routed and filled netlist |
| enob_slow | at least 8.3 bit | 8.85 to 9.07 bit | five samples at slow_hot | model |
| enob_typical (stretch) | at least 9 bit | 9.16 bit | typical | model |
| model_agreement | at most 1 LSB RMS | 0.00 to 0.61 LSB | all four corners | transfer, model against transistors with the extracted array |
| sampled_cap | at least 0.5 pF | 0.638 to 0.766 pF | all four corners | dac_cap, extracted |
| sampled_cap_drawn | at least 0.5 pF | 0.638 to 0.766 pF, DRC clean, LVS match | all four corners | dac_cap on signoff/dac_array.toml, extracted |
| logic_bench | 0 failed checks | 0 of 85706 checks on each view | typical | logic, RTL and mapped netlist |
| logic_reset | 0 unknown outputs | 0 of 26 output bits on each view | typical | logic, RTL and mapped netlist |
| range_zero (own) | at least 1 | 23 to 24 (23 to 24 from a 0.70 V reset) | all four corners | transfer, extracted |
| range_zero_mismatch (own) | at least 1 | 22 to 26 | five samples at typical | transfer, extracted |
| range_full (own) | at most 1022 | 985 to 1000 | all four corners | transfer, extracted |
| range_full_mismatch (own) | at most 1022 | 992 to 997 | five samples at typical | transfer, extracted |
| dac_bit5_excess (own) | within 0.25 LSB | -0.03 to +0.01 LSB | all four corners | dac_weights, extracted |
| dac_bit9_excess (own) | within 0.5 LSB | +0.29 to +0.32 LSB | all four corners | dac_weights, extracted |
| carry_missing (own) | 0 codes | 0 | all four corners | carry, extracted |
| carry_widest (own) | at most 1.5 LSB | 0.50 to 1.3125 LSB | all four corners | carry, extracted |
| carry_narrowest (own) | at least 0.5 LSB | 0.375 to 1.125 LSB, unmet at fast_hot (code 511), not yet attempted | all four corners | carry, extracted |
| threshold_spread (own) | at most 0.25 LSB | 0.20 to 0.22 LSB | all four corners | transfer (threshold sweeps), extracted |
| threshold_reversals (own) | 0 | 0 | all four corners | transfer (threshold sweeps), extracted |
| plate_shift (own) | within 0.5 LSB | -0.69 to +0.03 LSB, unmet at fast_hot | all four corners | levels, extracted |
| comparator_history (own) | at most 0.1 LSB | 0.01 LSB (the search's step) | all four corners | comparator_history |
| comparator_decision (own) | at most 250 ns | 229 ns | slow_cold | comparator |
| comparator_decision_floating (own) | at most 250 ns | 3.1 to 196 ns | all four corners | comparator |
| comparator_cin_change (own) | at most 0.6 fF | 0.20 to 0.32 fF | all four corners | comparator |
| comparator_cin_change_evaluating (own) | at most 0.6 fF | 0.90 to 11.2 fF, unmet after two attempts | all four corners | comparator |
| flow_routing | 0 violations | 0 | routed logic | flow, stock OpenROAD flow |
| slack_slow | at least 0 ns | 0.470 ns (hold; setup 3.67 ns, on the path from gate_off to the DAC bits) | slow Liberty, 1.08 V, 125 C | flow, routed netlist with the flow's SPEF |
| slack_fast | at least 0 ns | 0.195 ns (hold; setup 4.43 ns) | fast Liberty, 1.32 V, -40 C | flow, routed netlist with the flow's SPEF |
| kit_rule_wide_metal (own) | 0 violations | 0 of 791 wide lines (127 in the array, 664 in the logic) | drawn array and routed logic | kit_rules |
| kit_rule_latchup (own) | 0 violations | 0 of 986 N+ areas, all in the routed logic | drawn array and routed logic | kit_rules |

A zero difference reads 22 to 26 and 0.40 V reads 985 to 1000 over the corners and samples, so both
ends keep about 4.5 sigma of the comparator's offset (4.80 LSB over 200 samples at typical,
doc/comparator_offset.rst) clear of codes 0 and 1023. From a 0.70 V reset level a zero difference
reads 23 to 24, and the transfer error over the whole input range is at most 1.79 LSB
(transfer_high_reset), because the comparator's cancellation caps take back the kick that would
otherwise raise its common mode past where the PMOS pair decides at slow_cold. The crossings of the
ranges are in doc/crossings.rst.

The logic's rows come from `make`, which takes sar_control through the kit's stock OpenROAD flow
(flow/run_flow.sh, a 140 um die around a 100 um core, filled with sg13g2_fill cells only), and
from the flow bench, which reads the routed result in build/flow and runs OpenSTA on it once for
each Liberty corner with a 5% derate. Both corners use the one SPEF that the flow extracts with
its own OpenRCX rules, so no corner of the wiring is applied.

The clean-clone run of commit 2fb4c14 took 1758 s (29 minutes) of wall time and 9551 CPU-seconds
(159 CPU-minutes) for `make test` on the 8-core machine, against the 25 minutes and 150 CPU-minutes
allowed and the 120 aimed at, so run_cost stays pending. The 200-sample offset record and `make
crossings` ran beside it for part of that time, and its transfer run at slow_hot lost its timestep
and was rerun at reltol=1e-5 (design notes, Run time), so an idle machine with no rerun would take
less; no such run was made. The time of each bench's runs, from its run folders, and the column
clocks it simulates are:

| Bench | Runs | Simulated clocks a run (625 ns each) | Run seconds | Longest run (s) |
|---|---|---|---|---|
| transfer | 9 | 19.2 in power-down for the level replica, then 312.5 (8.5 of start-up and 19 frames); at each corner the model's block benches and 3 threshold runs of 27 clocks on one column copy | 5413 | 1045 (slow_hot, with its rerun) |
| carry | 4 | 19.2 in power-down, then at most 280.5 (8.5 and 2 + 15 frames) in one held run | 1068 | 289 |
| transfer_high_reset | 4 | 19.2 in power-down, then 264.5 (8.5 and 16 frames) | 1047 | 277 |
| model | 6 | block benches and 3 threshold runs of 11 clocks on one column copy | 827 | 191 |
| comparator_history | 4 | 12 runs of 7.66 clocks on 8 comparators | 760 | 202 |
| levels | 4 | 19.2 in power-down, then 136.5 (8.5 and 8 frames) | 693 | 190 |
| wake | 4 | 19.2 in power-down, then 59.2 (release, two frames 32 clocks apart) | 226 | 60 |
| comparator | 4 | short cells of one comparator | 122 | 33 |
| power | 1 | 19.2 in power-down, then 72.5 (8.5 and 4 frames) | 98 | 98 |
| dac_cap, dac_weights, flow, kit_rules, logic, standby | 13 | no frames | 38 | 9 |
| all benches of signoff/kusan_column.toml | 53 | | 10293 | |

The planted faults' reruns (353 s of wall time) and the build come on top of these. The column has
212 transistors, 51 fewer than in the run of fe64954, since the pedestal hold moved from the
bottom-plate switch cells into sar_control and the two sides share one gate detector. The
whole-column decks hold power-down while the level replica ramps and take a 10 ns maximum step,
the threshold rows come from the transfer bench's threshold sweeps, and the carry bench bisects
its edges in one held run. doc/design_notes.rst prices each of these in clocks.

The four planted faults are rerun by the same command: the comparator's latch reset input left
unbuffered (caught by comparator_history), a via loop one column short in the array (caught by
LVS), the wire load on N's LSB top node typed as 2 pF (caught by enob_slow), and P's hold one clock
short (caught by logic_bench).

![The drawn DAC array](doc/dac_array.png)

## How it works

A frame is sixteen clocks of 625 ns. Clock 0 loads the pedestal into the SAR register, and the DAC
follows it.
Both sides sample from the rising edge of clock 1. P opens on the falling edge in clock 2, 312 ns
before the bench fires the pixel's transfer gate at clock 3, and N opens at clock 5 after 1.25 us of
signal settling. Bits 9 to 0 are tried in clocks 5 to 14. The DAC moves after each rising edge, the
comparator is strobed in the low half of the clock, and the bit is kept or dropped on the next rising
edge. Clock 15 is the output slot, where valid is high and code holds the result until the next
clock 0. With start held high, frames run back to back at 100 kS/s. While idle, both sides stay
connected so the top plates follow the column.

A set bit moves a P bottom plate from vrefp to vrefn and an N bottom plate from vrefn to vrefp. While
a side samples, its bottom plates sit at the pedestal code p = 24 (bits 4 and 3 set), and the
SAR register starts every frame from the same code, so the comparator sees
(VR - VS) - 2 a VREF (k - p) / 1024, where a is the DAC's share of its top-node capacitance. A zero
difference therefore reads about 24, clear of the bottom code by 4.5 sigma of the comparator's offset,
and vrefp = 0.236 V puts 0.40 V at least 23 codes below the top.

The comparator is a PMOS-input StrongARM latch, strobed in the low half of each trial clock. The top
plates float during the trials, so the charge that the input pair takes from them as its tail rises
would stay there until reset and raise their common mode, which from a 0.70 V reset level starves
the pair at slow_cold. A 16 fF capacitor from each input to the comparator's inverted strobe takes
that charge back as the strobe rises.

sar_control drives the DAC bits apart from its code port. They show the pedestal while N tracks and
until gate_detector, a small cell on N's sampling gate, reports the gate below about 0.3 V (gate_off,
through an input bridge), and the register after that. Both sides take the same bits, and N's gate
is on whenever P's is, so no plate moves while its top plate is still connected to the column, and
P's first step cannot disturb the references while N's switch is still closing. Each bit of each
side is two inverters and two switches. The inverters are skewed so that a switch's gate falls
before the other one's rises (break before make). Both switches of a bit are the same width, so
the comparator's kick at each strobe meets the same path to either reference. In power-down the
bits park at code 0.

pd opens every sampling switch, turns the load off, opens the ibias input and grounds the mirror
gates. Its release passes a two-flop synchroniser, and ready rises on the seventh rising edge, so a
frame requested on the eighth edge, 5.0 us after release in the worst phase, converts.

After a frame with no start pending, valid stays high with the code until the next clock 0 or pd.

kusan/model.py converts frames as the circuit's equations: each half's kT/C, bit weights and
attenuation, the comparator's threshold, noise and input current, injection and hold leakage of
the sampling switches, and the settling of the signal sample and the bottom plates, all from block benches that
the model bench simulates at the corner and mismatch sample it runs at. Its 4096-point coherent sine
gives ENOB through kusan/spectrum.py, and a slow ramp gives DNL and INL over every code. At each
corner the transfer bench runs the model's block benches after its own frames, converts the same 16
levels on the model, and prints the RMS difference of the two sets of codes. The comparator's
threshold in the model comes from a search on the column's own loads at codes 64, 512 and 960
(kusan/threshold.py, reltol=1e-5). In the transfer bench each search goes on through a 16-step
sweep of 0.05 mV around its threshold, which gives the threshold rows: the spread over the three
codes and the decision reversals. Each code has one run on one copy of the column: it samples once
and strobes once a clock, while ideal sources in series with the comparator's inputs step the
difference through a binary search and then the sweep.

The logic bench runs two Icarus testbenches on rtl/sar_control.sv and on the mapped netlist with the
kit's cell models. The self-checking bench converts 295 frames against a behavioural comparator that
decides 250 ns after each strobe: the ends of the range, the pedestal, the major carry and 240
fixed-seed random levels. It checks every output against the frame table in the middle of each half
clock, and asserts pd in each half of every clock of a frame. A model of the gate detector raises
gate_off 20 ns after sample_n falls and drops it when sample_n rises, and at every change of gate_off
or of the DAC bits the bench checks that the bits still show the pedestal until gate_off is high.
The reset test holds pd with the clock stopped and then running, releases it, and counts the output
bits that are ever x or z before a start.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, analog and logic |
| col | analog | column line from the pixel source follower |
| ibias | analog in | 250 nA from the chip's bias generator, open in power-down |
| vrefp, vrefn | analog in | DAC references, vrefp = 0.236 V and vrefn a quiet 0 V, each from a bank network that gives one column about 1 kOhm into 1 pF; 0.40 V then spans about 965 codes above the pedestal of 24 |
| clk | in | 1.6 MHz |
| start | in | frame request, sampled on the rising edge |
| pd | in | power-down, asynchronous, active high |
| code[9:0], valid | out | result, valid in the output slot |

Inside the column, sar_control runs in d_cosim behind XSPICE bridges, and every logic output that
enters an analog leaf drives a transistor inverter there.

| sar_control port | Direction | Description |
|---|---|---|
| clk, pd, start | in | the column's own pins |
| decision | in | comparator output, taken on the rising edge after each strobe |
| gate_off | in | from gate_detector, high once N's sampling gate is below about 0.3 V |
| sample_p, sample_n | out | sampling switch drivers |
| compare, bias_on | out | comparator strobe, bias and load enable |
| dac[9:0] | out | DAC bits to both switch cells: the pedestal while sample_n is high or gate_off low, then the register, and 0 in power-down |
| code[9:0], valid | out | the SAR register and the output slot, to the column's pins |
| ready | out | high once a frame can start, not taken out of the column |

## Building and testing

The project needs these tools on the PATH, all present on the build machine: ngspice (with d_cosim
and `ngspice vlnggen`), Verilator, xschem, Yosys with read_slang, OpenROAD and OpenSTA, the
OpenROAD flow scripts under `$FLOW_HOME` (/opt/orfs/flow unless set) with KLayout and PyYAML,
Icarus Verilog, Python 3 with NumPy and pytest, the klayout Python module (in `$PYTHON_EXE`, or in
`python3`), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
the machine. Only a last line of `SIGNOFF PASS` from `signoff run signoff/kusan_column.toml` is
signed off, with `SIGNOFF PASS` from `signoff run signoff/dac_array.toml` for the drawn array.
`SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

| Command | What it does |
|---|---|
| `make` | checks that `$PDK_ROOT` holds ihp-sg13g2 and that the tools above are on the PATH, and stops with one line naming the first one missing; then netlists the leaf schematics, builds the Verilator library for d_cosim, maps the logic to the kit's cells, draws the DAC array in Magic (build/layout/dac_array.gds) and takes sar_control through the kit's stock OpenROAD flow into build/flow |
| `make convert` | runs the transfer bench at typical and prints the 16 codes |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI, and writes doc/crossings.rst |
| `make comparator-offset` | searches the comparator's threshold over 200 mismatch samples at typical, outside CI, and writes doc/comparator_offset.rst |
| `make plots` | draws doc/dac_array.png from the layout |
| `make datasheet` | draws the datasheet's curves and writes its table of rows from the last `signoff run signoff/kusan_column.toml` in build/signoff |
| `make test` | the test command: the Python tests, then `signoff run` on signoff/dac_array.toml and signoff/kusan_column.toml |

CI runs `.ci/run`, which calls `make test`, prints its wall and CPU time and the run time of each
bench, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (dac_array.sch, dac_switches_p.sch, dac_switches_n.sch and gate_detector.sch are typed out by scripts/) |
| spice/ | kusan_column_core (leaves wired by hand) and kusan_column (with the logic in d_cosim) |
| rtl/ | sar_control and its cosimulation wrapper |
| flow/ | configuration, constraints and script that take sar_control through the stock OpenROAD flow |
| bench/ | bench models (pixel follower, column line, bias generator, level replica), shared bench parts and the logic's Icarus testbenches |
| benches/ | ngspice decks of the sign-off and leaf benches |
| layout/ | the Magic Tcl script that draws the DAC array |
| kusan/ | the column model and its threshold search, the spectral and linearity code, measurement code (transfer fit and agreement, carry edge search, power, standby, logic and flow commands, the kit-rule script, the offset record) |
| doc/ | datasheet with its curves, design review, design notes, crossings, comparator offset and the picture of the array |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/ | configuration of the crossing corners, kept out of signoff/ so that CI does not run it |
| characterise/ | configuration of the comparator offset run, kept out of signoff/ for the same reason |
| tests/ | Python tests, their cases, and the planted faults under tests/faults/ |
