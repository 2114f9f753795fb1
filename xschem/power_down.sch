v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -420 0 0 {name=p3 lab=PDIN}
C {opin.sym} -700 -380 0 0 {name=p4 lab=pd}
C {opin.sym} -700 -340 0 0 {name=p5 lab=pdb}
C {iopin.sym} -700 -300 0 0 {name=p6 lab=pgate}
C {iopin.sym} -700 -260 0 0 {name=p7 lab=a}
C {iopin.sym} -700 -220 0 0 {name=p8 lab=b}
C {iopin.sym} -700 -180 0 0 {name=p9 lab=vbg}
C {iopin.sym} -700 -140 0 0 {name=p10 lab=vref}
T {input inverter, threshold near VDD/2} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -404 0 0 {name=MI1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -374 0 1 {name=l11 lab=pdb}
C {lab_pin.sym} 20 -404 0 0 {name=l12 lab=PDIN}
C {lab_pin.sym} 60 -434 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 60 -404 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -404 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -434 0 1 {name=l15 lab=pdb}
C {lab_pin.sym} 240 -404 0 0 {name=l16 lab=PDIN}
C {lab_pin.sym} 280 -374 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 280 -404 0 1 {name=l18 lab=VSS}
T {pd buffer} 560 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -404 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -374 0 1 {name=l19 lab=pd}
C {lab_pin.sym} 580 -404 0 0 {name=l20 lab=pdb}
C {lab_pin.sym} 620 -434 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -404 0 1 {name=l22 lab=VDD}
T {small, off in power-down} 900 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -404 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -434 0 1 {name=l23 lab=pd}
C {lab_pin.sym} 920 -404 0 0 {name=l24 lab=pdb}
C {lab_pin.sym} 960 -374 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 960 -404 0 1 {name=l26 lab=VSS}
T {pgate clamp rail, the PMOS carries the
charge} 1240 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -378 0 0 {name=MI3P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -348 0 1 {name=l27 lab=hi}
C {lab_pin.sym} 1260 -378 0 0 {name=l28 lab=pdb}
C {lab_pin.sym} 1300 -408 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1300 -378 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -378 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -408 0 1 {name=l31 lab=hi}
C {lab_pin.sym} 1480 -378 0 0 {name=l32 lab=pdb}
C {lab_pin.sym} 1520 -348 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1520 -378 0 1 {name=l34 lab=VSS}
T {low rail, at VDD when running} 1800 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -404 0 0 {name=MI4P l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -374 0 1 {name=l35 lab=lo}
C {lab_pin.sym} 1820 -404 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 1860 -434 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1860 -404 0 1 {name=l38 lab=VDD}
T {sinks VREF discharge} 2140 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -404 0 0 {name=MI4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 -434 0 1 {name=l39 lab=lo}
C {lab_pin.sym} 2160 -404 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 2200 -374 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2200 -404 0 1 {name=l42 lab=VSS}
T {pgate to VDD, 10 pF in 100 ns, reverse
biased when off} 2480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -378 0 0 {name=MCG l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -348 0 1 {name=l43 lab=pgate}
C {lab_pin.sym} 2500 -378 0 0 {name=l44 lab=pdb}
C {lab_pin.sym} 2540 -408 0 1 {name=l45 lab=hi}
C {lab_pin.sym} 2540 -378 0 1 {name=l46 lab=VDD}
T {a, b and vbg to the low rail, rail at VDD
when off so no leakage} 2866 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2906 -378 0 0 {name=MCA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2926 -408 0 1 {name=l47 lab=a}
C {lab_pin.sym} 2886 -378 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 2926 -348 0 1 {name=l49 lab=lo}
C {lab_pin.sym} 2926 -378 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3126 -378 0 0 {name=MCB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3146 -408 0 1 {name=l51 lab=b}
C {lab_pin.sym} 3106 -378 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 3146 -348 0 1 {name=l53 lab=lo}
C {lab_pin.sym} 3146 -378 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3346 -378 0 0 {name=MCV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3366 -408 0 1 {name=l55 lab=vbg}
C {lab_pin.sym} 3326 -378 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 3366 -348 0 1 {name=l57 lab=lo}
C {lab_pin.sym} 3366 -378 0 1 {name=l58 lab=VSS}
T {VREF to VSS} 3646 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3686 -404 0 0 {name=MCR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3706 -434 0 1 {name=l59 lab=vref}
C {lab_pin.sym} 3666 -404 0 0 {name=l60 lab=pd}
C {lab_pin.sym} 3706 -374 0 1 {name=l61 lab=lo}
C {lab_pin.sym} 3706 -404 0 1 {name=l62 lab=VSS}
T {estimated wire loads} 0 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 8 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 40 -22 0 1 {name=l63 lab=pdb}
C {lab_pin.sym} 40 38 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 8 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 -22 0 1 {name=l65 lab=pd}
C {lab_pin.sym} 200 38 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 8 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 -22 0 1 {name=l67 lab=hi}
C {lab_pin.sym} 360 38 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 8 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 -22 0 1 {name=l69 lab=lo}
C {lab_pin.sym} 520 38 0 1 {name=l70 lab=VSS}
