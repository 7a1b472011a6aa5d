* The cells of bench stress case
* leaf
.SUBCKT LEAF VDDA VSSA INNER OUT
XM1 OUT INNER VDDA VDDA SG13_HV_PMOS w = 1u l=1u
+ ng=1 m=1
XMLOW INNER INNER n1 VSSA sg13_hv_nmos w=1u l=1u ng=1 m=1 ; diode
XR1 n1 VSSA VSSA rppd w=1u l=1u m=1 b=0
XQ1 OUT OUT VSSA VSSA npn13G2 Nx=1 selft=0
XLV OUT INNER VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS
