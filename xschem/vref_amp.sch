v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -260 2420 -260 {}
L 4 2420 -260 2420 780 {}
L 4 -300 780 2420 780 {}
L 4 -300 -260 -300 780 {}
T {vref_amp: error amplifier, bias lines and cascode bias} -240 -220 0 0 0.5 0.5 {}
T {RST, RSL, RSB, RSP: 78 U each, the same degeneration as the core} -240 -140 0 0 0.2 0.2 {}
T {No cascode on MPB: casc is made from nbias,
and a cascode on casc would latch both lines off.} 1340 -140 0 0 0.2 0.2 {}
T {MPT: copy of the core branch, 3.9 uA tail
MTD: series diode keeps MTR under 3.0 V gate-source
MTR: long and narrow, a trickle of about 0.2 uA} -240 400 0 0 0.2 0.2 {}
T {MN1, MN2: 100 um2 for
1/f noise and offset} 540 600 0 0 0.2 0.2 {}
T {MN3: twice MN1 at twice its
current, no systematic offset} 1000 600 0 0 0.2 0.2 {}
T {MPL: load from the pbias
line, never from gate} 1000 280 0 0 0.2 0.2 {}
T {CC: 1 pF Miller capacitor
RZ: nulling resistor near 1/gm of MN3} 500 250 0 0 0.2 0.2 {}
T {MPP: pbias diode, replica
of the load
MNP: copy of nbias into
the pbias line} 1360 330 0 0 0.2 0.2 {}
T {MPB: core current into
the nbias line
MNB: nbias diode} 1660 330 0 0 0.2 0.2 {}
T {MCD: cascode bias diode
MNC: copy of nbias into
the cascode bias} 1960 330 0 0 0.2 0.2 {}
T {RC: 156 U, twice Rs, so the
mirror keeps 0.4 V across it} 2070 80 0 0 0.2 0.2 {}
N -80 0 100 0 {lab=vdda}
N 1940 190 1940 210 {lab=sc}
N 1640 190 1640 210 {lab=sb}
N 1340 190 1340 210 {lab=sp}
N 980 190 980 210 {lab=sl}
N 300 190 300 210 {lab=st}
N -80 700 1940 700 {lab=vssa}
N 40 0 40 70 {lab=vdda}
N 40 100 100 100 {lab=vdda}
N 100 0 100 100 {lab=vdda}
N 40 130 40 160 {lab=trickle}
N -20 160 40 160 {lab=trickle}
N -20 100 -20 160 {lab=trickle}
N -20 100 0 100 {lab=trickle}
N 40 160 40 210 {lab=trickle}
N 40 240 100 240 {lab=vdda}
N -40 240 0 240 {lab=vssa}
N 40 270 40 340 {lab=tail}
N 240 240 300 240 {lab=vdda}
N 300 270 300 340 {lab=tail}
N 40 340 300 340 {lab=tail}
N -80 340 40 340 {lab=tail}
N 340 240 380 240 {lab=gate}
N 380 170 380 240 {lab=gate}
N 380 170 780 170 {lab=gate}
N 780 170 1580 170 {lab=gate}
N 1580 170 2100 170 {lab=gate}
N 520 590 520 700 {lab=vssa}
N 460 560 520 560 {lab=vssa}
N 440 420 520 420 {lab=d1}
N 520 420 520 480 {lab=d1}
N 520 480 520 530 {lab=d1}
N 520 480 600 480 {lab=d1}
N 600 480 600 560 {lab=d1}
N 560 560 600 560 {lab=d1}
N 600 560 680 560 {lab=d1}
N 720 590 720 700 {lab=vssa}
N 720 560 780 560 {lab=vssa}
N 640 420 720 420 {lab=d2}
N 720 420 720 510 {lab=d2}
N 720 510 720 530 {lab=d2}
N 720 510 900 510 {lab=d2}
N 900 510 900 560 {lab=d2}
N 900 560 940 560 {lab=d2}
N 980 590 980 700 {lab=vssa}
N 980 560 1040 560 {lab=vssa}
N 920 240 980 240 {lab=vdda}
N 980 270 980 320 {lab=gate}
N 980 320 980 530 {lab=gate}
N 840 320 980 320 {lab=gate}
N 780 320 840 320 {lab=gate}
N 780 170 780 320 {lab=gate}
N 1020 240 1280 240 {lab=pbias}
N 1340 240 1400 240 {lab=vdda}
N 1340 270 1340 300 {lab=pbias}
N 1280 300 1340 300 {lab=pbias}
N 1280 240 1280 300 {lab=pbias}
N 1280 240 1300 240 {lab=pbias}
N 1340 300 1340 530 {lab=pbias}
N 1340 590 1340 700 {lab=vssa}
N 1280 560 1340 560 {lab=vssa}
N 1380 560 1560 560 {lab=nbias}
N 1560 560 1600 560 {lab=nbias}
N 1640 240 1700 240 {lab=vdda}
N 1580 170 1580 240 {lab=gate}
N 1580 240 1600 240 {lab=gate}
N 1640 270 1640 480 {lab=nbias}
N 1640 480 1640 530 {lab=nbias}
N 1640 590 1640 700 {lab=vssa}
N 1640 560 1700 560 {lab=vssa}
N 1560 480 1640 480 {lab=nbias}
N 1560 480 1560 560 {lab=nbias}
N 1640 480 1880 480 {lab=nbias}
N 1880 480 1880 560 {lab=nbias}
N 1880 560 1900 560 {lab=nbias}
N 1940 240 2000 240 {lab=vdda}
N 1940 270 1940 300 {lab=casc}
N 1880 300 1940 300 {lab=casc}
N 1880 240 1880 300 {lab=casc}
N 1880 240 1900 240 {lab=casc}
N 1940 300 1940 460 {lab=casc}
N 1940 460 1940 530 {lab=casc}
N 1940 460 2100 460 {lab=casc}
N 1940 590 1940 700 {lab=vssa}
N 1940 560 2000 560 {lab=vssa}
N 840 380 840 390 {lab=zero}
C {iopin.sym} -80 0 0 1 {name=p1 lab=vdda}
C {iopin.sym} -80 700 0 1 {name=p2 lab=vssa}
C {opin.sym} 2100 170 0 0 {name=p3 lab=gate}
C {opin.sym} 2100 460 0 0 {name=p4 lab=casc}
C {opin.sym} -80 340 0 1 {name=p5 lab=tail}
C {ipin.sym} 440 420 0 0 {name=p6 lab=d1}
C {ipin.sym} 640 420 0 0 {name=p7 lab=d2}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RST[1:78] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 300 70 0 0 {name=l1 lab=vdda,rst[1:77]}
C {lab_pin.sym} 300 130 0 0 {name=l2 lab=rst[1:77],st}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 240 0 1 {name=MPT model=sg13_hv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {lab_pin.sym} 300 190 0 0 {name=l3 lab=st}
C {lab_pin.sym} 240 240 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 100 0 0 {name=MTD model=sg13_hv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 240 0 0 {name=MTR model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1 m=1}
C {lab_pin.sym} 100 240 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -40 240 0 0 {name=l6 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 560 0 1 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=10u l=10u ng=1 m=1}
C {lab_pin.sym} 460 560 0 0 {name=l7 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 560 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=10u l=10u ng=1 m=1}
C {lab_pin.sym} 780 560 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 560 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=20u l=10u ng=2 m=1}
C {lab_pin.sym} 1040 560 0 1 {name=l9 lab=vssa}
C {sg13g2_pr/rppd.sym} 980 100 0 0 {name=RSL[1:78] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 980 70 0 0 {name=l10 lab=vdda,rsl[1:77]}
C {lab_pin.sym} 980 130 0 0 {name=l11 lab=rsl[1:77],sl}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 240 0 1 {name=MPL model=sg13_hv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {lab_pin.sym} 980 190 0 0 {name=l12 lab=sl}
C {lab_pin.sym} 920 240 0 0 {name=l13 lab=vdda}
C {sg13g2_pr/rppd.sym} 840 455 2 1 {name=RZ[1:10] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 840 425 0 0 {name=l14 lab=rz[1:9],zero}
C {lab_pin.sym} 840 485 0 0 {name=l15 lab=d2,rz[1:9]}
C {sg13g2_pr/cap_cmim.sym} 840 350 0 0 {name=CC model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {lab_pin.sym} 840 390 0 0 {name=l16 lab=zero}
C {sg13g2_pr/rppd.sym} 1640 100 0 0 {name=RSB[1:78] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 1640 70 0 0 {name=l17 lab=vdda,rsb[1:77]}
C {lab_pin.sym} 1640 130 0 0 {name=l18 lab=rsb[1:77],sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 240 0 0 {name=MPB model=sg13_hv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {lab_pin.sym} 1640 190 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 1700 240 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 560 0 0 {name=MNB model=sg13_hv_nmos spiceprefix=X w=10u l=10u ng=1 m=1}
C {lab_pin.sym} 1700 560 0 1 {name=l21 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 560 0 1 {name=MNP model=sg13_hv_nmos spiceprefix=X w=10u l=10u ng=1 m=1}
C {lab_pin.sym} 1280 560 0 0 {name=l22 lab=vssa}
C {sg13g2_pr/rppd.sym} 1340 100 0 0 {name=RSP[1:78] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 1340 70 0 0 {name=l23 lab=vdda,rsp[1:77]}
C {lab_pin.sym} 1340 130 0 0 {name=l24 lab=rsp[1:77],sp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 240 0 0 {name=MPP model=sg13_hv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {lab_pin.sym} 1340 190 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 1400 240 0 1 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 560 0 0 {name=MNC model=sg13_hv_nmos spiceprefix=X w=10u l=10u ng=1 m=1}
C {lab_pin.sym} 2000 560 0 1 {name=l27 lab=vssa}
C {sg13g2_pr/rppd.sym} 1940 100 0 0 {name=RC[1:156] model=rppd spiceprefix=X w=1u l=3.6u b=0 m=1 body=vssa value=1.00k}
C {lab_pin.sym} 1940 70 0 0 {name=l28 lab=vdda,rc[1:155]}
C {lab_pin.sym} 1940 130 0 0 {name=l29 lab=rc[1:155],sc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 240 0 0 {name=MCD model=sg13_hv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {lab_pin.sym} 1940 190 0 0 {name=l30 lab=sc}
C {lab_pin.sym} 2000 240 0 1 {name=l31 lab=vdda}
C {lab_wire.sym} 40 190 0 0 {name=l32 lab=trickle}
C {lab_wire.sym} 1500 560 0 0 {name=l33 lab=nbias}
C {lab_wire.sym} 1200 240 0 0 {name=l34 lab=pbias}
