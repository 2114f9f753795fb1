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
C {ipin.sym} -400 -160 0 0 {name=p7 lab=fastchg}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=pd}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=pdb}
T {bias mirror, ibias diode is two units} 0 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNBIAS w=2u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode for ibias, two units} -40 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNTAIL w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit, half of ibias} 160 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 270 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 180 300 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 220 330 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNSINK w=20u l=2u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twenty units, 23 uA sink} 360 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 1 {name=l18 lab=out}
C {lab_pin.sym} 380 300 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 420 330 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l21 lab=VSS}
T {input pair, 100 um2 each against offset on VREF} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MNINP w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 um2 for offset, weak inversion at 0.6 V} -40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -90 0 1 {name=l22 lab=x}
C {lab_pin.sym} -20 -60 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 20 -60 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MNINN w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNINP} 160 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -90 0 1 {name=l26 lab=mirror}
C {lab_pin.sym} 180 -60 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 220 -30 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 220 -60 0 1 {name=l29 lab=VSS}
T {PMOS load, same density as MPOUT so x and mirror sit level} 0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MPDIODE w=7.2u l=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {43 um2 for offset, VSG of MPOUT} -40 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -490 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -20 -460 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 20 -430 0 1 {name=l32 lab=mirror}
C {lab_pin.sym} 20 -460 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 0 0 {name=MPLOAD w=7.2u l=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPDIODE} 160 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -490 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 180 -460 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 220 -430 0 1 {name=l36 lab=x}
C {lab_pin.sym} 220 -460 0 1 {name=l37 lab=VDD}
T {output stage, gm near 0.5 mS for 100 pF} 600 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -460 0 0 {name=MPOUT w=40u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {moderate inversion, gm near 0.5 mS} 560 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -490 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 580 -460 0 0 {name=l39 lab=x}
C {lab_pin.sym} 620 -430 0 1 {name=l40 lab=out}
C {lab_pin.sym} 620 -460 0 1 {name=l41 lab=VDD}
T {boost fingers, three units each at the normal density} 1000 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -460 0 0 {name=MPDIODEB w=21.6u l=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three load units} 960 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -490 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 980 -460 0 0 {name=l43 lab=lboost}
C {lab_pin.sym} 1020 -430 0 1 {name=l44 lab=mirror}
C {lab_pin.sym} 1020 -460 0 1 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -460 0 0 {name=MPLOADB w=21.6u l=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three load units} 1160 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -490 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1180 -460 0 0 {name=l47 lab=lboost}
C {lab_pin.sym} 1220 -430 0 1 {name=l48 lab=x}
C {lab_pin.sym} 1220 -460 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -460 0 0 {name=MPOUTB w=95u l=0.5u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPOUT density with 6 uA load counted} 1360 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -490 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1380 -460 0 0 {name=l51 lab=oboost}
C {lab_pin.sym} 1420 -430 0 1 {name=l52 lab=obout}
C {lab_pin.sym} 1420 -460 0 1 {name=l53 lab=VDD}
T {boost sinks, MNSINKB drain isolated by MNDSW} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNTAILB w=3u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three tail units} 960 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 270 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 980 300 0 0 {name=l55 lab=nboost}
C {lab_pin.sym} 1020 330 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNSINKB w=60u l=2u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sixty units, matches MPOUTB} 1160 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 270 0 1 {name=l58 lab=obout}
C {lab_pin.sym} 1180 300 0 0 {name=l59 lab=nboost}
C {lab_pin.sym} 1220 330 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l61 lab=VSS}
T {boost switches, park pulls of 1u length set the release timing} 1800 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -460 0 0 {name=MPLSW w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, 0.2u against leakage into mirror} 1760 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -490 0 1 {name=l62 lab=mirror}
C {lab_pin.sym} 1780 -460 0 0 {name=l63 lab=fastchg_b}
C {lab_pin.sym} 1820 -430 0 1 {name=l64 lab=lboost}
C {lab_pin.sym} 1820 -460 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -460 0 0 {name=MPLPARK w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, load off with the tail} 1960 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -490 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1980 -460 0 0 {name=l67 lab=fastchg_d}
C {lab_pin.sym} 2020 -430 0 1 {name=l68 lab=lboost}
C {lab_pin.sym} 2020 -460 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -460 0 0 {name=MPOSW w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long against leakage into x} 2160 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -490 0 1 {name=l70 lab=x}
C {lab_pin.sym} 2180 -460 0 0 {name=l71 lab=fastchg_b}
C {lab_pin.sym} 2220 -430 0 1 {name=l72 lab=oboost}
C {lab_pin.sym} 2220 -460 0 1 {name=l73 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -460 0 0 {name=MPDSW w=20u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cancels MNDSW charge on out} 2360 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -490 0 1 {name=l74 lab=out}
C {lab_pin.sym} 2380 -460 0 0 {name=l75 lab=fastchg_b}
C {lab_pin.sym} 2420 -430 0 1 {name=l76 lab=obout}
C {lab_pin.sym} 2420 -460 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -460 0 0 {name=MPOPARK w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, after MPOSW opens} 2560 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -490 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 2580 -460 0 0 {name=l79 lab=fastchg_d}
C {lab_pin.sym} 2620 -430 0 1 {name=l80 lab=oboost}
C {lab_pin.sym} 2620 -460 0 1 {name=l81 lab=VDD}
T {boost switches, MNDSW opens first on the raw fastchg edge} 1800 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNBSW w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, little charge on ibias} 1760 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 270 0 1 {name=l82 lab=nboost}
C {lab_pin.sym} 1780 300 0 0 {name=l83 lab=fastchg}
C {lab_pin.sym} 1820 330 0 1 {name=l84 lab=ibias}
C {lab_pin.sym} 1820 300 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNBPARK w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, tail off with the load} 1960 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 270 0 1 {name=l86 lab=nboost}
C {lab_pin.sym} 1980 300 0 0 {name=l87 lab=fastchg_b}
C {lab_pin.sym} 2020 330 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MNDSW w=20u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low Ron, drain pole clear of GBW} 2160 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 270 0 1 {name=l90 lab=obout}
C {lab_pin.sym} 2180 300 0 0 {name=l91 lab=fastchg}
C {lab_pin.sym} 2220 330 0 1 {name=l92 lab=out}
C {lab_pin.sym} 2220 300 0 1 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNDPARK w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, parks isolated drains} 2360 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 270 0 1 {name=l94 lab=obout}
C {lab_pin.sym} 2380 300 0 0 {name=l95 lab=fastchg_b}
C {lab_pin.sym} 2420 330 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l97 lab=VSS}
T {fastchg complement and delayed copy} 3000 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -460 0 0 {name=MPINV1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 2960 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -490 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2980 -460 0 0 {name=l99 lab=fastchg}
C {lab_pin.sym} 3020 -430 0 1 {name=l100 lab=fastchg_b}
C {lab_pin.sym} 3020 -460 0 1 {name=l101 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -460 0 0 {name=MNINV1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter} 3160 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -490 0 1 {name=l102 lab=fastchg_b}
C {lab_pin.sym} 3180 -460 0 0 {name=l103 lab=fastchg}
C {lab_pin.sym} 3220 -430 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 3220 -460 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -460 0 0 {name=MPINV2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 3360 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 3420 -490 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 3380 -460 0 0 {name=l107 lab=fastchg_b}
C {lab_pin.sym} 3420 -430 0 1 {name=l108 lab=fastchg_d}
C {lab_pin.sym} 3420 -460 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -460 0 0 {name=MNINV2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter} 3560 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 -490 0 1 {name=l110 lab=fastchg_d}
C {lab_pin.sym} 3580 -460 0 0 {name=l111 lab=fastchg_b}
C {lab_pin.sym} 3620 -430 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 3620 -460 0 1 {name=l113 lab=VSS}
T {power-down clamps, tail to VDD keeps the pair out of leakage} 3000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MNPDBIAS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum switch} 2960 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 270 0 1 {name=l114 lab=ibias}
C {lab_pin.sym} 2980 300 0 0 {name=l115 lab=pd}
C {lab_pin.sym} 3020 330 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=l117 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=MPPDTAIL w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum switch} 3160 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 270 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 3180 300 0 0 {name=l119 lab=pdb}
C {lab_pin.sym} 3220 330 0 1 {name=l120 lab=tail}
C {lab_pin.sym} 3220 300 0 1 {name=l121 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 300 0 0 {name=MPPDX w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum switch} 3360 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 3420 270 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 3380 300 0 0 {name=l123 lab=pdb}
C {lab_pin.sym} 3420 330 0 1 {name=l124 lab=x}
C {lab_pin.sym} 3420 300 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 300 0 0 {name=MPPDMIR w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum switch} 3560 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 270 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 3580 300 0 0 {name=l127 lab=pdb}
C {lab_pin.sym} 3620 330 0 1 {name=l128 lab=mirror}
C {lab_pin.sym} 3620 300 0 1 {name=l129 lab=VDD}
T {nulling resistor near 2/gm2, four rppd units} 600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RZ1 w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l130 lab=x}
C {lab_pin.sym} 600 30 0 1 {name=l131 lab=rz1}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RZ2 w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l132 lab=rz1}
C {lab_pin.sym} 720 30 0 1 {name=l133 lab=rz2}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RZ3 w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l134 lab=rz2}
C {lab_pin.sym} 840 30 0 1 {name=l135 lab=rz3}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RZ4 w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l136 lab=rz3}
C {lab_pin.sym} 960 30 0 1 {name=l137 lab=comp}
T {Cc near 5 pF, sets GBW near 350 kHz} 600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CC model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l138 lab=comp}
C {lab_pin.sym} 600 330 0 1 {name=l139 lab=out}
T {estimated wire loads} 4000 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 -300 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4000 -330 0 1 {name=l140 lab=x}
C {lab_pin.sym} 4000 -270 0 1 {name=l141 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4120 -300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4120 -330 0 1 {name=l142 lab=mirror}
C {lab_pin.sym} 4120 -270 0 1 {name=l143 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4240 -300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4240 -330 0 1 {name=l144 lab=tail}
C {lab_pin.sym} 4240 -270 0 1 {name=l145 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4360 -300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4360 -330 0 1 {name=l146 lab=ibias}
C {lab_pin.sym} 4360 -270 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4480 -300 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4480 -330 0 1 {name=l148 lab=nboost}
C {lab_pin.sym} 4480 -270 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 -300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4600 -330 0 1 {name=l150 lab=obout}
C {lab_pin.sym} 4600 -270 0 1 {name=l151 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4720 -300 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4720 -330 0 1 {name=l152 lab=lboost}
C {lab_pin.sym} 4720 -270 0 1 {name=l153 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4840 -300 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4840 -330 0 1 {name=l154 lab=oboost}
C {lab_pin.sym} 4840 -270 0 1 {name=l155 lab=VSS}
