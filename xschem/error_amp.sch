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
amplifier's bias does not follow pgate} 0 -114 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 8 0 0 {name=RREF0 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -22 0 1 {name=l13 lab=rtop}
C {lab_pin.sym} 40 38 0 1 {name=l14 lab=r1}
C {sg13g2_pr/rppd.sym} 200 8 0 0 {name=RREF1 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -22 0 1 {name=l15 lab=r1}
C {lab_pin.sym} 200 38 0 1 {name=l16 lab=r2}
C {sg13g2_pr/rppd.sym} 360 8 0 0 {name=RREF2 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -22 0 1 {name=l17 lab=r2}
C {lab_pin.sym} 360 38 0 1 {name=l18 lab=r3}
C {sg13g2_pr/rppd.sym} 520 8 0 0 {name=RREF3 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -22 0 1 {name=l19 lab=r3}
C {lab_pin.sym} 520 38 0 1 {name=l20 lab=r4}
C {sg13g2_pr/rppd.sym} 680 8 0 0 {name=RREF4 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -22 0 1 {name=l21 lab=r4}
C {lab_pin.sym} 680 38 0 1 {name=l22 lab=r5}
C {sg13g2_pr/rppd.sym} 840 8 0 0 {name=RREF5 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -22 0 1 {name=l23 lab=r5}
C {lab_pin.sym} 840 38 0 1 {name=l24 lab=r6}
C {sg13g2_pr/rppd.sym} 1000 8 0 0 {name=RREF6 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -22 0 1 {name=l25 lab=r6}
C {lab_pin.sym} 1000 38 0 1 {name=l26 lab=r7}
C {sg13g2_pr/rppd.sym} 1160 8 0 0 {name=RREF7 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -22 0 1 {name=l27 lab=r7}
C {lab_pin.sym} 1160 38 0 1 {name=l28 lab=r8}
C {sg13g2_pr/rppd.sym} 1320 8 0 0 {name=RREF8 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -22 0 1 {name=l29 lab=r8}
C {lab_pin.sym} 1320 38 0 1 {name=l30 lab=r9}
C {sg13g2_pr/rppd.sym} 1480 8 0 0 {name=RREF9 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -22 0 1 {name=l31 lab=r9}
C {lab_pin.sym} 1480 38 0 1 {name=l32 lab=r10}
C {sg13g2_pr/rppd.sym} 1640 8 0 0 {name=RREF10 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -22 0 1 {name=l33 lab=r10}
C {lab_pin.sym} 1640 38 0 1 {name=l34 lab=r11}
C {sg13g2_pr/rppd.sym} 1800 8 0 0 {name=RREF11 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -22 0 1 {name=l35 lab=r11}
C {lab_pin.sym} 1800 38 0 1 {name=l36 lab=r12}
C {sg13g2_pr/rppd.sym} 1960 8 0 0 {name=RREF12 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -22 0 1 {name=l37 lab=r12}
C {lab_pin.sym} 1960 38 0 1 {name=l38 lab=r13}
C {sg13g2_pr/rppd.sym} 2120 8 0 0 {name=RREF13 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -22 0 1 {name=l39 lab=r13}
C {lab_pin.sym} 2120 38 0 1 {name=l40 lab=r14}
C {sg13g2_pr/rppd.sym} 2280 8 0 0 {name=RREF14 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 -22 0 1 {name=l41 lab=r14}
C {lab_pin.sym} 2280 38 0 1 {name=l42 lab=r15}
C {sg13g2_pr/rppd.sym} 2440 8 0 0 {name=RREF15 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 -22 0 1 {name=l43 lab=r15}
C {lab_pin.sym} 2440 38 0 1 {name=l44 lab=r16}
C {sg13g2_pr/rppd.sym} 2600 8 0 0 {name=RREF16 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -22 0 1 {name=l45 lab=r16}
C {lab_pin.sym} 2600 38 0 1 {name=l46 lab=r17}
C {sg13g2_pr/rppd.sym} 2760 8 0 0 {name=RREF17 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 -22 0 1 {name=l47 lab=r17}
C {lab_pin.sym} 2760 38 0 1 {name=l48 lab=r18}
C {sg13g2_pr/rppd.sym} 2920 8 0 0 {name=RREF18 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 -22 0 1 {name=l49 lab=r18}
C {lab_pin.sym} 2920 38 0 1 {name=l50 lab=r19}
C {sg13g2_pr/rppd.sym} 3080 8 0 0 {name=RREF19 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 -22 0 1 {name=l51 lab=r19}
C {lab_pin.sym} 3080 38 0 1 {name=l52 lab=r20}
C {sg13g2_pr/rppd.sym} 3240 8 0 0 {name=RREF20 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 -22 0 1 {name=l53 lab=r20}
C {lab_pin.sym} 3240 38 0 1 {name=l54 lab=r21}
C {sg13g2_pr/rppd.sym} 3400 8 0 0 {name=RREF21 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -22 0 1 {name=l55 lab=r21}
C {lab_pin.sym} 3400 38 0 1 {name=l56 lab=r22}
C {sg13g2_pr/rppd.sym} 3560 8 0 0 {name=RREF22 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 -22 0 1 {name=l57 lab=r22}
C {lab_pin.sym} 3560 38 0 1 {name=l58 lab=r23}
C {sg13g2_pr/rppd.sym} 3720 8 0 0 {name=RREF23 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 -22 0 1 {name=l59 lab=r23}
C {lab_pin.sym} 3720 38 0 1 {name=l60 lab=r24}
C {sg13g2_pr/rppd.sym} 3880 8 0 0 {name=RREF24 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3880 -22 0 1 {name=l61 lab=r24}
C {lab_pin.sym} 3880 38 0 1 {name=l62 lab=r25}
C {sg13g2_pr/rppd.sym} 40 188 0 0 {name=RREF25 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 158 0 1 {name=l63 lab=r25}
C {lab_pin.sym} 40 218 0 1 {name=l64 lab=r26}
C {sg13g2_pr/rppd.sym} 200 188 0 0 {name=RREF26 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 158 0 1 {name=l65 lab=r26}
C {lab_pin.sym} 200 218 0 1 {name=l66 lab=r27}
C {sg13g2_pr/rppd.sym} 360 188 0 0 {name=RREF27 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 158 0 1 {name=l67 lab=r27}
C {lab_pin.sym} 360 218 0 1 {name=l68 lab=r28}
C {sg13g2_pr/rppd.sym} 520 188 0 0 {name=RREF28 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 158 0 1 {name=l69 lab=r28}
C {lab_pin.sym} 520 218 0 1 {name=l70 lab=r29}
C {sg13g2_pr/rppd.sym} 680 188 0 0 {name=RREF29 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 158 0 1 {name=l71 lab=r29}
C {lab_pin.sym} 680 218 0 1 {name=l72 lab=r30}
C {sg13g2_pr/rppd.sym} 840 188 0 0 {name=RREF30 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 158 0 1 {name=l73 lab=r30}
C {lab_pin.sym} 840 218 0 1 {name=l74 lab=r31}
C {sg13g2_pr/rppd.sym} 1000 188 0 0 {name=RREF31 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 158 0 1 {name=l75 lab=r31}
C {lab_pin.sym} 1000 218 0 1 {name=l76 lab=r32}
C {sg13g2_pr/rppd.sym} 1160 188 0 0 {name=RREF32 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 158 0 1 {name=l77 lab=r32}
C {lab_pin.sym} 1160 218 0 1 {name=l78 lab=r33}
C {sg13g2_pr/rppd.sym} 1320 188 0 0 {name=RREF33 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 158 0 1 {name=l79 lab=r33}
C {lab_pin.sym} 1320 218 0 1 {name=l80 lab=r34}
C {sg13g2_pr/rppd.sym} 1480 188 0 0 {name=RREF34 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 158 0 1 {name=l81 lab=r34}
C {lab_pin.sym} 1480 218 0 1 {name=l82 lab=r35}
C {sg13g2_pr/rppd.sym} 1640 188 0 0 {name=RREF35 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 158 0 1 {name=l83 lab=r35}
C {lab_pin.sym} 1640 218 0 1 {name=l84 lab=r36}
C {sg13g2_pr/rppd.sym} 1800 188 0 0 {name=RREF36 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 158 0 1 {name=l85 lab=r36}
C {lab_pin.sym} 1800 218 0 1 {name=l86 lab=r37}
C {sg13g2_pr/rppd.sym} 1960 188 0 0 {name=RREF37 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 158 0 1 {name=l87 lab=r37}
C {lab_pin.sym} 1960 218 0 1 {name=l88 lab=r38}
C {sg13g2_pr/rppd.sym} 2120 188 0 0 {name=RREF38 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 158 0 1 {name=l89 lab=r38}
C {lab_pin.sym} 2120 218 0 1 {name=l90 lab=r39}
C {sg13g2_pr/rppd.sym} 2280 188 0 0 {name=RREF39 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 158 0 1 {name=l91 lab=r39}
C {lab_pin.sym} 2280 218 0 1 {name=l92 lab=r40}
C {sg13g2_pr/rppd.sym} 2440 188 0 0 {name=RREF40 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 158 0 1 {name=l93 lab=r40}
C {lab_pin.sym} 2440 218 0 1 {name=l94 lab=r41}
C {sg13g2_pr/rppd.sym} 2600 188 0 0 {name=RREF41 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 158 0 1 {name=l95 lab=r41}
C {lab_pin.sym} 2600 218 0 1 {name=l96 lab=r42}
C {sg13g2_pr/rppd.sym} 2760 188 0 0 {name=RREF42 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 158 0 1 {name=l97 lab=r42}
C {lab_pin.sym} 2760 218 0 1 {name=l98 lab=r43}
C {sg13g2_pr/rppd.sym} 2920 188 0 0 {name=RREF43 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 158 0 1 {name=l99 lab=r43}
C {lab_pin.sym} 2920 218 0 1 {name=l100 lab=r44}
C {sg13g2_pr/rppd.sym} 3080 188 0 0 {name=RREF44 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 158 0 1 {name=l101 lab=r44}
C {lab_pin.sym} 3080 218 0 1 {name=l102 lab=r45}
C {sg13g2_pr/rppd.sym} 3240 188 0 0 {name=RREF45 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 158 0 1 {name=l103 lab=r45}
C {lab_pin.sym} 3240 218 0 1 {name=l104 lab=r46}
C {sg13g2_pr/rppd.sym} 3400 188 0 0 {name=RREF46 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 158 0 1 {name=l105 lab=r46}
C {lab_pin.sym} 3400 218 0 1 {name=l106 lab=r47}
C {sg13g2_pr/rppd.sym} 3560 188 0 0 {name=RREF47 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 158 0 1 {name=l107 lab=r47}
C {lab_pin.sym} 3560 218 0 1 {name=l108 lab=r48}
C {sg13g2_pr/rppd.sym} 3720 188 0 0 {name=RREF48 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 158 0 1 {name=l109 lab=r48}
C {lab_pin.sym} 3720 218 0 1 {name=l110 lab=r49}
C {sg13g2_pr/rppd.sym} 3880 188 0 0 {name=RREF49 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3880 158 0 1 {name=l111 lab=r49}
C {lab_pin.sym} 3880 218 0 1 {name=l112 lab=r50}
C {sg13g2_pr/rppd.sym} 40 368 0 0 {name=RREF50 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 338 0 1 {name=l113 lab=r50}
C {lab_pin.sym} 40 398 0 1 {name=l114 lab=r51}
C {sg13g2_pr/rppd.sym} 200 368 0 0 {name=RREF51 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 338 0 1 {name=l115 lab=r51}
C {lab_pin.sym} 200 398 0 1 {name=l116 lab=r52}
C {sg13g2_pr/rppd.sym} 360 368 0 0 {name=RREF52 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 338 0 1 {name=l117 lab=r52}
C {lab_pin.sym} 360 398 0 1 {name=l118 lab=r53}
C {sg13g2_pr/rppd.sym} 520 368 0 0 {name=RREF53 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 338 0 1 {name=l119 lab=r53}
C {lab_pin.sym} 520 398 0 1 {name=l120 lab=r54}
C {sg13g2_pr/rppd.sym} 680 368 0 0 {name=RREF54 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 338 0 1 {name=l121 lab=r54}
C {lab_pin.sym} 680 398 0 1 {name=l122 lab=r55}
C {sg13g2_pr/rppd.sym} 840 368 0 0 {name=RREF55 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 338 0 1 {name=l123 lab=r55}
C {lab_pin.sym} 840 398 0 1 {name=l124 lab=r56}
C {sg13g2_pr/rppd.sym} 1000 368 0 0 {name=RREF56 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 338 0 1 {name=l125 lab=r56}
C {lab_pin.sym} 1000 398 0 1 {name=l126 lab=r57}
C {sg13g2_pr/rppd.sym} 1160 368 0 0 {name=RREF57 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 338 0 1 {name=l127 lab=r57}
C {lab_pin.sym} 1160 398 0 1 {name=l128 lab=r58}
C {sg13g2_pr/rppd.sym} 1320 368 0 0 {name=RREF58 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 338 0 1 {name=l129 lab=r58}
C {lab_pin.sym} 1320 398 0 1 {name=l130 lab=r59}
C {sg13g2_pr/rppd.sym} 1480 368 0 0 {name=RREF59 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 338 0 1 {name=l131 lab=r59}
C {lab_pin.sym} 1480 398 0 1 {name=l132 lab=r60}
C {sg13g2_pr/rppd.sym} 1640 368 0 0 {name=RREF60 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 338 0 1 {name=l133 lab=r60}
C {lab_pin.sym} 1640 398 0 1 {name=l134 lab=r61}
C {sg13g2_pr/rppd.sym} 1800 368 0 0 {name=RREF61 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 338 0 1 {name=l135 lab=r61}
C {lab_pin.sym} 1800 398 0 1 {name=l136 lab=r62}
C {sg13g2_pr/rppd.sym} 1960 368 0 0 {name=RREF62 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 338 0 1 {name=l137 lab=r62}
C {lab_pin.sym} 1960 398 0 1 {name=l138 lab=r63}
C {sg13g2_pr/rppd.sym} 2120 368 0 0 {name=RREF63 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 338 0 1 {name=l139 lab=r63}
C {lab_pin.sym} 2120 398 0 1 {name=l140 lab=r64}
C {sg13g2_pr/rppd.sym} 2280 368 0 0 {name=RREF64 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 338 0 1 {name=l141 lab=r64}
C {lab_pin.sym} 2280 398 0 1 {name=l142 lab=r65}
C {sg13g2_pr/rppd.sym} 2440 368 0 0 {name=RREF65 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 338 0 1 {name=l143 lab=r65}
C {lab_pin.sym} 2440 398 0 1 {name=l144 lab=r66}
C {sg13g2_pr/rppd.sym} 2600 368 0 0 {name=RREF66 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 338 0 1 {name=l145 lab=r66}
C {lab_pin.sym} 2600 398 0 1 {name=l146 lab=r67}
C {sg13g2_pr/rppd.sym} 2760 368 0 0 {name=RREF67 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 338 0 1 {name=l147 lab=r67}
C {lab_pin.sym} 2760 398 0 1 {name=l148 lab=r68}
C {sg13g2_pr/rppd.sym} 2920 368 0 0 {name=RREF68 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 338 0 1 {name=l149 lab=r68}
C {lab_pin.sym} 2920 398 0 1 {name=l150 lab=r69}
C {sg13g2_pr/rppd.sym} 3080 368 0 0 {name=RREF69 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 338 0 1 {name=l151 lab=r69}
C {lab_pin.sym} 3080 398 0 1 {name=l152 lab=r70}
C {sg13g2_pr/rppd.sym} 3240 368 0 0 {name=RREF70 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 338 0 1 {name=l153 lab=r70}
C {lab_pin.sym} 3240 398 0 1 {name=l154 lab=r71}
C {sg13g2_pr/rppd.sym} 3400 368 0 0 {name=RREF71 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 338 0 1 {name=l155 lab=r71}
C {lab_pin.sym} 3400 398 0 1 {name=l156 lab=r72}
C {sg13g2_pr/rppd.sym} 3560 368 0 0 {name=RREF72 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 338 0 1 {name=l157 lab=r72}
C {lab_pin.sym} 3560 398 0 1 {name=l158 lab=r73}
C {sg13g2_pr/rppd.sym} 3720 368 0 0 {name=RREF73 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 338 0 1 {name=l159 lab=r73}
C {lab_pin.sym} 3720 398 0 1 {name=l160 lab=r74}
C {sg13g2_pr/rppd.sym} 3880 368 0 0 {name=RREF74 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3880 338 0 1 {name=l161 lab=r74}
C {lab_pin.sym} 3880 398 0 1 {name=l162 lab=r75}
C {sg13g2_pr/rppd.sym} 40 548 0 0 {name=RREF75 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 518 0 1 {name=l163 lab=r75}
C {lab_pin.sym} 40 578 0 1 {name=l164 lab=r76}
C {sg13g2_pr/rppd.sym} 200 548 0 0 {name=RREF76 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 518 0 1 {name=l165 lab=r76}
C {lab_pin.sym} 200 578 0 1 {name=l166 lab=r77}
C {sg13g2_pr/rppd.sym} 360 548 0 0 {name=RREF77 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 518 0 1 {name=l167 lab=r77}
C {lab_pin.sym} 360 578 0 1 {name=l168 lab=r78}
C {sg13g2_pr/rppd.sym} 520 548 0 0 {name=RREF78 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 518 0 1 {name=l169 lab=r78}
C {lab_pin.sym} 520 578 0 1 {name=l170 lab=r79}
C {sg13g2_pr/rppd.sym} 680 548 0 0 {name=RREF79 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 518 0 1 {name=l171 lab=r79}
C {lab_pin.sym} 680 578 0 1 {name=l172 lab=r80}
C {sg13g2_pr/rppd.sym} 840 548 0 0 {name=RREF80 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 518 0 1 {name=l173 lab=r80}
C {lab_pin.sym} 840 578 0 1 {name=l174 lab=r81}
C {sg13g2_pr/rppd.sym} 1000 548 0 0 {name=RREF81 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 518 0 1 {name=l175 lab=r81}
C {lab_pin.sym} 1000 578 0 1 {name=l176 lab=r82}
C {sg13g2_pr/rppd.sym} 1160 548 0 0 {name=RREF82 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 518 0 1 {name=l177 lab=r82}
C {lab_pin.sym} 1160 578 0 1 {name=l178 lab=r83}
C {sg13g2_pr/rppd.sym} 1320 548 0 0 {name=RREF83 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 518 0 1 {name=l179 lab=r83}
C {lab_pin.sym} 1320 578 0 1 {name=l180 lab=r84}
C {sg13g2_pr/rppd.sym} 1480 548 0 0 {name=RREF84 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 518 0 1 {name=l181 lab=r84}
C {lab_pin.sym} 1480 578 0 1 {name=l182 lab=r85}
C {sg13g2_pr/rppd.sym} 1640 548 0 0 {name=RREF85 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 518 0 1 {name=l183 lab=r85}
C {lab_pin.sym} 1640 578 0 1 {name=l184 lab=r86}
C {sg13g2_pr/rppd.sym} 1800 548 0 0 {name=RREF86 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 518 0 1 {name=l185 lab=r86}
C {lab_pin.sym} 1800 578 0 1 {name=l186 lab=r87}
C {sg13g2_pr/rppd.sym} 1960 548 0 0 {name=RREF87 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 518 0 1 {name=l187 lab=r87}
C {lab_pin.sym} 1960 578 0 1 {name=l188 lab=r88}
C {sg13g2_pr/rppd.sym} 2120 548 0 0 {name=RREF88 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 518 0 1 {name=l189 lab=r88}
C {lab_pin.sym} 2120 578 0 1 {name=l190 lab=r89}
C {sg13g2_pr/rppd.sym} 2280 548 0 0 {name=RREF89 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 518 0 1 {name=l191 lab=r89}
C {lab_pin.sym} 2280 578 0 1 {name=l192 lab=r90}
C {sg13g2_pr/rppd.sym} 2440 548 0 0 {name=RREF90 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 518 0 1 {name=l193 lab=r90}
C {lab_pin.sym} 2440 578 0 1 {name=l194 lab=r91}
C {sg13g2_pr/rppd.sym} 2600 548 0 0 {name=RREF91 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 518 0 1 {name=l195 lab=r91}
C {lab_pin.sym} 2600 578 0 1 {name=l196 lab=r92}
C {sg13g2_pr/rppd.sym} 2760 548 0 0 {name=RREF92 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 518 0 1 {name=l197 lab=r92}
C {lab_pin.sym} 2760 578 0 1 {name=l198 lab=r93}
C {sg13g2_pr/rppd.sym} 2920 548 0 0 {name=RREF93 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 518 0 1 {name=l199 lab=r93}
C {lab_pin.sym} 2920 578 0 1 {name=l200 lab=r94}
C {sg13g2_pr/rppd.sym} 3080 548 0 0 {name=RREF94 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 518 0 1 {name=l201 lab=r94}
C {lab_pin.sym} 3080 578 0 1 {name=l202 lab=r95}
C {sg13g2_pr/rppd.sym} 3240 548 0 0 {name=RREF95 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 518 0 1 {name=l203 lab=r95}
C {lab_pin.sym} 3240 578 0 1 {name=l204 lab=r96}
C {sg13g2_pr/rppd.sym} 3400 548 0 0 {name=RREF96 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 518 0 1 {name=l205 lab=r96}
C {lab_pin.sym} 3400 578 0 1 {name=l206 lab=r97}
C {sg13g2_pr/rppd.sym} 3560 548 0 0 {name=RREF97 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 518 0 1 {name=l207 lab=r97}
C {lab_pin.sym} 3560 578 0 1 {name=l208 lab=r98}
C {sg13g2_pr/rppd.sym} 3720 548 0 0 {name=RREF98 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 518 0 1 {name=l209 lab=r98}
C {lab_pin.sym} 3720 578 0 1 {name=l210 lab=r99}
C {sg13g2_pr/rppd.sym} 3880 548 0 0 {name=RREF99 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3880 518 0 1 {name=l211 lab=r99}
C {lab_pin.sym} 3880 578 0 1 {name=l212 lab=nref}
T {reference diode, a quarter of a bias unit} 0 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 934 0 0 {name=MNREF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 904 0 1 {name=l213 lab=nref}
C {lab_pin.sym} 20 934 0 0 {name=l214 lab=nref}
C {lab_pin.sym} 60 964 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 60 934 0 1 {name=l216 lab=VSS}
T {tail four and sink eight times the reference} 407 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 447 934 0 0 {name=MNTAIL l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 467 904 0 1 {name=l217 lab=tailfoot}
C {lab_pin.sym} 427 934 0 0 {name=l218 lab=nref}
C {lab_pin.sym} 467 964 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 467 934 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 667 934 0 0 {name=MNSINK l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 687 904 0 1 {name=l221 lab=out}
C {lab_pin.sym} 647 934 0 0 {name=l222 lab=nref}
C {lab_pin.sym} 687 964 0 1 {name=l223 lab=sinkfoot}
C {lab_pin.sym} 687 934 0 1 {name=l224 lab=VSS}
T {short and narrow, stack the sink's leakage
from pgate and the tail's from VDD in power-
down} 967 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1007 986 0 0 {name=MSSINK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1027 956 0 1 {name=l225 lab=sinkfoot}
C {lab_pin.sym} 987 986 0 0 {name=l226 lab=pdb}
C {lab_pin.sym} 1027 1016 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1027 986 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1227 986 0 0 {name=MSTAILS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1247 956 0 1 {name=l229 lab=tail}
C {lab_pin.sym} 1207 986 0 0 {name=l230 lab=pdb}
C {lab_pin.sym} 1247 1016 0 1 {name=l231 lab=tailfoot}
C {lab_pin.sym} 1247 986 0 1 {name=l232 lab=VSS}
T {input pair, 400 um2 for offset, wide so its
VGS leaves the tail 0.19 V at slow and hot} 1527 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1567 960 0 0 {name=MN1 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1587 930 0 1 {name=l233 lab=x1}
C {lab_pin.sym} 1547 960 0 0 {name=l234 lab=inn}
C {lab_pin.sym} 1587 990 0 1 {name=l235 lab=s1}
C {lab_pin.sym} 1587 960 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1787 960 0 0 {name=MN2 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1807 930 0 1 {name=l237 lab=o1}
C {lab_pin.sym} 1767 960 0 0 {name=l238 lab=inp}
C {lab_pin.sym} 1807 990 0 1 {name=l239 lab=s2}
C {lab_pin.sym} 1807 960 0 1 {name=l240 lab=VSS}
T {degeneration, 180 kohm a side holds gm1 near
4 uS, well below the common-gate gm} 2087 838 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2127 960 0 0 {name=RS1_0 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2127 930 0 1 {name=l241 lab=s1}
C {lab_pin.sym} 2127 990 0 1 {name=l242 lab=s1_1}
C {sg13g2_pr/rppd.sym} 2287 960 0 0 {name=RS1_1 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2287 930 0 1 {name=l243 lab=s1_1}
C {lab_pin.sym} 2287 990 0 1 {name=l244 lab=s1_2}
C {sg13g2_pr/rppd.sym} 2447 960 0 0 {name=RS1_2 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2447 930 0 1 {name=l245 lab=s1_2}
C {lab_pin.sym} 2447 990 0 1 {name=l246 lab=s1_3}
C {sg13g2_pr/rppd.sym} 2607 960 0 0 {name=RS1_3 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2607 930 0 1 {name=l247 lab=s1_3}
C {lab_pin.sym} 2607 990 0 1 {name=l248 lab=s1_4}
C {sg13g2_pr/rppd.sym} 2767 960 0 0 {name=RS1_4 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2767 930 0 1 {name=l249 lab=s1_4}
C {lab_pin.sym} 2767 990 0 1 {name=l250 lab=s1_5}
C {sg13g2_pr/rppd.sym} 2927 960 0 0 {name=RS1_5 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2927 930 0 1 {name=l251 lab=s1_5}
C {lab_pin.sym} 2927 990 0 1 {name=l252 lab=s1_6}
C {sg13g2_pr/rppd.sym} 3087 960 0 0 {name=RS1_6 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3087 930 0 1 {name=l253 lab=s1_6}
C {lab_pin.sym} 3087 990 0 1 {name=l254 lab=s1_7}
C {sg13g2_pr/rppd.sym} 3247 960 0 0 {name=RS1_7 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3247 930 0 1 {name=l255 lab=s1_7}
C {lab_pin.sym} 3247 990 0 1 {name=l256 lab=s1_8}
C {sg13g2_pr/rppd.sym} 3407 960 0 0 {name=RS1_8 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3407 930 0 1 {name=l257 lab=s1_8}
C {lab_pin.sym} 3407 990 0 1 {name=l258 lab=s1_9}
C {sg13g2_pr/rppd.sym} 3567 960 0 0 {name=RS1_9 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3567 930 0 1 {name=l259 lab=s1_9}
C {lab_pin.sym} 3567 990 0 1 {name=l260 lab=tail}
C {sg13g2_pr/rppd.sym} 2127 1140 0 0 {name=RS2_0 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2127 1110 0 1 {name=l261 lab=s2}
C {lab_pin.sym} 2127 1170 0 1 {name=l262 lab=s2_1}
C {sg13g2_pr/rppd.sym} 2287 1140 0 0 {name=RS2_1 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2287 1110 0 1 {name=l263 lab=s2_1}
C {lab_pin.sym} 2287 1170 0 1 {name=l264 lab=s2_2}
C {sg13g2_pr/rppd.sym} 2447 1140 0 0 {name=RS2_2 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2447 1110 0 1 {name=l265 lab=s2_2}
C {lab_pin.sym} 2447 1170 0 1 {name=l266 lab=s2_3}
C {sg13g2_pr/rppd.sym} 2607 1140 0 0 {name=RS2_3 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2607 1110 0 1 {name=l267 lab=s2_3}
C {lab_pin.sym} 2607 1170 0 1 {name=l268 lab=s2_4}
C {sg13g2_pr/rppd.sym} 2767 1140 0 0 {name=RS2_4 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2767 1110 0 1 {name=l269 lab=s2_4}
C {lab_pin.sym} 2767 1170 0 1 {name=l270 lab=s2_5}
C {sg13g2_pr/rppd.sym} 2927 1140 0 0 {name=RS2_5 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2927 1110 0 1 {name=l271 lab=s2_5}
C {lab_pin.sym} 2927 1170 0 1 {name=l272 lab=s2_6}
C {sg13g2_pr/rppd.sym} 3087 1140 0 0 {name=RS2_6 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3087 1110 0 1 {name=l273 lab=s2_6}
C {lab_pin.sym} 3087 1170 0 1 {name=l274 lab=s2_7}
C {sg13g2_pr/rppd.sym} 3247 1140 0 0 {name=RS2_7 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3247 1110 0 1 {name=l275 lab=s2_7}
C {lab_pin.sym} 3247 1170 0 1 {name=l276 lab=s2_8}
C {sg13g2_pr/rppd.sym} 3407 1140 0 0 {name=RS2_8 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3407 1110 0 1 {name=l277 lab=s2_8}
C {lab_pin.sym} 3407 1170 0 1 {name=l278 lab=s2_9}
C {sg13g2_pr/rppd.sym} 3567 1140 0 0 {name=RS2_9 w=1u l=68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3567 1110 0 1 {name=l279 lab=s2_9}
C {lab_pin.sym} 3567 1170 0 1 {name=l280 lab=tail}
T {PMOS load at the mirror's current density,
14 um puts the mirror pole near 500 kHz} 0 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1552 0 0 {name=MP3 l=14u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1582 0 1 {name=l281 lab=z1}
C {lab_pin.sym} 20 1552 0 0 {name=l282 lab=x1}
C {lab_pin.sym} 60 1522 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 60 1552 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1552 0 0 {name=MP4 l=14u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1582 0 1 {name=l285 lab=y}
C {lab_pin.sym} 240 1552 0 0 {name=l286 lab=x1}
C {lab_pin.sym} 280 1522 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 280 1552 0 1 {name=l288 lab=VDD}
T {common gate on x1, wide so MP4 keeps 0.13 V,
Cc returns at y, gm damps the pair} 560 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1552 0 0 {name=MPC3 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1582 0 1 {name=l289 lab=x1}
C {lab_pin.sym} 580 1552 0 0 {name=l290 lab=x1}
C {lab_pin.sym} 620 1522 0 1 {name=l291 lab=z1}
C {lab_pin.sym} 620 1552 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1552 0 0 {name=MPC4 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1582 0 1 {name=l293 lab=o1}
C {lab_pin.sym} 800 1552 0 0 {name=l294 lab=x1}
C {lab_pin.sym} 840 1522 0 1 {name=l295 lab=y}
C {lab_pin.sym} 840 1552 0 1 {name=l296 lab=VDD}
T {second stage at the load's current density,
so o1 sits at x1 and pgate} 1120 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1552 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1582 0 1 {name=l297 lab=out}
C {lab_pin.sym} 1140 1552 0 0 {name=l298 lab=o1}
C {lab_pin.sym} 1180 1522 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 1180 1552 0 1 {name=l300 lab=VDD}
T {Cc from out to y, crossover near 380 kHz at
typical} 1541 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1581 1552 0 0 {name=CC model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1581 1522 0 1 {name=l301 lab=out}
C {lab_pin.sym} 1581 1582 0 1 {name=l302 lab=y}
T {power-down clamps, all bias off, the tail at
VDD so the wide pair has no drain voltage to
leak on} 1962 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2002 1578 0 0 {name=MSREF l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2022 1548 0 1 {name=l303 lab=nref}
C {lab_pin.sym} 1982 1578 0 0 {name=l304 lab=pd}
C {lab_pin.sym} 2022 1608 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 2022 1578 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2222 1578 0 0 {name=MSO1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2242 1608 0 1 {name=l307 lab=o1}
C {lab_pin.sym} 2202 1578 0 0 {name=l308 lab=pdb}
C {lab_pin.sym} 2242 1548 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 2242 1578 0 1 {name=l310 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2442 1578 0 0 {name=MSX1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2462 1608 0 1 {name=l311 lab=x1}
C {lab_pin.sym} 2422 1578 0 0 {name=l312 lab=pdb}
C {lab_pin.sym} 2462 1548 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 2462 1578 0 1 {name=l314 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2662 1578 0 0 {name=MSY l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2682 1608 0 1 {name=l315 lab=y}
C {lab_pin.sym} 2642 1578 0 0 {name=l316 lab=pdb}
C {lab_pin.sym} 2682 1548 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 2682 1578 0 1 {name=l318 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2882 1578 0 0 {name=MSZ1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2902 1608 0 1 {name=l319 lab=z1}
C {lab_pin.sym} 2862 1578 0 0 {name=l320 lab=pdb}
C {lab_pin.sym} 2902 1548 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2902 1578 0 1 {name=l322 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3102 1578 0 0 {name=MSTAIL l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3122 1608 0 1 {name=l323 lab=tail}
C {lab_pin.sym} 3082 1578 0 0 {name=l324 lab=pdb}
C {lab_pin.sym} 3122 1548 0 1 {name=l325 lab=VDD}
C {lab_pin.sym} 3122 1578 0 1 {name=l326 lab=VDD}
T {okb for the hand-over ties} 3402 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3442 1526 0 0 {name=MOKP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3462 1556 0 1 {name=l327 lab=okb}
C {lab_pin.sym} 3422 1526 0 0 {name=l328 lab=core_ok}
C {lab_pin.sym} 3462 1496 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 3462 1526 0 1 {name=l330 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3662 1526 0 0 {name=MOKN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3682 1496 0 1 {name=l331 lab=okb}
C {lab_pin.sym} 3642 1526 0 0 {name=l332 lab=core_ok}
C {lab_pin.sym} 3682 1556 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 3682 1526 0 1 {name=l334 lab=VSS}
T {x1 on pgate while the core starts, released
first} 0 1868 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1990 0 0 {name=MTXP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2020 0 1 {name=l335 lab=x1}
C {lab_pin.sym} 20 1990 0 0 {name=l336 lab=core_ok}
C {lab_pin.sym} 60 1960 0 1 {name=l337 lab=out}
C {lab_pin.sym} 60 1990 0 1 {name=l338 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1990 0 0 {name=MTXN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1960 0 1 {name=l339 lab=x1}
C {lab_pin.sym} 240 1990 0 0 {name=l340 lab=okb}
C {lab_pin.sym} 280 2020 0 1 {name=l341 lab=out}
C {lab_pin.sym} 280 1990 0 1 {name=l342 lab=VSS}
T {release delay near 0.3 us, 20 units into 0.6
pF} 560 1868 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1990 0 0 {name=RDLY0 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1960 0 1 {name=l343 lab=okb}
C {lab_pin.sym} 600 2020 0 1 {name=l344 lab=d1}
C {sg13g2_pr/rppd.sym} 820 1990 0 0 {name=RDLY1 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 1960 0 1 {name=l345 lab=d1}
C {lab_pin.sym} 820 2020 0 1 {name=l346 lab=d2}
C {sg13g2_pr/rppd.sym} 1040 1990 0 0 {name=RDLY2 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1960 0 1 {name=l347 lab=d2}
C {lab_pin.sym} 1040 2020 0 1 {name=l348 lab=d3}
C {sg13g2_pr/rppd.sym} 1260 1990 0 0 {name=RDLY3 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1960 0 1 {name=l349 lab=d3}
C {lab_pin.sym} 1260 2020 0 1 {name=l350 lab=d4}
C {sg13g2_pr/rppd.sym} 1480 1990 0 0 {name=RDLY4 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1960 0 1 {name=l351 lab=d4}
C {lab_pin.sym} 1480 2020 0 1 {name=l352 lab=d5}
C {sg13g2_pr/rppd.sym} 1700 1990 0 0 {name=RDLY5 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1960 0 1 {name=l353 lab=d5}
C {lab_pin.sym} 1700 2020 0 1 {name=l354 lab=d6}
C {sg13g2_pr/rppd.sym} 1920 1990 0 0 {name=RDLY6 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1960 0 1 {name=l355 lab=d6}
C {lab_pin.sym} 1920 2020 0 1 {name=l356 lab=d7}
C {sg13g2_pr/rppd.sym} 2140 1990 0 0 {name=RDLY7 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 1960 0 1 {name=l357 lab=d7}
C {lab_pin.sym} 2140 2020 0 1 {name=l358 lab=d8}
C {sg13g2_pr/rppd.sym} 2360 1990 0 0 {name=RDLY8 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 1960 0 1 {name=l359 lab=d8}
C {lab_pin.sym} 2360 2020 0 1 {name=l360 lab=d9}
C {sg13g2_pr/rppd.sym} 2580 1990 0 0 {name=RDLY9 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2580 1960 0 1 {name=l361 lab=d9}
C {lab_pin.sym} 2580 2020 0 1 {name=l362 lab=d10}
C {sg13g2_pr/rppd.sym} 600 2170 0 0 {name=RDLY10 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2140 0 1 {name=l363 lab=d10}
C {lab_pin.sym} 600 2200 0 1 {name=l364 lab=d11}
C {sg13g2_pr/rppd.sym} 820 2170 0 0 {name=RDLY11 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 2140 0 1 {name=l365 lab=d11}
C {lab_pin.sym} 820 2200 0 1 {name=l366 lab=d12}
C {sg13g2_pr/rppd.sym} 1040 2170 0 0 {name=RDLY12 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2140 0 1 {name=l367 lab=d12}
C {lab_pin.sym} 1040 2200 0 1 {name=l368 lab=d13}
C {sg13g2_pr/rppd.sym} 1260 2170 0 0 {name=RDLY13 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2140 0 1 {name=l369 lab=d13}
C {lab_pin.sym} 1260 2200 0 1 {name=l370 lab=d14}
C {sg13g2_pr/rppd.sym} 1480 2170 0 0 {name=RDLY14 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2140 0 1 {name=l371 lab=d14}
C {lab_pin.sym} 1480 2200 0 1 {name=l372 lab=d15}
C {sg13g2_pr/rppd.sym} 1700 2170 0 0 {name=RDLY15 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 2140 0 1 {name=l373 lab=d15}
C {lab_pin.sym} 1700 2200 0 1 {name=l374 lab=d16}
C {sg13g2_pr/rppd.sym} 1920 2170 0 0 {name=RDLY16 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 2140 0 1 {name=l375 lab=d16}
C {lab_pin.sym} 1920 2200 0 1 {name=l376 lab=d17}
C {sg13g2_pr/rppd.sym} 2140 2170 0 0 {name=RDLY17 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 2140 0 1 {name=l377 lab=d17}
C {lab_pin.sym} 2140 2200 0 1 {name=l378 lab=d18}
C {sg13g2_pr/rppd.sym} 2360 2170 0 0 {name=RDLY18 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 2140 0 1 {name=l379 lab=d18}
C {lab_pin.sym} 2360 2200 0 1 {name=l380 lab=d19}
C {sg13g2_pr/rppd.sym} 2580 2170 0 0 {name=RDLY19 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2580 2140 0 1 {name=l381 lab=d19}
C {lab_pin.sym} 2580 2200 0 1 {name=l382 lab=late}
C {sg13g2_pr/cap_cmim.sym} 600 2350 0 0 {name=CDLY model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2320 0 1 {name=l383 lab=late}
C {lab_pin.sym} 600 2380 0 1 {name=l384 lab=VSS}
T {sets late at once when core_ok falls} 2880 1868 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 1964 0 0 {name=MSET l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 1994 0 1 {name=l385 lab=late}
C {lab_pin.sym} 2900 1964 0 0 {name=l386 lab=core_ok}
C {lab_pin.sym} 2940 1934 0 1 {name=l387 lab=VDD}
C {lab_pin.sym} 2940 1964 0 1 {name=l388 lab=VDD}
T {delayed core_ok and its complement} 0 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2736 0 0 {name=MLI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2766 0 1 {name=l389 lab=okd}
C {lab_pin.sym} 20 2736 0 0 {name=l390 lab=late}
C {lab_pin.sym} 60 2706 0 1 {name=l391 lab=VDD}
C {lab_pin.sym} 60 2736 0 1 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2736 0 0 {name=MLI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2706 0 1 {name=l393 lab=okd}
C {lab_pin.sym} 240 2736 0 0 {name=l394 lab=late}
C {lab_pin.sym} 280 2766 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 280 2736 0 1 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2736 0 0 {name=MLI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2766 0 1 {name=l397 lab=okdb}
C {lab_pin.sym} 460 2736 0 0 {name=l398 lab=okd}
C {lab_pin.sym} 500 2706 0 1 {name=l399 lab=VDD}
C {lab_pin.sym} 500 2736 0 1 {name=l400 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2736 0 0 {name=MLI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2706 0 1 {name=l401 lab=okdb}
C {lab_pin.sym} 680 2736 0 0 {name=l402 lab=okd}
C {lab_pin.sym} 720 2766 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 720 2736 0 1 {name=l404 lab=VSS}
T {o1 on pgate until x1 has settled} 1000 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2736 0 0 {name=MTOP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2766 0 1 {name=l405 lab=o1}
C {lab_pin.sym} 1020 2736 0 0 {name=l406 lab=okd}
C {lab_pin.sym} 1060 2706 0 1 {name=l407 lab=out}
C {lab_pin.sym} 1060 2736 0 1 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2736 0 0 {name=MTON l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2706 0 1 {name=l409 lab=o1}
C {lab_pin.sym} 1240 2736 0 0 {name=l410 lab=okdb}
C {lab_pin.sym} 1280 2766 0 1 {name=l411 lab=out}
C {lab_pin.sym} 1280 2736 0 1 {name=l412 lab=VSS}
T {y on z1 so Cc holds its operating charge} 1560 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2736 0 0 {name=MTYP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2766 0 1 {name=l413 lab=y}
C {lab_pin.sym} 1580 2736 0 0 {name=l414 lab=okd}
C {lab_pin.sym} 1620 2706 0 1 {name=l415 lab=z1}
C {lab_pin.sym} 1620 2736 0 1 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2736 0 0 {name=MTYN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2706 0 1 {name=l417 lab=y}
C {lab_pin.sym} 1800 2736 0 0 {name=l418 lab=okdb}
C {lab_pin.sym} 1840 2766 0 1 {name=l419 lab=z1}
C {lab_pin.sym} 1840 2736 0 1 {name=l420 lab=VSS}
