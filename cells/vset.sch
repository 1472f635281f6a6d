v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder enable} 0 -300 0 0 0.4 0.4 {}
T {ladder} 1740 -300 0 0 0.4 0.4 {}
T {tap switches} 2100 -300 0 0 0.4 0.4 {}
T {tap select} 0 420 0 0 0.4 0.4 {}
T {W 2.52 series pmos, 6x the 0.42 nmos: three
high, so anyb rises about as fast as it falls.
M31 and M32 drive the footer gate.
cw7 and cw8: 2 gates and 1 gate, 20 um each} 0 -260 0 0 0.2 0.2 {}
T {W 1.68/0.84 first inverter: drives the two 128 um pmos switch gates
and the second inverter. W 2/1 second inverter: drives two 64 um
nmos switch gates. Wire loads: selb_x 8 fF (5 gates, 15 um),
on_x 6 fF (4 gates, 10 um)} 0 460 0 0 0.2 0.2 {}
T {W 160: 16 mV at 0.7 mA,
near 1% of the ladder} 1900 -70 0 0 0.2 0.2 {}
T {W 40: 16 mV, matched
to the header} 1900 1320 0 0 0.2 0.2 {}
T {L 0.6 end units make
up for the header
and footer} 1500 70 0 0 0.2 0.2 {}
T {W 5.73 L 1 units,
wide for matching.
The taps sit at 0.35,
0.5 and 0.65 of vdd} 1500 500 0 0 0.2 0.2 {}
T {W 64 nmos, 128 pmos: the pmos twice the nmos for an even on
resistance across the window. L 0.3, twice minimum: under 1 nA
off at 125 C} 2160 340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -20 0 0 {name=p1 lab=sel_lo}
C {ipin.sym} -400 20 0 0 {name=p2 lab=sel_mid}
C {ipin.sym} -400 60 0 0 {name=p3 lab=sel_hi}
C {iopin.sym} 3560 360 0 0 {name=p4 lab=vctrl}
C {iopin.sym} 3560 1000 0 0 {name=p5 lab=zero}
C {iopin.sym} -400 -100 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 1640 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 100 670 0 0 {name=M1 body=vdd W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 790 0 0 {name=M2 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 670 0 0 {name=M3 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 790 0 0 {name=M4 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 860 0 0 {name=M5 body=vss W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 860 2 1 {name=M6 body=vdd W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 860 0 0 {name=M7 body=vss W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3180 860 2 1 {name=M8 body=vdd W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/capa.sym} 700 800 0 0 {name=cw1 m=1 value=6f}
C {devices/capa.sym} 300 800 0 0 {name=cw2 m=1 value=8f}
C {sky130_fd_pr/pfet3_01v8.sym} 100 990 0 0 {name=M9 body=vdd W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1110 0 0 {name=M10 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 990 0 0 {name=M11 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1110 0 0 {name=M12 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 680 0 0 {name=M13 body=vss W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 680 2 1 {name=M14 body=vdd W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 680 0 0 {name=M15 body=vss W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3180 680 2 1 {name=M16 body=vdd W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/capa.sym} 700 1120 0 0 {name=cw3 m=1 value=6f}
C {devices/capa.sym} 300 1120 0 0 {name=cw4 m=1 value=8f}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1310 0 0 {name=M17 body=vdd W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1430 0 0 {name=M18 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1310 0 0 {name=M19 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1430 0 0 {name=M20 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 500 0 0 {name=M21 body=vss W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 500 2 1 {name=M22 body=vdd W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 500 0 0 {name=M23 body=vss W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3180 500 2 1 {name=M24 body=vdd W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/capa.sym} 700 1440 0 0 {name=cw5 m=1 value=6f}
C {devices/capa.sym} 300 1440 0 0 {name=cw6 m=1 value=8f}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -20 0 0 {name=M25 body=vdd W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 60 0 0 {name=M26 body=vdd W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 140 0 0 {name=M27 body=vdd W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 260 0 0 {name=M28 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 260 0 0 {name=M29 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 620 260 0 0 {name=M30 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 40 0 0 {name=M31 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 150 0 0 {name=M32 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 0 0 0 {name=M33 body=vdd W=160 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1300 0 0 {name=M34 body=vss W=40 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 800 270 0 0 {name=cw7 m=1 value=6f}
C {devices/capa.sym} 1180 170 0 0 {name=cw8 m=1 value=4f}
C {sky130_fd_pr/res_high_po.sym} 1820 1220 0 0 {name=R1 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 1160 0 0 {name=R2 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 1100 0 0 {name=R3 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 1040 0 0 {name=R4 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 980 0 0 {name=R5 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 920 0 0 {name=R6 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 860 0 0 {name=R7 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 800 0 0 {name=R8 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 740 0 0 {name=R9 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 680 0 0 {name=R10 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 620 0 0 {name=R11 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 560 0 0 {name=R12 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 500 0 0 {name=R13 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 440 0 0 {name=R14 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 380 0 0 {name=R15 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 320 0 0 {name=R16 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 260 0 0 {name=R17 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 200 0 0 {name=R18 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 140 0 0 {name=R19 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1820 80 0 0 {name=R20 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
N -400 -100 1820 -100 {}
N -400 1640 1820 1640 {}
N 0 340 1300 340 {}
N 120 -50 120 -100 {}
N 120 10 120 30 {}
N 120 90 120 110 {}
N 120 170 120 230 {}
N 120 230 380 230 {}
N 380 230 640 230 {}
N 120 290 120 340 {}
N 380 290 380 340 {}
N 640 290 640 340 {}
N 60 -20 80 -20 {}
C {lab_pin.sym} 60 -20 0 0 {name=lp13 lab=sel_lo}
N 60 60 80 60 {}
C {lab_pin.sym} 60 60 0 0 {name=lp15 lab=sel_mid}
N 60 140 80 140 {}
C {lab_pin.sym} 60 140 0 0 {name=lp17 lab=sel_hi}
N 60 260 80 260 {}
C {lab_pin.sym} 60 260 0 0 {name=lp19 lab=sel_lo}
N 320 260 340 260 {}
C {lab_pin.sym} 320 260 0 0 {name=lp21 lab=sel_mid}
N 580 260 600 260 {}
C {lab_pin.sym} 580 260 0 0 {name=lp23 lab=sel_hi}
N 1020 10 1020 -100 {}
N 1020 180 1020 340 {}
N 1020 70 1020 120 {}
N 980 40 980 150 {}
N 120 200 960 200 {}
N 960 200 960 95 {}
N 960 95 980 95 {}
C {lab_wire.sym} 500 200 0 0 {name=lw31 lab=anyb}
N 800 240 800 200 {}
N 800 300 800 340 {}
N 1020 95 1240 95 {}
C {lab_pin.sym} 1240 95 0 1 {name=lp35 lab=any}
N 1180 140 1180 95 {}
N 1180 200 1180 340 {}
N 1300 340 1300 1640 {}
N -120 -100 -120 1240 {}
N -120 600 700 600 {}
N 0 860 1300 860 {}
N 120 640 120 600 {}
N 120 820 120 860 {}
N 120 700 120 760 {}
N 80 670 80 790 {}
N 520 640 520 600 {}
N 520 820 520 860 {}
N 520 700 520 760 {}
N 480 670 480 790 {}
N 40 730 80 730 {}
C {lab_pin.sym} 40 730 0 0 {name=lp51 lab=sel_lo}
N 120 730 480 730 {}
C {lab_wire.sym} 180 730 0 0 {name=lw53 lab=selb_lo}
N 520 730 760 730 {}
C {lab_pin.sym} 760 730 0 1 {name=lp55 lab=on_lo}
N 300 770 300 730 {}
N 300 830 300 860 {}
N 700 770 700 730 {}
N 700 830 700 860 {}
N -120 920 700 920 {}
N 0 1180 1300 1180 {}
N 120 960 120 920 {}
N 120 1140 120 1180 {}
N 120 1020 120 1080 {}
N 80 990 80 1110 {}
N 520 960 520 920 {}
N 520 1140 520 1180 {}
N 520 1020 520 1080 {}
N 480 990 480 1110 {}
N 40 1050 80 1050 {}
C {lab_pin.sym} 40 1050 0 0 {name=lp71 lab=sel_mid}
N 120 1050 480 1050 {}
C {lab_wire.sym} 180 1050 0 0 {name=lw73 lab=selb_mid}
N 520 1050 760 1050 {}
C {lab_pin.sym} 760 1050 0 1 {name=lp75 lab=on_mid}
N 300 1090 300 1050 {}
N 300 1150 300 1180 {}
N 700 1090 700 1050 {}
N 700 1150 700 1180 {}
N -120 1240 700 1240 {}
N 0 1500 1300 1500 {}
N 120 1280 120 1240 {}
N 120 1460 120 1500 {}
N 120 1340 120 1400 {}
N 80 1310 80 1430 {}
N 520 1280 520 1240 {}
N 520 1460 520 1500 {}
N 520 1340 520 1400 {}
N 480 1310 480 1430 {}
N 40 1370 80 1370 {}
C {lab_pin.sym} 40 1370 0 0 {name=lp91 lab=sel_hi}
N 120 1370 480 1370 {}
C {lab_wire.sym} 180 1370 0 0 {name=lw93 lab=selb_hi}
N 520 1370 760 1370 {}
C {lab_pin.sym} 760 1370 0 1 {name=lp95 lab=on_hi}
N 300 1410 300 1370 {}
N 300 1470 300 1500 {}
N 700 1410 700 1370 {}
N 700 1470 700 1500 {}
N 1820 -30 1820 -100 {}
N 1750 0 1780 0 {}
C {lab_pin.sym} 1750 0 0 0 {name=lp102 lab=anyb}
N 1820 30 1820 50 {}
N 1800 80 1800 140 {}
N 1800 140 1800 200 {}
N 1800 200 1800 260 {}
N 1800 260 1800 320 {}
N 1800 320 1800 380 {}
N 1800 380 1800 440 {}
N 1800 440 1800 500 {}
N 1800 500 1800 560 {}
N 1800 560 1800 620 {}
N 1800 620 1800 680 {}
N 1800 680 1800 740 {}
N 1800 740 1800 800 {}
N 1800 800 1800 860 {}
N 1800 860 1800 920 {}
N 1800 920 1800 980 {}
N 1800 980 1800 1040 {}
N 1800 1040 1800 1100 {}
N 1800 1100 1800 1160 {}
N 1800 1160 1800 1220 {}
N 1800 1220 1720 1220 {}
N 1720 1220 1720 1640 {}
N 1820 1250 1820 1270 {}
N 1820 1330 1820 1640 {}
N 1750 1300 1780 1300 {}
C {lab_pin.sym} 1750 1300 0 0 {name=lp128 lab=any}
N 1820 470 2220 470 {}
N 2220 470 2520 470 {}
N 2520 470 2900 470 {}
N 2900 470 3200 470 {}
C {lab_wire.sym} 2060 470 0 0 {name=lw133 lab=tap_hi}
N 2220 530 2520 530 {}
N 2520 530 2680 530 {}
N 2900 530 3200 530 {}
N 3200 530 3360 530 {}
N 2150 500 2180 500 {}
C {lab_pin.sym} 2150 500 0 0 {name=lp139 lab=on_hi}
N 2450 500 2480 500 {}
C {lab_pin.sym} 2450 500 0 0 {name=lp141 lab=selb_hi}
N 2830 500 2860 500 {}
C {lab_pin.sym} 2830 500 0 0 {name=lp143 lab=on_hi}
N 3130 500 3160 500 {}
C {lab_pin.sym} 3130 500 0 0 {name=lp145 lab=selb_hi}
N 1820 650 2220 650 {}
N 2220 650 2520 650 {}
N 2520 650 2900 650 {}
N 2900 650 3200 650 {}
C {lab_wire.sym} 2060 650 0 0 {name=lw150 lab=tap_mid}
N 2220 710 2520 710 {}
N 2520 710 2680 710 {}
N 2900 710 3200 710 {}
N 3200 710 3360 710 {}
N 2150 680 2180 680 {}
C {lab_pin.sym} 2150 680 0 0 {name=lp156 lab=on_mid}
N 2450 680 2480 680 {}
C {lab_pin.sym} 2450 680 0 0 {name=lp158 lab=selb_mid}
N 2830 680 2860 680 {}
C {lab_pin.sym} 2830 680 0 0 {name=lp160 lab=on_mid}
N 3130 680 3160 680 {}
C {lab_pin.sym} 3130 680 0 0 {name=lp162 lab=selb_mid}
N 1820 830 2220 830 {}
N 2220 830 2520 830 {}
N 2520 830 2900 830 {}
N 2900 830 3200 830 {}
C {lab_wire.sym} 2060 830 0 0 {name=lw167 lab=tap_lo}
N 2220 890 2520 890 {}
N 2520 890 2680 890 {}
N 2900 890 3200 890 {}
N 3200 890 3360 890 {}
N 2150 860 2180 860 {}
C {lab_pin.sym} 2150 860 0 0 {name=lp173 lab=on_lo}
N 2450 860 2480 860 {}
C {lab_pin.sym} 2450 860 0 0 {name=lp175 lab=selb_lo}
N 2830 860 2860 860 {}
C {lab_pin.sym} 2830 860 0 0 {name=lp177 lab=on_lo}
N 3130 860 3160 860 {}
C {lab_pin.sym} 3130 860 0 0 {name=lp179 lab=selb_lo}
N 2680 360 2680 530 {}
N 2680 530 2680 710 {}
N 2680 710 2680 890 {}
N 3360 530 3360 710 {}
N 3360 710 3360 890 {}
N 3360 890 3360 1000 {}
N 2680 360 3560 360 {}
N 3360 1000 3560 1000 {}
