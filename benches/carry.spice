Codes across the major carry

* Frames 0 and 1 are the first pass either side of the carry. Every later frame bisects one of the
* edges 510|511, 511|512 and 512|513, its level set from the codes read so far while the run is held
* after the previous code (stop, alter, resume). One run holds 8.5 clocks of start-up, the replica
* ramp and 2 + 15 frames of 16 clocks when every edge lies in its first window (280.5 clocks), or up
* to 2 + 24 frames when a window has to move. The carry command writes the frames and first_pass
* lines and replays the record to check every step.
.param tclk = 625n
.param tframe = {16*tclk}
.param t_release = 0.5u
.param t_start = 5.0u
.param tfirst = {tclk/2 + 8*tclk}
.param frames = 26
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
let lsb = 0.4/1024
let resolution = lsb/16
let window = 2*lsb
let tie = 1e-12

* first-pass differences in volts, lower first
compose first_pass values 0.196400000 0.208400000

* search state, one entry an edge: 510|511, 511|512, 512|513
let low = vector(3)
let high = vector(3)
let low_read = 0*vector(3)
let high_read = 0*vector(3)
let step_order = vector(3)
let step_order[0] = 1
let step_order[1] = 0
let step_order[2] = 2
let turn = 0
let levels = 0*vector(frames)
let codes = 0*vector(frames)
let levels[0] = first_pass[0]
let levels[1] = first_pass[1]
let points = vector(4 + frames*8)

* pixel drive for each column level: a slow ramp on the replica while the column is powered down
alter @vdrive_replica[pwl] = [ 0 0.6 2u 0.6 12u 2.0 ]
alter @vpd[pwl] = [ 0 $&vdd_bench 1 $&vdd_bench ]
tran 20n 12u 0 20n uic
set replica_plot = $curplot
let pd_released = t_release_bench + 1n
alter @vpd[pwl] = [ 0 $&vdd_bench $&t_release_bench $&vdd_bench $&pd_released 0 ]
meas tran drive_reset find v(drive_replica) when v(col_replica)=$&reset_level
let target = reset_level - first_pass[0]
meas tran drive_first find v(drive_replica) when v(col_replica)=$&target
let target = reset_level - first_pass[1]
meas tran drive_second find v(drive_replica) when v(col_replica)=$&target

* Every frame's time points are in the drive waveform from the start, because ngspice takes its
* breakpoints from the waveform the run began with. A step later alters only the levels.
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
  let points[base+5] = drive_reset
  let points[base+6] = start + tframe
  let points[base+7] = drive_reset
  let slot = slot + 1
end
let points[9] = drive_first
let points[11] = drive_first
let points[17] = drive_second
let points[19] = drive_second
alter @vdrive[pwl] = points

* frames, held after each code is read
* Vectors made in one plot are not seen from another, so the loop's own are made after the run has
* started, and the run's state lives in vectors made before the first analysis.
echo "* slot level_v code valid" > carry.txt
let t_hold = tfirst + 15.5*tclk + 10n
stop when time > $&t_hold
let tstop = tfirst + frames*tframe
tran 1n $&tstop 0 10n uic
set frame_plot = $curplot
let slot = 0
let half = vecmax(v(vdd))/2
let searching = 1
while searching > 0

  * code of this frame
  let t_read = tfirst + slot*tframe + 15.5*tclk
  let level = levels[slot]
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
  let codes[slot] = code
  echo "$&slot $&level $&code $&flag" >> carry.txt
  echo "code_step$&slot = $&code"

  * first pass: crossing of 511.5 and the edges' windows
  let searching = 0
  if flag > 0
    if slot = 0
      let searching = 1
    end
    if slot = 1
      if codes[0] < 511.5
        if codes[1] > 511.5
          let centre = levels[0] + (511.5 - codes[0])*(levels[1] - levels[0])/(codes[1] - codes[0])
          let edge = 0
          while edge < 3
            let low[edge] = centre + (edge - 2)*lsb
            let high[edge] = centre + edge*lsb
            let edge = edge + 1
          end
          let searching = 1
        end
      end
    end
  end

  * search step: every edge narrowed by this code
  if flag > 0
    if slot > 1
      if code >= 510
        if code <= 513
          let searching = 1
        end
      end
    end
  end
  if searching > 0
    if slot > 1
      let edge = 0
      while edge < 3
        if code >= 511 + edge
          if level <= low[edge] + tie
            if low_read[edge] > 0
              let searching = 0
            end
            let low[edge] = level - window
            let high[edge] = level
            let high_read[edge] = 1
          else
            if level <= high[edge] + tie
              let high[edge] = level
              let high_read[edge] = 1
            end
          end
        else
          if level >= high[edge] - tie
            if high_read[edge] > 0
              let searching = 0
            end
            let high[edge] = level + window
            let low[edge] = level
            let low_read[edge] = 1
          else
            if level >= low[edge] - tie
              let low[edge] = level
              let low_read[edge] = 1
            end
          end
        end
        let edge = edge + 1
      end
    end
  end

  * next edge in turn that is still open, after a closed window end that no frame read moves out
  if searching > 0
    if slot > 0
      let edge = 0
      while edge < 3
        if high[edge] - low[edge] <= resolution*1.001
          if low_read[edge] = 0
            let low[edge] = low[edge] - window
          end
          if high_read[edge] = 0
            let high[edge] = high[edge] + window
          end
        end
        let edge = edge + 1
      end
    end
  end
  if searching > 0
    if slot > 0
      let chosen = -1
      let offset = 0
      while offset < 3
        let position = turn + offset
        if position >= 3
          let position = position - 3
        end
        let index = step_order[position]
        if chosen < 0
          if high[index] - low[index] > resolution*1.001
            let chosen = index
            let turn = position + 1
            if turn >= 3
              let turn = turn - 3
            end
          end
        end
        let offset = offset + 1
      end
      if chosen < 0
        let searching = 0
      end
      if slot + 1 >= frames
        let searching = 0
      end
    end
  end

  * next frame's drive from the replica, then on
  if searching > 0
    if slot > 0
      let next_level = (low[chosen] + high[chosen])/2
      let levels[slot+1] = next_level
      let target = reset_level - next_level
      set target_text = "$&target"
      setplot $replica_plot
      meas tran drive_next find v(drive_replica) when v(col_replica)=$target_text
      set drive_text = "$&drive_next"
      setplot $frame_plot
      let base = 4 + (slot+1)*8
      let points[base+5] = $drive_text
      let points[base+7] = $drive_text
      alter @vdrive[pwl] = points
    end
    let slot = slot + 1
    let t_hold = tfirst + slot*tframe + 15.5*tclk + 10n
    delete all
    stop when time > $&t_hold
    resume
  end
end
let carry_frames = slot + 1
echo "carry_run_frames = $&carry_frames"
.endc
.end
