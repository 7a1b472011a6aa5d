** core netlist case for the model's device reader
.subckt vref_core vdda vssa gate casc va vb tail d1 d2 iout
XMP1 m1 gate s1 vdda sg13_hv_pmos w=20u l=5u ng=2 m=1
XR0[1] vb r0[1] vssa rppd w=1u l=3.6u m=1 b=0
XR0[2] r0[1] r0[2] vssa rppd w=1u l=3.6u m=1 b=0
XR0[3] r0[2] q2 vssa rppd w=1u l=3.6u m=1 b=0
XR1A[1] va r1a[1] vssa rppd w=1u l=3.6u m=1 b=0
XR1A[3] r1a[1] vssa vssa rppd w=1u l=3.6u m=1 b=0
XQ1[1] va va vssa vssa npn13G2 Nx=1 selft=0
.ends
