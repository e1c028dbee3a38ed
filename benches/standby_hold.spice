* Power-down with the clock stopped for the standby command, included below signoff's header and cells

.param t_release = 1
.include bench/column_bench.spice

* clock stopped low, no request, pixel at the reset level
vclk clk_source 0 {0+0}
rclk clk_source clk 1k
vstart start_source 0 {0+0}
rstart start_source start 1k
vdrive drive 0 {1.3+0}

.save i(vdd) i(vrefp) i(vrefn) i(vibias)

.control
* The run starts from rest (uic) and currents are averaged well after power-down has settled,
* because the operating point found no solution with the latches undecided.
tran 10n 40u 0 20n uic
meas tran vdd_a avg i(vdd) from=30u to=40u
meas tran vrefp_a avg i(vrefp) from=30u to=40u
meas tran vrefn_a avg i(vrefn) from=30u to=40u
meas tran ibias_a avg i(vibias) from=30u to=40u
let vdd_na = abs(vdd_a)*1e9
let vrefp_na = abs(vrefp_a)*1e9
let vrefn_na = abs(vrefn_a)*1e9
let ibias_na = abs(ibias_a)*1e9
echo "vdd_na = $&vdd_na"
echo "vrefp_na = $&vrefp_na"
echo "vrefn_na = $&vrefn_na"
echo "ibias_na = $&ibias_na"
.endc
