v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {opin.sym} -300 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l1 lab=s1}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=vss}
T {kit inv_1 size at the input} 140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 0 {name=M2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -270 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 600 -300 0 0 {name=l6 lab=in}
C {lab_pin.sym} 640 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 640 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=s2}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
T {taper 3} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M4 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l13 lab=s2}
C {lab_pin.sym} 600 0 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 640 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M5 l=0.13u w=6.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 lab=s3}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=vss}
T {taper 3} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 300 0 0 {name=M6 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 330 0 1 {name=l21 lab=s3}
C {lab_pin.sym} 600 300 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 640 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 640 300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M7 l=0.13u w=20u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l25 lab=out}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=s3}
C {lab_pin.sym} 220 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l28 lab=vss}
T {taper 3 into 250 fF} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=M8 l=0.13u w=30u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l29 lab=out}
C {lab_pin.sym} 600 600 0 0 {name=l30 lab=s3}
C {lab_pin.sym} 640 570 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 640 600 0 1 {name=l32 lab=vdd}
C {capa.sym} 200 900 0 0 {name=cw_s1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 870 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 200 930 0 0 {name=l34 lab=vss}
T {wire-load estimate} 140 960 0 0 0.2 0.2 {}
C {capa.sym} 620 900 0 0 {name=cw_s2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 870 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 620 930 0 0 {name=l36 lab=vss}
T {wire-load estimate} 560 960 0 0 0.2 0.2 {}
C {capa.sym} 200 1200 0 0 {name=cw_s3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1170 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 200 1230 0 0 {name=l38 lab=vss}
T {wire-load estimate} 140 1260 0 0 0.2 0.2 {}
