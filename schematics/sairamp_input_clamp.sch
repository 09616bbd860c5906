v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=ctiain}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vclamp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vclamp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ctiain}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {W/L 1: 2 uA at 1.33 V at slow} 60 40 0 0 0.2 0.2 {}
T {The well of MPC is on vdd. At ctiain = 0.8 V the reverse body bias cuts the leakage at fast by about ten times.} -400 -600 0 0 0.25 0.25 {}
T {In overrange ctiain can exceed vdd by up to 0.25 V at 1.08 V, which leaves the source to well diode far below conduction.} -400 -570 0 0 0.25 0.25 {}
