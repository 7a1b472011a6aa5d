v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -260 -380 2700 -380 {}
L 4 2700 -380 2700 760 {}
L 4 -260 760 2700 760 {}
L 4 -260 -380 -260 760 {}
T {vref_amp: folded error amplifier, its bias and the core cascode line} -220 -350 0 0 0.5 0.5 {}
T {U96: one rppd unit of 0.5 x 96 um, about 50 kOhm
I0: the bias current, about 0.43 uA at tt} -220 -290 0 0 0.2 0.2 {}
T {Bias: NMOS beta multiplier, K = 8
MNF, MNA: weak inversion
RB: 4 U96 set I0
MPRC: series diode keeps MPR
well under the 3.0 V line
CB: holds p to vdda} -220 440 0 0 0.2 0.2 {}
T {Start: MTD and the MTR chain
trickle about 60 nA into sx,
their gates on c keep MTR[1]
under 2.5 V. MKA and MKB pull p
low until MKR, a copy of MNA,
pulls sx down once I0 runs.} 520 440 0 0 0.2 0.2 {}
T {MPT: 6 I0 tail of the core pair
MPN, MNBD: I0 into the nbias diode
RNB: 4 U96, 0.1 V of degeneration
MPK, MNK1, MNK2: folding cascode bias} 940 440 0 0 0.2 0.2 {}
T {MN1, MN2: 4 I0, the pair's 3 I0 plus I0
for the mirror, 0.1 V degeneration
MPM1, MPM2: short, so the first stage
stays near 60 dB, at the current density
of MPS. RD = RM + 1 U96 sets MPM1's drain
where MPS sets MPM2's, within 10 mV.} 1440 440 0 0 0.2 0.2 {}
T {MPS: 2 I0, second stage on vdda
MNS: 2 I0 from nbias, never from gate
CC: 1 pF Miller capacitor
RZ: nulling resistor} 2040 440 0 0 0.2 0.2 {}
T {MCD: MC1 at about its own current density
RC: 34 U96, I0 RC sits 0.45 V above
the core's RS drop, so MP1 keeps 0.4 V
MNCA: I0 from nbias} 2360 440 0 0 0.2 0.2 {}
N -140 -200 2540 -200 {lab=vdda}
N -140 640 2540 640 {lab=vssa}
N -100 -200 -100 -140 {lab=vdda}
N 80 -200 80 -130 {lab=vdda}
N 320 -200 320 -130 {lab=vdda}
N 80 -100 40 -100 {lab=vdda}
N 320 -100 360 -100 {lab=vdda}
N 120 -100 200 -100 {lab=p}
N 200 -100 280 -100 {lab=p}
N 80 -70 80 -40 {lab=p}
N -100 -80 -100 -40 {lab=p}
N -100 -40 80 -40 {lab=p}
N 80 -40 200 -40 {lab=p}
N 200 -40 200 -100 {lab=p}
N 200 -40 240 -40 {lab=p}
N 80 -40 80 140 {lab=p}
N 320 -70 320 -10 {lab=r}
N 320 20 360 20 {lab=vdda}
N 280 20 260 20 {lab=c}
N 260 20 260 80 {lab=c}
N 260 80 320 80 {lab=c}
N 320 50 320 80 {lab=c}
N 320 80 320 110 {lab=c}
N 320 110 320 140 {lab=c}
N 280 170 240 170 {lab=c}
N 240 170 240 110 {lab=c}
N 240 110 320 110 {lab=c}
N 120 170 160 170 {lab=c}
N 160 170 240 170 {lab=c}
N 160 170 160 230 {lab=c}
N 80 170 40 170 {lab=vssa}
N 320 170 360 170 {lab=vssa}
N 320 200 320 640 {lab=vssa}
N 80 200 80 230 {lab=e}
N 620 -200 620 -130 {lab=vdda}
N 620 -100 660 -100 {lab=vdda}
N 580 -100 560 -100 {lab=t1}
N 560 -100 560 -50 {lab=t1}
N 560 -50 620 -50 {lab=t1}
N 620 -70 620 -50 {lab=t1}
N 620 10 660 10 {lab=vdda}
N 820 100 820 70 {lab=sx}
N 820 70 640 70 {lab=sx}
N 640 70 640 250 {lab=sx}
N 640 250 680 250 {lab=sx}
N 640 250 640 350 {lab=sx}
N 640 350 680 350 {lab=sx}
N 820 130 860 130 {lab=vssa}
N 820 160 820 640 {lab=vssa}
N 720 220 720 190 {lab=p}
N 720 280 720 320 {lab=st}
N 720 250 760 250 {lab=vssa}
N 720 350 760 350 {lab=vssa}
N 720 380 720 640 {lab=vssa}
N 1020 -200 1020 -130 {lab=vdda}
N 1020 -100 1060 -100 {lab=vdda}
N 1020 -70 1020 -30 {lab=tail}
N 1170 -200 1170 -130 {lab=vdda}
N 1170 -100 1210 -100 {lab=vdda}
N 1170 -70 1170 70 {lab=nbias}
N 1170 70 1170 100 {lab=nbias}
N 1130 130 1100 130 {lab=nbias}
N 1100 130 1100 70 {lab=nbias}
N 1100 70 1170 70 {lab=nbias}
N 1170 130 1210 130 {lab=vssa}
N 1320 -200 1320 -130 {lab=vdda}
N 1320 -100 1360 -100 {lab=vdda}
N 1320 -70 1320 70 {lab=ncasc}
N 1320 70 1320 100 {lab=ncasc}
N 1280 130 1260 130 {lab=ncasc}
N 1260 130 1260 70 {lab=ncasc}
N 1260 70 1320 70 {lab=ncasc}
N 1320 130 1360 130 {lab=vssa}
N 1320 160 1320 180 {lab=nk}
N 1320 180 1320 200 {lab=nk}
N 1280 230 1260 230 {lab=nk}
N 1260 230 1260 180 {lab=nk}
N 1260 180 1320 180 {lab=nk}
N 1320 230 1360 230 {lab=vssa}
N 1320 260 1320 640 {lab=vssa}
N 1600 -60 1560 -60 {lab=vdda}
N 1640 -60 1670 -60 {lab=x1}
N 1670 -60 1760 -60 {lab=x1}
N 1670 -60 1670 -20 {lab=x1}
N 1800 -60 1840 -60 {lab=vdda}
N 1800 -30 1800 40 {lab=x2}
N 1800 40 1800 100 {lab=x2}
N 1600 130 1640 130 {lab=vssa}
N 1760 130 1720 130 {lab=ncasc}
N 1800 130 1840 130 {lab=vssa}
N 1600 160 1600 195 {lab=d1}
N 1600 195 1600 230 {lab=d1}
N 1600 195 1540 195 {lab=d1}
N 1800 160 1800 195 {lab=d2}
N 1800 195 1800 230 {lab=d2}
N 1800 195 1860 195 {lab=d2}
N 1560 260 1530 260 {lab=nbias}
N 1760 260 1720 260 {lab=nbias}
N 1600 260 1640 260 {lab=vssa}
N 1800 260 1840 260 {lab=vssa}
N 1600 290 1600 310 {lab=sn1}
N 1600 370 1600 640 {lab=vssa}
N 1800 290 1800 310 {lab=sn2}
N 1800 370 1800 640 {lab=vssa}
N 1800 40 2000 40 {lab=x2}
N 2000 40 2000 -100 {lab=x2}
N 2000 -100 2080 -100 {lab=x2}
N 2120 -200 2120 -130 {lab=vdda}
N 2120 -100 2160 -100 {lab=vdda}
N 2120 -70 2120 -30 {lab=gate}
N 2120 -30 2200 -30 {lab=gate}
N 2120 -30 2120 60 {lab=gate}
N 2120 60 2120 170 {lab=gate}
N 2120 60 2050 60 {lab=gate}
N 2200 30 2200 50 {lab=zero}
N 2120 200 2160 200 {lab=vssa}
N 2500 -40 2540 -40 {lab=vdda}
N 2460 -40 2440 -40 {lab=casc}
N 2440 -40 2440 20 {lab=casc}
N 2440 20 2500 20 {lab=casc}
N 2500 -10 2500 20 {lab=casc}
N 2500 20 2500 60 {lab=casc}
N 2500 60 2500 100 {lab=casc}
N 2500 60 2580 60 {lab=casc}
N 2500 130 2540 130 {lab=vssa}
C {iopin.sym} -140 -200 0 1 {name=p1 lab=vdda}
C {iopin.sym} -140 640 0 1 {name=p2 lab=vssa}
C {opin.sym} 2050 60 0 1 {name=p3 lab=gate}
C {opin.sym} 2580 60 0 0 {name=p4 lab=casc}
C {opin.sym} 1020 -30 1 0 {name=p5 lab=tail}
C {ipin.sym} 1540 195 0 0 {name=p6 lab=d1}
C {ipin.sym} 1860 195 0 1 {name=p7 lab=d2}
C {sg13g2_pr/cap_cmim.sym} -100 -110 0 0 {name=CB model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 1 {name=MPD model=sg13_hv_pmos spiceprefix=X w=2u l=5u ng=1 m=1}
C {lab_pin.sym} 40 -100 0 0 {name=l1 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MPR model=sg13_hv_pmos spiceprefix=X w=2u l=5u ng=1 m=1}
C {lab_pin.sym} 360 -100 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 240 -40 0 1 {name=l3 lab=p}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 20 0 0 {name=MPRC model=sg13_hv_pmos spiceprefix=X w=2u l=5u ng=1 m=1}
C {lab_pin.sym} 360 20 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 170 0 1 {name=MNF model=sg13_hv_nmos spiceprefix=X w=16u l=2u ng=2 m=1}
C {lab_pin.sym} 40 170 0 0 {name=l5 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 170 0 0 {name=MNA model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 360 170 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} 160 230 0 1 {name=l7 lab=c}
C {lab_pin.sym} 80 230 0 0 {name=l8 lab=e}
C {sg13g2_pr/rppd.sym} 80 300 0 0 {name=RB[1:4] model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=50k}
C {lab_pin.sym} 80 270 0 0 {name=l9 lab=e,rb[1:3]}
C {lab_pin.sym} 80 330 0 0 {name=l10 lab=rb[1:3],vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MTD model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 660 -100 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 560 -50 0 0 {name=l12 lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 10 0 0 {name=MTR[1:8] model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1 m=1}
C {lab_pin.sym} 620 -20 0 1 {name=l13 lab=t1,tr[1:7]}
C {lab_pin.sym} 620 40 0 1 {name=l14 lab=tr[1:7],sx}
C {lab_pin.sym} 580 10 0 0 {name=l15 lab=c}
C {lab_pin.sym} 660 10 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 130 0 0 {name=MKR model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 780 130 0 0 {name=l17 lab=c}
C {lab_pin.sym} 860 130 0 1 {name=l18 lab=vssa}
C {lab_pin.sym} 640 70 0 0 {name=l19 lab=sx}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=MKA model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 350 0 0 {name=MKB model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 720 190 0 1 {name=l20 lab=p}
C {lab_pin.sym} 760 250 0 1 {name=l21 lab=vssa}
C {lab_pin.sym} 760 350 0 1 {name=l22 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MPT model=sg13_hv_pmos spiceprefix=X w=12u l=5u ng=2 m=1}
C {lab_pin.sym} 980 -100 0 0 {name=l23 lab=p}
C {lab_pin.sym} 1060 -100 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -100 0 0 {name=MPN model=sg13_hv_pmos spiceprefix=X w=2u l=5u ng=1 m=1}
C {lab_pin.sym} 1130 -100 0 0 {name=l25 lab=p}
C {lab_pin.sym} 1210 -100 0 1 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 130 0 0 {name=MNBD model=sg13_hv_nmos spiceprefix=X w=2u l=10u ng=1 m=1}
C {lab_pin.sym} 1100 70 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 1210 130 0 1 {name=l28 lab=vssa}
C {lab_pin.sym} 1170 160 0 1 {name=l29 lab=snb}
C {sg13g2_pr/rppd.sym} 1170 260 0 0 {name=RNB[1:4] model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=50k}
C {lab_pin.sym} 1170 230 0 1 {name=l30 lab=snb,rnb[1:3]}
C {lab_pin.sym} 1170 290 0 1 {name=l31 lab=rnb[1:3],vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MPK model=sg13_hv_pmos spiceprefix=X w=1u l=5u ng=1 m=1}
C {lab_pin.sym} 1280 -100 0 0 {name=l32 lab=p}
C {lab_pin.sym} 1360 -100 0 1 {name=l33 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 130 0 0 {name=MNK1 model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 1260 70 0 0 {name=l34 lab=ncasc}
C {lab_pin.sym} 1360 130 0 1 {name=l35 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 230 0 0 {name=MNK2 model=sg13_hv_nmos spiceprefix=X w=2u l=10u ng=1 m=1}
C {lab_pin.sym} 1360 230 0 1 {name=l36 lab=vssa}
C {sg13g2_pr/rppd.sym} 1600 -150 0 0 {name=RM1[1:2] model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=50k}
C {lab_pin.sym} 1600 -180 0 0 {name=l37 lab=vdda,rm1[1]}
C {lab_pin.sym} 1600 -120 0 0 {name=l38 lab=rm1[1],sm1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -60 0 1 {name=MPM1 model=sg13_hv_pmos spiceprefix=X w=20u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1600 -90 0 0 {name=l39 lab=sm1}
C {lab_pin.sym} 1560 -60 0 0 {name=l40 lab=vdda}
C {lab_pin.sym} 1600 -30 0 0 {name=l41 lab=y1}
C {sg13g2_pr/rppd.sym} 1600 30 0 0 {name=RD[1:3] model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=50k}
C {lab_pin.sym} 1600 0 0 0 {name=l42 lab=y1,rd[1:2]}
C {lab_pin.sym} 1600 60 0 0 {name=l43 lab=rd[1:2],x1}
C {lab_pin.sym} 1670 -20 0 1 {name=l44 lab=x1}
C {sg13g2_pr/rppd.sym} 1800 -150 0 0 {name=RM2[1:2] model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=50k}
C {lab_pin.sym} 1800 -180 0 1 {name=l45 lab=vdda,rm2[1]}
C {lab_pin.sym} 1800 -120 0 1 {name=l46 lab=rm2[1],sm2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -60 0 0 {name=MPM2 model=sg13_hv_pmos spiceprefix=X w=20u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1800 -90 0 1 {name=l47 lab=sm2}
C {lab_pin.sym} 1840 -60 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 130 0 0 {name=MNC1 model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1600 100 0 0 {name=l49 lab=x1}
C {lab_pin.sym} 1560 130 0 0 {name=l50 lab=ncasc}
C {lab_pin.sym} 1640 130 0 1 {name=l51 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 130 0 0 {name=MNC2 model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 1720 130 0 0 {name=l52 lab=ncasc}
C {lab_pin.sym} 1840 130 0 1 {name=l53 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 260 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=8u l=10u ng=2 m=1}
C {lab_pin.sym} 1530 260 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 1640 260 0 1 {name=l55 lab=vssa}
C {sg13g2_pr/rppd.sym} 1600 340 0 0 {name=RN1 model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=50k}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 260 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=8u l=10u ng=2 m=1}
C {lab_pin.sym} 1720 260 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 1840 260 0 1 {name=l57 lab=vssa}
C {sg13g2_pr/rppd.sym} 1800 340 0 0 {name=RN2 model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=50k}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -100 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=40u l=0.5u ng=2 m=1}
C {lab_pin.sym} 2160 -100 0 1 {name=l58 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CC model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {lab_pin.sym} 2200 50 0 1 {name=l59 lab=zero}
C {sg13g2_pr/rppd.sym} 2200 100 0 0 {name=RZ[1:20] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1k}
C {lab_pin.sym} 2200 70 0 0 {name=l60 lab=zero,rz[1:19]}
C {lab_pin.sym} 2200 130 0 0 {name=l61 lab=rz[1:19],x2}
C {lab_pin.sym} 1800 100 0 1 {name=l62 lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MNS model=sg13_hv_nmos spiceprefix=X w=4u l=10u ng=1 m=1}
C {lab_pin.sym} 2080 200 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 2160 200 0 1 {name=l64 lab=vssa}
C {lab_pin.sym} 2120 230 0 1 {name=l65 lab=sns}
C {sg13g2_pr/rppd.sym} 2120 290 0 0 {name=RNS[1:2] model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=50k}
C {lab_pin.sym} 2120 260 0 1 {name=l66 lab=sns,rns[1]}
C {lab_pin.sym} 2120 320 0 1 {name=l67 lab=rns[1],vssa}
C {sg13g2_pr/rppd.sym} 2500 -150 0 0 {name=RC[1:34] model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=50k}
C {lab_pin.sym} 2500 -180 0 1 {name=l68 lab=vdda,rc[1:33]}
C {lab_pin.sym} 2500 -120 0 1 {name=l69 lab=rc[1:33],sc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -40 0 0 {name=MCD model=sg13_hv_pmos spiceprefix=X w=1.3u l=1u ng=1 m=1}
C {lab_pin.sym} 2500 -70 0 1 {name=l70 lab=sc}
C {lab_pin.sym} 2540 -40 0 1 {name=l71 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 130 0 0 {name=MNCA model=sg13_hv_nmos spiceprefix=X w=2u l=10u ng=1 m=1}
C {lab_pin.sym} 2460 130 0 0 {name=l72 lab=nbias}
C {lab_pin.sym} 2540 130 0 1 {name=l73 lab=vssa}
C {lab_pin.sym} 2500 160 0 1 {name=l74 lab=snc}
C {sg13g2_pr/rppd.sym} 2500 220 0 0 {name=RNC[1:4] model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vssa value=50k}
C {lab_pin.sym} 2500 190 0 1 {name=l75 lab=snc,rnc[1:3]}
C {lab_pin.sym} 2500 250 0 1 {name=l76 lab=rnc[1:3],vssa}
C {lab_wire.sym} 320 -40 0 0 {name=l77 lab=r}
C {lab_wire.sym} 720 300 0 0 {name=l78 lab=st}
C {lab_wire.sym} 1320 170 0 0 {name=l79 lab=nk}
C {lab_wire.sym} 1600 300 0 0 {name=l80 lab=sn1}
C {lab_wire.sym} 1800 300 0 0 {name=l81 lab=sn2}
