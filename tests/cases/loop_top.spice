* top level with a filter cell of its own, a continuation line and a comment

.subckt vref_filter top vssa out
* a net named gate inside another cell stays as it is
rf top gate 1meg
cf gate vssa 1p
rout gate out 1
.ends vref_filter

.subckt dogleg_vref vdda vssa vref trim[4] trim[3] trim[2] trim[1] trim[0]
xcore vdda vssa gate casc va vb tail d1 d2 vref vref_core
xamp vdda vssa gate casc
+ tail d1 d2 vref_amp
xstart vdda vssa va vref_startup
xtrim vref vssa trim[4] trim[3] trim[2] trim[1] trim[0] vref_trim
xfilt vref vssa vref_filter_out vref_filter
cwire_gate gate vssa 60f
cwire_casc casc vssa 30f
.ends dogleg_vref
