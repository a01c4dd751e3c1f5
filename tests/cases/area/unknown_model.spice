.subckt block a b vdd vss
XQ1 a b vss npn13g2 le=1u
.ends
