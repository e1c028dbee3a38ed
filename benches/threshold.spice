Comparator threshold on the column's own loads, at one DAC code

* The cell samples the reset level on P and the signal level on N with the array, both switch
* cells, the gate detector, the sampling switches, the references and the column line in place, and
* moves its plates from the pedestal to its code once N's gate is off. A run holds one cell, so that in a
* mismatch sample every code is searched on the same draw of the column, behind its own share of
* the reference network. The comparator is then strobed once a
* clock, as in the column, for as many strobes as kusan.threshold asks for.
*
* An ideal source in series with each comparator input sets the input difference. It adds no
* impedance, so the kick still reaches the references through the column's own paths. The first
* strobe sees no difference. During each reset the difference then steps against the last decision
* by first_step, halving at every strobe (a binary search), and after the search through a sweep
* about the search's end, in an order that mixes the histories.

* A threshold search at reltol=1e-4 carries about 1 mV of numerical error, so this deck sets its
* own tolerance over the sign-off's.
.option reltol=1e-5

vdd vdd 0 {vdd}
.include bench/references.spice
.include bench/column_line.spice
.include bench/pedestal_hold.spice

.param reset_level=0.65
.func bit(value, place) {floor(value/place) - 2*floor(value/(2*place))}
.param t_p=0.6u t_transfer=0.7u t_n=1u t_first={1u+312n} period=625n evaluation=312.5n

* search and sweep
* Parameters reach these expressions a few ulp off their integers, so every integer test is made
* half a step away from the integer.
.param sweep_step=0.05m t_step=330n t_ramp=50n t_hold=20n
.func since_first(t) {(t) - t_first}
.func strobe_index(t) {floor((since_first(t))/period)}
.func phase(t) {since_first(t) - period*strobe_index(t)}
.func sweep_place(j) {((j) > -0.5) * (5*(j) - 16*floor((5*(j) + 0.5)/16) - 7.5) * sweep_step}

* sampling gates and compare straight from a logic bridge's 0.3 ns edges, as in the column
vsample_p sample_p_source 0 pwl(0 {vdd} {t_p} {vdd} {t_p+0.3n} 0)
vsample_n sample_n_source 0 pwl(0 {vdd} {t_n} {vdd} {t_n+0.3n} 0)
vcompare compare_source 0 pulse(0 {vdd} {t_first} 0.3n 0.3n {evaluation-0.3n} {period})

* Windows as pulses, whose corners are breakpoints, so that the target integrates exactly at any
* step. The target moves in step_window (its area is t_ramp), and the inputs track the target in
* track_window, which closes t_hold before each strobe.
vstep_window step_window 0 pulse(0 1 {t_first+t_step} 1n 1n {t_ramp-1n} {period})
vtrack_window track_window 0 pulse(1 0 {t_first-t_hold} 1n 1n {t_hold+t_step-1n} {period})

.subckt threshold_cell sample_p_source sample_n_source compare_source step_window track_window
+ vrefp vrefn vdd
+ params: code=512 level=0.2
vcol col_source 0 pwl(0 {reset_level} {t_transfer} {reset_level} {t_transfer+10n} {reset_level-level})
rfollower col_source col_near 16k
xline col_near col 0 column_line
xsample col mp lp mn ln sample_p_source sample_n_source gate_p gate_n vdd 0 sample_switch
xarray mp lp mn ln bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 dac_array
* The register holds the cell's code from the edge that opens N, and the bits follow it through
* the logic's hold once the detector reports N's gate off, as in the column.
vc9 code9 0 {vdd*bit(code,512)}
vc8 code8 0 {vdd*bit(code,256)}
vc7 code7 0 {vdd*bit(code,128)}
vc6 code6 0 {vdd*bit(code,64)}
vc5 code5 0 {vdd*bit(code,32)}
vc4 code4 0 {vdd*bit(code,16)}
vc3 code3 0 {vdd*bit(code,8)}
vc2 code2 0 {vdd*bit(code,4)}
vc1 code1 0 {vdd*bit(code,2)}
vc0 code0 0 {vdd*bit(code,1)}
xdetector gate_n gate_off vdd 0 gate_detector
xhold code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 gate_off
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 pedestal_hold
xswitchp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefp vrefn vdd 0 dac_switches_p
xswitchn b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vrefp vrefn vdd 0 dac_switches_n

* The target input difference is kept in millivolts on a 1 F node, so that vntol does not round
* it. The series sources track it against the top nodes and then hold, so the plates' own drift
* does not enter the search.
ctarget target 0 1
rtarget target 0 1e12
btarget 0 target i = v(step_window)/t_ramp * (strobe_index(time) < search_strobes - 0.5) * 1e3*first_step * pow(0.5, strobe_index(time))
+   * (v(decision) > 0.5*v(vdd) ? -1 : 1)
+ + v(step_window)/t_ramp * (strobe_index(time) > search_strobes - 1.5)
+   * (strobe_index(time) < search_strobes + sweep_strobes - 1.5)
+   * 1e3*(sweep_place(strobe_index(time) - search_strobes + 1) - sweep_place(strobe_index(time) - search_strobes))
cshift shift 0 1
rshift shift 0 1e12
bshift 0 shift i = v(track_window) * (v(target) - 1e3*(v(mp) - v(mn)) - v(shift)) / 5n
bshift_p input_p mp v = 0.5e-3*v(shift)
bshift_n input_n mn v = -0.5e-3*v(shift)
xcomparator input_p input_n compare_source decision vdd 0 comparator
.ends

* set by kusan.threshold for every run
.param cell_code=512 cell_level=0.2016 max_step=2n
+ first_step=1m search_strobes=9 sweep_strobes=16
.csparam max_step = {max_step}
.csparam strobes = {search_strobes + sweep_strobes}
.csparam t_first = {t_first}
.csparam period = {period}
xcell sample_p_source sample_n_source compare_source step_window track_window vrefp vrefn vdd
+ threshold_cell code={cell_code} level={cell_level}

* The runs start from uic, so the detector starts released, as in the column's own decks.
.ic v(xcell.xdetector.gate_low)={vdd} v(xcell.xdetector.gate_on)=0
.ic v(xcell.shift)=0 v(xcell.target)=0

.save v(vdd) v(xcell.decision) v(xcell.input_p) v(xcell.input_n)

.control
* Run 10 ns past the last reading, since the last time point can fall a few ulp short of the stop.
let t_last_read = t_first + (strobes - 1)*period + 300n
let t_stop = t_last_read + 10n
tran 0.1n $&t_stop 0 $&max_step uic
* the tolerances in force, for the search to check
option
* every strobe: the decision near the end of its evaluation, the input difference 2 ns before it
echo "strobes = $&strobes"
echo "stop_time = $&t_last_read"
let reached = time[length(time) - 1]
echo "reached_time = $&reached"
let strobe = 0
while strobe < strobes - 0.5
  let t_before = t_first + strobe*period - 2n
  let t_read = t_first + strobe*period + 300n
  meas tran decision find v(xcell.decision) at=$&t_read
  meas tran input_p find v(xcell.input_p) at=$&t_before
  meas tran input_n find v(xcell.input_n) at=$&t_before
  let input = input_p - input_n
  let high = decision gt v(vdd)[0]/2
  echo "high_s$&strobe = $&high"
  echo "input_v_s$&strobe = $&input"
  unlet decision input_p input_n
  let strobe = strobe + 1
end
.endc
.end
