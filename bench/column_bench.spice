* whole-column bench: supplies, references, controls, pixel, column line, bias generator

.include bench/pixel.spice
.include bench/column_line.spice
.include bench/bias_source.spice
.include bench/level_replica.spice
.include bench/references.spice
.include spice/kusan_column.spice

* supplies
vdd vdd 0 {vdd}
vpix vpix 0 {vpix}
vdd_bias vdd_bias 0 {vdd}

* power-down through 1 kOhm, released at t_release
* The decks hold it high while the level replica ramps, which takes a third of the time points with
* the column idle, and then restore this release. The frames' run starts again from uic, so the
* column's state after the ramp never reaches them.
vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
rpd pd_source pd 1k
.csparam vdd_bench = {vdd}
.csparam t_release_bench = {t_release}

* pixel and column line
xpixel drive pixel_out vpix 0 pixel_follower
xline pixel_out col 0 column_line

* chip bias generator, its pin current metered
xbias_source ibias_source vdd_bias 0 bias_source
vibias ibias_source ibias 0

* column
xcolumn vdd 0 col ibias vrefp vrefn clk start pd
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid kusan_column

* level replica on its own supplies
vdd_replica vdd_replica 0 {vdd}
vpix_replica vpix_replica 0 {vpix}
vdrive_replica drive_replica 0 pwl(0 0.6 2u 0.6 12u 2.0)
xreplica drive_replica col_replica vdd_replica vpix_replica 0 level_replica

* Benches that start from an operating point (standby) can find the comparator's SR latch at its
* metastable point, where the logic's input bridge never settles, and the gate detector halfway
* through its slow release. Both start from their power-down state instead.
.nodeset v(xcolumn.xcore.xcomparator.q)=0 v(xcolumn.xcore.xcomparator.qb)={vdd}
.nodeset v(xcolumn.xcore.xdetector.gate_low)={vdd} v(xcolumn.xcore.xdetector.gate_on)=0
