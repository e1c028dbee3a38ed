Wake from power-down

* The clock is stopped in power-down and starts one period after release, the worst phase, so its
* eighth rising edge comes 5.0 us after release. The first frame is requested on that edge and a
* second one 20 us later, with the pixel at the same levels.
.param tclk = 625n
.param tframe = {16*tclk}
.param t_release = 2u
.param t_first = {t_release + 8*tclk}
.param t_second = {t_first + 32*tclk}

.include bench/column_bench.spice

.model kusan_logic d_cosim simulation="$ROOT/build/logic/kusan_logic.so"

* stopped clock and two single requests, through 1 kOhm with 1 ns edges
vclk_wake clk_wake 0 pulse(0 {vdd} {t_release + tclk} 1n 1n {tclk/2-1n} {tclk})
rclk_wake clk_wake clk 1k
vstart_wake start_wake 0 pwl(0 0 {t_first-0.3u} 0 {t_first-0.3u+1n} {vdd} {t_first+0.3u} {vdd}
+ {t_first+0.3u+1n} 0 {t_second-0.3u} 0 {t_second-0.3u+1n} {vdd} {t_second+0.3u} {vdd} {t_second+0.3u+1n} 0)
rstart_wake start_wake start 1k

vdrive drive 0 pwl(0 1.2 1 1.2)

* plates leaked high during a long power-down
.ic v(xcolumn.xcore.mp)=1.1 v(xcolumn.xcore.lp)=1.1 v(xcolumn.xcore.mn)=1.1 v(xcolumn.xcore.ln)=1.1

* The detector's weak pull-up stack sits at vdd in every state, since no current flows through it
* once gate_low has settled. Started at 0 V under uic, their inner nodes swung to -2.3 V and the run
* lost its timestep 51 ns in at slow_cold. The other whole-column decks still start them at 0 V: with
* this initial condition the carry deck at slow_cold moved its time points onto the lost timestep of
* a late frame that the design notes describe, so it stays with this deck until that is found.
.ic v(xcolumn.xcore.xdetector.detect_load)={vdd} v(xcolumn.xcore.xdetector.detect_stack1)={vdd}
+ v(xcolumn.xcore.xdetector.detect_stack2)={vdd} v(xcolumn.xcore.xdetector.detect_stack3)={vdd}

.save v(vdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(valid) v(col) v(col_replica) v(drive_replica)
+ v(xcolumn.xcore.gate_p) v(xcolumn.xcore.gate_n) v(xcolumn.xcore.bn9) v(vrefn)

.control
let tclk = 625n
let t_release = 2u
let t_first = t_release + 8*tclk
let t_second = t_first + 32*tclk
let reset_level = 0.65
let signal_level = 0.35

* pixel drive from the replica
alter @vdrive_replica[pwl] = [ 0 0.6 2u 0.6 12u 2.0 ]
alter @vpd[pwl] = [ 0 $&vdd_bench 1 $&vdd_bench ]
tran 20n 12u 0 20n uic
let pd_released = t_release_bench + 1n
alter @vpd[pwl] = [ 0 $&vdd_bench $&t_release_bench $&vdd_bench $&pd_released 0 ]
meas tran drive_reset find v(drive_replica) when v(col_replica)=$&reset_level
meas tran drive_signal find v(drive_replica) when v(col_replica)=$&signal_level

let points = vector(16)
let frame = 0
while frame < 2
  let start = t_first
  if frame = 1
    let start = t_second
  end
  let base = frame*8
  let points[base] = start + 10n
  let points[base+1] = drive_reset
  let points[base+2] = start + 3*tclk
  let points[base+3] = drive_reset
  let points[base+4] = start + 3*tclk + 10n
  let points[base+5] = drive_signal
  let points[base+6] = start + 10*tclk
  let points[base+7] = drive_signal
  let frame = frame + 1
end
let points[0] = 0
alter @vdrive[pwl] = points

let tstop = t_second + 16*tclk
* tstop lives in the replica's plot, so the check after the transient reads a copy of its value
set stop_s = "$&tstop"
tran 1n $&tstop 0 10n uic

* guards in the first frame after release, timed as in the transfer bench
let t_gate_p = -1
let t_gate_n = -1
let t_plate_n = -1
let t_transfer = t_first + 3*tclk
let t_window = t_first + tclk
meas tran t_gate_p when v(xcolumn.xcore.gate_p)=0.2 fall=1 from=$&t_window
let t_window = t_first + 4.5*tclk
meas tran t_gate_n when v(xcolumn.xcore.gate_n)=0.2 fall=1 from=$&t_window
let plate_n9 = v(xcolumn.xcore.bn9) - v(vrefn)
meas tran t_plate_n when plate_n9=0.001 rise=1 from=$&t_window
if t_gate_p < 0 | t_gate_n < 0 | t_plate_n < 0
  echo "error: a gate or the b9 plate never crossed in the first frame, so no guard is printed"
else
  let guard_p = (t_transfer - t_gate_p)*1e9
  let guard_n = (t_plate_n - t_gate_n)*1e9
  echo "guard_p_ns = $&guard_p"
  echo "guard_n_ns = $&guard_n"
end

* codes in both output slots
let half = vecmax(v(vdd))/2
let codes = vector(2)
let missing = 0
let frame = 0
while frame < 2
  let t_read = t_first + 15.5*tclk
  if frame = 1
    let t_read = t_second + 15.5*tclk
  end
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
  let codes[frame] = code
  let frame = frame + 1
end
let first_code = codes[0]
let settled_code = codes[1]
let error = abs(first_code - settled_code)
echo "first_code = $&first_code"
echo "settled_code = $&settled_code"
echo "missing_valid = $&missing"
* a transient that stopped early leaves no codes to read, so it prints no error_lsb
let t_reached = vecmax(time)
let t_needed = $stop_s - 1n
if t_reached < t_needed
  echo "error: the transient stopped at $&t_reached s of $stop_s s, so no error_lsb is printed"
else
  if missing = 0
    echo "error_lsb = $&error"
  end
end
.endc
.end
