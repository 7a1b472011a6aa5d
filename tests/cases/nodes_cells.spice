* The cells of the node case
.subckt amp vdda vssa gate out
xm1 out gate vdda vdda sg13_hv_pmos w=1u l=1u ng=1 m=1
xr[1] vdda r[1] vssa rppd w=1u l=3.6u m=1 b=0
xr[2] r[1] gate vssa rppd w=1u l=3.6u m=1 b=0
xm2 gate gate vssa vssa sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends amp
