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
T {both park nodes are held at out by their own amplifiers, so no switched node moves between parked and on} -600 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.26u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sink}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {six ring tail units at 1/16 width and the ring's L: band 0 carries 1.5 times the stage's share, and the whole unit twice the current of a one-for-one near-lock path's first sizing} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=sink_b0}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vss}
T {band0 segment, two units} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=sink}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=band0}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=sink_b0}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vss}
T {the ring's band switch at 1/16} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4 l=0.26u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=sink_b1}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vss}
T {band1 segment, six units, so that band 1 carries 4/3 of its share} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M5 l=0.13u w=0.96u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l17 lab=sink}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=band1}
C {lab_pin.sym} 1940 30 0 1 {name=l19 lab=sink_b1}
C {lab_pin.sym} 1940 0 0 1 {name=l20 lab=vss}
T {as M3} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M6 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 2420 30 0 1 {name=l23 lab=park_up}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=vdd}
T {replica of the dn source: the hold loop sets pgate so that it carries the parked sink current with park_up at out} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=source}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {dn source, as M6 and at M6's drain voltage, so the dn current copies the sink; large for matching, few fingers for a small drain} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l29 lab=hold_diode}
C {lab_pin.sym} 460 200 0 0 {name=l30 lab=park_up}
C {lab_pin.sym} 500 230 0 1 {name=l31 lab=hold_tail}
C {lab_pin.sym} 500 200 0 1 {name=l32 lab=vss}
T {pair, NMOS because its inputs sit at the ring pair's low level and its output must reach pgate near the supply} 420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l33 lab=pgate}
C {lab_pin.sym} 940 200 0 0 {name=l34 lab=out}
C {lab_pin.sym} 980 230 0 1 {name=l35 lab=hold_tail}
C {lab_pin.sym} 980 200 0 1 {name=l36 lab=vss}
T {as M8} 900 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=M10 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l38 lab=hold_diode}
C {lab_pin.sym} 1460 230 0 1 {name=l39 lab=hold_diode}
C {lab_pin.sym} 1460 200 0 1 {name=l40 lab=vdd}
T {load} 1380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=M11 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l42 lab=hold_diode}
C {lab_pin.sym} 1940 230 0 1 {name=l43 lab=pgate}
C {lab_pin.sym} 1940 200 0 1 {name=l44 lab=vdd}
T {as M10} 1860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M12 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l45 lab=hold_tail}
C {lab_pin.sym} 2380 200 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 2420 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l48 lab=vss}
T {two units from vbn, for a slow loop} 2340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=up}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=sink}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {pass gates, so that the switch conducts at both ends of the window; 0.6u, since at 0.3u the dn source's drop put up and dn 4.8 % apart at band 3's window end} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l53 lab=out}
C {lab_pin.sym} 460 400 0 0 {name=l54 lab=upb}
C {lab_pin.sym} 500 430 0 1 {name=l55 lab=sink}
C {lab_pin.sym} 500 400 0 1 {name=l56 lab=vdd}
T {as M13} 420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l57 lab=park_up}
C {lab_pin.sym} 940 400 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 980 430 0 1 {name=l59 lab=sink}
C {lab_pin.sym} 980 400 0 1 {name=l60 lab=vss}
T {as M13, so that sink sees the same drop parked} 900 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l61 lab=park_up}
C {lab_pin.sym} 1420 400 0 0 {name=l62 lab=up}
C {lab_pin.sym} 1460 430 0 1 {name=l63 lab=sink}
C {lab_pin.sym} 1460 400 0 1 {name=l64 lab=vdd}
T {as M13} 1380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l65 lab=out}
C {lab_pin.sym} 1900 400 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 1940 430 0 1 {name=l67 lab=source}
C {lab_pin.sym} 1940 400 0 1 {name=l68 lab=vss}
T {as M13} 1860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l69 lab=out}
C {lab_pin.sym} 2380 400 0 0 {name=l70 lab=dnb}
C {lab_pin.sym} 2420 430 0 1 {name=l71 lab=source}
C {lab_pin.sym} 2420 400 0 1 {name=l72 lab=vdd}
T {as M13} 2340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=park_dn}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=dnb}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=source}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {as M13} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l77 lab=park_dn}
C {lab_pin.sym} 460 600 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 500 630 0 1 {name=l79 lab=source}
C {lab_pin.sym} 500 600 0 1 {name=l80 lab=vdd}
T {as M13} 420 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=M21 l=0.26u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l81 lab=park_dn}
C {lab_pin.sym} 940 600 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 980 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l84 lab=vss}
T {twenty units, more than the top band's fourteen} 900 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=M22 l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l86 lab=dump}
C {lab_pin.sym} 1460 630 0 1 {name=l87 lab=park_dn}
C {lab_pin.sym} 1460 600 0 1 {name=l88 lab=vdd}
T {returns what M21 sinks beyond the parked dn current; at the loads' current density, so that dump sits where dump_diode does} 1380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=M23 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l89 lab=dump_diode}
C {lab_pin.sym} 1900 600 0 0 {name=l90 lab=park_dn}
C {lab_pin.sym} 1940 630 0 1 {name=l91 lab=dump_tail}
C {lab_pin.sym} 1940 600 0 1 {name=l92 lab=vss}
T {as M8} 1860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M24 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l93 lab=dump}
C {lab_pin.sym} 2380 600 0 0 {name=l94 lab=out}
C {lab_pin.sym} 2420 630 0 1 {name=l95 lab=dump_tail}
C {lab_pin.sym} 2420 600 0 1 {name=l96 lab=vss}
T {as M8} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M25 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=dump_diode}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=dump_diode}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
T {load} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=M26 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 460 800 0 0 {name=l102 lab=dump_diode}
C {lab_pin.sym} 500 830 0 1 {name=l103 lab=dump}
C {lab_pin.sym} 500 800 0 1 {name=l104 lab=vdd}
T {as M25} 420 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M27 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l105 lab=dump_tail}
C {lab_pin.sym} 940 800 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 980 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 980 800 0 1 {name=l108 lab=vss}
T {as M12} 900 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=M28 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l110 lab=park_up}
C {lab_pin.sym} 1460 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l112 lab=vss}
T {holds park_up through an up pulse, so that the sink returns to its parked voltage} 1380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=M29 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1900 800 0 0 {name=l114 lab=park_dn}
C {lab_pin.sym} 1940 830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1940 800 0 1 {name=l116 lab=vss}
T {as M28 for park_dn} 1860 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M30 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l129 lab=park_up}
C {lab_pin.sym} 2380 800 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2420 830 0 1 {name=l131 lab=out}
C {lab_pin.sym} 2420 800 0 1 {name=l132 lab=vss}
T {keeper, about a megohm: while up is held on no current reaches park_up and the hold loop turns M6 off, so this defines park_up; parked, it carries only the hold loop's offset} 2340 850 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=cw_sink m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 970 0 1 {name=l117 lab=sink}
C {lab_pin.sym} 0 1030 0 1 {name=l118 lab=vss}
T {wire-load estimate} -60 1050 0 0 0.2 0.2 {}
C {capa.sym} 480 1000 0 0 {name=cw_source m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 970 0 1 {name=l119 lab=source}
C {lab_pin.sym} 480 1030 0 1 {name=l120 lab=vss}
T {wire-load estimate} 420 1050 0 0 0.2 0.2 {}
C {capa.sym} 960 1000 0 0 {name=cw_park_up m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 970 0 1 {name=l121 lab=park_up}
C {lab_pin.sym} 960 1030 0 1 {name=l122 lab=vss}
T {wire-load estimate} 900 1050 0 0 0.2 0.2 {}
C {capa.sym} 1440 1000 0 0 {name=cw_park_dn m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 970 0 1 {name=l123 lab=park_dn}
C {lab_pin.sym} 1440 1030 0 1 {name=l124 lab=vss}
T {wire-load estimate} 1380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Chold model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l125 lab=pgate}
C {lab_pin.sym} 0 1230 0 1 {name=l126 lab=park_up}
T {Miller capacitance across M6, so the hold loop settles with park_up's capacitance as its second pole} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 1200 0 0 {name=Cdump model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l127 lab=dump}
C {lab_pin.sym} 480 1230 0 1 {name=l128 lab=park_dn}
T {as Chold across M22} 420 1250 0 0 0.2 0.2 {}
