v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
T {ref} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {fb} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {pump_en} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vdd} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {up} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {upb} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {dn} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {dnb} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ref dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=fb dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=pump_en dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=up dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=upb dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=dn dir=out}
B 5 97.5 17.5 102.5 22.5 {name=dnb dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
