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
T {up} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {upb} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {dn} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {dnb} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vbn} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {band0} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {band1} -75 54 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {out} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {vdd} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {vss} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=up dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=upb dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=dn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=dnb dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=band0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=band1 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vdd dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vss dir=inout}
T {@symname} 0 85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -100 0 0 0.2 0.2 {hcenter=true}
