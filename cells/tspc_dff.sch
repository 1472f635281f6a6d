v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage} -100 -330 0 0 0.4 0.4 {}
T {precharge stage} 170 -330 0 0 0.4 0.4 {}
T {evaluate stage} 420 -330 0 0 0.4 0.4 {}
T {output with clear} 680 -330 0 0 0.4 0.4 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=d}
C {ipin.sym} -160 280 0 0 {name=p2 lab=clk}
C {ipin.sym} -160 -240 0 0 {name=p3 lab=clr}
C {opin.sym} 1000 80 0 0 {name=p4 lab=q}
C {opin.sym} 1000 240 0 0 {name=p5 lab=qb}
C {iopin.sym} -160 -200 0 1 {name=p6 lab=vdd}
C {iopin.sym} -160 200 0 1 {name=p7 lab=vss}
N -160 -200 740 -200 {}
N -160 200 880 200 {}
N -160 280 460 280 {}
N -160 -240 820 -240 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -140 0 0 {name=M1 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -40 0 0 {name=M2 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 140 0 0 {name=M3 body=vss W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -170 20 -200 {}
N 20 -110 20 -70 {}
N 20 -10 20 110 {}
N 20 170 20 200 {}
N -160 0 -60 0 {}
N -60 -140 -60 140 {}
N -60 -140 -20 -140 {}
N -60 140 -20 140 {}
N -20 -40 -40 -40 {}
N -40 -40 -40 280 {}
C {lab_wire.sym} 90 40 0 0 {name=l1 lab=a}
C {lab_wire.sym} 20 -90 0 0 {name=l8 lab=p1}
C {sky130_fd_pr/pfet3_01v8.sym} 240 -140 0 0 {name=M4 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 40 0 0 {name=M5 body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 140 0 0 {name=M6 body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 260 -170 260 -200 {}
N 260 -110 260 10 {}
N 260 70 260 110 {}
N 260 170 260 200 {}
N 20 40 120 40 {}
N 120 40 220 40 {}
N 200 -140 200 280 {}
N 200 -140 220 -140 {}
N 200 140 220 140 {}
C {lab_wire.sym} 320 -60 0 0 {name=l2 lab=b}
C {lab_wire.sym} 260 90 0 0 {name=l3 lab=n2}
C {devices/capa.sym} 120 70 0 0 {name=cw1 m=1 value=1f}
N 120 100 120 200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -140 0 0 {name=M7 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 40 0 0 {name=M8 body=vss W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 140 0 0 {name=M9 body=vss W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -170 500 -200 {}
N 500 -110 500 10 {}
N 500 70 500 110 {}
N 500 170 500 200 {}
N 260 -60 360 -60 {}
N 360 -60 440 -60 {}
N 440 -140 440 40 {}
N 440 -140 460 -140 {}
N 440 40 460 40 {}
N 460 140 460 280 {}
C {lab_wire.sym} 500 90 0 0 {name=l4 lab=n3}
C {devices/capa.sym} 360 -30 0 0 {name=cw2 m=1 value=1f}
C {gnd.sym} 360 0 0 0 {name=l5 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -140 0 0 {name=M10 body=vdd W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -40 0 0 {name=M11 body=vdd W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 140 0 0 {name=M12 body=vss W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 860 140 0 0 {name=M13 body=vss W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 -170 740 -200 {}
N 740 -110 740 -70 {}
N 740 -10 740 110 {}
N 740 170 740 200 {}
N 880 170 880 200 {}
N 740 80 880 80 {}
N 880 80 880 110 {}
N 880 80 1000 80 {}
N 500 -30 600 -30 {}
N 600 -30 680 -30 {}
N 680 -40 680 240 {}
N 680 -40 700 -40 {}
N 680 140 700 140 {}
N 680 240 1000 240 {}
N 680 -240 680 -140 {}
N 680 -140 700 -140 {}
N 820 -240 820 140 {}
N 820 140 840 140 {}
C {lab_wire.sym} 740 -90 0 0 {name=l6 lab=n4}
C {devices/capa.sym} 600 0 0 0 {name=cw3 m=1 value=1f}
C {gnd.sym} 600 30 0 0 {name=l7 lab=vss global=false}
T {W 1: d to a in one stage,
small load on d} -150 -120 0 0 0.2 0.2 {}
T {W 0.5: a low only
while clk is low} -150 210 0 0 0.2 0.2 {}
T {W 1: b precharged while
clk is low} 100 -300 0 0 0.2 0.2 {}
T {W 2: two in series discharge
b fast on the rising edge} 210 210 0 0 0.2 0.2 {}
T {W 2 over 1.5: qb droops little
while b is precharged} 470 210 0 0 0.2 0.2 {}
T {W 3: two in series drive q
and the next stage} 760 -300 0 0 0.2 0.2 {}
T {W 1.2: clr holds q low
at power-on} 760 210 0 0 0.2 0.2 {}
T {1 fF wire loads} 380 -10 0 0 0.2 0.2 {}
