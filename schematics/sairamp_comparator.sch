v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=clk}
C {opin.sym} -400 -300 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=ibias}
C {opin.sym} -400 -260 0 0 {name=p7 lab=pre1}
C {opin.sym} -400 -240 0 0 {name=p8 lab=pre2}
C {opin.sym} -400 -220 0 0 {name=p9 lab=x1}
C {opin.sym} -400 -200 0 0 {name=p10 lab=x2}
C {opin.sym} -400 -180 0 0 {name=p11 lab=o1}
C {opin.sym} -400 -160 0 0 {name=p12 lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB w=8u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {diode for the 1 uA bias sink, eight 1 um fingers so that MPN and MPC take an eighth} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPN w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=nbias}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
T {an eighth of MPB, 0.125 uA into nbias} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=nbias}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
T {reference of the tail, 2 um fingers as in MNT} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNT w=64u l=2u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
T {32 fingers, 5 uA at tt; wide, so it needs little drain voltage at 0.55 V in} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPC w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vcas}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vdd}
T {0.125 uA for the cascode bias} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNCB w=0.5u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=vcas}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=vcas}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vss}
T {long and narrow, a strong-inversion VGS above the tail, so the pair keeps its drain voltage at any input level} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNK1 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l24 lab=pre1}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=vcas}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=d1}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
T {cascode in weak inversion; the pair alone held the gain at 16} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNK2 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l28 lab=pre2}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=vcas}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=d2}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vss}
T {cascode in weak inversion; the pair alone held the gain at 16} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN1 w=40u l=6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l32 lab=d1}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vss}
T {240 um2, 0.36 mV of pair offset; weak inversion for the most gm per uA, so the least noise} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN2 w=40u l=6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l36 lab=d2}
C {lab_pin.sym} 880 200 0 0 {name=l37 lab=inn}
C {lab_pin.sym} 920 230 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vss}
T {240 um2, 0.36 mV of pair offset; weak inversion for the most gm per uA, so the least noise} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP1 w=13u l=2u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l41 lab=pre1}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=pre1}
C {lab_pin.sym} 1220 200 0 1 {name=l43 lab=vdd}
T {diode load, 26 um2; its gm is 0.4 of the pair's, so is its share of the offset} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP2 w=13u l=2u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l45 lab=pre2}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=pre2}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vdd}
T {diode load, 26 um2; its gm is 0.4 of the pair's, so is its share of the offset} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP3 w=12u l=2u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=pre2}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=pre1}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vdd}
T {12/13 of the diode: gain about 25 with the cascodes; the load gates set the bandwidth} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP4 w=12u l=2u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l53 lab=pre1}
C {lab_pin.sym} 320 430 0 1 {name=l54 lab=pre2}
C {lab_pin.sym} 320 400 0 1 {name=l55 lab=vdd}
T {12/13 of the diode: gain about 25 with the cascodes; the load gates set the bandwidth} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNC w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l56 lab=lat}
C {lab_pin.sym} 580 400 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 620 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l59 lab=vss}
T {long: limits the latch current so MNL1 and MNL2 integrate in moderate inversion, for latch noise} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNL1 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l60 lab=x1}
C {lab_pin.sym} 880 400 0 0 {name=l61 lab=pre2}
C {lab_pin.sym} 920 430 0 1 {name=l62 lab=lat}
C {lab_pin.sym} 920 400 0 1 {name=l63 lab=vss}
T {2 um2: 3.9 mV of latch offset, 0.15 mV at the input; moderate inversion for latch noise} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNL2 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l64 lab=x2}
C {lab_pin.sym} 1180 400 0 0 {name=l65 lab=pre1}
C {lab_pin.sym} 1220 430 0 1 {name=l66 lab=lat}
C {lab_pin.sym} 1220 400 0 1 {name=l67 lab=vss}
T {2 um2: 3.9 mV of latch offset, 0.15 mV at the input; moderate inversion for latch noise} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNX1 w=1u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l68 lab=o1}
C {lab_pin.sym} 1480 400 0 0 {name=l69 lab=o2}
C {lab_pin.sym} 1520 430 0 1 {name=l70 lab=x1}
C {lab_pin.sym} 1520 400 0 1 {name=l71 lab=vss}
T {longer than minimum for matching} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNX2 w=1u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l72 lab=o2}
C {lab_pin.sym} -20 600 0 0 {name=l73 lab=o1}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=x2}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=vss}
T {longer than minimum for matching} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPX1 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l77 lab=o2}
C {lab_pin.sym} 320 630 0 1 {name=l78 lab=o1}
C {lab_pin.sym} 320 600 0 1 {name=l79 lab=vdd}
T {longer than minimum for matching} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPX2 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l81 lab=o1}
C {lab_pin.sym} 620 630 0 1 {name=l82 lab=o2}
C {lab_pin.sym} 620 600 0 1 {name=l83 lab=vdd}
T {longer than minimum for matching} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPR1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 920 630 0 1 {name=l86 lab=o1}
C {lab_pin.sym} 920 600 0 1 {name=l87 lab=vdd}
T {precharge, small so that the latch nodes stay light} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPR2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 1220 630 0 1 {name=l90 lab=o2}
C {lab_pin.sym} 1220 600 0 1 {name=l91 lab=vdd}
T {precharge, small so that the latch nodes stay light} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPR3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l93 lab=clk}
C {lab_pin.sym} 1520 630 0 1 {name=l94 lab=x1}
C {lab_pin.sym} 1520 600 0 1 {name=l95 lab=vdd}
T {precharge, small so that the latch nodes stay light} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPR4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l97 lab=clk}
C {lab_pin.sym} 20 830 0 1 {name=l98 lab=x2}
C {lab_pin.sym} 20 800 0 1 {name=l99 lab=vdd}
T {precharge, small so that the latch nodes stay light} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPA1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l101 lab=o1}
C {lab_pin.sym} 320 830 0 1 {name=l102 lab=set}
C {lab_pin.sym} 320 800 0 1 {name=l103 lab=vdd}
T {inverter, equal load on o1 and o2} 360 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNA1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l104 lab=set}
C {lab_pin.sym} 580 800 0 0 {name=l105 lab=o1}
C {lab_pin.sym} 620 830 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l107 lab=vss}
T {inverter, equal load on o1 and o2} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MPA2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l109 lab=o2}
C {lab_pin.sym} 920 830 0 1 {name=l110 lab=reset}
C {lab_pin.sym} 920 800 0 1 {name=l111 lab=vdd}
T {inverter, equal load on o1 and o2} 960 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNA2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l112 lab=reset}
C {lab_pin.sym} 1180 800 0 0 {name=l113 lab=o2}
C {lab_pin.sym} 1220 830 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l115 lab=vss}
T {inverter, equal load on o1 and o2} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPS1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l117 lab=reset}
C {lab_pin.sym} 1520 830 0 1 {name=l118 lab=s1}
C {lab_pin.sym} 1520 800 0 1 {name=l119 lab=vdd}
T {NOR latch; two pMOS in series, four times the nMOS width} 1560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPS2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l120 lab=s1}
C {lab_pin.sym} -20 1000 0 0 {name=l121 lab=out_n}
C {lab_pin.sym} 20 1030 0 1 {name=l122 lab=out}
C {lab_pin.sym} 20 1000 0 1 {name=l123 lab=vdd}
T {NOR latch; two pMOS in series, four times the nMOS width} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l124 lab=out}
C {lab_pin.sym} 280 1000 0 0 {name=l125 lab=reset}
C {lab_pin.sym} 320 1030 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l127 lab=vss}
T {NOR latch, minimum width} 360 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l128 lab=out}
C {lab_pin.sym} 580 1000 0 0 {name=l129 lab=out_n}
C {lab_pin.sym} 620 1030 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l131 lab=vss}
T {NOR latch, minimum width} 660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPS3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l133 lab=set}
C {lab_pin.sym} 920 1030 0 1 {name=l134 lab=s2}
C {lab_pin.sym} 920 1000 0 1 {name=l135 lab=vdd}
T {NOR latch; two pMOS in series, four times the nMOS width} 960 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPS4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l136 lab=s2}
C {lab_pin.sym} 1180 1000 0 0 {name=l137 lab=out}
C {lab_pin.sym} 1220 1030 0 1 {name=l138 lab=out_n}
C {lab_pin.sym} 1220 1000 0 1 {name=l139 lab=vdd}
T {NOR latch; two pMOS in series, four times the nMOS width} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l140 lab=out_n}
C {lab_pin.sym} 1480 1000 0 0 {name=l141 lab=set}
C {lab_pin.sym} 1520 1030 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l143 lab=vss}
T {NOR latch, minimum width} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNS4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l144 lab=out_n}
C {lab_pin.sym} -20 1200 0 0 {name=l145 lab=out}
C {lab_pin.sym} 20 1230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l147 lab=vss}
T {NOR latch, minimum width} 60 1240 0 0 0.2 0.2 {}
