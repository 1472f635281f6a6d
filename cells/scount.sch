v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control inverters} -60 -300 0 0 0.4 0.4 {}
T {W 0.84/0.42, minimum size:
s[1] is static and load
changes once a divider
cycle. Wire loads: clk 3
gates and 10 um, loadb 2
and 6 um} -60 -250 0 0 0.2 0.2 {}
T {bit 3: loads 1 for S = 3, then 0} 940 -300 0 0 0.4 0.4 {}
T {M5 to M7 W 0.84: one device alone pulls up. M8 and M9
L 0.5, long and stacked against leakage of the node
at the quarter rate. M10 to M12 W 0.84, three high} 940 -250 0 0 0.2 0.2 {}
T {M13, M14 L 0.5, low
leakage precharge. M15,
M16 W 0.65: quarter-rate
clock, small} 1560 700 0 0 0.2 0.2 {}
T {M17 W 1 drives bit 2
and the route. M18,
M19 W 0.65, a series
pair} 1860 700 0 0 0.2 0.2 {}
T {bit 2: loads s[1], then shifts bit 3} 2440 -300 0 0 0.4 0.4 {}
T {M20 to M23 W 1, sized for two in series.
M24 and M25 L 0.5, long and stacked against
leakage. M26 to M29 W 0.65, sized for the
series pair} 2440 -250 0 0 0.2 0.2 {}
T {M30, M31 L 0.5, low
leakage precharge. M32,
M33 W 0.65: quarter-rate
clock, small} 3060 700 0 0 0.2 0.2 {}
T {M34 W 1 drives bit 1
and the route. M35,
M36 W 0.65, a series
pair} 3360 700 0 0 0.2 0.2 {}
T {bit 1: loads s[1] or s[0], then shifts bit 2} 3940 -300 0 0 0.4 0.4 {}
T {M37 to M41 W 1.5, wide for the logic stack of
three above the clocked pair. M42 and M43 L 0.5, long and
stacked against leakage. M44 to M48 W 0.65, sized for the series pair} 3940 -250 0 0 0.2 0.2 {}
T {M49, M50 L 0.5, low
leakage precharge. M51,
M52 W 0.65: quarter-rate
clock, small} 4760 700 0 0 0.2 0.2 {}
T {M53 W 1 drives the
mc inverter. M54,
M55 W 0.65} 5060 700 0 0 0.2 0.2 {}
T {M56 W 2/1: drives the
route to the prescaler} 5360 700 0 0 0.2 0.2 {}
T {mc is high for S cycles
of clk after load, so the
prescaler divides by 5
for S cycles} 5300 -250 0 0 0.2 0.2 {}
C {ipin.sym} -500 -20 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 20 0 0 {name=p2 lab=load}
C {ipin.sym} -500 60 0 0 {name=p3 lab=s[1:0]}
C {opin.sym} 5600 360 0 0 {name=p4 lab=mc}
C {iopin.sym} -500 -100 0 1 {name=p5 lab=vdd}
C {iopin.sym} -500 660 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 320 0 0 {name=M1 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 400 0 0 {name=M2 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 320 320 0 0 {name=M3 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 320 400 0 0 {name=M4 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 160 0 0 {name=M5 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 160 0 0 {name=M6 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 160 0 0 {name=M7 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 240 0 0 {name=M8 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 320 0 0 {name=M9 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 400 0 0 {name=M10 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 480 0 0 {name=M11 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 560 0 0 {name=M12 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 240 0 0 {name=M13 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 320 0 0 {name=M14 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 400 0 0 {name=M15 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 480 0 0 {name=M16 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 320 0 0 {name=M17 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 400 0 0 {name=M18 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 480 0 0 {name=M19 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 80 0 0 {name=M20 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 160 0 0 {name=M21 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 80 0 0 {name=M22 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 160 0 0 {name=M23 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 240 0 0 {name=M24 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 320 0 0 {name=M25 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 400 0 0 {name=M26 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 400 0 0 {name=M27 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 480 0 0 {name=M28 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 480 0 0 {name=M29 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 240 0 0 {name=M30 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 320 0 0 {name=M31 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 400 0 0 {name=M32 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 480 0 0 {name=M33 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 320 0 0 {name=M34 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 400 0 0 {name=M35 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 480 0 0 {name=M36 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 80 0 0 {name=M37 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4200 0 0 0 {name=M38 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4200 80 0 0 {name=M39 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 160 0 0 {name=M40 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4200 160 0 0 {name=M41 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 240 0 0 {name=M42 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 320 0 0 {name=M43 body=vdd W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4000 400 0 0 {name=M44 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4200 400 0 0 {name=M45 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4000 480 0 0 {name=M46 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4400 400 0 0 {name=M47 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4400 480 0 0 {name=M48 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4800 240 0 0 {name=M49 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4800 320 0 0 {name=M50 body=vdd W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4800 400 0 0 {name=M51 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4800 480 0 0 {name=M52 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5100 320 0 0 {name=M53 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5100 400 0 0 {name=M54 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5100 480 0 0 {name=M55 body=vss W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5400 320 0 0 {name=M56 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5400 400 0 0 {name=M57 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 640 480 0 0 {name=cw_clk m=1 value=5f}
C {devices/capa.sym} 100 480 0 0 {name=cw_loadb m=1 value=3.2f}
C {devices/capa.sym} 2100 480 0 0 {name=cw_r3b m=1 value=2.2f}
C {devices/capa.sym} 3600 480 0 0 {name=cw_r2 m=1 value=2.2f}
C {devices/capa.sym} 5260 480 0 0 {name=cw_r1b m=1 value=2.2f}
N 20 290 20 -100 {}
N 20 430 20 660 {}
N 20 350 20 370 {}
N -20 320 -20 400 {}
N -60 360 -20 360 {}
C {lab_pin.sym} -60 360 0 0 {name=lp5 lab=load}
N 20 360 140 360 {}
C {lab_pin.sym} 140 360 0 1 {name=lp7 lab=loadb}
N 100 360 100 450 {}
N 100 510 100 660 {}
N 340 290 340 -100 {}
N 340 430 340 660 {}
N 340 350 340 370 {}
N 300 320 300 400 {}
N 260 360 300 360 {}
C {lab_pin.sym} 260 360 0 0 {name=lp15 lab=s[1]}
N 340 360 460 360 {}
C {lab_pin.sym} 460 360 0 1 {name=lp17 lab=s1b}
N 580 360 640 360 {}
C {lab_pin.sym} 580 360 0 0 {name=lp19 lab=clk}
N 640 360 640 450 {}
N 640 510 640 660 {}
N 1020 130 1020 -100 {}
N 960 160 980 160 {}
C {lab_pin.sym} 960 160 0 0 {name=lp24 lab=load}
N 1220 130 1220 -100 {}
N 1160 160 1180 160 {}
C {lab_pin.sym} 1160 160 0 0 {name=lp27 lab=s[1]}
N 1420 130 1420 -100 {}
N 1360 160 1380 160 {}
C {lab_pin.sym} 1360 160 0 0 {name=lp30 lab=s[0]}
N 1020 190 1020 200 {}
N 1020 200 1220 200 {}
N 1220 200 1420 200 {}
N 1220 190 1220 200 {}
N 1420 190 1420 200 {}
N 1020 190 1020 210 {}
N 1020 270 1020 290 {}
N 960 240 980 240 {}
C {lab_pin.sym} 960 240 0 0 {name=lp39 lab=clk}
N 960 320 980 320 {}
C {lab_pin.sym} 960 320 0 0 {name=lp41 lab=clk}
N 1020 350 1020 370 {}
N 1020 430 1020 450 {}
N 1020 510 1020 530 {}
N 1020 590 1020 660 {}
N 960 400 980 400 {}
C {lab_pin.sym} 960 400 0 0 {name=lp47 lab=s[1]}
N 960 480 980 480 {}
C {lab_pin.sym} 960 480 0 0 {name=lp49 lab=s[0]}
N 960 560 980 560 {}
C {lab_pin.sym} 960 560 0 0 {name=lp51 lab=load}
N 1620 210 1620 -100 {}
N 1620 270 1620 290 {}
N 1620 350 1620 370 {}
N 1620 430 1620 450 {}
N 1620 510 1620 660 {}
N 1560 240 1580 240 {}
C {lab_pin.sym} 1560 240 0 0 {name=lp58 lab=clk}
N 1560 320 1580 320 {}
C {lab_pin.sym} 1560 320 0 0 {name=lp60 lab=clk}
N 1560 480 1580 480 {}
C {lab_pin.sym} 1560 480 0 0 {name=lp62 lab=clk}
N 1020 360 1540 360 {}
N 1540 360 1540 400 {}
N 1540 400 1580 400 {}
C {lab_wire.sym} 1080 360 0 0 {name=lw66 lab=r3x}
N 1920 290 1920 -100 {}
N 1920 350 1920 370 {}
N 1920 430 1920 450 {}
N 1920 510 1920 660 {}
N 1860 400 1880 400 {}
C {lab_pin.sym} 1860 400 0 0 {name=lp72 lab=clk}
N 1620 360 1780 360 {}
N 1780 320 1780 360 {}
N 1780 360 1780 480 {}
N 1780 320 1880 320 {}
N 1780 480 1880 480 {}
C {lab_wire.sym} 1660 360 0 0 {name=lw78 lab=r3y}
N 1920 360 2180 360 {}
C {lab_pin.sym} 2180 360 0 1 {name=lp80 lab=r3b}
N 2100 360 2100 450 {}
N 2100 510 2100 660 {}
N 2520 50 2520 -100 {}
N 2720 50 2720 -100 {}
N 2520 110 2520 130 {}
N 2720 110 2720 130 {}
N 2460 80 2480 80 {}
C {lab_pin.sym} 2460 80 0 0 {name=lp88 lab=loadb}
N 2460 160 2480 160 {}
C {lab_pin.sym} 2460 160 0 0 {name=lp90 lab=s1b}
N 2660 80 2680 80 {}
C {lab_pin.sym} 2660 80 0 0 {name=lp92 lab=load}
N 2660 160 2680 160 {}
C {lab_pin.sym} 2660 160 0 0 {name=lp94 lab=r3b}
N 2520 190 2520 210 {}
N 2720 190 2720 200 {}
N 2720 200 2520 200 {}
N 2520 270 2520 290 {}
N 2460 240 2480 240 {}
C {lab_pin.sym} 2460 240 0 0 {name=lp100 lab=clk}
N 2460 320 2480 320 {}
C {lab_pin.sym} 2460 320 0 0 {name=lp102 lab=clk}
N 2520 350 2520 370 {}
N 2520 370 2720 370 {}
N 2520 430 2520 450 {}
N 2720 430 2720 450 {}
N 2520 440 2720 440 {}
N 2520 510 2520 660 {}
N 2720 510 2720 660 {}
N 2460 400 2480 400 {}
C {lab_pin.sym} 2460 400 0 0 {name=lp111 lab=loadb}
N 2660 400 2680 400 {}
C {lab_pin.sym} 2660 400 0 0 {name=lp113 lab=s1b}
N 2460 480 2480 480 {}
C {lab_pin.sym} 2460 480 0 0 {name=lp115 lab=load}
N 2660 480 2680 480 {}
C {lab_pin.sym} 2660 480 0 0 {name=lp117 lab=r3b}
N 3120 210 3120 -100 {}
N 3120 270 3120 290 {}
N 3120 350 3120 370 {}
N 3120 430 3120 450 {}
N 3120 510 3120 660 {}
N 3060 240 3080 240 {}
C {lab_pin.sym} 3060 240 0 0 {name=lp124 lab=clk}
N 3060 320 3080 320 {}
C {lab_pin.sym} 3060 320 0 0 {name=lp126 lab=clk}
N 3060 480 3080 480 {}
C {lab_pin.sym} 3060 480 0 0 {name=lp128 lab=clk}
N 2720 370 3040 370 {}
N 3040 370 3040 400 {}
N 3040 400 3080 400 {}
C {lab_wire.sym} 2800 370 0 0 {name=lw132 lab=r2x}
N 3420 290 3420 -100 {}
N 3420 350 3420 370 {}
N 3420 430 3420 450 {}
N 3420 510 3420 660 {}
N 3360 400 3380 400 {}
C {lab_pin.sym} 3360 400 0 0 {name=lp138 lab=clk}
N 3120 360 3280 360 {}
N 3280 320 3280 360 {}
N 3280 360 3280 480 {}
N 3280 320 3380 320 {}
N 3280 480 3380 480 {}
C {lab_wire.sym} 3160 360 0 0 {name=lw144 lab=r2y}
N 3420 360 3680 360 {}
C {lab_pin.sym} 3680 360 0 1 {name=lp146 lab=r2}
N 3600 360 3600 450 {}
N 3600 510 3600 660 {}
N 4020 50 4020 -100 {}
N 4220 -30 4220 -100 {}
N 4220 30 4220 50 {}
N 4020 110 4020 130 {}
N 4220 110 4220 130 {}
N 4020 120 4220 120 {}
N 4020 190 4020 210 {}
N 4220 190 4220 200 {}
N 4220 200 4020 200 {}
N 4020 270 4020 290 {}
N 3960 80 3980 80 {}
C {lab_pin.sym} 3960 80 0 0 {name=lp160 lab=load}
N 4160 0 4180 0 {}
C {lab_pin.sym} 4160 0 0 0 {name=lp162 lab=s[1]}
N 4160 80 4180 80 {}
C {lab_pin.sym} 4160 80 0 0 {name=lp164 lab=s[0]}
N 3960 160 3980 160 {}
C {lab_pin.sym} 3960 160 0 0 {name=lp166 lab=loadb}
N 4160 160 4180 160 {}
C {lab_pin.sym} 4160 160 0 0 {name=lp168 lab=r2}
N 3960 240 3980 240 {}
C {lab_pin.sym} 3960 240 0 0 {name=lp170 lab=clk}
N 3960 320 3980 320 {}
C {lab_pin.sym} 3960 320 0 0 {name=lp172 lab=clk}
N 4020 350 4020 370 {}
N 4020 370 4220 370 {}
N 4220 370 4420 370 {}
N 4020 430 4020 450 {}
N 4220 430 4220 440 {}
N 4220 440 4020 440 {}
N 4420 430 4420 450 {}
N 4020 510 4020 660 {}
N 4420 510 4420 660 {}
N 3960 400 3980 400 {}
C {lab_pin.sym} 3960 400 0 0 {name=lp183 lab=s[1]}
N 4160 400 4180 400 {}
C {lab_pin.sym} 4160 400 0 0 {name=lp185 lab=s[0]}
N 3960 480 3980 480 {}
C {lab_pin.sym} 3960 480 0 0 {name=lp187 lab=load}
N 4360 400 4380 400 {}
C {lab_pin.sym} 4360 400 0 0 {name=lp189 lab=r2}
N 4360 480 4380 480 {}
C {lab_pin.sym} 4360 480 0 0 {name=lp191 lab=loadb}
N 4820 210 4820 -100 {}
N 4820 270 4820 290 {}
N 4820 350 4820 370 {}
N 4820 430 4820 450 {}
N 4820 510 4820 660 {}
N 4760 240 4780 240 {}
C {lab_pin.sym} 4760 240 0 0 {name=lp198 lab=clk}
N 4760 320 4780 320 {}
C {lab_pin.sym} 4760 320 0 0 {name=lp200 lab=clk}
N 4760 480 4780 480 {}
C {lab_pin.sym} 4760 480 0 0 {name=lp202 lab=clk}
N 4420 370 4740 370 {}
N 4740 370 4740 400 {}
N 4740 400 4780 400 {}
C {lab_wire.sym} 4500 370 0 0 {name=lw206 lab=r1x}
N 5120 290 5120 -100 {}
N 5120 350 5120 370 {}
N 5120 430 5120 450 {}
N 5120 510 5120 660 {}
N 5060 400 5080 400 {}
C {lab_pin.sym} 5060 400 0 0 {name=lp212 lab=clk}
N 4820 360 4980 360 {}
N 4980 320 4980 360 {}
N 4980 360 4980 480 {}
N 4980 320 5080 320 {}
N 4980 480 5080 480 {}
C {lab_wire.sym} 4860 360 0 0 {name=lw218 lab=r1y}
C {lab_wire.sym} 5200 360 0 0 {name=lw219 lab=r1b}
N 5260 360 5260 450 {}
N 5260 510 5260 660 {}
N 5420 290 5420 -100 {}
N 5420 430 5420 660 {}
N 5420 350 5420 370 {}
N 5380 320 5380 400 {}
N 5120 360 5380 360 {}
N 5420 360 5600 360 {}
N -500 -100 5500 -100 {}
N -500 660 5500 660 {}
