v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=hold_line}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vhold}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=vhc}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=hold_fine}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=hold_fine}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=hold_fine_n}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNI1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=hold_fine_n}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=hold_fine}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
T {local complement of hold_fine} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNSF w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=hold_line}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=hold_fine}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=vhold}
C {lab_pin.sym} 20 200 0 1 {name=l11 lab=vss}
T {fine select nMOS, as S_hold} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPSF w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l12 lab=vhold}
C {lab_pin.sym} 280 200 0 0 {name=l13 lab=hold_fine_n}
C {lab_pin.sym} 320 230 0 1 {name=l14 lab=hold_line}
C {lab_pin.sym} 320 200 0 1 {name=l15 lab=vdd}
T {fine select: 0.7 kOhm at slow, as S_hold, so ctiaout settles on vhold well inside 3 clocks} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNSC w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l16 lab=hold_line}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=hold_fine_n}
C {lab_pin.sym} 20 430 0 1 {name=l18 lab=vhc}
C {lab_pin.sym} 20 400 0 1 {name=l19 lab=vss}
T {coarse select nMOS, as S_hold} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPSC w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l20 lab=vhc}
C {lab_pin.sym} 280 400 0 0 {name=l21 lab=hold_fine}
C {lab_pin.sym} 320 430 0 1 {name=l22 lab=hold_line}
C {lab_pin.sym} 320 400 0 1 {name=l23 lab=vdd}
T {coarse select: 0.7 kOhm at slow, as S_hold} 360 440 0 0 0.2 0.2 {}
T {S_hold joins ctiaout to hold_line. hold_line is on the coarse line vhc except while hold_fine is high, for the last clocks of reset and the forward ramp.} -400 -600 0 0 0.25 0.25 {}
