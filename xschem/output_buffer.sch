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
T {off in power-down, drop near 0.17 V} 358 898 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 398 994 0 0 {name=MPSER l=0.3u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 418 1024 0 1 {name=l46 lab=out}
C {lab_pin.sym} 378 994 0 0 {name=l47 lab=pd}
C {lab_pin.sym} 418 964 0 1 {name=l48 lab=outp}
C {lab_pin.sym} 418 994 0 1 {name=l49 lab=VDD}
T {weak, stack node to VDD} 723 898 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 763 994 0 0 {name=MPPDOUTP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 783 1024 0 1 {name=l50 lab=outp}
C {lab_pin.sym} 743 994 0 0 {name=l51 lab=pdb}
C {lab_pin.sym} 783 964 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 783 994 0 1 {name=l53 lab=VDD}
T {slew enhancer, a pair whose mirror is two to one, so its output is off within 25 to 40 mV of balance} 0 1284 0 0 0.3 0.3 {}
T {two units, on only with FASTCHG} 0 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1440 0 0 {name=MNTAILS l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1410 0 1 {name=l54 lab=stail}
C {lab_pin.sym} 20 1440 0 0 {name=l55 lab=nboost}
C {lab_pin.sym} 60 1470 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 60 1440 0 1 {name=l57 lab=VSS}
T {2 um2, its offset only moves the threshold} 340 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1440 0 0 {name=MNINPS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1410 0 1 {name=l58 lab=srect}
C {lab_pin.sym} 360 1440 0 0 {name=l59 lab=gslew}
C {lab_pin.sym} 400 1470 0 1 {name=l60 lab=stail}
C {lab_pin.sym} 400 1440 0 1 {name=l61 lab=VSS}
T {matches MNINPS} 754 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 794 1440 0 0 {name=MNINNS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 814 1410 0 1 {name=l62 lab=sdiode}
C {lab_pin.sym} 774 1440 0 0 {name=l63 lab=gslewn}
C {lab_pin.sym} 814 1470 0 1 {name=l64 lab=stail}
C {lab_pin.sym} 814 1440 0 1 {name=l65 lab=VSS}
T {one unit} 1094 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1134 1440 0 0 {name=MPDIODES l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1154 1470 0 1 {name=l66 lab=sdiode}
C {lab_pin.sym} 1114 1440 0 0 {name=l67 lab=sdiode}
C {lab_pin.sym} 1154 1410 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1154 1440 0 1 {name=l69 lab=VDD}
T {two units, holds srect at VDD near balance} 1434 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1474 1440 0 0 {name=MPMIRS l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1494 1470 0 1 {name=l70 lab=srect}
C {lab_pin.sym} 1454 1440 0 0 {name=l71 lab=sdiode}
C {lab_pin.sym} 1494 1410 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1494 1440 0 1 {name=l73 lab=VDD}
T {takes the excess of MNINPS, narrow against
leakage} 1848 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1888 1466 0 0 {name=MPRECT l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1908 1496 0 1 {name=l74 lab=srect}
C {lab_pin.sym} 1868 1466 0 0 {name=l75 lab=srect}
C {lab_pin.sym} 1908 1436 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1908 1466 0 1 {name=l77 lab=VDD}
T {matches MPRECT} 2262 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2302 1440 0 0 {name=MPCOPY l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2322 1470 0 1 {name=l78 lab=ssink}
C {lab_pin.sym} 2282 1440 0 0 {name=l79 lab=srect}
C {lab_pin.sym} 2322 1410 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 2322 1440 0 1 {name=l81 lab=VDD}
T {short, leaks least at fast_hot} 2602 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2642 1440 0 0 {name=MNSDIODE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2662 1410 0 1 {name=l82 lab=ssink}
C {lab_pin.sym} 2622 1440 0 0 {name=l83 lab=ssink}
C {lab_pin.sym} 2662 1470 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2662 1440 0 1 {name=l85 lab=VSS}
T {50 to 85 nA, holds ssink at VSS against
MPCOPY leakage} 2942 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2982 1466 0 0 {name=MNSBLEED l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3002 1436 0 1 {name=l86 lab=ssink}
C {lab_pin.sym} 2962 1466 0 0 {name=l87 lab=ibias}
C {lab_pin.sym} 3002 1496 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 3002 1466 0 1 {name=l89 lab=VSS}
T {stacked with MNSOUT2, 3.5 nA out of x at
fast_hot} 3335 1344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3375 1466 0 0 {name=MNSOUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3395 1436 0 1 {name=l90 lab=x}
C {lab_pin.sym} 3355 1466 0 0 {name=l91 lab=ssink}
C {lab_pin.sym} 3395 1496 0 1 {name=l92 lab=smid}
C {lab_pin.sym} 3395 1466 0 1 {name=l93 lab=VSS}
T {5 uA out of x at 150 mV of error} 0 1756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1852 0 0 {name=MNSOUT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1822 0 1 {name=l94 lab=smid}
C {lab_pin.sym} 20 1852 0 0 {name=l95 lab=ssink}
C {lab_pin.sym} 60 1882 0 1 {name=l96 lab=sfoot}
C {lab_pin.sym} 60 1852 0 1 {name=l97 lab=VSS}
T {third in the stack without FASTCHG} 344 1756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 384 1852 0 0 {name=MNSSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 404 1822 0 1 {name=l98 lab=sfoot}
C {lab_pin.sym} 364 1852 0 0 {name=l99 lab=fastchg}
C {lab_pin.sym} 404 1882 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 404 1852 0 1 {name=l101 lab=VSS}
T {slew enhancer gates, parked on fastchg so the parks are reverse biased while boosted} 0 2142 0 0 0.3 0.3 {}
T {PMOS alone, no leakage from vbg when off} 0 2202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2298 0 0 {name=MPGSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2328 0 1 {name=l102 lab=gslew}
C {lab_pin.sym} 20 2298 0 0 {name=l103 lab=fastchg_b}
C {lab_pin.sym} 60 2268 0 1 {name=l104 lab=inp}
C {lab_pin.sym} 60 2298 0 1 {name=l105 lab=VDD}
T {half of MPGSW, takes back its charge on vbg} 400 2202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2298 0 0 {name=MPGDUMMY l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2328 0 1 {name=l106 lab=inp}
C {lab_pin.sym} 420 2298 0 0 {name=l107 lab=fastchg}
C {lab_pin.sym} 460 2268 0 1 {name=l108 lab=inp}
C {lab_pin.sym} 460 2298 0 1 {name=l109 lab=VDD}
T {long, on after MPGSW opens} 821 2202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 861 2298 0 0 {name=MNGPARK l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 881 2268 0 1 {name=l110 lab=gslew}
C {lab_pin.sym} 841 2298 0 0 {name=l111 lab=fastchg_b}
C {lab_pin.sym} 881 2328 0 1 {name=l112 lab=fastchg}
C {lab_pin.sym} 881 2298 0 1 {name=l113 lab=VSS}
T {small, VREF is driven} 1161 2202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1201 2298 0 0 {name=MNGSWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1221 2268 0 1 {name=l114 lab=gslewn}
C {lab_pin.sym} 1181 2298 0 0 {name=l115 lab=fastchg}
C {lab_pin.sym} 1221 2328 0 1 {name=l116 lab=inn}
C {lab_pin.sym} 1221 2298 0 1 {name=l117 lab=VSS}
T {matches MPGSW} 1501 2202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1541 2298 0 0 {name=MPGSWN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1561 2328 0 1 {name=l118 lab=gslewn}
C {lab_pin.sym} 1521 2298 0 0 {name=l119 lab=fastchg_b}
C {lab_pin.sym} 1561 2268 0 1 {name=l120 lab=inn}
C {lab_pin.sym} 1561 2298 0 1 {name=l121 lab=VDD}
T {matches MNGPARK} 1841 2202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1881 2298 0 0 {name=MNGPARKN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1901 2268 0 1 {name=l122 lab=gslewn}
C {lab_pin.sym} 1861 2298 0 0 {name=l123 lab=fastchg_b}
C {lab_pin.sym} 1901 2328 0 1 {name=l124 lab=fastchg}
C {lab_pin.sym} 1901 2298 0 1 {name=l125 lab=VSS}
T {slew enhancer tail bias, switched from ibias} 0 2588 0 0 0.3 0.3 {}
T {small, its charge on ibias moves the 23 uA
sink} 0 2648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2770 0 0 {name=MNBSW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2740 0 1 {name=l126 lab=nboost}
C {lab_pin.sym} 20 2770 0 0 {name=l127 lab=fastchg}
C {lab_pin.sym} 60 2800 0 1 {name=l128 lab=ibias}
C {lab_pin.sym} 60 2770 0 1 {name=l129 lab=VSS}
T {half of MNBSW, takes back its charge} 414 2648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 454 2744 0 0 {name=MNBDUMMY l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 474 2714 0 1 {name=l130 lab=ibias}
C {lab_pin.sym} 434 2744 0 0 {name=l131 lab=fastchg_b}
C {lab_pin.sym} 474 2774 0 1 {name=l132 lab=ibias}
C {lab_pin.sym} 474 2744 0 1 {name=l133 lab=VSS}
T {weak, tail fades after MPGSW opens} 786 2648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 826 2744 0 0 {name=MNBPARK l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 846 2714 0 1 {name=l134 lab=nboost}
C {lab_pin.sym} 806 2744 0 0 {name=l135 lab=fastchg_b}
C {lab_pin.sym} 846 2774 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 846 2744 0 1 {name=l137 lab=VSS}
T {fastchg complement} 0 3060 0 0 0.3 0.3 {}
T {minimum inverter} 0 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 3216 0 0 {name=MPINV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 3246 0 1 {name=l138 lab=fastchg_b}
C {lab_pin.sym} 20 3216 0 0 {name=l139 lab=fastchg}
C {lab_pin.sym} 60 3186 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 60 3216 0 1 {name=l141 lab=VDD}
T {minimum inverter} 340 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 3216 0 0 {name=MNINV1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 3186 0 1 {name=l142 lab=fastchg_b}
C {lab_pin.sym} 360 3216 0 0 {name=l143 lab=fastchg}
C {lab_pin.sym} 400 3246 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 400 3216 0 1 {name=l145 lab=VSS}
T {bias detector, MPHOLD keeps MPOUT off until ibias flows} 0 3506 0 0 0.3 0.3 {}
T {mirrors the ibias diode one to one} 0 3566 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 3662 0 0 {name=MNSENSE l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 3632 0 1 {name=l146 lab=sense}
C {lab_pin.sym} 20 3662 0 0 {name=l147 lab=ibias}
C {lab_pin.sym} 60 3692 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 60 3662 0 1 {name=l149 lab=VSS}
T {long, 0.13 to 0.29 uA sets the trip} 358 3566 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 398 3662 0 0 {name=MPSENSE l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 418 3692 0 1 {name=l150 lab=sense}
C {lab_pin.sym} 378 3662 0 0 {name=l151 lab=pd}
C {lab_pin.sym} 418 3632 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 418 3662 0 1 {name=l153 lab=VDD}
T {sense low in power-down} 723 3566 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 763 3662 0 0 {name=MNSENSEPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 783 3632 0 1 {name=l154 lab=sense}
C {lab_pin.sym} 743 3662 0 0 {name=l155 lab=pd}
C {lab_pin.sym} 783 3692 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 783 3662 0 1 {name=l157 lab=VSS}
T {0.3u against leakage} 1063 3566 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1103 3662 0 0 {name=MPSINV l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1123 3692 0 1 {name=l158 lab=hold}
C {lab_pin.sym} 1083 3662 0 0 {name=l159 lab=sense}
C {lab_pin.sym} 1123 3632 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 1123 3662 0 1 {name=l161 lab=VDD}
T {short NMOS leaks least} 1403 3566 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1443 3662 0 0 {name=MNSINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1463 3632 0 1 {name=l162 lab=hold}
C {lab_pin.sym} 1423 3662 0 0 {name=l163 lab=sense}
C {lab_pin.sym} 1463 3692 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 1463 3662 0 1 {name=l165 lab=VSS}
T {long, under 1 nA into x at fast_hot} 1743 3566 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1783 3662 0 0 {name=MPHOLD l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1803 3692 0 1 {name=l166 lab=x}
C {lab_pin.sym} 1763 3662 0 0 {name=l167 lab=hold}
C {lab_pin.sym} 1803 3632 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 1803 3662 0 1 {name=l169 lab=VDD}
T {power-down clamps, tail to VDD keeps the pair out of leakage} 0 3952 0 0 0.3 0.3 {}
T {minimum switch} 0 4012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 4108 0 0 {name=MNPDBIAS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 4078 0 1 {name=l170 lab=ibias}
C {lab_pin.sym} 20 4108 0 0 {name=l171 lab=pd}
C {lab_pin.sym} 60 4138 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 60 4108 0 1 {name=l173 lab=VSS}
T {minimum switch} 340 4012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 4108 0 0 {name=MPPDTAIL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 4138 0 1 {name=l174 lab=tail}
C {lab_pin.sym} 360 4108 0 0 {name=l175 lab=pdb}
C {lab_pin.sym} 400 4078 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 400 4108 0 1 {name=l177 lab=VDD}
T {long, like MPHOLD} 680 4012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 4108 0 0 {name=MPPDX l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4138 0 1 {name=l178 lab=x}
C {lab_pin.sym} 700 4108 0 0 {name=l179 lab=pdb}
C {lab_pin.sym} 740 4078 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 740 4108 0 1 {name=l181 lab=VDD}
T {minimum switch} 1020 4012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 4108 0 0 {name=MPPDMIR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 4138 0 1 {name=l182 lab=mirror}
C {lab_pin.sym} 1040 4108 0 0 {name=l183 lab=pdb}
C {lab_pin.sym} 1080 4078 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1080 4108 0 1 {name=l185 lab=VDD}
T {Miller compensation} 0 4398 0 0 0.3 0.3 {}
T {nulling resistor near 2/gm2, 4 rppd units} 0 4458 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 4554 0 0 {name=RZ[1:4] w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 4524 0 1 {name=l186 lab=x,rz[1:3]}
C {lab_pin.sym} 40 4584 0 1 {name=l187 lab=rz[1:3],comp}
T {Cc near 5 pF, sets GBW near 350 kHz} 407 4458 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 447 4554 0 0 {name=CC model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 447 4524 0 1 {name=l188 lab=comp}
C {lab_pin.sym} 447 4584 0 1 {name=l189 lab=out}
T {estimated wire loads} 772 4458 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 812 4554 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 812 4524 0 1 {name=l190 lab=x}
C {lab_pin.sym} 812 4584 0 1 {name=l191 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 972 4554 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 972 4524 0 1 {name=l192 lab=mirror}
C {lab_pin.sym} 972 4584 0 1 {name=l193 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1132 4554 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1132 4524 0 1 {name=l194 lab=tail}
C {lab_pin.sym} 1132 4584 0 1 {name=l195 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1292 4554 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1292 4524 0 1 {name=l196 lab=ibias}
C {lab_pin.sym} 1292 4584 0 1 {name=l197 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1452 4554 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1452 4524 0 1 {name=l198 lab=nboost}
C {lab_pin.sym} 1452 4584 0 1 {name=l199 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1612 4554 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1612 4524 0 1 {name=l200 lab=outp}
C {lab_pin.sym} 1612 4584 0 1 {name=l201 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1772 4554 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1772 4524 0 1 {name=l202 lab=sense}
C {lab_pin.sym} 1772 4584 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1932 4554 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1932 4524 0 1 {name=l204 lab=gslew}
C {lab_pin.sym} 1932 4584 0 1 {name=l205 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2092 4554 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2092 4524 0 1 {name=l206 lab=gslewn}
C {lab_pin.sym} 2092 4584 0 1 {name=l207 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2252 4554 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2252 4524 0 1 {name=l208 lab=stail}
C {lab_pin.sym} 2252 4584 0 1 {name=l209 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2412 4554 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2412 4524 0 1 {name=l210 lab=srect}
C {lab_pin.sym} 2412 4584 0 1 {name=l211 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2572 4554 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2572 4524 0 1 {name=l212 lab=sdiode}
C {lab_pin.sym} 2572 4584 0 1 {name=l213 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 812 4734 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 812 4704 0 1 {name=l214 lab=ssink}
C {lab_pin.sym} 812 4764 0 1 {name=l215 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 972 4734 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 972 4704 0 1 {name=l216 lab=smid}
C {lab_pin.sym} 972 4764 0 1 {name=l217 lab=VSS}
