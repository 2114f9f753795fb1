v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=pd}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=pdb}
T {NMOS bias unit, ibias diode is two units} 0 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNBIAS l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNTAIL l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNSINK l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 lab=out}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNVCAS l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=vcas}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=VSS}
T {bias filter, ibias follows pgate and would feed the sink forward} 800 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNRF l=50u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=ibias}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=pdb}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=nbias}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNCF l=25u w=25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 1020 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l32 lab=VSS}
T {input pair, 200 um2 for offset, narrow so gm1 stays below the cascode gm} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=50u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l33 lab=x1}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=50u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 180 100 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 220 130 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 220 100 0 1 {name=l40 lab=VSS}
T {PMOS load, 200 um2, long L for first-stage gain} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP3 l=20u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l41 lab=z1}
C {lab_pin.sym} -20 -300 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 20 -330 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP4 l=20u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l45 lab=y}
C {lab_pin.sym} 180 -300 0 0 {name=l46 lab=x1}
C {lab_pin.sym} 220 -330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l48 lab=VDD}
T {common gate, Cc returns at y, gm damps the pair} 400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPC3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l49 lab=x1}
C {lab_pin.sym} -20 -100 0 0 {name=l50 lab=vcas}
C {lab_pin.sym} 20 -130 0 1 {name=l51 lab=z1}
C {lab_pin.sym} 20 -100 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPC4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l53 lab=o1}
C {lab_pin.sym} 180 -100 0 0 {name=l54 lab=vcas}
C {lab_pin.sym} 220 -130 0 1 {name=l55 lab=y}
C {lab_pin.sym} 220 -100 0 1 {name=l56 lab=VDD}
T {cascode gate, narrow long diode} 800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPVCAS l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l57 lab=vcas}
C {lab_pin.sym} 780 -300 0 0 {name=l58 lab=vcas}
C {lab_pin.sym} 820 -330 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l60 lab=VDD}
T {second stage, VSG near the load so x1 and o1 sit level} 1100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1080 -300 0 0 {name=l62 lab=o1}
C {lab_pin.sym} 1120 -330 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1120 -300 0 1 {name=l64 lab=VDD}
T {Cc from out to y} 1100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -50 0 0 {name=CC model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -80 0 1 {name=l65 lab=out}
C {lab_pin.sym} 1100 -20 0 1 {name=l66 lab=y}
T {C1 to VDD, slows the current-buffer pair} 1300 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -50 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -80 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1300 -20 0 1 {name=l68 lab=o1}
T {power-down clamps, all bias off} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MSBIAS l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l69 lab=ibias}
C {lab_pin.sym} -20 650 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 20 680 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 650 0 0 {name=MSNBIAS l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 620 0 1 {name=l73 lab=nbias}
C {lab_pin.sym} 1380 650 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 1420 680 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 650 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=MSTAIL l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 620 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 180 650 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 220 680 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 220 650 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 650 0 0 {name=MSO1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 680 0 1 {name=l81 lab=o1}
C {lab_pin.sym} 380 650 0 0 {name=l82 lab=pdb}
C {lab_pin.sym} 420 620 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 420 650 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 650 0 0 {name=MSX1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 680 0 1 {name=l85 lab=x1}
C {lab_pin.sym} 580 650 0 0 {name=l86 lab=pdb}
C {lab_pin.sym} 620 620 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 620 650 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 650 0 0 {name=MSY l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 680 0 1 {name=l89 lab=y}
C {lab_pin.sym} 780 650 0 0 {name=l90 lab=pdb}
C {lab_pin.sym} 820 620 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 820 650 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 650 0 0 {name=MSZ1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 680 0 1 {name=l93 lab=z1}
C {lab_pin.sym} 980 650 0 0 {name=l94 lab=pdb}
C {lab_pin.sym} 1020 620 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1020 650 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 650 0 0 {name=MSVCAS l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 680 0 1 {name=l97 lab=vcas}
C {lab_pin.sym} 1180 650 0 0 {name=l98 lab=pdb}
C {lab_pin.sym} 1220 620 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1220 650 0 1 {name=l100 lab=VDD}
T {estimated wire loads} 1500 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l101 lab=o1}
C {lab_pin.sym} 1500 -270 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 -300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l103 lab=y}
C {lab_pin.sym} 1620 -270 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1740 -300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1740 -330 0 1 {name=l105 lab=x1}
C {lab_pin.sym} 1740 -270 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1860 -300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1860 -330 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 1860 -270 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1980 -300 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1980 -330 0 1 {name=l109 lab=out}
C {lab_pin.sym} 1980 -270 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 -300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l111 lab=ibias}
C {lab_pin.sym} 2100 -270 0 1 {name=l112 lab=VSS}
