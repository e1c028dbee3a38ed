Sampling switch injection and hold leakage for the column model

vdd vdd 0 {vdd}
vzero zero 0 {0+0}

* Injection onto the array through the column's own opening sequence: P opens at 300 ns, N at
* 500 ns, the column held by a 16 kOhm follower on 1 pF. The comparator is in reset.
.param level=0.45
vlevel level_source 0 {level}
rfollower level_source col 16k
ccol col 0 1p
vsample_p sample_p_source 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vsample_n sample_n_source 0 pwl(0 {vdd} 500n {vdd} 501n 0)
rsample_p sample_p_source sample_p 1k
rsample_n sample_n_source sample_n 1k
xswitch col mp lp mn ln sample_p sample_n gate_p gate_n vdd 0 sample_switch
xarray mp lp mn ln zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero 0 dac_array
xcomparator mp mn zero decision vdd 0 comparator

* Hold leakage: both halves open, the top nodes held at vplate and the column at vcol.
vplate plate 0 {0.5+0}
vcol_hold col_hold 0 {0.5+0}
vhold_mp plate hold_mp 0
vhold_lp plate hold_lp 0
vhold_mn plate hold_mn 0
vhold_ln plate hold_ln 0
xhold col_hold hold_mp hold_lp hold_mn hold_ln zero zero hold_gate_p hold_gate_n vdd 0 sample_switch

* Comparator input current from a held top node: one comparator in reset and one decided, each with
* inn 1 mV above inp so that the decided one keeps its state. After a decision the pair's source
* and drains sit at vdd, which is where its gate current is largest.
vinput input 0 {0.5+0}
vinput_n input_n input {0.001+0}
vmeter_reset input input_reset 0
vmeter_decided input input_decided 0
xinput_reset input_reset input_n zero decision_reset vdd 0 comparator
xinput_decided input_decided input_n vdd decision_decided vdd 0 comparator
.nodeset v(xinput_decided.outn)={vdd} v(xinput_decided.outp)=0

.save v(mp) v(mn) v(col)

.control
* injection step on each MSB top node, from just before its gate opens to the end
echo "* injection: level_v step_p_v step_n_v" > injection.txt
foreach level 0.2 0.3 0.4 0.5 0.6 0.7
  alterparam level=$level
  reset
  tran 0.1n 700n 0 1n
  meas tran p_before find v(mp) at=295n
  meas tran n_before find v(mn) at=495n
  meas tran p_after find v(mp) at=695n
  meas tran n_after find v(mn) at=695n
  let step_p = p_after - p_before
  let step_n = n_after - n_before
  echo "$level $&step_p $&step_n" >> injection.txt
end

* Current leaving each open switch into its held top node; positive raises the node.
save v(plate) v(col_hold) i(vhold_mp) i(vhold_lp) i(vhold_mn) i(vhold_ln)
dc vplate 0.1 1.0 0.05 vcol_hold 0.2 0.7 0.05
let plate_v = v(plate)
let col_v = v(col_hold)
let leak_mp = -i(vhold_mp)
let leak_lp = -i(vhold_lp)
let leak_mn = -i(vhold_mn)
let leak_ln = -i(vhold_ln)
set wr_singlescale
set wr_vecnames
wrdata leakage.txt col_v plate_v leak_mp leak_lp leak_mn leak_ln
let points = length(plate_v)
echo "leakage_points = $&points"

* Current into the comparator's input node, in reset and decided; positive raises a held node.
save v(input) v(xinput_decided.xa) v(xinput_decided.xb) i(vmeter_reset) i(vmeter_decided)
dc vinput 0.1 1.0 0.05
let plate_v = v(input)
let input_reset = -i(vmeter_reset)
let input_decided = -i(vmeter_decided)
let decided_low = vecmin(v(xinput_decided.xa))
echo "input_decided_xa_min_v = $&decided_low"
wrdata input.txt plate_v input_reset input_decided
.endc
.end
