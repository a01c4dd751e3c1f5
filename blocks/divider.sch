v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=sel0}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=sel1}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=rstb}
C {opin.sym} -300 -240 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
T {Ratio 2 x 4, 5 or 6 for sel1,sel0 = 00, 01, 10 (11 gives 12).} -300 -80 0 0 0.3 0.3 {}
T {out rises on the fifth clk rising edge after rstb rises.} -300 -40 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 -320 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 110 -300 0 0 {name=l2 lab=half_b}
C {lab_pin.sym} 110 -280 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 290 -320 0 1 {name=l4 lab=half}
C {lab_pin.sym} 290 -300 0 1 {name=l5 lab=half_b}
T {divide by 2, the only stage at the full clock rate} 140 -240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 -300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 -320 0 0 {name=l6 lab=half}
C {lab_pin.sym} 610 -300 0 0 {name=l7 lab=d0}
C {lab_pin.sym} 610 -280 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 790 -320 0 1 {name=l9 lab=q0}
C {lab_pin.sym} 790 -300 0 1 {name=l10 lab=q0_b}
T {counter of 4, 5 or 6 at half rate, smallest kit flip-flop} 640 -240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 -300 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 -320 0 0 {name=l11 lab=half}
C {lab_pin.sym} 1110 -300 0 0 {name=l12 lab=q0}
C {lab_pin.sym} 1110 -280 0 0 {name=l13 lab=rstb}
C {lab_pin.sym} 1290 -320 0 1 {name=l14 lab=q1}
C {lab_pin.sym} 1290 -300 0 1 {name=l15 lab=q1_b}
T {as x2} 1140 -240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1700 -300 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1610 -320 0 0 {name=l16 lab=half}
C {lab_pin.sym} 1610 -300 0 0 {name=l17 lab=q1}
C {lab_pin.sym} 1610 -280 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 1790 -320 0 1 {name=l19 lab=out}
C {lab_pin.sym} 1790 -300 0 1 {name=l20 lab=q2_b}
T {out straight from a flip-flop} 1640 -240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 200 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 120 -60 0 0 {name=l21 lab=q1}
C {lab_pin.sym} 120 -20 0 0 {name=l22 lab=tap1}
C {lab_pin.sym} 120 20 0 0 {name=l23 lab=out}
C {lab_pin.sym} 120 60 0 0 {name=l24 lab=tap2}
C {lab_pin.sym} 280 0 0 1 {name=l25 lab=d0}
T {feedback tap: q1 for 4, both for 5, out for 6} 140 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 0 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=sel1}
C {lab_pin.sym} 740 0 0 1 {name=l27 lab=tap1}
T {static select, smallest kit cell} 640 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1200 0 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -20 0 0 {name=l28 lab=sel0}
C {lab_pin.sym} 1140 20 0 0 {name=l29 lab=sel1}
C {lab_pin.sym} 1260 0 0 1 {name=l30 lab=tap2}
T {static select, smallest kit cell} 1140 60 0 0 0.2 0.2 {}
C {capa.sym} 1700 0 0 0 {name=cw_half m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -30 0 0 {name=l31 lab=half}
C {lab_pin.sym} 1700 30 0 0 {name=l32 lab=vss}
T {wire-load estimate} 1640 60 0 0 0.2 0.2 {}
C {capa.sym} 200 300 0 0 {name=cw_d0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 270 0 0 {name=l33 lab=d0}
C {lab_pin.sym} 200 330 0 0 {name=l34 lab=vss}
T {wire-load estimate} 140 360 0 0 0.2 0.2 {}
C {capa.sym} 700 300 0 0 {name=cw_q0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 270 0 0 {name=l35 lab=q0}
C {lab_pin.sym} 700 330 0 0 {name=l36 lab=vss}
T {wire-load estimate} 640 360 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=cw_q1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 270 0 0 {name=l37 lab=q1}
C {lab_pin.sym} 1200 330 0 0 {name=l38 lab=vss}
T {wire-load estimate} 1140 360 0 0 0.2 0.2 {}
