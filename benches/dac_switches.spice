DAC bottom-plate switches, both sides, with the gate detector and the logic's pedestal hold

.param t_clock=625n t_edge=1n t_start=1u cu=20.6f
.param t_gate_rise={t_start+12*t_clock} t_end={t_start+15*t_clock}

* supplies and references, one pair per side
vdd vdd 0 {vdd}
vvss vss 0 0
vdd_gate vdd_gate 0 {vdd}
vrefp_p refp_p_source 0 {0.21+0}
vrefn_p refn_p_source 0 {0+0}
vrefp_n refp_n_source 0 {0.21+0}
vrefn_n refn_n_source 0 {0+0}
rrefp_p refp_p_source refp_p 50
rrefn_p refn_p_source refn_p 50
rrefp_n refp_n_source refp_n 50
rrefn_n refn_n_source refn_n 50

* sampling gate, a copy of a sample_switch driver edge
* The gate falls on the same edge as bit9, the case of the N side at the start of clock 5.
vsample sample_source 0 pwl(0 0 {t_start} 0 {t_start+t_edge} {vdd}
+ {t_gate_rise} {vdd} {t_gate_rise+t_edge} 0)
rsample sample_source sample 1k
xgate_n gate sample vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
xgate_p gate sample vdd_gate vdd_gate sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1
cgate gate vss 10f

* register bits, set one per clock from bit9, then bit9 and bit8 dropped
vcode9 code9 0 pwl(0 0 {t_start} 0 {t_start+t_edge} {vdd}
+ {t_start+10*t_clock} {vdd} {t_start+10*t_clock+t_edge} 0)
vcode8 code8 0 pwl(0 0 {t_start+1*t_clock} 0 {t_start+1*t_clock+t_edge} {vdd}
+ {t_start+11*t_clock} {vdd} {t_start+11*t_clock+t_edge} 0)
vcode7 code7 0 pwl(0 0 {t_start+2*t_clock} 0 {t_start+2*t_clock+t_edge} {vdd})
vcode6 code6 0 pwl(0 0 {t_start+3*t_clock} 0 {t_start+3*t_clock+t_edge} {vdd})
vcode5 code5 0 pwl(0 0 {t_start+4*t_clock} 0 {t_start+4*t_clock+t_edge} {vdd})
vcode4 code4 0 pwl(0 0 {t_start+5*t_clock} 0 {t_start+5*t_clock+t_edge} {vdd})
vcode3 code3 0 pwl(0 0 {t_start+6*t_clock} 0 {t_start+6*t_clock+t_edge} {vdd})
vcode2 code2 0 pwl(0 0 {t_start+7*t_clock} 0 {t_start+7*t_clock+t_edge} {vdd})
vcode1 code1 0 pwl(0 0 {t_start+8*t_clock} 0 {t_start+8*t_clock+t_edge} {vdd})
vcode0 code0 0 pwl(0 0 {t_start+9*t_clock} 0 {t_start+9*t_clock+t_edge} {vdd})

* DAC bits through the logic's hold on the detector
.include bench/pedestal_hold.spice
xhold code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 gate_off
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 pedestal_hold

* devices under test
xdetector gate gate_off vdd vss gate_detector
xp bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 refp_p refn_p vdd vss dac_switches_p
xn bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 refp_n refn_n vdd vss dac_switches_n

* DAC bottom plates, units plus 10% plate parasitic
cp9 p9 vss {16*cu*1.1}
cp8 p8 vss {8*cu*1.1}
cp7 p7 vss {4*cu*1.1}
cp6 p6 vss {2*cu*1.1}
cp5 p5 vss {1*cu*1.1}
cp4 p4 vss {16*cu*1.1}
cp3 p3 vss {8*cu*1.1}
cp2 p2 vss {4*cu*1.1}
cp1 p1 vss {2*cu*1.1}
cp0 p0 vss {1*cu*1.1}
cn9 n9 vss {16*cu*1.1}
cn8 n8 vss {8*cu*1.1}
cn7 n7 vss {4*cu*1.1}
cn6 n6 vss {2*cu*1.1}
cn5 n5 vss {1*cu*1.1}
cn4 n4 vss {16*cu*1.1}
cn3 n3 vss {8*cu*1.1}
cn2 n2 vss {4*cu*1.1}
cn1 n1 vss {2*cu*1.1}
cn0 n0 vss {1*cu*1.1}

.tran 0.1n {t_end} 0 0.5n
.save v(vdd) v(gate) v(refp_p) v(refn_p) v(refp_n) v(refn_n)
+ v(p9) v(p8) v(p7) v(p6) v(p5) v(p4) v(p3) v(p2) v(p1) v(p0)
+ v(n9) v(n8) v(n7) v(n6) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)
+ i(vdd) i(vrefp_p) i(vrefn_p) i(vrefp_n) i(vrefn_n)

.control
run
let failed = 0
let t_clock = 625n
let t_start = 1u
let lsb = 0.39m
let window = 20n
let tolerance = 0.1*lsb
let clear_ref_p = v(refp_p)
let clear_ref_n = v(refn_n)
* the pedestal bits sit at their set reference while the side samples
let set_ref_p = v(refn_p)
let set_ref_n = v(refp_n)

* gate crossing off, at the 0.3 V threshold
let t_off = -1
meas tran t_off when v(gate)=0.3 fall=1
if t_off < 0
  let failed = failed + 1
end

* interlock and early movement, both sides
let interlock_ns = 1e9
let gate_at_move_mv = 0
let early_move_mv = 0
foreach side p n
  let moved = abs(v({$side}9) - clear_ref_{$side})
  let t_move = -1
  meas tran t_move when moved=1m rise=1 from=$&t_start
  if t_move < 0
    let failed = failed + 1
  end
  let gap = (t_move - t_off)/1n
  if gap < interlock_ns
    let interlock_ns = gap
  end
  let gate_at_move = -1
  meas tran gate_at_move find v(gate) at=$&t_move
  if gate_at_move = -1
    let failed = failed + 1
  end
  if gate_at_move*1e3 > gate_at_move_mv
    let gate_at_move_mv = gate_at_move*1e3
  end
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let moved = abs(v({$side}{$bit}) - clear_ref_{$side})
    if $bit = 4 | $bit = 3
      let moved = abs(v({$side}{$bit}) - set_ref_{$side})
    end
    let early = -1
    meas tran early max moved from=10n to=$&t_off
    if early < 0
      let failed = failed + 1
    end
    if early*1e3 > early_move_mv
      let early_move_mv = early*1e3
    end
  end
end

* settling after each bit change with the gate low
* Each plate's final value is taken just before the next clock edge.
let settle_ns = 0
foreach side p n
  foreach edge 1 2 3 4 5 6 7 8 9 10 11
    if $edge < 10
      let bit = 9 - $edge
    else
      if $edge = 10
        let bit = 9
      else
        let bit = 8
      end
    end
    let t_bit = t_start + $edge*t_clock
    let t_final = t_bit + t_clock - 10n
    let final = -1
    meas tran final find v({$side}$&bit) at=$&t_final
    let error = abs(v({$side}$&bit) - final)
    let t_settled = -1
    meas tran t_settled when error=$&tolerance cross=last from=$&t_bit to=$&t_final
    if t_settled < 0
      let failed = failed + 1
    end
    let settled = (t_settled - t_bit)/1n
    if settled > settle_ns
      let settle_ns = settled
    end
  end
end

* first plate after the gate, including the interlock delay
let gate_settle_ns = 0
foreach side p n
  let t_final = t_start + t_clock - 10n
  let final = -1
  meas tran final find v({$side}9) at=$&t_final
  let error = abs(v({$side}9) - final)
  let t_settled = -1
  meas tran t_settled when error=$&tolerance cross=last from=$&t_start to=$&t_final
  if t_settled < 0
    let failed = failed + 1
  end
  let settled = (t_settled - t_start)/1n
  if settled > gate_settle_ns
    let gate_settle_ns = settled
  end
end

* charge through the reference each plate leaves, averaged over 20 ns from the bit edge
* A set edge leaves the clear reference (vrefp on P, vrefn on N) and a clear edge leaves the set reference.
* At edge 12 the side starts sampling: bits 4 and 3, the pedestal, are already set and stay.
let reference_overlap_na = 0
foreach edge 1 2 3 4 5 6 7 8 9 10 11 12
  let t_bit = t_start + $edge*t_clock
  let t_window = t_bit + window
  if $edge < 10
    let leaving_p = i(vrefp_p)
    let leaving_n = i(vrefn_n)
  else
    let leaving_p = i(vrefn_p)
    let leaving_n = i(vrefp_n)
  end
  foreach side p n
    let charge = 1
    meas tran charge integ leaving_{$side} from=$&t_bit to=$&t_window
    if charge = 1
      let failed = failed + 1
    end
    let average = abs(charge)/window/1n
    if average > reference_overlap_na
      let reference_overlap_na = average
    end
  end
end

* supply power over one 16-clock frame, both sides
let t_frame_start = t_start - t_clock
let t_frame_end = t_start + 15*t_clock
let supply_charge = 1
meas tran supply_charge integ i(vdd) from=$&t_frame_start to=$&t_frame_end
if supply_charge = 1
  let failed = failed + 1
end
let power_uw = -supply_charge*v(vdd)[0]/(16*t_clock)/2/1u

* supply leakage per side, gate low and every plate settled
let t_quiet = t_start + 10*t_clock - 10n
let t_quiet_start = t_quiet - 200n
let quiet_current = 1
meas tran quiet_current avg i(vdd) from=$&t_quiet_start to=$&t_quiet
if quiet_current = 1
  let failed = failed + 1
end
let leakage_na = -quiet_current/2/1n

if failed > 0
  echo "dac_switches: $&failed measurements failed"
  quit 1
end
echo "interlock_ns = $&interlock_ns"
echo "gate_at_move_mv = $&gate_at_move_mv"
echo "early_move_mv = $&early_move_mv"
echo "settle_ns = $&settle_ns"
echo "gate_settle_ns = $&gate_settle_ns"
echo "reference_overlap_na = $&reference_overlap_na"
echo "power_per_side_uw = $&power_uw"
echo "leakage_per_side_na = $&leakage_na"
.endc

.end
