* level replica: pixel follower, column load and bias on their own supplies

* An operating-point sweep of this copy gives the pixel drive for each column level at the corner.
.subckt level_replica drive col vdd vpix vss
xfollower drive col vpix vss pixel_follower
xload col vg vc vdd vdd vss column_load
xbias ibias vg vc vdd vdd vss bias_mirror
xsource ibias vdd vss bias_source
.ends level_replica
