v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
T {clk} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {sel0} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {sel1} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {rstb} -75 24 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {out} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {vdd} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {vss} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=clk dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=sel0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=sel1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=rstb dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=vdd dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout}
T {@symname} 0 55 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -70 0 0 0.2 0.2 {hcenter=true}
