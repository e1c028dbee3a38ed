Comparator: input-referred noise at the integration bias, an estimate from .noise

* supplies
vdd vdd 0 {vdd}

* inputs, 10 uV apart so that the transient resolves one way
.param common=0.40 hold=0
vinp inp 0 dc {common} ac 1
vinn inn 0 {common+10u}

* compare: a single evaluation for the transient, held high for the operating point
vcompare compare_source 0 pulse({vdd*hold} {vdd} 20n 1n 1n 311n 625n)
rcompare compare_source compare 1k

x1 inp inn compare decision vdd 0 comparator
cdecision decision 0 1f

* integration bias pins. A latch held in evaluation has no integration bias as a DC solution, so for the
* operating point the integrating nodes are pinned through 1 GH chokes, which leave them open at every
* analysed frequency. The switches keep the pins off during the transient.
vpin pin 0 {hold}
.model pin_switch sw vt=0.5 vh=0 ron=1 roff=1e15
sxa x1.xa choke_xa pin 0 pin_switch
sxb x1.xb choke_xb pin 0 pin_switch
soutp x1.outp choke_outp pin 0 pin_switch
soutn x1.outn choke_outn pin 0 pin_switch
lxa choke_xa pin_xa 1e9
lxb choke_xb pin_xb 1e9
loutp choke_outp pin_outp 1e9
loutn choke_outn pin_outn 1e9
vxa pin_xa 0 0
vxb pin_xb 0 0
voutp pin_outp 0 0
voutn pin_outn 0 0

.save v(vdd) v(compare_source) v(x1.xa) v(x1.outn) v(x1.outp)

.control

* Integration runs from the compare edge until the first output reaches vdd/4, about the latch NMOS
* threshold, where regeneration takes over. Either output may get there first: at fast_hot with wcs
* passives outn turns back at 0.32 V and outp wins. Noise is integrated from 24 Hz (the first bin of a
* 4096-point record at 100 kS/s) to 1/(4 x integration time), with the nodes pinned at mid-integration.

* 0.40 V common mode
alterparam common=0.40
alterparam hold=0
reset
tran 0.1n 330n 0 0.1n
let vhalf = v(vdd)[0]/2
let vquarter = v(vdd)[0]/4
let leading = (v(x1.outn) + v(x1.outp) + abs(v(x1.outn) - v(x1.outp)))/2
meas tran t_integration trig v(compare_source) val=$&vhalf rise=1 targ leading val=$&vquarter rise=1
let t_middle = 20.5n + t_integration/2
meas tran v_middle find v(x1.xa) at=$&t_middle
let band = 0.25/t_integration
set t_integration_040 = $&t_integration
set band_040 = $&band
set v_middle_040 = $&v_middle
alterparam hold=1
reset
alter vxa dc=$v_middle_040
alter vxb dc=$v_middle_040
* .noise writes nothing while .save names only nodes, so everything is saved for it
save all
noise v(x1.xb,x1.xa) vinp dec 20 24 $band_040
set noise_040 = $&inoise_total

* 0.70 V common mode
save v(vdd) v(compare_source) v(x1.xa) v(x1.outn) v(x1.outp)
alterparam common=0.70
alterparam hold=0
reset
tran 0.1n 330n 0 0.1n
let vhalf = v(vdd)[0]/2
let vquarter = v(vdd)[0]/4
let leading = (v(x1.outn) + v(x1.outp) + abs(v(x1.outn) - v(x1.outp)))/2
meas tran t_integration trig v(compare_source) val=$&vhalf rise=1 targ leading val=$&vquarter rise=1
let t_middle = 20.5n + t_integration/2
meas tran v_middle find v(x1.xa) at=$&t_middle
let band = 0.25/t_integration
set t_integration_070 = $&t_integration
set band_070 = $&band
set v_middle_070 = $&v_middle
alterparam hold=1
reset
alter vxa dc=$v_middle_070
alter vxb dc=$v_middle_070
save all
noise v(x1.xb,x1.xa) vinp dec 20 24 $band_070
set noise_070 = $&inoise_total

* figures
let integration_ns_cm040 = $t_integration_040*1e9
let integration_ns_cm070 = $t_integration_070*1e9
let band_mhz_cm040 = $band_040/1e6
let band_mhz_cm070 = $band_070/1e6
let noise_uv_cm040 = $noise_040*1e6
let noise_uv_cm070 = $noise_070*1e6
let noise_uv = (noise_uv_cm040 + noise_uv_cm070 + abs(noise_uv_cm040 - noise_uv_cm070))/2
print integration_ns_cm040 integration_ns_cm070 band_mhz_cm040 band_mhz_cm070
print noise_uv noise_uv_cm040 noise_uv_cm070
.endc

.end
