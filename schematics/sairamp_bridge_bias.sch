v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdet}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=bias_en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=bridge_in}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ctiain}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdump}
C {iopin.sym} -400 320 0 0 {name=p9 lab=bolo_act}
C {iopin.sym} -400 360 0 0 {name=p10 lab=bolo_blind}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNM l=50u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=nkm}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {unit of the vbn diode, 1 uA} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MKM l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=gmc}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=nkm}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {keeps vdet off the LV sink} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPM l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=vdet}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=gmp}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=gmp}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdet}
T {L=4u: mirror unit, 1 uA} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 0 0 0 {name=MPK l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=gmp}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=gmc}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=gmc}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vdet}
T {cascode bias gmc one Vsg below gmp} 1100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 0 0 0 {name=MPX l=4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=vdet}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=gmp}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=xsk}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vdet}
T {20 units of MPM} 1420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPXC l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=xsk}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=gmc}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=gsk}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdet}
T {cascode: keeps drain steps off gmp} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MNX l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l25 lab=gsk}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=gsk}
C {lab_pin.sym} 220 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l28 lab=vss}
T {sink diode, strong inversion} 140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MNY l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l29 lab=gpa}
C {lab_pin.sym} 500 320 0 0 {name=l30 lab=gsk}
C {lab_pin.sym} 540 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l32 lab=vss}
T {20 uA sink, matches MNX} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=RA w=0.5e-6 l=145.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 290 0 0 {name=l33 lab=vdet}
C {lab_pin.sym} 840 350 0 0 {name=l34 lab=na}
T {20 uA: 1.5 V below vdet, 75k keeps gpa stiff} 780 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 320 0 0 {name=MRA l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 290 0 0 {name=l35 lab=na}
C {lab_pin.sym} 1140 320 0 0 {name=l36 lab=gpa}
C {lab_pin.sym} 1180 350 0 0 {name=l37 lab=gpa}
C {lab_pin.sym} 1180 320 0 0 {name=l38 lab=na}
T {4x MFA: replica at 20 uA} 1100 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 320 0 0 {name=MFA l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l39 lab=bolo_act}
C {lab_pin.sym} 1460 320 0 0 {name=l40 lab=gpa}
C {lab_pin.sym} 1500 350 0 0 {name=l41 lab=nfa}
C {lab_pin.sym} 1500 320 0 0 {name=l42 lab=bolo_act}
T {W/L=25: active follower, 5 uA} 1420 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 320 0 0 {name=MCA l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l43 lab=nfa}
C {lab_pin.sym} 1780 320 0 0 {name=l44 lab=gca}
C {lab_pin.sym} 1820 350 0 0 {name=l45 lab=ns}
C {lab_pin.sym} 1820 320 0 0 {name=l46 lab=nfa}
T {cascode, gate at sc so ctiain can reach 0.78 V} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 640 0 0 {name=MPB l=4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l47 lab=vdet}
C {lab_pin.sym} 180 640 0 0 {name=l48 lab=gmp}
C {lab_pin.sym} 220 670 0 0 {name=l49 lab=xnb}
C {lab_pin.sym} 220 640 0 0 {name=l50 lab=vdet}
T {20 units of MPM} 140 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=MPBC l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l51 lab=xnb}
C {lab_pin.sym} 500 640 0 0 {name=l52 lab=gmc}
C {lab_pin.sym} 540 670 0 0 {name=l53 lab=gnb}
C {lab_pin.sym} 540 640 0 0 {name=l54 lab=vdet}
T {cascode: keeps drain steps off gmp} 460 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=MRB l=4u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l55 lab=gnb}
C {lab_pin.sym} 820 640 0 0 {name=l56 lab=gnb}
C {lab_pin.sym} 860 670 0 0 {name=l57 lab=sb}
C {lab_pin.sym} 860 640 0 0 {name=l58 lab=vss}
T {4x MFB: replica at 20 uA} 780 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 640 0 0 {name=RB w=0.5e-6 l=12.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 610 0 0 {name=l59 lab=sb}
C {lab_pin.sym} 1160 670 0 0 {name=l60 lab=vss}
T {0.13 V blind bias} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 640 0 0 {name=CGB model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 610 0 0 {name=l61 lab=gnb}
C {lab_pin.sym} 1480 670 0 0 {name=l62 lab=vss}
T {2 pF: absorbs the MFB gate charge} 1420 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 640 0 0 {name=MFB l=4u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l63 lab=nfb}
C {lab_pin.sym} 1780 640 0 0 {name=l64 lab=gfb}
C {lab_pin.sym} 1820 670 0 0 {name=l65 lab=bolo_blind}
C {lab_pin.sym} 1820 640 0 0 {name=l66 lab=vss}
T {W/L=25: weak inversion for 0.15 V drain headroom, L=4u: gds} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=MCB l=8u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l67 lab=ns}
C {lab_pin.sym} 180 960 0 0 {name=l68 lab=vgc}
C {lab_pin.sym} 220 990 0 0 {name=l69 lab=nfb}
C {lab_pin.sym} 220 960 0 0 {name=l70 lab=vss}
T {L=8u: LV cascode in weak inversion, 0.1 V headroom} 140 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 960 0 0 {name=MPC l=4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l71 lab=vdet}
C {lab_pin.sym} 500 960 0 0 {name=l72 lab=gmp}
C {lab_pin.sym} 540 990 0 0 {name=l73 lab=xgc}
C {lab_pin.sym} 540 960 0 0 {name=l74 lab=vdet}
T {20 units of MPM} 460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=MPCC l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l75 lab=xgc}
C {lab_pin.sym} 820 960 0 0 {name=l76 lab=gmc}
C {lab_pin.sym} 860 990 0 0 {name=l77 lab=vgc}
C {lab_pin.sym} 860 960 0 0 {name=l78 lab=vdet}
T {cascode: keeps drain steps off gmp} 780 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 960 0 0 {name=MRC l=8u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 930 0 0 {name=l79 lab=vgc}
C {lab_pin.sym} 1140 960 0 0 {name=l80 lab=vgc}
C {lab_pin.sym} 1180 990 0 0 {name=l81 lab=sc}
C {lab_pin.sym} 1180 960 0 0 {name=l82 lab=vss}
T {4x MCB: replica at 20 uA} 1100 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 960 0 0 {name=RC w=0.5e-6 l=30.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 930 0 0 {name=l83 lab=sc}
C {lab_pin.sym} 1480 990 0 0 {name=l84 lab=vss}
T {MFB drain 0.18 V above its source} 1420 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 960 0 0 {name=CSC model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l85 lab=sc}
C {lab_pin.sym} 1800 990 0 0 {name=l86 lab=vss}
T {2 pF: absorbs the MCA gate step} 1740 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1280 0 0 {name=CGC model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1250 0 0 {name=l87 lab=vgc}
C {lab_pin.sym} 200 1310 0 0 {name=l88 lab=vss}
T {2 pF: holds vgc while nfb moves} 140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1280 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1250 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 500 1280 0 0 {name=l90 lab=bias_en}
C {lab_pin.sym} 540 1310 0 0 {name=l91 lab=en_b}
C {lab_pin.sym} 540 1280 0 0 {name=l92 lab=vdd}
T {minimum inverter} 460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1280 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 0 {name=l93 lab=en_b}
C {lab_pin.sym} 820 1280 0 0 {name=l94 lab=bias_en}
C {lab_pin.sym} 860 1310 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 860 1280 0 0 {name=l96 lab=vss}
T {minimum inverter} 780 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1280 0 0 {name=MLN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l97 lab=ls_b}
C {lab_pin.sym} 1140 1280 0 0 {name=l98 lab=bias_en}
C {lab_pin.sym} 1180 1310 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1180 1280 0 0 {name=l100 lab=vss}
T {level shifter, beats MLP2} 1100 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1280 0 0 {name=MLN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1250 0 0 {name=l101 lab=ls}
C {lab_pin.sym} 1460 1280 0 0 {name=l102 lab=en_b}
C {lab_pin.sym} 1500 1310 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1500 1280 0 0 {name=l104 lab=vss}
T {level shifter, beats MLP1} 1420 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1280 0 0 {name=MLP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 0 {name=l105 lab=vdet}
C {lab_pin.sym} 1780 1280 0 0 {name=l106 lab=ls}
C {lab_pin.sym} 1820 1310 0 0 {name=l107 lab=ls_b}
C {lab_pin.sym} 1820 1280 0 0 {name=l108 lab=vdet}
T {weak pull-up} 1740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=MLP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l109 lab=vdet}
C {lab_pin.sym} 180 1600 0 0 {name=l110 lab=ls_b}
C {lab_pin.sym} 220 1630 0 0 {name=l111 lab=ls}
C {lab_pin.sym} 220 1600 0 0 {name=l112 lab=vdet}
T {weak pull-up} 140 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1600 0 0 {name=MUA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l113 lab=vdet}
C {lab_pin.sym} 500 1600 0 0 {name=l114 lab=ls}
C {lab_pin.sym} 540 1630 0 0 {name=l115 lab=gca}
C {lab_pin.sym} 540 1600 0 0 {name=l116 lab=vdet}
T {off: MCA gate to vdet, minimum} 460 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=MPA l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l117 lab=gca}
C {lab_pin.sym} 820 1600 0 0 {name=l118 lab=ls}
C {lab_pin.sym} 860 1630 0 0 {name=l119 lab=sc}
C {lab_pin.sym} 860 1600 0 0 {name=l120 lab=vss}
T {on: MCA gate to sc, 1u for low Ron} 780 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1600 0 0 {name=MGB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 0 {name=l121 lab=gfb}
C {lab_pin.sym} 1140 1600 0 0 {name=l122 lab=ls}
C {lab_pin.sym} 1180 1630 0 0 {name=l123 lab=gnb}
C {lab_pin.sym} 1180 1600 0 0 {name=l124 lab=vss}
T {on: MFB gate to gnb, 1u for low Ron} 1100 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1600 0 0 {name=MGD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l125 lab=gfb}
C {lab_pin.sym} 1460 1600 0 0 {name=l126 lab=ls_b}
C {lab_pin.sym} 1500 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1500 1600 0 0 {name=l128 lab=vss}
T {off: MFB gate to vss, HV leakage} 1420 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1780 1600 0 0 {name=l130 lab=bridge_in}
C {lab_pin.sym} 1820 1630 0 0 {name=l131 lab=br_b}
C {lab_pin.sym} 1820 1600 0 0 {name=l132 lab=vdd}
T {minimum inverter} 1740 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1920 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1890 0 0 {name=l133 lab=br_b}
C {lab_pin.sym} 180 1920 0 0 {name=l134 lab=bridge_in}
C {lab_pin.sym} 220 1950 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 220 1920 0 0 {name=l136 lab=vss}
T {minimum inverter} 140 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1920 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1890 0 0 {name=l137 lab=ctiain}
C {lab_pin.sym} 500 1920 0 0 {name=l138 lab=bridge_in}
C {lab_pin.sym} 540 1950 0 0 {name=l139 lab=ns}
C {lab_pin.sym} 540 1920 0 0 {name=l140 lab=vss}
T {minimum: ns under 10 fF} 460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1920 0 0 {name=MSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 0 {name=l141 lab=ns}
C {lab_pin.sym} 820 1920 0 0 {name=l142 lab=br_b}
C {lab_pin.sym} 860 1950 0 0 {name=l143 lab=ctiain}
C {lab_pin.sym} 860 1920 0 0 {name=l144 lab=vdd}
T {minimum: ns under 10 fF} 780 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1920 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1890 0 0 {name=l145 lab=vdump}
C {lab_pin.sym} 1140 1920 0 0 {name=l146 lab=br_b}
C {lab_pin.sym} 1180 1950 0 0 {name=l147 lab=ns}
C {lab_pin.sym} 1180 1920 0 0 {name=l148 lab=vss}
T {matched to MSN1} 1100 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1920 0 0 {name=MSP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1890 0 0 {name=l149 lab=ns}
C {lab_pin.sym} 1460 1920 0 0 {name=l150 lab=bridge_in}
C {lab_pin.sym} 1500 1950 0 0 {name=l151 lab=vdump}
C {lab_pin.sym} 1500 1920 0 0 {name=l152 lab=vdd}
T {matched to MSP1} 1420 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1920 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1890 0 0 {name=l153 lab=ns}
C {lab_pin.sym} 1800 1950 0 0 {name=l154 lab=vss}
T {wire estimate} 1740 1980 0 0 0.2 0.2 {}
