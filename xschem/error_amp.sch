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
T {reference off in power-down} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -404 0 0 {name=MPREN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -374 0 1 {name=l10 lab=rtop}
C {lab_pin.sym} 20 -404 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 60 -434 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 60 -404 0 1 {name=l13 lab=VDD}
T {100 units from VDD set about 0.28 uA, so the
amplifier's bias does not follow pgate} 0 -114 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 8 0 0 {name=RREF0 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -22 0 1 {name=l14 lab=rtop}
C {lab_pin.sym} 40 38 0 1 {name=l15 lab=r1}
C {sg13g2_pr/rppd.sym} 200 8 0 0 {name=RREF1 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -22 0 1 {name=l16 lab=r1}
C {lab_pin.sym} 200 38 0 1 {name=l17 lab=r2}
C {sg13g2_pr/rppd.sym} 360 8 0 0 {name=RREF2 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -22 0 1 {name=l18 lab=r2}
C {lab_pin.sym} 360 38 0 1 {name=l19 lab=r3}
C {sg13g2_pr/rppd.sym} 520 8 0 0 {name=RREF3 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -22 0 1 {name=l20 lab=r3}
C {lab_pin.sym} 520 38 0 1 {name=l21 lab=r4}
C {sg13g2_pr/rppd.sym} 680 8 0 0 {name=RREF4 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -22 0 1 {name=l22 lab=r4}
C {lab_pin.sym} 680 38 0 1 {name=l23 lab=r5}
C {sg13g2_pr/rppd.sym} 840 8 0 0 {name=RREF5 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -22 0 1 {name=l24 lab=r5}
C {lab_pin.sym} 840 38 0 1 {name=l25 lab=r6}
C {sg13g2_pr/rppd.sym} 1000 8 0 0 {name=RREF6 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -22 0 1 {name=l26 lab=r6}
C {lab_pin.sym} 1000 38 0 1 {name=l27 lab=r7}
C {sg13g2_pr/rppd.sym} 1160 8 0 0 {name=RREF7 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -22 0 1 {name=l28 lab=r7}
C {lab_pin.sym} 1160 38 0 1 {name=l29 lab=r8}
C {sg13g2_pr/rppd.sym} 1320 8 0 0 {name=RREF8 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -22 0 1 {name=l30 lab=r8}
C {lab_pin.sym} 1320 38 0 1 {name=l31 lab=r9}
C {sg13g2_pr/rppd.sym} 1480 8 0 0 {name=RREF9 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -22 0 1 {name=l32 lab=r9}
C {lab_pin.sym} 1480 38 0 1 {name=l33 lab=r10}
C {sg13g2_pr/rppd.sym} 1640 8 0 0 {name=RREF10 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -22 0 1 {name=l34 lab=r10}
C {lab_pin.sym} 1640 38 0 1 {name=l35 lab=r11}
C {sg13g2_pr/rppd.sym} 1800 8 0 0 {name=RREF11 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -22 0 1 {name=l36 lab=r11}
C {lab_pin.sym} 1800 38 0 1 {name=l37 lab=r12}
C {sg13g2_pr/rppd.sym} 1960 8 0 0 {name=RREF12 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -22 0 1 {name=l38 lab=r12}
C {lab_pin.sym} 1960 38 0 1 {name=l39 lab=r13}
C {sg13g2_pr/rppd.sym} 2120 8 0 0 {name=RREF13 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -22 0 1 {name=l40 lab=r13}
C {lab_pin.sym} 2120 38 0 1 {name=l41 lab=r14}
C {sg13g2_pr/rppd.sym} 2280 8 0 0 {name=RREF14 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 -22 0 1 {name=l42 lab=r14}
C {lab_pin.sym} 2280 38 0 1 {name=l43 lab=r15}
C {sg13g2_pr/rppd.sym} 2440 8 0 0 {name=RREF15 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 -22 0 1 {name=l44 lab=r15}
C {lab_pin.sym} 2440 38 0 1 {name=l45 lab=r16}
C {sg13g2_pr/rppd.sym} 2600 8 0 0 {name=RREF16 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -22 0 1 {name=l46 lab=r16}
C {lab_pin.sym} 2600 38 0 1 {name=l47 lab=r17}
C {sg13g2_pr/rppd.sym} 2760 8 0 0 {name=RREF17 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 -22 0 1 {name=l48 lab=r17}
C {lab_pin.sym} 2760 38 0 1 {name=l49 lab=r18}
C {sg13g2_pr/rppd.sym} 2920 8 0 0 {name=RREF18 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 -22 0 1 {name=l50 lab=r18}
C {lab_pin.sym} 2920 38 0 1 {name=l51 lab=r19}
C {sg13g2_pr/rppd.sym} 3080 8 0 0 {name=RREF19 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 -22 0 1 {name=l52 lab=r19}
C {lab_pin.sym} 3080 38 0 1 {name=l53 lab=r20}
C {sg13g2_pr/rppd.sym} 3240 8 0 0 {name=RREF20 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 -22 0 1 {name=l54 lab=r20}
C {lab_pin.sym} 3240 38 0 1 {name=l55 lab=r21}
C {sg13g2_pr/rppd.sym} 3400 8 0 0 {name=RREF21 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -22 0 1 {name=l56 lab=r21}
C {lab_pin.sym} 3400 38 0 1 {name=l57 lab=r22}
C {sg13g2_pr/rppd.sym} 3560 8 0 0 {name=RREF22 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 -22 0 1 {name=l58 lab=r22}
C {lab_pin.sym} 3560 38 0 1 {name=l59 lab=r23}
C {sg13g2_pr/rppd.sym} 3720 8 0 0 {name=RREF23 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 -22 0 1 {name=l60 lab=r23}
C {lab_pin.sym} 3720 38 0 1 {name=l61 lab=r24}
C {sg13g2_pr/rppd.sym} 3880 8 0 0 {name=RREF24 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3880 -22 0 1 {name=l62 lab=r24}
C {lab_pin.sym} 3880 38 0 1 {name=l63 lab=r25}
C {sg13g2_pr/rppd.sym} 40 188 0 0 {name=RREF25 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 158 0 1 {name=l64 lab=r25}
C {lab_pin.sym} 40 218 0 1 {name=l65 lab=r26}
C {sg13g2_pr/rppd.sym} 200 188 0 0 {name=RREF26 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 158 0 1 {name=l66 lab=r26}
C {lab_pin.sym} 200 218 0 1 {name=l67 lab=r27}
C {sg13g2_pr/rppd.sym} 360 188 0 0 {name=RREF27 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 158 0 1 {name=l68 lab=r27}
C {lab_pin.sym} 360 218 0 1 {name=l69 lab=r28}
C {sg13g2_pr/rppd.sym} 520 188 0 0 {name=RREF28 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 158 0 1 {name=l70 lab=r28}
C {lab_pin.sym} 520 218 0 1 {name=l71 lab=r29}
C {sg13g2_pr/rppd.sym} 680 188 0 0 {name=RREF29 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 158 0 1 {name=l72 lab=r29}
C {lab_pin.sym} 680 218 0 1 {name=l73 lab=r30}
C {sg13g2_pr/rppd.sym} 840 188 0 0 {name=RREF30 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 158 0 1 {name=l74 lab=r30}
C {lab_pin.sym} 840 218 0 1 {name=l75 lab=r31}
C {sg13g2_pr/rppd.sym} 1000 188 0 0 {name=RREF31 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 158 0 1 {name=l76 lab=r31}
C {lab_pin.sym} 1000 218 0 1 {name=l77 lab=r32}
C {sg13g2_pr/rppd.sym} 1160 188 0 0 {name=RREF32 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 158 0 1 {name=l78 lab=r32}
C {lab_pin.sym} 1160 218 0 1 {name=l79 lab=r33}
C {sg13g2_pr/rppd.sym} 1320 188 0 0 {name=RREF33 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 158 0 1 {name=l80 lab=r33}
C {lab_pin.sym} 1320 218 0 1 {name=l81 lab=r34}
C {sg13g2_pr/rppd.sym} 1480 188 0 0 {name=RREF34 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 158 0 1 {name=l82 lab=r34}
C {lab_pin.sym} 1480 218 0 1 {name=l83 lab=r35}
C {sg13g2_pr/rppd.sym} 1640 188 0 0 {name=RREF35 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 158 0 1 {name=l84 lab=r35}
C {lab_pin.sym} 1640 218 0 1 {name=l85 lab=r36}
C {sg13g2_pr/rppd.sym} 1800 188 0 0 {name=RREF36 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 158 0 1 {name=l86 lab=r36}
C {lab_pin.sym} 1800 218 0 1 {name=l87 lab=r37}
C {sg13g2_pr/rppd.sym} 1960 188 0 0 {name=RREF37 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 158 0 1 {name=l88 lab=r37}
C {lab_pin.sym} 1960 218 0 1 {name=l89 lab=r38}
C {sg13g2_pr/rppd.sym} 2120 188 0 0 {name=RREF38 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 158 0 1 {name=l90 lab=r38}
C {lab_pin.sym} 2120 218 0 1 {name=l91 lab=r39}
C {sg13g2_pr/rppd.sym} 2280 188 0 0 {name=RREF39 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 158 0 1 {name=l92 lab=r39}
C {lab_pin.sym} 2280 218 0 1 {name=l93 lab=r40}
C {sg13g2_pr/rppd.sym} 2440 188 0 0 {name=RREF40 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 158 0 1 {name=l94 lab=r40}
C {lab_pin.sym} 2440 218 0 1 {name=l95 lab=r41}
C {sg13g2_pr/rppd.sym} 2600 188 0 0 {name=RREF41 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 158 0 1 {name=l96 lab=r41}
C {lab_pin.sym} 2600 218 0 1 {name=l97 lab=r42}
C {sg13g2_pr/rppd.sym} 2760 188 0 0 {name=RREF42 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 158 0 1 {name=l98 lab=r42}
C {lab_pin.sym} 2760 218 0 1 {name=l99 lab=r43}
C {sg13g2_pr/rppd.sym} 2920 188 0 0 {name=RREF43 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 158 0 1 {name=l100 lab=r43}
C {lab_pin.sym} 2920 218 0 1 {name=l101 lab=r44}
C {sg13g2_pr/rppd.sym} 3080 188 0 0 {name=RREF44 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 158 0 1 {name=l102 lab=r44}
C {lab_pin.sym} 3080 218 0 1 {name=l103 lab=r45}
C {sg13g2_pr/rppd.sym} 3240 188 0 0 {name=RREF45 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 158 0 1 {name=l104 lab=r45}
C {lab_pin.sym} 3240 218 0 1 {name=l105 lab=r46}
C {sg13g2_pr/rppd.sym} 3400 188 0 0 {name=RREF46 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 158 0 1 {name=l106 lab=r46}
C {lab_pin.sym} 3400 218 0 1 {name=l107 lab=r47}
C {sg13g2_pr/rppd.sym} 3560 188 0 0 {name=RREF47 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 158 0 1 {name=l108 lab=r47}
C {lab_pin.sym} 3560 218 0 1 {name=l109 lab=r48}
C {sg13g2_pr/rppd.sym} 3720 188 0 0 {name=RREF48 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 158 0 1 {name=l110 lab=r48}
C {lab_pin.sym} 3720 218 0 1 {name=l111 lab=r49}
C {sg13g2_pr/rppd.sym} 3880 188 0 0 {name=RREF49 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3880 158 0 1 {name=l112 lab=r49}
C {lab_pin.sym} 3880 218 0 1 {name=l113 lab=r50}
C {sg13g2_pr/rppd.sym} 40 368 0 0 {name=RREF50 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 338 0 1 {name=l114 lab=r50}
C {lab_pin.sym} 40 398 0 1 {name=l115 lab=r51}
C {sg13g2_pr/rppd.sym} 200 368 0 0 {name=RREF51 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 338 0 1 {name=l116 lab=r51}
C {lab_pin.sym} 200 398 0 1 {name=l117 lab=r52}
C {sg13g2_pr/rppd.sym} 360 368 0 0 {name=RREF52 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 338 0 1 {name=l118 lab=r52}
C {lab_pin.sym} 360 398 0 1 {name=l119 lab=r53}
C {sg13g2_pr/rppd.sym} 520 368 0 0 {name=RREF53 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 338 0 1 {name=l120 lab=r53}
C {lab_pin.sym} 520 398 0 1 {name=l121 lab=r54}
C {sg13g2_pr/rppd.sym} 680 368 0 0 {name=RREF54 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 338 0 1 {name=l122 lab=r54}
C {lab_pin.sym} 680 398 0 1 {name=l123 lab=r55}
C {sg13g2_pr/rppd.sym} 840 368 0 0 {name=RREF55 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 338 0 1 {name=l124 lab=r55}
C {lab_pin.sym} 840 398 0 1 {name=l125 lab=r56}
C {sg13g2_pr/rppd.sym} 1000 368 0 0 {name=RREF56 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 338 0 1 {name=l126 lab=r56}
C {lab_pin.sym} 1000 398 0 1 {name=l127 lab=r57}
C {sg13g2_pr/rppd.sym} 1160 368 0 0 {name=RREF57 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 338 0 1 {name=l128 lab=r57}
C {lab_pin.sym} 1160 398 0 1 {name=l129 lab=r58}
C {sg13g2_pr/rppd.sym} 1320 368 0 0 {name=RREF58 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 338 0 1 {name=l130 lab=r58}
C {lab_pin.sym} 1320 398 0 1 {name=l131 lab=r59}
C {sg13g2_pr/rppd.sym} 1480 368 0 0 {name=RREF59 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 338 0 1 {name=l132 lab=r59}
C {lab_pin.sym} 1480 398 0 1 {name=l133 lab=r60}
C {sg13g2_pr/rppd.sym} 1640 368 0 0 {name=RREF60 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 338 0 1 {name=l134 lab=r60}
C {lab_pin.sym} 1640 398 0 1 {name=l135 lab=r61}
C {sg13g2_pr/rppd.sym} 1800 368 0 0 {name=RREF61 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 338 0 1 {name=l136 lab=r61}
C {lab_pin.sym} 1800 398 0 1 {name=l137 lab=r62}
C {sg13g2_pr/rppd.sym} 1960 368 0 0 {name=RREF62 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 338 0 1 {name=l138 lab=r62}
C {lab_pin.sym} 1960 398 0 1 {name=l139 lab=r63}
C {sg13g2_pr/rppd.sym} 2120 368 0 0 {name=RREF63 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 338 0 1 {name=l140 lab=r63}
C {lab_pin.sym} 2120 398 0 1 {name=l141 lab=r64}
C {sg13g2_pr/rppd.sym} 2280 368 0 0 {name=RREF64 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 338 0 1 {name=l142 lab=r64}
C {lab_pin.sym} 2280 398 0 1 {name=l143 lab=r65}
C {sg13g2_pr/rppd.sym} 2440 368 0 0 {name=RREF65 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 338 0 1 {name=l144 lab=r65}
C {lab_pin.sym} 2440 398 0 1 {name=l145 lab=r66}
C {sg13g2_pr/rppd.sym} 2600 368 0 0 {name=RREF66 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 338 0 1 {name=l146 lab=r66}
C {lab_pin.sym} 2600 398 0 1 {name=l147 lab=r67}
C {sg13g2_pr/rppd.sym} 2760 368 0 0 {name=RREF67 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 338 0 1 {name=l148 lab=r67}
C {lab_pin.sym} 2760 398 0 1 {name=l149 lab=r68}
C {sg13g2_pr/rppd.sym} 2920 368 0 0 {name=RREF68 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 338 0 1 {name=l150 lab=r68}
C {lab_pin.sym} 2920 398 0 1 {name=l151 lab=r69}
C {sg13g2_pr/rppd.sym} 3080 368 0 0 {name=RREF69 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 338 0 1 {name=l152 lab=r69}
C {lab_pin.sym} 3080 398 0 1 {name=l153 lab=r70}
C {sg13g2_pr/rppd.sym} 3240 368 0 0 {name=RREF70 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 338 0 1 {name=l154 lab=r70}
C {lab_pin.sym} 3240 398 0 1 {name=l155 lab=r71}
C {sg13g2_pr/rppd.sym} 3400 368 0 0 {name=RREF71 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 338 0 1 {name=l156 lab=r71}
C {lab_pin.sym} 3400 398 0 1 {name=l157 lab=r72}
C {sg13g2_pr/rppd.sym} 3560 368 0 0 {name=RREF72 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 338 0 1 {name=l158 lab=r72}
C {lab_pin.sym} 3560 398 0 1 {name=l159 lab=r73}
C {sg13g2_pr/rppd.sym} 3720 368 0 0 {name=RREF73 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 338 0 1 {name=l160 lab=r73}
C {lab_pin.sym} 3720 398 0 1 {name=l161 lab=r74}
C {sg13g2_pr/rppd.sym} 3880 368 0 0 {name=RREF74 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3880 338 0 1 {name=l162 lab=r74}
C {lab_pin.sym} 3880 398 0 1 {name=l163 lab=r75}
C {sg13g2_pr/rppd.sym} 40 548 0 0 {name=RREF75 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 518 0 1 {name=l164 lab=r75}
C {lab_pin.sym} 40 578 0 1 {name=l165 lab=r76}
C {sg13g2_pr/rppd.sym} 200 548 0 0 {name=RREF76 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 518 0 1 {name=l166 lab=r76}
C {lab_pin.sym} 200 578 0 1 {name=l167 lab=r77}
C {sg13g2_pr/rppd.sym} 360 548 0 0 {name=RREF77 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 518 0 1 {name=l168 lab=r77}
C {lab_pin.sym} 360 578 0 1 {name=l169 lab=r78}
C {sg13g2_pr/rppd.sym} 520 548 0 0 {name=RREF78 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 518 0 1 {name=l170 lab=r78}
C {lab_pin.sym} 520 578 0 1 {name=l171 lab=r79}
C {sg13g2_pr/rppd.sym} 680 548 0 0 {name=RREF79 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 518 0 1 {name=l172 lab=r79}
C {lab_pin.sym} 680 578 0 1 {name=l173 lab=r80}
C {sg13g2_pr/rppd.sym} 840 548 0 0 {name=RREF80 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 518 0 1 {name=l174 lab=r80}
C {lab_pin.sym} 840 578 0 1 {name=l175 lab=r81}
C {sg13g2_pr/rppd.sym} 1000 548 0 0 {name=RREF81 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 518 0 1 {name=l176 lab=r81}
C {lab_pin.sym} 1000 578 0 1 {name=l177 lab=r82}
C {sg13g2_pr/rppd.sym} 1160 548 0 0 {name=RREF82 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 518 0 1 {name=l178 lab=r82}
C {lab_pin.sym} 1160 578 0 1 {name=l179 lab=r83}
C {sg13g2_pr/rppd.sym} 1320 548 0 0 {name=RREF83 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 518 0 1 {name=l180 lab=r83}
C {lab_pin.sym} 1320 578 0 1 {name=l181 lab=r84}
C {sg13g2_pr/rppd.sym} 1480 548 0 0 {name=RREF84 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 518 0 1 {name=l182 lab=r84}
C {lab_pin.sym} 1480 578 0 1 {name=l183 lab=r85}
C {sg13g2_pr/rppd.sym} 1640 548 0 0 {name=RREF85 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 518 0 1 {name=l184 lab=r85}
C {lab_pin.sym} 1640 578 0 1 {name=l185 lab=r86}
C {sg13g2_pr/rppd.sym} 1800 548 0 0 {name=RREF86 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 518 0 1 {name=l186 lab=r86}
C {lab_pin.sym} 1800 578 0 1 {name=l187 lab=r87}
C {sg13g2_pr/rppd.sym} 1960 548 0 0 {name=RREF87 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 518 0 1 {name=l188 lab=r87}
C {lab_pin.sym} 1960 578 0 1 {name=l189 lab=r88}
C {sg13g2_pr/rppd.sym} 2120 548 0 0 {name=RREF88 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 518 0 1 {name=l190 lab=r88}
C {lab_pin.sym} 2120 578 0 1 {name=l191 lab=r89}
C {sg13g2_pr/rppd.sym} 2280 548 0 0 {name=RREF89 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 518 0 1 {name=l192 lab=r89}
C {lab_pin.sym} 2280 578 0 1 {name=l193 lab=r90}
C {sg13g2_pr/rppd.sym} 2440 548 0 0 {name=RREF90 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 518 0 1 {name=l194 lab=r90}
C {lab_pin.sym} 2440 578 0 1 {name=l195 lab=r91}
C {sg13g2_pr/rppd.sym} 2600 548 0 0 {name=RREF91 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 518 0 1 {name=l196 lab=r91}
C {lab_pin.sym} 2600 578 0 1 {name=l197 lab=r92}
C {sg13g2_pr/rppd.sym} 2760 548 0 0 {name=RREF92 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 518 0 1 {name=l198 lab=r92}
C {lab_pin.sym} 2760 578 0 1 {name=l199 lab=r93}
C {sg13g2_pr/rppd.sym} 2920 548 0 0 {name=RREF93 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 518 0 1 {name=l200 lab=r93}
C {lab_pin.sym} 2920 578 0 1 {name=l201 lab=r94}
C {sg13g2_pr/rppd.sym} 3080 548 0 0 {name=RREF94 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 518 0 1 {name=l202 lab=r94}
C {lab_pin.sym} 3080 578 0 1 {name=l203 lab=r95}
C {sg13g2_pr/rppd.sym} 3240 548 0 0 {name=RREF95 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 518 0 1 {name=l204 lab=r95}
C {lab_pin.sym} 3240 578 0 1 {name=l205 lab=r96}
C {sg13g2_pr/rppd.sym} 3400 548 0 0 {name=RREF96 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 518 0 1 {name=l206 lab=r96}
C {lab_pin.sym} 3400 578 0 1 {name=l207 lab=r97}
C {sg13g2_pr/rppd.sym} 3560 548 0 0 {name=RREF97 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 518 0 1 {name=l208 lab=r97}
C {lab_pin.sym} 3560 578 0 1 {name=l209 lab=r98}
C {sg13g2_pr/rppd.sym} 3720 548 0 0 {name=RREF98 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 518 0 1 {name=l210 lab=r98}
C {lab_pin.sym} 3720 578 0 1 {name=l211 lab=r99}
C {sg13g2_pr/rppd.sym} 3880 548 0 0 {name=RREF99 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3880 518 0 1 {name=l212 lab=r99}
C {lab_pin.sym} 3880 578 0 1 {name=l213 lab=nref}
T {reference diode, a quarter of a bias unit} 0 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 934 0 0 {name=MNREF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 904 0 1 {name=l214 lab=nref}
C {lab_pin.sym} 20 934 0 0 {name=l215 lab=nref}
C {lab_pin.sym} 60 964 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 60 934 0 1 {name=l217 lab=VSS}
T {tail four and sink eight times the reference} 407 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 447 934 0 0 {name=MNTAIL l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 467 904 0 1 {name=l218 lab=tailfoot}
C {lab_pin.sym} 427 934 0 0 {name=l219 lab=nref}
C {lab_pin.sym} 467 964 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 467 934 0 1 {name=l221 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 667 934 0 0 {name=MNSINK l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 687 904 0 1 {name=l222 lab=out}
C {lab_pin.sym} 647 934 0 0 {name=l223 lab=nref}
C {lab_pin.sym} 687 964 0 1 {name=l224 lab=sinkfoot}
C {lab_pin.sym} 687 934 0 1 {name=l225 lab=VSS}
T {short and narrow, stack the sink's leakage
from pgate and the tail's from VDD in power-
down} 967 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1007 986 0 0 {name=MSSINK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1027 956 0 1 {name=l226 lab=sinkfoot}
C {lab_pin.sym} 987 986 0 0 {name=l227 lab=pdb}
C {lab_pin.sym} 1027 1016 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 1027 986 0 1 {name=l229 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1227 986 0 0 {name=MSTAILS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1247 956 0 1 {name=l230 lab=tail}
C {lab_pin.sym} 1207 986 0 0 {name=l231 lab=pdb}
C {lab_pin.sym} 1247 1016 0 1 {name=l232 lab=tailfoot}
C {lab_pin.sym} 1247 986 0 1 {name=l233 lab=VSS}
T {load of the core's bias branch, two units} 1527 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1567 934 0 0 {name=MNBIAS l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1587 904 0 1 {name=l234 lab=ibias}
C {lab_pin.sym} 1547 934 0 0 {name=l235 lab=ibias}
C {lab_pin.sym} 1587 964 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 1587 934 0 1 {name=l237 lab=VSS}
T {input pair, 400 um2 for offset, wide so its
VGS leaves the tail 0.19 V at slow and hot} 1934 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1974 960 0 0 {name=MN1 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1994 930 0 1 {name=l238 lab=x1}
C {lab_pin.sym} 1954 960 0 0 {name=l239 lab=inn}
C {lab_pin.sym} 1994 990 0 1 {name=l240 lab=s1}
C {lab_pin.sym} 1994 960 0 1 {name=l241 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2194 960 0 0 {name=MN2 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2214 930 0 1 {name=l242 lab=o1}
C {lab_pin.sym} 2174 960 0 0 {name=l243 lab=inp}
C {lab_pin.sym} 2214 990 0 1 {name=l244 lab=s2}
C {lab_pin.sym} 2214 960 0 1 {name=l245 lab=VSS}
T {degeneration, 180 kohm a side holds gm1 near
4 uS, well below the common-gate gm} 0 1276 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 1398 0 0 {name=RS1_0 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 1368 0 1 {name=l246 lab=s1}
C {lab_pin.sym} 40 1428 0 1 {name=l247 lab=s1_1}
C {sg13g2_pr/rppd.sym} 200 1398 0 0 {name=RS1_1 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1368 0 1 {name=l248 lab=s1_1}
C {lab_pin.sym} 200 1428 0 1 {name=l249 lab=s1_2}
C {sg13g2_pr/rppd.sym} 360 1398 0 0 {name=RS1_2 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1368 0 1 {name=l250 lab=s1_2}
C {lab_pin.sym} 360 1428 0 1 {name=l251 lab=s1_3}
C {sg13g2_pr/rppd.sym} 520 1398 0 0 {name=RS1_3 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1368 0 1 {name=l252 lab=s1_3}
C {lab_pin.sym} 520 1428 0 1 {name=l253 lab=s1_4}
C {sg13g2_pr/rppd.sym} 680 1398 0 0 {name=RS1_4 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1368 0 1 {name=l254 lab=s1_4}
C {lab_pin.sym} 680 1428 0 1 {name=l255 lab=s1_5}
C {sg13g2_pr/rppd.sym} 840 1398 0 0 {name=RS1_5 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1368 0 1 {name=l256 lab=s1_5}
C {lab_pin.sym} 840 1428 0 1 {name=l257 lab=s1_6}
C {sg13g2_pr/rppd.sym} 1000 1398 0 0 {name=RS1_6 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1368 0 1 {name=l258 lab=s1_6}
C {lab_pin.sym} 1000 1428 0 1 {name=l259 lab=s1_7}
C {sg13g2_pr/rppd.sym} 1160 1398 0 0 {name=RS1_7 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1368 0 1 {name=l260 lab=s1_7}
C {lab_pin.sym} 1160 1428 0 1 {name=l261 lab=s1_8}
C {sg13g2_pr/rppd.sym} 1320 1398 0 0 {name=RS1_8 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1368 0 1 {name=l262 lab=s1_8}
C {lab_pin.sym} 1320 1428 0 1 {name=l263 lab=s1_9}
C {sg13g2_pr/rppd.sym} 1480 1398 0 0 {name=RS1_9 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1368 0 1 {name=l264 lab=s1_9}
C {lab_pin.sym} 1480 1428 0 1 {name=l265 lab=tail}
C {sg13g2_pr/rppd.sym} 40 1578 0 0 {name=RS2_0 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 1548 0 1 {name=l266 lab=s2}
C {lab_pin.sym} 40 1608 0 1 {name=l267 lab=s2_1}
C {sg13g2_pr/rppd.sym} 200 1578 0 0 {name=RS2_1 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1548 0 1 {name=l268 lab=s2_1}
C {lab_pin.sym} 200 1608 0 1 {name=l269 lab=s2_2}
C {sg13g2_pr/rppd.sym} 360 1578 0 0 {name=RS2_2 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1548 0 1 {name=l270 lab=s2_2}
C {lab_pin.sym} 360 1608 0 1 {name=l271 lab=s2_3}
C {sg13g2_pr/rppd.sym} 520 1578 0 0 {name=RS2_3 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1548 0 1 {name=l272 lab=s2_3}
C {lab_pin.sym} 520 1608 0 1 {name=l273 lab=s2_4}
C {sg13g2_pr/rppd.sym} 680 1578 0 0 {name=RS2_4 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1548 0 1 {name=l274 lab=s2_4}
C {lab_pin.sym} 680 1608 0 1 {name=l275 lab=s2_5}
C {sg13g2_pr/rppd.sym} 840 1578 0 0 {name=RS2_5 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1548 0 1 {name=l276 lab=s2_5}
C {lab_pin.sym} 840 1608 0 1 {name=l277 lab=s2_6}
C {sg13g2_pr/rppd.sym} 1000 1578 0 0 {name=RS2_6 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1548 0 1 {name=l278 lab=s2_6}
C {lab_pin.sym} 1000 1608 0 1 {name=l279 lab=s2_7}
C {sg13g2_pr/rppd.sym} 1160 1578 0 0 {name=RS2_7 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1548 0 1 {name=l280 lab=s2_7}
C {lab_pin.sym} 1160 1608 0 1 {name=l281 lab=s2_8}
C {sg13g2_pr/rppd.sym} 1320 1578 0 0 {name=RS2_8 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1548 0 1 {name=l282 lab=s2_8}
C {lab_pin.sym} 1320 1608 0 1 {name=l283 lab=s2_9}
C {sg13g2_pr/rppd.sym} 1480 1578 0 0 {name=RS2_9 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1548 0 1 {name=l284 lab=s2_9}
C {lab_pin.sym} 1480 1608 0 1 {name=l285 lab=tail}
T {PMOS load at the mirror's current density,
14 um puts the mirror pole near 500 kHz} 1720 1276 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1398 0 0 {name=MP3 l=14u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1428 0 1 {name=l286 lab=z1}
C {lab_pin.sym} 1740 1398 0 0 {name=l287 lab=x1}
C {lab_pin.sym} 1780 1368 0 1 {name=l288 lab=VDD}
C {lab_pin.sym} 1780 1398 0 1 {name=l289 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1398 0 0 {name=MP4 l=14u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1428 0 1 {name=l290 lab=y}
C {lab_pin.sym} 1960 1398 0 0 {name=l291 lab=x1}
C {lab_pin.sym} 2000 1368 0 1 {name=l292 lab=VDD}
C {lab_pin.sym} 2000 1398 0 1 {name=l293 lab=VDD}
T {common gate on x1, wide so MP4 keeps 0.13 V,
Cc returns at y, gm damps the pair} 2280 1276 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 1398 0 0 {name=MPC3 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 1428 0 1 {name=l294 lab=x1}
C {lab_pin.sym} 2300 1398 0 0 {name=l295 lab=x1}
C {lab_pin.sym} 2340 1368 0 1 {name=l296 lab=z1}
C {lab_pin.sym} 2340 1398 0 1 {name=l297 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 1398 0 0 {name=MPC4 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 1428 0 1 {name=l298 lab=o1}
C {lab_pin.sym} 2520 1398 0 0 {name=l299 lab=x1}
C {lab_pin.sym} 2560 1368 0 1 {name=l300 lab=y}
C {lab_pin.sym} 2560 1398 0 1 {name=l301 lab=VDD}
T {second stage at the load's current density,
so o1 sits at x1 and pgate} 2840 1276 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1398 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 1428 0 1 {name=l302 lab=out}
C {lab_pin.sym} 2860 1398 0 0 {name=l303 lab=o1}
C {lab_pin.sym} 2900 1368 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 2900 1398 0 1 {name=l305 lab=VDD}
T {Cc from out to y, crossover near 380 kHz at
typical} 3261 1276 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3301 1398 0 0 {name=CC model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 3301 1368 0 1 {name=l306 lab=out}
C {lab_pin.sym} 3301 1428 0 1 {name=l307 lab=y}
T {power-down clamps, all bias off, the tail at
VDD so the wide pair has no drain voltage to
leak on} 0 1868 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2016 0 0 {name=MSREF l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1986 0 1 {name=l308 lab=nref}
C {lab_pin.sym} 20 2016 0 0 {name=l309 lab=pd}
C {lab_pin.sym} 60 2046 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 60 2016 0 1 {name=l311 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2016 0 0 {name=MSBIAS l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1986 0 1 {name=l312 lab=ibias}
C {lab_pin.sym} 240 2016 0 0 {name=l313 lab=pd}
C {lab_pin.sym} 280 2046 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 280 2016 0 1 {name=l315 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2016 0 0 {name=MSO1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2046 0 1 {name=l316 lab=o1}
C {lab_pin.sym} 460 2016 0 0 {name=l317 lab=pdb}
C {lab_pin.sym} 500 1986 0 1 {name=l318 lab=VDD}
C {lab_pin.sym} 500 2016 0 1 {name=l319 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2016 0 0 {name=MSX1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2046 0 1 {name=l320 lab=x1}
C {lab_pin.sym} 680 2016 0 0 {name=l321 lab=pdb}
C {lab_pin.sym} 720 1986 0 1 {name=l322 lab=VDD}
C {lab_pin.sym} 720 2016 0 1 {name=l323 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2016 0 0 {name=MSY l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2046 0 1 {name=l324 lab=y}
C {lab_pin.sym} 900 2016 0 0 {name=l325 lab=pdb}
C {lab_pin.sym} 940 1986 0 1 {name=l326 lab=VDD}
C {lab_pin.sym} 940 2016 0 1 {name=l327 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2016 0 0 {name=MSZ1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2046 0 1 {name=l328 lab=z1}
C {lab_pin.sym} 1120 2016 0 0 {name=l329 lab=pdb}
C {lab_pin.sym} 1160 1986 0 1 {name=l330 lab=VDD}
C {lab_pin.sym} 1160 2016 0 1 {name=l331 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2016 0 0 {name=MSTAIL l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2046 0 1 {name=l332 lab=tail}
C {lab_pin.sym} 1340 2016 0 0 {name=l333 lab=pdb}
C {lab_pin.sym} 1380 1986 0 1 {name=l334 lab=VDD}
C {lab_pin.sym} 1380 2016 0 1 {name=l335 lab=VDD}
T {okb for the hand-over ties} 1660 1868 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1964 0 0 {name=MOKI l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1994 0 1 {name=l336 lab=okb}
C {lab_pin.sym} 1680 1964 0 0 {name=l337 lab=core_ok}
C {lab_pin.sym} 1720 1934 0 1 {name=l338 lab=VDD}
C {lab_pin.sym} 1720 1964 0 1 {name=l339 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1964 0 0 {name=MOKN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1934 0 1 {name=l340 lab=okb}
C {lab_pin.sym} 1900 1964 0 0 {name=l341 lab=core_ok}
C {lab_pin.sym} 1940 1994 0 1 {name=l342 lab=VSS}
C {lab_pin.sym} 1940 1964 0 1 {name=l343 lab=VSS}
T {x1 on pgate while the core starts, released
first} 2220 1868 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1990 0 0 {name=MTXP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 2020 0 1 {name=l344 lab=x1}
C {lab_pin.sym} 2240 1990 0 0 {name=l345 lab=core_ok}
C {lab_pin.sym} 2280 1960 0 1 {name=l346 lab=out}
C {lab_pin.sym} 2280 1990 0 1 {name=l347 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1990 0 0 {name=MTXN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1960 0 1 {name=l348 lab=x1}
C {lab_pin.sym} 2460 1990 0 0 {name=l349 lab=okb}
C {lab_pin.sym} 2500 2020 0 1 {name=l350 lab=out}
C {lab_pin.sym} 2500 1990 0 1 {name=l351 lab=VSS}
T {release delay near 0.3 us, 20 units into 0.6
pF} 0 2306 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 2428 0 0 {name=RDLY0 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 2398 0 1 {name=l352 lab=okb}
C {lab_pin.sym} 40 2458 0 1 {name=l353 lab=d1}
C {sg13g2_pr/rppd.sym} 260 2428 0 0 {name=RDLY1 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2398 0 1 {name=l354 lab=d1}
C {lab_pin.sym} 260 2458 0 1 {name=l355 lab=d2}
C {sg13g2_pr/rppd.sym} 480 2428 0 0 {name=RDLY2 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2398 0 1 {name=l356 lab=d2}
C {lab_pin.sym} 480 2458 0 1 {name=l357 lab=d3}
C {sg13g2_pr/rppd.sym} 700 2428 0 0 {name=RDLY3 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2398 0 1 {name=l358 lab=d3}
C {lab_pin.sym} 700 2458 0 1 {name=l359 lab=d4}
C {sg13g2_pr/rppd.sym} 920 2428 0 0 {name=RDLY4 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 2398 0 1 {name=l360 lab=d4}
C {lab_pin.sym} 920 2458 0 1 {name=l361 lab=d5}
C {sg13g2_pr/rppd.sym} 1140 2428 0 0 {name=RDLY5 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2398 0 1 {name=l362 lab=d5}
C {lab_pin.sym} 1140 2458 0 1 {name=l363 lab=d6}
C {sg13g2_pr/rppd.sym} 1360 2428 0 0 {name=RDLY6 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 2398 0 1 {name=l364 lab=d6}
C {lab_pin.sym} 1360 2458 0 1 {name=l365 lab=d7}
C {sg13g2_pr/rppd.sym} 1580 2428 0 0 {name=RDLY7 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 2398 0 1 {name=l366 lab=d7}
C {lab_pin.sym} 1580 2458 0 1 {name=l367 lab=d8}
C {sg13g2_pr/rppd.sym} 1800 2428 0 0 {name=RDLY8 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2398 0 1 {name=l368 lab=d8}
C {lab_pin.sym} 1800 2458 0 1 {name=l369 lab=d9}
C {sg13g2_pr/rppd.sym} 2020 2428 0 0 {name=RDLY9 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 2398 0 1 {name=l370 lab=d9}
C {lab_pin.sym} 2020 2458 0 1 {name=l371 lab=d10}
C {sg13g2_pr/rppd.sym} 40 2608 0 0 {name=RDLY10 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 2578 0 1 {name=l372 lab=d10}
C {lab_pin.sym} 40 2638 0 1 {name=l373 lab=d11}
C {sg13g2_pr/rppd.sym} 260 2608 0 0 {name=RDLY11 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2578 0 1 {name=l374 lab=d11}
C {lab_pin.sym} 260 2638 0 1 {name=l375 lab=d12}
C {sg13g2_pr/rppd.sym} 480 2608 0 0 {name=RDLY12 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2578 0 1 {name=l376 lab=d12}
C {lab_pin.sym} 480 2638 0 1 {name=l377 lab=d13}
C {sg13g2_pr/rppd.sym} 700 2608 0 0 {name=RDLY13 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2578 0 1 {name=l378 lab=d13}
C {lab_pin.sym} 700 2638 0 1 {name=l379 lab=d14}
C {sg13g2_pr/rppd.sym} 920 2608 0 0 {name=RDLY14 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 2578 0 1 {name=l380 lab=d14}
C {lab_pin.sym} 920 2638 0 1 {name=l381 lab=d15}
C {sg13g2_pr/rppd.sym} 1140 2608 0 0 {name=RDLY15 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2578 0 1 {name=l382 lab=d15}
C {lab_pin.sym} 1140 2638 0 1 {name=l383 lab=d16}
C {sg13g2_pr/rppd.sym} 1360 2608 0 0 {name=RDLY16 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 2578 0 1 {name=l384 lab=d16}
C {lab_pin.sym} 1360 2638 0 1 {name=l385 lab=d17}
C {sg13g2_pr/rppd.sym} 1580 2608 0 0 {name=RDLY17 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 2578 0 1 {name=l386 lab=d17}
C {lab_pin.sym} 1580 2638 0 1 {name=l387 lab=d18}
C {sg13g2_pr/rppd.sym} 1800 2608 0 0 {name=RDLY18 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2578 0 1 {name=l388 lab=d18}
C {lab_pin.sym} 1800 2638 0 1 {name=l389 lab=d19}
C {sg13g2_pr/rppd.sym} 2020 2608 0 0 {name=RDLY19 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 2578 0 1 {name=l390 lab=d19}
C {lab_pin.sym} 2020 2638 0 1 {name=l391 lab=late}
C {sg13g2_pr/cap_cmim.sym} 40 2788 0 0 {name=CDLY model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 40 2758 0 1 {name=l392 lab=late}
C {lab_pin.sym} 40 2818 0 1 {name=l393 lab=VSS}
T {sets late at once when core_ok falls, so the
ties close without delay} 2320 2306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 2428 0 0 {name=MSET l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 2458 0 1 {name=l394 lab=late}
C {lab_pin.sym} 2340 2428 0 0 {name=l395 lab=core_ok}
C {lab_pin.sym} 2380 2398 0 1 {name=l396 lab=VDD}
C {lab_pin.sym} 2380 2428 0 1 {name=l397 lab=VDD}
T {delayed core_ok and its complement} 2748 2306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2788 2402 0 0 {name=MLI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2808 2432 0 1 {name=l398 lab=okd}
C {lab_pin.sym} 2768 2402 0 0 {name=l399 lab=late}
C {lab_pin.sym} 2808 2372 0 1 {name=l400 lab=VDD}
C {lab_pin.sym} 2808 2402 0 1 {name=l401 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3008 2402 0 0 {name=MLI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3028 2372 0 1 {name=l402 lab=okd}
C {lab_pin.sym} 2988 2402 0 0 {name=l403 lab=late}
C {lab_pin.sym} 3028 2432 0 1 {name=l404 lab=VSS}
C {lab_pin.sym} 3028 2402 0 1 {name=l405 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3228 2402 0 0 {name=MLI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3248 2432 0 1 {name=l406 lab=okdb}
C {lab_pin.sym} 3208 2402 0 0 {name=l407 lab=okd}
C {lab_pin.sym} 3248 2372 0 1 {name=l408 lab=VDD}
C {lab_pin.sym} 3248 2402 0 1 {name=l409 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3448 2402 0 0 {name=MLI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3468 2372 0 1 {name=l410 lab=okdb}
C {lab_pin.sym} 3428 2402 0 0 {name=l411 lab=okd}
C {lab_pin.sym} 3468 2432 0 1 {name=l412 lab=VSS}
C {lab_pin.sym} 3468 2402 0 1 {name=l413 lab=VSS}
T {o1 on pgate until x1 has settled} 0 3078 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 3174 0 0 {name=MTOP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 3204 0 1 {name=l414 lab=o1}
C {lab_pin.sym} 20 3174 0 0 {name=l415 lab=okd}
C {lab_pin.sym} 60 3144 0 1 {name=l416 lab=out}
C {lab_pin.sym} 60 3174 0 1 {name=l417 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3174 0 0 {name=MTON l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3144 0 1 {name=l418 lab=o1}
C {lab_pin.sym} 240 3174 0 0 {name=l419 lab=okdb}
C {lab_pin.sym} 280 3204 0 1 {name=l420 lab=out}
C {lab_pin.sym} 280 3174 0 1 {name=l421 lab=VSS}
T {y on z1 so Cc holds its operating charge} 560 3078 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3174 0 0 {name=MTYP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3204 0 1 {name=l422 lab=y}
C {lab_pin.sym} 580 3174 0 0 {name=l423 lab=okd}
C {lab_pin.sym} 620 3144 0 1 {name=l424 lab=z1}
C {lab_pin.sym} 620 3174 0 1 {name=l425 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 3174 0 0 {name=MTYN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 3144 0 1 {name=l426 lab=y}
C {lab_pin.sym} 800 3174 0 0 {name=l427 lab=okdb}
C {lab_pin.sym} 840 3204 0 1 {name=l428 lab=z1}
C {lab_pin.sym} 840 3174 0 1 {name=l429 lab=VSS}
T {estimated wire loads} 1120 3078 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 3174 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 3144 0 1 {name=l430 lab=o1}
C {lab_pin.sym} 1160 3204 0 1 {name=l431 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 3174 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 3144 0 1 {name=l432 lab=y}
C {lab_pin.sym} 1320 3204 0 1 {name=l433 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1480 3174 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1480 3144 0 1 {name=l434 lab=x1}
C {lab_pin.sym} 1480 3204 0 1 {name=l435 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 3174 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1640 3144 0 1 {name=l436 lab=tail}
C {lab_pin.sym} 1640 3204 0 1 {name=l437 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 3174 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 3144 0 1 {name=l438 lab=out}
C {lab_pin.sym} 1800 3204 0 1 {name=l439 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1960 3174 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1960 3144 0 1 {name=l440 lab=ibias}
C {lab_pin.sym} 1960 3204 0 1 {name=l441 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2120 3174 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2120 3144 0 1 {name=l442 lab=nref}
C {lab_pin.sym} 2120 3204 0 1 {name=l443 lab=VSS}
