* chip bias generator, bench model: a PMOS current source from vdd

* The reference branch belongs to the generator and is not counted as column current.
.subckt bias_source out vdd vss
ireference gate vss 250n
xdiode gate gate vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xsource out gate vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
.ends bias_source
