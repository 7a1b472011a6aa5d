v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -100 -200 900 -200 {}
L 4 900 -200 900 320 {}
L 4 -100 320 900 320 {}
L 4 -100 -200 -100 320 {}
T {vref_filter: output filter} 0 -140 0 0 0.5 0.5 {}
T {CF: 8 units of 2.25 pF, 18 pF in all. With
R_out of 155 kOhm the pole is near 57 kHz,
and 50 kHz with the 2.5 pF of the load.} 460 40 0 0 0.2 0.2 {}
T {Each unit is 38.7 um square, so it stays well
under the kit's 8 pF for one cmim and the eight
tile a 2 by 4 block.} 460 130 0 0 0.2 0.2 {}
T {bottom plate on vssa} 460 220 0 0 0.2 0.2 {}
N 0 0 400 0 {lab=vref}
N 400 0 400 70 {lab=vref}
N 400 130 400 240 {lab=vssa}
N 0 240 400 240 {lab=vssa}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vref}
C {iopin.sym} 0 240 0 1 {name=p2 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CF[1:8] model=cap_cmim spiceprefix=X w=38.7e-6 l=38.7e-6 m=1}
