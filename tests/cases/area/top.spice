* a made-up top level for the area estimate's test
xc1_1 vdd vctrl cap_cmim w=30u l=60u
xc1_2 vdd vctrl cap_cmim w=30u l=60u
xc2_1 vdd vbp cap_cmim w=10u l=20u m=2
xcx vdd other cap_cmim w=100u l=100u
