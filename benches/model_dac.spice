DAC bit weights, top-node inverse capacitance and references for the column model

* Sampling switches open and the comparator in reset, as in a bit trial. Each bottom plate alone is
* driven by an AC source and both MSB top nodes are read. A unit AC current into a top node gives the
* node's row of the inverse capacitance matrix, which sets kT/C and the droop.
* The top nodes are held at 0.55 V, the middle of their range at the end of a search, because the
* switch junctions and the comparator's gates are nonlinear. 1 GOhm is 4600 times the nodes'
* reactance at 1 MHz, and a leakage of some pA through it moves them by millivolts only.
vdd vdd 0 {vdd}
.include bench/references.spice
vcol col 0 {0.5+0}
vzero zero 0 {0+0}
xsample col mp lp mn ln zero zero gate_p gate_n vdd 0 sample_switch
xarray mp lp mn ln bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 dac_array
xcomparator mp mn zero decision vdd 0 comparator

* bottom plates
vp9 bp9 0 dc 0 ac 0
vp8 bp8 0 dc 0 ac 0
vp7 bp7 0 dc 0 ac 0
vp6 bp6 0 dc 0 ac 0
vp5 bp5 0 dc 0 ac 0
vp4 bp4 0 dc 0 ac 0
vp3 bp3 0 dc 0 ac 0
vp2 bp2 0 dc 0 ac 0
vp1 bp1 0 dc 0 ac 0
vp0 bp0 0 dc 0 ac 0
vn9 bn9 0 dc 0 ac 0
vn8 bn8 0 dc 0 ac 0
vn7 bn7 0 dc 0 ac 0
vn6 bn6 0 dc 0 ac 0
vn5 bn5 0 dc 0 ac 0
vn4 bn4 0 dc 0 ac 0
vn3 bn3 0 dc 0 ac 0
vn2 bn2 0 dc 0 ac 0
vn1 bn1 0 dc 0 ac 0
vn0 bn0 0 dc 0 ac 0

* top-node currents
imp 0 mp dc 0 ac 0
ilp 0 lp dc 0 ac 0
imn 0 mn dc 0 ac 0
iln 0 ln dc 0 ac 0
vtop top 0 {0.55+0}
rmp mp top 1G
rlp lp top 1G
rmn mn top 1G
rln ln top 1G

.control
* loop vectors before the first analysis, so that they sit in the constant plot
let omega = 2*pi*1meg

* weights at each side's own MSB top node, as a share of the reference step. The comparator is in
* reset with its tail off, so the two sides are driven together and read apart.
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vp$bit acmag = 1
  alter vn$bit acmag = 1
  ac lin 1 1meg 1meg
  let share_p = real(v(mp))
  let share_n = real(v(mn))
  echo "weight_p$bit = $&share_p"
  echo "weight_n$bit = $&share_n"
  alter vp$bit acmag = 0
  alter vn$bit acmag = 0
end

* inverse capacitance, volts on each MSB node for a charge of 1 pC on its own or its LSB top node
alter imp acmag = 1
alter imn acmag = 1
ac lin 1 1meg 1meg
let inverse_p = -omega*imag(v(mp))*1e-12
let inverse_n = -omega*imag(v(mn))*1e-12
echo "cinv_p_mp = $&inverse_p"
echo "cinv_n_mn = $&inverse_n"
alter imp acmag = 0
alter imn acmag = 0
alter ilp acmag = 1
alter iln acmag = 1
ac lin 1 1meg 1meg
let inverse_p = -omega*imag(v(mp))*1e-12
let inverse_n = -omega*imag(v(mn))*1e-12
echo "cinv_p_lp = $&inverse_p"
echo "cinv_n_ln = $&inverse_n"

op
let vref = v(vrefp) - v(vrefn)
echo "vref_v = $&vref"
.endc
.end
