Bit weights of the DAC with the column's loads

* Each bottom plate alone is driven by an AC source and the MSB top node is read, with the sampling
* switches open and the comparator in reset. 1 TOhm only fixes the floating nodes at DC.
vdd vdd 0 {vdd}
vcol col 0 {0.5+0}
vzero zero 0 {0+0}
xsample col mp lp mn ln zero zero gate_p gate_n vdd 0 sample_switch
xarray mp lp mn ln b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 zero zero zero zero zero zero zero zero zero zero 0 dac_array
xcomparator mp mn zero decision vdd 0 comparator
v9 b9 0 dc 0 ac 0
v8 b8 0 dc 0 ac 0
v7 b7 0 dc 0 ac 0
v6 b6 0 dc 0 ac 0
v5 b5 0 dc 0 ac 0
v4 b4 0 dc 0 ac 0
v3 b3 0 dc 0 ac 0
v2 b2 0 dc 0 ac 0
v1 b1 0 dc 0 ac 0
v0 b0 0 dc 0 ac 0
rmp mp 0 1T
rlp lp 0 1T
rmn mn 0 1T
rln ln 0 1T
.control
let w = vector(10)
let bit = 0
while bit < 10
  alter v$&bit acmag = 1
  ac lin 1 1meg 1meg
  let w[bit] = abs(v(mp))
  alter v$&bit acmag = 0
  let bit = bit + 1
end
let ratio = w/w[0]
print ratio
let total = w[0]+w[1]+w[2]+w[3]+w[4]+w[5]+w[6]+w[7]+w[8]+w[9]
let b9_excess_lsb = (w[9] - (total - w[9]) - w[0])/w[0]
let b4_excess_lsb = (w[4] - (w[3]+w[2]+w[1]+w[0]) - w[0])/w[0]
let b5_excess_lsb = (w[5] - (w[4]+w[3]+w[2]+w[1]+w[0]) - w[0])/w[0]
print b9_excess_lsb b5_excess_lsb b4_excess_lsb
.endc
.end
