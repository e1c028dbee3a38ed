* kusan_column_core: the column's analog leaves, wired by hand

.subckt kusan_column_core vdd vss col ibias vrefp vrefn sample_p sample_n compare bias_on
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 decision gate_off

* bias and column load
xbias ibias vg vc bias_on vdd vss bias_mirror
xload col vg vc bias_on vdd vss column_load

* sampling switches, P takes the reset level and N the signal level
xsample col mp lp mn ln sample_p sample_n gate_p gate_n vdd vss sample_switch

* DAC array, top plates mp/lp and mn/ln
xarray mp lp mn ln bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss dac_array

* bottom-plate switches
* A set bit moves a P plate from vrefp to vrefn and an N plate from vrefn to vrefp. sar_control
* holds the bits at the pedestal until the detector reports N's gate off, for both sides. The first
* trial's P step pulls both references, which the N plates share, and if it lands while N's switch
* is still turning off, part of that disturbance leaks through the switch by an amount that follows
* the level. N's gate is on whenever P's is, so the P plates still never move while connected.
xdetector gate_n gate_off vdd vss gate_detector
xswitchp bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefp vrefn vdd vss dac_switches_p
xswitchn bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vrefp vrefn vdd vss dac_switches_n

* comparator on the MSB top plates
xcomparator mp mn compare decision vdd vss comparator

.ends kusan_column_core
