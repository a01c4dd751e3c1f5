* culsbpll top level

.subckt culsbpll ref clk_out fb en preset pump_en band0 band1 sel0 sel1 rstb vdd vss

* detector
xpfd ref fb pump_en up upb dn dnb vdd vss pfd

* integral pump, one unit into C1
xcpi up upb dn dnb vbn band0 band1 vctrl vdd vss chargepump

* proportional pump into vbp: one cell with 42 units' current (seven for each of the six stage
* halves that the vbp half-buffer holds), so that its current times the half-buffer's 1/g_m stays
* as it was with seven units on a one-half buffer
xcpp up upb dn dnb vbn band0 band1 vbp vdd vss proportionalpump

* oscillator and preset
xvco vctrl band0 band1 en clkp clkn vbp vbn vdd vss vco
xpre preset vctrl vdd vss vpreset

* clock path
xd2s clkp clkn clk vdd vss d2s
xdiv clk sel0 sel1 rstb fb vdd vss divider
xbuf clk clk_out vdd vss outbuf

* C1, 50 plates of 30 um by 60 um (136 pF) from vctrl to vdd: damping goes as the proportional
* current times sqrt(C1), and with the six-half bias generator 44 plates gave 0.688 at ss
xc1_1 vdd vctrl cap_cmim w=30u l=60u
xc1_2 vdd vctrl cap_cmim w=30u l=60u
xc1_3 vdd vctrl cap_cmim w=30u l=60u
xc1_4 vdd vctrl cap_cmim w=30u l=60u
xc1_5 vdd vctrl cap_cmim w=30u l=60u
xc1_6 vdd vctrl cap_cmim w=30u l=60u
xc1_7 vdd vctrl cap_cmim w=30u l=60u
xc1_8 vdd vctrl cap_cmim w=30u l=60u
xc1_9 vdd vctrl cap_cmim w=30u l=60u
xc1_10 vdd vctrl cap_cmim w=30u l=60u
xc1_11 vdd vctrl cap_cmim w=30u l=60u
xc1_12 vdd vctrl cap_cmim w=30u l=60u
xc1_13 vdd vctrl cap_cmim w=30u l=60u
xc1_14 vdd vctrl cap_cmim w=30u l=60u
xc1_15 vdd vctrl cap_cmim w=30u l=60u
xc1_16 vdd vctrl cap_cmim w=30u l=60u
xc1_17 vdd vctrl cap_cmim w=30u l=60u
xc1_18 vdd vctrl cap_cmim w=30u l=60u
xc1_19 vdd vctrl cap_cmim w=30u l=60u
xc1_20 vdd vctrl cap_cmim w=30u l=60u
xc1_21 vdd vctrl cap_cmim w=30u l=60u
xc1_22 vdd vctrl cap_cmim w=30u l=60u
xc1_23 vdd vctrl cap_cmim w=30u l=60u
xc1_24 vdd vctrl cap_cmim w=30u l=60u
xc1_25 vdd vctrl cap_cmim w=30u l=60u
xc1_26 vdd vctrl cap_cmim w=30u l=60u
xc1_27 vdd vctrl cap_cmim w=30u l=60u
xc1_28 vdd vctrl cap_cmim w=30u l=60u
xc1_29 vdd vctrl cap_cmim w=30u l=60u
xc1_30 vdd vctrl cap_cmim w=30u l=60u
xc1_31 vdd vctrl cap_cmim w=30u l=60u
xc1_32 vdd vctrl cap_cmim w=30u l=60u
xc1_33 vdd vctrl cap_cmim w=30u l=60u
xc1_34 vdd vctrl cap_cmim w=30u l=60u
xc1_35 vdd vctrl cap_cmim w=30u l=60u
xc1_36 vdd vctrl cap_cmim w=30u l=60u
xc1_37 vdd vctrl cap_cmim w=30u l=60u
xc1_38 vdd vctrl cap_cmim w=30u l=60u
xc1_39 vdd vctrl cap_cmim w=30u l=60u
xc1_40 vdd vctrl cap_cmim w=30u l=60u
xc1_41 vdd vctrl cap_cmim w=30u l=60u
xc1_42 vdd vctrl cap_cmim w=30u l=60u
xc1_43 vdd vctrl cap_cmim w=30u l=60u
xc1_44 vdd vctrl cap_cmim w=30u l=60u
xc1_45 vdd vctrl cap_cmim w=30u l=60u
xc1_46 vdd vctrl cap_cmim w=30u l=60u
xc1_47 vdd vctrl cap_cmim w=30u l=60u
xc1_48 vdd vctrl cap_cmim w=30u l=60u
xc1_49 vdd vctrl cap_cmim w=30u l=60u
xc1_50 vdd vctrl cap_cmim w=30u l=60u

* C2 on vbp, 6 plates of 30 um by 60 um (about 16 pF): six times the old 2.7 pF, so that its pole
* against the sixfold half-buffer's g_m stays where it was
xc2_1 vdd vbp cap_cmim w=30u l=60u
xc2_2 vdd vbp cap_cmim w=30u l=60u
xc2_3 vdd vbp cap_cmim w=30u l=60u
xc2_4 vdd vbp cap_cmim w=30u l=60u
xc2_5 vdd vbp cap_cmim w=30u l=60u
xc2_6 vdd vbp cap_cmim w=30u l=60u

* wire-load estimates on the long top-level nets
cw_fb fb vss 10f
cw_vctrl vctrl vss 20f
cw_vbn vbn vss 20f

.ends culsbpll
