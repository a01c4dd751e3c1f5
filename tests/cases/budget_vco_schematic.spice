* written by tests/cases/make_budget_cases.py
.subckt vco vctrl band0 band1 en clkp clkn vbp vbn vdd vss
XMpair_vbp vbp vdd source_vbp vss sg13_lv_nmos w=2.25u l=0.13u
XMload_base_replica replica vctrl vdd vdd sg13_lv_pmos w=1.9u l=0.26u
XMota_p_vctrl vbn vctrl tail_p vdd sg13_lv_pmos w=8u l=0.26u
XMmirror_n_out vbn mirror_n vss vss sg13_lv_nmos w=1u l=0.5u
XMota_p_tail tail_p bias_p vdd vdd sg13_lv_pmos w=2u l=0.26u
XRreference bias_p reference_low vss rppd w=0.5e-6 l=40e-6
XMpair_n4 clkp outn3 source4 vss sg13_lv_nmos w=2.25u l=0.13u
XMstartup_sense startup vbn vss vss sg13_lv_nmos w=2u l=0.26u
.ends
