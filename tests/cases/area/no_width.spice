.subckt block a b vdd vss
XM1 a b vss vss sg13_lv_nmos l=0.13u ng=2 m=1
.ends
