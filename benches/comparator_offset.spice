Comparator offset: input threshold of one comparator with its own mismatch

* supplies
vdd vdd 0 {vdd}

* Thresholds are searched to microvolts, which reltol=1e-4 does not resolve: it showed a history
* shift of 3 LSB that shrank to 0.31 LSB at reltol=1e-5 and stayed there at 1e-6 and 1e-7.
.option reltol=1e-5

* compare, 312 ns evaluations every 625 ns, four strobes
.param t_first=100n t_clock=625n t_high=311n
vcompare compare_source 0 pulse(0 {vdd} {t_first} 1n 1n {t_high} {t_clock} 4)
rcompare compare_source compare 1k

* Inputs move 10 ns after each evaluation ends, as the DAC does after the rising edge. Strobes 1 and
* 3 decide low, so each test strobe (2 at 0.45 V, 4 at 0.65 V common mode) follows a low decision.
.param lsb=0.39m preset=2m
.param common_low=0.45 common_high=0.65
.param test_low=0 test_high=0
.param t_move={t_first+t_high+10n} t_ramp=2n
vp p_source 0 pwl(0 {common_low-preset/2}
+ {t_move} {common_low-preset/2} {t_move+t_ramp} {common_low+test_low/2}
+ {t_move+t_clock} {common_low+test_low/2} {t_move+t_clock+t_ramp} {common_high-preset/2}
+ {t_move+2*t_clock} {common_high-preset/2} {t_move+2*t_clock+t_ramp} {common_high+test_high/2})
vn n_source 0 pwl(0 {common_low+preset/2}
+ {t_move} {common_low+preset/2} {t_move+t_ramp} {common_low-test_low/2}
+ {t_move+t_clock} {common_low-test_low/2} {t_move+t_clock+t_ramp} {common_high+preset/2}
+ {t_move+2*t_clock} {common_high+preset/2} {t_move+2*t_clock+t_ramp} {common_high-test_high/2})

* top-plate loads through the DAC's source impedance
rp p_source inp 3k
rn n_source inn 3k
cp inp 0 0.66p
cn inn 0 0.66p

x1 inp inn compare decision vdd 0 comparator
cdecision decision 0 1f

.save v(vdd) v(decision)

.control
let t_end = 100n + 4*625n
let t_read_low = 100n + 625n + 306n
let t_read_high = t_read_low + 2*625n

* Bisection on both test differences at once, from +-16 mV (about 9 sigma) down to 16 uV. A
* threshold outside the span leaves its interval against one end, which is reported as a fault.
let span = 16m
let low_cm045 = -span
let low_cm065 = -span
let high_cm045 = span
let high_cm065 = span
let step = 0
while step lt 11
  let mid_cm045 = (low_cm045 + high_cm045)/2
  let mid_cm065 = (low_cm065 + high_cm065)/2
  alterparam test_low=$&mid_cm045
  alterparam test_high=$&mid_cm065
  reset
* A 0.2 ns print step stopped two samples of 200 with 'timestep too small' at a strobe edge.
  tran 0.1n $&t_end 0 2n
  let vhalf = v(vdd)[0]/2
  meas tran decision_cm045 find v(decision) at=$&t_read_low
  meas tran decision_cm065 find v(decision) at=$&t_read_high
  if decision_cm045 gt vhalf
    let high_cm045 = mid_cm045
  else
    let low_cm045 = mid_cm045
  end
  if decision_cm065 gt vhalf
    let high_cm065 = mid_cm065
  else
    let low_cm065 = mid_cm065
  end
  let step = step + 1
end

* figures
let lsb = 0.39m
let search_faults = (low_cm045 eq -span) + (high_cm045 eq span) + (low_cm065 eq -span) + (high_cm065 eq span)
let offset_lsb_cm045 = (low_cm045 + high_cm045)/2/lsb
let offset_lsb_cm065 = (low_cm065 + high_cm065)/2/lsb
print search_faults
if search_faults eq 0
  print offset_lsb_cm045 offset_lsb_cm065
else
  echo "error: a threshold lies outside +-16 mV, so no offset is printed"
end
.endc

.end
