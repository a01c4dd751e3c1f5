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
T {up sinks current from out and dn sources it into out, because the ring speeds up as out falls} -600 -700 0 0 0.25 0.25 {}
T {while up is low the sink runs into the mirror diode, so the dn current is a copy of the up current itself} -600 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.26u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sink}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {three ring tail units at 1/16 width and the ring's L: band 0 carries 1.5 times the stage's share, which the overdamped band-0 loop at ff needs} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M2 l=0.26u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=sink_b0}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vss}
T {band0 segment, one unit} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3 l=0.13u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=sink}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=band0}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=sink_b0}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vss}
T {the ring's band switch at 1/16} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4 l=0.26u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=sink_b1}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vss}
T {band1 segment, three units, so that bands 2 and 3 keep their current and band 1 carries 4/3 of its share} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M5 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l17 lab=sink}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=band1}
C {lab_pin.sym} 1940 30 0 1 {name=l19 lab=sink_b1}
C {lab_pin.sym} 1940 0 0 1 {name=l20 lab=vss}
T {as M3} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M6 l=4u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 2420 30 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=vdd}
T {diode, long for matching; its W/L puts mirror within 40 mV of vctrl, and its gate capacitance holds mirror through an up pulse} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=4u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=diode_b0}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {band0 segment, one of M6's three units} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=l30 lab=band0_b}
C {lab_pin.sym} 500 230 0 1 {name=l31 lab=diode_b0}
C {lab_pin.sym} 500 200 0 1 {name=l32 lab=vdd}
T {band switch, a few mV of drop} 420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M9 l=4u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l33 lab=diode_b1}
C {lab_pin.sym} 940 200 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 980 230 0 1 {name=l35 lab=mirror}
C {lab_pin.sym} 980 200 0 1 {name=l36 lab=vdd}
T {band1 segment, as M6} 900 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l38 lab=band1_b}
C {lab_pin.sym} 1460 230 0 1 {name=l39 lab=diode_b1}
C {lab_pin.sym} 1460 200 0 1 {name=l40 lab=vdd}
T {as M8} 1380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=M11 l=4u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 1940 230 0 1 {name=l43 lab=source}
C {lab_pin.sym} 1940 200 0 1 {name=l44 lab=vdd}
T {as M6, sources the dn current} 1860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=M12 l=4u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l45 lab=source_b0}
C {lab_pin.sym} 2380 200 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 2420 230 0 1 {name=l47 lab=source}
C {lab_pin.sym} 2420 200 0 1 {name=l48 lab=vdd}
T {as M7} 2340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=band0_b}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=source_b0}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {as M8} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=M14 l=4u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l53 lab=source_b1}
C {lab_pin.sym} 460 400 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 500 430 0 1 {name=l55 lab=source}
C {lab_pin.sym} 500 400 0 1 {name=l56 lab=vdd}
T {as M9} 420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 940 400 0 0 {name=l58 lab=band1_b}
C {lab_pin.sym} 980 430 0 1 {name=l59 lab=source_b1}
C {lab_pin.sym} 980 400 0 1 {name=l60 lab=vdd}
T {as M8} 900 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1420 400 0 0 {name=l62 lab=up}
C {lab_pin.sym} 1460 430 0 1 {name=l63 lab=sink}
C {lab_pin.sym} 1460 400 0 1 {name=l64 lab=vss}
T {pass gates keep the drop small at both ends of the window} 1380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l65 lab=sink}
C {lab_pin.sym} 1900 400 0 0 {name=l66 lab=upb}
C {lab_pin.sym} 1940 430 0 1 {name=l67 lab=out}
C {lab_pin.sym} 1940 400 0 1 {name=l68 lab=vdd}
T {as M16} 1860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l69 lab=mirror}
C {lab_pin.sym} 2380 400 0 0 {name=l70 lab=upb}
C {lab_pin.sym} 2420 430 0 1 {name=l71 lab=sink}
C {lab_pin.sym} 2420 400 0 1 {name=l72 lab=vss}
T {as M16} 2340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=sink}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=up}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=mirror}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {as M16} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l77 lab=out}
C {lab_pin.sym} 460 600 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 500 630 0 1 {name=l79 lab=source}
C {lab_pin.sym} 500 600 0 1 {name=l80 lab=vss}
T {as M16} 420 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l81 lab=source}
C {lab_pin.sym} 940 600 0 0 {name=l82 lab=dnb}
C {lab_pin.sym} 980 630 0 1 {name=l83 lab=out}
C {lab_pin.sym} 980 600 0 1 {name=l84 lab=vdd}
T {as M16} 900 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l85 lab=dummy}
C {lab_pin.sym} 1420 600 0 0 {name=l86 lab=dnb}
C {lab_pin.sym} 1460 630 0 1 {name=l87 lab=source}
C {lab_pin.sym} 1460 600 0 1 {name=l88 lab=vss}
T {as M16} 1380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 600 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l89 lab=source}
C {lab_pin.sym} 1900 600 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 1940 630 0 1 {name=l91 lab=dummy}
C {lab_pin.sym} 1940 600 0 1 {name=l92 lab=vdd}
T {as M16} 1860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M24 l=1.04u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l93 lab=dummy}
C {lab_pin.sym} 2380 600 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 2420 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l96 lab=vss}
T {long, for matching: its mismatch moves dummy, and the dn side's charge with it; sinks about 2.7 times the base's dn current; kept when the base grew to three units, since grown with it (and M29 with it) it moved the static error at band 3's window bottom from -63 to -156 ps at tt} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M25 l=1.04u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=hold_b0}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {band0 share} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=M26 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l101 lab=dummy}
C {lab_pin.sym} 460 800 0 0 {name=l102 lab=band0}
C {lab_pin.sym} 500 830 0 1 {name=l103 lab=hold_b0}
C {lab_pin.sym} 500 800 0 1 {name=l104 lab=vss}
T {as M3, wider for M25's larger share} 420 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M27 l=1.04u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l105 lab=hold_b1}
C {lab_pin.sym} 940 800 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 980 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 980 800 0 1 {name=l108 lab=vss}
T {band1 share, left at two units: scaled with the band1 segment it held dummy 55 mV under vctrl in band 3 at vs_min and moved the static phase error to -310 ps at tt} 900 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=M28 l=0.13u w=1.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l109 lab=dummy}
C {lab_pin.sym} 1420 800 0 0 {name=l110 lab=band1}
C {lab_pin.sym} 1460 830 0 1 {name=l111 lab=hold_b1}
C {lab_pin.sym} 1460 800 0 1 {name=l112 lab=vss}
T {as M3, wider for M27's larger share} 1380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 800 0 0 {name=M29 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1900 800 0 0 {name=l114 lab=dummy}
C {lab_pin.sym} 1940 830 0 1 {name=l115 lab=dummy}
C {lab_pin.sym} 1940 800 0 1 {name=l116 lab=vdd}
T {carries the spare current; its width puts dummy about 30 mV above vctrl at vs_max (tt), which offsets part of the charge from the sink side} 1860 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=M30 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l117 lab=dummy_b0}
C {lab_pin.sym} 2380 800 0 0 {name=l118 lab=dummy}
C {lab_pin.sym} 2420 830 0 1 {name=l119 lab=dummy}
C {lab_pin.sym} 2420 800 0 1 {name=l120 lab=vdd}
T {band0 share} 2340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M31 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=band0_b}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=dummy_b0}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
T {band switch, wider for M30's current} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=M32 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l125 lab=dummy_b1}
C {lab_pin.sym} 460 1000 0 0 {name=l126 lab=dummy}
C {lab_pin.sym} 500 1030 0 1 {name=l127 lab=dummy}
C {lab_pin.sym} 500 1000 0 1 {name=l128 lab=vdd}
T {band1 share} 420 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=M33 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 940 1000 0 0 {name=l130 lab=band1_b}
C {lab_pin.sym} 980 1030 0 1 {name=l131 lab=dummy_b1}
C {lab_pin.sym} 980 1000 0 1 {name=l132 lab=vdd}
T {as M31} 900 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1420 1000 0 0 {name=l134 lab=band0}
C {lab_pin.sym} 1460 1030 0 1 {name=l135 lab=band0_b}
C {lab_pin.sym} 1460 1000 0 1 {name=l136 lab=vdd}
T {static, minimum} 1380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1000 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 970 0 1 {name=l137 lab=band0_b}
C {lab_pin.sym} 1900 1000 0 0 {name=l138 lab=band0}
C {lab_pin.sym} 1940 1030 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1940 1000 0 1 {name=l140 lab=vss}
T {static, minimum} 1860 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2380 1000 0 0 {name=l142 lab=band1}
C {lab_pin.sym} 2420 1030 0 1 {name=l143 lab=band1_b}
C {lab_pin.sym} 2420 1000 0 1 {name=l144 lab=vdd}
T {static, minimum} 2340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=band1_b}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=band1}
C {lab_pin.sym} 20 1230 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vss}
T {static, minimum} -60 1250 0 0 0.2 0.2 {}
C {capa.sym} 480 1200 0 0 {name=cw_sink m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1170 0 1 {name=l149 lab=sink}
C {lab_pin.sym} 480 1230 0 1 {name=l150 lab=vss}
T {wire-load estimate} 420 1250 0 0 0.2 0.2 {}
C {capa.sym} 960 1200 0 0 {name=cw_source m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1170 0 1 {name=l151 lab=source}
C {lab_pin.sym} 960 1230 0 1 {name=l152 lab=vss}
T {wire-load estimate} 900 1250 0 0 0.2 0.2 {}
C {capa.sym} 1440 1200 0 0 {name=cw_dummy m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 1170 0 1 {name=l153 lab=dummy}
C {lab_pin.sym} 1440 1230 0 1 {name=l154 lab=vss}
T {wire-load estimate} 1380 1250 0 0 0.2 0.2 {}
