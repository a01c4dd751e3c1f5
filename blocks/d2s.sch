v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l1 lab=da}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=ta}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=vss}
T {pair A: steered fully by a 0.4 V swing, input near 10 fF a side} 140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -330 0 1 {name=l5 lab=a}
C {lab_pin.sym} 600 -300 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 640 -270 0 1 {name=l7 lab=ta}
C {lab_pin.sym} 640 -300 0 1 {name=l8 lab=vss}
T {as M1} 560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l9 lab=da}
C {lab_pin.sym} 1020 -300 0 0 {name=l10 lab=da}
C {lab_pin.sym} 1060 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 -300 0 1 {name=l12 lab=vdd}
T {mirror A, fast enough for 2 GHz at ss} 980 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -300 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -270 0 1 {name=l13 lab=a}
C {lab_pin.sym} 1440 -300 0 0 {name=l14 lab=da}
C {lab_pin.sym} 1480 -330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 -300 0 1 {name=l16 lab=vdd}
T {as M3} 1400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -300 0 0 {name=M5 l=0.26u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 1860 -300 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1900 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1900 -300 0 1 {name=l20 lab=vss}
T {tail at twice L, about 110 uA at tt} 1820 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l21 lab=db}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l23 lab=tb}
C {lab_pin.sym} 220 0 0 1 {name=l24 lab=vss}
T {pair B: pair A with inputs swapped} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l25 lab=b}
C {lab_pin.sym} 600 0 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 640 30 0 1 {name=l27 lab=tb}
C {lab_pin.sym} 640 0 0 1 {name=l28 lab=vss}
T {as M6} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l29 lab=db}
C {lab_pin.sym} 1020 0 0 0 {name=l30 lab=db}
C {lab_pin.sym} 1060 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l32 lab=vdd}
T {as M3} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l33 lab=b}
C {lab_pin.sym} 1440 0 0 0 {name=l34 lab=db}
C {lab_pin.sym} 1480 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1480 0 0 1 {name=l36 lab=vdd}
T {as M3} 1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=M10 l=0.26u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l37 lab=tb}
C {lab_pin.sym} 1860 0 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1900 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l40 lab=vss}
T {as M5} 1820 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M11 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l41 lab=na}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=a}
C {lab_pin.sym} 220 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l44 lab=vss}
T {inv_1 size} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 300 0 0 {name=M12 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 330 0 1 {name=l45 lab=na}
C {lab_pin.sym} 600 300 0 0 {name=l46 lab=a}
C {lab_pin.sym} 640 270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 640 300 0 1 {name=l48 lab=vdd}
T {inv_1 size} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=M13 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l49 lab=nb}
C {lab_pin.sym} 1020 300 0 0 {name=l50 lab=b}
C {lab_pin.sym} 1060 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1060 300 0 1 {name=l52 lab=vss}
T {inv_1 size} 980 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 300 0 0 {name=M14 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 330 0 1 {name=l53 lab=nb}
C {lab_pin.sym} 1440 300 0 0 {name=l54 lab=b}
C {lab_pin.sym} 1480 270 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1480 300 0 1 {name=l56 lab=vdd}
T {inv_1 size} 1400 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 300 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l57 lab=nb}
C {lab_pin.sym} 1860 300 0 0 {name=l58 lab=na}
C {lab_pin.sym} 1900 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1900 300 0 1 {name=l60 lab=vss}
T {cross-coupled at 0.8 of the main inverters: keeps na and nb complementary, so out stays at 50 %} 1820 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M16 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l61 lab=nb}
C {lab_pin.sym} 180 600 0 0 {name=l62 lab=na}
C {lab_pin.sym} 220 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l64 lab=vdd}
T {as M15} 140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l65 lab=na}
C {lab_pin.sym} 600 600 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 640 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 640 600 0 1 {name=l68 lab=vss}
T {as M15} 560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=M18 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l69 lab=na}
C {lab_pin.sym} 1020 600 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 1060 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1060 600 0 1 {name=l72 lab=vdd}
T {as M15} 980 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l73 lab=out}
C {lab_pin.sym} 1440 600 0 0 {name=l74 lab=na}
C {lab_pin.sym} 1480 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1480 600 0 1 {name=l76 lab=vss}
T {drives divider clock and outbuf input} 1400 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 600 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 630 0 1 {name=l77 lab=out}
C {lab_pin.sym} 1860 600 0 0 {name=l78 lab=na}
C {lab_pin.sym} 1900 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1900 600 0 1 {name=l80 lab=vdd}
T {as M19} 1820 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l81 lab=spare}
C {lab_pin.sym} 180 900 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 220 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l84 lab=vss}
T {load on nb equal to that on na} 140 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 900 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l85 lab=spare}
C {lab_pin.sym} 600 900 0 0 {name=l86 lab=nb}
C {lab_pin.sym} 640 870 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 640 900 0 1 {name=l88 lab=vdd}
T {as M21} 560 960 0 0 0.2 0.2 {}
C {capa.sym} 1040 900 0 0 {name=cw_a m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 870 0 0 {name=l89 lab=a}
C {lab_pin.sym} 1040 930 0 0 {name=l90 lab=vss}
T {wire-load estimate} 980 960 0 0 0.2 0.2 {}
C {capa.sym} 1460 900 0 0 {name=cw_b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 870 0 0 {name=l91 lab=b}
C {lab_pin.sym} 1460 930 0 0 {name=l92 lab=vss}
T {wire-load estimate} 1400 960 0 0 0.2 0.2 {}
C {capa.sym} 1880 900 0 0 {name=cw_na m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1880 870 0 0 {name=l93 lab=na}
C {lab_pin.sym} 1880 930 0 0 {name=l94 lab=vss}
T {wire-load estimate} 1820 960 0 0 0.2 0.2 {}
C {capa.sym} 200 1200 0 0 {name=cw_nb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1170 0 0 {name=l95 lab=nb}
C {lab_pin.sym} 200 1230 0 0 {name=l96 lab=vss}
T {wire-load estimate} 140 1260 0 0 0.2 0.2 {}
C {capa.sym} 620 1200 0 0 {name=cw_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 1170 0 0 {name=l97 lab=out}
C {lab_pin.sym} 620 1230 0 0 {name=l98 lab=vss}
T {wire-load estimate} 560 1260 0 0 0.2 0.2 {}
