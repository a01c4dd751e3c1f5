* culsbpll top level

.subckt culsbpll ref clk_out fb en preset pump_en band0 band1 sel0 sel1 rstb vdd vss

* detector
xpfd ref fb pump_en up upb dn dnb vdd vss pfd

* integral pump, one unit into C1
xcpi up upb dn dnb vbn band0 band1 vctrl vdd vss chargepump

* proportional pump, eight units into vbp
xcpp1 up upb dn dnb vbn band0 band1 vbp vdd vss chargepump
xcpp2 up upb dn dnb vbn band0 band1 vbp vdd vss chargepump
xcpp3 up upb dn dnb vbn band0 band1 vbp vdd vss chargepump
xcpp4 up upb dn dnb vbn band0 band1 vbp vdd vss chargepump
xcpp5 up upb dn dnb vbn band0 band1 vbp vdd vss chargepump
xcpp6 up upb dn dnb vbn band0 band1 vbp vdd vss chargepump
xcpp7 up upb dn dnb vbn band0 band1 vbp vdd vss chargepump
xcpp8 up upb dn dnb vbn band0 band1 vbp vdd vss chargepump

* oscillator and preset
xvco vctrl band0 band1 en clkp clkn vbp vbn vdd vss vco
xpre preset vctrl vdd vss vpreset

* clock path
xd2s clkp clkn clk vdd vss d2s
xdiv clk sel0 sel1 rstb fb vdd vss divider
xbuf clk clk_out vdd vss outbuf

* C1, 17 plates of 30 um by 30 um (23 pF) from vctrl to vdd
xc1a vdd vctrl cap_cmim w=30u l=30u
xc1b vdd vctrl cap_cmim w=30u l=30u
xc1c vdd vctrl cap_cmim w=30u l=30u
xc1d vdd vctrl cap_cmim w=30u l=30u
xc1e vdd vctrl cap_cmim w=30u l=30u
xc1f vdd vctrl cap_cmim w=30u l=30u
xc1g vdd vctrl cap_cmim w=30u l=30u
xc1h vdd vctrl cap_cmim w=30u l=30u
xc1i vdd vctrl cap_cmim w=30u l=30u
xc1j vdd vctrl cap_cmim w=30u l=30u
xc1k vdd vctrl cap_cmim w=30u l=30u
xc1l vdd vctrl cap_cmim w=30u l=30u
xc1m vdd vctrl cap_cmim w=30u l=30u
xc1n vdd vctrl cap_cmim w=30u l=30u
xc1o vdd vctrl cap_cmim w=30u l=30u
xc1p vdd vctrl cap_cmim w=30u l=30u
xc1q vdd vctrl cap_cmim w=30u l=30u

* C2 on vbp, 1.4 pF against the pump pulses
xc2 vdd vbp cap_cmim w=30u l=30u

* wire-load estimates on the long top-level nets
cw_fb fb vss 10f
cw_vctrl vctrl vss 20f
cw_vbn vbn vss 20f

.ends culsbpll
