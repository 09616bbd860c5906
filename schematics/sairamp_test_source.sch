v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbpc}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ctiain}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdump}
C {ipin.sym} -400 240 0 0 {name=p7 lab=test_en}
C {ipin.sym} -400 280 0 0 {name=p8 lab=tsel}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT1 l=25u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=nt1}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {1 of the 8 master fingers: I_ref/8} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MTC1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=nt1}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=nts}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MT2 l=25u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=nt2}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {2 more fingers for 3 I_ref/8} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MTC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=nt2}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=ntx}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=ntx}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=tsel_b}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=nts}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vdd}
T {tsel high adds MT2} 1420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=ntx}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=tsel}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vdump}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {MT2 stays biased into vdump} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l25 lab=nts}
C {lab_pin.sym} 180 320 0 0 {name=l26 lab=test_b}
C {lab_pin.sym} 220 350 0 0 {name=l27 lab=ctiain}
C {lab_pin.sym} 220 320 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l29 lab=nts}
C {lab_pin.sym} 500 320 0 0 {name=l30 lab=test_en}
C {lab_pin.sym} 540 350 0 0 {name=l31 lab=vdump}
C {lab_pin.sym} 540 320 0 0 {name=l32 lab=vdd}
T {matched pair} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 320 0 0 {name=l34 lab=test_en}
C {lab_pin.sym} 860 350 0 0 {name=l35 lab=test_b}
C {lab_pin.sym} 860 320 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 290 0 0 {name=l37 lab=test_b}
C {lab_pin.sym} 1140 320 0 0 {name=l38 lab=test_en}
C {lab_pin.sym} 1180 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1180 320 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 320 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1460 320 0 0 {name=l42 lab=tsel}
C {lab_pin.sym} 1500 350 0 0 {name=l43 lab=tsel_b}
C {lab_pin.sym} 1500 320 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l45 lab=tsel_b}
C {lab_pin.sym} 1780 320 0 0 {name=l46 lab=tsel}
C {lab_pin.sym} 1820 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 320 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 640 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 610 0 0 {name=l49 lab=nts}
C {lab_pin.sym} 200 670 0 0 {name=l50 lab=vss}
T {wire estimate} 140 700 0 0 0.2 0.2 {}
