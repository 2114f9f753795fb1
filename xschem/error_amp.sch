v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -380 0 0 {name=p4 lab=inn}
C {opin.sym} -700 -340 0 0 {name=p5 lab=out}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=pd}
C {ipin.sym} -700 -260 0 0 {name=p7 lab=pdb}
C {ipin.sym} -700 -220 0 0 {name=p8 lab=core_ok}
T {reference off in power-down} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -404 0 0 {name=MPREN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -374 0 1 {name=l9 lab=rtop}
C {lab_pin.sym} 20 -404 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 60 -434 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 60 -404 0 1 {name=l12 lab=VDD}
T {100 units from VDD set about 0.28 uA, so the
amplifier's bias does not follow pgate} 340 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 -378 0 0 {name=RREF[0:99] w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -408 0 1 {name=l13 lab=rtop,r[1:99]}
C {lab_pin.sym} 380 -348 0 1 {name=l14 lab=r[1:99],nref}
T {reference diode, a quarter of a bias unit} 768 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 808 -404 0 0 {name=MNREF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 828 -434 0 1 {name=l15 lab=nref}
C {lab_pin.sym} 788 -404 0 0 {name=l16 lab=nref}
C {lab_pin.sym} 828 -374 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 828 -404 0 1 {name=l18 lab=VSS}
T {tail four and sink eight times the reference} 1175 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1215 -404 0 0 {name=MNTAIL l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1235 -434 0 1 {name=l19 lab=tailfoot}
C {lab_pin.sym} 1195 -404 0 0 {name=l20 lab=nref}
C {lab_pin.sym} 1235 -374 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1235 -404 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1435 -404 0 0 {name=MNSINK l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1455 -434 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1415 -404 0 0 {name=l24 lab=nref}
C {lab_pin.sym} 1455 -374 0 1 {name=l25 lab=sinkfoot}
C {lab_pin.sym} 1455 -404 0 1 {name=l26 lab=VSS}
T {short and narrow, stack the sink's leakage
from pgate and the tail's from VDD in power-
down} 1735 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1775 -352 0 0 {name=MSSINK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1795 -382 0 1 {name=l27 lab=sinkfoot}
C {lab_pin.sym} 1755 -352 0 0 {name=l28 lab=pdb}
C {lab_pin.sym} 1795 -322 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1795 -352 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1995 -352 0 0 {name=MSTAILS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2015 -382 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1975 -352 0 0 {name=l32 lab=pdb}
C {lab_pin.sym} 2015 -322 0 1 {name=l33 lab=tailfoot}
C {lab_pin.sym} 2015 -352 0 1 {name=l34 lab=VSS}
T {input pair, 400 um2 for offset, wide so its
VGS leaves the tail 0.19 V at slow and hot} 2295 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2335 -378 0 0 {name=MN1 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2355 -408 0 1 {name=l35 lab=x1}
C {lab_pin.sym} 2315 -378 0 0 {name=l36 lab=inn}
C {lab_pin.sym} 2355 -348 0 1 {name=l37 lab=s1}
C {lab_pin.sym} 2355 -378 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2555 -378 0 0 {name=MN2 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2575 -408 0 1 {name=l39 lab=o1}
C {lab_pin.sym} 2535 -378 0 0 {name=l40 lab=inp}
C {lab_pin.sym} 2575 -348 0 1 {name=l41 lab=s2}
C {lab_pin.sym} 2575 -378 0 1 {name=l42 lab=VSS}
T {degeneration, 180 kohm a side holds gm1 near
4 uS, well below the common-gate gm} 2855 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2895 -378 0 0 {name=RS1[0:9] w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2895 -408 0 1 {name=l43 lab=s1,s1_[1:9]}
C {lab_pin.sym} 2895 -348 0 1 {name=l44 lab=s1_[1:9],tail}
C {sg13g2_pr/rppd.sym} 3055 -378 0 0 {name=RS2[0:9] w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3055 -408 0 1 {name=l45 lab=s2,s2_[1:9]}
C {lab_pin.sym} 3055 -348 0 1 {name=l46 lab=s2_[1:9],tail}
T {PMOS load at the mirror's current density,
14 um puts the mirror pole near 500 kHz} 3295 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3335 -378 0 0 {name=MP3 l=14u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3355 -348 0 1 {name=l47 lab=z1}
C {lab_pin.sym} 3315 -378 0 0 {name=l48 lab=x1}
C {lab_pin.sym} 3355 -408 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 3355 -378 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3555 -378 0 0 {name=MP4 l=14u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3575 -348 0 1 {name=l51 lab=y}
C {lab_pin.sym} 3535 -378 0 0 {name=l52 lab=x1}
C {lab_pin.sym} 3575 -408 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 3575 -378 0 1 {name=l54 lab=VDD}
T {common gate on x1, wide so MP4 keeps 0.13 V,
Cc returns at y, gm damps the pair} 0 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 60 0 0 {name=MPC3 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l55 lab=x1}
C {lab_pin.sym} 20 60 0 0 {name=l56 lab=x1}
C {lab_pin.sym} 60 30 0 1 {name=l57 lab=z1}
C {lab_pin.sym} 60 60 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 60 0 0 {name=MPC4 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l59 lab=o1}
C {lab_pin.sym} 240 60 0 0 {name=l60 lab=x1}
C {lab_pin.sym} 280 30 0 1 {name=l61 lab=y}
C {lab_pin.sym} 280 60 0 1 {name=l62 lab=VDD}
T {second stage at the load's current density,
so o1 sits at x1 and pgate} 560 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l63 lab=out}
C {lab_pin.sym} 580 60 0 0 {name=l64 lab=o1}
C {lab_pin.sym} 620 30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 620 60 0 1 {name=l66 lab=VDD}
T {Cc from out to y, crossover near 380 kHz at
typical} 981 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1021 60 0 0 {name=CC model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1021 30 0 1 {name=l67 lab=out}
C {lab_pin.sym} 1021 90 0 1 {name=l68 lab=y}
T {power-down clamps, all bias off, the tail at
VDD so the wide pair has no drain voltage to
leak on} 1402 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1442 86 0 0 {name=MSREF l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1462 56 0 1 {name=l69 lab=nref}
C {lab_pin.sym} 1422 86 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 1462 116 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1462 86 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1662 86 0 0 {name=MSO1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1682 116 0 1 {name=l73 lab=o1}
C {lab_pin.sym} 1642 86 0 0 {name=l74 lab=pdb}
C {lab_pin.sym} 1682 56 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1682 86 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1882 86 0 0 {name=MSX1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1902 116 0 1 {name=l77 lab=x1}
C {lab_pin.sym} 1862 86 0 0 {name=l78 lab=pdb}
C {lab_pin.sym} 1902 56 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1902 86 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2102 86 0 0 {name=MSY l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2122 116 0 1 {name=l81 lab=y}
C {lab_pin.sym} 2082 86 0 0 {name=l82 lab=pdb}
C {lab_pin.sym} 2122 56 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2122 86 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2322 86 0 0 {name=MSZ1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2342 116 0 1 {name=l85 lab=z1}
C {lab_pin.sym} 2302 86 0 0 {name=l86 lab=pdb}
C {lab_pin.sym} 2342 56 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2342 86 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2542 86 0 0 {name=MSTAIL l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2562 116 0 1 {name=l89 lab=tail}
C {lab_pin.sym} 2522 86 0 0 {name=l90 lab=pdb}
C {lab_pin.sym} 2562 56 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2562 86 0 1 {name=l92 lab=VDD}
T {okb for the hand-over ties} 2842 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2882 34 0 0 {name=MOKP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2902 64 0 1 {name=l93 lab=okb}
C {lab_pin.sym} 2862 34 0 0 {name=l94 lab=core_ok}
C {lab_pin.sym} 2902 4 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2902 34 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3102 34 0 0 {name=MOKN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3122 4 0 1 {name=l97 lab=okb}
C {lab_pin.sym} 3082 34 0 0 {name=l98 lab=core_ok}
C {lab_pin.sym} 3122 64 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 3122 34 0 1 {name=l100 lab=VSS}
T {x1 on pgate while the core starts, released
first} 3402 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3442 60 0 0 {name=MTXP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3462 90 0 1 {name=l101 lab=x1}
C {lab_pin.sym} 3422 60 0 0 {name=l102 lab=core_ok}
C {lab_pin.sym} 3462 30 0 1 {name=l103 lab=out}
C {lab_pin.sym} 3462 60 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3662 60 0 0 {name=MTXN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3682 30 0 1 {name=l105 lab=x1}
C {lab_pin.sym} 3642 60 0 0 {name=l106 lab=okb}
C {lab_pin.sym} 3682 90 0 1 {name=l107 lab=out}
C {lab_pin.sym} 3682 60 0 1 {name=l108 lab=VSS}
T {release delay near 0.3 us, 20 units into 0.6
pF} 0 376 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 498 0 0 {name=RDLY[0:19] w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 468 0 1 {name=l109 lab=okb,d[1:19]}
C {lab_pin.sym} 40 528 0 1 {name=l110 lab=d[1:19],late}
C {sg13g2_pr/cap_cmim.sym} 260 498 0 0 {name=CDLY model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 260 468 0 1 {name=l111 lab=late}
C {lab_pin.sym} 260 528 0 1 {name=l112 lab=VSS}
T {sets late at once when core_ok falls} 560 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 472 0 0 {name=MSET l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 502 0 1 {name=l113 lab=late}
C {lab_pin.sym} 580 472 0 0 {name=l114 lab=core_ok}
C {lab_pin.sym} 620 442 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 620 472 0 1 {name=l116 lab=VDD}
T {delayed core_ok and its complement} 932 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 972 472 0 0 {name=MLI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 992 502 0 1 {name=l117 lab=okd}
C {lab_pin.sym} 952 472 0 0 {name=l118 lab=late}
C {lab_pin.sym} 992 442 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 992 472 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1192 472 0 0 {name=MLI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1212 442 0 1 {name=l121 lab=okd}
C {lab_pin.sym} 1172 472 0 0 {name=l122 lab=late}
C {lab_pin.sym} 1212 502 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1212 472 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1412 472 0 0 {name=MLI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1432 502 0 1 {name=l125 lab=okdb}
C {lab_pin.sym} 1392 472 0 0 {name=l126 lab=okd}
C {lab_pin.sym} 1432 442 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1432 472 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1632 472 0 0 {name=MLI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1652 442 0 1 {name=l129 lab=okdb}
C {lab_pin.sym} 1612 472 0 0 {name=l130 lab=okd}
C {lab_pin.sym} 1652 502 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1652 472 0 1 {name=l132 lab=VSS}
T {o1 on pgate until x1 has settled} 1932 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1972 472 0 0 {name=MTOP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1992 502 0 1 {name=l133 lab=o1}
C {lab_pin.sym} 1952 472 0 0 {name=l134 lab=okd}
C {lab_pin.sym} 1992 442 0 1 {name=l135 lab=out}
C {lab_pin.sym} 1992 472 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2192 472 0 0 {name=MTON l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2212 442 0 1 {name=l137 lab=o1}
C {lab_pin.sym} 2172 472 0 0 {name=l138 lab=okdb}
C {lab_pin.sym} 2212 502 0 1 {name=l139 lab=out}
C {lab_pin.sym} 2212 472 0 1 {name=l140 lab=VSS}
T {y on z1 so Cc holds its operating charge} 2492 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2532 472 0 0 {name=MTYP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2552 502 0 1 {name=l141 lab=y}
C {lab_pin.sym} 2512 472 0 0 {name=l142 lab=okd}
C {lab_pin.sym} 2552 442 0 1 {name=l143 lab=z1}
C {lab_pin.sym} 2552 472 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2752 472 0 0 {name=MTYN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2772 442 0 1 {name=l145 lab=y}
C {lab_pin.sym} 2732 472 0 0 {name=l146 lab=okdb}
C {lab_pin.sym} 2772 502 0 1 {name=l147 lab=z1}
C {lab_pin.sym} 2772 472 0 1 {name=l148 lab=VSS}
