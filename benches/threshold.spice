Comparator threshold on the column's own loads, at three DAC codes

* Each cell samples the reset level on P and the signal level on N with the array, both switch
* cells, the sampling switches, the references and the column line in place, moves its plates from
* the pedestal to its code on the edge that opens N, and is strobed once, half a clock later.
* kusan.threshold sets the three signal levels and the maximum step of each run.

* A threshold search at reltol=1e-4 carries about 1 mV of numerical error, so this deck sets its
* own tolerance over the sign-off's.
.option reltol=1e-5

vdd vdd 0 {vdd}
.include bench/column_line.spice

.param reset_level=0.65 pedestal=24
.func bit(value, place) {floor(value/place) - 2*floor(value/(2*place))}
.param t_p=0.6u t_transfer=0.7u t_n=1u t_strobe={1u+312n} t_end={1u+625n}

* sampling gates and compare straight from a logic bridge's 0.3 ns edges, as in the column
vsample_p sample_p_source 0 pwl(0 {vdd} {t_p} {vdd} {t_p+0.3n} 0)
vsample_n sample_n_source 0 pwl(0 {vdd} {t_n} {vdd} {t_n+0.3n} 0)
vcompare compare_source 0 pwl(0 0 {t_strobe} 0 {t_strobe+0.3n} {vdd} {t_end} {vdd})

.subckt threshold_cell sample_p_source sample_n_source compare_source vdd
+ params: code=512 level=0.2
* every cell has its own share of the bank's reference network, as one column has
.include bench/references.spice
vcol col_source 0 pwl(0 {reset_level} {t_transfer} {reset_level} {t_transfer+10n} {reset_level-level})
rfollower col_source col_near 16k
xline col_near col 0 column_line
xsample col mp lp mn ln sample_p_source sample_n_source gate_p gate_n vdd 0 sample_switch
xarray mp lp mn ln bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 dac_array
* bits hold the pedestal until the edge that opens N, then take the cell's code
vb9 b9 0 pwl(0 {vdd*bit(pedestal,512)} {t_n} {vdd*bit(pedestal,512)} {t_n+0.3n} {vdd*bit(code,512)})
vb8 b8 0 pwl(0 {vdd*bit(pedestal,256)} {t_n} {vdd*bit(pedestal,256)} {t_n+0.3n} {vdd*bit(code,256)})
vb7 b7 0 pwl(0 {vdd*bit(pedestal,128)} {t_n} {vdd*bit(pedestal,128)} {t_n+0.3n} {vdd*bit(code,128)})
vb6 b6 0 pwl(0 {vdd*bit(pedestal,64)} {t_n} {vdd*bit(pedestal,64)} {t_n+0.3n} {vdd*bit(code,64)})
vb5 b5 0 pwl(0 {vdd*bit(pedestal,32)} {t_n} {vdd*bit(pedestal,32)} {t_n+0.3n} {vdd*bit(code,32)})
vb4 b4 0 pwl(0 {vdd*bit(pedestal,16)} {t_n} {vdd*bit(pedestal,16)} {t_n+0.3n} {vdd*bit(code,16)})
vb3 b3 0 pwl(0 {vdd*bit(pedestal,8)} {t_n} {vdd*bit(pedestal,8)} {t_n+0.3n} {vdd*bit(code,8)})
vb2 b2 0 pwl(0 {vdd*bit(pedestal,4)} {t_n} {vdd*bit(pedestal,4)} {t_n+0.3n} {vdd*bit(code,4)})
vb1 b1 0 pwl(0 {vdd*bit(pedestal,2)} {t_n} {vdd*bit(pedestal,2)} {t_n+0.3n} {vdd*bit(code,2)})
vb0 b0 0 pwl(0 {vdd*bit(pedestal,1)} {t_n} {vdd*bit(pedestal,1)} {t_n+0.3n} {vdd*bit(code,1)})
xswitchp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 gate_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefp vrefn vdd 0 dac_switches_p
xswitchn b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 gate_n
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vrefp vrefn vdd 0 dac_switches_n
xcomparator mp mn compare_source decision vdd 0 comparator
.ends

* set by the search for every run
.param level_code64=0.0165 level_code512=0.2016 level_code960=0.3868 max_step=2n
.csparam max_step = {max_step}
xcode64 sample_p_source sample_n_source compare_source vdd threshold_cell code=64 level={level_code64}
xcode512 sample_p_source sample_n_source compare_source vdd threshold_cell code=512 level={level_code512}
xcode960 sample_p_source sample_n_source compare_source vdd threshold_cell code=960 level={level_code960}

* The runs start from uic, so each interlock starts released, as in the column's own decks.
.ic v(xcode64.xswitchp.gate_low)={vdd} v(xcode64.xswitchp.gate_on)=0 v(xcode64.xswitchn.gate_low)={vdd} v(xcode64.xswitchn.gate_on)=0
.ic v(xcode512.xswitchp.gate_low)={vdd} v(xcode512.xswitchp.gate_on)=0 v(xcode512.xswitchn.gate_low)={vdd} v(xcode512.xswitchn.gate_on)=0
.ic v(xcode960.xswitchp.gate_low)={vdd} v(xcode960.xswitchp.gate_on)=0 v(xcode960.xswitchn.gate_low)={vdd} v(xcode960.xswitchn.gate_on)=0

.save v(vdd) v(xcode64.decision) v(xcode512.decision) v(xcode960.decision)
+ v(xcode64.mp) v(xcode64.mn) v(xcode512.mp) v(xcode512.mn) v(xcode960.mp) v(xcode960.mn)

.control
* one strobe: each cell's decision and its top-node difference 2 ns before the strobe
let t_read = 1u + 312n + 300n
let t_before = 1u + 310n
tran 0.1n 1.625u 0 $&max_step uic
* the tolerances in force, for the search to check
option
foreach cell code64 code512 code960
  meas tran decision_$cell find v(x{$cell}.decision) at=$&t_read
  meas tran top_p_$cell find v(x{$cell}.mp) at=$&t_before
  meas tran top_n_$cell find v(x{$cell}.mn) at=$&t_before
  let top = top_p_$cell - top_n_$cell
  let high = decision_$cell gt v(vdd)[0]/2
  echo "high_$cell = $&high"
  echo "top_v_$cell = $&top"
end
.endc
.end
