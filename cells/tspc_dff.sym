v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* tspc_dff is netlisted from its own schematic as a leaf cell"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -60 -8 -50 0 {}
L 4 -50 0 -60 8 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=d dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=clr dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
B 5 77.5 37.5 82.5 42.5 {name=qb dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {d} -55 -47 0 0 0.2 0.2 {}
T {clk} -45 -7 0 0 0.2 0.2 {}
T {clr} -55 33 0 0 0.2 0.2 {}
T {q} 55 -47 0 1 0.2 0.2 {}
T {qb} 55 33 0 1 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 63 0 0 0.15 0.15 {}
T {@symname} -55 -115 0 0 0.25 0.25 {}
T {@name} -55 85 0 0 0.25 0.25 {}
