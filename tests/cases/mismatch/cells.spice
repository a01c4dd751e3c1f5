* two cells cut down from the detector and the integral unit
.subckt pfd ref fb pump_en up upb dn dnb vdd vss
XM1 ref_b ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM2 ref_b ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR1 delay_top delay vss rppd w=0.5u l=12.5u m=1 b=0
.ends
.subckt chargepump up upb dn dnb vbn band0 band1 out vdd vss
XM1 sink vbn vss vss sg13_lv_nmos w=0.75u l=0.26u ng=1 m=1
XM2 sink_b0 vbn vss vss sg13_lv_nmos w=0.25u l=0.26u ng=1 m=1
XM4 sink_b1 vbn vss vss sg13_lv_nmos w=0.75u l=0.26u ng=1 m=1
XM6 mirror mirror vdd vdd sg13_lv_pmos w=5.4u l=4u ng=1 m=2
cw_sink sink vss 2f m=1
.ends
