v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/output_buffer.py: edit the script, not this file} -700 -800 0 0 0.3 0.3 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -380 0 0 {name=p4 lab=inn}
C {opin.sym} -700 -340 0 0 {name=p5 lab=out}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=ibias}
C {ipin.sym} -700 -260 0 0 {name=p7 lab=fastchg}
C {ipin.sym} -700 -220 0 0 {name=p8 lab=pd}
C {ipin.sym} -700 -180 0 0 {name=p9 lab=pdb}
T {bias mirror, ibias diode is two units} 0 -500 0 0 0.3 0.3 {}
T {diode for ibias, two units} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -344 0 0 {name=MNBIAS l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -374 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 20 -344 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 60 -314 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 60 -344 0 1 {name=l13 lab=VSS}
T {one unit, half of ibias} 340 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -344 0 0 {name=MNTAIL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -374 0 1 {name=l14 lab=tailfoot}
C {lab_pin.sym} 360 -344 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 400 -314 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 400 -344 0 1 {name=l17 lab=VSS}
T {twenty units, 23 uA sink} 680 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -344 0 0 {name=MNSINK l=2u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -374 0 1 {name=l18 lab=out}
C {lab_pin.sym} 700 -344 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 740 -314 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 740 -344 0 1 {name=l21 lab=VSS}
T {short, stacks tail leakage in power-down} 1020 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -344 0 0 {name=MNTAILSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -374 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 1040 -344 0 0 {name=l23 lab=pdb}
C {lab_pin.sym} 1080 -314 0 1 {name=l24 lab=tailfoot}
C {lab_pin.sym} 1080 -344 0 1 {name=l25 lab=VSS}
T {input pair, 150 um2 each against offset on VREF} 0 -54 0 0 0.3 0.3 {}
T {150 um2 for offset, weak inversion at 0.6 V} 0 6 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 102 0 0 {name=MNINP l=10u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 72 0 1 {name=l26 lab=x}
C {lab_pin.sym} 20 102 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 60 132 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 60 102 0 1 {name=l29 lab=VSS}
T {matches MNINP} 421 6 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 461 102 0 0 {name=MNINN l=10u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 481 72 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 441 102 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 481 132 0 1 {name=l32 lab=tail}
C {lab_pin.sym} 481 102 0 1 {name=l33 lab=VSS}
T {PMOS load, same density as MPOUT so x and mirror sit level} 0 392 0 0 0.3 0.3 {}
T {43 um2 for offset, VSG of MPOUT} 0 452 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 548 0 0 {name=MPDIODE l=6u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 578 0 1 {name=l34 lab=mirror}
C {lab_pin.sym} 20 548 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 60 518 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 60 548 0 1 {name=l37 lab=VDD}
T {matches MPDIODE} 340 452 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 548 0 0 {name=MPLOAD l=6u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 578 0 1 {name=l38 lab=x}
C {lab_pin.sym} 360 548 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 400 518 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 400 548 0 1 {name=l41 lab=VDD}
T {output stage, gm near 0.5 mS for 100 pF} 0 838 0 0 0.3 0.3 {}
T {moderate inversion, gm near 0.5 mS} 0 898 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 994 0 0 {name=MPOUT l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1024 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 20 994 0 0 {name=l43 lab=x}
C {lab_pin.sym} 60 964 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 60 994 0 1 {name=l45 lab=VDD}
T {MPBSER scaled, equal drop keeps density} 358 898 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 398 994 0 0 {name=MPSER l=0.3u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 418 1024 0 1 {name=l46 lab=out}
C {lab_pin.sym} 378 994 0 0 {name=l47 lab=pd}
C {lab_pin.sym} 418 964 0 1 {name=l48 lab=outp}
C {lab_pin.sym} 418 994 0 1 {name=l49 lab=VDD}
T {weak, stack node to VDD} 751 898 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 791 994 0 0 {name=MPPDOUTP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 811 1024 0 1 {name=l50 lab=outp}
C {lab_pin.sym} 771 994 0 0 {name=l51 lab=pdb}
C {lab_pin.sym} 811 964 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 811 994 0 1 {name=l53 lab=VDD}
T {boost fingers of the output stage alone, at the normal density} 0 1284 0 0 0.3 0.3 {}
T {MPOUT density with 25 uA sink and 6 uA load} 0 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1440 0 0 {name=MPOUTB l=0.5u w=97u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1470 0 1 {name=l54 lab=obp}
C {lab_pin.sym} 20 1440 0 0 {name=l55 lab=oboost}
C {lab_pin.sym} 60 1410 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 60 1440 0 1 {name=l57 lab=VDD}
T {stacks MPOUTB leakage, drop under 0.15 V} 421 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 461 1440 0 0 {name=MPBSER l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 481 1470 0 1 {name=l58 lab=obout}
C {lab_pin.sym} 441 1440 0 0 {name=l59 lab=fastchg_b}
C {lab_pin.sym} 481 1410 0 1 {name=l60 lab=obp}
C {lab_pin.sym} 481 1440 0 1 {name=l61 lab=VDD}
T {weak, idle drain to VDD} 821 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 861 1440 0 0 {name=MPBPARK l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 881 1470 0 1 {name=l62 lab=obp}
C {lab_pin.sym} 841 1440 0 0 {name=l63 lab=fastchg_d}
C {lab_pin.sym} 881 1410 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 881 1440 0 1 {name=l65 lab=VDD}
T {boost sink, drain isolated by MNDSW; the first stage is not boosted, so its tail never steps under vbg} 0 1730 0 0 0.3 0.3 {}
T {sixty units, matches MPOUTB} 0 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1886 0 0 {name=MNSINKB l=2u w=60u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1856 0 1 {name=l66 lab=obout}
C {lab_pin.sym} 20 1886 0 0 {name=l67 lab=nboost}
C {lab_pin.sym} 60 1916 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 60 1886 0 1 {name=l69 lab=VSS}
T {boost switches, park pulls of 1u length set the release timing} 0 2176 0 0 0.3 0.3 {}
T {its charge on x offsets the mirror transient
at release} 0 2236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2358 0 0 {name=MPOSW l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2388 0 1 {name=l70 lab=oboost}
C {lab_pin.sym} 20 2358 0 0 {name=l71 lab=fastchg_b}
C {lab_pin.sym} 60 2328 0 1 {name=l72 lab=x}
C {lab_pin.sym} 60 2358 0 1 {name=l73 lab=VDD}
T {matches MNDSW, keeps obout on out until
MPBSER opens} 428 2236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 468 2358 0 0 {name=MPDSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 488 2388 0 1 {name=l74 lab=obout}
C {lab_pin.sym} 448 2358 0 0 {name=l75 lab=fastchg_b}
C {lab_pin.sym} 488 2328 0 1 {name=l76 lab=out}
C {lab_pin.sym} 488 2358 0 1 {name=l77 lab=VDD}
T {weak, after MPOSW opens} 821 2236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 861 2332 0 0 {name=MPOPARK l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 881 2362 0 1 {name=l78 lab=oboost}
C {lab_pin.sym} 841 2332 0 0 {name=l79 lab=fastchg_d}
C {lab_pin.sym} 881 2302 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 881 2332 0 1 {name=l81 lab=VDD}
T {boost switches, MNDSW opens first on the raw fastchg edge} 0 2648 0 0 0.3 0.3 {}
T {small, little charge on ibias} 0 2708 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2804 0 0 {name=MNBSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2774 0 1 {name=l82 lab=nboost}
C {lab_pin.sym} 20 2804 0 0 {name=l83 lab=fastchg}
C {lab_pin.sym} 60 2834 0 1 {name=l84 lab=ibias}
C {lab_pin.sym} 60 2804 0 1 {name=l85 lab=VSS}
T {weak, tail off with the load} 340 2708 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2804 0 0 {name=MNBPARK l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2774 0 1 {name=l86 lab=nboost}
C {lab_pin.sym} 360 2804 0 0 {name=l87 lab=fastchg_b}
C {lab_pin.sym} 400 2834 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 400 2804 0 1 {name=l89 lab=VSS}
T {small, little charge on out} 680 2708 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2804 0 0 {name=MNDSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2774 0 1 {name=l90 lab=obout}
C {lab_pin.sym} 700 2804 0 0 {name=l91 lab=fastchg}
C {lab_pin.sym} 740 2834 0 1 {name=l92 lab=out}
C {lab_pin.sym} 740 2804 0 1 {name=l93 lab=VSS}
T {weak, parks isolated drains} 1020 2708 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 2804 0 0 {name=MNDPARK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2774 0 1 {name=l94 lab=obout}
C {lab_pin.sym} 1040 2804 0 0 {name=l95 lab=fastchg_b}
C {lab_pin.sym} 1080 2834 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1080 2804 0 1 {name=l97 lab=VSS}
T {fastchg complement and delayed copy} 0 3094 0 0 0.3 0.3 {}
T {minimum inverter} 0 3154 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 3250 0 0 {name=MPINV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 3280 0 1 {name=l98 lab=fastchg_b}
C {lab_pin.sym} 20 3250 0 0 {name=l99 lab=fastchg}
C {lab_pin.sym} 60 3220 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 60 3250 0 1 {name=l101 lab=VDD}
T {minimum inverter} 340 3154 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 3250 0 0 {name=MNINV1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 3220 0 1 {name=l102 lab=fastchg_b}
C {lab_pin.sym} 360 3250 0 0 {name=l103 lab=fastchg}
C {lab_pin.sym} 400 3280 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 400 3250 0 1 {name=l105 lab=VSS}
T {0.3u against leakage} 680 3154 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3250 0 0 {name=MPINV2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3280 0 1 {name=l106 lab=fastchg_d}
C {lab_pin.sym} 700 3250 0 0 {name=l107 lab=fastchg_b}
C {lab_pin.sym} 740 3220 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 740 3250 0 1 {name=l109 lab=VDD}
T {minimum inverter} 1020 3154 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 3250 0 0 {name=MNINV2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 3220 0 1 {name=l110 lab=fastchg_d}
C {lab_pin.sym} 1040 3250 0 0 {name=l111 lab=fastchg_b}
C {lab_pin.sym} 1080 3280 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1080 3250 0 1 {name=l113 lab=VSS}
T {bias detector, MPHOLD keeps MPOUT off until ibias flows} 0 3540 0 0 0.3 0.3 {}
T {mirrors the ibias diode one to one} 0 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 3696 0 0 {name=MNSENSE l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 3666 0 1 {name=l114 lab=sense}
C {lab_pin.sym} 20 3696 0 0 {name=l115 lab=ibias}
C {lab_pin.sym} 60 3726 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 60 3696 0 1 {name=l117 lab=VSS}
T {long, 0.13 to 0.29 uA sets the trip} 358 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 398 3696 0 0 {name=MPSENSE l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 418 3726 0 1 {name=l118 lab=sense}
C {lab_pin.sym} 378 3696 0 0 {name=l119 lab=pd}
C {lab_pin.sym} 418 3666 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 418 3696 0 1 {name=l121 lab=VDD}
T {sense low in power-down} 723 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 763 3696 0 0 {name=MNSENSEPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 783 3666 0 1 {name=l122 lab=sense}
C {lab_pin.sym} 743 3696 0 0 {name=l123 lab=pd}
C {lab_pin.sym} 783 3726 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 783 3696 0 1 {name=l125 lab=VSS}
T {0.3u against leakage} 1063 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1103 3696 0 0 {name=MPSINV l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1123 3726 0 1 {name=l126 lab=hold}
C {lab_pin.sym} 1083 3696 0 0 {name=l127 lab=sense}
C {lab_pin.sym} 1123 3666 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1123 3696 0 1 {name=l129 lab=VDD}
T {short NMOS leaks least} 1403 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1443 3696 0 0 {name=MNSINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1463 3666 0 1 {name=l130 lab=hold}
C {lab_pin.sym} 1423 3696 0 0 {name=l131 lab=sense}
C {lab_pin.sym} 1463 3726 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1463 3696 0 1 {name=l133 lab=VSS}
T {long, under 1 nA into x at fast_hot} 1743 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1783 3696 0 0 {name=MPHOLD l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1803 3726 0 1 {name=l134 lab=x}
C {lab_pin.sym} 1763 3696 0 0 {name=l135 lab=hold}
C {lab_pin.sym} 1803 3666 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1803 3696 0 1 {name=l137 lab=VDD}
T {power-down clamps, tail to VDD keeps the pair out of leakage} 0 3986 0 0 0.3 0.3 {}
T {minimum switch} 0 4046 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 4142 0 0 {name=MNPDBIAS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 4112 0 1 {name=l138 lab=ibias}
C {lab_pin.sym} 20 4142 0 0 {name=l139 lab=pd}
C {lab_pin.sym} 60 4172 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 60 4142 0 1 {name=l141 lab=VSS}
T {minimum switch} 340 4046 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 4142 0 0 {name=MPPDTAIL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 4172 0 1 {name=l142 lab=tail}
C {lab_pin.sym} 360 4142 0 0 {name=l143 lab=pdb}
C {lab_pin.sym} 400 4112 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 400 4142 0 1 {name=l145 lab=VDD}
T {long, like MPHOLD} 680 4046 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 4142 0 0 {name=MPPDX l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4172 0 1 {name=l146 lab=x}
C {lab_pin.sym} 700 4142 0 0 {name=l147 lab=pdb}
C {lab_pin.sym} 740 4112 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 740 4142 0 1 {name=l149 lab=VDD}
T {minimum switch} 1020 4046 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 4142 0 0 {name=MPPDMIR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 4172 0 1 {name=l150 lab=mirror}
C {lab_pin.sym} 1040 4142 0 0 {name=l151 lab=pdb}
C {lab_pin.sym} 1080 4112 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 1080 4142 0 1 {name=l153 lab=VDD}
T {Miller compensation} 0 4432 0 0 0.3 0.3 {}
T {nulling resistor near 2/gm2, 4 rppd units} 0 4492 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 4588 0 0 {name=RZ1 w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 4558 0 1 {name=l154 lab=x}
C {lab_pin.sym} 40 4618 0 1 {name=l155 lab=rz1}
C {sg13g2_pr/rppd.sym} 200 4588 0 0 {name=RZ2 w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 4558 0 1 {name=l156 lab=rz1}
C {lab_pin.sym} 200 4618 0 1 {name=l157 lab=rz2}
C {sg13g2_pr/rppd.sym} 360 4588 0 0 {name=RZ3 w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 4558 0 1 {name=l158 lab=rz2}
C {lab_pin.sym} 360 4618 0 1 {name=l159 lab=rz3}
C {sg13g2_pr/rppd.sym} 520 4588 0 0 {name=RZ4 w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4558 0 1 {name=l160 lab=rz3}
C {lab_pin.sym} 520 4618 0 1 {name=l161 lab=comp}
T {Cc near 5 pF, sets GBW near 350 kHz} 760 4492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 4588 0 0 {name=CC model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 800 4558 0 1 {name=l162 lab=comp}
C {lab_pin.sym} 800 4618 0 1 {name=l163 lab=out}
T {estimated wire loads} 1125 4492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1165 4588 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1165 4558 0 1 {name=l164 lab=x}
C {lab_pin.sym} 1165 4618 0 1 {name=l165 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1325 4588 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1325 4558 0 1 {name=l166 lab=mirror}
C {lab_pin.sym} 1325 4618 0 1 {name=l167 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1485 4588 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1485 4558 0 1 {name=l168 lab=tail}
C {lab_pin.sym} 1485 4618 0 1 {name=l169 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1645 4588 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1645 4558 0 1 {name=l170 lab=ibias}
C {lab_pin.sym} 1645 4618 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1805 4588 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1805 4558 0 1 {name=l172 lab=nboost}
C {lab_pin.sym} 1805 4618 0 1 {name=l173 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1965 4588 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1965 4558 0 1 {name=l174 lab=obout}
C {lab_pin.sym} 1965 4618 0 1 {name=l175 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2125 4588 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2125 4558 0 1 {name=l176 lab=oboost}
C {lab_pin.sym} 2125 4618 0 1 {name=l177 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2285 4588 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2285 4558 0 1 {name=l178 lab=obp}
C {lab_pin.sym} 2285 4618 0 1 {name=l179 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2445 4588 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2445 4558 0 1 {name=l180 lab=outp}
C {lab_pin.sym} 2445 4618 0 1 {name=l181 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2605 4588 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2605 4558 0 1 {name=l182 lab=sense}
C {lab_pin.sym} 2605 4618 0 1 {name=l183 lab=VSS}
