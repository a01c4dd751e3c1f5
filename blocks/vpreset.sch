v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=preset}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M1 l=0.26u w=24.6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=level}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=level}
C {lab_pin.sym} 220 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=vdd}
T {load copy at the ring's L, W puts V_s at vs_max at tt with the sink's current} 140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=M2 l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -330 0 1 {name=l5 lab=level}
C {lab_pin.sym} 600 -300 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 640 -270 0 1 {name=l7 lab=ref}
C {lab_pin.sym} 640 -300 0 1 {name=l8 lab=vss}
T {sink of Vgs(M3)/(R1 || R3), long L against supply} 560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 -300 0 0 {name=R1 w=0.5u l=5.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -330 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 1040 -270 0 0 {name=l10 lab=vss}
T {with R3 and M3 sets the preset current, 1.5 times that of the 60 pF loop, so that 90 pF settles inside the bias wait at ss} 980 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 -300 0 0 {name=R3 w=0.5u l=5.3u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1460 -330 0 0 {name=l39 lab=ref}
C {lab_pin.sym} 1460 -270 0 0 {name=l40 lab=vss}
T {two copies of R1 in parallel, so the head resistance scales too and the level stays} 1400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=bias}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=ref}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l14 lab=vss}
T {weak inversion, Vgs near 0.3 V keeps M2 saturated at ss} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=R2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=preset}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=bias}
T {biases M3 from preset, so all is off with preset low} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=preset}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=level}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {pass gate, n side: its on resistance adds to 1/gm(M1) in the settling of C1} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l21 lab=vctrl}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=preset_b}
C {lab_pin.sym} 220 270 0 1 {name=l23 lab=level}
C {lab_pin.sym} 220 300 0 1 {name=l24 lab=vdd}
T {pass gate, p side: small and long for low leakage, only needed near vdd} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l25 lab=preset_b}
C {lab_pin.sym} 600 300 0 0 {name=l26 lab=preset}
C {lab_pin.sym} 640 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l28 lab=vss}
T {minimum inverter} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=M7 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l29 lab=preset_b}
C {lab_pin.sym} 1020 300 0 0 {name=l30 lab=preset}
C {lab_pin.sym} 1060 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 300 0 1 {name=l32 lab=vdd}
T {minimum inverter} 980 360 0 0 0.2 0.2 {}
C {capa.sym} 200 600 0 0 {name=cw_level m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 570 0 0 {name=l33 lab=level}
C {lab_pin.sym} 200 630 0 0 {name=l34 lab=vss}
T {wire-load estimate} 140 660 0 0 0.2 0.2 {}
C {capa.sym} 620 600 0 0 {name=cw_bias m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 570 0 0 {name=l35 lab=bias}
C {lab_pin.sym} 620 630 0 0 {name=l36 lab=vss}
T {wire-load estimate} 560 660 0 0 0.2 0.2 {}
C {capa.sym} 1040 600 0 0 {name=cw_ref m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 570 0 0 {name=l37 lab=ref}
C {lab_pin.sym} 1040 630 0 0 {name=l38 lab=vss}
T {wire-load estimate} 980 660 0 0 0.2 0.2 {}
