v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass gate} 60 -330 0 0 0.4 0.4 {}
T {inverter} 460 -330 0 0 0.4 0.4 {}
T {clocked feedback} 680 -330 0 0 0.4 0.4 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=en}
C {ipin.sym} -200 380 0 0 {name=p3 lab=enb}
C {opin.sym} 1040 300 0 0 {name=p4 lab=q}
C {opin.sym} 1040 340 0 0 {name=p5 lab=qb}
C {iopin.sym} -200 -160 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 260 0 1 {name=p7 lab=vss}
N -200 -160 780 -160 {}
N -200 260 780 260 {}
N -200 -200 720 -200 {}
N -200 380 720 380 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=M1 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 340 0 2 0 {name=M2 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -200 -60 20 -60 {}
N 20 -60 320 -60 {}
N 20 -60 20 -30 {}
N 320 -60 320 -30 {}
N 20 30 20 60 {}
N 320 30 320 60 {}
N 20 60 250 60 {}
N 250 60 320 60 {}
N 320 60 480 60 {}
N -40 -200 -40 0 {}
N -40 0 -20 0 {}
N 360 0 400 0 {}
N 400 0 400 380 {}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -60 0 0 {name=M3 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 520 180 0 0 {name=M4 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 -90 540 -160 {}
N 540 210 540 260 {}
N 540 -30 540 150 {}
N 480 -60 480 180 {}
N 480 -60 500 -60 {}
N 480 180 500 180 {}
N 540 60 700 60 {}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -100 0 0 {name=M5 body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -20 0 0 {name=M6 body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 760 100 0 0 {name=M7 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 760 190 0 0 {name=M8 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 -130 780 -160 {}
N 780 -70 780 -50 {}
N 780 10 780 40 {}
N 780 40 780 70 {}
N 780 130 780 160 {}
N 780 220 780 260 {}
N 700 -100 700 190 {}
N 700 -100 740 -100 {}
N 700 190 740 190 {}
N 700 190 700 340 {}
N 700 340 1040 340 {}
N 720 -200 720 -20 {}
N 720 -20 740 -20 {}
N 720 100 740 100 {}
N 720 100 720 380 {}
N 780 40 840 40 {}
N 840 40 840 300 {}
N 840 300 1040 300 {}
N 840 300 250 300 {}
N 250 300 250 60 {}
C {lab_wire.sym} 780 -60 0 0 {name=l1 lab=fp}
C {lab_wire.sym} 780 145 0 0 {name=l2 lab=fn}
T {W 0.42 n, 0.84 p: min pass gate,
the bypass clock is slow} -170 100 0 0 0.2 0.2 {}
T {W 0.84 over 0.42: min inverter,
one latch input of load} 420 280 0 0 0.2 0.2 {}
T {W 0.42 all four: weak keeper
that the pass gate overdrives} 860 -120 0 0 0.2 0.2 {}
