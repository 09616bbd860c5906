v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=ctiain}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=vref_f}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=ctiaout}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=vhold}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=otaout}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=rst}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=rst_fine}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=rst_n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNI1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=rst_n}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
T {local complement of rst} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPI2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l8 lab=hold_n}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNI2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=hold_n}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=hold}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
T {local complement of hold} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNR w=1u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=ctiain}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vref}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
T {coarse S_rst: nMOS only, vref is low. 4.3 kOhm at slow} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNRD w=0.5u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=ctiain}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=rst_n}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=ctiain}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vss}
T {dummy, half of MNR, driven by rst_n} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNH w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l24 lab=ctiaout}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=hold}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=vhold}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
T {S_hold nMOS} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPH w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l28 lab=ctiaout}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=hold_n}
C {lab_pin.sym} 320 170 0 1 {name=l30 lab=vhold}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vdd}
T {S_hold: 0.8 kOhm at slow with MNH} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNO w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l32 lab=ctiaout}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=hold_n}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=otaout}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vss}
T {S_ota nMOS} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPO w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l36 lab=ctiaout}
C {lab_pin.sym} 880 200 0 0 {name=l37 lab=hold}
C {lab_pin.sym} 920 170 0 1 {name=l38 lab=otaout}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vdd}
T {S_ota: 3.2 kOhm at slow with MNO} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPI3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l40 lab=rst_fine_n}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=rst_fine}
C {lab_pin.sym} 20 370 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNI3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l44 lab=rst_fine_n}
C {lab_pin.sym} 280 400 0 0 {name=l45 lab=rst_fine}
C {lab_pin.sym} 320 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l47 lab=vss}
T {local complement of rst_fine} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNF w=2u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l48 lab=ctiain}
C {lab_pin.sym} 580 400 0 0 {name=l49 lab=rst_fine}
C {lab_pin.sym} 620 430 0 1 {name=l50 lab=vref_f}
C {lab_pin.sym} 620 400 0 1 {name=l51 lab=vss}
T {fine S_rst to vref_f: about 2 kOhm, so 16.7 pF settles in 7 clocks} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNFD w=1u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l52 lab=ctiain}
C {lab_pin.sym} 880 400 0 0 {name=l53 lab=rst_fine_n}
C {lab_pin.sym} 920 430 0 1 {name=l54 lab=ctiain}
C {lab_pin.sym} 920 400 0 1 {name=l55 lab=vss}
T {dummy, half of MNF, driven by rst_fine_n} 960 440 0 0 0.2 0.2 {}
