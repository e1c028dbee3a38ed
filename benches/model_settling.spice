Signal sample and bottom-plate settling for the column model

vdd vdd 0 {vdd}
vpix vpix 0 {vpix}
vzero zero 0 {0+0}
.include bench/pixel.spice
.include bench/column_line.spice
.include bench/bias_source.spice
.include bench/level_replica.spice
.include bench/references.spice

* Signal sample: the pixel steps from the reset to the signal level while N follows the column, and
* N's top node is read 1.25 us later, when the column's N gate opens.
vdrive drive 0 pwl(0 1.2 1 1.2)
xpixel drive pixel_out vpix 0 pixel_follower
xline pixel_out col 0 column_line
xload col vg vc vdd vdd 0 column_load
xbias ibias vg vc vdd vdd 0 bias_mirror
xsource ibias vdd 0 bias_source
xsample col mp lp mn ln vdd vdd gate_p gate_n vdd 0 sample_switch
xarray mp lp mn ln zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero 0 dac_array
xcomparator mp mn zero decision vdd 0 comparator
vdrive_replica drive_replica 0 pwl(0 0.6 2u 0.6 12u 2.0)
xreplica drive_replica col_replica vdd vpix 0 level_replica

* Bottom plates: the MSB of P steps from vrefp to vrefn with the sampling gate off, as in the first
* trial, and the top node is read at the strobe, half a clock later.
vbit bit_source 0 pwl(0 0 1u 0 1.0003u {vdd})
vlow low 0 {0+0}
xswitches bit_source low low low low low low low low low
+ plate9 plate8 plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0 vrefp vrefn vdd 0 dac_switches_p
xplates top ltop mn_idle ln_idle plate9 plate8 plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0
+ zero zero zero zero zero zero zero zero zero zero 0 dac_array
xcomparator_plates top mn_idle zero decision_plates vdd 0 comparator
rtop top 0 1T
rltop ltop 0 1T
rmn_idle mn_idle 0 1T
rln_idle ln_idle 0 1T

.save v(mn) v(col) v(top) v(col_replica) v(drive_replica)

.control
* times and levels before the first analysis, so that they sit in the constant plot
let reset_level = 0.65
let signal_level = 0.25
let t_step = 2u
let t_open = t_step + 1.25u
let points = vector(8)

* drives for the reset level and a 0.40 V lower signal, from a slow ramp on the replica
tran 20n 12u 0 20n uic
meas tran drive_reset find v(drive_replica) when v(col_replica)=$&reset_level
meas tran drive_signal find v(drive_replica) when v(col_replica)=$&signal_level
let points[0] = 0
let points[1] = drive_reset
let points[2] = t_step
let points[3] = drive_reset
let points[4] = t_step + 10n
let points[5] = drive_signal
let points[6] = 12u
let points[7] = drive_signal
alter @vdrive[pwl] = points
alter @vdrive_replica[pwl] = [ 0 1.2 12u 1.2 ]

tran 1n 10u 0 2n uic
meas tran n_start find v(mn) at=$&t_step
meas tran n_open find v(mn) at=$&t_open
meas tran n_final find v(mn) at=10u
let signal_residue = (n_open - n_final)/(n_start - n_final)
echo "signal_residue = $&signal_residue"

meas tran top_start find v(top) at=1u
meas tran top_strobe find v(top) at=1.3125u
meas tran top_final find v(top) at=3u
let plate_residue = (top_strobe - top_final)/(top_start - top_final)
echo "plate_residue = $&plate_residue"
.endc
.end
