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
T {replica to VSS in power-down at its top and
every 18 units, so a 100 ns pulse empties
it, short against leakage at 125 C} 0 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 806 0 0 {name=MRCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 776 0 1 {name=l157 lab=rep}
C {lab_pin.sym} 20 806 0 0 {name=l158 lab=pd}
C {lab_pin.sym} 60 836 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 60 806 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 806 0 0 {name=MRCL18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 776 0 1 {name=l161 lab=r18}
C {lab_pin.sym} 240 806 0 0 {name=l162 lab=pd}
C {lab_pin.sym} 280 836 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 280 806 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 806 0 0 {name=MRCL36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 776 0 1 {name=l165 lab=r36}
C {lab_pin.sym} 460 806 0 0 {name=l166 lab=pd}
C {lab_pin.sym} 500 836 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 500 806 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 806 0 0 {name=MRCL54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 776 0 1 {name=l169 lab=r54}
C {lab_pin.sym} 680 806 0 0 {name=l170 lab=pd}
C {lab_pin.sym} 720 836 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 720 806 0 1 {name=l172 lab=VSS}
T {bias copy near 60 nA, so the start-up draws
under 0.5 uA once the core runs} 1000 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MBIAS l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l173 lab=nb}
C {lab_pin.sym} 1020 780 0 0 {name=l174 lab=pgate}
C {lab_pin.sym} 1060 750 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1060 780 0 1 {name=l176 lab=VDD}
T {tail mirror 2 to 1, long L} 1421 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1461 754 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1481 724 0 1 {name=l177 lab=nb}
C {lab_pin.sym} 1441 754 0 0 {name=l178 lab=nb}
C {lab_pin.sym} 1481 784 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1481 754 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1681 754 0 0 {name=MNT l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1701 724 0 1 {name=l181 lab=tail}
C {lab_pin.sym} 1661 754 0 0 {name=l182 lab=nb}
C {lab_pin.sym} 1701 784 0 1 {name=l183 lab=tfoot}
C {lab_pin.sym} 1701 754 0 1 {name=l184 lab=VSS}
T {input pair, weak inversion, gate only on a} 1981 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2021 754 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2041 724 0 1 {name=l185 lab=xa}
C {lab_pin.sym} 2001 754 0 0 {name=l186 lab=a}
C {lab_pin.sym} 2041 784 0 1 {name=l187 lab=tail}
C {lab_pin.sym} 2041 754 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2241 754 0 0 {name=MNR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2261 724 0 1 {name=l189 lab=xr}
C {lab_pin.sym} 2221 754 0 0 {name=l190 lab=rep}
C {lab_pin.sym} 2261 784 0 1 {name=l191 lab=tail}
C {lab_pin.sym} 2261 754 0 1 {name=l192 lab=VSS}
T {load diodes, short for speed} 2541 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2581 754 0 0 {name=MPA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2601 784 0 1 {name=l193 lab=xa}
C {lab_pin.sym} 2561 754 0 0 {name=l194 lab=xa}
C {lab_pin.sym} 2601 724 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 2601 754 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2801 754 0 0 {name=MPR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2821 784 0 1 {name=l197 lab=xr}
C {lab_pin.sym} 2781 754 0 0 {name=l198 lab=xr}
C {lab_pin.sym} 2821 724 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 2821 754 0 1 {name=l200 lab=VDD}
T {a side sources into out, 1 to 4 so out slews
fast} 3101 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3141 780 0 0 {name=MPA2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3161 810 0 1 {name=l201 lab=out}
C {lab_pin.sym} 3121 780 0 0 {name=l202 lab=xa}
C {lab_pin.sym} 3161 750 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 3161 780 0 1 {name=l204 lab=VDD}
T {rep side mirrored down} 0 1096 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1192 0 0 {name=MPR2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1222 0 1 {name=l205 lab=xm}
C {lab_pin.sym} 20 1192 0 0 {name=l206 lab=xr}
C {lab_pin.sym} 60 1162 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 60 1192 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1192 0 0 {name=MNM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1162 0 1 {name=l209 lab=xm}
C {lab_pin.sym} 240 1192 0 0 {name=l210 lab=xm}
C {lab_pin.sym} 280 1222 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 280 1192 0 1 {name=l212 lab=VSS}
T {rep side sinks from out, 1 to 4} 560 1096 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1192 0 0 {name=MNM2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1162 0 1 {name=l213 lab=out}
C {lab_pin.sym} 580 1192 0 0 {name=l214 lab=xm}
C {lab_pin.sym} 620 1222 0 1 {name=l215 lab=m2foot}
C {lab_pin.sym} 620 1192 0 1 {name=l216 lab=VSS}
T {stacks its leakage from out, held high in
power-down} 900 1096 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1218 0 0 {name=MSM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1188 0 1 {name=l217 lab=m2foot}
C {lab_pin.sym} 920 1218 0 0 {name=l218 lab=pdb}
C {lab_pin.sym} 960 1248 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 960 1218 0 1 {name=l220 lab=VSS}
T {nb and xm to VSS in power-down} 1307 1096 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1347 1192 0 0 {name=MCNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1367 1162 0 1 {name=l221 lab=nb}
C {lab_pin.sym} 1327 1192 0 0 {name=l222 lab=pd}
C {lab_pin.sym} 1367 1222 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1367 1192 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1567 1192 0 0 {name=MCXM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1587 1162 0 1 {name=l225 lab=xm}
C {lab_pin.sym} 1547 1192 0 0 {name=l226 lab=pd}
C {lab_pin.sym} 1587 1222 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1587 1192 0 1 {name=l228 lab=VSS}
T {tail, xa and xr to VDD, so the pair, which
leaks most at this length, sees no voltage} 1867 1096 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1907 1218 0 0 {name=MCT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1927 1248 0 1 {name=l229 lab=tail}
C {lab_pin.sym} 1887 1218 0 0 {name=l230 lab=pdb}
C {lab_pin.sym} 1927 1188 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 1927 1218 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2127 1218 0 0 {name=MCXA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2147 1248 0 1 {name=l233 lab=xa}
C {lab_pin.sym} 2107 1218 0 0 {name=l234 lab=pdb}
C {lab_pin.sym} 2147 1188 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 2147 1218 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2347 1218 0 0 {name=MCXR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2367 1248 0 1 {name=l237 lab=xr}
C {lab_pin.sym} 2327 1218 0 0 {name=l238 lab=pdb}
C {lab_pin.sym} 2367 1188 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2367 1218 0 1 {name=l240 lab=VDD}
T {short switch under the tail, stacks its
leakage in power-down} 2647 1096 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2687 1218 0 0 {name=MST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2707 1188 0 1 {name=l241 lab=tfoot}
C {lab_pin.sym} 2667 1218 0 0 {name=l242 lab=pdb}
C {lab_pin.sym} 2707 1248 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 2707 1218 0 1 {name=l244 lab=VSS}
T {stack node and delay source to VDD in power-
down} 3040 1096 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1218 0 0 {name=MCMF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1248 0 1 {name=l245 lab=m2foot}
C {lab_pin.sym} 3060 1218 0 0 {name=l246 lab=pdb}
C {lab_pin.sym} 3100 1188 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 3100 1218 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1218 0 0 {name=MCDS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1248 0 1 {name=l249 lab=ds}
C {lab_pin.sym} 3280 1218 0 0 {name=l250 lab=pdb}
C {lab_pin.sym} 3320 1188 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 3320 1218 0 1 {name=l252 lab=VDD}
T {off in power-down} 3600 1096 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1192 0 0 {name=MPE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1222 0 1 {name=l253 lab=pu}
C {lab_pin.sym} 3620 1192 0 0 {name=l254 lab=pd}
C {lab_pin.sym} 3660 1162 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 3660 1192 0 1 {name=l256 lab=VDD}
T {weak pull-up that fades as rep rises, so out
reads dead when no current flows, long to
match the halved tail} 0 1508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1656 0 0 {name=MPU l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1686 0 1 {name=l257 lab=out}
C {lab_pin.sym} 20 1656 0 0 {name=l258 lab=rep}
C {lab_pin.sym} 60 1626 0 1 {name=l259 lab=pu}
C {lab_pin.sym} 60 1656 0 1 {name=l260 lab=VDD}
T {comparator output to dead in power-down} 428 1508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 468 1604 0 0 {name=MOCL l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 488 1634 0 1 {name=l261 lab=out}
C {lab_pin.sym} 448 1604 0 0 {name=l262 lab=pdb}
C {lab_pin.sym} 488 1574 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 488 1604 0 1 {name=l264 lab=VDD}
T {starved charge, rise delay near 1.2 us, so
the amplifier's Cc has its charge at the
hand-over} 821 1508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 861 1656 0 0 {name=MDS1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 881 1686 0 1 {name=l265 lab=ds}
C {lab_pin.sym} 841 1656 0 0 {name=l266 lab=pd}
C {lab_pin.sym} 881 1626 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 881 1656 0 1 {name=l268 lab=VDD}
T {charge while the comparator says running} 1235 1508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1275 1604 0 0 {name=MDS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1295 1634 0 1 {name=l269 lab=d}
C {lab_pin.sym} 1255 1604 0 0 {name=l270 lab=out}
C {lab_pin.sym} 1295 1574 0 1 {name=l271 lab=ds}
C {lab_pin.sym} 1295 1604 0 1 {name=l272 lab=VDD}
T {fast reset when the core drops out} 1635 1508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1675 1604 0 0 {name=MDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1695 1574 0 1 {name=l273 lab=d}
C {lab_pin.sym} 1655 1604 0 0 {name=l274 lab=out}
C {lab_pin.sym} 1695 1634 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1695 1604 0 1 {name=l276 lab=VSS}
T {delay capacitor, MIM since a gate of this
area leaks 180 nA at fast_hot} 1993 1508 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2033 1630 0 0 {name=CD model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 2033 1600 0 1 {name=l277 lab=d}
C {lab_pin.sym} 2033 1660 0 1 {name=l278 lab=VSS}
T {square up core_ok} 2400 1508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1604 0 0 {name=MDI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 1634 0 1 {name=l279 lab=di}
C {lab_pin.sym} 2420 1604 0 0 {name=l280 lab=d}
C {lab_pin.sym} 2460 1574 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 2460 1604 0 1 {name=l282 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1604 0 0 {name=MDI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1574 0 1 {name=l283 lab=di}
C {lab_pin.sym} 2640 1604 0 0 {name=l284 lab=d}
C {lab_pin.sym} 2680 1634 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 2680 1604 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1604 0 0 {name=MDI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 1634 0 1 {name=l287 lab=core_ok}
C {lab_pin.sym} 2860 1604 0 0 {name=l288 lab=di}
C {lab_pin.sym} 2900 1574 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 2900 1604 0 1 {name=l290 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1604 0 0 {name=MDI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1574 0 1 {name=l291 lab=core_ok}
C {lab_pin.sym} 3080 1604 0 0 {name=l292 lab=di}
C {lab_pin.sym} 3120 1634 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 3120 1604 0 1 {name=l294 lab=VSS}
T {okb} 3400 1508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 1604 0 0 {name=MOKP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 1634 0 1 {name=l295 lab=okb}
C {lab_pin.sym} 3420 1604 0 0 {name=l296 lab=core_ok}
C {lab_pin.sym} 3460 1574 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 3460 1604 0 1 {name=l298 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 1604 0 0 {name=MOKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 1574 0 1 {name=l299 lab=okb}
C {lab_pin.sym} 3640 1604 0 0 {name=l300 lab=core_ok}
C {lab_pin.sym} 3680 1634 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 3680 1604 0 1 {name=l302 lab=VSS}
T {pre-bias diode, two mirror units at the core
density} 0 1946 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2068 0 0 {name=MPRE l=10u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2098 0 1 {name=l303 lab=pre}
C {lab_pin.sym} 20 2068 0 0 {name=l304 lab=pre}
C {lab_pin.sym} 60 2038 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 60 2068 0 1 {name=l306 lab=VDD}
T {32 units set 4.8 uA, pgate near its
operating point} 428 1946 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 468 2068 0 0 {name=RPRE0 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 468 2038 0 1 {name=l307 lab=pre}
C {lab_pin.sym} 468 2098 0 1 {name=l308 lab=p1}
C {sg13g2_pr/rppd.sym} 628 2068 0 0 {name=RPRE1 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 628 2038 0 1 {name=l309 lab=p1}
C {lab_pin.sym} 628 2098 0 1 {name=l310 lab=p2}
C {sg13g2_pr/rppd.sym} 788 2068 0 0 {name=RPRE2 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 788 2038 0 1 {name=l311 lab=p2}
C {lab_pin.sym} 788 2098 0 1 {name=l312 lab=p3}
C {sg13g2_pr/rppd.sym} 948 2068 0 0 {name=RPRE3 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 948 2038 0 1 {name=l313 lab=p3}
C {lab_pin.sym} 948 2098 0 1 {name=l314 lab=p4}
C {sg13g2_pr/rppd.sym} 1108 2068 0 0 {name=RPRE4 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1108 2038 0 1 {name=l315 lab=p4}
C {lab_pin.sym} 1108 2098 0 1 {name=l316 lab=p5}
C {sg13g2_pr/rppd.sym} 1268 2068 0 0 {name=RPRE5 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1268 2038 0 1 {name=l317 lab=p5}
C {lab_pin.sym} 1268 2098 0 1 {name=l318 lab=p6}
C {sg13g2_pr/rppd.sym} 1428 2068 0 0 {name=RPRE6 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1428 2038 0 1 {name=l319 lab=p6}
C {lab_pin.sym} 1428 2098 0 1 {name=l320 lab=p7}
C {sg13g2_pr/rppd.sym} 1588 2068 0 0 {name=RPRE7 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1588 2038 0 1 {name=l321 lab=p7}
C {lab_pin.sym} 1588 2098 0 1 {name=l322 lab=p8}
C {sg13g2_pr/rppd.sym} 1748 2068 0 0 {name=RPRE8 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1748 2038 0 1 {name=l323 lab=p8}
C {lab_pin.sym} 1748 2098 0 1 {name=l324 lab=p9}
C {sg13g2_pr/rppd.sym} 1908 2068 0 0 {name=RPRE9 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1908 2038 0 1 {name=l325 lab=p9}
C {lab_pin.sym} 1908 2098 0 1 {name=l326 lab=p10}
C {sg13g2_pr/rppd.sym} 2068 2068 0 0 {name=RPRE10 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2068 2038 0 1 {name=l327 lab=p10}
C {lab_pin.sym} 2068 2098 0 1 {name=l328 lab=p11}
C {sg13g2_pr/rppd.sym} 2228 2068 0 0 {name=RPRE11 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2228 2038 0 1 {name=l329 lab=p11}
C {lab_pin.sym} 2228 2098 0 1 {name=l330 lab=p12}
C {sg13g2_pr/rppd.sym} 2388 2068 0 0 {name=RPRE12 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2388 2038 0 1 {name=l331 lab=p12}
C {lab_pin.sym} 2388 2098 0 1 {name=l332 lab=p13}
C {sg13g2_pr/rppd.sym} 2548 2068 0 0 {name=RPRE13 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2548 2038 0 1 {name=l333 lab=p13}
C {lab_pin.sym} 2548 2098 0 1 {name=l334 lab=p14}
C {sg13g2_pr/rppd.sym} 2708 2068 0 0 {name=RPRE14 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2708 2038 0 1 {name=l335 lab=p14}
C {lab_pin.sym} 2708 2098 0 1 {name=l336 lab=p15}
C {sg13g2_pr/rppd.sym} 2868 2068 0 0 {name=RPRE15 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2868 2038 0 1 {name=l337 lab=p15}
C {lab_pin.sym} 2868 2098 0 1 {name=l338 lab=p16}
C {sg13g2_pr/rppd.sym} 468 2248 0 0 {name=RPRE16 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 468 2218 0 1 {name=l339 lab=p16}
C {lab_pin.sym} 468 2278 0 1 {name=l340 lab=p17}
C {sg13g2_pr/rppd.sym} 628 2248 0 0 {name=RPRE17 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 628 2218 0 1 {name=l341 lab=p17}
C {lab_pin.sym} 628 2278 0 1 {name=l342 lab=p18}
C {sg13g2_pr/rppd.sym} 788 2248 0 0 {name=RPRE18 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 788 2218 0 1 {name=l343 lab=p18}
C {lab_pin.sym} 788 2278 0 1 {name=l344 lab=p19}
C {sg13g2_pr/rppd.sym} 948 2248 0 0 {name=RPRE19 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 948 2218 0 1 {name=l345 lab=p19}
C {lab_pin.sym} 948 2278 0 1 {name=l346 lab=p20}
C {sg13g2_pr/rppd.sym} 1108 2248 0 0 {name=RPRE20 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1108 2218 0 1 {name=l347 lab=p20}
C {lab_pin.sym} 1108 2278 0 1 {name=l348 lab=p21}
C {sg13g2_pr/rppd.sym} 1268 2248 0 0 {name=RPRE21 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1268 2218 0 1 {name=l349 lab=p21}
C {lab_pin.sym} 1268 2278 0 1 {name=l350 lab=p22}
C {sg13g2_pr/rppd.sym} 1428 2248 0 0 {name=RPRE22 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1428 2218 0 1 {name=l351 lab=p22}
C {lab_pin.sym} 1428 2278 0 1 {name=l352 lab=p23}
C {sg13g2_pr/rppd.sym} 1588 2248 0 0 {name=RPRE23 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1588 2218 0 1 {name=l353 lab=p23}
C {lab_pin.sym} 1588 2278 0 1 {name=l354 lab=p24}
C {sg13g2_pr/rppd.sym} 1748 2248 0 0 {name=RPRE24 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1748 2218 0 1 {name=l355 lab=p24}
C {lab_pin.sym} 1748 2278 0 1 {name=l356 lab=p25}
C {sg13g2_pr/rppd.sym} 1908 2248 0 0 {name=RPRE25 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1908 2218 0 1 {name=l357 lab=p25}
C {lab_pin.sym} 1908 2278 0 1 {name=l358 lab=p26}
C {sg13g2_pr/rppd.sym} 2068 2248 0 0 {name=RPRE26 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2068 2218 0 1 {name=l359 lab=p26}
C {lab_pin.sym} 2068 2278 0 1 {name=l360 lab=p27}
C {sg13g2_pr/rppd.sym} 2228 2248 0 0 {name=RPRE27 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2228 2218 0 1 {name=l361 lab=p27}
C {lab_pin.sym} 2228 2278 0 1 {name=l362 lab=p28}
C {sg13g2_pr/rppd.sym} 2388 2248 0 0 {name=RPRE28 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2388 2218 0 1 {name=l363 lab=p28}
C {lab_pin.sym} 2388 2278 0 1 {name=l364 lab=p29}
C {sg13g2_pr/rppd.sym} 2548 2248 0 0 {name=RPRE29 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2548 2218 0 1 {name=l365 lab=p29}
C {lab_pin.sym} 2548 2278 0 1 {name=l366 lab=p30}
C {sg13g2_pr/rppd.sym} 2708 2248 0 0 {name=RPRE30 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2708 2218 0 1 {name=l367 lab=p30}
C {lab_pin.sym} 2708 2278 0 1 {name=l368 lab=p31}
C {sg13g2_pr/rppd.sym} 2868 2248 0 0 {name=RPRE31 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2868 2218 0 1 {name=l369 lab=p31}
C {lab_pin.sym} 2868 2278 0 1 {name=l370 lab=pen}
T {pre-bias on only while starting, off in
power-down, MPEN2 short against leakage at
125 C} 3108 1946 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3148 2094 0 0 {name=MPEN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3168 2064 0 1 {name=l371 lab=pen}
C {lab_pin.sym} 3128 2094 0 0 {name=l372 lab=okb}
C {lab_pin.sym} 3168 2124 0 1 {name=l373 lab=pen2}
C {lab_pin.sym} 3168 2094 0 1 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3368 2094 0 0 {name=MPEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3388 2064 0 1 {name=l375 lab=pen2}
C {lab_pin.sym} 3348 2094 0 0 {name=l376 lab=pdb}
C {lab_pin.sym} 3388 2124 0 1 {name=l377 lab=VSS}
C {lab_pin.sym} 3388 2094 0 1 {name=l378 lab=VSS}
T {string end to VDD while off, so no node of
it floats} 0 2538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2660 0 0 {name=MPCL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2690 0 1 {name=l379 lab=pen}
C {lab_pin.sym} 20 2660 0 0 {name=l380 lab=okb}
C {lab_pin.sym} 60 2630 0 1 {name=l381 lab=VDD}
C {lab_pin.sym} 60 2660 0 1 {name=l382 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2660 0 0 {name=MPCL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2690 0 1 {name=l383 lab=pen}
C {lab_pin.sym} 240 2660 0 0 {name=l384 lab=pdb}
C {lab_pin.sym} 280 2630 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} 280 2660 0 1 {name=l386 lab=VDD}
T {pre-bias onto pgate, wide since both devices
sit near threshold at slow_cold} 560 2538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2660 0 0 {name=MTGN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2630 0 1 {name=l387 lab=pgate}
C {lab_pin.sym} 580 2660 0 0 {name=l388 lab=okb}
C {lab_pin.sym} 620 2690 0 1 {name=l389 lab=pre}
C {lab_pin.sym} 620 2660 0 1 {name=l390 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 2660 0 0 {name=MTGP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 2690 0 1 {name=l391 lab=pgate}
C {lab_pin.sym} 800 2660 0 0 {name=l392 lab=core_ok}
C {lab_pin.sym} 840 2630 0 1 {name=l393 lab=pre}
C {lab_pin.sym} 840 2660 0 1 {name=l394 lab=VDD}
T {KICK leg, same target, twice the drive of
the pre-bias leg} 0 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 3072 0 0 {name=MPREK l=10u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 3102 0 1 {name=l395 lab=prek}
C {lab_pin.sym} 20 3072 0 0 {name=l396 lab=prek}
C {lab_pin.sym} 60 3042 0 1 {name=l397 lab=VDD}
C {lab_pin.sym} 60 3072 0 1 {name=l398 lab=VDD}
C {sg13g2_pr/rppd.sym} 260 3072 0 0 {name=RPREK0 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 3042 0 1 {name=l399 lab=prek}
C {lab_pin.sym} 260 3102 0 1 {name=l400 lab=k1}
C {sg13g2_pr/rppd.sym} 480 3072 0 0 {name=RPREK1 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 3042 0 1 {name=l401 lab=k1}
C {lab_pin.sym} 480 3102 0 1 {name=l402 lab=k2}
C {sg13g2_pr/rppd.sym} 700 3072 0 0 {name=RPREK2 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 3042 0 1 {name=l403 lab=k2}
C {lab_pin.sym} 700 3102 0 1 {name=l404 lab=k3}
C {sg13g2_pr/rppd.sym} 920 3072 0 0 {name=RPREK3 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 3042 0 1 {name=l405 lab=k3}
C {lab_pin.sym} 920 3102 0 1 {name=l406 lab=k4}
C {sg13g2_pr/rppd.sym} 1140 3072 0 0 {name=RPREK4 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 3042 0 1 {name=l407 lab=k4}
C {lab_pin.sym} 1140 3102 0 1 {name=l408 lab=k5}
C {sg13g2_pr/rppd.sym} 1360 3072 0 0 {name=RPREK5 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 3042 0 1 {name=l409 lab=k5}
C {lab_pin.sym} 1360 3102 0 1 {name=l410 lab=k6}
C {sg13g2_pr/rppd.sym} 1580 3072 0 0 {name=RPREK6 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 3042 0 1 {name=l411 lab=k6}
C {lab_pin.sym} 1580 3102 0 1 {name=l412 lab=k7}
C {sg13g2_pr/rppd.sym} 1800 3072 0 0 {name=RPREK7 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3042 0 1 {name=l413 lab=k7}
C {lab_pin.sym} 1800 3102 0 1 {name=l414 lab=k8}
C {sg13g2_pr/rppd.sym} 2020 3072 0 0 {name=RPREK8 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 3042 0 1 {name=l415 lab=k8}
C {lab_pin.sym} 2020 3102 0 1 {name=l416 lab=k9}
C {sg13g2_pr/rppd.sym} 2240 3072 0 0 {name=RPREK9 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 3042 0 1 {name=l417 lab=k9}
C {lab_pin.sym} 2240 3102 0 1 {name=l418 lab=k10}
C {sg13g2_pr/rppd.sym} 2460 3072 0 0 {name=RPREK10 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 3042 0 1 {name=l419 lab=k10}
C {lab_pin.sym} 2460 3102 0 1 {name=l420 lab=k11}
C {sg13g2_pr/rppd.sym} 2680 3072 0 0 {name=RPREK11 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2680 3042 0 1 {name=l421 lab=k11}
C {lab_pin.sym} 2680 3102 0 1 {name=l422 lab=k12}
C {sg13g2_pr/rppd.sym} 2900 3072 0 0 {name=RPREK12 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 3042 0 1 {name=l423 lab=k12}
C {lab_pin.sym} 2900 3102 0 1 {name=l424 lab=k13}
C {sg13g2_pr/rppd.sym} 3120 3072 0 0 {name=RPREK13 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 3042 0 1 {name=l425 lab=k13}
C {lab_pin.sym} 3120 3102 0 1 {name=l426 lab=k14}
C {sg13g2_pr/rppd.sym} 3340 3072 0 0 {name=RPREK14 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3340 3042 0 1 {name=l427 lab=k14}
C {lab_pin.sym} 3340 3102 0 1 {name=l428 lab=k15}
C {sg13g2_pr/rppd.sym} 40 3252 0 0 {name=RPREK15 w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 3222 0 1 {name=l429 lab=k15}
C {lab_pin.sym} 40 3282 0 1 {name=l430 lab=ken}
T {KICK leg enable} 0 3542 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 3638 0 0 {name=MKEN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 3608 0 1 {name=l431 lab=ken}
C {lab_pin.sym} 20 3638 0 0 {name=l432 lab=KICK}
C {lab_pin.sym} 60 3668 0 1 {name=l433 lab=ken2}
C {lab_pin.sym} 60 3638 0 1 {name=l434 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3638 0 0 {name=MKEN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3608 0 1 {name=l435 lab=ken2}
C {lab_pin.sym} 240 3638 0 0 {name=l436 lab=okb}
C {lab_pin.sym} 280 3668 0 1 {name=l437 lab=pen2}
C {lab_pin.sym} 280 3638 0 1 {name=l438 lab=VSS}
T {string end to VDD while off, so no node of
it floats} 560 3542 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3664 0 0 {name=MKCL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3694 0 1 {name=l439 lab=ken}
C {lab_pin.sym} 580 3664 0 0 {name=l440 lab=KICK}
C {lab_pin.sym} 620 3634 0 1 {name=l441 lab=VDD}
C {lab_pin.sym} 620 3664 0 1 {name=l442 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 3664 0 0 {name=MKCL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 3694 0 1 {name=l443 lab=ken}
C {lab_pin.sym} 800 3664 0 0 {name=l444 lab=okb}
C {lab_pin.sym} 840 3634 0 1 {name=l445 lab=VDD}
C {lab_pin.sym} 840 3664 0 1 {name=l446 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3664 0 0 {name=MKCL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3694 0 1 {name=l447 lab=ken}
C {lab_pin.sym} 1020 3664 0 0 {name=l448 lab=pdb}
C {lab_pin.sym} 1060 3634 0 1 {name=l449 lab=VDD}
C {lab_pin.sym} 1060 3664 0 1 {name=l450 lab=VDD}
T {kickb} 1340 3542 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 3638 0 0 {name=MKIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 3668 0 1 {name=l451 lab=kickb}
C {lab_pin.sym} 1360 3638 0 0 {name=l452 lab=KICK}
C {lab_pin.sym} 1400 3608 0 1 {name=l453 lab=VDD}
C {lab_pin.sym} 1400 3638 0 1 {name=l454 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3638 0 0 {name=MKIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3608 0 1 {name=l455 lab=kickb}
C {lab_pin.sym} 1580 3638 0 0 {name=l456 lab=KICK}
C {lab_pin.sym} 1620 3668 0 1 {name=l457 lab=VSS}
C {lab_pin.sym} 1620 3638 0 1 {name=l458 lab=VSS}
T {KICK leg onto pre, both halves since pre
sits mid-rail} 1900 3542 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 3664 0 0 {name=MKTG l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 3634 0 1 {name=l459 lab=prek}
C {lab_pin.sym} 1920 3664 0 0 {name=l460 lab=KICK}
C {lab_pin.sym} 1960 3694 0 1 {name=l461 lab=pre}
C {lab_pin.sym} 1960 3664 0 1 {name=l462 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 3664 0 0 {name=MKTGP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 3694 0 1 {name=l463 lab=prek}
C {lab_pin.sym} 2140 3664 0 0 {name=l464 lab=kickb}
C {lab_pin.sym} 2180 3634 0 1 {name=l465 lab=pre}
C {lab_pin.sym} 2180 3664 0 1 {name=l466 lab=VDD}
T {estimated wire loads} 2460 3542 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 3638 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2500 3608 0 1 {name=l467 lab=rep}
C {lab_pin.sym} 2500 3668 0 1 {name=l468 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2660 3638 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2660 3608 0 1 {name=l469 lab=out}
C {lab_pin.sym} 2660 3668 0 1 {name=l470 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2820 3638 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2820 3608 0 1 {name=l471 lab=xa}
C {lab_pin.sym} 2820 3668 0 1 {name=l472 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2980 3638 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2980 3608 0 1 {name=l473 lab=xr}
C {lab_pin.sym} 2980 3668 0 1 {name=l474 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3140 3638 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3140 3608 0 1 {name=l475 lab=tail}
C {lab_pin.sym} 3140 3668 0 1 {name=l476 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 3638 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3300 3608 0 1 {name=l477 lab=core_ok}
C {lab_pin.sym} 3300 3668 0 1 {name=l478 lab=VSS}
