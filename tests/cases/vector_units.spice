* unit strings, a device chain on bus lists and a parallel array
.subckt cell top bottom vssa vdda
XRA[1:3] top mid vssa rppd w=0.5u l=96u m=1 b=0
XRB[4:1] mid bottom vssa rppd w=1u
+ l=3.6u m=1 b=0
XMT[1:4] t[1:3],mid vssa top,t[1:3] vdda sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XQ[1:2] vssa vssa bottom vssa npn13G2 Nx=1
XMP top top vdda vdda sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
