v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -100 -200 2700 -200 {}
L 4 2700 -200 2700 880 {}
L 4 -100 880 2700 880 {}
L 4 -100 -200 -100 880 {}
T {vref_startup: start-up of the core} 0 -140 0 0 0.5 0.5 {}
T {RL: 100 segments, 4.9 MOhm in all,
0.3 uA at 3.3 V, 0.13 to 0.42 uA
over the corners} 330 70 0 0 0.2 0.2 {}
T {CHL: 0.5 pF, 7 times the gates
on lr, holds lr when the first
inverter discharges into it} -90 390 0 0 0.2 0.2 {}
T {second diode, sized as MLR: gate
rail hr of the sink cascode} 330 260 0 0 0.2 0.2 {}
T {low rail lr, 0.7 to 1 V, keeps every
gate under 3.0 V. W/L 1/8 holds it
there on the 0.3 uA of RL} 330 380 0 0 0.2 0.2 {}
T {sense mirror diode} 790 135 0 0 0.2 0.2 {}
T {cascode keeps vdda off QS, whose
collector sits at 93 mV (ss_cold) to 0.2 V
(ff_hot) settled, so QS is saturated at
ss_cold (base-collector forward 0.63 V)} 830 270 0 0 0.2 0.2 {}
T {one device against
the eight of Q1} 800 430 0 0 0.2 0.2 {}
T {sense copy, 1:1} 1280 100 0 0 0.2 0.2 {}
T {cascode on hr holds sk near
0.8 V, so no device sees 3.6 V} 1280 270 0 0 0.2 0.2 {}
T {with MSK3, W/L 1/5 of MLR:
20 to 80 nA of sink} 1280 400 0 0 0.2 0.2 {}
T {stacked, the model holds
to 10 um of length} 1280 530 0 0 0.2 0.2 {}
T {weak, little crowbar} 1730 190 0 0 0.2 0.2 {}
T {source on the low rail} 1730 390 0 0 0.2 0.2 {}
T {gate at vdda
once released} 2440 180 0 0 0.2 0.2 {}
T {series device takes
the drain-gate voltage} 2440 360 0 0 0.2 0.2 {}
N 0 0 2370 0 {lab=vdda}
N 0 820 1150 820 {lab=vssa}
N 200 190 200 210 {lab=hr}
N 60 280 140 280 {lab=hr}
N 60 340 140 340 {lab=lr}
N 200 210 200 250 {lab=hr}
N 140 210 200 210 {lab=hr}
N 140 210 140 280 {lab=hr}
N 140 280 160 280 {lab=hr}
N 200 210 1050 210 {lab=hr}
N 1050 210 1050 290 {lab=hr}
N 1050 290 1110 290 {lab=hr}
N 200 280 260 280 {lab=vssa}
N 200 310 200 340 {lab=lr}
N 200 340 200 370 {lab=lr}
N 140 340 200 340 {lab=lr}
N 140 340 140 400 {lab=lr}
N 140 400 160 400 {lab=lr}
N 200 340 560 340 {lab=lr}
N 200 430 200 820 {lab=vssa}
N 200 400 260 400 {lab=vssa}
N 560 290 560 340 {lab=lr}
N 560 340 560 760 {lab=lr}
N 560 290 660 290 {lab=lr}
N 560 760 1080 760 {lab=lr}
N 1080 760 1600 760 {lab=lr}
N 1600 760 1960 760 {lab=lr}
N 1960 760 2220 760 {lab=lr}
N 1080 420 1080 550 {lab=lr}
N 1080 550 1080 760 {lab=lr}
N 1080 420 1110 420 {lab=lr}
N 1080 550 1110 550 {lab=lr}
N 2220 380 2220 760 {lab=lr}
N 2220 380 2270 380 {lab=lr}
N 700 0 700 90 {lab=vdda}
N 640 120 700 120 {lab=vdda}
N 640 0 640 120 {lab=vdda}
N 700 150 700 190 {lab=xd}
N 700 190 760 190 {lab=xd}
N 760 120 760 190 {lab=xd}
N 740 120 760 120 {lab=xd}
N 760 120 1110 120 {lab=xd}
N 700 190 700 260 {lab=xd}
N 700 290 760 290 {lab=vssa}
N 700 320 700 390 {lab=xs}
N 700 450 700 480 {lab=vssa}
N 700 480 700 820 {lab=vssa}
N 700 420 760 420 {lab=vssa}
N 760 420 760 480 {lab=vssa}
N 700 480 760 480 {lab=vssa}
N 620 420 660 420 {lab=va}
N 1150 0 1150 90 {lab=vdda}
N 1150 120 1210 120 {lab=vdda}
N 1210 0 1210 120 {lab=vdda}
N 1150 150 1150 200 {lab=sense}
N 1150 200 1150 260 {lab=sense}
N 1150 200 1560 200 {lab=sense}
N 1150 290 1210 290 {lab=vssa}
N 1150 320 1150 390 {lab=sk}
N 1150 420 1210 420 {lab=vssa}
N 1150 450 1150 520 {lab=sk2}
N 1150 580 1150 820 {lab=vssa}
N 1150 550 1210 550 {lab=vssa}
N 1600 0 1600 170 {lab=vdda}
N 1600 200 1660 200 {lab=vdda}
N 1660 0 1660 200 {lab=vdda}
N 1600 230 1600 300 {lab=released_n}
N 1600 300 1600 370 {lab=released_n}
N 1600 430 1600 760 {lab=lr}
N 1600 400 1660 400 {lab=vssa}
N 1540 200 1540 400 {lab=sense}
N 1540 400 1560 400 {lab=sense}
N 1600 300 1900 300 {lab=released_n}
N 1960 0 1960 170 {lab=vdda}
N 1960 200 2020 200 {lab=vdda}
N 2020 0 2020 200 {lab=vdda}
N 1960 230 1960 300 {lab=inject_n}
N 1960 300 1960 370 {lab=inject_n}
N 1960 430 1960 760 {lab=lr}
N 1960 400 2020 400 {lab=vssa}
N 1900 200 1920 200 {lab=released_n}
N 1900 200 1900 300 {lab=released_n}
N 1900 300 1900 400 {lab=released_n}
N 1900 400 1920 400 {lab=released_n}
N 1960 300 2240 300 {lab=inject_n}
N 2310 0 2310 170 {lab=vdda}
N 2310 200 2370 200 {lab=vdda}
N 2370 0 2370 200 {lab=vdda}
N 2240 200 2240 300 {lab=inject_n}
N 2240 200 2270 200 {lab=inject_n}
N 2310 230 2310 350 {lab=ij}
N 2310 380 2370 380 {lab=vdda}
N 2310 410 2310 480 {lab=va}
N 2310 480 2600 480 {lab=va}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdda}
C {iopin.sym} 0 820 0 1 {name=p2 lab=vssa}
C {iopin.sym} 2600 480 0 0 {name=p3 lab=va}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RL[1:100] model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=49.5k}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=vdda,rl[1:99]}
C {sg13g2_pr/cap_cmim.sym} 60 310 0 0 {name=CHL model=cap_cmim spiceprefix=X w=18.2e-6 l=18.2e-6 m=1}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=rl[1:99],hr}
C {lab_pin.sym} 200 190 0 0 {name=l3 lab=hr}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 400 0 0 {name=MLR model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 260 400 0 1 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 280 0 0 {name=MHR model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 260 280 0 1 {name=l5 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 680 420 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 420 0 0 {name=l6 lab=va}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 290 0 0 {name=MSC model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 760 290 0 1 {name=l7 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 120 0 1 {name=MSD model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1130 120 0 0 {name=MSM model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 290 0 0 {name=MSK1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 1210 290 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 420 0 0 {name=MSK2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 1210 420 0 1 {name=l9 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 550 0 0 {name=MSK3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 1210 550 0 1 {name=l10 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 200 0 0 {name=MIP1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 400 0 0 {name=MIN1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {lab_pin.sym} 1660 400 0 1 {name=l11 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 200 0 0 {name=MIP2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 400 0 0 {name=MIN2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {lab_pin.sym} 2020 400 0 1 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2290 200 0 0 {name=MINJ model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2290 380 0 0 {name=MINS model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2370 380 0 1 {name=l13 lab=vdda}
C {lab_wire.sym} 500 340 0 0 {name=l14 lab=lr}
C {lab_wire.sym} 1000 120 0 0 {name=l15 lab=xd}
C {lab_wire.sym} 700 360 0 0 {name=l16 lab=xs}
C {lab_wire.sym} 1420 200 0 0 {name=l17 lab=sense}
C {lab_wire.sym} 1150 360 0 0 {name=l18 lab=sk}
C {lab_wire.sym} 1150 490 0 0 {name=l19 lab=sk2}
C {lab_wire.sym} 1820 300 0 0 {name=l20 lab=released_n}
C {lab_wire.sym} 2160 300 0 0 {name=l21 lab=inject_n}
C {lab_wire.sym} 2310 290 0 0 {name=l22 lab=ij}
