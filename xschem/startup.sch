v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=pgate}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=a}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=KICK}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=pd}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCOPY w=2.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=rep}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VDD}
T {one eighth of a mirror device, same L} 50 -40 0 0 0.15 0.15 {}
T {replica 72 rppd units, 0.87 of 8 times R2 so a dead core reads below a} 50 80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=RREP0 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l12 lab=rep}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=r1}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=RREP1 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l14 lab=r1}
C {lab_pin.sym} 0 310 0 0 {name=l15 lab=r2}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=RREP2 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l16 lab=r2}
C {lab_pin.sym} 0 450 0 0 {name=l17 lab=r3}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RREP3 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l18 lab=r3}
C {lab_pin.sym} 0 590 0 0 {name=l19 lab=r4}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RREP4 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l20 lab=r4}
C {lab_pin.sym} 0 730 0 0 {name=l21 lab=r5}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=RREP5 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l22 lab=r5}
C {lab_pin.sym} 0 870 0 0 {name=l23 lab=r6}
C {sg13g2_pr/rppd.sym} 0 980 0 0 {name=RREP6 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l24 lab=r6}
C {lab_pin.sym} 0 1010 0 0 {name=l25 lab=r7}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=RREP7 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l26 lab=r7}
C {lab_pin.sym} 0 1150 0 0 {name=l27 lab=r8}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=RREP8 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 1230 0 0 {name=l28 lab=r8}
C {lab_pin.sym} 0 1290 0 0 {name=l29 lab=r9}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RREP9 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l30 lab=r9}
C {lab_pin.sym} 0 1430 0 0 {name=l31 lab=r10}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RREP10 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l32 lab=r10}
C {lab_pin.sym} 420 30 0 1 {name=l33 lab=r11}
C {sg13g2_pr/rppd.sym} 420 140 0 0 {name=RREP11 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l34 lab=r11}
C {lab_pin.sym} 420 170 0 1 {name=l35 lab=r12}
C {sg13g2_pr/rppd.sym} 420 280 0 0 {name=RREP12 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l36 lab=r12}
C {lab_pin.sym} 420 310 0 1 {name=l37 lab=r13}
C {sg13g2_pr/rppd.sym} 420 420 0 0 {name=RREP13 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l38 lab=r13}
C {lab_pin.sym} 420 450 0 1 {name=l39 lab=r14}
C {sg13g2_pr/rppd.sym} 420 560 0 0 {name=RREP14 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l40 lab=r14}
C {lab_pin.sym} 420 590 0 1 {name=l41 lab=r15}
C {sg13g2_pr/rppd.sym} 420 700 0 0 {name=RREP15 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l42 lab=r15}
C {lab_pin.sym} 420 730 0 1 {name=l43 lab=r16}
C {sg13g2_pr/rppd.sym} 420 840 0 0 {name=RREP16 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l44 lab=r16}
C {lab_pin.sym} 420 870 0 1 {name=l45 lab=r17}
C {sg13g2_pr/rppd.sym} 420 980 0 0 {name=RREP17 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l46 lab=r17}
C {lab_pin.sym} 420 1010 0 1 {name=l47 lab=r18}
C {sg13g2_pr/rppd.sym} 420 1120 0 0 {name=RREP18 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l48 lab=r18}
C {lab_pin.sym} 420 1150 0 1 {name=l49 lab=r19}
C {sg13g2_pr/rppd.sym} 420 1260 0 0 {name=RREP19 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l50 lab=r19}
C {lab_pin.sym} 420 1290 0 1 {name=l51 lab=r20}
C {sg13g2_pr/rppd.sym} 420 1400 0 0 {name=RREP20 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l52 lab=r20}
C {lab_pin.sym} 420 1430 0 1 {name=l53 lab=r21}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RREP21 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l54 lab=r21}
C {lab_pin.sym} 840 30 0 1 {name=l55 lab=r22}
C {sg13g2_pr/rppd.sym} 840 140 0 0 {name=RREP22 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 110 0 1 {name=l56 lab=r22}
C {lab_pin.sym} 840 170 0 1 {name=l57 lab=r23}
C {sg13g2_pr/rppd.sym} 840 280 0 0 {name=RREP23 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 250 0 1 {name=l58 lab=r23}
C {lab_pin.sym} 840 310 0 1 {name=l59 lab=r24}
C {sg13g2_pr/rppd.sym} 840 420 0 0 {name=RREP24 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 390 0 1 {name=l60 lab=r24}
C {lab_pin.sym} 840 450 0 1 {name=l61 lab=r25}
C {sg13g2_pr/rppd.sym} 840 560 0 0 {name=RREP25 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 530 0 1 {name=l62 lab=r25}
C {lab_pin.sym} 840 590 0 1 {name=l63 lab=r26}
C {sg13g2_pr/rppd.sym} 840 700 0 0 {name=RREP26 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 670 0 1 {name=l64 lab=r26}
C {lab_pin.sym} 840 730 0 1 {name=l65 lab=r27}
C {sg13g2_pr/rppd.sym} 840 840 0 0 {name=RREP27 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 810 0 1 {name=l66 lab=r27}
C {lab_pin.sym} 840 870 0 1 {name=l67 lab=r28}
C {sg13g2_pr/rppd.sym} 840 980 0 0 {name=RREP28 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 950 0 1 {name=l68 lab=r28}
C {lab_pin.sym} 840 1010 0 1 {name=l69 lab=r29}
C {sg13g2_pr/rppd.sym} 840 1120 0 0 {name=RREP29 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 1090 0 1 {name=l70 lab=r29}
C {lab_pin.sym} 840 1150 0 1 {name=l71 lab=r30}
C {sg13g2_pr/rppd.sym} 840 1260 0 0 {name=RREP30 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 1230 0 1 {name=l72 lab=r30}
C {lab_pin.sym} 840 1290 0 1 {name=l73 lab=r31}
C {sg13g2_pr/rppd.sym} 840 1400 0 0 {name=RREP31 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 840 1370 0 1 {name=l74 lab=r31}
C {lab_pin.sym} 840 1430 0 1 {name=l75 lab=r32}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RREP32 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l76 lab=r32}
C {lab_pin.sym} 1260 30 0 1 {name=l77 lab=r33}
C {sg13g2_pr/rppd.sym} 1260 140 0 0 {name=RREP33 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 110 0 1 {name=l78 lab=r33}
C {lab_pin.sym} 1260 170 0 1 {name=l79 lab=r34}
C {sg13g2_pr/rppd.sym} 1260 280 0 0 {name=RREP34 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 250 0 1 {name=l80 lab=r34}
C {lab_pin.sym} 1260 310 0 1 {name=l81 lab=r35}
C {sg13g2_pr/rppd.sym} 1260 420 0 0 {name=RREP35 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l82 lab=r35}
C {lab_pin.sym} 1260 450 0 1 {name=l83 lab=r36}
C {sg13g2_pr/rppd.sym} 1260 560 0 0 {name=RREP36 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 530 0 1 {name=l84 lab=r36}
C {lab_pin.sym} 1260 590 0 1 {name=l85 lab=r37}
C {sg13g2_pr/rppd.sym} 1260 700 0 0 {name=RREP37 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 670 0 1 {name=l86 lab=r37}
C {lab_pin.sym} 1260 730 0 1 {name=l87 lab=r38}
C {sg13g2_pr/rppd.sym} 1260 840 0 0 {name=RREP38 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 810 0 1 {name=l88 lab=r38}
C {lab_pin.sym} 1260 870 0 1 {name=l89 lab=r39}
C {sg13g2_pr/rppd.sym} 1260 980 0 0 {name=RREP39 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 950 0 1 {name=l90 lab=r39}
C {lab_pin.sym} 1260 1010 0 1 {name=l91 lab=r40}
C {sg13g2_pr/rppd.sym} 1260 1120 0 0 {name=RREP40 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 1090 0 1 {name=l92 lab=r40}
C {lab_pin.sym} 1260 1150 0 1 {name=l93 lab=r41}
C {sg13g2_pr/rppd.sym} 1260 1260 0 0 {name=RREP41 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 1230 0 1 {name=l94 lab=r41}
C {lab_pin.sym} 1260 1290 0 1 {name=l95 lab=r42}
C {sg13g2_pr/rppd.sym} 1260 1400 0 0 {name=RREP42 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 1 {name=l96 lab=r42}
C {lab_pin.sym} 1260 1430 0 1 {name=l97 lab=r43}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RREP43 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l98 lab=r43}
C {lab_pin.sym} 1680 30 0 1 {name=l99 lab=r44}
C {sg13g2_pr/rppd.sym} 1680 140 0 0 {name=RREP44 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 110 0 1 {name=l100 lab=r44}
C {lab_pin.sym} 1680 170 0 1 {name=l101 lab=r45}
C {sg13g2_pr/rppd.sym} 1680 280 0 0 {name=RREP45 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 250 0 1 {name=l102 lab=r45}
C {lab_pin.sym} 1680 310 0 1 {name=l103 lab=r46}
C {sg13g2_pr/rppd.sym} 1680 420 0 0 {name=RREP46 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 390 0 1 {name=l104 lab=r46}
C {lab_pin.sym} 1680 450 0 1 {name=l105 lab=r47}
C {sg13g2_pr/rppd.sym} 1680 560 0 0 {name=RREP47 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 530 0 1 {name=l106 lab=r47}
C {lab_pin.sym} 1680 590 0 1 {name=l107 lab=r48}
C {sg13g2_pr/rppd.sym} 1680 700 0 0 {name=RREP48 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 670 0 1 {name=l108 lab=r48}
C {lab_pin.sym} 1680 730 0 1 {name=l109 lab=r49}
C {sg13g2_pr/rppd.sym} 1680 840 0 0 {name=RREP49 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 810 0 1 {name=l110 lab=r49}
C {lab_pin.sym} 1680 870 0 1 {name=l111 lab=r50}
C {sg13g2_pr/rppd.sym} 1680 980 0 0 {name=RREP50 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 950 0 1 {name=l112 lab=r50}
C {lab_pin.sym} 1680 1010 0 1 {name=l113 lab=r51}
C {sg13g2_pr/rppd.sym} 1680 1120 0 0 {name=RREP51 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 1090 0 1 {name=l114 lab=r51}
C {lab_pin.sym} 1680 1150 0 1 {name=l115 lab=r52}
C {sg13g2_pr/rppd.sym} 1680 1260 0 0 {name=RREP52 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 1230 0 1 {name=l116 lab=r52}
C {lab_pin.sym} 1680 1290 0 1 {name=l117 lab=r53}
C {sg13g2_pr/rppd.sym} 1680 1400 0 0 {name=RREP53 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 1 {name=l118 lab=r53}
C {lab_pin.sym} 1680 1430 0 1 {name=l119 lab=r54}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RREP54 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l120 lab=r54}
C {lab_pin.sym} 2100 30 0 1 {name=l121 lab=r55}
C {sg13g2_pr/rppd.sym} 2100 140 0 0 {name=RREP55 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 110 0 1 {name=l122 lab=r55}
C {lab_pin.sym} 2100 170 0 1 {name=l123 lab=r56}
C {sg13g2_pr/rppd.sym} 2100 280 0 0 {name=RREP56 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 250 0 1 {name=l124 lab=r56}
C {lab_pin.sym} 2100 310 0 1 {name=l125 lab=r57}
C {sg13g2_pr/rppd.sym} 2100 420 0 0 {name=RREP57 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l126 lab=r57}
C {lab_pin.sym} 2100 450 0 1 {name=l127 lab=r58}
C {sg13g2_pr/rppd.sym} 2100 560 0 0 {name=RREP58 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 530 0 1 {name=l128 lab=r58}
C {lab_pin.sym} 2100 590 0 1 {name=l129 lab=r59}
C {sg13g2_pr/rppd.sym} 2100 700 0 0 {name=RREP59 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 670 0 1 {name=l130 lab=r59}
C {lab_pin.sym} 2100 730 0 1 {name=l131 lab=r60}
C {sg13g2_pr/rppd.sym} 2100 840 0 0 {name=RREP60 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 810 0 1 {name=l132 lab=r60}
C {lab_pin.sym} 2100 870 0 1 {name=l133 lab=r61}
C {sg13g2_pr/rppd.sym} 2100 980 0 0 {name=RREP61 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 950 0 1 {name=l134 lab=r61}
C {lab_pin.sym} 2100 1010 0 1 {name=l135 lab=r62}
C {sg13g2_pr/rppd.sym} 2100 1120 0 0 {name=RREP62 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 1 {name=l136 lab=r62}
C {lab_pin.sym} 2100 1150 0 1 {name=l137 lab=r63}
C {sg13g2_pr/rppd.sym} 2100 1260 0 0 {name=RREP63 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 1 {name=l138 lab=r63}
C {lab_pin.sym} 2100 1290 0 1 {name=l139 lab=r64}
C {sg13g2_pr/rppd.sym} 2100 1400 0 0 {name=RREP64 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l140 lab=r64}
C {lab_pin.sym} 2100 1430 0 1 {name=l141 lab=r65}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=RREP65 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l142 lab=r65}
C {lab_pin.sym} 2520 30 0 1 {name=l143 lab=r66}
C {sg13g2_pr/rppd.sym} 2520 140 0 0 {name=RREP66 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2520 110 0 1 {name=l144 lab=r66}
C {lab_pin.sym} 2520 170 0 1 {name=l145 lab=r67}
C {sg13g2_pr/rppd.sym} 2520 280 0 0 {name=RREP67 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2520 250 0 1 {name=l146 lab=r67}
C {lab_pin.sym} 2520 310 0 1 {name=l147 lab=r68}
C {sg13g2_pr/rppd.sym} 2520 420 0 0 {name=RREP68 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2520 390 0 1 {name=l148 lab=r68}
C {lab_pin.sym} 2520 450 0 1 {name=l149 lab=r69}
C {sg13g2_pr/rppd.sym} 2520 560 0 0 {name=RREP69 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2520 530 0 1 {name=l150 lab=r69}
C {lab_pin.sym} 2520 590 0 1 {name=l151 lab=r70}
C {sg13g2_pr/rppd.sym} 2520 700 0 0 {name=RREP70 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2520 670 0 1 {name=l152 lab=r70}
C {lab_pin.sym} 2520 730 0 1 {name=l153 lab=r71}
C {sg13g2_pr/rppd.sym} 2520 840 0 0 {name=RREP71 w=0.5u l=85u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2520 810 0 1 {name=l154 lab=r71}
C {lab_pin.sym} 2520 870 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=MRCL w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l156 lab=rep}
C {lab_pin.sym} 2920 0 0 1 {name=l157 lab=pd}
C {lab_pin.sym} 2960 30 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 2960 0 0 1 {name=l159 lab=VSS}
T {replica clamp in power-down} 2990 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 140 0 0 {name=MBIAS w=0.3u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 170 0 1 {name=l160 lab=nb}
C {lab_pin.sym} 2920 140 0 1 {name=l161 lab=pgate}
C {lab_pin.sym} 2960 110 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 2960 140 0 1 {name=l163 lab=VDD}
T {tail copy near 30 nA} 2990 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 280 0 0 {name=MNB w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 250 0 1 {name=l164 lab=nb}
C {lab_pin.sym} 2920 280 0 1 {name=l165 lab=nb}
C {lab_pin.sym} 2960 310 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 2960 280 0 1 {name=l167 lab=VSS}
T {tail mirror, long L} 2990 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 420 0 0 {name=MNT w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 390 0 1 {name=l168 lab=tail}
C {lab_pin.sym} 2920 420 0 1 {name=l169 lab=nb}
C {lab_pin.sym} 2960 450 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 2960 420 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 560 0 0 {name=MNA w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 530 0 1 {name=l172 lab=xa}
C {lab_pin.sym} 2920 560 0 1 {name=l173 lab=a}
C {lab_pin.sym} 2960 590 0 1 {name=l174 lab=tail}
C {lab_pin.sym} 2960 560 0 1 {name=l175 lab=VSS}
T {input pair, weak inversion, gate only on a} 2990 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 700 0 0 {name=MNR w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 670 0 1 {name=l176 lab=xr}
C {lab_pin.sym} 2920 700 0 1 {name=l177 lab=rep}
C {lab_pin.sym} 2960 730 0 1 {name=l178 lab=tail}
C {lab_pin.sym} 2960 700 0 1 {name=l179 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 840 0 0 {name=MPA w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 870 0 1 {name=l180 lab=xa}
C {lab_pin.sym} 2920 840 0 1 {name=l181 lab=xa}
C {lab_pin.sym} 2960 810 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 2960 840 0 1 {name=l183 lab=VDD}
T {load diodes} 2990 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 980 0 0 {name=MPR w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1010 0 1 {name=l184 lab=xr}
C {lab_pin.sym} 2920 980 0 1 {name=l185 lab=xr}
C {lab_pin.sym} 2960 950 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 2960 980 0 1 {name=l187 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1120 0 0 {name=MPA2 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1150 0 1 {name=l188 lab=out}
C {lab_pin.sym} 2920 1120 0 1 {name=l189 lab=xa}
C {lab_pin.sym} 2960 1090 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 2960 1120 0 1 {name=l191 lab=VDD}
T {a side sources into out} 2990 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1260 0 0 {name=MPR2 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1290 0 1 {name=l192 lab=xm}
C {lab_pin.sym} 2920 1260 0 1 {name=l193 lab=xr}
C {lab_pin.sym} 2960 1230 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 2960 1260 0 1 {name=l195 lab=VDD}
T {rep side mirrored down} 2990 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1400 0 0 {name=MNM w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1370 0 1 {name=l196 lab=xm}
C {lab_pin.sym} 2920 1400 0 1 {name=l197 lab=xm}
C {lab_pin.sym} 2960 1430 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 2960 1400 0 1 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 0 {name=MNM2 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 1 {name=l200 lab=out}
C {lab_pin.sym} 3340 0 0 1 {name=l201 lab=xm}
C {lab_pin.sym} 3380 30 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 3380 0 0 1 {name=l203 lab=VSS}
T {rep side sinks from out} 3410 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 0 0 0 {name=MPE w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 30 0 1 {name=l204 lab=pu}
C {lab_pin.sym} 3760 0 0 1 {name=l205 lab=pd}
C {lab_pin.sym} 3800 -30 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 3800 0 0 1 {name=l207 lab=VDD}
T {off in power-down} 3830 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 140 0 0 {name=MPU w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 170 0 1 {name=l208 lab=out}
C {lab_pin.sym} 3760 140 0 1 {name=l209 lab=rep}
C {lab_pin.sym} 3800 110 0 1 {name=l210 lab=pu}
C {lab_pin.sym} 3800 140 0 1 {name=l211 lab=VDD}
T {weak pull-up, fades as rep rises} 3830 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 280 0 0 {name=MOCL w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 250 0 1 {name=l212 lab=out}
C {lab_pin.sym} 3760 280 0 1 {name=l213 lab=pd}
C {lab_pin.sym} 3800 310 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 3800 280 0 1 {name=l215 lab=VSS}
T {holds start-up off in power-down} 3830 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 420 0 0 {name=MIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 450 0 1 {name=l216 lab=x}
C {lab_pin.sym} 3760 420 0 1 {name=l217 lab=out}
C {lab_pin.sym} 3800 390 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 3800 420 0 1 {name=l219 lab=VDD}
T {lifts x to VDD once running} 3830 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 560 0 0 {name=MIN w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 530 0 1 {name=l220 lab=x}
C {lab_pin.sym} 3760 560 0 1 {name=l221 lab=out}
C {lab_pin.sym} 3800 590 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 3800 560 0 1 {name=l223 lab=VSS}
T {long L sets the pull near 5 uA so the amplifier takes over} 3830 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 700 0 0 {name=MPD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 670 0 1 {name=l224 lab=pgate}
C {lab_pin.sym} 3760 700 0 1 {name=l225 lab=out}
C {lab_pin.sym} 3800 730 0 1 {name=l226 lab=x}
C {lab_pin.sym} 3800 700 0 1 {name=l227 lab=VSS}
T {source at VDD when off so pgate sees no leakage} 3830 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 840 0 0 {name=MKA w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 810 0 1 {name=l228 lab=pgate}
C {lab_pin.sym} 3760 840 0 1 {name=l229 lab=out}
C {lab_pin.sym} 3800 870 0 1 {name=l230 lab=y}
C {lab_pin.sym} 3800 840 0 1 {name=l231 lab=VSS}
T {wide kick leg} 3830 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 980 0 0 {name=MKB w=0.6u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 950 0 1 {name=l232 lab=y}
C {lab_pin.sym} 3760 980 0 1 {name=l233 lab=KICK}
C {lab_pin.sym} 3800 1010 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 3800 980 0 1 {name=l235 lab=VSS}
T {kick pull near twice the normal one} 3830 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1120 0 0 {name=MKP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 1150 0 1 {name=l236 lab=k1}
C {lab_pin.sym} 3760 1120 0 1 {name=l237 lab=out}
C {lab_pin.sym} 3800 1090 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} 3800 1120 0 1 {name=l239 lab=VDD}
T {holds y at VDD when idle} 3830 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1260 0 0 {name=MKP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 1290 0 1 {name=l240 lab=y}
C {lab_pin.sym} 3760 1260 0 1 {name=l241 lab=KICK}
C {lab_pin.sym} 3800 1230 0 1 {name=l242 lab=k1}
C {lab_pin.sym} 3800 1260 0 1 {name=l243 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 3780 1400 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3780 1370 0 1 {name=l244 lab=rep}
C {lab_pin.sym} 3780 1430 0 1 {name=l245 lab=VSS}
T {wire load} 3830 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 1 {name=l246 lab=out}
C {lab_pin.sym} 4200 30 0 1 {name=l247 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 140 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 110 0 1 {name=l248 lab=x}
C {lab_pin.sym} 4200 170 0 1 {name=l249 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 280 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 250 0 1 {name=l250 lab=xa}
C {lab_pin.sym} 4200 310 0 1 {name=l251 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 420 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 390 0 1 {name=l252 lab=xr}
C {lab_pin.sym} 4200 450 0 1 {name=l253 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 560 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 530 0 1 {name=l254 lab=tail}
C {lab_pin.sym} 4200 590 0 1 {name=l255 lab=VSS}
