v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ratio decode} -60 -300 0 0 0.4 0.4 {}
T {p1ab = NAND of p[1] and pa, n56 = NOR of p[1] and p[0].
M1, M3, M4 W 0.84 and M5, M6 W 0.42: static control, minimum
size. M2 W 0.84, and M62, M63 W 0.65, sized for the series
pair. Wire loads: clk 3 gates and 10 um, p1ab 3.2 fF} -60 -250 0 0 0.2 0.2 {}
T {bit a} 1440 -300 0 0 0.4 0.4 {}
T {M7 to M10 W 1.5, wide for the logic stack of three.
M11, M12 L 0.5, long and stacked against leakage.
M13, M14 W 0.42, a single device each. M15, M16
W 0.65, sized for the series pair} 1440 -250 0 0 0.2 0.2 {}
T {M17, M18 L 0.5, low
leakage precharge. M19,
M20 W 0.65: quarter-rate
clock, small} 2260 700 0 0 0.2 0.2 {}
T {M21 W 1 drives pa and
its route, 5.6 fF (4
gates, 8 um). M22, M23
W 0.65} 2560 700 0 0 0.2 0.2 {}
T {bit b} 3040 -300 0 0 0.4 0.4 {}
T {M24 W 1 in series with the clocked
pair. M25, M26 L 0.5, long and
stacked against leakage. M27 W 0.42,
a single device} 3040 -250 0 0 0.2 0.2 {}
T {M28, M29 L 0.5, low
leakage precharge. M30,
M31 W 0.65: quarter-rate
clock, small} 3360 700 0 0 0.2 0.2 {}
T {M32 W 1 drives gates
and the route. M33,
M34 W 0.65} 3660 700 0 0 0.2 0.2 {}
T {M35 W 0.84/0.42 gives
the local polarity.
pbb and pb: 2 gates
and 6 um each} 3960 700 0 0 0.2 0.2 {}
T {bit c} 4440 -300 0 0 0.4 0.4 {}
T {M37 to M39 W 1.5, wide for the logic stack
of three. M40, M41 L 0.5, long and stacked
against leakage. M42 to M44 W 0.42, a single
device each} 4440 -250 0 0 0.2 0.2 {}
T {M45, M46 L 0.5, low
leakage precharge. M47,
M48 W 0.65: quarter-rate
clock, small} 5260 700 0 0 0.2 0.2 {}
T {M49 W 1 drives gates
and the route. M50,
M51 W 0.65} 5560 700 0 0 0.2 0.2 {}
T {terminal count and div driver} 6040 -300 0 0 0.4 0.4 {}
T {load = NOR of pa, pb and pc. M52 to M54
W 1.26, wide for the three-high stack.
M55 to M57 W 0.42, a single device each} 6040 -250 0 0 0.2 0.2 {}
T {M58 W 0.84 keeps the load
on pa light. M60 W 2.5/1.2
drives the detector and
the route} 6860 700 0 0 0.2 0.2 {}
C {ipin.sym} -500 -20 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 20 0 0 {name=p2 lab=rst}
C {ipin.sym} -500 60 0 0 {name=p3 lab=p[2:0]}
C {opin.sym} 7300 360 0 0 {name=p4 lab=div}
C {opin.sym} 6660 370 0 0 {name=p5 lab=load}
C {iopin.sym} -500 -100 0 1 {name=p6 lab=vdd}
C {iopin.sym} -500 660 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 320 0 0 {name=M1 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 320 0 0 {name=M2 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 240 0 0 {name=M3 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 320 0 0 {name=M4 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 400 0 0 {name=M5 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 400 0 0 {name=M6 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 0 0 0 {name=M7 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 80 0 0 {name=M8 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 160 0 0 {name=M9 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 160 0 0 {name=M10 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 240 0 0 {name=M11 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 320 0 0 {name=M12 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 400 0 0 {name=M13 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 400 0 0 {name=M14 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 400 0 0 {name=M15 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 480 0 0 {name=M16 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 240 0 0 {name=M17 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 320 0 0 {name=M18 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 400 0 0 {name=M19 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 480 0 0 {name=M20 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 320 0 0 {name=M21 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 400 0 0 {name=M22 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 480 0 0 {name=M23 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 160 0 0 {name=M24 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 240 0 0 {name=M25 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 320 0 0 {name=M26 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 400 0 0 {name=M27 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 240 0 0 {name=M28 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 320 0 0 {name=M29 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 400 0 0 {name=M30 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 480 0 0 {name=M31 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3700 320 0 0 {name=M32 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3700 400 0 0 {name=M33 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3700 480 0 0 {name=M34 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 320 0 0 {name=M35 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4000 400 0 0 {name=M36 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4500 0 0 0 {name=M37 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4500 80 0 0 {name=M38 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4500 160 0 0 {name=M39 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4500 240 0 0 {name=M40 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4500 320 0 0 {name=M41 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4500 400 0 0 {name=M42 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4700 400 0 0 {name=M43 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4900 400 0 0 {name=M44 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5300 240 0 0 {name=M45 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5300 320 0 0 {name=M46 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5300 400 0 0 {name=M47 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5300 480 0 0 {name=M48 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5600 320 0 0 {name=M49 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5600 400 0 0 {name=M50 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5600 480 0 0 {name=M51 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6100 160 0 0 {name=M52 body=vdd W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6100 240 0 0 {name=M53 body=vdd W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6100 320 0 0 {name=M54 body=vdd W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6100 400 0 0 {name=M55 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6300 400 0 0 {name=M56 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6500 400 0 0 {name=M57 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6900 320 0 0 {name=M58 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6900 400 0 0 {name=M59 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 7160 320 0 0 {name=M60 body=vdd W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 7160 400 0 0 {name=M61 body=vss W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 400 0 0 {name=M62 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 480 0 0 {name=M63 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1320 480 0 0 {name=cw_clk m=1 value=5f}
C {devices/capa.sym} 2800 480 0 0 {name=cw_pa m=1 value=5.6f}
C {devices/capa.sym} 4100 480 0 0 {name=cw_pb m=1 value=3.2f}
C {devices/capa.sym} 3860 480 0 0 {name=cw_pbb m=1 value=3.2f}
C {devices/capa.sym} 5800 480 0 0 {name=cw_pc m=1 value=3.2f}
C {devices/capa.sym} 320 480 0 0 {name=cw_p1ab m=1 value=3.2f}
N 20 290 20 -100 {}
N 220 290 220 -100 {}
N 20 350 20 370 {}
N 220 350 220 360 {}
N 220 360 20 360 {}
N 20 430 20 450 {}
N 20 510 20 660 {}
N -40 320 -20 320 {}
C {lab_pin.sym} -40 320 0 0 {name=lp8 lab=p[1]}
N 160 320 180 320 {}
C {lab_pin.sym} 160 320 0 0 {name=lp10 lab=pa}
N -40 400 -20 400 {}
C {lab_pin.sym} -40 400 0 0 {name=lp12 lab=pa}
N -40 480 -20 480 {}
C {lab_pin.sym} -40 480 0 0 {name=lp14 lab=p[1]}
N 220 360 380 360 {}
C {lab_pin.sym} 380 360 0 1 {name=lp16 lab=p1ab}
N 320 360 320 450 {}
N 320 510 320 660 {}
N 720 210 720 -100 {}
N 720 270 720 290 {}
N 720 350 720 370 {}
N 720 370 920 370 {}
N 720 430 720 660 {}
N 920 430 920 660 {}
N 660 240 680 240 {}
C {lab_pin.sym} 660 240 0 0 {name=lp26 lab=p[0]}
N 660 320 680 320 {}
C {lab_pin.sym} 660 320 0 0 {name=lp28 lab=p[1]}
N 660 400 680 400 {}
C {lab_pin.sym} 660 400 0 0 {name=lp30 lab=p[0]}
N 860 400 880 400 {}
C {lab_pin.sym} 860 400 0 0 {name=lp32 lab=p[1]}
N 920 370 1080 370 {}
C {lab_pin.sym} 1080 370 0 1 {name=lp34 lab=n56}
N 1260 360 1320 360 {}
C {lab_pin.sym} 1260 360 0 0 {name=lp36 lab=clk}
N 1320 360 1320 450 {}
N 1320 510 1320 660 {}
N 1520 -30 1520 -100 {}
N 1520 30 1520 50 {}
N 1520 110 1520 130 {}
N 1520 120 1720 120 {}
N 1720 120 1720 130 {}
N 1520 190 1520 210 {}
N 1720 190 1720 200 {}
N 1720 200 1520 200 {}
N 1520 270 1520 290 {}
N 1460 0 1480 0 {}
C {lab_pin.sym} 1460 0 0 0 {name=lp49 lab=pc}
N 1460 80 1480 80 {}
C {lab_pin.sym} 1460 80 0 0 {name=lp51 lab=rst}
N 1460 160 1480 160 {}
C {lab_pin.sym} 1460 160 0 0 {name=lp53 lab=pb}
N 1660 160 1680 160 {}
C {lab_pin.sym} 1660 160 0 0 {name=lp55 lab=p1ab}
N 1460 240 1480 240 {}
C {lab_pin.sym} 1460 240 0 0 {name=lp57 lab=clk}
N 1460 320 1480 320 {}
C {lab_pin.sym} 1460 320 0 0 {name=lp59 lab=clk}
N 1520 350 1520 370 {}
N 1520 370 1720 370 {}
N 1720 370 1920 370 {}
N 1920 430 1920 450 {}
N 1520 430 1520 660 {}
N 1720 430 1720 660 {}
N 1920 510 1920 660 {}
N 1460 400 1480 400 {}
C {lab_pin.sym} 1460 400 0 0 {name=lp68 lab=pc}
N 1660 400 1680 400 {}
C {lab_pin.sym} 1660 400 0 0 {name=lp70 lab=rst}
N 1860 400 1880 400 {}
C {lab_pin.sym} 1860 400 0 0 {name=lp72 lab=p1ab}
N 1860 480 1880 480 {}
C {lab_pin.sym} 1860 480 0 0 {name=lp74 lab=pb}
N 2320 210 2320 -100 {}
N 2320 270 2320 290 {}
N 2320 350 2320 370 {}
N 2320 430 2320 450 {}
N 2320 510 2320 660 {}
N 2260 240 2280 240 {}
C {lab_pin.sym} 2260 240 0 0 {name=lp81 lab=clk}
N 2260 320 2280 320 {}
C {lab_pin.sym} 2260 320 0 0 {name=lp83 lab=clk}
N 2260 480 2280 480 {}
C {lab_pin.sym} 2260 480 0 0 {name=lp85 lab=clk}
N 1920 370 2240 370 {}
N 2240 370 2240 400 {}
N 2240 400 2280 400 {}
C {lab_wire.sym} 2000 370 0 0 {name=lw89 lab=ax}
N 2620 290 2620 -100 {}
N 2620 350 2620 370 {}
N 2620 430 2620 450 {}
N 2620 510 2620 660 {}
N 2560 400 2580 400 {}
C {lab_pin.sym} 2560 400 0 0 {name=lp95 lab=clk}
N 2320 360 2480 360 {}
N 2480 320 2480 360 {}
N 2480 360 2480 480 {}
N 2480 320 2580 320 {}
N 2480 480 2580 480 {}
C {lab_wire.sym} 2360 360 0 0 {name=lw101 lab=ay}
N 2620 360 2880 360 {}
C {lab_pin.sym} 2880 360 0 1 {name=lp103 lab=pa}
N 2800 360 2800 450 {}
N 2800 510 2800 660 {}
N 3120 130 3120 -100 {}
N 3120 190 3120 210 {}
N 3120 270 3120 290 {}
N 3120 350 3120 370 {}
N 3120 430 3120 660 {}
N 2980 160 2980 280 {}
N 2980 280 2980 400 {}
N 2980 160 3080 160 {}
N 2980 400 3080 400 {}
N 2940 280 2980 280 {}
C {lab_pin.sym} 2940 280 0 0 {name=lp116 lab=pa}
N 3060 240 3080 240 {}
C {lab_pin.sym} 3060 240 0 0 {name=lp118 lab=clk}
N 3060 320 3080 320 {}
C {lab_pin.sym} 3060 320 0 0 {name=lp120 lab=clk}
N 3420 210 3420 -100 {}
N 3420 270 3420 290 {}
N 3420 350 3420 370 {}
N 3420 430 3420 450 {}
N 3420 510 3420 660 {}
N 3360 240 3380 240 {}
C {lab_pin.sym} 3360 240 0 0 {name=lp127 lab=clk}
N 3360 320 3380 320 {}
C {lab_pin.sym} 3360 320 0 0 {name=lp129 lab=clk}
N 3360 480 3380 480 {}
C {lab_pin.sym} 3360 480 0 0 {name=lp131 lab=clk}
N 3120 360 3340 360 {}
N 3340 360 3340 400 {}
N 3340 400 3380 400 {}
C {lab_wire.sym} 3180 360 0 0 {name=lw135 lab=bx}
N 3720 290 3720 -100 {}
N 3720 350 3720 370 {}
N 3720 430 3720 450 {}
N 3720 510 3720 660 {}
N 3660 400 3680 400 {}
C {lab_pin.sym} 3660 400 0 0 {name=lp141 lab=clk}
N 3420 360 3580 360 {}
N 3580 320 3580 360 {}
N 3580 360 3580 480 {}
N 3580 320 3680 320 {}
N 3580 480 3680 480 {}
C {lab_wire.sym} 3460 360 0 0 {name=lw147 lab=by}
N 4020 290 4020 -100 {}
N 4020 430 4020 660 {}
N 4020 350 4020 370 {}
N 3980 320 3980 400 {}
N 3720 360 3980 360 {}
C {lab_wire.sym} 3800 360 0 0 {name=lw153 lab=pbb}
N 3860 360 3860 450 {}
N 3860 510 3860 660 {}
N 4020 360 4180 360 {}
C {lab_pin.sym} 4180 360 0 1 {name=lp157 lab=pb}
N 4100 360 4100 450 {}
N 4100 510 4100 660 {}
N 4520 -30 4520 -100 {}
N 4520 30 4520 50 {}
N 4520 110 4520 130 {}
N 4520 190 4520 210 {}
N 4520 270 4520 290 {}
N 4460 0 4480 0 {}
C {lab_pin.sym} 4460 0 0 0 {name=lp166 lab=rst}
N 4460 80 4480 80 {}
C {lab_pin.sym} 4460 80 0 0 {name=lp168 lab=n56}
N 4460 160 4480 160 {}
C {lab_pin.sym} 4460 160 0 0 {name=lp170 lab=pbb}
N 4460 240 4480 240 {}
C {lab_pin.sym} 4460 240 0 0 {name=lp172 lab=clk}
N 4460 320 4480 320 {}
C {lab_pin.sym} 4460 320 0 0 {name=lp174 lab=clk}
N 4520 350 4520 370 {}
N 4520 370 4720 370 {}
N 4720 370 4920 370 {}
N 4520 430 4520 660 {}
N 4720 430 4720 660 {}
N 4920 430 4920 660 {}
N 4460 400 4480 400 {}
C {lab_pin.sym} 4460 400 0 0 {name=lp182 lab=pbb}
N 4660 400 4680 400 {}
C {lab_pin.sym} 4660 400 0 0 {name=lp184 lab=n56}
N 4860 400 4880 400 {}
C {lab_pin.sym} 4860 400 0 0 {name=lp186 lab=rst}
N 5320 210 5320 -100 {}
N 5320 270 5320 290 {}
N 5320 350 5320 370 {}
N 5320 430 5320 450 {}
N 5320 510 5320 660 {}
N 5260 240 5280 240 {}
C {lab_pin.sym} 5260 240 0 0 {name=lp193 lab=clk}
N 5260 320 5280 320 {}
C {lab_pin.sym} 5260 320 0 0 {name=lp195 lab=clk}
N 5260 480 5280 480 {}
C {lab_pin.sym} 5260 480 0 0 {name=lp197 lab=clk}
N 4920 370 5240 370 {}
N 5240 370 5240 400 {}
N 5240 400 5280 400 {}
C {lab_wire.sym} 5000 370 0 0 {name=lw201 lab=cx}
N 5620 290 5620 -100 {}
N 5620 350 5620 370 {}
N 5620 430 5620 450 {}
N 5620 510 5620 660 {}
N 5560 400 5580 400 {}
C {lab_pin.sym} 5560 400 0 0 {name=lp207 lab=clk}
N 5320 360 5480 360 {}
N 5480 320 5480 360 {}
N 5480 360 5480 480 {}
N 5480 320 5580 320 {}
N 5480 480 5580 480 {}
C {lab_wire.sym} 5360 360 0 0 {name=lw213 lab=cy}
N 5620 360 5880 360 {}
C {lab_pin.sym} 5880 360 0 1 {name=lp215 lab=pc}
N 5800 360 5800 450 {}
N 5800 510 5800 660 {}
N 6120 130 6120 -100 {}
N 6120 190 6120 210 {}
N 6120 270 6120 290 {}
N 6120 350 6120 370 {}
N 6120 370 6320 370 {}
N 6320 370 6520 370 {}
N 6120 430 6120 660 {}
N 6320 430 6320 660 {}
N 6520 430 6520 660 {}
N 6060 160 6080 160 {}
C {lab_pin.sym} 6060 160 0 0 {name=lp228 lab=pa}
N 6060 240 6080 240 {}
C {lab_pin.sym} 6060 240 0 0 {name=lp230 lab=pb}
N 6060 320 6080 320 {}
C {lab_pin.sym} 6060 320 0 0 {name=lp232 lab=pc}
N 6060 400 6080 400 {}
C {lab_pin.sym} 6060 400 0 0 {name=lp234 lab=pa}
N 6260 400 6280 400 {}
C {lab_pin.sym} 6260 400 0 0 {name=lp236 lab=pb}
N 6460 400 6480 400 {}
C {lab_pin.sym} 6460 400 0 0 {name=lp238 lab=pc}
N 6520 370 6660 370 {}
N 6920 290 6920 -100 {}
N 6920 430 6920 660 {}
N 6920 350 6920 370 {}
N 6880 320 6880 400 {}
N 6840 360 6880 360 {}
C {lab_pin.sym} 6840 360 0 0 {name=lp245 lab=pa}
N 7180 290 7180 -100 {}
N 7180 430 7180 660 {}
N 7180 350 7180 370 {}
N 7140 320 7140 400 {}
N 6920 360 7140 360 {}
C {lab_wire.sym} 7020 360 0 0 {name=lw251 lab=d1}
N 7180 360 7300 360 {}
N -500 -100 7200 -100 {}
N -500 660 7200 660 {}
