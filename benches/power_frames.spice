* Four frames at 100 kS/s for the power command, included below signoff's header and cells

.param tclk = 625n
.param tframe = {16*tclk}
.param t_release = 0.5u
.param t_start = 5.0u
.param tfirst = {tclk/2 + 8*tclk}
.param t_stop = {tfirst + 4*tframe - tclk}

.include bench/column_bench.spice
.include bench/frame_controls.spice

vdrive drive 0 pwl(0 1.2 1 1.2)

.save v(vdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(valid) v(col_replica) v(drive_replica) i(vdd) i(vpix) i(vrefp) i(vrefn) i(vibias)

.control
let tclk = 625n
let tframe = 16*tclk
let tfirst = tclk/2 + 8*tclk
let reset_level = 0.65
let levels = vector(4)
let levels[0] = 0.015
let levels[1] = 0.381
let levels[2] = 0.137
let levels[3] = 0.259

* pixel drive from the replica
alter @vdrive_replica[pwl] = [ 0 0.6 2u 0.6 12u 2.0 ]
alter @vpd[pwl] = [ 0 $&vdd_bench 1 $&vdd_bench ]
tran 20n 12u 0 20n uic
let pd_released = t_release_bench + 1n
alter @vpd[pwl] = [ 0 $&vdd_bench $&t_release_bench $&vdd_bench $&pd_released 0 ]
meas tran drive_reset find v(drive_replica) when v(col_replica)=$&reset_level
let drives = vector(4)
let k = 0
while k < 4
  let target = reset_level - levels[k]
  meas tran drive_level find v(drive_replica) when v(col_replica)=$&target
  let drives[k] = drive_level
  let k = k + 1
end

let points = vector(4 + 4*8)
let points[1] = drive_reset
let points[2] = tfirst
let points[3] = drive_reset
let slot = 0
while slot < 4
  let start = tfirst + slot*tframe
  let base = 4 + slot*8
  let points[base] = start + 10n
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

let tstop = tfirst + 4*tframe
tran 1n $&tstop 0 10n uic

* average currents over the four frames, each at the voltage that supplies it
let tend = tfirst + 4*tframe
meas tran vdd_a avg i(vdd) from=$&tfirst to=$&tend
meas tran vpix_a avg i(vpix) from=$&tfirst to=$&tend
meas tran vrefp_a avg i(vrefp) from=$&tfirst to=$&tend
meas tran vrefn_a avg i(vrefn) from=$&tfirst to=$&tend
meas tran ibias_a avg i(vibias) from=$&tfirst to=$&tend
let column_uw = -vpix_a*@vpix[dc]*1e6
let analog_uw = -vdd_a*vecmax(v(vdd))*1e6
let vrefp_uw = -vrefp_a*@vrefp[dc]*1e6
let vrefn_uw = -vrefn_a*@vrefn[dc]*1e6
let ibias_uw = ibias_a*@vdd_bias[dc]*1e6
echo "column_uw = $&column_uw"
echo "analog_vdd_uw = $&analog_uw"
echo "vrefp_uw = $&vrefp_uw"
echo "vrefn_uw = $&vrefn_uw"
echo "ibias_uw = $&ibias_uw"

* charge that one conversion draws from each reference, through its share of the bank's network
let vrefp_fc = -vrefp_a*tframe*1e15
let vrefn_fc = -vrefn_a*tframe*1e15
echo "vrefp_charge_fc = $&vrefp_fc"
echo "vrefn_charge_fc = $&vrefn_fc"

* codes, which set the logic's activity
let half = vecmax(v(vdd))/2
let slot = 0
while slot < 4
  let t_read = tfirst + slot*tframe + 15.5*tclk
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
  if valid_level > half
    echo "frame_code$&slot = $&code"
  end
  let slot = slot + 1
end
.endc
