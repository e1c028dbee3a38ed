Column load and bias mirror

.include bench/bias_source.spice

* supplies and the enable, released at 1 us
vdd vdd 0 {vdd}
vbias_on bias_source 0 pwl(0 0 1u 0 1.001u {vdd})
rbias_on bias_source bias_on 1k
xsource ibias_source vdd 0 bias_source
vibias ibias_source ibias 0

* column held by a source so its current is read directly
vcol col 0 0.5
xbias ibias vg vc bias_on vdd 0 bias_mirror
xload col vg vc bias_on vdd 0 column_load

.save i(vcol) i(vibias) i(vdd) v(vg) v(vc)

.control
* power-down leakage, then release and settling
tran 5n 8u 0 5n
let load = -i(vcol)
meas tran off_na avg load from=0.5u to=0.9u
meas tran final find load at=7.9u
let band = 0.01*final
let low = final - band
meas tran settle_rise when load=$&low rise=1 from=1u
let settle_us = (settle_rise - 1u)*1e6
let off_na = off_na*1e9
echo "load_off_na = $&off_na"
echo "settle_us = $&settle_us"

* compliance and output resistance, enabled
let on_level = @vdd[dc]
let enabled = vector(4)
let enabled[1] = on_level
let enabled[2] = 1
let enabled[3] = on_level
alter @vbias_on[pwl] = enabled
dc vcol 0.2 0.8 0.01
let load = -i(vcol)
meas dc i02 find load at=0.2
meas dc i05 find load at=0.5
meas dc i07 find load at=0.7
let current_ua = i05*1e6
let drop_pct = (1 - i02/i05)*100
let rout_mohm = 0.2/(i07 - i05)/1e6
echo "load_ua = $&current_ua"
echo "compliance_drop_pct = $&drop_pct"
echo "rout_mohm = $&rout_mohm"
.endc
.end
