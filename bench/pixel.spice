* pixel source follower, bench model

* The gate is driven through the pixel's own node resistance; the row select switch is left out.
.subckt pixel_follower drive col vpix vss
rgate drive gate 20k
xfollower vpix gate col vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1
.ends pixel_follower
