* stress case top level

.subckt mini vdda vssa out
xa vdda vssa mid out leaf
XN2 vdda mid low vssa
+ sg13_hv_nmos w=1u l=1u ng=1 m=1
xrlow low vssa vssa rppd w=1u l=1u m=1 b=0
.ends mini
