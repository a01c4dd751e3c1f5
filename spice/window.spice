* Control window in volts of V_s = vdd - vctrl. The top is a fixed share of the supply, set by
* the ring tails' headroom at 1.14 V, so that vpreset's rppd divider lands on it at any supply
* and temperature. The bottom is set by the slowest band at ff, 1.14 V, 125 C.
.param vs_min=0.45 vs_top_share=0.57
.param vs_max={vs_top_share*vdd}
