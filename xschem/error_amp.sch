v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/error_amp.py: edit the script, not this file} -700 -800 0 0 0.3 0.3 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -380 0 0 {name=p4 lab=inn}
C {opin.sym} -700 -340 0 0 {name=p5 lab=out}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=ibias}
C {ipin.sym} -700 -260 0 0 {name=p7 lab=pd}
C {ipin.sym} -700 -220 0 0 {name=p8 lab=pdb}
C {ipin.sym} -700 -180 0 0 {name=p9 lab=core_ok}
T {NMOS bias unit, ibias diode is two units} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -404 0 0 {name=MNBIAS l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -434 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 20 -404 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 60 -374 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 60 -404 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -404 0 0 {name=MNTAIL l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -434 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 240 -404 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 280 -374 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 280 -404 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -404 0 0 {name=MNSINK l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -434 0 1 {name=l18 lab=out}
C {lab_pin.sym} 460 -404 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 500 -374 0 1 {name=l20 lab=sinkfoot}
C {lab_pin.sym} 500 -404 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -404 0 0 {name=MNVCAS l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -434 0 1 {name=l22 lab=vcas}
C {lab_pin.sym} 680 -404 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 720 -374 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 720 -404 0 1 {name=l25 lab=VSS}
T {short and narrow, stacks the sink's leakage
from pgate in power-down} 1000 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -378 0 0 {name=MSSINK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -408 0 1 {name=l26 lab=sinkfoot}
C {lab_pin.sym} 1020 -378 0 0 {name=l27 lab=pdb}
C {lab_pin.sym} 1060 -348 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1060 -378 0 1 {name=l29 lab=VSS}
T {bias filter, ibias follows pgate and would
feed the sink forward} 1421 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1461 -378 0 0 {name=MNRF l=50u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1481 -408 0 1 {name=l30 lab=ibias}
C {lab_pin.sym} 1441 -378 0 0 {name=l31 lab=pdb}
C {lab_pin.sym} 1481 -348 0 1 {name=l32 lab=nbias}
C {lab_pin.sym} 1481 -378 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1681 -378 0 0 {name=MNCF l=25u w=25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1701 -408 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1661 -378 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 1701 -348 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1701 -378 0 1 {name=l37 lab=VSS}
T {input pair, 200 um2 for offset, narrow so
gm1 stays below the cascode gm} 1981 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2021 -378 0 0 {name=MN1 l=50u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2041 -408 0 1 {name=l38 lab=x1}
C {lab_pin.sym} 2001 -378 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 2041 -348 0 1 {name=l40 lab=tail}
C {lab_pin.sym} 2041 -378 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2241 -378 0 0 {name=MN2 l=50u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2261 -408 0 1 {name=l42 lab=o1}
C {lab_pin.sym} 2221 -378 0 0 {name=l43 lab=inp}
C {lab_pin.sym} 2261 -348 0 1 {name=l44 lab=tail}
C {lab_pin.sym} 2261 -378 0 1 {name=l45 lab=VSS}
T {PMOS load, 200 um2, long L for first-stage
gain} 2541 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2581 -378 0 0 {name=MP3 l=20u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2601 -348 0 1 {name=l46 lab=z1}
C {lab_pin.sym} 2561 -378 0 0 {name=l47 lab=x1}
C {lab_pin.sym} 2601 -408 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 2601 -378 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2801 -378 0 0 {name=MP4 l=20u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2821 -348 0 1 {name=l50 lab=y}
C {lab_pin.sym} 2781 -378 0 0 {name=l51 lab=x1}
C {lab_pin.sym} 2821 -408 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2821 -378 0 1 {name=l53 lab=VDD}
T {common gate, Cc returns at y, gm damps the
pair} 3101 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3141 -378 0 0 {name=MPC3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3161 -348 0 1 {name=l54 lab=x1}
C {lab_pin.sym} 3121 -378 0 0 {name=l55 lab=vcas}
C {lab_pin.sym} 3161 -408 0 1 {name=l56 lab=z1}
C {lab_pin.sym} 3161 -378 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3361 -378 0 0 {name=MPC4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3381 -348 0 1 {name=l58 lab=o1}
C {lab_pin.sym} 3341 -378 0 0 {name=l59 lab=vcas}
C {lab_pin.sym} 3381 -408 0 1 {name=l60 lab=y}
C {lab_pin.sym} 3381 -378 0 1 {name=l61 lab=VDD}
T {cascode gate, narrow long diode} 0 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 8 0 0 {name=MPVCAS l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 38 0 1 {name=l62 lab=vcas}
C {lab_pin.sym} 20 8 0 0 {name=l63 lab=vcas}
C {lab_pin.sym} 60 -22 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 60 8 0 1 {name=l65 lab=VDD}
T {second stage, VSG near the load so x1 and o1
sit level} 340 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 34 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 64 0 1 {name=l66 lab=out}
C {lab_pin.sym} 360 34 0 0 {name=l67 lab=o1}
C {lab_pin.sym} 400 4 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 400 34 0 1 {name=l69 lab=VDD}
T {Cc from out to y} 768 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 808 8 0 0 {name=CC model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 808 -22 0 1 {name=l70 lab=out}
C {lab_pin.sym} 808 38 0 1 {name=l71 lab=y}
T {C1 to VDD, slows the current-buffer pair} 1108 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1148 8 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1148 -22 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1148 38 0 1 {name=l73 lab=o1}
T {power-down clamps, all bias off} 1508 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1548 8 0 0 {name=MSBIAS l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1568 -22 0 1 {name=l74 lab=ibias}
C {lab_pin.sym} 1528 8 0 0 {name=l75 lab=pd}
C {lab_pin.sym} 1568 38 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1568 8 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1768 8 0 0 {name=MSNBIAS l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1788 -22 0 1 {name=l78 lab=nbias}
C {lab_pin.sym} 1748 8 0 0 {name=l79 lab=pd}
C {lab_pin.sym} 1788 38 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1788 8 0 1 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1988 8 0 0 {name=MSTAIL l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2008 -22 0 1 {name=l82 lab=tail}
C {lab_pin.sym} 1968 8 0 0 {name=l83 lab=pd}
C {lab_pin.sym} 2008 38 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2008 8 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2208 8 0 0 {name=MSO1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2228 38 0 1 {name=l86 lab=o1}
C {lab_pin.sym} 2188 8 0 0 {name=l87 lab=pdb}
C {lab_pin.sym} 2228 -22 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 2228 8 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2428 8 0 0 {name=MSX1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2448 38 0 1 {name=l90 lab=x1}
C {lab_pin.sym} 2408 8 0 0 {name=l91 lab=pdb}
C {lab_pin.sym} 2448 -22 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 2448 8 0 1 {name=l93 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2648 8 0 0 {name=MSY l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2668 38 0 1 {name=l94 lab=y}
C {lab_pin.sym} 2628 8 0 0 {name=l95 lab=pdb}
C {lab_pin.sym} 2668 -22 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 2668 8 0 1 {name=l97 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2868 8 0 0 {name=MSZ1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2888 38 0 1 {name=l98 lab=z1}
C {lab_pin.sym} 2848 8 0 0 {name=l99 lab=pdb}
C {lab_pin.sym} 2888 -22 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 2888 8 0 1 {name=l101 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3088 8 0 0 {name=MSVCAS l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3108 38 0 1 {name=l102 lab=vcas}
C {lab_pin.sym} 3068 8 0 0 {name=l103 lab=pdb}
C {lab_pin.sym} 3108 -22 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 3108 8 0 1 {name=l105 lab=VDD}
T {okb for the hand-over ties} 3388 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3428 8 0 0 {name=MOKI l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3448 38 0 1 {name=l106 lab=okb}
C {lab_pin.sym} 3408 8 0 0 {name=l107 lab=core_ok}
C {lab_pin.sym} 3448 -22 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 3448 8 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3648 8 0 0 {name=MOKN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3668 -22 0 1 {name=l110 lab=okb}
C {lab_pin.sym} 3628 8 0 0 {name=l111 lab=core_ok}
C {lab_pin.sym} 3668 38 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 3668 8 0 1 {name=l113 lab=VSS}
T {o1 on pgate while the core starts} 0 324 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 420 0 0 {name=MTOP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 450 0 1 {name=l114 lab=o1}
C {lab_pin.sym} 20 420 0 0 {name=l115 lab=core_ok}
C {lab_pin.sym} 60 390 0 1 {name=l116 lab=out}
C {lab_pin.sym} 60 420 0 1 {name=l117 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 420 0 0 {name=MTON l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 390 0 1 {name=l118 lab=o1}
C {lab_pin.sym} 240 420 0 0 {name=l119 lab=okb}
C {lab_pin.sym} 280 450 0 1 {name=l120 lab=out}
C {lab_pin.sym} 280 420 0 1 {name=l121 lab=VSS}
T {x1 on pgate while the core starts, same
current density as the mirror} 560 324 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 446 0 0 {name=MTXP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 476 0 1 {name=l122 lab=x1}
C {lab_pin.sym} 580 446 0 0 {name=l123 lab=core_ok}
C {lab_pin.sym} 620 416 0 1 {name=l124 lab=out}
C {lab_pin.sym} 620 446 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 446 0 0 {name=MTXN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 416 0 1 {name=l126 lab=x1}
C {lab_pin.sym} 800 446 0 0 {name=l127 lab=okb}
C {lab_pin.sym} 840 476 0 1 {name=l128 lab=out}
C {lab_pin.sym} 840 446 0 1 {name=l129 lab=VSS}
T {y on z1 so Cc holds its operating charge} 1120 324 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 420 0 0 {name=MTYP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 450 0 1 {name=l130 lab=y}
C {lab_pin.sym} 1140 420 0 0 {name=l131 lab=core_ok}
C {lab_pin.sym} 1180 390 0 1 {name=l132 lab=z1}
C {lab_pin.sym} 1180 420 0 1 {name=l133 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 420 0 0 {name=MTYN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 390 0 1 {name=l134 lab=y}
C {lab_pin.sym} 1360 420 0 0 {name=l135 lab=okb}
C {lab_pin.sym} 1400 450 0 1 {name=l136 lab=z1}
C {lab_pin.sym} 1400 420 0 1 {name=l137 lab=VSS}
T {filter bypass while starting} 1680 324 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 420 0 0 {name=MBYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 390 0 1 {name=l138 lab=nbias}
C {lab_pin.sym} 1700 420 0 0 {name=l139 lab=okb}
C {lab_pin.sym} 1740 450 0 1 {name=l140 lab=ibias}
C {lab_pin.sym} 1740 420 0 1 {name=l141 lab=VSS}
T {estimated wire loads} 2020 324 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2060 420 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2060 390 0 1 {name=l142 lab=o1}
C {lab_pin.sym} 2060 450 0 1 {name=l143 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2220 420 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2220 390 0 1 {name=l144 lab=y}
C {lab_pin.sym} 2220 450 0 1 {name=l145 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2380 420 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2380 390 0 1 {name=l146 lab=x1}
C {lab_pin.sym} 2380 450 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2540 420 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2540 390 0 1 {name=l148 lab=tail}
C {lab_pin.sym} 2540 450 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 420 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 390 0 1 {name=l150 lab=out}
C {lab_pin.sym} 2700 450 0 1 {name=l151 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2860 420 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2860 390 0 1 {name=l152 lab=ibias}
C {lab_pin.sym} 2860 450 0 1 {name=l153 lab=VSS}
