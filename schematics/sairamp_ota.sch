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
C {opin.sym} -400 -320 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB w=4u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {diode for the 2 uA sink, 1u fingers} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPT w=38u l=1u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
T {tail 19 uA: 38 fingers of MPB} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPN w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l8 lab=nbias}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
T {0.5 uA to nbias} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNB w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=nbias}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
T {unit finger of the fold sinks} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNP w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=pcas}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
T {0.5 uA from the pcas diode} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPC w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=pcas}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=pcas}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
T {long narrow diode: 0.18 V left on the top mirror} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 w=120u l=0.4u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=fold1}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=tail}
T {W/L 300 at 9.5 uA: weak inversion, gm 260 uS} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MP2 w=120u l=0.4u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l28 lab=fold2}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 320 170 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=tail}
T {W/L 300 at 9.5 uA: weak inversion, gm 260 uS} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN1 w=22u l=4u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l32 lab=fold1}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vss}
T {11 uA, L=4u for ro} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN2 w=22u l=4u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l36 lab=fold2}
C {lab_pin.sym} 880 200 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 920 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vss}
T {11 uA, L=4u for ro} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN3 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l40 lab=mirror}
C {lab_pin.sym} 1180 200 0 0 {name=l41 lab=boost1}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=fold1}
C {lab_pin.sym} 1220 200 0 1 {name=l43 lab=vss}
T {cascode, L=1u} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l44 lab=out}
C {lab_pin.sym} 1480 200 0 0 {name=l45 lab=boost2}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=fold2}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vss}
T {cascode, L=1u} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB1 w=3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l48 lab=boost1}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=fold1}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vss}
T {booster: fold node at its VGS} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MB2 w=3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l52 lab=boost2}
C {lab_pin.sym} 280 400 0 0 {name=l53 lab=fold2}
C {lab_pin.sym} 320 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l55 lab=vss}
T {booster: fold node at its VGS} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPL1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l56 lab=boost1}
C {lab_pin.sym} 580 400 0 0 {name=l57 lab=ibias}
C {lab_pin.sym} 620 370 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l59 lab=vdd}
T {booster load 0.5 uA} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPL2 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l60 lab=boost2}
C {lab_pin.sym} 880 400 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 920 370 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 920 400 0 1 {name=l63 lab=vdd}
T {booster load 0.5 uA} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP3 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l64 lab=mirror}
C {lab_pin.sym} 1180 400 0 0 {name=l65 lab=pcas}
C {lab_pin.sym} 1220 370 0 1 {name=l66 lab=top1}
C {lab_pin.sym} 1220 400 0 1 {name=l67 lab=vdd}
T {cascode 1.5 uA} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP4 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l68 lab=out}
C {lab_pin.sym} 1480 400 0 0 {name=l69 lab=pcas}
C {lab_pin.sym} 1520 370 0 1 {name=l70 lab=top2}
C {lab_pin.sym} 1520 400 0 1 {name=l71 lab=vdd}
T {cascode 1.5 uA} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP5 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l72 lab=top1}
C {lab_pin.sym} -20 600 0 0 {name=l73 lab=mirror}
C {lab_pin.sym} 20 570 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=vdd}
T {mirror 1.5 uA, L=2u for ro} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP6 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l76 lab=top2}
C {lab_pin.sym} 280 600 0 0 {name=l77 lab=mirror}
C {lab_pin.sym} 320 570 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l79 lab=vdd}
T {mirror 1.5 uA, L=2u for ro} 360 640 0 0 0.2 0.2 {}
T {The nMOS cascodes are gain boosted. The sg13_lv nMOS keeps gm/gds near 40 at any length, so a plain folded cascode stays near 60 dB.} -400 -600 0 0 0.25 0.25 {}
T {MB1 and MB2 also set the fold nodes at about 0.2 V, which keeps the output swing down to 0.25 V at tt.} -400 -570 0 0 0.25 0.25 {}
