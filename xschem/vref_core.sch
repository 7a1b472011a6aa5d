v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -60 -240 2380 -240 {}
L 4 2380 -240 2380 860 {}
L 4 -60 860 2380 860 {}
L 4 -60 -240 -60 860 {}
T {vref_core: Banba core, output branch and input pair} 0 -200 0 0 0.5 0.5 {}
T {RS1 to RS3: 78 U, 0.3 V of degeneration turns
threshold mismatch into a resistor ratio} 730 60 0 0 0.2 0.2 {}
T {MP1 to MP3: 100 um2 for matching,
W/L 4 keeps VSG near 0.86 V} 730 215 0 0 0.2 0.2 {}
T {MC1 to MC3: short cascode, only
its output resistance matters} 730 365 0 0 0.2 0.2 {}
T {R1A: 268 U, R1/R0 = 7.66
from the VBE(T) block run} 140 490 0 0 0.2 0.2 {}
T {Q1: k = 8 separate devices,
each its own mismatch draw} 300 690 0 0 0.2 0.2 {}
T {MI1, MI2: 100 um2 per side
for offset and 1/f noise,
bulk on tail} 900 530 0 0 0.2 0.2 {}
T {R1B: 268 U, equal to R1A} 1420 670 0 0 0.2 0.2 {}
T {R0: 35 U, dVBE over R0 sets
1.57 uA of PTAT current} 1760 520 0 0 0.2 0.2 {}
T {Q2: 8k = 64 devices
for the 1:8 ratio} 1740 690 0 0 0.2 0.2 {}
N 160 780 1660 780 {lab=vssa}
N 200 170 540 170 {lab=gate}
N 540 170 1240 170 {lab=gate}
N 1240 170 2040 170 {lab=gate}
N 200 310 540 310 {lab=casc}
N 540 310 1240 310 {lab=casc}
N 1240 310 2040 310 {lab=casc}
N 600 190 600 210 {lab=s1}
N 540 170 540 240 {lab=gate}
N 540 240 560 240 {lab=gate}
N 600 240 660 240 {lab=vdda}
N 600 270 600 350 {lab=m1}
N 540 310 540 380 {lab=casc}
N 540 380 560 380 {lab=casc}
N 600 380 660 380 {lab=vdda}
N 600 410 600 470 {lab=va}
N 600 470 600 540 {lab=va}
N 1300 190 1300 210 {lab=s2}
N 1240 170 1240 240 {lab=gate}
N 1240 240 1260 240 {lab=gate}
N 1300 240 1360 240 {lab=vdda}
N 1300 270 1300 350 {lab=m2}
N 1240 310 1240 380 {lab=casc}
N 1240 380 1260 380 {lab=casc}
N 1300 380 1360 380 {lab=vdda}
N 1300 410 1300 470 {lab=vb}
N 1300 470 1300 540 {lab=vb}
N 2100 190 2100 210 {lab=s3}
N 2040 170 2040 240 {lab=gate}
N 2040 240 2060 240 {lab=gate}
N 2100 240 2160 240 {lab=vdda}
N 2100 270 2100 350 {lab=m3}
N 2040 310 2040 380 {lab=casc}
N 2040 380 2060 380 {lab=casc}
N 2100 380 2160 380 {lab=vdda}
N 2100 410 2100 470 {lab=iout}
N 2100 470 2100 540 {lab=iout}
N 500 470 600 470 {lab=va}
N 600 470 840 470 {lab=va}
N 500 470 500 520 {lab=va}
N 500 520 500 570 {lab=va}
N 440 520 500 520 {lab=va}
N 440 520 440 600 {lab=va}
N 440 600 460 600 {lab=va}
N 500 630 500 650 {lab=vssa}
N 500 650 500 780 {lab=vssa}
N 500 600 560 600 {lab=vssa}
N 560 600 560 650 {lab=vssa}
N 500 650 560 650 {lab=vssa}
N 1160 470 1300 470 {lab=vb}
N 1660 630 1660 650 {lab=q2}
N 1600 630 1660 630 {lab=q2}
N 1600 630 1600 680 {lab=q2}
N 1600 680 1620 680 {lab=q2}
N 1660 710 1660 730 {lab=vssa}
N 1660 730 1660 780 {lab=vssa}
N 1660 680 1720 680 {lab=vssa}
N 1720 680 1720 730 {lab=vssa}
N 1660 730 1720 730 {lab=vssa}
N 880 410 880 440 {lab=tail}
N 880 410 1000 410 {lab=tail}
N 1000 410 1120 410 {lab=tail}
N 1120 410 1120 440 {lab=tail}
N 1000 360 1000 410 {lab=tail}
N 880 470 940 470 {lab=tail}
N 1060 470 1120 470 {lab=tail}
N 880 500 880 660 {lab=d1}
N 800 660 880 660 {lab=d1}
N 1120 500 1120 660 {lab=d2}
N 1120 660 1200 660 {lab=d2}
C {iopin.sym} 160 40 0 1 {name=p1 lab=vdda}
C {iopin.sym} 160 780 0 1 {name=p2 lab=vssa}
C {ipin.sym} 200 170 0 0 {name=p3 lab=gate}
C {ipin.sym} 200 310 0 0 {name=p4 lab=casc}
C {opin.sym} 600 540 0 0 {name=p5 lab=va}
C {opin.sym} 1300 540 0 0 {name=p6 lab=vb}
C {ipin.sym} 1000 360 0 0 {name=p7 lab=tail}
C {opin.sym} 800 660 0 1 {name=p8 lab=d1}
C {opin.sym} 1200 660 0 0 {name=p9 lab=d2}
C {opin.sym} 2100 540 0 0 {name=p10 lab=iout}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RS1[1:78] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 600 70 0 0 {name=l1 lab=vdda,rs1[1:77]}
C {lab_pin.sym} 600 130 0 0 {name=l2 lab=rs1[1:77],s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 240 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {lab_pin.sym} 600 190 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 660 240 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 380 0 0 {name=MC1 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 660 380 0 1 {name=l5 lab=vdda}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RS2[1:78] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 1300 70 0 0 {name=l6 lab=vdda,rs2[1:77]}
C {lab_pin.sym} 1300 130 0 0 {name=l7 lab=rs2[1:77],s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 240 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l8 lab=s2}
C {lab_pin.sym} 1360 240 0 1 {name=l9 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 380 0 0 {name=MC2 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 1360 380 0 1 {name=l10 lab=vdda}
C {sg13g2_pr/rppd.sym} 2100 100 0 0 {name=RS3[1:78] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 2100 70 0 0 {name=l11 lab=vdda,rs3[1:77]}
C {lab_pin.sym} 2100 130 0 0 {name=l12 lab=rs3[1:77],s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 240 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {lab_pin.sym} 2100 190 0 0 {name=l13 lab=s3}
C {lab_pin.sym} 2160 240 0 1 {name=l14 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 380 0 0 {name=MC3 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 2160 380 0 1 {name=l15 lab=vdda}
C {sg13g2_pr/npn13G2.sym} 480 600 0 0 {name=Q1[1:8] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1640 680 0 0 {name=Q2[1:64] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1600 630 0 0 {name=l16 lab=q2}
C {sg13g2_pr/rppd.sym} 1640 560 0 0 {name=R0[1:35] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 1640 530 0 0 {name=l17 lab=vb,r0[1:34]}
C {lab_pin.sym} 1640 590 0 0 {name=l18 lab=r0[1:34],q2}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R1A[1:268] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 300 570 0 0 {name=l19 lab=va,r1a[1:267]}
C {lab_pin.sym} 300 630 0 0 {name=l20 lab=r1a[1:267],vssa}
C {sg13g2_pr/rppd.sym} 1440 600 0 0 {name=R1B[1:268] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 1440 570 0 0 {name=l21 lab=vb,r1b[1:267]}
C {lab_pin.sym} 1440 630 0 0 {name=l22 lab=r1b[1:267],vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 470 0 0 {name=MI1 model=sg13_hv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {lab_pin.sym} 940 470 0 1 {name=l23 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 470 0 1 {name=MI2 model=sg13_hv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {lab_pin.sym} 1060 470 0 0 {name=l24 lab=tail}
C {lab_wire.sym} 600 290 0 0 {name=l25 lab=m1}
C {lab_wire.sym} 1300 290 0 0 {name=l26 lab=m2}
C {lab_wire.sym} 2100 290 0 0 {name=l27 lab=m3}
