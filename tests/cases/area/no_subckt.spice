* devices with no .subckt around them
XM1 a b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
