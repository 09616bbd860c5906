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
C {opin.sym} -400 160 0 0 {name=p5 lab=vth}
C {opin.sym} -400 200 0 0 {name=p6 lab=vhold}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 960 0 0 {name=MPL3 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 930 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1140 960 0 0 {name=l82 lab=vbpl}
C {lab_pin.sym} 1180 990 0 0 {name=l83 lab=vth}
C {lab_pin.sym} 1180 960 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 960 0 0 {name=MPL4 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 930 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1460 960 0 0 {name=l86 lab=vbpl}
C {lab_pin.sym} 1500 990 0 0 {name=l87 lab=vhold}
C {lab_pin.sym} 1500 960 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MPL5 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 960 0 0 {name=l90 lab=vbpl}
C {lab_pin.sym} 1820 990 0 0 {name=l91 lab=xr}
C {lab_pin.sym} 1820 960 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1280 0 0 {name=MPL6 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1250 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 180 1280 0 0 {name=l94 lab=vbpl}
C {lab_pin.sym} 220 1310 0 0 {name=l95 lab=xd}
C {lab_pin.sym} 220 1280 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/rppd.sym} 520 1280 0 0 {name=RTH w=0.5e-6 l=1167.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1250 0 0 {name=l97 lab=tth}
C {lab_pin.sym} 520 1310 0 0 {name=l98 lab=tref}
T {0.5 uA, 0.3 V} 460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1280 0 0 {name=RREF w=0.5e-6 l=778.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1250 0 0 {name=l99 lab=tref}
C {lab_pin.sym} 840 1310 0 0 {name=l100 lab=vss}
T {1 uA, 0.4 V} 780 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1280 0 0 {name=MDP l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l101 lab=tth}
C {lab_pin.sym} 1140 1280 0 0 {name=l102 lab=gp}
C {lab_pin.sym} 1180 1310 0 0 {name=l103 lab=gp}
C {lab_pin.sym} 1180 1280 0 0 {name=l104 lab=tth}
T {level-shift replica of the followers} 1100 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 1280 0 0 {name=RFP w=0.5e-6 l=3892.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1250 0 0 {name=l105 lab=gp}
C {lab_pin.sym} 1480 1310 0 0 {name=l106 lab=gpf}
T {2 MOhm, 10 pF: 8 kHz} 1420 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1280 0 0 {name=CFP model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1250 0 0 {name=l107 lab=gpf}
C {lab_pin.sym} 1800 1310 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MFT l=4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l109 lab=vth}
C {lab_pin.sym} 180 1600 0 0 {name=l110 lab=gpf}
C {lab_pin.sym} 220 1630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l112 lab=vth}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MFH l=4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l113 lab=vhold}
C {lab_pin.sym} 500 1600 0 0 {name=l114 lab=gpf}
C {lab_pin.sym} 540 1630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 540 1600 0 0 {name=l116 lab=vhold}
T {same as MFT} 460 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1600 0 0 {name=CTH model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1570 0 0 {name=l117 lab=vth}
C {lab_pin.sym} 840 1630 0 0 {name=l118 lab=vss}
T {holds vth against comparator kickback} 780 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1600 0 0 {name=MDN l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 0 {name=l119 lab=gn}
C {lab_pin.sym} 1140 1600 0 0 {name=l120 lab=gn}
C {lab_pin.sym} 1180 1630 0 0 {name=l121 lab=tref}
C {lab_pin.sym} 1180 1600 0 0 {name=l122 lab=vss}
T {level-shift replica of MFR and MFD} 1100 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 1600 0 0 {name=RFN w=0.5e-6 l=3892.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1570 0 0 {name=l123 lab=gn}
C {lab_pin.sym} 1480 1630 0 0 {name=l124 lab=gnf}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=CFN model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l125 lab=gnf}
C {lab_pin.sym} 1800 1630 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1920 0 0 {name=MFR l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1890 0 0 {name=l127 lab=xr}
C {lab_pin.sym} 180 1920 0 0 {name=l128 lab=gnf}
C {lab_pin.sym} 220 1950 0 0 {name=l129 lab=vref}
C {lab_pin.sym} 220 1920 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1920 0 0 {name=MSR l=16u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1890 0 0 {name=l131 lab=vref}
C {lab_pin.sym} 500 1920 0 0 {name=l132 lab=xr}
C {lab_pin.sym} 540 1950 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 540 1920 0 0 {name=l134 lab=vss}
T {shunt, Vgs near 0.6 V keeps MFR saturated} 460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1920 0 0 {name=MFD l=4u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 0 {name=l135 lab=xd}
C {lab_pin.sym} 820 1920 0 0 {name=l136 lab=gnf}
C {lab_pin.sym} 860 1950 0 0 {name=l137 lab=vdump}
C {lab_pin.sym} 860 1920 0 0 {name=l138 lab=vss}
T {density MFR / 2.5: vdump 30 mV above vref} 780 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1920 0 0 {name=MSD l=16u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1890 0 0 {name=l139 lab=vdump}
C {lab_pin.sym} 1140 1920 0 0 {name=l140 lab=xd}
C {lab_pin.sym} 1180 1950 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1180 1920 0 0 {name=l142 lab=vss}
