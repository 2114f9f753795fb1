v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=PDIN}
C {opin.sym} -400 -380 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -340 0 0 {name=p5 lab=pdb}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=pgate}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=a}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=b}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=vbg}
C {iopin.sym} -400 -140 0 0 {name=p10 lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=PDIN}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=VDD}
T {input inverter, threshold near VDD/2} 50 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MI1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l15 lab=pdb}
C {lab_pin.sym} -20 140 0 0 {name=l16 lab=PDIN}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MI2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=pd}
C {lab_pin.sym} -20 280 0 0 {name=l20 lab=pdb}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l22 lab=VDD}
T {pd buffer} 50 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MI2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l23 lab=pd}
C {lab_pin.sym} -20 420 0 0 {name=l24 lab=pdb}
C {lab_pin.sym} 20 450 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l26 lab=VSS}
T {small, off in power-down} 50 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MI3P w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l27 lab=hi}
C {lab_pin.sym} -20 560 0 0 {name=l28 lab=pdb}
C {lab_pin.sym} 20 530 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l30 lab=VDD}
T {pgate clamp rail, carries the charge} 50 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MI3N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l31 lab=hi}
C {lab_pin.sym} -20 700 0 0 {name=l32 lab=pdb}
C {lab_pin.sym} 20 730 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MI4P w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l35 lab=lo}
C {lab_pin.sym} -20 840 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 20 810 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 840 0 1 {name=l38 lab=VDD}
T {low rail, at VDD when running} 50 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MI4N w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l39 lab=lo}
C {lab_pin.sym} -20 980 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 20 1010 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 980 0 1 {name=l42 lab=VSS}
T {sinks VREF discharge} 50 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MCG w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l43 lab=pgate}
C {lab_pin.sym} 400 0 0 1 {name=l44 lab=pdb}
C {lab_pin.sym} 440 -30 0 1 {name=l45 lab=hi}
C {lab_pin.sym} 440 0 0 1 {name=l46 lab=VDD}
T {pgate to VDD, 10 pF in 100 ns, reverse biased when off} 470 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 140 0 0 {name=MCA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 110 0 1 {name=l47 lab=a}
C {lab_pin.sym} 400 140 0 1 {name=l48 lab=pd}
C {lab_pin.sym} 440 170 0 1 {name=l49 lab=lo}
C {lab_pin.sym} 440 140 0 1 {name=l50 lab=VSS}
T {rail at VDD when off so no leakage} 470 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 280 0 0 {name=MCB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 1 {name=l51 lab=b}
C {lab_pin.sym} 400 280 0 1 {name=l52 lab=pd}
C {lab_pin.sym} 440 310 0 1 {name=l53 lab=lo}
C {lab_pin.sym} 440 280 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=MCV w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=l55 lab=vbg}
C {lab_pin.sym} 400 420 0 1 {name=l56 lab=pd}
C {lab_pin.sym} 440 450 0 1 {name=l57 lab=lo}
C {lab_pin.sym} 440 420 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=MCR w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 1 {name=l59 lab=vref}
C {lab_pin.sym} 400 560 0 1 {name=l60 lab=pd}
C {lab_pin.sym} 440 590 0 1 {name=l61 lab=lo}
C {lab_pin.sym} 440 560 0 1 {name=l62 lab=VSS}
T {VREF to VSS} 470 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 420 700 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l63 lab=pdb}
C {lab_pin.sym} 420 730 0 1 {name=l64 lab=VSS}
T {wire load} 470 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 420 840 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l65 lab=pd}
C {lab_pin.sym} 420 870 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 980 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l67 lab=hi}
C {lab_pin.sym} 420 1010 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 1120 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l69 lab=lo}
C {lab_pin.sym} 420 1150 0 1 {name=l70 lab=VSS}
