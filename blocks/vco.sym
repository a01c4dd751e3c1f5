v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
T {vctrl} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {band0} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {band1} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {en} -75 -6 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {clkp} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {clkn} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {vbp} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {vbn} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vctrl dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=band0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=clkp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=clkn dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vbp dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vbn dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {@symname} 0 85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -100 0 0 0.2 0.2 {hcenter=true}
