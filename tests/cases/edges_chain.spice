* two inverters in a chain, the second behind a series stack, under one top instance
.subckt inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad='int((nf+1)/2) * W/nf * 0.29' nf=1
xmn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends

.subckt chain in out vdd vss
xfirst in mid vdd vss inv
xmp out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xmn1 out mid stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xmn2 stack in vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=0.84
cload out vss 5f
.ends

xdut a b vdd 0 chain
xload b c vdd 0 inv
