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
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -270 0 0 {name=l2 lab=upper1}
T {2 x 2.3 um unit (333 ohm), sized for about 280 uA and 1 kohm at the tap} 140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -300 0 0 {name=R2 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -330 0 0 {name=l3 lab=upper1}
C {lab_pin.sym} 560 -270 0 0 {name=l4 lab=upper2}
T {same unit as R1} 500 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -300 0 0 {name=R3 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -330 0 0 {name=l5 lab=upper2}
C {lab_pin.sym} 920 -270 0 0 {name=l6 lab=upper3}
T {same unit as R1} 860 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -300 0 0 {name=R4 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -330 0 0 {name=l7 lab=upper3}
C {lab_pin.sym} 1280 -270 0 0 {name=l8 lab=upper4}
T {same unit as R1} 1220 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 -300 0 0 {name=R5 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -330 0 0 {name=l9 lab=upper4}
C {lab_pin.sym} 1640 -270 0 0 {name=l10 lab=upper5}
T {same unit as R1} 1580 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=R6 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -330 0 0 {name=l11 lab=upper5}
C {lab_pin.sym} 2000 -270 0 0 {name=l12 lab=upper6}
T {same unit as R1} 1940 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2360 -300 0 0 {name=R7 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 -330 0 0 {name=l13 lab=upper6}
C {lab_pin.sym} 2360 -270 0 0 {name=l14 lab=tap}
T {seven units above the tap, five and M1 below, give V_s = 0.57 vdd} 2300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R8 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l15 lab=tap}
C {lab_pin.sym} 200 30 0 0 {name=l16 lab=lower1}
T {same unit, below the tap} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R9 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l17 lab=lower1}
C {lab_pin.sym} 560 30 0 0 {name=l18 lab=lower2}
T {same unit as R8} 500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 0 0 0 {name=R10 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l19 lab=lower2}
C {lab_pin.sym} 920 30 0 0 {name=l20 lab=lower3}
T {same unit as R8} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R11 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l21 lab=lower3}
C {lab_pin.sym} 1280 30 0 0 {name=l22 lab=lower4}
T {same unit as R8} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 0 0 0 {name=R12 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -30 0 0 {name=l23 lab=lower4}
C {lab_pin.sym} 1640 30 0 0 {name=l24 lab=foot}
T {same unit as R8} 1580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=foot}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=preset}
C {lab_pin.sym} 220 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vss}
T {foot switch: 90 ohm is counted in the ratio, a wider one leaks more at 125 C} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 300 0 0 {name=M2 l=0.13u w=288u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l29 lab=vctrl}
C {lab_pin.sym} 600 300 0 0 {name=l30 lab=preset}
C {lab_pin.sym} 640 330 0 1 {name=l31 lab=tap}
C {lab_pin.sym} 640 300 0 1 {name=l32 lab=vss}
T {pass gate, n side: wide because its overdrive is near 0.1 V at ss, -40 C} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=M3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l33 lab=vctrl}
C {lab_pin.sym} 1020 300 0 0 {name=l34 lab=preset_b}
C {lab_pin.sym} 1060 330 0 1 {name=l35 lab=tap}
C {lab_pin.sym} 1060 300 0 1 {name=l36 lab=vdd}
T {pass gate, p side: small and long for low leakage, only needed near vdd} 980 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l37 lab=preset_b}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=preset}
C {lab_pin.sym} 220 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l40 lab=vss}
T {minimum inverter} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=M5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l41 lab=preset_b}
C {lab_pin.sym} 600 600 0 0 {name=l42 lab=preset}
C {lab_pin.sym} 640 630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 640 600 0 1 {name=l44 lab=vdd}
T {minimum inverter} 560 660 0 0 0.2 0.2 {}
C {capa.sym} 200 900 0 0 {name=cw_tap m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 870 0 0 {name=l45 lab=tap}
C {lab_pin.sym} 200 930 0 0 {name=l46 lab=vss}
T {wire-load estimate} 140 960 0 0 0.2 0.2 {}
C {capa.sym} 620 900 0 0 {name=cw_foot m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 870 0 0 {name=l47 lab=foot}
C {lab_pin.sym} 620 930 0 0 {name=l48 lab=vss}
T {wire-load estimate} 560 960 0 0 0.2 0.2 {}
C {capa.sym} 1040 900 0 0 {name=cw_preset_b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 870 0 0 {name=l49 lab=preset_b}
C {lab_pin.sym} 1040 930 0 0 {name=l50 lab=vss}
T {wire-load estimate} 980 960 0 0 0.2 0.2 {}
