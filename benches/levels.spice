Level shift at mid-scale difference

* Each pair is converted with both levels at 0.60/0.40 V and at 0.70/0.50 V. The four pairs step the
* difference by a quarter LSB, so a shift that straddles a code edge is seen at least once.
.param tclk = 625n
.param tframe = {16*tclk}
.param t_release = 0.5u
.param t_start = 5.0u
.param tfirst = {tclk/2 + 8*tclk}
.param t_stop = {tfirst + 8*tframe - tclk}

.include bench/column_bench.spice
.include bench/frame_controls.spice
.model kusan_logic d_cosim simulation="$ROOT/build/logic/kusan_logic.so"

vdrive drive 0 pwl(0 1.2 1 1.2)

.save v(vdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(valid) v(drive) v(col) v(col_replica) v(drive_replica) v(xcolumn.xcore.mp) v(xcolumn.xcore.mn)

.control
let tclk = 625n
let tframe = 16*tclk
let tfirst = tclk/2 + 8*tclk
let lsb = 0.4/1024
let resets = vector(8)
let signals = vector(8)
let step = 0
while step < 4
  let resets[2*step] = 0.60
  let signals[2*step] = 0.40 - step*lsb/4
  let resets[2*step+1] = 0.70
  let signals[2*step+1] = 0.50 - step*lsb/4
  let step = step + 1
end

* pixel drive for each column level: a slow ramp on the replica while the column is powered down
alter @vdrive_replica[pwl] = [ 0 0.6 2u 0.6 12u 2.0 ]
alter @vpd[pwl] = [ 0 $&vdd_bench 1 $&vdd_bench ]
tran 20n 12u 0 20n uic
let pd_released = t_release_bench + 1n
alter @vpd[pwl] = [ 0 $&vdd_bench $&t_release_bench $&vdd_bench $&pd_released 0 ]
let reset_drives = vector(8)
let signal_drives = vector(8)
let slot = 0
while slot < 8
  let target = resets[slot]
  meas tran drive_level find v(drive_replica) when v(col_replica)=$&target
  let reset_drives[slot] = drive_level
  let target = signals[slot]
  meas tran drive_level find v(drive_replica) when v(col_replica)=$&target
  let signal_drives[slot] = drive_level
  let slot = slot + 1
end

* drive waveform: reset in clock 0, transfer at the start of clock 3
let points = vector(4 + 8*8)
let points[0] = 0
let points[1] = reset_drives[0]
let points[2] = tfirst
let points[3] = reset_drives[0]
let slot = 0
while slot < 8
  let start = tfirst + slot*tframe
  let base = 4 + slot*8
  let points[base] = start + 10n
  let points[base+1] = reset_drives[slot]
  let points[base+2] = start + 3*tclk
  let points[base+3] = reset_drives[slot]
  let points[base+4] = start + 3*tclk + 10n
  let points[base+5] = signal_drives[slot]
  let points[base+6] = start + tframe
  let points[base+7] = signal_drives[slot]
  let slot = slot + 1
end
alter @vdrive[pwl] = points

let tstop = tfirst + 8*tframe
tran 1n $&tstop 0 10n uic

* codes in each output slot
let half = vecmax(v(vdd))/2
let codes = vector(8)
let missing = 0
let slot = 0
while slot < 8
  let t_read = tfirst + slot*tframe + 15.5*tclk
  meas tran valid_level find v(valid) at=$&t_read
  if valid_level < half
    let missing = missing + 1
  end
  let code = 0
  let weight = 512
  let bit = 9
  while bit >= 0
    meas tran bit_level find v(code$&bit) at=$&t_read
    if bit_level > half
      let code = code + weight
    end
    let weight = weight/2
    let bit = bit - 1
  end
  let codes[slot] = code
  echo "code_pair$&slot = $&code"
  let slot = slot + 1
end

* largest code change over the four pairs, and their mean signed change
* The pairs sit a quarter LSB apart, so the mean estimates the shift itself to about a quarter LSB.
let shift = 0
let change_sum = 0
let step = 0
while step < 4
  let change = codes[2*step+1] - codes[2*step]
  let change_sum = change_sum + change
  if abs(change) > shift
    let shift = abs(change)
  end
  let step = step + 1
end
let shift_mean = change_sum/4

* plate difference 2 ns before the first strobe (falling edge of clock 5), past the first DAC step
* We read the shift on the plates as well, because near the major carry the code change mixes
* in the width of the codes around it.
let plate_diffs = vector(8)
let unread = 0
let slot = 0
while slot < 8
  let t_plate = tfirst + slot*tframe + 5.5*tclk - 2n
  let plate_p = -1
  let plate_n = -1
  meas tran plate_p find v(xcolumn.xcore.mp) at=$&t_plate
  meas tran plate_n find v(xcolumn.xcore.mn) at=$&t_plate
  if plate_p < 0 or plate_n < 0
    let unread = unread + 1
  end
  let plate_diffs[slot] = plate_p - plate_n
  let slot = slot + 1
end
let plate_sum = 0
let step = 0
while step < 4
  let plate_sum = plate_sum + plate_diffs[2*step+1] - plate_diffs[2*step]
  let step = step + 1
end
let plate_shift = plate_sum/4/lsb

echo "missing_valid = $&missing"
if missing = 0
  echo "shift_lsb = $&shift"
  echo "shift_mean_lsb = $&shift_mean"
end
if unread = 0
  echo "plate_shift_lsb = $&plate_shift"
end
.endc
.end
