* a made-up block for the area estimate's test
.subckt block a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XR1 a b vss rppd w=2u l=2.3u m=1 b=0
X1 a b sg13g2_inv_1
cw_a a vss 3f m=1
.ends
XM9 a b vss vss sg13_lv_nmos w=400u l=0.13u ng=2 m=1
