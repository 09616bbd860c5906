v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=iref}
C {opin.sym} -400 120 0 0 {name=p4 lab=vref}
C {opin.sym} -400 140 0 0 {name=p4f lab=vref_f}
C {opin.sym} -400 160 0 0 {name=p5 lab=vth}
C {opin.sym} -400 200 0 0 {name=p6 lab=vhold}
C {opin.sym} -400 220 0 0 {name=p6c lab=vhc}
C {opin.sym} -400 240 0 0 {name=p7 lab=vdump}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ib_ota}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ib_cmp}
C {opin.sym} -400 360 0 0 {name=p10 lab=vbnc}
C {opin.sym} -400 400 0 0 {name=p11 lab=vbp}
C {opin.sym} -400 440 0 0 {name=p12 lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0 l=50u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=n0}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {I_ref master, 0.1 uA per 1u x 50u finger, area for 0.35% ratio sigma} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNC0 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vbnc}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=n0}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {cascode in weak inversion, 4u fingers} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1 l=50u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {feeds the pMOS master} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MNC1 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=vbnc}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MN2 l=50u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=vbpl}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vss}
T {uncascoded so that vbnc can start} 1420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN3 l=50u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=vbpc}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MN4 l=50u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l25 lab=gp}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 220 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l28 lab=vss}
T {sinks the vth level-shift current} 140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MN5 l=50u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l29 lab=n5}
C {lab_pin.sym} 500 320 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 540 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l32 lab=vss}
T {ib_ota 2 uA} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MNC5 l=2u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l33 lab=ib_ota}
C {lab_pin.sym} 820 320 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 860 350 0 0 {name=l35 lab=n5}
C {lab_pin.sym} 860 320 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=MN6 l=50u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 290 0 0 {name=l37 lab=n6}
C {lab_pin.sym} 1140 320 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 1180 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1180 320 0 0 {name=l40 lab=vss}
T {ib_cmp 1 uA} 1100 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 320 0 0 {name=MNC6 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l41 lab=ib_cmp}
C {lab_pin.sym} 1460 320 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 1500 350 0 0 {name=l43 lab=n6}
C {lab_pin.sym} 1500 320 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 0 {name=MPL7 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1780 320 0 0 {name=l46 lab=vbpl}
C {lab_pin.sym} 1820 350 0 0 {name=l47 lab=vbnc}
C {lab_pin.sym} 1820 320 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MNY l=2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} 180 640 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 220 670 0 0 {name=l51 lab=ny}
C {lab_pin.sym} 220 640 0 0 {name=l52 lab=vss}
T {cascode replica} 140 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 640 0 0 {name=RY w=0.5e-6 l=972.80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 610 0 0 {name=l53 lab=ny}
C {lab_pin.sym} 520 670 0 0 {name=l54 lab=vss}
T {0.25 V under the nMOS cascodes} 460 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MP0 l=25u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 640 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 860 670 0 0 {name=l57 lab=p0}
C {lab_pin.sym} 860 640 0 0 {name=l58 lab=vdd}
T {pMOS master, 0.125 uA per 9u x 25u finger} 780 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 640 0 0 {name=MPC0 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 610 0 0 {name=l59 lab=p0}
C {lab_pin.sym} 1140 640 0 0 {name=l60 lab=vbpc}
C {lab_pin.sym} 1180 670 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1180 640 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/rppd.sym} 1480 640 0 0 {name=RZ w=0.5e-6 l=661.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 610 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1480 670 0 0 {name=l64 lab=pz}
T {0.17 V over the pMOS cascodes} 1420 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=MPZ l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l65 lab=pz}
C {lab_pin.sym} 1780 640 0 0 {name=l66 lab=vbpc}
C {lab_pin.sym} 1820 670 0 0 {name=l67 lab=vbpc}
C {lab_pin.sym} 1820 640 0 0 {name=l68 lab=vdd}
T {cascode replica} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 960 0 0 {name=MPL0 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 180 960 0 0 {name=l70 lab=vbpl}
C {lab_pin.sym} 220 990 0 0 {name=l71 lab=vbpl}
C {lab_pin.sym} 220 960 0 0 {name=l72 lab=vdd}
T {0.5 uA} 140 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MPL1 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 500 960 0 0 {name=l74 lab=vbpl}
C {lab_pin.sym} 540 990 0 0 {name=l75 lab=tth}
C {lab_pin.sym} 540 960 0 0 {name=l76 lab=vdd}
T {string 1 uA} 460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 960 0 0 {name=MPL2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 820 960 0 0 {name=l78 lab=vbpl}
C {lab_pin.sym} 860 990 0 0 {name=l79 lab=gn}
C {lab_pin.sym} 860 960 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 960 0 0 {name=MPL6 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 930 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1140 960 0 0 {name=l82 lab=vbpl}
C {lab_pin.sym} 1180 990 0 0 {name=l83 lab=xd}
C {lab_pin.sym} 1180 960 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/rppd.sym} 1480 960 0 0 {name=RTH w=0.5e-6 l=1167.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 930 0 0 {name=l85 lab=tth}
C {lab_pin.sym} 1480 990 0 0 {name=l86 lab=tref}
T {0.5 uA, 0.3 V} 1420 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 960 0 0 {name=RREF w=0.5e-6 l=778.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 930 0 0 {name=l87 lab=tref}
C {lab_pin.sym} 1800 990 0 0 {name=l88 lab=vss}
T {1 uA, 0.4 V} 1740 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1280 0 0 {name=MDP l=6u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1250 0 0 {name=l89 lab=tth}
C {lab_pin.sym} 180 1280 0 0 {name=l90 lab=gp}
C {lab_pin.sym} 220 1310 0 0 {name=l91 lab=gp}
C {lab_pin.sym} 220 1280 0 0 {name=l92 lab=tth}
T {level-shift replica of the followers, at their density and finger width} 140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1280 0 0 {name=RFP w=0.5e-6 l=9727.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1250 0 0 {name=l93 lab=gp}
C {lab_pin.sym} 520 1310 0 0 {name=l94 lab=gpf}
T {5 MOhm, 40 pF: 0.8 kHz. vhold counts at the opening of S_rst and vth at the trip, up to 16 us later, so tap noise above about 1 kHz does not cancel} 460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1280 0 0 {name=CFP model=cap_cmim w=163.3e-6 l=163.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1250 0 0 {name=l95 lab=gpf}
C {lab_pin.sym} 840 1310 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 1280 0 0 {name=CTH model=cap_cmim w=137e-6 l=137e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1250 0 0 {name=l97 lab=vth}
C {lab_pin.sym} 1160 1310 0 0 {name=l98 lab=vss}
T {28 pF on vth: the follower's noise above its loop is kT/C, and the comparator's kick is held} 1100 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1280 0 0 {name=MDN l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1250 0 0 {name=l99 lab=gn}
C {lab_pin.sym} 1460 1280 0 0 {name=l100 lab=gn}
C {lab_pin.sym} 1500 1310 0 0 {name=l101 lab=tref}
C {lab_pin.sym} 1500 1280 0 0 {name=l102 lab=vss}
T {level-shift replica of MFR and MFD} 1420 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1280 0 0 {name=RFN w=0.5e-6 l=3892.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1250 0 0 {name=l103 lab=gn}
C {lab_pin.sym} 1800 1310 0 0 {name=l104 lab=gnf}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=CFN model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l105 lab=gnf}
C {lab_pin.sym} 200 1630 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MFD l=4u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l107 lab=xd}
C {lab_pin.sym} 500 1600 0 0 {name=l108 lab=gnf}
C {lab_pin.sym} 540 1630 0 0 {name=l109 lab=vdump}
C {lab_pin.sym} 540 1600 0 0 {name=l110 lab=vss}
T {density MFR / 2.5: vdump 30 mV above vref} 460 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MSD l=16u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l111 lab=vdump}
C {lab_pin.sym} 820 1600 0 0 {name=l112 lab=xd}
C {lab_pin.sym} 860 1630 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1600 0 0 {name=MPL8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1140 1600 0 0 {name=l116 lab=vbpl}
C {lab_pin.sym} 1180 1630 0 0 {name=l117 lab=vgn}
C {lab_pin.sym} 1180 1600 0 0 {name=l118 lab=vdd}
T {0.25 uA} 1100 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1600 0 0 {name=MQN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l119 lab=vgn}
C {lab_pin.sym} 1460 1600 0 0 {name=l120 lab=vgn}
C {lab_pin.sym} 1500 1630 0 0 {name=l121 lab=qn}
C {lab_pin.sym} 1500 1600 0 0 {name=l122 lab=vss}
T {replica of MAR and MAH} 1420 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MQN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l123 lab=qn}
C {lab_pin.sym} 1780 1600 0 0 {name=l124 lab=qn}
C {lab_pin.sym} 1820 1630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l126 lab=vss}
T {replica of MSR and MSKH} 1740 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1920 0 0 {name=MQP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1890 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 180 1920 0 0 {name=l128 lab=qp}
C {lab_pin.sym} 220 1950 0 0 {name=l129 lab=qp}
C {lab_pin.sym} 220 1920 0 0 {name=l130 lab=vdd}
T {replica of MPS and MPSH} 140 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1920 0 0 {name=MQP2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1890 0 0 {name=l131 lab=qp}
C {lab_pin.sym} 500 1920 0 0 {name=l132 lab=vgp}
C {lab_pin.sym} 540 1950 0 0 {name=l133 lab=vgp}
C {lab_pin.sym} 540 1920 0 0 {name=l134 lab=qp}
T {replica of MBR and MBH} 460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1920 0 0 {name=MN7 l=50u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 0 {name=l135 lab=vgp}
C {lab_pin.sym} 820 1920 0 0 {name=l136 lab=iref}
C {lab_pin.sym} 860 1950 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 860 1920 0 0 {name=l138 lab=vss}
T {0.25 uA} 780 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1920 0 0 {name=MPL5 l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1890 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1140 1920 0 0 {name=l140 lab=vbpl}
C {lab_pin.sym} 1180 1950 0 0 {name=l141 lab=ar}
C {lab_pin.sym} 1180 1920 0 0 {name=l142 lab=vdd}
T {0.82 uA: MFH plus the pair} 1100 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1920 0 0 {name=MFR l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1890 0 0 {name=l143 lab=ar}
C {lab_pin.sym} 1460 1920 0 0 {name=l144 lab=gnf}
C {lab_pin.sym} 1500 1950 0 0 {name=l145 lab=vref}
C {lab_pin.sym} 1500 1920 0 0 {name=l146 lab=vss}
T {0.5 uA at the density of MDN, drain on the MPS gate for slew} 1420 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1920 0 0 {name=MBR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l147 lab=ar}
C {lab_pin.sym} 1780 1920 0 0 {name=l148 lab=vgp}
C {lab_pin.sym} 1820 1950 0 0 {name=l149 lab=br}
C {lab_pin.sym} 1820 1920 0 0 {name=l150 lab=ar}
T {class-AB pair, half the density of MQP2 and MQN2} 1740 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2240 0 0 {name=MAR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2210 0 0 {name=l151 lab=ar}
C {lab_pin.sym} 180 2240 0 0 {name=l152 lab=vgn}
C {lab_pin.sym} 220 2270 0 0 {name=l153 lab=br}
C {lab_pin.sym} 220 2240 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2240 0 0 {name=MN8 l=50u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2210 0 0 {name=l155 lab=br}
C {lab_pin.sym} 500 2240 0 0 {name=l156 lab=iref}
C {lab_pin.sym} 540 2270 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 540 2240 0 0 {name=l158 lab=vss}
T {0.25 uA} 460 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2240 0 0 {name=MPS l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2210 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 820 2240 0 0 {name=l160 lab=ar}
C {lab_pin.sym} 860 2270 0 0 {name=l161 lab=vref}
C {lab_pin.sym} 860 2240 0 0 {name=l162 lab=vdd}
T {source device, 0.13 uA idle} 780 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2240 0 0 {name=MSR l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2210 0 0 {name=l163 lab=vref}
C {lab_pin.sym} 1140 2240 0 0 {name=l164 lab=br}
C {lab_pin.sym} 1180 2270 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1180 2240 0 0 {name=l166 lab=vss}
T {shunt, 0.66 uA idle} 1100 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2240 0 0 {name=MPL4 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2210 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1460 2240 0 0 {name=l168 lab=vbpl}
C {lab_pin.sym} 1500 2270 0 0 {name=l169 lab=ah}
C {lab_pin.sym} 1500 2240 0 0 {name=l170 lab=vdd}
T {0.25 uA, 64 um2 for 0.07 mV of vhold against vth} 1420 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2240 0 0 {name=MFH l=6u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2210 0 0 {name=l171 lab=vhold}
C {lab_pin.sym} 1780 2240 0 0 {name=l172 lab=gpf}
C {lab_pin.sym} 1820 2270 0 0 {name=l173 lab=bh}
C {lab_pin.sym} 1820 2240 0 0 {name=l174 lab=vhold}
T {1 uA at the density of MDP, 240 um2 for 0.2 mV sigma against MFT, drain on the MSKH gate} 1740 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2560 0 0 {name=MBH l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2530 0 0 {name=l175 lab=ah}
C {lab_pin.sym} 180 2560 0 0 {name=l176 lab=vgp}
C {lab_pin.sym} 220 2590 0 0 {name=l177 lab=bh}
C {lab_pin.sym} 220 2560 0 0 {name=l178 lab=ah}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2560 0 0 {name=MAH l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2530 0 0 {name=l179 lab=ah}
C {lab_pin.sym} 500 2560 0 0 {name=l180 lab=vgn}
C {lab_pin.sym} 540 2590 0 0 {name=l181 lab=bh}
C {lab_pin.sym} 540 2560 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2560 0 0 {name=MN9 l=50u w=12.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2530 0 0 {name=l183 lab=bh}
C {lab_pin.sym} 820 2560 0 0 {name=l184 lab=iref}
C {lab_pin.sym} 860 2590 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 860 2560 0 0 {name=l186 lab=vss}
T {1.25 uA: MFH plus the pair, 625 um2 for 0.15 mV of vhold against vth} 780 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2560 0 0 {name=MPSH l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2530 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1140 2560 0 0 {name=l188 lab=ah}
C {lab_pin.sym} 1180 2590 0 0 {name=l189 lab=vhold}
C {lab_pin.sym} 1180 2560 0 0 {name=l190 lab=vdd}
T {source device, 0.4 uA idle: half the width of the first cut, for less output noise} 1100 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2560 0 0 {name=MSKH l=12u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2530 0 0 {name=l191 lab=vhold}
C {lab_pin.sym} 1460 2560 0 0 {name=l192 lab=bh}
C {lab_pin.sym} 1500 2590 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1500 2560 0 0 {name=l194 lab=vss}
T {sink device 1u x 12u: its VGS keeps MN9 out of triode at the fast corner, and a third of the idle current of 1u x 4u leaves room for the coarse hold stage} 1420 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2560 0 0 {name=MPL3 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1780 2560 0 0 {name=l196 lab=vbpl}
C {lab_pin.sym} 1820 2590 0 0 {name=l197 lab=at}
C {lab_pin.sym} 1820 2560 0 0 {name=l198 lab=vdd}
T {vth is a copy of the vhold stage, so they track at every corner} 1740 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2880 0 0 {name=MFT l=6u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2850 0 0 {name=l199 lab=vth}
C {lab_pin.sym} 180 2880 0 0 {name=l200 lab=gpf}
C {lab_pin.sym} 220 2910 0 0 {name=l201 lab=bt}
C {lab_pin.sym} 220 2880 0 0 {name=l202 lab=vth}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2880 0 0 {name=MBT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2850 0 0 {name=l203 lab=at}
C {lab_pin.sym} 500 2880 0 0 {name=l204 lab=vgp}
C {lab_pin.sym} 540 2910 0 0 {name=l205 lab=bt}
C {lab_pin.sym} 540 2880 0 0 {name=l206 lab=at}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2880 0 0 {name=MAT l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2850 0 0 {name=l207 lab=at}
C {lab_pin.sym} 820 2880 0 0 {name=l208 lab=vgn}
C {lab_pin.sym} 860 2910 0 0 {name=l209 lab=bt}
C {lab_pin.sym} 860 2880 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2880 0 0 {name=MNT l=50u w=12.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2850 0 0 {name=l211 lab=bt}
C {lab_pin.sym} 1140 2880 0 0 {name=l212 lab=iref}
C {lab_pin.sym} 1180 2910 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1180 2880 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2880 0 0 {name=MPST l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2850 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1460 2880 0 0 {name=l216 lab=at}
C {lab_pin.sym} 1500 2910 0 0 {name=l217 lab=vth}
C {lab_pin.sym} 1500 2880 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2880 0 0 {name=MSKT l=12u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2850 0 0 {name=l219 lab=vth}
C {lab_pin.sym} 1780 2880 0 0 {name=l220 lab=bt}
C {lab_pin.sym} 1820 2910 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1820 2880 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 3200 0 0 {name=CCT model=cap_cmim w=137e-6 l=137e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3170 0 0 {name=l223 lab=zt}
C {lab_pin.sym} 200 3230 0 0 {name=l224 lab=vth}
C {sg13g2_pr/cap_cmim.sym} 520 3200 0 0 {name=CCH model=cap_cmim w=137e-6 l=137e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3170 0 0 {name=l225 lab=zh}
C {lab_pin.sym} 520 3230 0 0 {name=l226 lab=vhold}
T {28 pF Miller sets the loop's noise band: about kT/C of it at the output} 460 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3200 0 0 {name=RVF w=0.5e-6 l=9727.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3170 0 0 {name=l227 lab=vref}
C {lab_pin.sym} 840 3230 0 0 {name=l228 lab=vref_f}
T {5 MOhm and 20 pF: 100 us, so the follower's noise is gone above 2 kHz and the filter's own as a 16 us difference is 15 uV at 85 C} 780 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 3200 0 0 {name=CVF model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 3170 0 0 {name=l229 lab=vref_f}
C {lab_pin.sym} 1160 3230 0 0 {name=l230 lab=vss}
T {ctiain's 16.7 pF shares into it at each reset, so 20 pF keeps under half of a step, and it decays by 6 to 15 % over the 6 to 16 us} 1100 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 3200 0 0 {name=CHL model=cap_cmim w=137e-6 l=137e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 3170 0 0 {name=l231 lab=vhold}
C {lab_pin.sym} 1480 3230 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 3200 0 0 {name=CCR model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 3170 0 0 {name=l233 lab=zr}
C {lab_pin.sym} 1800 3230 0 0 {name=l234 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 200 3520 0 0 {name=CRL model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3490 0 0 {name=l235 lab=vref}
C {lab_pin.sym} 200 3550 0 0 {name=l236 lab=vss}
C {sg13g2_pr/rppd.sym} 520 3520 0 0 {name=RZT w=0.5e-6 l=68.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3490 0 0 {name=l237 lab=at}
C {lab_pin.sym} 520 3550 0 0 {name=l238 lab=zt}
C {sg13g2_pr/rppd.sym} 840 3520 0 0 {name=RZH w=0.5e-6 l=68.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3490 0 0 {name=l239 lab=ah}
C {lab_pin.sym} 840 3550 0 0 {name=l240 lab=zh}
C {sg13g2_pr/rppd.sym} 1160 3520 0 0 {name=RZR w=0.5e-6 l=389.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 3490 0 0 {name=l241 lab=ar}
C {lab_pin.sym} 1160 3550 0 0 {name=l242 lab=zr}
T {the vth stage is the vhold stage with the same caps, so their shared bias noise cancels} 140 3260 0 0 0.2 0.2 {}
T {28 pF with ctiaout's 2.9 pF} 1420 3260 0 0 0.2 0.2 {}
T {2.4 pF Miller for the vref loop} 1740 3260 0 0 0.2 0.2 {}
T {1 pF on vref} 140 3580 0 0 0.2 0.2 {}
T {35 kOhm: the Miller zero moves into the left half plane} 460 3580 0 0 0.2 0.2 {}
T {35 kOhm, as RZT} 780 3580 0 0 0.2 0.2 {}
T {200 kOhm, against the zero of the 2.4 pF} 1100 3580 0 0 0.2 0.2 {}
T {COARSE HOLD STAGE: holds ctiaout but for the last clocks of reset and count 0} 140 3780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3840 0 0 {name=MPLC l=8u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3810 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 180 3840 0 0 {name=l244 lab=vbpl}
C {lab_pin.sym} 220 3870 0 0 {name=l245 lab=ac}
C {lab_pin.sym} 220 3840 0 0 {name=l246 lab=vdd}
T {0.2 uA into the class-AB pair} 140 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3840 0 0 {name=MFC l=6u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3810 0 0 {name=l247 lab=vhc}
C {lab_pin.sym} 500 3840 0 0 {name=l248 lab=gpf}
C {lab_pin.sym} 540 3870 0 0 {name=l249 lab=bc}
C {lab_pin.sym} 540 3840 0 0 {name=l250 lab=vhc}
T {0.73 uA at the density of MFH, so vhc tracks vhold over the corners} 460 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3840 0 0 {name=MBC l=1u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3810 0 0 {name=l251 lab=ac}
C {lab_pin.sym} 820 3840 0 0 {name=l252 lab=vgp}
C {lab_pin.sym} 860 3870 0 0 {name=l253 lab=bc}
C {lab_pin.sym} 860 3840 0 0 {name=l254 lab=ac}
T {class-AB pair, pMOS side} 780 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3840 0 0 {name=MAC l=1u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3810 0 0 {name=l255 lab=ac}
C {lab_pin.sym} 1140 3840 0 0 {name=l256 lab=vgn}
C {lab_pin.sym} 1180 3870 0 0 {name=l257 lab=bc}
C {lab_pin.sym} 1180 3840 0 0 {name=l258 lab=vss}
T {class-AB pair, nMOS side} 1100 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 3840 0 0 {name=MNC l=50u w=9.375u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 3810 0 0 {name=l259 lab=bc}
C {lab_pin.sym} 1460 3840 0 0 {name=l260 lab=iref}
C {lab_pin.sym} 1500 3870 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1500 3840 0 0 {name=l262 lab=vss}
T {0.94 uA: the pair's current and MFC's} 1420 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3840 0 0 {name=MPSC l=1u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3810 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1780 3840 0 0 {name=l264 lab=ac}
C {lab_pin.sym} 1820 3870 0 0 {name=l265 lab=vhc}
C {lab_pin.sym} 1820 3840 0 0 {name=l266 lab=vdd}
T {source device, 1 uA idle} 1740 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4160 0 0 {name=MSKC l=4u w=0.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4130 0 0 {name=l267 lab=vhc}
C {lab_pin.sym} 180 4160 0 0 {name=l268 lab=bc}
C {lab_pin.sym} 220 4190 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 220 4160 0 0 {name=l270 lab=vss}
T {sink device, takes the charge after a reversed conversion} 140 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 4160 0 0 {name=CCC model=cap_cmim w=48.99e-6 l=48.99e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 4130 0 0 {name=l271 lab=zc}
C {lab_pin.sym} 520 4190 0 0 {name=l272 lab=vhc}
T {3.6 pF Miller: 75 degrees or more with ctiaout on vhc and without} 460 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 4160 0 0 {name=RZC w=0.5e-6 l=259.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4130 0 0 {name=l273 lab=ac}
C {lab_pin.sym} 840 4190 0 0 {name=l274 lab=zc}
T {about 130 kOhm, the Miller zero into the left half plane} 780 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 4160 0 0 {name=CCL model=cap_cmim w=31.84e-6 l=31.84e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 4130 0 0 {name=l275 lab=vhc}
C {lab_pin.sym} 1160 4190 0 0 {name=l276 lab=vss}
T {1.5 pF on vhc for the unloaded loop} 1100 4220 0 0 0.2 0.2 {}
