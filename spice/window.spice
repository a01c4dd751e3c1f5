* Control window in volts of V_s = vdd - vctrl. The top is set by the ring
* tails' headroom at 1.14 V, the bottom by the slowest band at the fast corner.
.param vs_min=0.5 vs_max=0.65
