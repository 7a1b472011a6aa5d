* amplifier with a beta-multiplier bias, a folding cascode line and the core cascode line
* p and c make the beta multiplier, ncasc is a stack, casc leaves the cell

.subckt vref_core vdda vssa gate casc va vb tail d1 d2 iout
xmc1 m1 casc va vdda sg13_hv_pmos w=10u l=1u ng=1 m=1
xmp1 m1 gate vdda vdda sg13_hv_pmos w=10u l=1u ng=1 m=1
.ends vref_core

.subckt vref_amp vdda vssa gate casc tail d1 d2
xmna c c vssa vssa sg13_hv_nmos w=2u l=2u ng=1 m=1
xmnf p c e vssa sg13_hv_nmos w=16u l=2u ng=2 m=1
xrb e vssa vssa rppd w=0.5u l=96u m=1 b=0
xmpd p p vdda vdda sg13_hv_pmos w=2u l=5u ng=1 m=1
xmpr c p vdda vdda sg13_hv_pmos w=2u l=5u ng=1 m=1
xcb p vdda cap_cmim w=10u l=10u m=1
xmpt tail p vdda vdda sg13_hv_pmos w=12u l=5u ng=2 m=1
xmpk ncasc p vdda vdda sg13_hv_pmos w=1u l=5u ng=1 m=1
xmnk1 ncasc ncasc nk vssa sg13_hv_nmos w=1u l=2u ng=1 m=1
xmnk2 nk nk vssa vssa sg13_hv_nmos w=2u l=10u ng=1 m=1
xmnc1 x1 ncasc d1 vssa sg13_hv_nmos w=4u l=2u ng=1 m=1
xmnc2 gate ncasc d2 vssa sg13_hv_nmos w=4u l=2u ng=1 m=1
xmnca casc c vssa vssa sg13_hv_nmos w=2u l=10u ng=1 m=1
xmcd casc casc
+ sc vdda sg13_hv_pmos w=1u l=10u ng=1 m=1
xrc vdda sc vssa rppd w=0.5u l=96u m=1 b=0
.ends vref_amp
