v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flip-flop A, E-TSPC with the NOR of b and c} -40 -300 0 0 0.4 0.4 {}
T {W 1.5 series pull-up, c early at the rail
and b late at the node. M3 lvt W 1 wins
the ratio over the pull-up while clk is high} -40 -250 0 0 0.2 0.2 {}
T {M4 W 0.5, narrow, loses
the ratio to M5. M5 lvt
W 1.2 wins it while
clk is low} 260 380 0 0 0.2 0.2 {}
T {M6 W 0.84 precharges in
half a cycle. M7 regular
vt for a ratioed low at
the gate, M8 lvt clocked
foot} 560 380 0 0 0.2 0.2 {}
T {M9 W 1.5 drives two
gates and the route.
M10 lvt clocked, M11
in series balances the
pull-up} 860 380 0 0 0.2 0.2 {}
T {flip-flop B, TSPC} 1260 -300 0 0 0.4 0.4 {}
T {W 1 pull-up pair, each in
series with the other.
M25 single, half width} 1260 380 0 0 0.2 0.2 {}
T {M26 W 0.84 precharges in
half a cycle. M27 and M28
lvt, evaluate in half
a cycle} 1560 380 0 0 0.2 0.2 {}
T {M29 W 1.5 drives two
flip-flops. M30 lvt
clocked, M31 in series
balances the pull-up} 1860 380 0 0 0.2 0.2 {}
T {flip-flop C, E-TSPC with the 4/5 control} -40 500 0 0 0.4 0.4 {}
T {M12 W 0.84, narrow, keeps the ratio margin
against M14 (lvt, W 1). With mc low, c stays
low and A and B alone divide by 4} -40 550 0 0 0.2 0.2 {}
T {M15 W 0.5, narrow, loses
the ratio to M16. M16 lvt
W 1.2 wins it} 520 1180 0 0 0.2 0.2 {}
T {M17 W 0.84 precharges in
half a cycle. M18 regular
vt, M19 lvt clocked foot} 820 1180 0 0 0.2 0.2 {}
T {M20 W 1.5 drives flip-
flop A and the route. M21 lvt
clocked, M22 in series
balances the pull-up} 1120 1180 0 0 0.2 0.2 {}
T {output buffer} 1520 500 0 0 0.4 0.4 {}
T {M32 W 0.84 keeps the load on ab light.
Taper of 2.4 to M36 W 5, which drives
the route and both counters} 1520 550 0 0 0.2 0.2 {}
C {ipin.sym} -500 60 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 980 0 0 {name=p2 lab=mc}
C {opin.sym} 2260 880 0 0 {name=p3 lab=out}
C {iopin.sym} -500 -100 0 1 {name=p4 lab=vdd}
C {iopin.sym} -500 1140 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=M1 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 80 0 0 {name=M2 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 160 0 0 {name=M3 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 0 0 0 {name=M4 body=vdd W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 160 0 0 {name=M5 body=vss W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 0 0 0 {name=M6 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 160 0 0 {name=M7 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 240 0 0 {name=M8 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 900 0 0 0 {name=M9 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 900 160 0 0 {name=M10 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 240 0 0 {name=M11 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 800 0 0 {name=M12 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 260 800 0 0 {name=M13 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 960 0 0 {name=M14 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 560 800 0 0 {name=M15 body=vdd W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 960 0 0 {name=M16 body=vss W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 860 800 0 0 {name=M17 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 860 960 0 0 {name=M18 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 860 1040 0 0 {name=M19 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 800 0 0 {name=M20 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1160 960 0 0 {name=M21 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 1040 0 0 {name=M22 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 0 0 0 {name=M23 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 80 0 0 {name=M24 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 160 0 0 {name=M25 body=vss W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 0 0 0 {name=M26 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1600 160 0 0 {name=M27 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1600 240 0 0 {name=M28 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 0 0 0 {name=M29 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1900 160 0 0 {name=M30 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 240 0 0 {name=M31 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 800 0 0 {name=M32 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 960 0 0 {name=M33 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1820 800 0 0 {name=M34 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 960 0 0 {name=M35 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 800 0 0 {name=M36 body=vdd W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 960 0 0 {name=M37 body=vss W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -100 {}
N 20 30 20 50 {}
N 20 110 20 130 {}
N 20 190 20 340 {}
N -40 0 -20 0 {}
C {lab_pin.sym} -40 0 0 0 {name=lp5 lab=c}
N -40 80 -20 80 {}
C {lab_pin.sym} -40 80 0 0 {name=lp7 lab=b}
N -60 160 -20 160 {}
C {lab_pin.sym} -60 160 0 0 {name=lp9 lab=clk}
N 320 -30 320 -100 {}
N 320 30 320 130 {}
N 320 190 320 340 {}
N 260 0 280 0 {}
C {lab_pin.sym} 260 0 0 0 {name=lp16 lab=clk}
N 20 120 240 120 {}
N 240 120 240 160 {}
N 240 160 280 160 {}
N 620 -30 620 -100 {}
N 620 30 620 130 {}
N 620 190 620 210 {}
N 620 270 620 340 {}
N 560 0 580 0 {}
C {lab_pin.sym} 560 0 0 0 {name=lp25 lab=clk}
N 560 240 580 240 {}
C {lab_pin.sym} 560 240 0 0 {name=lp27 lab=clk}
N 320 120 540 120 {}
N 540 120 540 160 {}
N 540 160 580 160 {}
N 920 -30 920 -100 {}
N 920 30 920 130 {}
N 920 190 920 210 {}
N 920 270 920 340 {}
N 860 160 880 160 {}
C {lab_pin.sym} 860 160 0 0 {name=lp36 lab=clk}
N 620 120 780 120 {}
N 780 0 780 120 {}
N 780 120 780 240 {}
N 780 0 880 0 {}
N 780 240 880 240 {}
C {lab_wire.sym} 80 120 0 0 {name=lw42 lab=ax}
C {lab_wire.sym} 380 120 0 0 {name=lw43 lab=ay}
C {lab_wire.sym} 680 120 0 0 {name=lw44 lab=az}
N 1320 -30 1320 -100 {}
N 1320 30 1320 50 {}
N 1320 110 1320 130 {}
N 1320 190 1320 340 {}
N 1260 80 1280 80 {}
C {lab_pin.sym} 1260 80 0 0 {name=lp50 lab=clk}
N 920 120 1180 120 {}
N 1180 0 1180 120 {}
N 1180 120 1180 160 {}
N 1180 0 1280 0 {}
N 1180 160 1280 160 {}
C {lab_wire.sym} 980 120 0 0 {name=lw56 lab=ab}
N 1620 -30 1620 -100 {}
N 1620 30 1620 130 {}
N 1620 190 1620 210 {}
N 1620 270 1620 340 {}
N 1560 0 1580 0 {}
C {lab_pin.sym} 1560 0 0 0 {name=lp64 lab=clk}
N 1560 240 1580 240 {}
C {lab_pin.sym} 1560 240 0 0 {name=lp66 lab=clk}
N 1320 120 1540 120 {}
N 1540 120 1540 160 {}
N 1540 160 1580 160 {}
N 1920 -30 1920 -100 {}
N 1920 30 1920 130 {}
N 1920 190 1920 210 {}
N 1920 270 1920 340 {}
N 1860 160 1880 160 {}
C {lab_pin.sym} 1860 160 0 0 {name=lp75 lab=clk}
N 1620 120 1780 120 {}
N 1780 0 1780 120 {}
N 1780 120 1780 240 {}
N 1780 0 1880 0 {}
N 1780 240 1880 240 {}
C {lab_wire.sym} 1380 120 0 0 {name=lw81 lab=bx}
C {lab_wire.sym} 1680 120 0 0 {name=lw82 lab=by}
N 1920 120 2120 120 {}
C {lab_pin.sym} 2120 120 0 1 {name=lp84 lab=b}
N -400 -100 2200 -100 {}
N -200 340 2200 340 {}
N 20 770 20 700 {}
N 280 770 280 700 {}
N 20 830 20 850 {}
N 20 850 280 850 {}
N 280 830 280 850 {}
N 280 850 280 930 {}
N 280 990 280 1140 {}
N -40 800 -20 800 {}
C {lab_pin.sym} -40 800 0 0 {name=lp97 lab=b}
N 220 800 240 800 {}
C {lab_pin.sym} 220 800 0 0 {name=lp99 lab=mc}
N 220 960 240 960 {}
C {lab_pin.sym} 220 960 0 0 {name=lp101 lab=clk}
N 580 770 580 700 {}
N 580 830 580 930 {}
N 580 990 580 1140 {}
N 520 800 540 800 {}
C {lab_pin.sym} 520 800 0 0 {name=lp106 lab=clk}
N 280 880 500 880 {}
N 500 880 500 960 {}
N 500 960 540 960 {}
N 880 770 880 700 {}
N 880 830 880 930 {}
N 880 990 880 1010 {}
N 880 1070 880 1140 {}
N 820 800 840 800 {}
C {lab_pin.sym} 820 800 0 0 {name=lp115 lab=clk}
N 820 1040 840 1040 {}
C {lab_pin.sym} 820 1040 0 0 {name=lp117 lab=clk}
N 580 920 800 920 {}
N 800 920 800 960 {}
N 800 960 840 960 {}
N 1180 770 1180 700 {}
N 1180 830 1180 930 {}
N 1180 990 1180 1010 {}
N 1180 1070 1180 1140 {}
N 1120 960 1140 960 {}
C {lab_pin.sym} 1120 960 0 0 {name=lp126 lab=clk}
N 880 920 1040 920 {}
N 1040 800 1040 920 {}
N 1040 920 1040 1040 {}
N 1040 800 1140 800 {}
N 1040 1040 1140 1040 {}
C {lab_wire.sym} 340 880 0 0 {name=lw132 lab=cx}
C {lab_wire.sym} 640 920 0 0 {name=lw133 lab=cy}
C {lab_wire.sym} 940 920 0 0 {name=lw134 lab=cz}
N 1180 920 1380 920 {}
C {lab_pin.sym} 1380 920 0 1 {name=lp136 lab=c}
N 1580 770 1580 700 {}
N 1580 990 1580 1140 {}
N 1580 830 1580 930 {}
N 1540 800 1540 880 {}
N 1540 880 1540 960 {}
N 1840 770 1840 700 {}
N 1840 990 1840 1140 {}
N 1840 830 1840 930 {}
N 1800 800 1800 880 {}
N 1800 880 1800 960 {}
N 2100 770 2100 700 {}
N 2100 990 2100 1140 {}
N 2100 830 2100 930 {}
N 2060 800 2060 880 {}
N 2060 880 2060 960 {}
N 1500 880 1540 880 {}
C {lab_pin.sym} 1500 880 0 0 {name=lp155 lab=ab}
N 1580 880 1800 880 {}
N 1840 880 2060 880 {}
C {lab_wire.sym} 1660 880 0 0 {name=lw158 lab=o1}
C {lab_wire.sym} 1920 880 0 0 {name=lw159 lab=o2}
N 2100 880 2260 880 {}
N -400 700 2320 700 {}
N -400 1140 2320 1140 {}
N -500 -100 -400 -100 {}
N -400 -100 -400 700 {}
N -500 1140 -400 1140 {}
N 2200 340 2300 340 {}
N 2300 340 2300 640 {}
N 2300 640 2380 640 {}
N 2380 640 2380 1140 {}
N 2380 1140 2320 1140 {}
