Sample switch: on resistance, hold droop, charge injection and turn-off delay

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* on resistance, switches closed, col swept by the dc analysis
vron_col ron_col 0 {0.45+0}
vron_sample ron_sample_source 0 {vdd}
rron_sample ron_sample_source ron_sample 1k
xron ron_col ron_mp ron_lp ron_mn ron_ln ron_sample ron_sample ron_gate_p ron_gate_n vdd vss sample_switch
iron_mp ron_mp 0 100n
iron_lp ron_lp 0 100n
iron_mn ron_mn 0 100n
iron_ln ron_ln 0 100n

* hold leakage, switches open, plates held at one end of their range and col at the other
vhold_sample hold_sample_source 0 {0+0}
rhold_sample hold_sample_source hold_sample 1k

vhigh_col high_col 0 {0.2+0}
vhigh_mp high_mp 0 {0.9+0}
vhigh_lp high_lp 0 {0.9+0}
vhigh_mn high_mn 0 {0.9+0}
vhigh_ln high_ln 0 {0.9+0}
xhigh high_col high_mp high_lp high_mn high_ln hold_sample hold_sample high_gate_p high_gate_n vdd vss sample_switch

vlow_col low_col 0 {0.7+0}
vlow_mp low_mp 0 {0.2+0}
vlow_lp low_lp 0 {0.2+0}
vlow_mn low_mn 0 {0.2+0}
vlow_ln low_ln 0 {0.2+0}
xlow low_col low_mp low_lp low_mn low_ln hold_sample hold_sample low_gate_p low_gate_n vdd vss sample_switch

* power-down, plates leaked up to 1.1 V, col at 0 and at 0.7 V
vdown_col down_col 0 {0+0}
vdown_mp down_mp 0 {1.1+0}
vdown_lp down_lp 0 {1.1+0}
vdown_mn down_mn 0 {1.1+0}
vdown_ln down_ln 0 {1.1+0}
xdown down_col down_mp down_lp down_mn down_ln hold_sample hold_sample down_gate_p down_gate_n vdd vss sample_switch

vup_col up_col 0 {0.7+0}
vup_mp up_mp 0 {1.1+0}
vup_lp up_lp 0 {1.1+0}
vup_mn up_mn 0 {1.1+0}
vup_ln up_ln 0 {1.1+0}
xup up_col up_mp up_lp up_mn up_ln hold_sample hold_sample up_gate_p up_gate_n vdd vss sample_switch

* P plates held at the two reset levels, switches open, col at the signal level
vcm6_col cm6_col 0 {0.4+0}
vcm6_p cm6_p 0 {0.6+0}
xcm6 cm6_col cm6_p cm6_p cm6_col cm6_col hold_sample hold_sample cm6_gate_p cm6_gate_n vdd vss sample_switch
vcm7_col cm7_col 0 {0.5+0}
vcm7_p cm7_p 0 {0.7+0}
xcm7 cm7_col cm7_p cm7_p cm7_col cm7_col hold_sample hold_sample cm7_gate_p cm7_gate_n vdd vss sample_switch

* sample clocks, P opens at 300 ns and N at 500 ns
vsample_p sample_p_source 0 pulse({vdd} 0 300n 1n 1n 1u 2u)
vsample_n sample_n_source 0 pulse({vdd} 0 500n 1n 1n 1u 2u)

* injection, one cell per column level, pixel follower as 16 kOhm into 1 pF
.subckt injection_column sample_p_source sample_n_source mp lp mn ln sample_p gate_p vdd vss params: level=0.45
vlevel source 0 {level}
rfollower source col 16k
ccol col 0 1p
rsample_p sample_p_source sample_p 1k
rsample_n sample_n_source sample_n 1k
xswitch col mp lp mn ln sample_p sample_n gate_p gate_n vdd vss sample_switch
cmp mp 0 0.65p
clp lp 0 0.65p
cmn mn 0 0.65p
cln ln 0 0.65p
cgate_p gate_p 0 2f
cgate_n gate_n 0 2f
.ends

x1 sample_p_source sample_n_source mp1 lp1 mn1 ln1 sample_p1 gate_p1 vdd vss injection_column level=0.2
x2 sample_p_source sample_n_source mp2 lp2 mn2 ln2 sample_p2 gate_p2 vdd vss injection_column level=0.3
x3 sample_p_source sample_n_source mp3 lp3 mn3 ln3 sample_p3 gate_p3 vdd vss injection_column level=0.4
x4 sample_p_source sample_n_source mp4 lp4 mn4 ln4 sample_p4 gate_p4 vdd vss injection_column level=0.5
x5 sample_p_source sample_n_source mp5 lp5 mn5 ln5 sample_p5 gate_p5 vdd vss injection_column level=0.6
x6 sample_p_source sample_n_source mp6 lp6 mn6 ln6 sample_p6 gate_p6 vdd vss injection_column level=0.7

.save v(vdd) v(ron_col) v(ron_mp) v(ron_lp) v(ron_mn) v(ron_ln)
.save i(vhigh_mp) i(vhigh_lp) i(vhigh_mn) i(vhigh_ln) i(vlow_mp) i(vlow_lp) i(vlow_mn) i(vlow_ln)
.save i(vdown_mp) i(vdown_lp) i(vdown_mn) i(vdown_ln) i(vup_mp) i(vup_lp) i(vup_mn) i(vup_ln)
.save v(mp1) v(lp1) v(mn1) v(ln1) v(mp2) v(lp2) v(mn2) v(ln2) v(mp3) v(lp3) v(mn3) v(ln3)
.save v(mp4) v(lp4) v(mn4) v(ln4) v(mp5) v(lp5) v(mn5) v(ln5) v(mp6) v(lp6) v(mn6) v(ln6)
.save v(sample_p1) v(sample_p2) v(sample_p3) v(sample_p4) v(sample_p5) v(sample_p6)
.save v(gate_p1) v(gate_p2) v(gate_p3) v(gate_p4) v(gate_p5) v(gate_p6)

.control

* hold droop over 8 us on 0.65 pF, from the leakage at the held level
set lsb = 0.39m
set hold_time = 8u
set plate_cap = 0.65p

op
foreach source vhigh_mp vhigh_lp vhigh_mn vhigh_ln vlow_mp vlow_lp vlow_mn vlow_ln vdown_mp vdown_lp vdown_mn vdown_ln vup_mp vup_lp vup_mn vup_ln
  let leak_$source = abs(i($source))
end
compose hold_leak values ($&leak_vhigh_mp) ($&leak_vhigh_lp) ($&leak_vhigh_mn) ($&leak_vhigh_ln) ($&leak_vlow_mp) ($&leak_vlow_lp) ($&leak_vlow_mn) ($&leak_vlow_ln)
let droop = vecmax(hold_leak) * $hold_time / $plate_cap / $lsb
echo "droop_lsb = $&droop"
compose down_leak values ($&leak_vdown_mp) ($&leak_vdown_lp) ($&leak_vdown_mn) ($&leak_vdown_ln) ($&leak_vup_mp) ($&leak_vup_lp) ($&leak_vup_mn) ($&leak_vup_ln)
let down_leak_na = vecmax(down_leak) * 1e9
echo "powerdown_leak_na = $&down_leak_na"

* NMOS dummy's gate current, the largest level-dependent charge on a held plate
* P holds alone for 2.5 clocks, from its opening until N opens. After that both plates sit at about the
* same level until the last trial, so their dummies' currents cancel. Printed is the change of the
* charge on mp over those 2.5 clocks when the reset level moves from 0.6 to 0.7 V.
let dummy_p6 = @n.xcm6.xm9.nsg13_lv_nmos[igs] + @n.xcm6.xm9.nsg13_lv_nmos[igd]
let dummy_p7 = @n.xcm7.xm9.nsg13_lv_nmos[igs] + @n.xcm7.xm9.nsg13_lv_nmos[igd]
let dummy_change = (dummy_p7 - dummy_p6) * 2.5*625n * 1e15
echo "dummy_gate_shift_fc = $&dummy_change"

* on resistance, largest over col 0.2 to 0.7 V and the four gates
dc vron_col 0.2 0.7 0.01
let ron_mp = vecmax((v(ron_col) - v(ron_mp)) / 100n)
let ron_lp = vecmax((v(ron_col) - v(ron_lp)) / 100n)
let ron_mn = vecmax((v(ron_col) - v(ron_mn)) / 100n)
let ron_ln = vecmax((v(ron_col) - v(ron_ln)) / 100n)
compose ron_all values ($&ron_mp) ($&ron_lp) ($&ron_mn) ($&ron_ln)
let ron = vecmax(ron_all) / 1k
echo "ron_kohm = $&ron"

* injection step at each level, and the turn-off delay of gate_p
tran 0.1n 620n 0 0.1n
linearize

* samples on the 0.1 ns grid, P held at 295 ns and open at 400 ns, N 200 ns later
* compose reads "a -b" as one difference, so every value goes in parentheses.
let supply = v(vdd)[10]
foreach k 1 2 3 4 5 6
  let mp_step$k = v(mp$k)[4000] - v(mp$k)[2950]
  let lp_step$k = v(lp$k)[4000] - v(lp$k)[2950]
  let mn_step$k = v(mn$k)[6000] - v(mn$k)[4950]
  let ln_step$k = v(ln$k)[6000] - v(ln$k)[4950]
end

compose mp_steps values ($&mp_step1) ($&mp_step2) ($&mp_step3) ($&mp_step4) ($&mp_step5) ($&mp_step6)
compose lp_steps values ($&lp_step1) ($&lp_step2) ($&lp_step3) ($&lp_step4) ($&lp_step5) ($&lp_step6)
compose mn_steps values ($&mn_step1) ($&mn_step2) ($&mn_step3) ($&mn_step4) ($&mn_step5) ($&mn_step6)
compose ln_steps values ($&ln_step1) ($&ln_step2) ($&ln_step3) ($&ln_step4) ($&ln_step5) ($&ln_step6)
let spread_mp = vecmax(mp_steps) - vecmin(mp_steps)
let spread_lp = vecmax(lp_steps) - vecmin(lp_steps)
let spread_mn = vecmax(mn_steps) - vecmin(mn_steps)
let spread_ln = vecmax(ln_steps) - vecmin(ln_steps)
compose spread_all values ($&spread_mp) ($&spread_lp) ($&spread_mn) ($&spread_ln)
let injection_spread = vecmax(spread_all) / $lsb
echo "injection_spread_lsb = $&injection_spread"

* each edge falls once in the run, so the count of points above the level gives the crossing
foreach k 1 2 3 4 5 6
  let count = mean(v(sample_p$k) gt supply / 2) * length(time)
  let before = count - 1
  let input_fall = time[before] + 0.1n * (v(sample_p$k)[before] - supply / 2) / (v(sample_p$k)[before] - v(sample_p$k)[count])
  let count = mean(v(gate_p$k) gt 0.2) * length(time)
  let before = count - 1
  let gate_fall = time[before] + 0.1n * (v(gate_p$k)[before] - 0.2) / (v(gate_p$k)[before] - v(gate_p$k)[count])
  let gate_off$k = gate_fall - input_fall
end
compose gate_off_all values ($&gate_off1) ($&gate_off2) ($&gate_off3) ($&gate_off4) ($&gate_off5) ($&gate_off6)
let gate_off = vecmax(gate_off_all) * 1e9
echo "gate_off_ns = $&gate_off"

.endc
.end
