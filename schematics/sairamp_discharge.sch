v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbnc}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ctiain}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdump}
C {ipin.sym} -400 240 0 0 {name=p7 lab=dis_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MD0 l=50u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=nd0}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {3 of the 10 fingers of the I_ref master: 0.3 uA} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MDC l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=nds}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vbnc}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=nd0}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {same fingers as the master cascode} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=ctiain}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=dis_in}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=nds}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=vdump}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=dis_b}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=nds}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
T {matched pair} 1100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=dis_in}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=dis_b}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=dis_b}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=dis_in}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 320 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l25 lab=nds}
C {lab_pin.sym} 200 350 0 0 {name=l26 lab=vss}
T {wire estimate} 140 380 0 0 0.2 0.2 {}
