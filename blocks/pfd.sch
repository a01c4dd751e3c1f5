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
T {nine-NAND detector on rising edges: up rises on ref, dn on fb, and reset_b ends both once both are up} -600 -700 0 0 0.25 0.25 {}
T {pump_en low holds reset_b low, so up and dn stay low} -600 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ref_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter, twice the NMOS} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=ref_b}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vss}
T {input inverter, small load on the clock} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=fb_b}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vdd}
T {as the ref inverter} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=fb_b}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vss}
T {as the ref inverter} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=ref_b}
C {lab_pin.sym} 1940 30 0 1 {name=l19 lab=up_edge}
C {lab_pin.sym} 1940 0 0 1 {name=l20 lab=vdd}
T {edge gate, wide enough that the reset's buffer follows the edge closely} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=up_out_b}
C {lab_pin.sym} 2420 30 0 1 {name=l23 lab=up_edge}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=vdd}
T {as the gate's first PMOS} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=up_edge}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ref_b}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=up_edge_1}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {two in series} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l29 lab=up_edge_1}
C {lab_pin.sym} 460 200 0 0 {name=l30 lab=up_out_b}
C {lab_pin.sym} 500 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 500 200 0 1 {name=l32 lab=vss}
T {as the gate's first NMOS} 420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l34 lab=up_edge}
C {lab_pin.sym} 980 230 0 1 {name=l35 lab=up_latch}
C {lab_pin.sym} 980 200 0 1 {name=l36 lab=vdd}
T {latch, small} 900 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l38 lab=up_latch_b}
C {lab_pin.sym} 1460 230 0 1 {name=l39 lab=up_latch}
C {lab_pin.sym} 1460 200 0 1 {name=l40 lab=vdd}
T {as the gate's first PMOS} 1380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l41 lab=up_latch}
C {lab_pin.sym} 1900 200 0 0 {name=l42 lab=up_edge}
C {lab_pin.sym} 1940 230 0 1 {name=l43 lab=up_latch_1}
C {lab_pin.sym} 1940 200 0 1 {name=l44 lab=vss}
T {two in series} 1860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l45 lab=up_latch_1}
C {lab_pin.sym} 2380 200 0 0 {name=l46 lab=up_latch_b}
C {lab_pin.sym} 2420 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l48 lab=vss}
T {as the gate's first NMOS} 2340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=up_latch}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=up_latch_b}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {latch, small} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 460 400 0 0 {name=l54 lab=reset_b}
C {lab_pin.sym} 500 430 0 1 {name=l55 lab=up_latch_b}
C {lab_pin.sym} 500 400 0 1 {name=l56 lab=vdd}
T {as the gate's first PMOS} 420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l57 lab=up_latch_b}
C {lab_pin.sym} 940 400 0 0 {name=l58 lab=up_latch}
C {lab_pin.sym} 980 430 0 1 {name=l59 lab=up_clear_1}
C {lab_pin.sym} 980 400 0 1 {name=l60 lab=vss}
T {two in series} 900 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l61 lab=up_clear_1}
C {lab_pin.sym} 1420 400 0 0 {name=l62 lab=reset_b}
C {lab_pin.sym} 1460 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l64 lab=vss}
T {as the gate's first NMOS} 1380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 400 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1900 400 0 0 {name=l66 lab=up_edge}
C {lab_pin.sym} 1940 430 0 1 {name=l67 lab=up_out_b}
C {lab_pin.sym} 1940 400 0 1 {name=l68 lab=vdd}
T {output gate, wide: its rise ends the pulse} 1860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l70 lab=up_latch}
C {lab_pin.sym} 2420 430 0 1 {name=l71 lab=up_out_b}
C {lab_pin.sym} 2420 400 0 1 {name=l72 lab=vdd}
T {as the gate's first PMOS} 2340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M19 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=reset_b}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=up_out_b}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {twice the others: its rise on reset_b ends the pulse} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l77 lab=up_out_b}
C {lab_pin.sym} 460 600 0 0 {name=l78 lab=up_edge}
C {lab_pin.sym} 500 630 0 1 {name=l79 lab=up_gate_1}
C {lab_pin.sym} 500 600 0 1 {name=l80 lab=vss}
T {three in series, wide, so the pulse starts and the reset is seen quickly} 420 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l81 lab=up_gate_1}
C {lab_pin.sym} 940 600 0 0 {name=l82 lab=up_latch}
C {lab_pin.sym} 980 630 0 1 {name=l83 lab=up_gate_2}
C {lab_pin.sym} 980 600 0 1 {name=l84 lab=vss}
T {as the gate's first NMOS} 900 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l85 lab=up_gate_2}
C {lab_pin.sym} 1420 600 0 0 {name=l86 lab=reset_b}
C {lab_pin.sym} 1460 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1460 600 0 1 {name=l88 lab=vss}
T {as the gate's first NMOS} 1380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 600 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1900 600 0 0 {name=l90 lab=fb_b}
C {lab_pin.sym} 1940 630 0 1 {name=l91 lab=dn_edge}
C {lab_pin.sym} 1940 600 0 1 {name=l92 lab=vdd}
T {as on the up side} 1860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l94 lab=dn_out_b}
C {lab_pin.sym} 2420 630 0 1 {name=l95 lab=dn_edge}
C {lab_pin.sym} 2420 600 0 1 {name=l96 lab=vdd}
T {as the gate's first PMOS} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=dn_edge}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=fb_b}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=dn_edge_1}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {as on the up side} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l101 lab=dn_edge_1}
C {lab_pin.sym} 460 800 0 0 {name=l102 lab=dn_out_b}
C {lab_pin.sym} 500 830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 500 800 0 1 {name=l104 lab=vss}
T {as the gate's first NMOS} 420 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 940 800 0 0 {name=l106 lab=dn_edge}
C {lab_pin.sym} 980 830 0 1 {name=l107 lab=dn_latch}
C {lab_pin.sym} 980 800 0 1 {name=l108 lab=vdd}
T {as on the up side} 900 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l110 lab=dn_latch_b}
C {lab_pin.sym} 1460 830 0 1 {name=l111 lab=dn_latch}
C {lab_pin.sym} 1460 800 0 1 {name=l112 lab=vdd}
T {as the gate's first PMOS} 1380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=M29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l113 lab=dn_latch}
C {lab_pin.sym} 1900 800 0 0 {name=l114 lab=dn_edge}
C {lab_pin.sym} 1940 830 0 1 {name=l115 lab=dn_latch_1}
C {lab_pin.sym} 1940 800 0 1 {name=l116 lab=vss}
T {as on the up side} 1860 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l117 lab=dn_latch_1}
C {lab_pin.sym} 2380 800 0 0 {name=l118 lab=dn_latch_b}
C {lab_pin.sym} 2420 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l120 lab=vss}
T {as the gate's first NMOS} 2340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=dn_latch}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=dn_latch_b}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
T {as on the up side} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 460 1000 0 0 {name=l126 lab=reset_b}
C {lab_pin.sym} 500 1030 0 1 {name=l127 lab=dn_latch_b}
C {lab_pin.sym} 500 1000 0 1 {name=l128 lab=vdd}
T {as the gate's first PMOS} 420 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=M33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l129 lab=dn_latch_b}
C {lab_pin.sym} 940 1000 0 0 {name=l130 lab=dn_latch}
C {lab_pin.sym} 980 1030 0 1 {name=l131 lab=dn_clear_1}
C {lab_pin.sym} 980 1000 0 1 {name=l132 lab=vss}
T {as on the up side} 900 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=M34 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l133 lab=dn_clear_1}
C {lab_pin.sym} 1420 1000 0 0 {name=l134 lab=reset_b}
C {lab_pin.sym} 1460 1030 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1460 1000 0 1 {name=l136 lab=vss}
T {as the gate's first NMOS} 1380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1000 0 0 {name=M35 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 970 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1900 1000 0 0 {name=l138 lab=dn_edge}
C {lab_pin.sym} 1940 1030 0 1 {name=l139 lab=dn_out_b}
C {lab_pin.sym} 1940 1000 0 1 {name=l140 lab=vdd}
T {as on the up side} 1860 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=M36 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2380 1000 0 0 {name=l142 lab=dn_latch}
C {lab_pin.sym} 2420 1030 0 1 {name=l143 lab=dn_out_b}
C {lab_pin.sym} 2420 1000 0 1 {name=l144 lab=vdd}
T {as the gate's first PMOS} 2340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M37 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=reset_b}
C {lab_pin.sym} 20 1230 0 1 {name=l147 lab=dn_out_b}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
T {as on the up side} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=M38 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l149 lab=dn_out_b}
C {lab_pin.sym} 460 1200 0 0 {name=l150 lab=dn_edge}
C {lab_pin.sym} 500 1230 0 1 {name=l151 lab=dn_gate_1}
C {lab_pin.sym} 500 1200 0 1 {name=l152 lab=vss}
T {as on the up side} 420 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l153 lab=dn_gate_1}
C {lab_pin.sym} 940 1200 0 0 {name=l154 lab=dn_latch}
C {lab_pin.sym} 980 1230 0 1 {name=l155 lab=dn_gate_2}
C {lab_pin.sym} 980 1200 0 1 {name=l156 lab=vss}
T {as the gate's first NMOS} 900 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=M40 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l157 lab=dn_gate_2}
C {lab_pin.sym} 1420 1200 0 0 {name=l158 lab=reset_b}
C {lab_pin.sym} 1460 1230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1460 1200 0 1 {name=l160 lab=vss}
T {as the gate's first NMOS} 1380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1900 1200 0 0 {name=l162 lab=up_edge}
C {lab_pin.sym} 1940 1230 0 1 {name=l163 lab=up_go_b}
C {lab_pin.sym} 1940 1200 0 1 {name=l164 lab=vdd}
T {edge and latch both high: this side is pulsing} 1860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l166 lab=up_latch}
C {lab_pin.sym} 2420 1230 0 1 {name=l167 lab=up_go_b}
C {lab_pin.sym} 2420 1200 0 1 {name=l168 lab=vdd}
T {as the first PMOS} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=up_go_b}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=up_edge}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=up_go_1}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vss}
T {the edge at the top, as the latch is long on} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1400 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 1 {name=l173 lab=up_go_1}
C {lab_pin.sym} 460 1400 0 0 {name=l174 lab=up_latch}
C {lab_pin.sym} 500 1430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 500 1400 0 1 {name=l176 lab=vss}
T {as the first NMOS} 420 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=M45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 940 1400 0 0 {name=l178 lab=up_go_b}
C {lab_pin.sym} 980 1430 0 1 {name=l179 lab=up_tap}
C {lab_pin.sym} 980 1400 0 1 {name=l180 lab=vdd}
T {buffer, so the reset NAND's switching never loads the edge} 900 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l181 lab=up_tap}
C {lab_pin.sym} 1420 1400 0 0 {name=l182 lab=up_go_b}
C {lab_pin.sym} 1460 1430 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1460 1400 0 1 {name=l184 lab=vss}
T {half the PMOS} 1380 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1400 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1370 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1900 1400 0 0 {name=l186 lab=dn_edge}
C {lab_pin.sym} 1940 1430 0 1 {name=l187 lab=dn_go_b}
C {lab_pin.sym} 1940 1400 0 1 {name=l188 lab=vdd}
T {as on the up side} 1860 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2380 1400 0 0 {name=l190 lab=dn_latch}
C {lab_pin.sym} 2420 1430 0 1 {name=l191 lab=dn_go_b}
C {lab_pin.sym} 2420 1400 0 1 {name=l192 lab=vdd}
T {as on the up side} 2340 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=dn_go_b}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=dn_edge}
C {lab_pin.sym} 20 1630 0 1 {name=l195 lab=dn_go_1}
C {lab_pin.sym} 20 1600 0 1 {name=l196 lab=vss}
T {as on the up side} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1600 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l197 lab=dn_go_1}
C {lab_pin.sym} 460 1600 0 0 {name=l198 lab=dn_latch}
C {lab_pin.sym} 500 1630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 500 1600 0 1 {name=l200 lab=vss}
T {as on the up side} 420 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1600 0 0 {name=M51 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 940 1600 0 0 {name=l202 lab=dn_go_b}
C {lab_pin.sym} 980 1630 0 1 {name=l203 lab=dn_tap}
C {lab_pin.sym} 980 1600 0 1 {name=l204 lab=vdd}
T {as on the up side} 900 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l205 lab=dn_tap}
C {lab_pin.sym} 1420 1600 0 0 {name=l206 lab=dn_go_b}
C {lab_pin.sym} 1460 1630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1460 1600 0 1 {name=l208 lab=vss}
T {as on the up side} 1380 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1600 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1900 1600 0 0 {name=l210 lab=up_tap}
C {lab_pin.sym} 1940 1630 0 1 {name=l211 lab=both_b}
C {lab_pin.sym} 1940 1600 0 1 {name=l212 lab=vdd}
T {reset NAND2 on the buffered sides} 1860 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 2380 1600 0 0 {name=l214 lab=dn_tap}
C {lab_pin.sym} 2420 1630 0 1 {name=l215 lab=both_b}
C {lab_pin.sym} 2420 1600 0 1 {name=l216 lab=vdd}
T {as the first PMOS} 2340 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=both_b}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=up_tap}
C {lab_pin.sym} 20 1830 0 1 {name=l219 lab=both_up_1}
C {lab_pin.sym} 20 1800 0 1 {name=l220 lab=vss}
T {two stacks with the inputs swapped, so up and dn load alike} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1800 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l221 lab=both_up_1}
C {lab_pin.sym} 460 1800 0 0 {name=l222 lab=dn_tap}
C {lab_pin.sym} 500 1830 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 500 1800 0 1 {name=l224 lab=vss}
T {as the first NMOS} 420 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l225 lab=both_b}
C {lab_pin.sym} 940 1800 0 0 {name=l226 lab=dn_tap}
C {lab_pin.sym} 980 1830 0 1 {name=l227 lab=both_dn_1}
C {lab_pin.sym} 980 1800 0 1 {name=l228 lab=vss}
T {as the first NMOS} 900 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1800 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=l229 lab=both_dn_1}
C {lab_pin.sym} 1420 1800 0 0 {name=l230 lab=up_tap}
C {lab_pin.sym} 1460 1830 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1460 1800 0 1 {name=l232 lab=vss}
T {as the first NMOS} 1380 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1800 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1770 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1900 1800 0 0 {name=l234 lab=both_b}
C {lab_pin.sym} 1940 1830 0 1 {name=l235 lab=delay_top}
C {lab_pin.sym} 1940 1800 0 1 {name=l236 lab=vdd}
T {wide, so the delay node follows both_b quickly} 1860 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 2380 1800 0 0 {name=l238 lab=pump_en}
C {lab_pin.sym} 2420 1830 0 1 {name=l239 lab=delay_top}
C {lab_pin.sym} 2420 1800 0 1 {name=l240 lab=vdd}
T {as the first PMOS; pump_en low holds the reset on} 2340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R1 w=0.5u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l241 lab=delay_top}
C {lab_pin.sym} 0 2030 0 1 {name=l242 lab=delay}
T {two squares of rppd: the gate loop sets most of the reset, and this trims it} -60 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2000 0 0 {name=M61 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1970 0 1 {name=l243 lab=delay}
C {lab_pin.sym} 460 2000 0 0 {name=l244 lab=both_b}
C {lab_pin.sym} 500 2030 0 1 {name=l245 lab=delay_0}
C {lab_pin.sym} 500 2000 0 1 {name=l246 lab=vss}
T {small, as the reset's end is not critical} 420 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=M62 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l247 lab=delay_0}
C {lab_pin.sym} 940 2000 0 0 {name=l248 lab=pump_en}
C {lab_pin.sym} 980 2030 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 980 2000 0 1 {name=l250 lab=vss}
T {as the first NMOS} 900 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2000 0 0 {name=M63 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1420 2000 0 0 {name=l252 lab=delay}
C {lab_pin.sym} 1460 2030 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1460 2000 0 1 {name=l254 lab=vdd}
T {small gate capacitance, inverted over the whole ramp} 1380 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2000 0 0 {name=M64 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1970 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1900 2000 0 0 {name=l256 lab=delay}
C {lab_pin.sym} 1940 2030 0 1 {name=l257 lab=reset_b}
C {lab_pin.sym} 1940 2000 0 1 {name=l258 lab=vdd}
T {even with the NMOS, so the reset fires near half the supply at every corner} 1860 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l259 lab=reset_b}
C {lab_pin.sym} 2380 2000 0 0 {name=l260 lab=delay}
C {lab_pin.sym} 2420 2030 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 2420 2000 0 1 {name=l262 lab=vss}
T {drives the eight reset gates} 2340 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M66 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l264 lab=up_out_b}
C {lab_pin.sym} 20 2230 0 1 {name=l265 lab=up_slow}
C {lab_pin.sym} 20 2200 0 1 {name=l266 lab=vdd}
T {first stage of the taper, even, so the pulse keeps the width of the NAND's} -60 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2200 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2170 0 1 {name=l267 lab=up_slow}
C {lab_pin.sym} 460 2200 0 0 {name=l268 lab=up_out_b}
C {lab_pin.sym} 500 2230 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 500 2200 0 1 {name=l270 lab=vss}
T {half the PMOS} 420 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2200 0 0 {name=M68 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2170 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 940 2200 0 0 {name=l272 lab=up_slow}
C {lab_pin.sym} 980 2230 0 1 {name=l273 lab=up_pulse_b}
C {lab_pin.sym} 980 2200 0 1 {name=l274 lab=vdd}
T {about three times the first stage, drives the split} 900 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2200 0 0 {name=M69 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 1 {name=l275 lab=up_pulse_b}
C {lab_pin.sym} 1420 2200 0 0 {name=l276 lab=up_slow}
C {lab_pin.sym} 1460 2230 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 1460 2200 0 1 {name=l278 lab=vss}
T {two thirds of the PMOS, so the pulse settles early and short pulses keep their width} 1380 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2200 0 0 {name=M70 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2170 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1900 2200 0 0 {name=l280 lab=up_pulse_b}
C {lab_pin.sym} 1940 2230 0 1 {name=l281 lab=up_early}
C {lab_pin.sym} 1940 2200 0 1 {name=l282 lab=vdd}
T {fanout near 2 into the upb driver, so its delay matches the pass gate's} 1860 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2200 0 0 {name=M71 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 1 {name=l283 lab=up_early}
C {lab_pin.sym} 2380 2200 0 0 {name=l284 lab=up_pulse_b}
C {lab_pin.sym} 2420 2230 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 2420 2200 0 1 {name=l286 lab=vss}
T {half the PMOS} 2340 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M72 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l287 lab=up_pulse_b}
C {lab_pin.sym} -20 2400 0 0 {name=l288 lab=vss}
C {lab_pin.sym} 20 2430 0 1 {name=l289 lab=up_late}
C {lab_pin.sym} 20 2400 0 1 {name=l290 lab=vdd}
T {always on, sized so up_late moves with up_early on both edges} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2400 0 0 {name=M73 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2370 0 1 {name=l291 lab=up_late}
C {lab_pin.sym} 460 2400 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 500 2430 0 1 {name=l293 lab=up_pulse_b}
C {lab_pin.sym} 500 2400 0 1 {name=l294 lab=vss}
T {always on, with the PMOS} 420 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=M74 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 940 2400 0 0 {name=l296 lab=up_late}
C {lab_pin.sym} 980 2430 0 1 {name=l297 lab=up}
C {lab_pin.sym} 980 2400 0 1 {name=l298 lab=vdd}
T {fanout near 3.5 into about 28 fF of switch gates} 900 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2400 0 0 {name=M75 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 1 {name=l299 lab=up}
C {lab_pin.sym} 1420 2400 0 0 {name=l300 lab=up_late}
C {lab_pin.sym} 1460 2430 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1460 2400 0 1 {name=l302 lab=vss}
T {half the PMOS} 1380 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2400 0 0 {name=M76 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2370 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1900 2400 0 0 {name=l304 lab=up_early}
C {lab_pin.sym} 1940 2430 0 1 {name=l305 lab=upb}
C {lab_pin.sym} 1940 2400 0 1 {name=l306 lab=vdd}
T {as the up driver, so upb crosses with up} 1860 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=M77 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l307 lab=upb}
C {lab_pin.sym} 2380 2400 0 0 {name=l308 lab=up_early}
C {lab_pin.sym} 2420 2430 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 2420 2400 0 1 {name=l310 lab=vss}
T {half the PMOS} 2340 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M78 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l312 lab=dn_out_b}
C {lab_pin.sym} 20 2630 0 1 {name=l313 lab=dn_slow}
C {lab_pin.sym} 20 2600 0 1 {name=l314 lab=vdd}
T {as on the up side} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2600 0 0 {name=M79 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2570 0 1 {name=l315 lab=dn_slow}
C {lab_pin.sym} 460 2600 0 0 {name=l316 lab=dn_out_b}
C {lab_pin.sym} 500 2630 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 500 2600 0 1 {name=l318 lab=vss}
T {as on the up side} 420 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2600 0 0 {name=M80 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2570 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 940 2600 0 0 {name=l320 lab=dn_slow}
C {lab_pin.sym} 980 2630 0 1 {name=l321 lab=dn_pulse_b}
C {lab_pin.sym} 980 2600 0 1 {name=l322 lab=vdd}
T {as on the up side} 900 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2600 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2570 0 1 {name=l323 lab=dn_pulse_b}
C {lab_pin.sym} 1420 2600 0 0 {name=l324 lab=dn_slow}
C {lab_pin.sym} 1460 2630 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 1460 2600 0 1 {name=l326 lab=vss}
T {as on the up side} 1380 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2600 0 0 {name=M82 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2570 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 1900 2600 0 0 {name=l328 lab=dn_pulse_b}
C {lab_pin.sym} 1940 2630 0 1 {name=l329 lab=dn_early}
C {lab_pin.sym} 1940 2600 0 1 {name=l330 lab=vdd}
T {as on the up side} 1860 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2600 0 0 {name=M83 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 1 {name=l331 lab=dn_early}
C {lab_pin.sym} 2380 2600 0 0 {name=l332 lab=dn_pulse_b}
C {lab_pin.sym} 2420 2630 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 2420 2600 0 1 {name=l334 lab=vss}
T {as on the up side} 2340 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=M84 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l335 lab=dn_pulse_b}
C {lab_pin.sym} -20 2800 0 0 {name=l336 lab=vss}
C {lab_pin.sym} 20 2830 0 1 {name=l337 lab=dn_late}
C {lab_pin.sym} 20 2800 0 1 {name=l338 lab=vdd}
T {as on the up side} -60 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2800 0 0 {name=M85 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2770 0 1 {name=l339 lab=dn_late}
C {lab_pin.sym} 460 2800 0 0 {name=l340 lab=vdd}
C {lab_pin.sym} 500 2830 0 1 {name=l341 lab=dn_pulse_b}
C {lab_pin.sym} 500 2800 0 1 {name=l342 lab=vss}
T {as on the up side} 420 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2800 0 0 {name=M86 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2770 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 940 2800 0 0 {name=l344 lab=dn_late}
C {lab_pin.sym} 980 2830 0 1 {name=l345 lab=dn}
C {lab_pin.sym} 980 2800 0 1 {name=l346 lab=vdd}
T {as on the up side} 900 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2800 0 0 {name=M87 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2770 0 1 {name=l347 lab=dn}
C {lab_pin.sym} 1420 2800 0 0 {name=l348 lab=dn_late}
C {lab_pin.sym} 1460 2830 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 1460 2800 0 1 {name=l350 lab=vss}
T {as on the up side} 1380 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2800 0 0 {name=M88 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2770 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 1900 2800 0 0 {name=l352 lab=dn_early}
C {lab_pin.sym} 1940 2830 0 1 {name=l353 lab=dnb}
C {lab_pin.sym} 1940 2800 0 1 {name=l354 lab=vdd}
T {as on the up side} 1860 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2800 0 0 {name=M89 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2770 0 1 {name=l355 lab=dnb}
C {lab_pin.sym} 2380 2800 0 0 {name=l356 lab=dn_early}
C {lab_pin.sym} 2420 2830 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 2420 2800 0 1 {name=l358 lab=vss}
T {as on the up side} 2340 2850 0 0 0.2 0.2 {}
C {capa.sym} 0 3000 0 0 {name=cw_both_b m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2970 0 1 {name=l359 lab=both_b}
C {lab_pin.sym} 0 3030 0 1 {name=l360 lab=vss}
T {wire-load estimate} -60 3050 0 0 0.2 0.2 {}
C {capa.sym} 480 3000 0 0 {name=cw_delay m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 2970 0 1 {name=l361 lab=delay}
C {lab_pin.sym} 480 3030 0 1 {name=l362 lab=vss}
T {wire-load estimate} 420 3050 0 0 0.2 0.2 {}
C {capa.sym} 960 3000 0 0 {name=cw_reset_b m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 2970 0 1 {name=l363 lab=reset_b}
C {lab_pin.sym} 960 3030 0 1 {name=l364 lab=vss}
T {wire-load estimate} 900 3050 0 0 0.2 0.2 {}
C {capa.sym} 1440 3000 0 0 {name=cw_up m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 2970 0 1 {name=l365 lab=up}
C {lab_pin.sym} 1440 3030 0 1 {name=l366 lab=vss}
T {wire-load estimate} 1380 3050 0 0 0.2 0.2 {}
C {capa.sym} 1920 3000 0 0 {name=cw_upb m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 2970 0 1 {name=l367 lab=upb}
C {lab_pin.sym} 1920 3030 0 1 {name=l368 lab=vss}
T {wire-load estimate} 1860 3050 0 0 0.2 0.2 {}
C {capa.sym} 2400 3000 0 0 {name=cw_dn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 2970 0 1 {name=l369 lab=dn}
C {lab_pin.sym} 2400 3030 0 1 {name=l370 lab=vss}
T {wire-load estimate} 2340 3050 0 0 0.2 0.2 {}
C {capa.sym} 0 3200 0 0 {name=cw_dnb m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3170 0 1 {name=l371 lab=dnb}
C {lab_pin.sym} 0 3230 0 1 {name=l372 lab=vss}
T {wire-load estimate} -60 3250 0 0 0.2 0.2 {}
