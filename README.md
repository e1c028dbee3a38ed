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
             ibias, pd          dac_switches P               dac_switches N
                                      | (vrefp/vrefn, interlock)    |
                                      +--> comparator (+)  (-) <----+
                                             StrongARM, SR latch
                                                  |
                                      sar_control (SystemVerilog, d_cosim)
                                                  +--> code[9:0], valid
```

## Results

Every figure below comes from the schematic (no block is drawn yet), in one run of
`signoff run signoff/kusan_column.toml` on the bench named in its row. Rows marked own are the
project's rows, not the specification's. Rows that are not met, and parts that are not built yet,
are listed in `signoff/pending`.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| function_typical | 0 faults | 0 | typical | transfer |
| function_corners | 0 faults | 0 | all four corners | transfer |
| transfer_typical | at most 2 LSB | 1.28 LSB | typical | transfer |
| transfer_mismatch | at most 2 LSB | 0.96 to 1.42 LSB | five samples at typical | transfer |
| transfer_corners | at most 3 LSB, DAC extracted | 1.10 to 2.05 LSB, DAC schematic | all four corners | transfer |
| level_shift | at most 1 LSB | 1 LSB | all four corners | levels |
| wake | at most 2 LSB | 0 LSB | all four corners | wake |
| active_power | at most 12 uW | 9.13 uW | typical | power |
| powerdown_current | at most 50 nA | 27.6 nA | typical | standby |
| powerdown_current_hot (stretch) | at most 500 nA | 486 nA | fast_hot | standby |
| sampled_cap | at least 0.5 pF | 0.603 to 0.733 pF | all four corners | dac_cap |
| comparator_decision (own) | at most 250 ns | 231 ns | slow_cold | comparator |
| comparator_cin_change (own) | at most 0.6 fF | 0.20 to 0.32 fF | all four corners | comparator |
| comparator_cin_change_evaluating (own) | at most 0.6 fF | 0.59 to 11.2 fF, unmet | all four corners | comparator |

The transfer bench at typical gives an offset of 3.3 LSB and a gain error of +1.18%, and its top
level reads 990. The model rows (enob_slow, enob_typical, model_agreement) and the logic rows
(logic_bench, logic_reset, flow_routing, slack_slow, slack_fast) have no bench yet and are pending.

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
a side samples, its bottom-plate switches hold the pedestal code p = 24 (bits 4 and 3 set), and the
SAR register starts every frame from the same code, so the comparator sees
(VR - VS) - 2 a VREF (k - p) / 1024, where a is the DAC's share of its top-node capacitance. A zero
difference therefore reads about 24, clear of the bottom code by 4.5 sigma of the comparator's offset,
and vrefp = 0.232 V puts 0.40 V about 30 codes below the top. Each side's bottom plates keep the
pedestal until that side's sampling gate has crossed off, so no plate moves while its top plate is
still connected to the column.

pd opens every sampling switch, turns the load off, opens the ibias input and grounds the mirror
gates. Its release passes a two-flop synchroniser, and ready rises on the seventh rising edge, so a
frame requested on the eighth edge, 5.0 us after release in the worst phase, converts.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, analog and logic |
| col | analog | column line from the pixel source follower |
| ibias | analog in | 250 nA from the chip's bias generator, open in power-down |
| vrefp, vrefn | analog in | DAC references, vrefp = 0.232 V and vrefn a quiet 0 V; 0.40 V then spans about 965 codes above the pedestal of 24 |
| clk | in | 1.6 MHz |
| start | in | frame request, sampled on the rising edge |
| pd | in | power-down, asynchronous, active high |
| code[9:0], valid | out | result, valid in the output slot |

## Building and testing

The project needs these tools on the PATH, all present on the build machine: ngspice (with d_cosim
and `ngspice vlnggen`), Verilator, xschem, Yosys with read_slang, OpenROAD and OpenSTA, Icarus
Verilog, Python 3 with NumPy and pytest, the klayout Python module (in `$PYTHON_EXE`, or in
`python3`), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
the machine. Only a last line of `SIGNOFF PASS` from `signoff run signoff/kusan_column.toml` is
signed off, with `SIGNOFF PASS` from `signoff run signoff/dac_array.toml` for the drawn array.
`SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics, builds the Verilator library for d_cosim, maps the logic to the kit's cells and draws the DAC array in Magic (build/layout/dac_array.gds) |
| `make convert` | runs the transfer bench at typical and prints the 16 codes |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI, and writes doc/crossings.rst |
| `make comparator-offset` | searches the comparator's threshold over 200 mismatch samples at typical, outside CI, and writes doc/comparator_offset.rst |
| `make plots` | draws doc/dac_array.png from the layout |
| `make test` | the test command: the Python tests, then `signoff run` on signoff/dac_array.toml and signoff/kusan_column.toml |

CI runs `.ci/run`, which calls `make test`, prints its wall and CPU time and the run time of each
bench, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (dac_array.sch and dac_switches.sch are typed out by scripts/) |
| spice/ | kusan_column_core (leaves wired by hand) and kusan_column (with the logic in d_cosim) |
| rtl/ | sar_control and its cosimulation wrapper |
| bench/ | bench models (pixel follower, column line, bias generator, level replica) and shared bench parts |
| benches/ | ngspice decks of the sign-off and leaf benches |
| layout/ | the Magic Tcl script that draws the DAC array |
| kusan/ | measurement code (transfer fit, carry sweep, power and standby commands, the kit-rule script, the offset record) |
| doc/ | design review, design notes, crossings, comparator offset and the picture of the array |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/ | configuration of the crossing corners, kept out of signoff/ so that CI does not run it |
| characterise/ | configuration of the comparator offset run, kept out of signoff/ for the same reason |
| tests/ | Python tests, their cases, and the planted faults under tests/faults/ |
