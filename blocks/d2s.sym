v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {out} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {@symname} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
