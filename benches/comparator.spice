Comparator: decision time, input capacitance and energy per decision

* supplies, one per instance so that each draws its own charge
vdd vdd 0 {vdd}
vdd_040p vdd_040p 0 {vdd}
vdd_040n vdd_040n 0 {vdd}
vdd_070p vdd_070p 0 {vdd}
vdd_070n vdd_070n 0 {vdd}
vdd_float_040p vdd_float_040p 0 {vdd}
vdd_float_040n vdd_float_040n 0 {vdd}
vdd_float_070p vdd_float_070p 0 {vdd}
vdd_float_070n vdd_float_070n 0 {vdd}

* compare, 312 ns evaluations every 625 ns, the second one is measured
.param t_first=100n t_clock=625n t_high=311n
vcompare compare_source 0 pulse(0 {vdd} {t_first} 1n 1n {t_high} {t_clock})

* adc_bridge of the logic on every decision
.model logic_bridge adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)

* speed cells: 0.2 LSB after a first evaluation at 2 mV of the opposite sign, so the decision must flip
.param lsb=0.39m overdrive={0.2*lsb} preset=2m t_step=500n
.subckt speed_cell compare_source decision vdd_cell params: common=0.4 sign=1
vp p_source 0 pwl(0 {common-sign*preset/2} {t_step} {common-sign*preset/2} {t_step+2n} {common+sign*overdrive/2})
vn n_source 0 pwl(0 {common+sign*preset/2} {t_step} {common+sign*preset/2} {t_step+2n} {common-sign*overdrive/2})
rp p_source inp 3k
rn n_source inn 3k
cp inp 0 0.66p
cn inn 0 0.66p
rcompare compare_source compare 1k
x1 inp inn compare decision vdd_cell 0 comparator
abridge [decision] [decision_digital] logic_bridge
.ends

xspeed_040p compare_source decision_040p vdd_040p speed_cell common=0.40 sign=1
xspeed_040n compare_source decision_040n vdd_040n speed_cell common=0.40 sign=-1
xspeed_070p compare_source decision_070p vdd_070p speed_cell common=0.70 sign=1
xspeed_070n compare_source decision_070n vdd_070n speed_cell common=0.70 sign=-1

* Floating speed cells: as above, but each input reaches its level through a transmission gate that
* opens 25 ns before the second strobe and leaves it on 0.7 pF, as a held top plate. The strobe's
* kick then stays on the inputs for the whole evaluation and raises their common mode.
.param t_open=700n
vhold hold 0 pwl(0 {vdd} {t_open} {vdd} {t_open+1n} 0)
vhold_b hold_b 0 pwl(0 0 {t_open} 0 {t_open+1n} {vdd})
.subckt float_cell compare_source decision vdd_cell hold hold_b vdd params: common=0.4 sign=1
vp p_source 0 pwl(0 {common-sign*preset/2} {t_step} {common-sign*preset/2} {t_step+2n} {common+sign*overdrive/2})
vn n_source 0 pwl(0 {common+sign*preset/2} {t_step} {common+sign*preset/2} {t_step+2n} {common-sign*overdrive/2})
rp p_source p_drive 3k
rn n_source n_drive 3k
xgate_pn p_drive hold inp 0 sg13_lv_nmos w=1.2u l=0.5u ng=1 m=1
xgate_pp p_drive hold_b inp vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 m=1
xgate_nn n_drive hold inn 0 sg13_lv_nmos w=1.2u l=0.5u ng=1 m=1
xgate_np n_drive hold_b inn vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 m=1
cp inp 0 0.7p
cn inn 0 0.7p
rcompare compare_source compare 1k
x1 inp inn compare decision vdd_cell 0 comparator
abridge [decision] [decision_digital] logic_bridge
.ends

xfloat_040p compare_source decision_float_040p vdd_float_040p hold hold_b vdd float_cell common=0.40 sign=1
xfloat_040n compare_source decision_float_040n vdd_float_040n hold hold_b vdd float_cell common=0.40 sign=-1
xfloat_070p compare_source decision_float_070p vdd_float_070p hold hold_b vdd float_cell common=0.70 sign=1
xfloat_070n compare_source decision_float_070n vdd_float_070n hold hold_b vdd float_cell common=0.70 sign=-1

* capacitance cells, inputs driven hard, the P side through a sense source that also carries the AC drive
.param cm_step=10m
.subckt cap_cell compare_source inp vdd params: common=0.5
vn inn 0 {common-overdrive/2}
rcompare compare_source compare 1k
x1 inp inn compare decision vdd 0 comparator
cdecision decision 0 1f
.ends

vsense_050 sense_050 0 dc {0.50+overdrive/2} ac 1
vsense_050s sense_050s 0 dc {0.50+cm_step+overdrive/2}
vsense_060 sense_060 0 dc {0.60+overdrive/2} ac 1
vsense_060s sense_060s 0 dc {0.60+cm_step+overdrive/2}
xcap_050 compare_source sense_050 vdd cap_cell common=0.50
xcap_050s compare_source sense_050s vdd cap_cell common={0.50+cm_step}
xcap_060 compare_source sense_060 vdd cap_cell common=0.60
xcap_060s compare_source sense_060s vdd cap_cell common={0.60+cm_step}

.save v(vdd) v(compare_source) v(decision_040p) v(decision_040n) v(decision_070p) v(decision_070n)
.save i(vdd_040p) i(vdd_040n) i(vdd_070p) i(vdd_070n)
.save v(decision_float_040p) v(decision_float_040n) v(decision_float_070p) v(decision_float_070n)
.save v(xfloat_040p.inp) v(xfloat_040p.inn) v(xfloat_040n.inp) v(xfloat_040n.inn)
.save v(xfloat_070p.inp) v(xfloat_070p.inn) v(xfloat_070n.inp) v(xfloat_070n.inn)
.save i(vsense_050) i(vsense_050s) i(vsense_060) i(vsense_060s)

.control
* input capacitance in reset, from the AC current at 1 MHz (a source's current is counted into its + node)
ac lin 1 1Meg 1Meg
let cin_reset_050 = -imag(i(vsense_050))/(2*pi*1e6)
let cin_reset_060 = -imag(i(vsense_060))/(2*pi*1e6)
set cin_reset_050 = $&cin_reset_050
set cin_reset_060 = $&cin_reset_060

tran 0.2n 1350n 0 0.2n

* decision time after the second compare edge, and the decision it holds
let vhalf = v(vdd)[0]/2
meas tran t_edge when v(compare_source)=$&vhalf rise=2
meas tran t_sample when v(compare_source)=$&vhalf fall=2
let t_sample_check = t_sample - 5n
meas tran td_040p trig v(compare_source) val=$&vhalf rise=2 targ v(decision_040p) val=$&vhalf td=$&t_edge cross=last
meas tran td_040n trig v(compare_source) val=$&vhalf rise=2 targ v(decision_040n) val=$&vhalf td=$&t_edge cross=last
meas tran td_070p trig v(compare_source) val=$&vhalf rise=2 targ v(decision_070p) val=$&vhalf td=$&t_edge cross=last
meas tran td_070n trig v(compare_source) val=$&vhalf rise=2 targ v(decision_070n) val=$&vhalf td=$&t_edge cross=last
meas tran held_040p find v(decision_040p) at=$&t_sample_check
meas tran held_040n find v(decision_040n) at=$&t_sample_check
meas tran held_070p find v(decision_070p) at=$&t_sample_check
meas tran held_070n find v(decision_070n) at=$&t_sample_check

* The same for the floating cells, with their inputs 20 ns into the evaluation and at its end. A
* cell that has not decided by the end of the evaluation keeps the whole evaluation as its time.
let t_kicked = t_edge + 20n
let t_evaluation = t_sample - t_edge
foreach cell 040p 040n 070p 070n
  let td_float_$cell = t_evaluation
  meas tran td_float_$cell trig v(compare_source) val=$&vhalf rise=2 targ v(decision_float_$cell) val=$&vhalf td=$&t_edge cross=last
  meas tran held_float_$cell find v(decision_float_$cell) at=$&t_sample_check
  meas tran inp_$cell find v(xfloat_{$cell}.inp) at=$&t_kicked
  meas tran inn_$cell find v(xfloat_{$cell}.inn) at=$&t_kicked
  meas tran inp_end_$cell find v(xfloat_{$cell}.inp) at=$&t_sample_check
  meas tran inn_end_$cell find v(xfloat_{$cell}.inn) at=$&t_sample_check
end

* supply charge over the second evaluation and its reset
let t_end = t_edge + 625n
meas tran q_040p integ i(vdd_040p) from=$&t_edge to=$&t_end
meas tran q_040n integ i(vdd_040n) from=$&t_edge to=$&t_end
meas tran q_070p integ i(vdd_070p) from=$&t_edge to=$&t_end
meas tran q_070n integ i(vdd_070n) from=$&t_edge to=$&t_end

* charge drawn from the end of reset to the end of the evaluation
meas tran qe_050 integ i(vsense_050) from=$&t_edge to=$&t_sample_check
meas tran qe_050s integ i(vsense_050s) from=$&t_edge to=$&t_sample_check
meas tran qe_060 integ i(vsense_060) from=$&t_edge to=$&t_sample_check
meas tran qe_060s integ i(vsense_060s) from=$&t_edge to=$&t_sample_check

* figures
let decision_ns_cm040_pos = td_040p*1e9
let decision_ns_cm040_neg = td_040n*1e9
let decision_ns_cm070_pos = td_070p*1e9
let decision_ns_cm070_neg = td_070n*1e9
let slowest_040 = (decision_ns_cm040_pos + decision_ns_cm040_neg + abs(decision_ns_cm040_pos - decision_ns_cm040_neg))/2
let slowest_070 = (decision_ns_cm070_pos + decision_ns_cm070_neg + abs(decision_ns_cm070_pos - decision_ns_cm070_neg))/2
let decision_ns = (slowest_040 + slowest_070 + abs(slowest_040 - slowest_070))/2
let decision_ns_float_cm040_pos = td_float_040p*1e9
let decision_ns_float_cm040_neg = td_float_040n*1e9
let decision_ns_float_cm070_pos = td_float_070p*1e9
let decision_ns_float_cm070_neg = td_float_070n*1e9
let slowest_float_040 = (decision_ns_float_cm040_pos + decision_ns_float_cm040_neg + abs(decision_ns_float_cm040_pos - decision_ns_float_cm040_neg))/2
let slowest_float_070 = (decision_ns_float_cm070_pos + decision_ns_float_cm070_neg + abs(decision_ns_float_cm070_pos - decision_ns_float_cm070_neg))/2
let decision_floating_ns = (slowest_float_040 + slowest_float_070 + abs(slowest_float_040 - slowest_float_070))/2
let wrong_floating_decisions = (held_float_040p lt vhalf) + (held_float_040n gt vhalf) + (held_float_070p lt vhalf) + (held_float_070n gt vhalf)
let floating_common_mv_cm040 = (inp_040p + inn_040p + inp_040n + inn_040n)/4*1e3
let floating_common_mv_cm070 = (inp_070p + inn_070p + inp_070n + inn_070n)/4*1e3
let floating_common_end_mv_cm040 = (inp_end_040p + inn_end_040p + inp_end_040n + inn_end_040n)/4*1e3
let floating_common_end_mv_cm070 = (inp_end_070p + inn_end_070p + inp_end_070n + inn_end_070n)/4*1e3
let floating_overdrive_uv_pos = ((inp_040p - inn_040p) + (inp_070p - inn_070p))/2*1e6
let floating_overdrive_uv_neg = ((inp_040n - inn_040n) + (inp_070n - inn_070n))/2*1e6
let wrong_decisions = (held_040p lt vhalf) + (held_040n gt vhalf) + (held_070p lt vhalf) + (held_070n gt vhalf)
let q_040 = (q_040p + q_040n - abs(q_040p - q_040n))/2
let q_070 = (q_070p + q_070n - abs(q_070p - q_070n))/2
let energy_fj = -(q_040 + q_070 - abs(q_040 - q_070))/2*v(vdd)[0]*1e15
let cin_ff_cm050 = $cin_reset_050*1e15
let cin_ff_cm060 = $cin_reset_060*1e15
let cm_step = 10e-3
let cin_end_ff_cm050 = cin_ff_cm050 - (qe_050s - qe_050)/cm_step*1e15
let cin_end_ff_cm060 = cin_ff_cm060 - (qe_060s - qe_060)/cm_step*1e15
let cin_change_ff = abs(cin_ff_cm060 - cin_ff_cm050)
let cin_end_change_ff = abs(cin_end_ff_cm060 - cin_end_ff_cm050)
print decision_ns decision_ns_cm040_pos decision_ns_cm040_neg decision_ns_cm070_pos decision_ns_cm070_neg
print wrong_decisions energy_fj
print decision_floating_ns decision_ns_float_cm040_pos decision_ns_float_cm040_neg decision_ns_float_cm070_pos decision_ns_float_cm070_neg
print wrong_floating_decisions floating_overdrive_uv_pos floating_overdrive_uv_neg
print floating_common_mv_cm040 floating_common_mv_cm070 floating_common_end_mv_cm040 floating_common_end_mv_cm070
print cin_ff_cm050 cin_ff_cm060 cin_change_ff cin_end_ff_cm050 cin_end_ff_cm060 cin_end_change_ff
.endc

.end
