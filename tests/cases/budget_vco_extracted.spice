* written by tests/cases/make_budget_cases.py
* vco, extracted
.subckt vco vctrl band0 band1 en clkp clkn vbp vbn vdd vss
X1 source_vbp vdd vbp vss sg13_lv_nmos ad=0.4p w=2.25u l=0.13u
X2 replica vctrl vdd vdd sg13_lv_pmos w=1.9u l=0.26u
X3 tail_p vctrl vbn vdd sg13_lv_pmos w=4u l=0.26u
X4 vbn mirror_n vss vss sg13_lv_nmos w=1u l=0.5u
X5 vdd bias_p tail_p vdd sg13_lv_pmos w=2u l=0.26u
X6 bias_p reference_low vss rppd l=40u w=0.5u
X7 clkp outn3 source4 vss sg13_lv_nmos w=2.25u
+ l=0.13u
X8 startup vbn vss vss sg13_lv_nmos w=2u l=0.26u
X9 vbn vctrl tail_p vdd sg13_lv_pmos w=4u l=0.26u
X10 vdd vdd vdd vdd sg13_lv_pmos w=3u l=0.13u
Cw0 vbp 0 1f
Rfloat0 net_1 0 1e15
.ends vco
