Codes across the major carry

* Frames are converted in the order of their levels, lowest first. The carry command runs this
* deck twice at each corner, first at two levels either side of the carry and then in half-LSB
* steps centred where the first pass crossed it, by rewriting the frames and levels lines.
.param tclk = 625n
.param tframe = {16*tclk}
.param t_release = 0.5u
.param t_start = 5.0u
.param tfirst = {tclk/2 + 8*tclk}
.param frames = 12
.csparam frames = {frames}
.param t_stop = {tfirst + frames*tframe - tclk}

.include bench/column_bench.spice
.include bench/frame_controls.spice
.model kusan_logic d_cosim simulation="$ROOT/build/logic/kusan_logic.so"

vdrive drive 0 pwl(0 1.2 1 1.2)

.save v(vdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(valid) v(drive) v(col) v(col_replica) v(drive_replica)

.control
let tclk = 625n
let tframe = 16*tclk
let tfirst = tclk/2 + 8*tclk
let reset_level = 0.65

* differences in volts, one a frame, by default half-LSB steps across the typical carry
compose differences values 0.20132578 0.20152109 0.20171641 0.20191172 0.20210703 0.20230234 0.20249766 0.20269297 0.20288828 0.20308359 0.20327891 0.20347422

* pixel drive for each column level: a slow ramp on the replica while the column is powered down
alter @vdrive_replica[pwl] = [ 0 0.6 2u 0.6 12u 2.0 ]
tran 20n 12u 0 20n uic
meas tran drive_reset find v(drive_replica) when v(col_replica)=$&reset_level
let drives = vector(frames)
let slot = 0
while slot < frames
  let target = reset_level - differences[slot]
  meas tran drive_level find v(drive_replica) when v(col_replica)=$&target
  let drives[slot] = drive_level
  let slot = slot + 1
end

* drive waveform: reset in clock 0, transfer at the start of clock 3
let points = vector(4 + frames*8)
let points[0] = 0
let points[1] = drive_reset
let points[2] = tfirst
let points[3] = drive_reset
let slot = 0
while slot < frames
  let start = tfirst + slot*tframe
  let base = 4 + slot*8
  let points[base] = start + 1n
  let points[base+1] = drive_reset
  let points[base+2] = start + 3*tclk
  let points[base+3] = drive_reset
  let points[base+4] = start + 3*tclk + 10n
  let points[base+5] = drives[slot]
  let points[base+6] = start + tframe
  let points[base+7] = drives[slot]
  let slot = slot + 1
end
alter @vdrive[pwl] = points

let tstop = tfirst + frames*tframe
tran 1n $&tstop 0 10n uic

* codes in each output slot
let half = vecmax(v(vdd))/2
echo "* slot level_v code valid" > carry.txt
let slot = 0
while slot < frames
  let t_read = tfirst + slot*tframe + 15.5*tclk
  let level_v = differences[slot]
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
  echo "$&slot $&level_v $&code $&flag" >> carry.txt
  echo "code_step$&slot = $&code"
  let slot = slot + 1
end
.endc
.end
