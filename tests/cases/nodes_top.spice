* node case top level
.subckt ref vdda vssa out
xamp vdda vssa gate out amp
xr1 out tap vssa rppd w=1u l=3.6u m=1 b=0
xr2 tap vssa vssa rppd w=1u l=3.6u m=1 b=0
xc1 gate vssa cap_cmim w=5u l=5u m=1
cwire tap vssa 10f
.ends ref
