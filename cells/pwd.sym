v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=up dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=dn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clr dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=pw_long dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {up} -55 -46 0 0 0.2 0.2 {}
T {dn} -55 -26 0 0 0.2 0.2 {}
T {clr} -55 14 0 0 0.2 0.2 {}
T {pw_long} 55 -46 0 1 0.2 0.2 {}
T {vdd} 4 -76 0 0 0.2 0.2 {}
T {vss} 4 64 0 0 0.2 0.2 {}
T {@symname} -30 30 0 0 0.25 0.25 {}
T {@name} 65 65 0 0 0.2 0.2 {}
