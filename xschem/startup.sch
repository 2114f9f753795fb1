v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -460 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -420 0 0 {name=p3 lab=pgate}
C {ipin.sym} -700 -380 0 0 {name=p4 lab=a}
C {ipin.sym} -700 -340 0 0 {name=p5 lab=KICK}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=pd}
C {ipin.sym} -700 -260 0 0 {name=p7 lab=pdb}
C {opin.sym} -700 -220 0 0 {name=p8 lab=core_ok}
T {one eighth of a mirror device, same L} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -404 0 0 {name=MCOPY l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -374 0 1 {name=l9 lab=rep}
C {lab_pin.sym} 20 -404 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 60 -434 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 60 -404 0 1 {name=l12 lab=VDD}
T {replica, 74 rppd units, 0.94 of 8 times R2,
so a dead core reads below a and a core
whose Q1 carries a twentieth of the branch
reads running} 379 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 419 -326 0 0 {name=RREP[0:73] w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 419 -356 0 1 {name=l13 lab=rep,r[1:73]}
C {lab_pin.sym} 419 -296 0 1 {name=l14 lab=r[1:73],VSS}
T {replica to VSS in power-down at its top and
every 18 units, so a 100 ns pulse empties
it, short against leakage at 125 C} 800 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -352 0 0 {name=MRCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -382 0 1 {name=l15 lab=rep}
C {lab_pin.sym} 820 -352 0 0 {name=l16 lab=pd}
C {lab_pin.sym} 860 -322 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 860 -352 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -352 0 0 {name=MRCL18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -382 0 1 {name=l19 lab=r[18]}
C {lab_pin.sym} 1040 -352 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 1080 -322 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1080 -352 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -352 0 0 {name=MRCL36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -382 0 1 {name=l23 lab=r[36]}
C {lab_pin.sym} 1260 -352 0 0 {name=l24 lab=pd}
C {lab_pin.sym} 1300 -322 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1300 -352 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -352 0 0 {name=MRCL54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -382 0 1 {name=l27 lab=r[54]}
C {lab_pin.sym} 1480 -352 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 1520 -322 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1520 -352 0 1 {name=l30 lab=VSS}
T {bias copy near 60 nA, so the start-up draws
under 0.5 uA once the core runs} 1800 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -378 0 0 {name=MBIAS l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -348 0 1 {name=l31 lab=nb}
C {lab_pin.sym} 1820 -378 0 0 {name=l32 lab=pgate}
C {lab_pin.sym} 1860 -408 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1860 -378 0 1 {name=l34 lab=VDD}
T {tail mirror 2 to 1, long L} 2221 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2261 -404 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2281 -434 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 2241 -404 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 2281 -374 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2281 -404 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2481 -404 0 0 {name=MNT l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2501 -434 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 2461 -404 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 2501 -374 0 1 {name=l41 lab=tfoot}
C {lab_pin.sym} 2501 -404 0 1 {name=l42 lab=VSS}
T {input pair, weak inversion, gate only on a} 2781 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2821 -404 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2841 -434 0 1 {name=l43 lab=xa}
C {lab_pin.sym} 2801 -404 0 0 {name=l44 lab=a}
C {lab_pin.sym} 2841 -374 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 2841 -404 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3041 -404 0 0 {name=MNR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3061 -434 0 1 {name=l47 lab=xr}
C {lab_pin.sym} 3021 -404 0 0 {name=l48 lab=rep}
C {lab_pin.sym} 3061 -374 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 3061 -404 0 1 {name=l50 lab=VSS}
T {load diodes, short for speed} 3341 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3381 -404 0 0 {name=MPA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3401 -374 0 1 {name=l51 lab=xa}
C {lab_pin.sym} 3361 -404 0 0 {name=l52 lab=xa}
C {lab_pin.sym} 3401 -434 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 3401 -404 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3601 -404 0 0 {name=MPR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3621 -374 0 1 {name=l55 lab=xr}
C {lab_pin.sym} 3581 -404 0 0 {name=l56 lab=xr}
C {lab_pin.sym} 3621 -434 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 3621 -404 0 1 {name=l58 lab=VDD}
T {a side sources into out, 1 to 4 so out slews
fast} 0 -36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 86 0 0 {name=MPA2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 116 0 1 {name=l59 lab=out}
C {lab_pin.sym} 20 86 0 0 {name=l60 lab=xa}
C {lab_pin.sym} 60 56 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 60 86 0 1 {name=l62 lab=VDD}
T {rep side mirrored down} 428 -36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 468 60 0 0 {name=MPR2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 488 90 0 1 {name=l63 lab=xm}
C {lab_pin.sym} 448 60 0 0 {name=l64 lab=xr}
C {lab_pin.sym} 488 30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 488 60 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 688 60 0 0 {name=MNM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 708 30 0 1 {name=l67 lab=xm}
C {lab_pin.sym} 668 60 0 0 {name=l68 lab=xm}
C {lab_pin.sym} 708 90 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 708 60 0 1 {name=l70 lab=VSS}
T {rep side sinks from out, 1 to 4} 988 -36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1028 60 0 0 {name=MNM2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1048 30 0 1 {name=l71 lab=out}
C {lab_pin.sym} 1008 60 0 0 {name=l72 lab=xm}
C {lab_pin.sym} 1048 90 0 1 {name=l73 lab=m2foot}
C {lab_pin.sym} 1048 60 0 1 {name=l74 lab=VSS}
T {stacks its leakage from out, held high in
power-down} 1328 -36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1368 86 0 0 {name=MSM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1388 56 0 1 {name=l75 lab=m2foot}
C {lab_pin.sym} 1348 86 0 0 {name=l76 lab=pdb}
C {lab_pin.sym} 1388 116 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1388 86 0 1 {name=l78 lab=VSS}
T {nb and xm to VSS in power-down} 1735 -36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1775 60 0 0 {name=MCNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1795 30 0 1 {name=l79 lab=nb}
C {lab_pin.sym} 1755 60 0 0 {name=l80 lab=pd}
C {lab_pin.sym} 1795 90 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1795 60 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1995 60 0 0 {name=MCXM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2015 30 0 1 {name=l83 lab=xm}
C {lab_pin.sym} 1975 60 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 2015 90 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2015 60 0 1 {name=l86 lab=VSS}
T {tail, xa and xr to VDD, so the pair, which
leaks most at this length, sees no voltage} 2295 -36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2335 86 0 0 {name=MCT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2355 116 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 2315 86 0 0 {name=l88 lab=pdb}
C {lab_pin.sym} 2355 56 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2355 86 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2555 86 0 0 {name=MCXA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2575 116 0 1 {name=l91 lab=xa}
C {lab_pin.sym} 2535 86 0 0 {name=l92 lab=pdb}
C {lab_pin.sym} 2575 56 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2575 86 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2775 86 0 0 {name=MCXR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2795 116 0 1 {name=l95 lab=xr}
C {lab_pin.sym} 2755 86 0 0 {name=l96 lab=pdb}
C {lab_pin.sym} 2795 56 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2795 86 0 1 {name=l98 lab=VDD}
T {short switch under the tail, stacks its
leakage in power-down} 3075 -36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3115 86 0 0 {name=MST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3135 56 0 1 {name=l99 lab=tfoot}
C {lab_pin.sym} 3095 86 0 0 {name=l100 lab=pdb}
C {lab_pin.sym} 3135 116 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 3135 86 0 1 {name=l102 lab=VSS}
T {stack node and delay source to VDD in power-
down} 0 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 498 0 0 {name=MCMF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 528 0 1 {name=l103 lab=m2foot}
C {lab_pin.sym} 20 498 0 0 {name=l104 lab=pdb}
C {lab_pin.sym} 60 468 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 60 498 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 498 0 0 {name=MCDS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 528 0 1 {name=l107 lab=ds}
C {lab_pin.sym} 240 498 0 0 {name=l108 lab=pdb}
C {lab_pin.sym} 280 468 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 280 498 0 1 {name=l110 lab=VDD}
T {off in power-down} 560 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 472 0 0 {name=MPE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 502 0 1 {name=l111 lab=pu}
C {lab_pin.sym} 580 472 0 0 {name=l112 lab=pd}
C {lab_pin.sym} 620 442 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 620 472 0 1 {name=l114 lab=VDD}
T {weak pull-up that fades as rep rises, so out
reads dead when no current flows, long to
match the halved tail} 900 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 524 0 0 {name=MPU l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 554 0 1 {name=l115 lab=out}
C {lab_pin.sym} 920 524 0 0 {name=l116 lab=rep}
C {lab_pin.sym} 960 494 0 1 {name=l117 lab=pu}
C {lab_pin.sym} 960 524 0 1 {name=l118 lab=VDD}
T {comparator output to dead in power-down} 1328 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1368 472 0 0 {name=MOCL l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1388 502 0 1 {name=l119 lab=out}
C {lab_pin.sym} 1348 472 0 0 {name=l120 lab=pdb}
C {lab_pin.sym} 1388 442 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1388 472 0 1 {name=l122 lab=VDD}
T {starved charge, core_ok about 0.3 us after
the comparator, since y tied to z1 keeps Cc
charged} 1721 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1761 524 0 0 {name=MDS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1781 554 0 1 {name=l123 lab=ds}
C {lab_pin.sym} 1741 524 0 0 {name=l124 lab=pd}
C {lab_pin.sym} 1781 494 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1781 524 0 1 {name=l126 lab=VDD}
T {charge while the comparator says running} 2142 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2182 472 0 0 {name=MDS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2202 502 0 1 {name=l127 lab=d}
C {lab_pin.sym} 2162 472 0 0 {name=l128 lab=out}
C {lab_pin.sym} 2202 442 0 1 {name=l129 lab=ds}
C {lab_pin.sym} 2202 472 0 1 {name=l130 lab=VDD}
T {fast reset when the core drops out} 2542 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2582 472 0 0 {name=MDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2602 442 0 1 {name=l131 lab=d}
C {lab_pin.sym} 2562 472 0 0 {name=l132 lab=out}
C {lab_pin.sym} 2602 502 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2602 472 0 1 {name=l134 lab=VSS}
T {delay capacitor, MIM since a gate of this
area leaks 180 nA at fast_hot} 2900 376 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 498 0 0 {name=CD model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 468 0 1 {name=l135 lab=d}
C {lab_pin.sym} 2940 528 0 1 {name=l136 lab=VSS}
T {square up core_ok} 0 814 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 910 0 0 {name=MDI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 940 0 1 {name=l137 lab=di}
C {lab_pin.sym} 20 910 0 0 {name=l138 lab=d}
C {lab_pin.sym} 60 880 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 60 910 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 910 0 0 {name=MDI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 880 0 1 {name=l141 lab=di}
C {lab_pin.sym} 240 910 0 0 {name=l142 lab=d}
C {lab_pin.sym} 280 940 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 280 910 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 910 0 0 {name=MDI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 940 0 1 {name=l145 lab=core_ok}
C {lab_pin.sym} 460 910 0 0 {name=l146 lab=di}
C {lab_pin.sym} 500 880 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 500 910 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 910 0 0 {name=MDI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 880 0 1 {name=l149 lab=core_ok}
C {lab_pin.sym} 680 910 0 0 {name=l150 lab=di}
C {lab_pin.sym} 720 940 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 720 910 0 1 {name=l152 lab=VSS}
T {okb} 1000 814 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 910 0 0 {name=MOKP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 940 0 1 {name=l153 lab=okb}
C {lab_pin.sym} 1020 910 0 0 {name=l154 lab=core_ok}
C {lab_pin.sym} 1060 880 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1060 910 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 910 0 0 {name=MOKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 1 {name=l157 lab=okb}
C {lab_pin.sym} 1240 910 0 0 {name=l158 lab=core_ok}
C {lab_pin.sym} 1280 940 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1280 910 0 1 {name=l160 lab=VSS}
T {twin of the amplifier's release delay, 20
units into 0.6 pF, so the pre-bias lets go
of pgate when the amplifier's o1 and y do} 1560 814 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 962 0 0 {name=RDLY[0:19] w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 932 0 1 {name=l161 lab=okb,dl[1:19]}
C {lab_pin.sym} 1600 992 0 1 {name=l162 lab=dl[1:19],late}
C {sg13g2_pr/cap_cmim.sym} 1820 962 0 0 {name=CDLY model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 932 0 1 {name=l163 lab=late}
C {lab_pin.sym} 1820 992 0 1 {name=l164 lab=VSS}
T {sets late at once when core_ok falls} 2120 814 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 910 0 0 {name=MSET l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 940 0 1 {name=l165 lab=late}
C {lab_pin.sym} 2140 910 0 0 {name=l166 lab=core_ok}
C {lab_pin.sym} 2180 880 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 2180 910 0 1 {name=l168 lab=VDD}
T {delayed core_ok and its complement} 2492 814 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2532 910 0 0 {name=MLI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2552 940 0 1 {name=l169 lab=okd}
C {lab_pin.sym} 2512 910 0 0 {name=l170 lab=late}
C {lab_pin.sym} 2552 880 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 2552 910 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2752 910 0 0 {name=MLI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2772 880 0 1 {name=l173 lab=okd}
C {lab_pin.sym} 2732 910 0 0 {name=l174 lab=late}
C {lab_pin.sym} 2772 940 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2772 910 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2972 910 0 0 {name=MLI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2992 940 0 1 {name=l177 lab=okdb}
C {lab_pin.sym} 2952 910 0 0 {name=l178 lab=okd}
C {lab_pin.sym} 2992 880 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 2992 910 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3192 910 0 0 {name=MLI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3212 880 0 1 {name=l181 lab=okdb}
C {lab_pin.sym} 3172 910 0 0 {name=l182 lab=okd}
C {lab_pin.sym} 3212 940 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 3212 910 0 1 {name=l184 lab=VSS}
T {pre-bias diode, two mirror units at the core
density} 3492 814 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3532 936 0 0 {name=MPRE l=10u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3552 966 0 1 {name=l185 lab=pre}
C {lab_pin.sym} 3512 936 0 0 {name=l186 lab=pre}
C {lab_pin.sym} 3552 906 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 3552 936 0 1 {name=l188 lab=VDD}
T {60 units from VDD land below the operating
point even at 1.32 V, the servo adds the
rest} 0 1252 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 1400 0 0 {name=RPRE[0:59] w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 1370 0 1 {name=l189 lab=pre,p[1:59]}
C {lab_pin.sym} 40 1430 0 1 {name=l190 lab=p[1:59],pen}
T {pre-bias on only while starting, off in
power-down, MPEN2 short against leakage at
125 C} 414 1252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 454 1400 0 0 {name=MPEN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 474 1370 0 1 {name=l191 lab=pen}
C {lab_pin.sym} 434 1400 0 0 {name=l192 lab=okdb}
C {lab_pin.sym} 474 1430 0 1 {name=l193 lab=pen2}
C {lab_pin.sym} 474 1400 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 674 1400 0 0 {name=MPEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 694 1370 0 1 {name=l195 lab=pen2}
C {lab_pin.sym} 654 1400 0 0 {name=l196 lab=pdb}
C {lab_pin.sym} 694 1430 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 694 1400 0 1 {name=l198 lab=VSS}
T {string end to VDD while off, so no node of
it floats} 974 1252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1014 1374 0 0 {name=MPCL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1034 1404 0 1 {name=l199 lab=pen}
C {lab_pin.sym} 994 1374 0 0 {name=l200 lab=okdb}
C {lab_pin.sym} 1034 1344 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1034 1374 0 1 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1234 1374 0 0 {name=MPCL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1254 1404 0 1 {name=l203 lab=pen}
C {lab_pin.sym} 1214 1374 0 0 {name=l204 lab=pdb}
C {lab_pin.sym} 1254 1344 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1254 1374 0 1 {name=l206 lab=VDD}
T {pre-bias onto pgate, wide since both devices
sit near threshold at slow_cold} 1534 1252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1574 1374 0 0 {name=MTGN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1594 1344 0 1 {name=l207 lab=pgate}
C {lab_pin.sym} 1554 1374 0 0 {name=l208 lab=okdb}
C {lab_pin.sym} 1594 1404 0 1 {name=l209 lab=pre}
C {lab_pin.sym} 1594 1374 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1794 1374 0 0 {name=MTGP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1814 1404 0 1 {name=l211 lab=pgate}
C {lab_pin.sym} 1774 1374 0 0 {name=l212 lab=okd}
C {lab_pin.sym} 1814 1344 0 1 {name=l213 lab=pre}
C {lab_pin.sym} 1814 1374 0 1 {name=l214 lab=VDD}
T {copy of Q1, 16 units on a} 2094 1252 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2134 1348 0 0 {name=QCOPY[0:15] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2154 1318 0 1 {name=l215 lab=err}
C {lab_pin.sym} 2114 1348 0 0 {name=l216 lab=a}
C {lab_pin.sym} 2154 1378 0 1 {name=l217 lab=ecopy}
C {lab_pin.sym} 2154 1348 0 1 {name=l218 lab=VSS}
T {twin of Q2, 32 units on a over 20 R1 units,
carries half the copy's current 5 to 11 percent
below the core's operating point; with 19 units
the servo's overshoot in the start reached it
at fast_hot} 2414 1252 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2454 1400 0 0 {name=QTWIN[0:31] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2474 1370 0 1 {name=l219 lab=twin}
C {lab_pin.sym} 2434 1400 0 0 {name=l220 lab=a}
C {lab_pin.sym} 2474 1430 0 1 {name=l221 lab=etwin}
C {lab_pin.sym} 2474 1400 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/rppd.sym} 2654 1400 0 0 {name=RTWIN[0:19] w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2654 1370 0 1 {name=l223 lab=etwin,tw[1:19]}
C {lab_pin.sym} 2654 1430 0 1 {name=l224 lab=tw[1:19],twinfoot}
T {emitter feet, open from core_ok while the
amplifier is still tied, so the step this
puts on a has settled by the hand-over} 2934 1252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2974 1400 0 0 {name=MFOOTC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2994 1370 0 1 {name=l225 lab=ecopy}
C {lab_pin.sym} 2954 1400 0 0 {name=l226 lab=okb}
C {lab_pin.sym} 2994 1430 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2994 1400 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3194 1400 0 0 {name=MFOOTT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3214 1370 0 1 {name=l229 lab=twinfoot}
C {lab_pin.sym} 3174 1400 0 0 {name=l230 lab=okb}
C {lab_pin.sym} 3214 1430 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 3214 1400 0 1 {name=l232 lab=VSS}
T {twin current doubled onto err against the
copy} 0 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1812 0 0 {name=MTWIN l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1842 0 1 {name=l233 lab=twin}
C {lab_pin.sym} 20 1812 0 0 {name=l234 lab=twin}
C {lab_pin.sym} 60 1782 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 60 1812 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1812 0 0 {name=MTWIN2 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1842 0 1 {name=l237 lab=err}
C {lab_pin.sym} 240 1812 0 0 {name=l238 lab=twin}
C {lab_pin.sym} 280 1782 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 280 1812 0 1 {name=l240 lab=VDD}
T {integrator} 560 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1786 0 0 {name=CERR model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1756 0 1 {name=l241 lab=err}
C {lab_pin.sym} 600 1816 0 1 {name=l242 lab=VSS}
T {floor of two diodes less a follower, so err
starts near the pull's threshold instead of
VSS} 900 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1838 0 0 {name=MFLB1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1868 0 1 {name=l243 lab=floorbias}
C {lab_pin.sym} 920 1838 0 0 {name=l244 lab=pd}
C {lab_pin.sym} 960 1808 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 960 1838 0 1 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1838 0 0 {name=MFLB2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1868 0 1 {name=l247 lab=floor}
C {lab_pin.sym} 1140 1838 0 0 {name=l248 lab=okd}
C {lab_pin.sym} 1180 1808 0 1 {name=l249 lab=floorbias}
C {lab_pin.sym} 1180 1838 0 1 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1838 0 0 {name=MFLOOR1 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1808 0 1 {name=l251 lab=floor}
C {lab_pin.sym} 1360 1838 0 0 {name=l252 lab=floor}
C {lab_pin.sym} 1400 1868 0 1 {name=l253 lab=floormid}
C {lab_pin.sym} 1400 1838 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1838 0 0 {name=MFLOOR2 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1808 0 1 {name=l255 lab=floormid}
C {lab_pin.sym} 1580 1838 0 0 {name=l256 lab=floormid}
C {lab_pin.sym} 1620 1868 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 1620 1838 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1838 0 0 {name=MFOLLOW l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1808 0 1 {name=l259 lab=floorbias}
C {lab_pin.sym} 1800 1838 0 0 {name=l260 lab=floor}
C {lab_pin.sym} 1840 1868 0 1 {name=l261 lab=err}
C {lab_pin.sym} 1840 1838 0 1 {name=l262 lab=VSS}
T {floor nodes to VSS in power-down, so none
floats at -40 C} 2120 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1812 0 0 {name=MCFLOOR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1782 0 1 {name=l263 lab=floor}
C {lab_pin.sym} 2140 1812 0 0 {name=l264 lab=pd}
C {lab_pin.sym} 2180 1842 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 2180 1812 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1812 0 0 {name=MCFLOOR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1782 0 1 {name=l267 lab=floormid}
C {lab_pin.sym} 2360 1812 0 0 {name=l268 lab=pd}
C {lab_pin.sym} 2400 1842 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 2400 1812 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1812 0 0 {name=MCFLOOR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1782 0 1 {name=l271 lab=floorbias}
C {lab_pin.sym} 2580 1812 0 0 {name=l272 lab=pd}
C {lab_pin.sym} 2620 1842 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 2620 1812 0 1 {name=l274 lab=VSS}
T {degenerated pull on pre, adds to the string} 2900 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1786 0 0 {name=MPULL l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1756 0 1 {name=l275 lab=pre}
C {lab_pin.sym} 2920 1786 0 0 {name=l276 lab=err}
C {lab_pin.sym} 2960 1816 0 1 {name=l277 lab=pullsource}
C {lab_pin.sym} 2960 1786 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/rppd.sym} 3160 1786 0 0 {name=RDEG[0:21] w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3160 1756 0 1 {name=l279 lab=pullsource,dg[1:21]}
C {lab_pin.sym} 3160 1816 0 1 {name=l280 lab=dg[1:21],pen}
T {twin to VDD from core_ok, so err holds until
the hand-over} 0 2128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2250 0 0 {name=MCTWIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2280 0 1 {name=l281 lab=twin}
C {lab_pin.sym} 20 2250 0 0 {name=l282 lab=okb}
C {lab_pin.sym} 60 2220 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 60 2250 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2250 0 0 {name=MCTWIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2280 0 1 {name=l285 lab=twin}
C {lab_pin.sym} 240 2250 0 0 {name=l286 lab=pdb}
C {lab_pin.sym} 280 2220 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 280 2250 0 1 {name=l288 lab=VDD}
T {err to VSS in power-down only, since a
collector driven once the amplifier runs
kicks a through its junction} 560 2128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2276 0 0 {name=MCERR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2246 0 1 {name=l289 lab=err}
C {lab_pin.sym} 580 2276 0 0 {name=l290 lab=pd}
C {lab_pin.sym} 620 2306 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 620 2276 0 1 {name=l292 lab=VSS}
T {estimated wire loads} 960 2128 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2224 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 2194 0 1 {name=l293 lab=rep}
C {lab_pin.sym} 1000 2254 0 1 {name=l294 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 2224 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 2194 0 1 {name=l295 lab=out}
C {lab_pin.sym} 1160 2254 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 2224 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 2194 0 1 {name=l297 lab=xa}
C {lab_pin.sym} 1320 2254 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1480 2224 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1480 2194 0 1 {name=l299 lab=xr}
C {lab_pin.sym} 1480 2254 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 2224 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1640 2194 0 1 {name=l301 lab=tail}
C {lab_pin.sym} 1640 2254 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 2224 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 2194 0 1 {name=l303 lab=core_ok}
C {lab_pin.sym} 1800 2254 0 1 {name=l304 lab=VSS}
T {bleed reference, MBLREF 0.5/10 um against
MPRE's 40/10 um: an eightieth of the pre-bias
current; a larger bleed speeds the cold start
but lets the servo wind up past its landing
at fast_hot} 0 2526 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2688 0 0 {name=MBLREF l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2718 0 1 {name=l309 lab=bl}
C {lab_pin.sym} 240 2688 0 0 {name=l310 lab=pre}
C {lab_pin.sym} 280 2658 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 280 2688 0 1 {name=l312 lab=VDD}
T {bleed on twin, so its mirror conducts from
the release instead of waiting for the twin's
own few nanoamps to pull 32 collectors down;
the same current twice on err cancels the
mirrored bleed; MBLD and MBLT 2/4 um, 4 um long
as the twin's mirror for matching at tens of nA;
MBLE two such fingers for twice the current} 560 2506 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2688 0 0 {name=MBLD l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2658 0 1 {name=l313 lab=bl}
C {lab_pin.sym} 580 2688 0 0 {name=l314 lab=bl}
C {lab_pin.sym} 620 2718 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 620 2688 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2688 0 0 {name=MBLT l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2658 0 1 {name=l317 lab=twin}
C {lab_pin.sym} 800 2688 0 0 {name=l318 lab=bl}
C {lab_pin.sym} 840 2718 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 840 2688 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2688 0 0 {name=MBLE l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2658 0 1 {name=l321 lab=bled}
C {lab_pin.sym} 1020 2688 0 0 {name=l322 lab=bl}
C {lab_pin.sym} 1060 2718 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 1060 2688 0 1 {name=l324 lab=VSS}
T {err side switched off at core_ok, and its
middle node lifted to VDD then, so nothing
drains err once the core runs; MBLES 2 um long
to keep its off leakage into err small, MBLEH
a minimum switch} 1340 2526 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2688 0 0 {name=MBLES l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 2658 0 1 {name=l325 lab=err}
C {lab_pin.sym} 1360 2688 0 0 {name=l326 lab=okb}
C {lab_pin.sym} 1400 2718 0 1 {name=l327 lab=bled}
C {lab_pin.sym} 1400 2688 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2688 0 0 {name=MBLEH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2718 0 1 {name=l337 lab=bled}
C {lab_pin.sym} 1580 2688 0 0 {name=l338 lab=okb}
C {lab_pin.sym} 1620 2658 0 1 {name=l339 lab=VDD}
C {lab_pin.sym} 1620 2688 0 1 {name=l340 lab=VDD}
T {bl to VSS from core_ok and in power-down,
minimum switches} 1900 2566 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 2688 0 0 {name=MBLC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 2658 0 1 {name=l329 lab=bl}
C {lab_pin.sym} 1920 2688 0 0 {name=l330 lab=core_ok}
C {lab_pin.sym} 1960 2718 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 1960 2688 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2688 0 0 {name=MBLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2658 0 1 {name=l333 lab=bl}
C {lab_pin.sym} 2140 2688 0 0 {name=l334 lab=pd}
C {lab_pin.sym} 2180 2718 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 2180 2688 0 1 {name=l336 lab=VSS}
