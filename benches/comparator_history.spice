Comparator history: threshold after a run of highs, a run of lows, and a rest

* Thresholds are searched to microvolts, which reltol=1e-4 does not resolve: it showed a history
* shift of 3 LSB that shrank to 0.31 LSB at reltol=1e-5 and stayed there at 1e-6 and 1e-7.
.option reltol=1e-5

* supplies
vdd vdd 0 {vdd}

* compare as in the column, 312 ns evaluations every 625 ns
.param t_first=100n t_clock=625n t_high=311n
.param run_strobes=5 rest_clocks=7
vcompare_run compare_run 0 pulse(0 {vdd} {t_first} 1n 1n {t_high} {t_clock} {run_strobes+1})

* After one strobe the compare line rests low for 6.5 clocks, as from the last trial of one frame to
* the first trial of the next, then strobes once more.
vcompare_rest compare_rest rest_middle pulse(0 {vdd} {t_first} 1n 1n {t_high} {t_clock} 1)
vcompare_wake rest_middle 0 pulse(0 {vdd} {t_first+rest_clocks*t_clock} 1n 1n {t_high} {t_clock} 1)

* One comparator with its inputs. Its history strobes see a 10 mV difference of the given sign, and
* the inputs move to the test difference 10 ns after the evaluation before the test strobe ends,
* as the DAC does after the rising edge.
.param preset=10m t_ramp=2n
.subckt history_cell compare_source vdd params: common=0.45 sign=1 test=0 test_strobe=6
.param t_move={t_first+(test_strobe-2)*t_clock+t_high+10n}
vp p_source 0 pwl(0 {common+sign*preset/2} {t_move} {common+sign*preset/2} {t_move+t_ramp} {common+test/2})
vn n_source 0 pwl(0 {common-sign*preset/2} {t_move} {common-sign*preset/2} {t_move+t_ramp} {common-test/2})
rp p_source inp 3k
rn n_source inn 3k
cp inp 0 0.66p
cn inn 0 0.66p
rcompare compare_source compare 1k
x1 inp inn compare decision vdd 0 comparator
cdecision decision 0 1f
.ends

* one cell for each history and common mode
.param test_run_high_cm045=0 test_run_low_cm045=0 test_rest_high_cm045=0 test_rest_low_cm045=0
.param test_run_high_cm065=0 test_run_low_cm065=0 test_rest_high_cm065=0 test_rest_low_cm065=0
xrun_high_cm045 compare_run vdd history_cell common=0.45 sign=1 test={test_run_high_cm045} test_strobe={run_strobes+1}
xrun_low_cm045 compare_run vdd history_cell common=0.45 sign=-1 test={test_run_low_cm045} test_strobe={run_strobes+1}
xrest_high_cm045 compare_rest vdd history_cell common=0.45 sign=1 test={test_rest_high_cm045} test_strobe={rest_clocks+1}
xrest_low_cm045 compare_rest vdd history_cell common=0.45 sign=-1 test={test_rest_low_cm045} test_strobe={rest_clocks+1}
xrun_high_cm065 compare_run vdd history_cell common=0.65 sign=1 test={test_run_high_cm065} test_strobe={run_strobes+1}
xrun_low_cm065 compare_run vdd history_cell common=0.65 sign=-1 test={test_run_low_cm065} test_strobe={run_strobes+1}
xrest_high_cm065 compare_rest vdd history_cell common=0.65 sign=1 test={test_rest_high_cm065} test_strobe={rest_clocks+1}
xrest_low_cm065 compare_rest vdd history_cell common=0.65 sign=-1 test={test_rest_low_cm065} test_strobe={rest_clocks+1}

.save v(vdd) v(xrun_high_cm045.decision) v(xrun_low_cm045.decision) v(xrest_high_cm045.decision)
.save v(xrest_low_cm045.decision) v(xrun_high_cm065.decision) v(xrun_low_cm065.decision)
.save v(xrest_high_cm065.decision) v(xrest_low_cm065.decision)

.control
let t_read_run = 100n + 5*625n + 306n
let t_read_rest = 100n + 7*625n + 306n
* Each run ends just past the rest cells' test strobe, the last thing read.
let t_end = t_read_rest + 10n
let t_history_run = 100n + 4*625n + 306n
let t_history_rest = 100n + 306n

* Bisection on all eight test differences at once, from +-8 mV down to 4 uV. A threshold outside
* the span leaves its interval against one end, which counts as a search fault.
let span = 8m
foreach cell run_high_cm045 run_low_cm045 rest_high_cm045 rest_low_cm045 run_high_cm065 run_low_cm065 rest_high_cm065 rest_low_cm065
  let low_$cell = -span
  let high_$cell = span
end
let step = 0
while step lt 12
  foreach cell run_high_cm045 run_low_cm045 rest_high_cm045 rest_low_cm045 run_high_cm065 run_low_cm065 rest_high_cm065 rest_low_cm065
    let mid_$cell = (low_$cell + high_$cell)/2
    let middle = mid_$cell
    alterparam test_$cell=$&middle
  end
  reset
  tran 0.1n $&t_end 0 2n
  let vhalf = v(vdd)[0]/2
  foreach cell run_high_cm045 run_low_cm045 run_high_cm065 run_low_cm065
    meas tran decision_$cell find v(x{$cell}.decision) at=$&t_read_run
  end
  foreach cell rest_high_cm045 rest_low_cm045 rest_high_cm065 rest_low_cm065
    meas tran decision_$cell find v(x{$cell}.decision) at=$&t_read_rest
  end
  foreach cell run_high_cm045 run_low_cm045 rest_high_cm045 rest_low_cm045 run_high_cm065 run_low_cm065 rest_high_cm065 rest_low_cm065
    if decision_$cell gt vhalf
      let high_$cell = mid_$cell
    else
      let low_$cell = mid_$cell
    end
  end
  let step = step + 1
end

* the last history strobe of every cell, from the last run, must have decided as preset
foreach cell run_high_cm045 run_low_cm045 run_high_cm065 run_low_cm065
  meas tran history_$cell find v(x{$cell}.decision) at=$&t_history_run
end
foreach cell rest_high_cm045 rest_low_cm045 rest_high_cm065 rest_low_cm065
  meas tran history_$cell find v(x{$cell}.decision) at=$&t_history_rest
end
let search_faults = 0
foreach cell run_high_cm045 run_high_cm065 rest_high_cm045 rest_high_cm065
  let search_faults = search_faults + (history_$cell lt vhalf)
end
foreach cell run_low_cm045 run_low_cm065 rest_low_cm045 rest_low_cm065
  let search_faults = search_faults + (history_$cell gt vhalf)
end

* figures
let lsb = 0.39m
foreach cell run_high_cm045 run_low_cm045 rest_high_cm045 rest_low_cm045 run_high_cm065 run_low_cm065 rest_high_cm065 rest_low_cm065
  let search_faults = search_faults + (low_$cell eq -span) + (high_$cell eq span)
  let threshold_lsb_$cell = (low_$cell + high_$cell)/2/lsb
end
let thresholds_cm045 = vector(4)
let thresholds_cm045[0] = threshold_lsb_run_high_cm045
let thresholds_cm045[1] = threshold_lsb_run_low_cm045
let thresholds_cm045[2] = threshold_lsb_rest_high_cm045
let thresholds_cm045[3] = threshold_lsb_rest_low_cm045
let thresholds_cm065 = vector(4)
let thresholds_cm065[0] = threshold_lsb_run_high_cm065
let thresholds_cm065[1] = threshold_lsb_run_low_cm065
let thresholds_cm065[2] = threshold_lsb_rest_high_cm065
let thresholds_cm065[3] = threshold_lsb_rest_low_cm065
let shift_lsb_cm045 = vecmax(thresholds_cm045) - vecmin(thresholds_cm045)
let shift_lsb_cm065 = vecmax(thresholds_cm065) - vecmin(thresholds_cm065)
let history_shift_lsb = (shift_lsb_cm045 + shift_lsb_cm065 + abs(shift_lsb_cm045 - shift_lsb_cm065))/2
print search_faults
print threshold_lsb_run_high_cm045 threshold_lsb_run_low_cm045 threshold_lsb_rest_high_cm045 threshold_lsb_rest_low_cm045
print threshold_lsb_run_high_cm065 threshold_lsb_run_low_cm065 threshold_lsb_rest_high_cm065 threshold_lsb_rest_low_cm065
if search_faults eq 0
  print history_shift_lsb shift_lsb_cm045 shift_lsb_cm065
else
  echo "error: a history strobe decided against its preset, or a threshold lies outside +-8 mV, so no shift is printed"
end
.endc

.end
