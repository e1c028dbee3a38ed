Sampled capacitance of the DAC array

* The top nodes sit near their common mode, 0.45 vdd. The MSB top node is driven with every bottom
* plate at AC ground and the LSB top node left to the bridge, which is the charge the comparator side
* holds after sampling. 1 TOhm only fixes DC.
vmp mp 0 dc {0.45*vdd} ac 1
vmn mn 0 dc {0.45*vdd} ac 1
rlp lp 0 1T
rln ln 0 1T
vbottom bottom 0 {0+0}
xarray mp lp mn ln bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom
+ bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 dac_array

* both top nodes of a side together, the load that the column charges
vtop top 0 dc {0.45*vdd} ac 1
xload top top top top bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom
+ bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 dac_array

.control
ac lin 1 1meg 1meg
let cp = abs(imag(i(vmp)))/(2*pi*1e6)*1e12
let cn = abs(imag(i(vmn)))/(2*pi*1e6)*1e12
let cload = abs(imag(i(vtop)))/(2*pi*1e6)*1e12/2
let sampled = cp
if cn < cp
  let sampled = cn
end
echo "sampled_pf = $&sampled"
echo "sampled_p_pf = $&cp"
echo "sampled_n_pf = $&cn"
echo "column_load_pf = $&cload"
.endc
.end
