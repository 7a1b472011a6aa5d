v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -100 -20 100 40 {}
T {@symname} -90 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=inout}
L 4 -120 0 -100 0 {}
T {vref} -90 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vssa dir=inout}
L 4 -120 20 -100 20 {}
T {vssa} -90 14 0 0 0.15 0.15 {}
