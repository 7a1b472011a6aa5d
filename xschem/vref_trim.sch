v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -200 1300 -200 {}
L 4 1300 -200 1300 940 {}
L 4 0 940 1300 940 {}
L 4 0 -200 0 940 {}
T {vref_trim: output resistor R_out = U x (171 - code)} 100 -160 0 0 0.5 0.5 {}
T {The switches are hv devices on 1.2 V gates. An lv switch of under 30 ohm
leaks about 30 nA at ff and 125 C against the 5 nA allowed. L = 0.6 um gives
the hv device its lowest on-resistance times leakage, and L = 0.45 um leaks
twice as much. A bit of 1 closes its switch and removes its segment.} 100 -90 0 0 0.2 0.2 {}
T {base of 140 U, each unit as in R1} 880 20 0 0 0.2 0.2 {}
T {16 U segment
M4 W 600u: under 30 ohm at ss, 1.08 V
and 125 C, with its source 15 U up} 880 170 0 0 0.2 0.2 {}
T {8 U segment
M3 W 900u: 8 ohm at tt keeps
the 15 to 16 step under 0.66 %} 880 310 0 0 0.2 0.2 {}
T {4 U segment
M2 W 900u, as M3} 880 460 0 0 0.2 0.2 {}
T {2 U segment
M1 W 900u, as M3} 880 600 0 0 0.2 0.2 {}
T {1 U segment
M0 W 900u, as M3} 880 740 0 0 0.2 0.2 {}
N 100 880 720 880 {lab=vssa}
N 400 120 400 170 {lab=seg16}
N 400 230 400 310 {lab=seg8}
N 400 370 400 450 {lab=seg4}
N 400 510 400 590 {lab=seg2}
N 400 650 400 690 {lab=seg1}
N 400 690 400 730 {lab=seg1}
N 400 690 720 690 {lab=seg1}
N 720 690 720 730 {lab=seg1}
N 400 790 400 880 {lab=vssa}
N 720 790 720 880 {lab=vssa}
N 160 200 360 200 {lab=trim[4]}
N 160 340 360 340 {lab=trim[3]}
N 160 480 360 480 {lab=trim[2]}
N 160 620 360 620 {lab=trim[1]}
N 160 760 360 760 {lab=trim[0]}
N 400 200 460 200 {lab=vssa}
N 400 340 460 340 {lab=vssa}
N 400 480 460 480 {lab=vssa}
N 400 620 460 620 {lab=vssa}
N 400 760 460 760 {lab=vssa}
C {iopin.sym} 560 10 0 1 {name=p1 lab=top}
C {iopin.sym} 100 880 0 1 {name=p2 lab=vssa}
C {ipin.sym} 160 200 0 0 {name=p3 lab=trim[4]}
C {ipin.sym} 160 340 0 0 {name=p4 lab=trim[3]}
C {ipin.sym} 160 480 0 0 {name=p5 lab=trim[2]}
C {ipin.sym} 160 620 0 0 {name=p6 lab=trim[1]}
C {ipin.sym} 160 760 0 0 {name=p7 lab=trim[0]}
C {sg13g2_pr/rppd.sym} 720 40 0 0 {name=RB[1:140] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 720 10 0 0 {name=l1 lab=top,rb[1:139]}
C {lab_pin.sym} 720 70 0 0 {name=l2 lab=rb[1:139],seg16}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RS16[1:16] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 720 170 0 0 {name=l3 lab=seg16,rs16[1:15]}
C {lab_pin.sym} 720 230 0 0 {name=l4 lab=rs16[1:15],seg8}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 200 0 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=600u l=0.6u ng=60 m=1}
C {sg13g2_pr/rppd.sym} 720 340 0 0 {name=RS8[1:8] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 720 310 0 0 {name=l5 lab=seg8,rs8[1:7]}
C {lab_pin.sym} 720 370 0 0 {name=l6 lab=rs8[1:7],seg4}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 340 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=900u l=0.6u ng=90 m=1}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=RS4[1:4] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 720 450 0 0 {name=l7 lab=seg4,rs4[1:3]}
C {lab_pin.sym} 720 510 0 0 {name=l8 lab=rs4[1:3],seg2}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 480 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=900u l=0.6u ng=90 m=1}
C {sg13g2_pr/rppd.sym} 720 620 0 0 {name=RS2[1:2] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 720 590 0 0 {name=l9 lab=seg2,rs2[1]}
C {lab_pin.sym} 720 650 0 0 {name=l10 lab=rs2[1],seg1}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 620 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=900u l=0.6u ng=90 m=1}
C {sg13g2_pr/rppd.sym} 720 760 0 0 {name=RS1 model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 760 0 0 {name=M0 model=sg13_hv_nmos spiceprefix=X w=900u l=0.6u ng=90 m=1}
C {lab_pin.sym} 400 120 0 0 {name=l11 lab=seg16}
C {lab_wire.sym} 400 270 0 0 {name=l12 lab=seg8}
C {lab_wire.sym} 400 410 0 0 {name=l13 lab=seg4}
C {lab_wire.sym} 400 550 0 0 {name=l14 lab=seg2}
C {lab_wire.sym} 560 690 0 0 {name=l15 lab=seg1}
C {lab_pin.sym} 460 200 0 1 {name=l16 lab=vssa}
C {lab_pin.sym} 460 340 0 1 {name=l17 lab=vssa}
C {lab_pin.sym} 460 480 0 1 {name=l18 lab=vssa}
C {lab_pin.sym} 460 620 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 460 760 0 1 {name=l20 lab=vssa}
