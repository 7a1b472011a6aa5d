* small extracted netlist of the form signoff writes
.subckt vref_core vdda vssa va q2
X0 va n1 vssa rppd l=3.6u w=1u
X1 n1 vssa vssa rppd l=3.6u w=1u
X2 q2 q2 vssa vssa npn13g2 nx=1
Cw0 body_a vssa 6e-16
Cw1 body_b vssa 6e-16
Cw2 body_a body_b 1e-16
Cw3 va n1 5e-17
Cw4 va q2 2e-15
Cw5 q2 vssa 1e-15
Rfloat0 body_a 0 1e15
Rfloat1 body_b 0 1e15
.ends
