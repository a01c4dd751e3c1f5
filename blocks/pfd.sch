v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=pump_en}
C {opin.sym} -400 -480 0 0 {name=p4 lab=up}
C {opin.sym} -400 -440 0 0 {name=p5 lab=upb}
C {opin.sym} -400 -400 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -360 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
T {up rises on ref, dn on fb; once both are up, armed discharges through R1 or R2 and ends both pulses} -600 -700 0 0 0.25 0.25 {}
T {pump_en low holds armed low, so up and dn stay low} -600 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pump_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pump_en_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static, minimum} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=pump_en_b}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=pump_en}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vss}
T {static, minimum} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=up_clock_n}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vdd}
T {clock inverter, two small gates} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=up_clock_n}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vss}
T {as M3} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R1 w=0.5u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 1 {name=l17 lab=up_armed}
C {lab_pin.sym} 1920 30 0 1 {name=l18 lab=up_clear_1}
T {22 squares of rppd set most of the reset pulse} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l19 lab=up_clear_1}
C {lab_pin.sym} 2380 0 0 0 {name=l20 lab=up_pulse}
C {lab_pin.sym} 2420 30 0 1 {name=l21 lab=up_clear_2}
C {lab_pin.sym} 2420 0 0 1 {name=l22 lab=vss}
T {wide, so the resistor sets the clear time; own pulse on top, so both pulse nets see equal loads} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=up_clear_2}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=dn_pulse}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=vss}
T {as M5} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l27 lab=up_armed}
C {lab_pin.sym} 460 200 0 0 {name=l28 lab=up_hold}
C {lab_pin.sym} 500 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 500 200 0 1 {name=l30 lab=vss}
T {minimum, keeps armed low until the clock falls} 420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l31 lab=up_armed}
C {lab_pin.sym} 940 200 0 0 {name=l32 lab=pump_en_b}
C {lab_pin.sym} 980 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 980 200 0 1 {name=l34 lab=vss}
T {minimum, clears while disabled} 900 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l36 lab=up_pulse}
C {lab_pin.sym} 1460 230 0 1 {name=l37 lab=up_arm_1}
C {lab_pin.sym} 1460 200 0 1 {name=l38 lab=vdd}
T {off only while both pulses are up} 1380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l40 lab=dn_pulse}
C {lab_pin.sym} 1940 230 0 1 {name=l41 lab=up_arm_1}
C {lab_pin.sym} 1940 200 0 1 {name=l42 lab=vdd}
T {as M9} 1860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l43 lab=up_arm_1}
C {lab_pin.sym} 2380 200 0 0 {name=l44 lab=up_hold}
C {lab_pin.sym} 2420 230 0 1 {name=l45 lab=up_arm_2}
C {lab_pin.sym} 2420 200 0 1 {name=l46 lab=vdd}
T {small: arming has half a reference period} 2340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l47 lab=up_arm_2}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=pump_en_b}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=up_armed}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=vdd}
T {as M11} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M13 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 460 400 0 0 {name=l52 lab=up_armed}
C {lab_pin.sym} 500 430 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 500 400 0 1 {name=l54 lab=vss}
T {gate capacitance of the reset pulse} 420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 940 400 0 0 {name=l56 lab=up_armed}
C {lab_pin.sym} 980 430 0 1 {name=l57 lab=up_hold_p}
C {lab_pin.sym} 980 400 0 1 {name=l58 lab=vdd}
T {latch feedback, small} 900 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l59 lab=up_hold_p}
C {lab_pin.sym} 1420 400 0 0 {name=l60 lab=up_clock_n}
C {lab_pin.sym} 1460 430 0 1 {name=l61 lab=up_hold}
C {lab_pin.sym} 1460 400 0 1 {name=l62 lab=vdd}
T {latch feedback, small} 1380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l63 lab=up_hold}
C {lab_pin.sym} 1900 400 0 0 {name=l64 lab=up_armed}
C {lab_pin.sym} 1940 430 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1940 400 0 1 {name=l66 lab=vss}
T {latch feedback, minimum} 1860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l67 lab=up_hold}
C {lab_pin.sym} 2380 400 0 0 {name=l68 lab=up_clock_n}
C {lab_pin.sym} 2420 430 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l70 lab=vss}
T {latch feedback, minimum} 2340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=up_armed}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=up_armed_b}
C {lab_pin.sym} 20 600 0 1 {name=l74 lab=vdd}
T {half the NMOS width: switches with armed near 0.35 V} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l75 lab=up_armed_b}
C {lab_pin.sym} 460 600 0 0 {name=l76 lab=up_armed}
C {lab_pin.sym} 500 630 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 500 600 0 1 {name=l78 lab=vss}
T {wide, pulls the switching level down} 420 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l80 lab=up_clock_n}
C {lab_pin.sym} 980 630 0 1 {name=l81 lab=up_pulse_p}
C {lab_pin.sym} 980 600 0 1 {name=l82 lab=vdd}
T {clock side of the weak pull-up} 900 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l83 lab=up_pulse_p}
C {lab_pin.sym} 1420 600 0 0 {name=l84 lab=up_armed_b}
C {lab_pin.sym} 1460 630 0 1 {name=l85 lab=up_pulse}
C {lab_pin.sym} 1460 600 0 1 {name=l86 lab=vdd}
T {weak on purpose: the slow rise of pulse delays the output most at ss, which offsets the slower reset there} 1380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l87 lab=up_pulse}
C {lab_pin.sym} 1900 600 0 0 {name=l88 lab=up_armed_b}
C {lab_pin.sym} 1940 630 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1940 600 0 1 {name=l90 lab=vss}
T {ends the pulse fast} 1860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l91 lab=up_pulse}
C {lab_pin.sym} 2380 600 0 0 {name=l92 lab=up_clock_n}
C {lab_pin.sym} 2420 630 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l94 lab=vss}
T {as M22} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=up_pulse}
C {lab_pin.sym} 20 830 0 1 {name=l97 lab=up_pulse_b}
C {lab_pin.sym} 20 800 0 1 {name=l98 lab=vdd}
T {restores the slow edge of pulse before the split} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l99 lab=up_pulse_b}
C {lab_pin.sym} 460 800 0 0 {name=l100 lab=up_pulse}
C {lab_pin.sym} 500 830 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 500 800 0 1 {name=l102 lab=vss}
T {as M24} 420 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 940 800 0 0 {name=l104 lab=up_pulse_b}
C {lab_pin.sym} 980 830 0 1 {name=l105 lab=up_early}
C {lab_pin.sym} 980 800 0 1 {name=l106 lab=vdd}
T {matches the delay of the pass gate M28} 900 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l107 lab=up_early}
C {lab_pin.sym} 1420 800 0 0 {name=l108 lab=up_pulse_b}
C {lab_pin.sym} 1460 830 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l110 lab=vss}
T {as M26} 1380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 800 0 0 {name=M28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l111 lab=up_pulse_b}
C {lab_pin.sym} 1900 800 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1940 830 0 1 {name=l113 lab=up_late}
C {lab_pin.sym} 1940 800 0 1 {name=l114 lab=vdd}
T {always on, matches the delay of M26} 1860 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l115 lab=up_late}
C {lab_pin.sym} 2380 800 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2420 830 0 1 {name=l117 lab=up_pulse_b}
C {lab_pin.sym} 2420 800 0 1 {name=l118 lab=vss}
T {as M28} 2340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l120 lab=up_late}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=up}
C {lab_pin.sym} 20 1000 0 1 {name=l122 lab=vdd}
T {drives the six pump units} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l123 lab=up}
C {lab_pin.sym} 460 1000 0 0 {name=l124 lab=up_late}
C {lab_pin.sym} 500 1030 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 500 1000 0 1 {name=l126 lab=vss}
T {as M30} 420 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 940 1000 0 0 {name=l128 lab=up_early}
C {lab_pin.sym} 980 1030 0 1 {name=l129 lab=upb}
C {lab_pin.sym} 980 1000 0 1 {name=l130 lab=vdd}
T {as M30} 900 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l131 lab=upb}
C {lab_pin.sym} 1420 1000 0 0 {name=l132 lab=up_early}
C {lab_pin.sym} 1460 1030 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1460 1000 0 1 {name=l134 lab=vss}
T {as M31} 1380 1050 0 0 0.2 0.2 {}
C {capa.sym} 1920 1000 0 0 {name=cw_up_armed m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 970 0 1 {name=l135 lab=up_armed}
C {lab_pin.sym} 1920 1030 0 1 {name=l136 lab=vss}
T {wire-load estimate} 1860 1050 0 0 0.2 0.2 {}
C {capa.sym} 2400 1000 0 0 {name=cw_up_pulse m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 970 0 1 {name=l137 lab=up_pulse}
C {lab_pin.sym} 2400 1030 0 1 {name=l138 lab=vss}
T {wire-load estimate} 2340 1050 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=cw_up_pulse_b m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1170 0 1 {name=l139 lab=up_pulse_b}
C {lab_pin.sym} 0 1230 0 1 {name=l140 lab=vss}
T {wire-load estimate} -60 1250 0 0 0.2 0.2 {}
C {capa.sym} 480 1200 0 0 {name=cw_up m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1170 0 1 {name=l141 lab=up}
C {lab_pin.sym} 480 1230 0 1 {name=l142 lab=vss}
T {wire-load estimate, to the six pump units} 420 1250 0 0 0.2 0.2 {}
C {capa.sym} 960 1200 0 0 {name=cw_upb m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1170 0 1 {name=l143 lab=upb}
C {lab_pin.sym} 960 1230 0 1 {name=l144 lab=vss}
T {wire-load estimate, to the six pump units} 900 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l146 lab=fb}
C {lab_pin.sym} 1460 1230 0 1 {name=l147 lab=dn_clock_n}
C {lab_pin.sym} 1460 1200 0 1 {name=l148 lab=vdd}
T {as M3} 1380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1200 0 0 {name=M35 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 1 {name=l149 lab=dn_clock_n}
C {lab_pin.sym} 1900 1200 0 0 {name=l150 lab=fb}
C {lab_pin.sym} 1940 1230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1940 1200 0 1 {name=l152 lab=vss}
T {as M4} 1860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=R2 w=0.5u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 1 {name=l153 lab=dn_armed}
C {lab_pin.sym} 2400 1230 0 1 {name=l154 lab=dn_clear_1}
T {as R1} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M36 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l155 lab=dn_clear_1}
C {lab_pin.sym} -20 1400 0 0 {name=l156 lab=dn_pulse}
C {lab_pin.sym} 20 1430 0 1 {name=l157 lab=dn_clear_2}
C {lab_pin.sym} 20 1400 0 1 {name=l158 lab=vss}
T {as M5} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1400 0 0 {name=M37 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 1 {name=l159 lab=dn_clear_2}
C {lab_pin.sym} 460 1400 0 0 {name=l160 lab=up_pulse}
C {lab_pin.sym} 500 1430 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 500 1400 0 1 {name=l162 lab=vss}
T {as M6} 420 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 1 {name=l163 lab=dn_armed}
C {lab_pin.sym} 940 1400 0 0 {name=l164 lab=dn_hold}
C {lab_pin.sym} 980 1430 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 980 1400 0 1 {name=l166 lab=vss}
T {as M7} 900 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l167 lab=dn_armed}
C {lab_pin.sym} 1420 1400 0 0 {name=l168 lab=pump_en_b}
C {lab_pin.sym} 1460 1430 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1460 1400 0 1 {name=l170 lab=vss}
T {as M8} 1380 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1400 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1370 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1900 1400 0 0 {name=l172 lab=dn_pulse}
C {lab_pin.sym} 1940 1430 0 1 {name=l173 lab=dn_arm_1}
C {lab_pin.sym} 1940 1400 0 1 {name=l174 lab=vdd}
T {as M9} 1860 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2380 1400 0 0 {name=l176 lab=up_pulse}
C {lab_pin.sym} 2420 1430 0 1 {name=l177 lab=dn_arm_1}
C {lab_pin.sym} 2420 1400 0 1 {name=l178 lab=vdd}
T {as M10} 2340 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l179 lab=dn_arm_1}
C {lab_pin.sym} -20 1600 0 0 {name=l180 lab=dn_hold}
C {lab_pin.sym} 20 1630 0 1 {name=l181 lab=dn_arm_2}
C {lab_pin.sym} 20 1600 0 1 {name=l182 lab=vdd}
T {as M11} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1600 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l183 lab=dn_arm_2}
C {lab_pin.sym} 460 1600 0 0 {name=l184 lab=pump_en_b}
C {lab_pin.sym} 500 1630 0 1 {name=l185 lab=dn_armed}
C {lab_pin.sym} 500 1600 0 1 {name=l186 lab=vdd}
T {as M12} 420 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=M44 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 940 1600 0 0 {name=l188 lab=dn_armed}
C {lab_pin.sym} 980 1630 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 980 1600 0 1 {name=l190 lab=vss}
T {as M13} 900 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1600 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1420 1600 0 0 {name=l192 lab=dn_armed}
C {lab_pin.sym} 1460 1630 0 1 {name=l193 lab=dn_hold_p}
C {lab_pin.sym} 1460 1600 0 1 {name=l194 lab=vdd}
T {as M14} 1380 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1600 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l195 lab=dn_hold_p}
C {lab_pin.sym} 1900 1600 0 0 {name=l196 lab=dn_clock_n}
C {lab_pin.sym} 1940 1630 0 1 {name=l197 lab=dn_hold}
C {lab_pin.sym} 1940 1600 0 1 {name=l198 lab=vdd}
T {as M15} 1860 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l199 lab=dn_hold}
C {lab_pin.sym} 2380 1600 0 0 {name=l200 lab=dn_armed}
C {lab_pin.sym} 2420 1630 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2420 1600 0 1 {name=l202 lab=vss}
T {as M16} 2340 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l203 lab=dn_hold}
C {lab_pin.sym} -20 1800 0 0 {name=l204 lab=dn_clock_n}
C {lab_pin.sym} 20 1830 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l206 lab=vss}
T {as M17} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1800 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 460 1800 0 0 {name=l208 lab=dn_armed}
C {lab_pin.sym} 500 1830 0 1 {name=l209 lab=dn_armed_b}
C {lab_pin.sym} 500 1800 0 1 {name=l210 lab=vdd}
T {as M18} 420 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l211 lab=dn_armed_b}
C {lab_pin.sym} 940 1800 0 0 {name=l212 lab=dn_armed}
C {lab_pin.sym} 980 1830 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 980 1800 0 1 {name=l214 lab=vss}
T {as M19} 900 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1800 0 0 {name=M51 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1420 1800 0 0 {name=l216 lab=dn_clock_n}
C {lab_pin.sym} 1460 1830 0 1 {name=l217 lab=dn_pulse_p}
C {lab_pin.sym} 1460 1800 0 1 {name=l218 lab=vdd}
T {as M20} 1380 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1800 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1770 0 1 {name=l219 lab=dn_pulse_p}
C {lab_pin.sym} 1900 1800 0 0 {name=l220 lab=dn_armed_b}
C {lab_pin.sym} 1940 1830 0 1 {name=l221 lab=dn_pulse}
C {lab_pin.sym} 1940 1800 0 1 {name=l222 lab=vdd}
T {as M21} 1860 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l223 lab=dn_pulse}
C {lab_pin.sym} 2380 1800 0 0 {name=l224 lab=dn_armed_b}
C {lab_pin.sym} 2420 1830 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2420 1800 0 1 {name=l226 lab=vss}
T {as M22} 2340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l227 lab=dn_pulse}
C {lab_pin.sym} -20 2000 0 0 {name=l228 lab=dn_clock_n}
C {lab_pin.sym} 20 2030 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l230 lab=vss}
T {as M23} -60 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2000 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1970 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 460 2000 0 0 {name=l232 lab=dn_pulse}
C {lab_pin.sym} 500 2030 0 1 {name=l233 lab=dn_pulse_b}
C {lab_pin.sym} 500 2000 0 1 {name=l234 lab=vdd}
T {as M24} 420 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l235 lab=dn_pulse_b}
C {lab_pin.sym} 940 2000 0 0 {name=l236 lab=dn_pulse}
C {lab_pin.sym} 980 2030 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 980 2000 0 1 {name=l238 lab=vss}
T {as M25} 900 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2000 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1420 2000 0 0 {name=l240 lab=dn_pulse_b}
C {lab_pin.sym} 1460 2030 0 1 {name=l241 lab=dn_early}
C {lab_pin.sym} 1460 2000 0 1 {name=l242 lab=vdd}
T {as M26} 1380 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2000 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1970 0 1 {name=l243 lab=dn_early}
C {lab_pin.sym} 1900 2000 0 0 {name=l244 lab=dn_pulse_b}
C {lab_pin.sym} 1940 2030 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 1940 2000 0 1 {name=l246 lab=vss}
T {as M27} 1860 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2000 0 0 {name=M59 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l247 lab=dn_pulse_b}
C {lab_pin.sym} 2380 2000 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 2420 2030 0 1 {name=l249 lab=dn_late}
C {lab_pin.sym} 2420 2000 0 1 {name=l250 lab=vdd}
T {as M28} 2340 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M60 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l251 lab=dn_late}
C {lab_pin.sym} -20 2200 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l253 lab=dn_pulse_b}
C {lab_pin.sym} 20 2200 0 1 {name=l254 lab=vss}
T {as M29} -60 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2200 0 0 {name=M61 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2170 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 460 2200 0 0 {name=l256 lab=dn_late}
C {lab_pin.sym} 500 2230 0 1 {name=l257 lab=dn}
C {lab_pin.sym} 500 2200 0 1 {name=l258 lab=vdd}
T {as M30} 420 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2170 0 1 {name=l259 lab=dn}
C {lab_pin.sym} 940 2200 0 0 {name=l260 lab=dn_late}
C {lab_pin.sym} 980 2230 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 980 2200 0 1 {name=l262 lab=vss}
T {as M31} 900 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2200 0 0 {name=M63 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1420 2200 0 0 {name=l264 lab=dn_early}
C {lab_pin.sym} 1460 2230 0 1 {name=l265 lab=dnb}
C {lab_pin.sym} 1460 2200 0 1 {name=l266 lab=vdd}
T {as M32} 1380 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2200 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2170 0 1 {name=l267 lab=dnb}
C {lab_pin.sym} 1900 2200 0 0 {name=l268 lab=dn_early}
C {lab_pin.sym} 1940 2230 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 1940 2200 0 1 {name=l270 lab=vss}
T {as M33} 1860 2250 0 0 0.2 0.2 {}
C {capa.sym} 2400 2200 0 0 {name=cw_dn_armed m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 2170 0 1 {name=l271 lab=dn_armed}
C {lab_pin.sym} 2400 2230 0 1 {name=l272 lab=vss}
T {wire-load estimate} 2340 2250 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=cw_dn_pulse m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2370 0 1 {name=l273 lab=dn_pulse}
C {lab_pin.sym} 0 2430 0 1 {name=l274 lab=vss}
T {wire-load estimate} -60 2450 0 0 0.2 0.2 {}
C {capa.sym} 480 2400 0 0 {name=cw_dn_pulse_b m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 2370 0 1 {name=l275 lab=dn_pulse_b}
C {lab_pin.sym} 480 2430 0 1 {name=l276 lab=vss}
T {wire-load estimate} 420 2450 0 0 0.2 0.2 {}
C {capa.sym} 960 2400 0 0 {name=cw_dn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 2370 0 1 {name=l277 lab=dn}
C {lab_pin.sym} 960 2430 0 1 {name=l278 lab=vss}
T {wire-load estimate, to the six pump units} 900 2450 0 0 0.2 0.2 {}
C {capa.sym} 1440 2400 0 0 {name=cw_dnb m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 2370 0 1 {name=l279 lab=dnb}
C {lab_pin.sym} 1440 2430 0 1 {name=l280 lab=vss}
T {wire-load estimate, to the six pump units} 1380 2450 0 0 0.2 0.2 {}
