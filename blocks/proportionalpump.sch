v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=band0}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=band1}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
T {proportional pump: 54 pump units' current in one cell's devices (never more instances: each adds 55 transistors to the loop benches), into vbp; up sinks current from out and dn sources it into out} -600 -700 0 0 0.25 0.25 {}
T {parked, the sink and the dn source run into park_up and park_dn, which two amplifiers hold at out, so the switched nodes stay at one level parked and on; M7 shares M6's gate, so the dn current is a copy of the parked sink current} -600 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.26u w=21.6u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sink}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {54 pump units' sink in one device, nine for each of the six stage halves that the vbp half-buffer holds; base 0.8 of the stage's share, so that band 0, where vbp carries more of the ring's gain, is not overdamped at ratio 8} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M2 l=0.26u w=18.9u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=sink_b0}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vss}
T {band0 segment, 1.4 sixteenths a unit, so that band 1 keeps the stage's share} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3 l=0.13u w=12.1u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=sink}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=band0}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=sink_b0}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vss}
T {the ring's band switch at 1/16} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4 l=0.26u w=86.4u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=sink_b1}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vss}
T {band1 segment, 6.4 sixteenths a unit: bands 2 and 3 carry 4/3 of the stage's share, for the damping at ss and at ss, -40 C} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M5 l=0.13u w=55.3u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l17 lab=sink}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=band1}
C {lab_pin.sym} 1940 30 0 1 {name=l19 lab=sink_b1}
C {lab_pin.sym} 1940 0 0 1 {name=l20 lab=vss}
T {as M3} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M6 l=1u w=216u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 2420 30 0 1 {name=l23 lab=park_up}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=vdd}
T {takes the parked sink current with park_up held at out, so its gate sets the dn current} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=1u w=216u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=source}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {dn source, as M6 and with its drain at the same level} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M8 l=0.13u w=4.5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l29 lab=out}
C {lab_pin.sym} 460 200 0 0 {name=l30 lab=up_s}
C {lab_pin.sym} 500 230 0 1 {name=l31 lab=sink}
C {lab_pin.sym} 500 200 0 1 {name=l32 lab=vss}
T {pass gates; at 7u the charge that sink and source take back after each edge grew with the pulse width at ss, 125 C} 420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M9 l=0.13u w=4.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l33 lab=sink}
C {lab_pin.sym} 940 200 0 0 {name=l34 lab=upb_s}
C {lab_pin.sym} 980 230 0 1 {name=l35 lab=out}
C {lab_pin.sym} 980 200 0 1 {name=l36 lab=vdd}
T {as M8} 900 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=M10 l=0.13u w=4.5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l37 lab=park_up}
C {lab_pin.sym} 1420 200 0 0 {name=l38 lab=upb_s}
C {lab_pin.sym} 1460 230 0 1 {name=l39 lab=sink}
C {lab_pin.sym} 1460 200 0 1 {name=l40 lab=vss}
T {as M8} 1380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=M11 l=0.13u w=4.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l41 lab=sink}
C {lab_pin.sym} 1900 200 0 0 {name=l42 lab=up_s}
C {lab_pin.sym} 1940 230 0 1 {name=l43 lab=park_up}
C {lab_pin.sym} 1940 200 0 1 {name=l44 lab=vdd}
T {as M8} 1860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M12 l=0.13u w=4.5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l45 lab=out}
C {lab_pin.sym} 2380 200 0 0 {name=l46 lab=dn_s}
C {lab_pin.sym} 2420 230 0 1 {name=l47 lab=source}
C {lab_pin.sym} 2420 200 0 1 {name=l48 lab=vss}
T {as M8} 2340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=4.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=source}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=dnb_s}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=out}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {as M8} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M14 l=0.13u w=4.5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l53 lab=park_dn}
C {lab_pin.sym} 460 400 0 0 {name=l54 lab=dnb_s}
C {lab_pin.sym} 500 430 0 1 {name=l55 lab=source}
C {lab_pin.sym} 500 400 0 1 {name=l56 lab=vss}
T {as M8} 420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=M15 l=0.13u w=4.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l57 lab=source}
C {lab_pin.sym} 940 400 0 0 {name=l58 lab=dn_s}
C {lab_pin.sym} 980 430 0 1 {name=l59 lab=park_dn}
C {lab_pin.sym} 980 400 0 1 {name=l60 lab=vdd}
T {as M8} 900 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=M16 l=1.04u w=59.4u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l61 lab=park_dn}
C {lab_pin.sym} 1420 400 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1460 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l64 lab=vss}
T {sinks the parked dn current and about as much again, which M21 returns} 1380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=M17 l=1.04u w=29.7u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l65 lab=hold_b0}
C {lab_pin.sym} 1900 400 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1940 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1940 400 0 1 {name=l68 lab=vss}
T {band0 share} 1860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M18 l=0.13u w=17.28u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l69 lab=park_dn}
C {lab_pin.sym} 2380 400 0 0 {name=l70 lab=band0}
C {lab_pin.sym} 2420 430 0 1 {name=l71 lab=hold_b0}
C {lab_pin.sym} 2420 400 0 1 {name=l72 lab=vss}
T {as M3, wider for M17's larger share} 2340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M19 l=1.04u w=79.2u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=hold_b1}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {band1 share} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M20 l=0.13u w=46.08u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l77 lab=park_dn}
C {lab_pin.sym} 460 600 0 0 {name=l78 lab=band1}
C {lab_pin.sym} 500 630 0 1 {name=l79 lab=hold_b1}
C {lab_pin.sym} 500 600 0 1 {name=l80 lab=vss}
T {as M3, wider for M19's larger share} 420 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M21 l=1u w=216u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l82 lab=dump}
C {lab_pin.sym} 980 630 0 1 {name=l83 lab=park_dn}
C {lab_pin.sym} 980 600 0 1 {name=l84 lab=vdd}
T {returns what M16 to M20 sink beyond the parked dn current, with park_dn held at out} 900 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=M22 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l85 lab=hold_mirror}
C {lab_pin.sym} 1420 600 0 0 {name=l86 lab=park_up}
C {lab_pin.sym} 1460 630 0 1 {name=l87 lab=hold_tail}
C {lab_pin.sym} 1460 600 0 1 {name=l88 lab=vss}
T {NMOS pair, for headroom at the window's low end at ss, 1.14 V, -40 C} 1380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=M23 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l89 lab=hold}
C {lab_pin.sym} 1900 600 0 0 {name=l90 lab=out}
C {lab_pin.sym} 1940 630 0 1 {name=l91 lab=hold_tail}
C {lab_pin.sym} 1940 600 0 1 {name=l92 lab=vss}
T {as M22} 1860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l94 lab=hold_mirror}
C {lab_pin.sym} 2420 630 0 1 {name=l95 lab=hold_mirror}
C {lab_pin.sym} 2420 600 0 1 {name=l96 lab=vdd}
T {mirror load} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M25 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=hold_mirror}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=hold}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
T {as M24} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=M26 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l101 lab=hold_tail}
C {lab_pin.sym} 460 800 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 500 830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 500 800 0 1 {name=l104 lab=vss}
T {tail, one unit's base current} 420 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M27 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l105 lab=dump_mirror}
C {lab_pin.sym} 940 800 0 0 {name=l106 lab=park_dn}
C {lab_pin.sym} 980 830 0 1 {name=l107 lab=dump_tail}
C {lab_pin.sym} 980 800 0 1 {name=l108 lab=vss}
T {as M22} 900 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=M28 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l109 lab=dump}
C {lab_pin.sym} 1420 800 0 0 {name=l110 lab=out}
C {lab_pin.sym} 1460 830 0 1 {name=l111 lab=dump_tail}
C {lab_pin.sym} 1460 800 0 1 {name=l112 lab=vss}
T {as M22} 1380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 800 0 0 {name=M29 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1900 800 0 0 {name=l114 lab=dump_mirror}
C {lab_pin.sym} 1940 830 0 1 {name=l115 lab=dump_mirror}
C {lab_pin.sym} 1940 800 0 1 {name=l116 lab=vdd}
T {as M24} 1860 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=M30 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l118 lab=dump_mirror}
C {lab_pin.sym} 2420 830 0 1 {name=l119 lab=dump}
C {lab_pin.sym} 2420 800 0 1 {name=l120 lab=vdd}
T {as M24} 2340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M31 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=dump_tail}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
T {as M26} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l125 lab=up_s1}
C {lab_pin.sym} 460 1000 0 0 {name=l126 lab=upb}
C {lab_pin.sym} 500 1030 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 500 1000 0 1 {name=l128 lab=vss}
T {three inverters from the complement give each pass gate a sharp edge of its own; small input, so that the detector drives a light load} 420 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 940 1000 0 0 {name=l130 lab=upb}
C {lab_pin.sym} 980 1030 0 1 {name=l131 lab=up_s1}
C {lab_pin.sym} 980 1000 0 1 {name=l132 lab=vdd}
T {as M32} 900 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l133 lab=up_s2}
C {lab_pin.sym} 1420 1000 0 0 {name=l134 lab=up_s1}
C {lab_pin.sym} 1460 1030 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1460 1000 0 1 {name=l136 lab=vss}
T {as M32, twice as wide} 1380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1000 0 0 {name=M35 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 970 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1900 1000 0 0 {name=l138 lab=up_s1}
C {lab_pin.sym} 1940 1030 0 1 {name=l139 lab=up_s2}
C {lab_pin.sym} 1940 1000 0 1 {name=l140 lab=vdd}
T {as M34} 1860 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=M36 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l141 lab=up_s}
C {lab_pin.sym} 2380 1000 0 0 {name=l142 lab=up_s2}
C {lab_pin.sym} 2420 1030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2420 1000 0 1 {name=l144 lab=vss}
T {as M32, three times as wide} 2340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M37 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=up_s2}
C {lab_pin.sym} 20 1230 0 1 {name=l147 lab=up_s}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
T {as M36} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l149 lab=upb_s1}
C {lab_pin.sym} 460 1200 0 0 {name=l150 lab=up}
C {lab_pin.sym} 500 1230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 500 1200 0 1 {name=l152 lab=vss}
T {as M32} 420 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=l154 lab=up}
C {lab_pin.sym} 980 1230 0 1 {name=l155 lab=upb_s1}
C {lab_pin.sym} 980 1200 0 1 {name=l156 lab=vdd}
T {as M38} 900 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l157 lab=upb_s2}
C {lab_pin.sym} 1420 1200 0 0 {name=l158 lab=upb_s1}
C {lab_pin.sym} 1460 1230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1460 1200 0 1 {name=l160 lab=vss}
T {as M34} 1380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1900 1200 0 0 {name=l162 lab=upb_s1}
C {lab_pin.sym} 1940 1230 0 1 {name=l163 lab=upb_s2}
C {lab_pin.sym} 1940 1200 0 1 {name=l164 lab=vdd}
T {as M40} 1860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M42 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l165 lab=upb_s}
C {lab_pin.sym} 2380 1200 0 0 {name=l166 lab=upb_s2}
C {lab_pin.sym} 2420 1230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l168 lab=vss}
T {as M36} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M43 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=upb_s2}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=upb_s}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vdd}
T {as M42} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1400 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 1 {name=l173 lab=dn_s1}
C {lab_pin.sym} 460 1400 0 0 {name=l174 lab=dnb}
C {lab_pin.sym} 500 1430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 500 1400 0 1 {name=l176 lab=vss}
T {as M32} 420 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 940 1400 0 0 {name=l178 lab=dnb}
C {lab_pin.sym} 980 1430 0 1 {name=l179 lab=dn_s1}
C {lab_pin.sym} 980 1400 0 1 {name=l180 lab=vdd}
T {as M44} 900 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l181 lab=dn_s2}
C {lab_pin.sym} 1420 1400 0 0 {name=l182 lab=dn_s1}
C {lab_pin.sym} 1460 1430 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1460 1400 0 1 {name=l184 lab=vss}
T {as M34} 1380 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1400 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1370 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1900 1400 0 0 {name=l186 lab=dn_s1}
C {lab_pin.sym} 1940 1430 0 1 {name=l187 lab=dn_s2}
C {lab_pin.sym} 1940 1400 0 1 {name=l188 lab=vdd}
T {as M46} 1860 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=M48 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l189 lab=dn_s}
C {lab_pin.sym} 2380 1400 0 0 {name=l190 lab=dn_s2}
C {lab_pin.sym} 2420 1430 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2420 1400 0 1 {name=l192 lab=vss}
T {as M36} 2340 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M49 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=dn_s2}
C {lab_pin.sym} 20 1630 0 1 {name=l195 lab=dn_s}
C {lab_pin.sym} 20 1600 0 1 {name=l196 lab=vdd}
T {as M48} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1600 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l197 lab=dnb_s1}
C {lab_pin.sym} 460 1600 0 0 {name=l198 lab=dn}
C {lab_pin.sym} 500 1630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 500 1600 0 1 {name=l200 lab=vss}
T {as M32} 420 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1600 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 940 1600 0 0 {name=l202 lab=dn}
C {lab_pin.sym} 980 1630 0 1 {name=l203 lab=dnb_s1}
C {lab_pin.sym} 980 1600 0 1 {name=l204 lab=vdd}
T {as M50} 900 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l205 lab=dnb_s2}
C {lab_pin.sym} 1420 1600 0 0 {name=l206 lab=dnb_s1}
C {lab_pin.sym} 1460 1630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1460 1600 0 1 {name=l208 lab=vss}
T {as M34} 1380 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1600 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1900 1600 0 0 {name=l210 lab=dnb_s1}
C {lab_pin.sym} 1940 1630 0 1 {name=l211 lab=dnb_s2}
C {lab_pin.sym} 1940 1600 0 1 {name=l212 lab=vdd}
T {as M52} 1860 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=M54 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l213 lab=dnb_s}
C {lab_pin.sym} 2380 1600 0 0 {name=l214 lab=dnb_s2}
C {lab_pin.sym} 2420 1630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2420 1600 0 1 {name=l216 lab=vss}
T {as M36} 2340 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M55 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=dnb_s2}
C {lab_pin.sym} 20 1830 0 1 {name=l219 lab=dnb_s}
C {lab_pin.sym} 20 1800 0 1 {name=l220 lab=vdd}
T {as M54} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 1800 0 0 {name=Chold model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1770 0 1 {name=l221 lab=hold}
C {lab_pin.sym} 480 1830 0 1 {name=l222 lab=park_up}
T {Miller capacitance across M6, so that the hold loop settles with park_up's capacitance as its second pole} 420 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1800 0 0 {name=Cdump model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1770 0 1 {name=l223 lab=dump}
C {lab_pin.sym} 960 1830 0 1 {name=l224 lab=park_dn}
T {as Chold across M21} 900 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1800 0 0 {name=Cpark_up model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1770 0 1 {name=l225 lab=park_up}
C {lab_pin.sym} 1440 1830 0 1 {name=l226 lab=vss}
T {holds park_up through an up pulse, while M6 keeps its current} 1380 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1800 0 0 {name=Cpark_dn model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1770 0 1 {name=l227 lab=park_dn}
C {lab_pin.sym} 1920 1830 0 1 {name=l228 lab=vss}
T {as Cpark_up} 1860 1850 0 0 0.2 0.2 {}
C {capa.sym} 2400 1800 0 0 {name=cw_sink m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 1770 0 1 {name=l229 lab=sink}
C {lab_pin.sym} 2400 1830 0 1 {name=l230 lab=vss}
T {wire-load estimate} 2340 1850 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=cw_source m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1970 0 1 {name=l231 lab=source}
C {lab_pin.sym} 0 2030 0 1 {name=l232 lab=vss}
T {wire-load estimate} -60 2050 0 0 0.2 0.2 {}
