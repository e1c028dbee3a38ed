Transfer at 16 levels

* timing: release, then frames back to back from the eighth rising edge
.param tclk = 625n
.param tframe = {16*tclk}
.param t_release = 0.5u
.param t_start = 5.0u
.param tfirst = {tclk/2 + 8*tclk}
* fit_reset, level_first, level_step and range_frames come from the bench's command, on a line
* after the title
.param frames = {16 + range_frames}
.csparam frames = {frames}
.csparam fit_reset = {fit_reset}
.csparam level_first = {level_first}
.csparam level_step = {level_step}
.csparam range_frames = {range_frames}
.param t_stop = {tfirst + frames*tframe - tclk}

.include bench/column_bench.spice
.include bench/frame_controls.spice
.model kusan_logic d_cosim simulation="$ROOT/build/logic/kusan_logic.so"

* pixel drive, rewritten once the replica has given the levels
vdrive drive 0 pwl(0 1.2 1 1.2)

.save v(vdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(valid) v(drive) v(col) v(xcolumn.xcore.gate_p) v(xcolumn.xcore.gate_n) v(xcolumn.xcore.bn9)
+ v(col_replica) v(drive_replica) v(clk) v(xcolumn.xcore.mp) v(xcolumn.xcore.mn) v(vrefn)

.control
set wr_singlescale
let tclk = 625n
let tframe = 16*tclk
let tfirst = tclk/2 + 8*tclk

* 16 fit levels, each after a far one, then any range frames outside the fit: a zero and a
* full-scale difference from 0.65 V, and a zero difference from a 0.70 V reset level
let levels = vector(frames)
let resets = vector(frames)*0 + fit_reset
let k = 0
while k < 16
  let levels[k] = level_first + level_step*k
  let k = k + 1
end
let order = vector(frames)
let slot = 0
while slot < 8
  let order[2*slot] = slot
  let order[2*slot+1] = slot + 8
  let slot = slot + 1
end
if range_frames > 0
  let levels[16] = 0
  let levels[17] = 0.40
  let levels[18] = 0
  let resets[16] = 0.65
  let resets[17] = 0.65
  let resets[18] = 0.70
  let order[16] = 16
  let order[17] = 17
  let order[18] = 18
end

* pixel drive for each column level: a slow ramp on the replica while the column is powered down
alter @vdrive_replica[pwl] = [ 0 0.6 2u 0.6 12u 2.0 ]
alter @vpd[pwl] = [ 0 $&vdd_bench 1 $&vdd_bench ]
tran 20n 12u 0 20n uic
let pd_released = t_release_bench + 1n
alter @vpd[pwl] = [ 0 $&vdd_bench $&t_release_bench $&vdd_bench $&pd_released 0 ]
let drives = vector(frames)
let reset_drives = vector(frames)
let k = 0
while k < frames
  let target = resets[k] - levels[k]
  meas tran drive_level find v(drive_replica) when v(col_replica)=$&target
  let drives[k] = drive_level
  let target = resets[k]
  meas tran drive_level find v(drive_replica) when v(col_replica)=$&target
  let reset_drives[k] = drive_level
  let k = k + 1
end

* drive waveform: reset in clock 0, transfer at the start of clock 3
let points = vector(4 + frames*8)
let points[0] = 0
let first = order[0]
let points[1] = reset_drives[first]
let points[2] = tfirst
let points[3] = reset_drives[first]
let slot = 0
while slot < frames
  let start = tfirst + slot*tframe
  let level = order[slot]
  let base = 4 + slot*8
  let points[base] = start + 1n
  let points[base+1] = reset_drives[level]
  let points[base+2] = start + 3*tclk
  let points[base+3] = reset_drives[level]
  let points[base+4] = start + 3*tclk + 10n
  let points[base+5] = drives[level]
  let points[base+6] = start + tframe
  let points[base+7] = drives[level]
  let slot = slot + 1
end
alter @vdrive[pwl] = points

let tstop = tfirst + frames*tframe
tran 1n $&tstop 0 10n uic

* waveforms of the run, for the datasheet's frame plot
set wr_vecnames
wrdata frame.txt v(clk) v(col) v(xcolumn.xcore.gate_p) v(xcolumn.xcore.gate_n) v(xcolumn.xcore.mp) v(xcolumn.xcore.mn) v(valid)

* guards in the first frame: P's gate off to the transfer gate, N's gate off to the first plate move
let half = vecmax(v(vdd))/2
let t_transfer = tfirst + 3*tclk
let t_window = tfirst + tclk
meas tran t_gate_p when v(xcolumn.xcore.gate_p)=0.2 fall=1 from=$&t_window
let guard_p = (t_transfer - t_gate_p)*1e9
let t_window = tfirst + 4.5*tclk
meas tran t_gate_n when v(xcolumn.xcore.gate_n)=0.2 fall=1 from=$&t_window
* The plate is read against vrefn, which itself moves through the reference network as the gate opens.
let plate_n9 = v(xcolumn.xcore.bn9) - v(vrefn)
meas tran t_plate_n when plate_n9=0.001 rise=1 from=$&t_window
let guard_n = (t_plate_n - t_gate_n)*1e9
echo "guard_p_ns = $&guard_p"
echo "guard_n_ns = $&guard_n"

* codes in each output slot, fit frames in codes.txt and range frames in range.txt
echo "* slot level_v code valid reset_v" > codes.txt
echo "* slot level_v code valid reset_v" > range.txt
let slot = 0
while slot < frames
  let t_read = tfirst + slot*tframe + 15.5*tclk
  let level = order[slot]
  let level_v = levels[level]
  let reset_v = resets[level]
  meas tran valid_level find v(valid) at=$&t_read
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
  let flag = 0
  if valid_level > half
    let flag = 1
  end
  if slot < 16
    echo "$&slot $&level_v $&code $&flag $&reset_v" >> codes.txt
    echo "code_level$&level = $&code"
  else
    echo "$&slot $&level_v $&code $&flag $&reset_v" >> range.txt
  end
  let slot = slot + 1
end
.endc
.end
