v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/startup.py: edit the script, not this file} -700 -800 0 0 0.3 0.3 {}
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
T {replica, 72 rppd units, 0.90 of 8 times R2
so a dead core reads below a} 0 -114 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 8 0 0 {name=RREP0 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -22 0 1 {name=l13 lab=rep}
C {lab_pin.sym} 40 38 0 1 {name=l14 lab=r1}
C {sg13g2_pr/rppd.sym} 200 8 0 0 {name=RREP1 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -22 0 1 {name=l15 lab=r1}
C {lab_pin.sym} 200 38 0 1 {name=l16 lab=r2}
C {sg13g2_pr/rppd.sym} 360 8 0 0 {name=RREP2 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -22 0 1 {name=l17 lab=r2}
C {lab_pin.sym} 360 38 0 1 {name=l18 lab=r3}
C {sg13g2_pr/rppd.sym} 520 8 0 0 {name=RREP3 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -22 0 1 {name=l19 lab=r3}
C {lab_pin.sym} 520 38 0 1 {name=l20 lab=r4}
C {sg13g2_pr/rppd.sym} 680 8 0 0 {name=RREP4 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -22 0 1 {name=l21 lab=r4}
C {lab_pin.sym} 680 38 0 1 {name=l22 lab=r5}
C {sg13g2_pr/rppd.sym} 840 8 0 0 {name=RREP5 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -22 0 1 {name=l23 lab=r5}
C {lab_pin.sym} 840 38 0 1 {name=l24 lab=r6}
C {sg13g2_pr/rppd.sym} 1000 8 0 0 {name=RREP6 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -22 0 1 {name=l25 lab=r6}
C {lab_pin.sym} 1000 38 0 1 {name=l26 lab=r7}
C {sg13g2_pr/rppd.sym} 1160 8 0 0 {name=RREP7 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -22 0 1 {name=l27 lab=r7}
C {lab_pin.sym} 1160 38 0 1 {name=l28 lab=r8}
C {sg13g2_pr/rppd.sym} 1320 8 0 0 {name=RREP8 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -22 0 1 {name=l29 lab=r8}
C {lab_pin.sym} 1320 38 0 1 {name=l30 lab=r9}
C {sg13g2_pr/rppd.sym} 1480 8 0 0 {name=RREP9 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -22 0 1 {name=l31 lab=r9}
C {lab_pin.sym} 1480 38 0 1 {name=l32 lab=r10}
C {sg13g2_pr/rppd.sym} 1640 8 0 0 {name=RREP10 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -22 0 1 {name=l33 lab=r10}
C {lab_pin.sym} 1640 38 0 1 {name=l34 lab=r11}
C {sg13g2_pr/rppd.sym} 1800 8 0 0 {name=RREP11 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -22 0 1 {name=l35 lab=r11}
C {lab_pin.sym} 1800 38 0 1 {name=l36 lab=r12}
C {sg13g2_pr/rppd.sym} 1960 8 0 0 {name=RREP12 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -22 0 1 {name=l37 lab=r12}
C {lab_pin.sym} 1960 38 0 1 {name=l38 lab=r13}
C {sg13g2_pr/rppd.sym} 2120 8 0 0 {name=RREP13 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -22 0 1 {name=l39 lab=r13}
C {lab_pin.sym} 2120 38 0 1 {name=l40 lab=r14}
C {sg13g2_pr/rppd.sym} 2280 8 0 0 {name=RREP14 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 -22 0 1 {name=l41 lab=r14}
C {lab_pin.sym} 2280 38 0 1 {name=l42 lab=r15}
C {sg13g2_pr/rppd.sym} 2440 8 0 0 {name=RREP15 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 -22 0 1 {name=l43 lab=r15}
C {lab_pin.sym} 2440 38 0 1 {name=l44 lab=r16}
C {sg13g2_pr/rppd.sym} 2600 8 0 0 {name=RREP16 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -22 0 1 {name=l45 lab=r16}
C {lab_pin.sym} 2600 38 0 1 {name=l46 lab=r17}
C {sg13g2_pr/rppd.sym} 2760 8 0 0 {name=RREP17 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 -22 0 1 {name=l47 lab=r17}
C {lab_pin.sym} 2760 38 0 1 {name=l48 lab=r18}
C {sg13g2_pr/rppd.sym} 2920 8 0 0 {name=RREP18 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 -22 0 1 {name=l49 lab=r18}
C {lab_pin.sym} 2920 38 0 1 {name=l50 lab=r19}
C {sg13g2_pr/rppd.sym} 3080 8 0 0 {name=RREP19 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 -22 0 1 {name=l51 lab=r19}
C {lab_pin.sym} 3080 38 0 1 {name=l52 lab=r20}
C {sg13g2_pr/rppd.sym} 3240 8 0 0 {name=RREP20 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 -22 0 1 {name=l53 lab=r20}
C {lab_pin.sym} 3240 38 0 1 {name=l54 lab=r21}
C {sg13g2_pr/rppd.sym} 3400 8 0 0 {name=RREP21 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -22 0 1 {name=l55 lab=r21}
C {lab_pin.sym} 3400 38 0 1 {name=l56 lab=r22}
C {sg13g2_pr/rppd.sym} 3560 8 0 0 {name=RREP22 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 -22 0 1 {name=l57 lab=r22}
C {lab_pin.sym} 3560 38 0 1 {name=l58 lab=r23}
C {sg13g2_pr/rppd.sym} 3720 8 0 0 {name=RREP23 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 -22 0 1 {name=l59 lab=r23}
C {lab_pin.sym} 3720 38 0 1 {name=l60 lab=r24}
C {sg13g2_pr/rppd.sym} 40 188 0 0 {name=RREP24 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 158 0 1 {name=l61 lab=r24}
C {lab_pin.sym} 40 218 0 1 {name=l62 lab=r25}
C {sg13g2_pr/rppd.sym} 200 188 0 0 {name=RREP25 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 158 0 1 {name=l63 lab=r25}
C {lab_pin.sym} 200 218 0 1 {name=l64 lab=r26}
C {sg13g2_pr/rppd.sym} 360 188 0 0 {name=RREP26 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 158 0 1 {name=l65 lab=r26}
C {lab_pin.sym} 360 218 0 1 {name=l66 lab=r27}
C {sg13g2_pr/rppd.sym} 520 188 0 0 {name=RREP27 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 158 0 1 {name=l67 lab=r27}
C {lab_pin.sym} 520 218 0 1 {name=l68 lab=r28}
C {sg13g2_pr/rppd.sym} 680 188 0 0 {name=RREP28 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 158 0 1 {name=l69 lab=r28}
C {lab_pin.sym} 680 218 0 1 {name=l70 lab=r29}
C {sg13g2_pr/rppd.sym} 840 188 0 0 {name=RREP29 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 158 0 1 {name=l71 lab=r29}
C {lab_pin.sym} 840 218 0 1 {name=l72 lab=r30}
C {sg13g2_pr/rppd.sym} 1000 188 0 0 {name=RREP30 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 158 0 1 {name=l73 lab=r30}
C {lab_pin.sym} 1000 218 0 1 {name=l74 lab=r31}
C {sg13g2_pr/rppd.sym} 1160 188 0 0 {name=RREP31 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 158 0 1 {name=l75 lab=r31}
C {lab_pin.sym} 1160 218 0 1 {name=l76 lab=r32}
C {sg13g2_pr/rppd.sym} 1320 188 0 0 {name=RREP32 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 158 0 1 {name=l77 lab=r32}
C {lab_pin.sym} 1320 218 0 1 {name=l78 lab=r33}
C {sg13g2_pr/rppd.sym} 1480 188 0 0 {name=RREP33 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 158 0 1 {name=l79 lab=r33}
C {lab_pin.sym} 1480 218 0 1 {name=l80 lab=r34}
C {sg13g2_pr/rppd.sym} 1640 188 0 0 {name=RREP34 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 158 0 1 {name=l81 lab=r34}
C {lab_pin.sym} 1640 218 0 1 {name=l82 lab=r35}
C {sg13g2_pr/rppd.sym} 1800 188 0 0 {name=RREP35 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 158 0 1 {name=l83 lab=r35}
C {lab_pin.sym} 1800 218 0 1 {name=l84 lab=r36}
C {sg13g2_pr/rppd.sym} 1960 188 0 0 {name=RREP36 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 158 0 1 {name=l85 lab=r36}
C {lab_pin.sym} 1960 218 0 1 {name=l86 lab=r37}
C {sg13g2_pr/rppd.sym} 2120 188 0 0 {name=RREP37 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 158 0 1 {name=l87 lab=r37}
C {lab_pin.sym} 2120 218 0 1 {name=l88 lab=r38}
C {sg13g2_pr/rppd.sym} 2280 188 0 0 {name=RREP38 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 158 0 1 {name=l89 lab=r38}
C {lab_pin.sym} 2280 218 0 1 {name=l90 lab=r39}
C {sg13g2_pr/rppd.sym} 2440 188 0 0 {name=RREP39 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 158 0 1 {name=l91 lab=r39}
C {lab_pin.sym} 2440 218 0 1 {name=l92 lab=r40}
C {sg13g2_pr/rppd.sym} 2600 188 0 0 {name=RREP40 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 158 0 1 {name=l93 lab=r40}
C {lab_pin.sym} 2600 218 0 1 {name=l94 lab=r41}
C {sg13g2_pr/rppd.sym} 2760 188 0 0 {name=RREP41 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 158 0 1 {name=l95 lab=r41}
C {lab_pin.sym} 2760 218 0 1 {name=l96 lab=r42}
C {sg13g2_pr/rppd.sym} 2920 188 0 0 {name=RREP42 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 158 0 1 {name=l97 lab=r42}
C {lab_pin.sym} 2920 218 0 1 {name=l98 lab=r43}
C {sg13g2_pr/rppd.sym} 3080 188 0 0 {name=RREP43 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 158 0 1 {name=l99 lab=r43}
C {lab_pin.sym} 3080 218 0 1 {name=l100 lab=r44}
C {sg13g2_pr/rppd.sym} 3240 188 0 0 {name=RREP44 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 158 0 1 {name=l101 lab=r44}
C {lab_pin.sym} 3240 218 0 1 {name=l102 lab=r45}
C {sg13g2_pr/rppd.sym} 3400 188 0 0 {name=RREP45 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 158 0 1 {name=l103 lab=r45}
C {lab_pin.sym} 3400 218 0 1 {name=l104 lab=r46}
C {sg13g2_pr/rppd.sym} 3560 188 0 0 {name=RREP46 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 158 0 1 {name=l105 lab=r46}
C {lab_pin.sym} 3560 218 0 1 {name=l106 lab=r47}
C {sg13g2_pr/rppd.sym} 3720 188 0 0 {name=RREP47 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 158 0 1 {name=l107 lab=r47}
C {lab_pin.sym} 3720 218 0 1 {name=l108 lab=r48}
C {sg13g2_pr/rppd.sym} 40 368 0 0 {name=RREP48 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 338 0 1 {name=l109 lab=r48}
C {lab_pin.sym} 40 398 0 1 {name=l110 lab=r49}
C {sg13g2_pr/rppd.sym} 200 368 0 0 {name=RREP49 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 338 0 1 {name=l111 lab=r49}
C {lab_pin.sym} 200 398 0 1 {name=l112 lab=r50}
C {sg13g2_pr/rppd.sym} 360 368 0 0 {name=RREP50 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 338 0 1 {name=l113 lab=r50}
C {lab_pin.sym} 360 398 0 1 {name=l114 lab=r51}
C {sg13g2_pr/rppd.sym} 520 368 0 0 {name=RREP51 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 338 0 1 {name=l115 lab=r51}
C {lab_pin.sym} 520 398 0 1 {name=l116 lab=r52}
C {sg13g2_pr/rppd.sym} 680 368 0 0 {name=RREP52 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 338 0 1 {name=l117 lab=r52}
C {lab_pin.sym} 680 398 0 1 {name=l118 lab=r53}
C {sg13g2_pr/rppd.sym} 840 368 0 0 {name=RREP53 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 338 0 1 {name=l119 lab=r53}
C {lab_pin.sym} 840 398 0 1 {name=l120 lab=r54}
C {sg13g2_pr/rppd.sym} 1000 368 0 0 {name=RREP54 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 338 0 1 {name=l121 lab=r54}
C {lab_pin.sym} 1000 398 0 1 {name=l122 lab=r55}
C {sg13g2_pr/rppd.sym} 1160 368 0 0 {name=RREP55 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 338 0 1 {name=l123 lab=r55}
C {lab_pin.sym} 1160 398 0 1 {name=l124 lab=r56}
C {sg13g2_pr/rppd.sym} 1320 368 0 0 {name=RREP56 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 338 0 1 {name=l125 lab=r56}
C {lab_pin.sym} 1320 398 0 1 {name=l126 lab=r57}
C {sg13g2_pr/rppd.sym} 1480 368 0 0 {name=RREP57 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 338 0 1 {name=l127 lab=r57}
C {lab_pin.sym} 1480 398 0 1 {name=l128 lab=r58}
C {sg13g2_pr/rppd.sym} 1640 368 0 0 {name=RREP58 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 338 0 1 {name=l129 lab=r58}
C {lab_pin.sym} 1640 398 0 1 {name=l130 lab=r59}
C {sg13g2_pr/rppd.sym} 1800 368 0 0 {name=RREP59 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 338 0 1 {name=l131 lab=r59}
C {lab_pin.sym} 1800 398 0 1 {name=l132 lab=r60}
C {sg13g2_pr/rppd.sym} 1960 368 0 0 {name=RREP60 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 338 0 1 {name=l133 lab=r60}
C {lab_pin.sym} 1960 398 0 1 {name=l134 lab=r61}
C {sg13g2_pr/rppd.sym} 2120 368 0 0 {name=RREP61 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 338 0 1 {name=l135 lab=r61}
C {lab_pin.sym} 2120 398 0 1 {name=l136 lab=r62}
C {sg13g2_pr/rppd.sym} 2280 368 0 0 {name=RREP62 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 338 0 1 {name=l137 lab=r62}
C {lab_pin.sym} 2280 398 0 1 {name=l138 lab=r63}
C {sg13g2_pr/rppd.sym} 2440 368 0 0 {name=RREP63 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 338 0 1 {name=l139 lab=r63}
C {lab_pin.sym} 2440 398 0 1 {name=l140 lab=r64}
C {sg13g2_pr/rppd.sym} 2600 368 0 0 {name=RREP64 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 338 0 1 {name=l141 lab=r64}
C {lab_pin.sym} 2600 398 0 1 {name=l142 lab=r65}
C {sg13g2_pr/rppd.sym} 2760 368 0 0 {name=RREP65 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 338 0 1 {name=l143 lab=r65}
C {lab_pin.sym} 2760 398 0 1 {name=l144 lab=r66}
C {sg13g2_pr/rppd.sym} 2920 368 0 0 {name=RREP66 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 338 0 1 {name=l145 lab=r66}
C {lab_pin.sym} 2920 398 0 1 {name=l146 lab=r67}
C {sg13g2_pr/rppd.sym} 3080 368 0 0 {name=RREP67 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 338 0 1 {name=l147 lab=r67}
C {lab_pin.sym} 3080 398 0 1 {name=l148 lab=r68}
C {sg13g2_pr/rppd.sym} 3240 368 0 0 {name=RREP68 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 338 0 1 {name=l149 lab=r68}
C {lab_pin.sym} 3240 398 0 1 {name=l150 lab=r69}
C {sg13g2_pr/rppd.sym} 3400 368 0 0 {name=RREP69 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 338 0 1 {name=l151 lab=r69}
C {lab_pin.sym} 3400 398 0 1 {name=l152 lab=r70}
C {sg13g2_pr/rppd.sym} 3560 368 0 0 {name=RREP70 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 338 0 1 {name=l153 lab=r70}
C {lab_pin.sym} 3560 398 0 1 {name=l154 lab=r71}
C {sg13g2_pr/rppd.sym} 3720 368 0 0 {name=RREP71 w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 338 0 1 {name=l155 lab=r71}
C {lab_pin.sym} 3720 398 0 1 {name=l156 lab=VSS}
T {replica clamp in power-down} 0 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 754 0 0 {name=MRCL l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 724 0 1 {name=l157 lab=rep}
C {lab_pin.sym} 20 754 0 0 {name=l158 lab=pd}
C {lab_pin.sym} 60 784 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 60 754 0 1 {name=l160 lab=VSS}
T {tail copy near 120 nA} 340 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 754 0 0 {name=MBIAS l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 784 0 1 {name=l161 lab=nb}
C {lab_pin.sym} 360 754 0 0 {name=l162 lab=pgate}
C {lab_pin.sym} 400 724 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 400 754 0 1 {name=l164 lab=VDD}
T {tail mirror, long L} 680 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 754 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 724 0 1 {name=l165 lab=nb}
C {lab_pin.sym} 700 754 0 0 {name=l166 lab=nb}
C {lab_pin.sym} 740 784 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 740 754 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 754 0 0 {name=MNT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 724 0 1 {name=l169 lab=tail}
C {lab_pin.sym} 920 754 0 0 {name=l170 lab=nb}
C {lab_pin.sym} 960 784 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 960 754 0 1 {name=l172 lab=VSS}
T {input pair, weak inversion, gate only on a} 1240 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 754 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 724 0 1 {name=l173 lab=xa}
C {lab_pin.sym} 1260 754 0 0 {name=l174 lab=a}
C {lab_pin.sym} 1300 784 0 1 {name=l175 lab=tail}
C {lab_pin.sym} 1300 754 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 754 0 0 {name=MNR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 724 0 1 {name=l177 lab=xr}
C {lab_pin.sym} 1480 754 0 0 {name=l178 lab=rep}
C {lab_pin.sym} 1520 784 0 1 {name=l179 lab=tail}
C {lab_pin.sym} 1520 754 0 1 {name=l180 lab=VSS}
T {load diodes, short for speed} 1800 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 754 0 0 {name=MPA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 784 0 1 {name=l181 lab=xa}
C {lab_pin.sym} 1820 754 0 0 {name=l182 lab=xa}
C {lab_pin.sym} 1860 724 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1860 754 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 754 0 0 {name=MPR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 784 0 1 {name=l185 lab=xr}
C {lab_pin.sym} 2040 754 0 0 {name=l186 lab=xr}
C {lab_pin.sym} 2080 724 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 2080 754 0 1 {name=l188 lab=VDD}
T {a side sources into out, 1 to 4 so out slews
fast} 2360 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=MPA2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l189 lab=out}
C {lab_pin.sym} 2380 780 0 0 {name=l190 lab=xa}
C {lab_pin.sym} 2420 750 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 2420 780 0 1 {name=l192 lab=VDD}
T {rep side mirrored down} 2788 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2828 754 0 0 {name=MPR2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2848 784 0 1 {name=l193 lab=xm}
C {lab_pin.sym} 2808 754 0 0 {name=l194 lab=xr}
C {lab_pin.sym} 2848 724 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 2848 754 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3048 754 0 0 {name=MNM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3068 724 0 1 {name=l197 lab=xm}
C {lab_pin.sym} 3028 754 0 0 {name=l198 lab=xm}
C {lab_pin.sym} 3068 784 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 3068 754 0 1 {name=l200 lab=VSS}
T {rep side sinks from out, 1 to 4} 3348 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3388 754 0 0 {name=MNM2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3408 724 0 1 {name=l201 lab=out}
C {lab_pin.sym} 3368 754 0 0 {name=l202 lab=xm}
C {lab_pin.sym} 3408 784 0 1 {name=l203 lab=m2foot}
C {lab_pin.sym} 3408 754 0 1 {name=l204 lab=VSS}
T {stacks its leakage from out, held high in
power-down} 0 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1192 0 0 {name=MSM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1162 0 1 {name=l205 lab=m2foot}
C {lab_pin.sym} 20 1192 0 0 {name=l206 lab=pdb}
C {lab_pin.sym} 60 1222 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 60 1192 0 1 {name=l208 lab=VSS}
T {off in power-down} 407 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 447 1166 0 0 {name=MPE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 467 1196 0 1 {name=l209 lab=pu}
C {lab_pin.sym} 427 1166 0 0 {name=l210 lab=pd}
C {lab_pin.sym} 467 1136 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 467 1166 0 1 {name=l212 lab=VDD}
T {weak pull-up, fades as rep rises, so out
reads dead when no current flows} 747 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 787 1192 0 0 {name=MPU l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 807 1222 0 1 {name=l213 lab=out}
C {lab_pin.sym} 767 1192 0 0 {name=l214 lab=rep}
C {lab_pin.sym} 807 1162 0 1 {name=l215 lab=pu}
C {lab_pin.sym} 807 1192 0 1 {name=l216 lab=VDD}
T {comparator output to dead in power-down} 1147 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1187 1166 0 0 {name=MOCL l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1207 1196 0 1 {name=l217 lab=out}
C {lab_pin.sym} 1167 1166 0 0 {name=l218 lab=pdb}
C {lab_pin.sym} 1207 1136 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 1207 1166 0 1 {name=l220 lab=VDD}
T {starved charge, rise delay near 1.5 us} 1540 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1166 0 0 {name=MDS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 1196 0 1 {name=l221 lab=ds}
C {lab_pin.sym} 1560 1166 0 0 {name=l222 lab=pd}
C {lab_pin.sym} 1600 1136 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 1600 1166 0 1 {name=l224 lab=VDD}
T {charge while the comparator says running} 1926 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1966 1166 0 0 {name=MDS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1986 1196 0 1 {name=l225 lab=d}
C {lab_pin.sym} 1946 1166 0 0 {name=l226 lab=out}
C {lab_pin.sym} 1986 1136 0 1 {name=l227 lab=ds}
C {lab_pin.sym} 1986 1166 0 1 {name=l228 lab=VDD}
T {fast reset when the core drops out} 2326 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2366 1166 0 0 {name=MDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2386 1136 0 1 {name=l229 lab=d}
C {lab_pin.sym} 2346 1166 0 0 {name=l230 lab=out}
C {lab_pin.sym} 2386 1196 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 2386 1166 0 1 {name=l232 lab=VSS}
T {delay capacitor} 2684 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2724 1166 0 0 {name=MDC l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2744 1136 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 2704 1166 0 0 {name=l234 lab=d}
C {lab_pin.sym} 2744 1196 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2744 1166 0 1 {name=l236 lab=VSS}
T {square up core_ok} 0 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1578 0 0 {name=MDI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1608 0 1 {name=l237 lab=di}
C {lab_pin.sym} 20 1578 0 0 {name=l238 lab=d}
C {lab_pin.sym} 60 1548 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 60 1578 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1578 0 0 {name=MDI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1548 0 1 {name=l241 lab=di}
C {lab_pin.sym} 240 1578 0 0 {name=l242 lab=d}
C {lab_pin.sym} 280 1608 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 280 1578 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1578 0 0 {name=MDI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1608 0 1 {name=l245 lab=core_ok}
C {lab_pin.sym} 460 1578 0 0 {name=l246 lab=di}
C {lab_pin.sym} 500 1548 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 500 1578 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1578 0 0 {name=MDI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1548 0 1 {name=l249 lab=core_ok}
C {lab_pin.sym} 680 1578 0 0 {name=l250 lab=di}
C {lab_pin.sym} 720 1608 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 720 1578 0 1 {name=l252 lab=VSS}
T {okb} 1000 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1578 0 0 {name=MOP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1608 0 1 {name=l253 lab=okb}
C {lab_pin.sym} 1020 1578 0 0 {name=l254 lab=core_ok}
C {lab_pin.sym} 1060 1548 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 1060 1578 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1578 0 0 {name=MON2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1548 0 1 {name=l257 lab=okb}
C {lab_pin.sym} 1240 1578 0 0 {name=l258 lab=core_ok}
C {lab_pin.sym} 1280 1608 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1280 1578 0 1 {name=l260 lab=VSS}
T {pre-bias diode, two mirror units at the core
density} 1560 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1604 0 0 {name=MPRE l=10u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1634 0 1 {name=l261 lab=pre}
C {lab_pin.sym} 1580 1604 0 0 {name=l262 lab=pre}
C {lab_pin.sym} 1620 1574 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 1620 1604 0 1 {name=l264 lab=VDD}
T {32 units set 4.8 uA, pgate near its
operating point} 0 1894 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 2016 0 0 {name=RPRE0 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 1986 0 1 {name=l265 lab=pre}
C {lab_pin.sym} 40 2046 0 1 {name=l266 lab=p1}
C {sg13g2_pr/rppd.sym} 200 2016 0 0 {name=RPRE1 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1986 0 1 {name=l267 lab=p1}
C {lab_pin.sym} 200 2046 0 1 {name=l268 lab=p2}
C {sg13g2_pr/rppd.sym} 360 2016 0 0 {name=RPRE2 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1986 0 1 {name=l269 lab=p2}
C {lab_pin.sym} 360 2046 0 1 {name=l270 lab=p3}
C {sg13g2_pr/rppd.sym} 520 2016 0 0 {name=RPRE3 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1986 0 1 {name=l271 lab=p3}
C {lab_pin.sym} 520 2046 0 1 {name=l272 lab=p4}
C {sg13g2_pr/rppd.sym} 680 2016 0 0 {name=RPRE4 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1986 0 1 {name=l273 lab=p4}
C {lab_pin.sym} 680 2046 0 1 {name=l274 lab=p5}
C {sg13g2_pr/rppd.sym} 840 2016 0 0 {name=RPRE5 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1986 0 1 {name=l275 lab=p5}
C {lab_pin.sym} 840 2046 0 1 {name=l276 lab=p6}
C {sg13g2_pr/rppd.sym} 1000 2016 0 0 {name=RPRE6 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1986 0 1 {name=l277 lab=p6}
C {lab_pin.sym} 1000 2046 0 1 {name=l278 lab=p7}
C {sg13g2_pr/rppd.sym} 1160 2016 0 0 {name=RPRE7 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1986 0 1 {name=l279 lab=p7}
C {lab_pin.sym} 1160 2046 0 1 {name=l280 lab=p8}
C {sg13g2_pr/rppd.sym} 1320 2016 0 0 {name=RPRE8 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1986 0 1 {name=l281 lab=p8}
C {lab_pin.sym} 1320 2046 0 1 {name=l282 lab=p9}
C {sg13g2_pr/rppd.sym} 1480 2016 0 0 {name=RPRE9 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1986 0 1 {name=l283 lab=p9}
C {lab_pin.sym} 1480 2046 0 1 {name=l284 lab=p10}
C {sg13g2_pr/rppd.sym} 1640 2016 0 0 {name=RPRE10 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1986 0 1 {name=l285 lab=p10}
C {lab_pin.sym} 1640 2046 0 1 {name=l286 lab=p11}
C {sg13g2_pr/rppd.sym} 1800 2016 0 0 {name=RPRE11 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1986 0 1 {name=l287 lab=p11}
C {lab_pin.sym} 1800 2046 0 1 {name=l288 lab=p12}
C {sg13g2_pr/rppd.sym} 1960 2016 0 0 {name=RPRE12 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1986 0 1 {name=l289 lab=p12}
C {lab_pin.sym} 1960 2046 0 1 {name=l290 lab=p13}
C {sg13g2_pr/rppd.sym} 2120 2016 0 0 {name=RPRE13 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1986 0 1 {name=l291 lab=p13}
C {lab_pin.sym} 2120 2046 0 1 {name=l292 lab=p14}
C {sg13g2_pr/rppd.sym} 2280 2016 0 0 {name=RPRE14 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 1986 0 1 {name=l293 lab=p14}
C {lab_pin.sym} 2280 2046 0 1 {name=l294 lab=p15}
C {sg13g2_pr/rppd.sym} 2440 2016 0 0 {name=RPRE15 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 1986 0 1 {name=l295 lab=p15}
C {lab_pin.sym} 2440 2046 0 1 {name=l296 lab=p16}
C {sg13g2_pr/rppd.sym} 40 2196 0 0 {name=RPRE16 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 2166 0 1 {name=l297 lab=p16}
C {lab_pin.sym} 40 2226 0 1 {name=l298 lab=p17}
C {sg13g2_pr/rppd.sym} 200 2196 0 0 {name=RPRE17 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2166 0 1 {name=l299 lab=p17}
C {lab_pin.sym} 200 2226 0 1 {name=l300 lab=p18}
C {sg13g2_pr/rppd.sym} 360 2196 0 0 {name=RPRE18 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2166 0 1 {name=l301 lab=p18}
C {lab_pin.sym} 360 2226 0 1 {name=l302 lab=p19}
C {sg13g2_pr/rppd.sym} 520 2196 0 0 {name=RPRE19 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2166 0 1 {name=l303 lab=p19}
C {lab_pin.sym} 520 2226 0 1 {name=l304 lab=p20}
C {sg13g2_pr/rppd.sym} 680 2196 0 0 {name=RPRE20 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 2166 0 1 {name=l305 lab=p20}
C {lab_pin.sym} 680 2226 0 1 {name=l306 lab=p21}
C {sg13g2_pr/rppd.sym} 840 2196 0 0 {name=RPRE21 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2166 0 1 {name=l307 lab=p21}
C {lab_pin.sym} 840 2226 0 1 {name=l308 lab=p22}
C {sg13g2_pr/rppd.sym} 1000 2196 0 0 {name=RPRE22 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2166 0 1 {name=l309 lab=p22}
C {lab_pin.sym} 1000 2226 0 1 {name=l310 lab=p23}
C {sg13g2_pr/rppd.sym} 1160 2196 0 0 {name=RPRE23 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2166 0 1 {name=l311 lab=p23}
C {lab_pin.sym} 1160 2226 0 1 {name=l312 lab=p24}
C {sg13g2_pr/rppd.sym} 1320 2196 0 0 {name=RPRE24 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2166 0 1 {name=l313 lab=p24}
C {lab_pin.sym} 1320 2226 0 1 {name=l314 lab=p25}
C {sg13g2_pr/rppd.sym} 1480 2196 0 0 {name=RPRE25 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2166 0 1 {name=l315 lab=p25}
C {lab_pin.sym} 1480 2226 0 1 {name=l316 lab=p26}
C {sg13g2_pr/rppd.sym} 1640 2196 0 0 {name=RPRE26 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 2166 0 1 {name=l317 lab=p26}
C {lab_pin.sym} 1640 2226 0 1 {name=l318 lab=p27}
C {sg13g2_pr/rppd.sym} 1800 2196 0 0 {name=RPRE27 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2166 0 1 {name=l319 lab=p27}
C {lab_pin.sym} 1800 2226 0 1 {name=l320 lab=p28}
C {sg13g2_pr/rppd.sym} 1960 2196 0 0 {name=RPRE28 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 2166 0 1 {name=l321 lab=p28}
C {lab_pin.sym} 1960 2226 0 1 {name=l322 lab=p29}
C {sg13g2_pr/rppd.sym} 2120 2196 0 0 {name=RPRE29 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 2166 0 1 {name=l323 lab=p29}
C {lab_pin.sym} 2120 2226 0 1 {name=l324 lab=p30}
C {sg13g2_pr/rppd.sym} 2280 2196 0 0 {name=RPRE30 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 2166 0 1 {name=l325 lab=p30}
C {lab_pin.sym} 2280 2226 0 1 {name=l326 lab=p31}
C {sg13g2_pr/rppd.sym} 2440 2196 0 0 {name=RPRE31 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 2166 0 1 {name=l327 lab=p31}
C {lab_pin.sym} 2440 2226 0 1 {name=l328 lab=pen}
T {pre-bias on only while starting, off in
power-down, MPEN2 narrow against leakage at
125 C} 2680 1894 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2042 0 0 {name=MPEN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2012 0 1 {name=l329 lab=pen}
C {lab_pin.sym} 2700 2042 0 0 {name=l330 lab=okb}
C {lab_pin.sym} 2740 2072 0 1 {name=l331 lab=pen2}
C {lab_pin.sym} 2740 2042 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2042 0 0 {name=MPEN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 2012 0 1 {name=l333 lab=pen2}
C {lab_pin.sym} 2920 2042 0 0 {name=l334 lab=pdb}
C {lab_pin.sym} 2960 2072 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 2960 2042 0 1 {name=l336 lab=VSS}
T {string end to VDD while off, so no node of
it floats} 3240 1894 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 2016 0 0 {name=MPCL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 2046 0 1 {name=l337 lab=pen}
C {lab_pin.sym} 3260 2016 0 0 {name=l338 lab=okb}
C {lab_pin.sym} 3300 1986 0 1 {name=l339 lab=VDD}
C {lab_pin.sym} 3300 2016 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2016 0 0 {name=MPCL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2046 0 1 {name=l341 lab=pen}
C {lab_pin.sym} 3480 2016 0 0 {name=l342 lab=pdb}
C {lab_pin.sym} 3520 1986 0 1 {name=l343 lab=VDD}
C {lab_pin.sym} 3520 2016 0 1 {name=l344 lab=VDD}
T {pre-bias onto pgate} 0 2486 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2582 0 0 {name=MTGN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2552 0 1 {name=l345 lab=pgate}
C {lab_pin.sym} 20 2582 0 0 {name=l346 lab=okb}
C {lab_pin.sym} 60 2612 0 1 {name=l347 lab=pre}
C {lab_pin.sym} 60 2582 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2582 0 0 {name=MTGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2612 0 1 {name=l349 lab=pgate}
C {lab_pin.sym} 240 2582 0 0 {name=l350 lab=core_ok}
C {lab_pin.sym} 280 2552 0 1 {name=l351 lab=pre}
C {lab_pin.sym} 280 2582 0 1 {name=l352 lab=VDD}
T {KICK leg, same target, twice the drive} 0 2872 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2968 0 0 {name=MPREK l=10u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2998 0 1 {name=l353 lab=prek}
C {lab_pin.sym} 20 2968 0 0 {name=l354 lab=prek}
C {lab_pin.sym} 60 2938 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 60 2968 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/rppd.sym} 260 2968 0 0 {name=RPREK0 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2938 0 1 {name=l357 lab=prek}
C {lab_pin.sym} 260 2998 0 1 {name=l358 lab=k1}
C {sg13g2_pr/rppd.sym} 480 2968 0 0 {name=RPREK1 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2938 0 1 {name=l359 lab=k1}
C {lab_pin.sym} 480 2998 0 1 {name=l360 lab=k2}
C {sg13g2_pr/rppd.sym} 700 2968 0 0 {name=RPREK2 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2938 0 1 {name=l361 lab=k2}
C {lab_pin.sym} 700 2998 0 1 {name=l362 lab=k3}
C {sg13g2_pr/rppd.sym} 920 2968 0 0 {name=RPREK3 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 2938 0 1 {name=l363 lab=k3}
C {lab_pin.sym} 920 2998 0 1 {name=l364 lab=k4}
C {sg13g2_pr/rppd.sym} 1140 2968 0 0 {name=RPREK4 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2938 0 1 {name=l365 lab=k4}
C {lab_pin.sym} 1140 2998 0 1 {name=l366 lab=k5}
C {sg13g2_pr/rppd.sym} 1360 2968 0 0 {name=RPREK5 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 2938 0 1 {name=l367 lab=k5}
C {lab_pin.sym} 1360 2998 0 1 {name=l368 lab=k6}
C {sg13g2_pr/rppd.sym} 1580 2968 0 0 {name=RPREK6 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 2938 0 1 {name=l369 lab=k6}
C {lab_pin.sym} 1580 2998 0 1 {name=l370 lab=k7}
C {sg13g2_pr/rppd.sym} 1800 2968 0 0 {name=RPREK7 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2938 0 1 {name=l371 lab=k7}
C {lab_pin.sym} 1800 2998 0 1 {name=l372 lab=k8}
C {sg13g2_pr/rppd.sym} 2020 2968 0 0 {name=RPREK8 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 2938 0 1 {name=l373 lab=k8}
C {lab_pin.sym} 2020 2998 0 1 {name=l374 lab=k9}
C {sg13g2_pr/rppd.sym} 2240 2968 0 0 {name=RPREK9 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 2938 0 1 {name=l375 lab=k9}
C {lab_pin.sym} 2240 2998 0 1 {name=l376 lab=k10}
C {sg13g2_pr/rppd.sym} 2460 2968 0 0 {name=RPREK10 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 2938 0 1 {name=l377 lab=k10}
C {lab_pin.sym} 2460 2998 0 1 {name=l378 lab=k11}
C {sg13g2_pr/rppd.sym} 2680 2968 0 0 {name=RPREK11 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2680 2938 0 1 {name=l379 lab=k11}
C {lab_pin.sym} 2680 2998 0 1 {name=l380 lab=k12}
C {sg13g2_pr/rppd.sym} 2900 2968 0 0 {name=RPREK12 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 2938 0 1 {name=l381 lab=k12}
C {lab_pin.sym} 2900 2998 0 1 {name=l382 lab=k13}
C {sg13g2_pr/rppd.sym} 3120 2968 0 0 {name=RPREK13 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 2938 0 1 {name=l383 lab=k13}
C {lab_pin.sym} 3120 2998 0 1 {name=l384 lab=k14}
C {sg13g2_pr/rppd.sym} 3340 2968 0 0 {name=RPREK14 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3340 2938 0 1 {name=l385 lab=k14}
C {lab_pin.sym} 3340 2998 0 1 {name=l386 lab=k15}
C {sg13g2_pr/rppd.sym} 40 3148 0 0 {name=RPREK15 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 3118 0 1 {name=l387 lab=k15}
C {lab_pin.sym} 40 3178 0 1 {name=l388 lab=k16}
C {sg13g2_pr/rppd.sym} 260 3148 0 0 {name=RPREK16 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 3118 0 1 {name=l389 lab=k16}
C {lab_pin.sym} 260 3178 0 1 {name=l390 lab=k17}
C {sg13g2_pr/rppd.sym} 480 3148 0 0 {name=RPREK17 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 3118 0 1 {name=l391 lab=k17}
C {lab_pin.sym} 480 3178 0 1 {name=l392 lab=k18}
C {sg13g2_pr/rppd.sym} 700 3148 0 0 {name=RPREK18 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 3118 0 1 {name=l393 lab=k18}
C {lab_pin.sym} 700 3178 0 1 {name=l394 lab=k19}
C {sg13g2_pr/rppd.sym} 920 3148 0 0 {name=RPREK19 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 3118 0 1 {name=l395 lab=k19}
C {lab_pin.sym} 920 3178 0 1 {name=l396 lab=k20}
C {sg13g2_pr/rppd.sym} 1140 3148 0 0 {name=RPREK20 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 3118 0 1 {name=l397 lab=k20}
C {lab_pin.sym} 1140 3178 0 1 {name=l398 lab=k21}
C {sg13g2_pr/rppd.sym} 1360 3148 0 0 {name=RPREK21 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 3118 0 1 {name=l399 lab=k21}
C {lab_pin.sym} 1360 3178 0 1 {name=l400 lab=k22}
C {sg13g2_pr/rppd.sym} 1580 3148 0 0 {name=RPREK22 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 3118 0 1 {name=l401 lab=k22}
C {lab_pin.sym} 1580 3178 0 1 {name=l402 lab=k23}
C {sg13g2_pr/rppd.sym} 1800 3148 0 0 {name=RPREK23 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3118 0 1 {name=l403 lab=k23}
C {lab_pin.sym} 1800 3178 0 1 {name=l404 lab=k24}
C {sg13g2_pr/rppd.sym} 2020 3148 0 0 {name=RPREK24 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 3118 0 1 {name=l405 lab=k24}
C {lab_pin.sym} 2020 3178 0 1 {name=l406 lab=k25}
C {sg13g2_pr/rppd.sym} 2240 3148 0 0 {name=RPREK25 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 3118 0 1 {name=l407 lab=k25}
C {lab_pin.sym} 2240 3178 0 1 {name=l408 lab=k26}
C {sg13g2_pr/rppd.sym} 2460 3148 0 0 {name=RPREK26 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 3118 0 1 {name=l409 lab=k26}
C {lab_pin.sym} 2460 3178 0 1 {name=l410 lab=k27}
C {sg13g2_pr/rppd.sym} 2680 3148 0 0 {name=RPREK27 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2680 3118 0 1 {name=l411 lab=k27}
C {lab_pin.sym} 2680 3178 0 1 {name=l412 lab=k28}
C {sg13g2_pr/rppd.sym} 2900 3148 0 0 {name=RPREK28 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 3118 0 1 {name=l413 lab=k28}
C {lab_pin.sym} 2900 3178 0 1 {name=l414 lab=k29}
C {sg13g2_pr/rppd.sym} 3120 3148 0 0 {name=RPREK29 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 3118 0 1 {name=l415 lab=k29}
C {lab_pin.sym} 3120 3178 0 1 {name=l416 lab=k30}
C {sg13g2_pr/rppd.sym} 3340 3148 0 0 {name=RPREK30 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3340 3118 0 1 {name=l417 lab=k30}
C {lab_pin.sym} 3340 3178 0 1 {name=l418 lab=k31}
C {sg13g2_pr/rppd.sym} 40 3328 0 0 {name=RPREK31 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 3298 0 1 {name=l419 lab=k31}
C {lab_pin.sym} 40 3358 0 1 {name=l420 lab=ken}
T {KICK leg enable} 0 3618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 3714 0 0 {name=MKEN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 3684 0 1 {name=l421 lab=ken}
C {lab_pin.sym} 20 3714 0 0 {name=l422 lab=KICK}
C {lab_pin.sym} 60 3744 0 1 {name=l423 lab=ken2}
C {lab_pin.sym} 60 3714 0 1 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3714 0 0 {name=MKEN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3684 0 1 {name=l425 lab=ken2}
C {lab_pin.sym} 240 3714 0 0 {name=l426 lab=okb}
C {lab_pin.sym} 280 3744 0 1 {name=l427 lab=pen2}
C {lab_pin.sym} 280 3714 0 1 {name=l428 lab=VSS}
T {string end to VDD while off, so no node of
it floats} 560 3618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3740 0 0 {name=MKCL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3770 0 1 {name=l429 lab=ken}
C {lab_pin.sym} 580 3740 0 0 {name=l430 lab=KICK}
C {lab_pin.sym} 620 3710 0 1 {name=l431 lab=VDD}
C {lab_pin.sym} 620 3740 0 1 {name=l432 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 3740 0 0 {name=MKCL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 3770 0 1 {name=l433 lab=ken}
C {lab_pin.sym} 800 3740 0 0 {name=l434 lab=okb}
C {lab_pin.sym} 840 3710 0 1 {name=l435 lab=VDD}
C {lab_pin.sym} 840 3740 0 1 {name=l436 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3740 0 0 {name=MKCL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3770 0 1 {name=l437 lab=ken}
C {lab_pin.sym} 1020 3740 0 0 {name=l438 lab=pdb}
C {lab_pin.sym} 1060 3710 0 1 {name=l439 lab=VDD}
C {lab_pin.sym} 1060 3740 0 1 {name=l440 lab=VDD}
T {KICK leg onto pre} 1340 3618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 3714 0 0 {name=MKTG l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 3684 0 1 {name=l441 lab=prek}
C {lab_pin.sym} 1360 3714 0 0 {name=l442 lab=KICK}
C {lab_pin.sym} 1400 3744 0 1 {name=l443 lab=pre}
C {lab_pin.sym} 1400 3714 0 1 {name=l444 lab=VSS}
T {estimated wire loads} 1680 3618 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 3714 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1720 3684 0 1 {name=l445 lab=rep}
C {lab_pin.sym} 1720 3744 0 1 {name=l446 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1880 3714 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 3684 0 1 {name=l447 lab=out}
C {lab_pin.sym} 1880 3744 0 1 {name=l448 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 3714 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2040 3684 0 1 {name=l449 lab=xa}
C {lab_pin.sym} 2040 3744 0 1 {name=l450 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 3714 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 3684 0 1 {name=l451 lab=xr}
C {lab_pin.sym} 2200 3744 0 1 {name=l452 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2360 3714 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2360 3684 0 1 {name=l453 lab=tail}
C {lab_pin.sym} 2360 3744 0 1 {name=l454 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2520 3714 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2520 3684 0 1 {name=l455 lab=core_ok}
C {lab_pin.sym} 2520 3744 0 1 {name=l456 lab=VSS}
