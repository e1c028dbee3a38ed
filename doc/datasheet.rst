kusan-column datasheet
======================

kusan-column is one column of a column-parallel 10-bit SAR ADC for a global-shutter image sensor,
a hard macro on IHP SG13G2 (sg13_lv devices and cap_cmim capacitors). A chip places one instance
under every pixel column and shares the clock, the references, the bias current and the start and
power-down lines among them. Each column converts the difference between the pixel's reset level
and its signal level at 100 kS/s.

The reset level is sampled onto the P half of a differential bridged capacitor DAC and the signal
level onto the N half. The SAR search then compares the two halves directly, so correlated double
sampling needs no subtractor, no amplifier and no trim. The column has no feedback amplifier and no
self-biased block. Its only bias is the 250 nA that the chip's bias generator sinks into ibias,
which a gated mirror copies to the column load. The wake bench shows the bias starting from ibias
after power-down: the first conversion, started 5 us after pd is released, reads the same code as a
settled one at every corner.

Block diagram
-------------

::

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
                                           sar_control (SystemVerilog) <-- gate_off <-- gate_detector (N's gate)
                                                     +--> code[9:0], valid

Each half of the DAC has an MSB half of 1, 2, 4, 8 and 16 units and an LSB half of the same,
joined by a bridge capacitor. The unit is a 20 fF cap_cmim. A set bit moves a P bottom plate from
vrefp to vrefn and an N bottom plate from vrefn to vrefp, so the comparator sees

.. math::

   V_{mp} - V_{mn} = (V_R - V_S) - 2\,a\,V_{REF}\,\frac{k - p}{1024}

where *a* is the DAC's share of its top node's capacitance (about 0.89), *k* the trial code and
*p* = 24 the pedestal. The DAC array is drawn in common centroid within each half, with P and N
mirrored and a ring of dummy units (``layout/dac_array.tcl``).

.. image:: dac_array.png
   :width: 60%

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one supply for the analog part and the logic
   * - col
     - analog
     - column line, driven by the pixel source follower
   * - ibias
     - analog in
     - 250 nA sunk from the chip's bias generator, open in power-down
   * - vrefp, vrefn
     - analog in
     - DAC references: vrefp = 0.236 V, vrefn a quiet 0 V kept apart from vss
   * - clk
     - in
     - 1.6 MHz, sixteen clocks a frame
   * - start
     - in
     - frame request, taken on the rising edge of clk
   * - pd
     - in
     - power-down, asynchronous, active high
   * - code[9:0], valid
     - out
     - result and its strobe, held from the output slot to the next clock 0

Frame timing
------------

A frame is sixteen clocks of 625 ns, counted from the rising edge that accepts start.

.. list-table::
   :header-rows: 1

   * - Clock
     - What happens
   * - 0
     - the SAR register loads the pedestal; the bottom plates already hold it
   * - 1 to 2
     - both halves sample the column; P opens on the falling edge in clock 2
   * - 3 to 4
     - the pixel's transfer gate fires at the start of clock 3; N keeps following the column
   * - 5
     - N opens on the rising edge; bit 9 is set and tried
   * - 5 to 14
     - bits 9 to 0: the DAC moves after the rising edge, the comparator is strobed on the falling
       edge, and the bit is kept or dropped on the next rising edge
   * - 15
     - output slot: valid is high and code holds the result

With start held high, frames run back to back. While idle, both halves follow the column, so a
frame never starts from a stale level. sar_control holds the DAC bits of both halves at the
pedestal until a detector on N's sampling gate reports it off (P's gate is off by then too), so no
plate moves while its top
plate is still connected to the column, and P's first step does not disturb the references while
N's switch is closing. pd opens every switch and turns the load and the mirror off at once. Its release passes
a two-flop synchroniser, ready rises on the seventh rising edge, and a frame requested on the eighth
edge converts.

Operating conditions and references
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Conversion rate
     - 100 kS/s (clk 1.6 MHz)
   * - Input range
     - reset minus signal level 0 to 0.40 V, reset level 0.60 to 0.70 V
   * - vrefp, vrefn
     - 0.236 V and 0 V, each from a buffer shared by the columns (see below)
   * - Pedestal
     - code 24: a zero difference reads about 24, and 0.40 V reads about 995
   * - Pixel supply vpix
     - 2.25 to 2.75 V (bench corners)

The pedestal keeps about 4.5 sigma of the comparator's offset (4.80 LSB over 200 mismatch
samples at typical, ``doc/comparator_offset.rst``) clear of code 0 at a zero difference, so the dark
level never clips, and vrefp leaves about the same margin below code 1023 at 0.40 V. The column
therefore has an offset of about 24 LSB and spans about 965 codes for 0.40 V, which the one-line fit
of the transfer rows takes out. No trim is applied. The whole input range holds from a reset level
of 0.60 to 0.70 V: from 0.70 V the 16 levels of transfer_high_reset, 0 to 0.40 V, leave at most 1.79
LSB after the fit at the four corners.

References
----------

vrefp and vrefn are shared by a bank of columns. Each comes from a buffer of about 1 Ohm with 1 nF
of decoupling, so when all 1024 columns of a bank switch alike, one column sees about 1 kOhm into
1 pF on each reference, and the two networks must be equal: a difference between them converts the
comparator's common-mode kick into a differential error, as unequal switches do. Every whole-column
bench feeds the column through that network (``bench/references.spice``). One conversion at typical
draws 936 fC from vrefp and returns 860 fC into vrefn (power bench, clean-clone sign-off run at 2fb4c14, schematic leaves
with the extracted array), about 93 nA per column at 100 kS/s that each buffer must supply or sink.

Performance
-----------

The table gives every row of the sign-off configuration with its worst figure in the clean-clone
sign-off run of ``.ci/run`` at commit 2fb4c14, the corner or sample where it was measured, and what
was simulated. Rows marked stretch gate nothing. Rows that are not met are listed in ``signoff/pending`` with their reason.
Leaves are simulated on their schematics with estimated wire loads, and the DAC array is drawn and
extracted for every bench that contains it.

.. include:: datasheet_table.rst

The comparator's noise is an estimate from ``.noise`` at its integration bias, because ngspice has
no periodic noise analysis and its devices are silent in a transient. The model adds it, with kT/C
of both halves, to each trial.

Transfer error
--------------

The transfer bench converts 16 levels across the range on the transistors and fits one line of
offset and gain. The error left is 0.49 LSB at typical and at most 2.21 LSB at the corners (fast_hot),
against 3 LSB, and at most 1.00 LSB over the five mismatch samples at typical (clean-clone sign-off run at 2fb4c14). From a
0.70 V reset level, 16 levels from 0 to 0.40 V leave at most 1.79 LSB (fast_hot,
transfer_high_reset). The carry bench finds the major carry at each corner with two frames, then bisects
the edges 510|511, 511|512 and 512|513 to 1/16 LSB: no code is missing at any corner, and codes
511 and 512 are 1.0625 to 1.3125 LSB wide at typical and the slow corners. At fast_hot code 511 is
0.375 LSB and code 512 0.5 LSB wide, against at least 0.5 LSB, because the held plates drift apart
on the two paths of the carry (design notes, listed in ``signoff/pending``).

.. image:: transfer_error.png

One frame on the transistors at typical, the first of that run, shows the two top plates closing
on each other as the search proceeds:

.. image:: frame.png

Column model
------------

``kusan/model.py`` converts each frame as the circuit's equations, with every parameter taken from
a block bench simulated at the same corner and mismatch sample in the same run. The DAC's bit
weights, attenuation and inverse capacitance come from an AC bench on the extracted array with its
switch and comparator loads. The comparator's threshold is searched on the column's own loads at
codes 64, 512 and 960, each on the same copy of the column, and interpolated in the code between them, because the comparator's kick at
each strobe divides between the halves through the bottom-plate switches and can move the threshold
with the code. Its noise comes from ``.noise`` and its input current in reset and once decided
from a DC bench, injection and hold leakage from the sampling switch, and the settling of the signal sample and of
the bottom plates from short transients. The model starts every frame from the pedestal, as the
plates do.

Records too long for the transistors come from the model: a coherent 4096-point sine of
0.1875 V amplitude centred at 0.20 V (5 cycles, rectangular window, DC excluded) for ENOB, and a
slow ramp of 65536 conversions, without noise, for DNL and INL over every code. In the clean-clone sign-off run at 2fb4c14
the sine reads 455 LSB of amplitude, and the model gives ENOB 9.16 bit at typical, with DNL
within 0.24 LSB and INL within 0.39 LSB and no missing code, and 8.85 to 9.07 bit over the five
slow_hot samples (below).

.. image:: model_spectrum.png

.. image:: model_linearity.png

At every corner the transfer bench also runs the model's block benches and converts its own 16
levels on the model, without noise, and compares the codes with no fit. The two agree within
0.00 LSB RMS at typical, 0.25 LSB at slow_cold, 0.56 LSB at slow_hot and 0.61 LSB at fast_hot, against
1 LSB (clean-clone sign-off run at 2fb4c14).
The comparator's threshold on the column's loads rises by 0.20 to 0.22 LSB from code 64 to code 960
(the transfer bench's threshold sweeps, against 0.25 LSB), and the model takes it from the three
codes. In the five slow_hot mismatch samples the three codes of each sample lie within 0.03 to
0.30 mV of each other.
