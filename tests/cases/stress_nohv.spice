* stress case without hv devices
.subckt bare vdda vssa out
xlv out vdda vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xr out vssa vssa rppd w=1u l=1u m=1 b=0
.ends bare
