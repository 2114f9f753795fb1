v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -420 0 0 {name=p3 lab=pgate}
C {opin.sym} -700 -380 0 0 {name=p4 lab=a}
C {opin.sym} -700 -340 0 0 {name=p5 lab=b}
C {opin.sym} -700 -300 0 0 {name=p6 lab=vbg}
C {opin.sym} -700 -260 0 0 {name=p7 lab=ibuf}
T {PMOS mirror, 200 um2, gm/Id near 10, long L
against Early effect} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -378 0 0 {name=MA l=10u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -348 0 1 {name=l8 lab=a}
C {lab_pin.sym} 20 -378 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 60 -408 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 60 -378 0 1 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -378 0 0 {name=MB l=10u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -348 0 1 {name=l12 lab=b}
C {lab_pin.sym} 240 -378 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 280 -408 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 280 -378 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -378 0 0 {name=MOUT l=10u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -348 0 1 {name=l16 lab=vbg}
C {lab_pin.sym} 460 -378 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 500 -408 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 500 -378 0 1 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -378 0 0 {name=MBUF l=10u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -348 0 1 {name=l20 lab=ibuf}
C {lab_pin.sym} 680 -378 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} 720 -408 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 720 -378 0 1 {name=l23 lab=VDD}
T {Q1, 16 npn13G2 units, one instance each for
area mismatch} 1000 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 -378 0 0 {name=Q1[0:15] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1060 -408 0 1 {name=l24 lab=a}
C {lab_pin.sym} 1020 -378 0 0 {name=l25 lab=a}
C {lab_pin.sym} 1060 -348 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1060 -378 0 1 {name=l27 lab=VSS}
T {Q2, 128 units for the 1:8 emitter ratio} 1421 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1461 -404 0 0 {name=Q2[0:127] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1481 -434 0 1 {name=l28 lab=c2}
C {lab_pin.sym} 1441 -404 0 0 {name=l29 lab=c2}
C {lab_pin.sym} 1481 -374 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1481 -404 0 1 {name=l31 lab=VSS}
T {R1 PTAT, one rppd unit size for R1 R2 R3 so
they interdigitate} 1814 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1854 -378 0 0 {name=R1[0:11] w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1854 -408 0 1 {name=l32 lab=b,r1_[1:11]}
C {lab_pin.sym} 1854 -348 0 1 {name=l33 lab=r1_[1:11],c2}
T {R2a, same units as R1} 2235 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2275 -404 0 0 {name=R2A[0:97] w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2275 -434 0 1 {name=l34 lab=a,r2a_[1:97]}
C {lab_pin.sym} 2275 -374 0 1 {name=l35 lab=r2a_[1:97],VSS}
T {R2b, same units as R1} 2515 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2555 -404 0 0 {name=R2B[0:97] w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2555 -434 0 1 {name=l36 lab=b,r2b_[1:97]}
C {lab_pin.sym} 2555 -374 0 1 {name=l37 lab=r2b_[1:97],VSS}
T {R3 sets VREF, same units as R1} 2795 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2835 -404 0 0 {name=R3[0:55] w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2835 -434 0 1 {name=l38 lab=vbg,r3_[1:55]}
C {lab_pin.sym} 2835 -374 0 1 {name=l39 lab=r3_[1:55],VSS}
