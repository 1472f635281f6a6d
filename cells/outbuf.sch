v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -340 0 0 {name=p1 lab=in_vco}
C {ipin.sym} -200 700 0 0 {name=p2 lab=in_byp}
C {ipin.sym} -200 0 0 0 {name=p3 lab=sel_byp}
C {ipin.sym} -200 260 0 0 {name=p4 lab=por}
C {opin.sym} 3100 1460 0 0 {name=p5 lab=out}
C {opin.sym} 3100 1600 0 0 {name=p6 lab=on_byp}
C {iopin.sym} -200 -220 0 1 {name=p7 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p8 lab=vss}
T {select request} -80 -290 0 0 0.4 0.4 {}
T {ring clock} 480 -290 0 0 0.4 0.4 {}
T {ring-side select, taken on the ring clock} 740 -290 0 0 0.4 0.4 {}
T {ring-on flag} 1600 -290 0 0 0.4 0.4 {}
N -200 -220 1780 -220 {}
N -200 200 1780 200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -160 0 0 {name=M1 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -80 0 0 {name=M2 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 80 0 0 {name=M3 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120 80 0 0 {name=M4 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -190 20 -220 {}
N 20 -130 20 -110 {}
N 20 -50 20 50 {}
N 20 110 20 200 {}
N 140 110 140 200 {}
N 20 20 140 20 {}
N 140 20 140 50 {}
N 140 20 260 20 {}
N -200 0 -40 0 {}
N -40 -80 -40 80 {}
N -40 -80 -20 -80 {}
N -40 80 -20 80 {}
N -200 260 -60 260 {}
N -60 260 80 260 {}
N -60 -160 -60 260 {}
N -60 -160 -20 -160 {}
N 80 80 80 260 {}
N 80 80 100 80 {}
C {lab_wire.sym} 20 -120 0 0 {name=l1 lab=want_n}
C {lab_wire.sym} 200 20 0 0 {name=l2 lab=want_byp_n}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -80 0 0 {name=M5 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 280 80 0 0 {name=M6 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 -110 300 -220 {}
N 300 110 300 200 {}
N 300 -50 300 50 {}
N 260 -80 260 80 {}
N 260 -80 260 -80 {}
N 300 0 380 0 {}
C {lab_pin.sym} 380 0 0 1 {name=l3 lab=want_byp}
T {min NOR and inverter,
sel_byp is static} 60 -300 0 0 0.2 0.2 {}
N -200 -340 500 -340 {}
N 500 -340 500 0 {}
N 500 0 540 0 {}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -80 0 0 {name=M7 body=vdd W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 560 80 0 0 {name=M8 body=vss W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 -110 580 -220 {}
N 580 110 580 200 {}
N 580 -50 580 50 {}
N 540 -80 540 80 {}
N 580 0 640 0 {}
C {lab_pin.sym} 640 0 0 1 {name=l4 lab=vco_clk}
T {W 2.4 over 1.2: drives the clocks
of both flip-flops at 1 GHz} 480 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -160 0 0 {name=M9 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -80 0 0 {name=M10 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 80 0 0 {name=M11 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 920 80 0 0 {name=M12 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -190 820 -220 {}
N 820 -130 820 -110 {}
N 820 -50 820 50 {}
N 820 110 820 200 {}
N 940 110 940 200 {}
N 820 20 940 20 {}
N 940 20 940 50 {}
N 940 20 1040 20 {}
N 780 -80 780 80 {}
N 740 0 780 0 {}
C {lab_pin.sym} 740 0 0 0 {name=l5 lab=want_byp}
N 760 -160 780 -160 {}
C {lab_pin.sym} 760 -160 0 0 {name=l6 lab=byp_busy}
N 880 80 900 80 {}
C {lab_pin.sym} 880 80 0 0 {name=l7 lab=byp_busy}
C {lab_wire.sym} 820 -120 0 0 {name=l8 lab=vco_d_n}
C {lab_wire.sym} 990 20 0 0 {name=l9 lab=vco_d}
T {W 1 p, 0.42 n: min NOR, the ring
waits until bypass is idle} 780 230 0 0 0.2 0.2 {}
C {tspc_dff.sym} 1120 60 0 0 {name=xvco_sync}
C {tspc_dff.sym} 1400 60 0 0 {name=xvco_en}
N 1120 -40 1120 -220 {}
N 1400 -40 1400 -220 {}
N 1120 160 1120 200 {}
N 1400 160 1400 200 {}
N 1020 60 1040 60 {}
C {lab_pin.sym} 1020 60 0 0 {name=l10 lab=vco_clk}
N 1020 100 1040 100 {}
C {lab_pin.sym} 1020 100 0 0 {name=l11 lab=por}
N 1200 20 1320 20 {}
C {lab_wire.sym} 1260 20 0 0 {name=l12 lab=vco_sync}
N 1200 100 1230 100 {}
C {lab_pin.sym} 1230 100 0 1 {name=l13 lab=vco_sync_qb}
N 1300 60 1320 60 {}
C {lab_pin.sym} 1300 60 0 0 {name=l14 lab=vco_clk}
N 1300 100 1320 100 {}
C {lab_pin.sym} 1300 100 0 0 {name=l15 lab=por}
N 1480 20 1540 20 {}
C {lab_pin.sym} 1540 20 0 1 {name=l16 lab=vco_en}
N 1480 100 1580 100 {}
N 1580 100 1580 0 {}
N 1580 0 1620 0 {}
C {lab_wire.sym} 1530 100 0 0 {name=l17 lab=vco_en_qb}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 -160 0 0 {name=M39 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 -80 0 0 {name=M40 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 80 0 0 {name=M41 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1760 80 0 0 {name=M42 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1660 -190 1660 -220 {}
N 1660 -130 1660 -110 {}
N 1660 -50 1660 50 {}
N 1660 110 1660 200 {}
N 1780 110 1780 200 {}
N 1660 20 1780 20 {}
N 1780 20 1780 50 {}
N 1780 20 1860 20 {}
N 1620 -80 1620 80 {}
N 1600 -160 1620 -160 {}
C {lab_pin.sym} 1600 -160 0 0 {name=l18 lab=por}
N 1720 80 1740 80 {}
C {lab_pin.sym} 1720 80 0 0 {name=l19 lab=por}
C {lab_pin.sym} 1860 20 0 1 {name=l20 lab=vco_on}
C {lab_wire.sym} 1660 -120 0 0 {name=l21 lab=vco_en_n5}
T {W 0.84 p, 0.42 n: min copy of vco_en
for the bypass side, cleared by por} 1600 230 0 0 0.2 0.2 {}
T {TSPC flip-flops of their own cell,
within 0.4 ns of the ring's falling edge} 1060 230 0 0 0.2 0.2 {}
T {bypass clock} -80 340 0 0 0.4 0.4 {}
T {bypass-side select, taken on the bypass clock's falling edge} 440 340 0 0 0.4 0.4 {}
N -100 440 3000 440 {}
C {vdd.sym} -100 440 0 0 {name=l22 lab=vdd global=false}
N -100 960 3000 960 {}
C {gnd.sym} -100 960 0 0 {name=l23 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8.sym} 0 620 0 0 {name=M43 body=vdd W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 780 0 0 {name=M44 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 590 20 440 {}
N 20 810 20 960 {}
N 20 650 20 750 {}
N -20 620 -20 780 {}
N -200 700 -20 700 {}
C {sky130_fd_pr/pfet3_01v8.sym} 240 620 0 0 {name=M45 body=vdd W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 780 0 0 {name=M46 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 260 590 260 440 {}
N 260 810 260 960 {}
N 260 650 260 750 {}
N 220 620 220 780 {}
N 20 700 220 700 {}
N 260 700 320 700 {}
C {lab_wire.sym} 100 700 0 0 {name=l24 lab=byp_clk_n}
C {lab_pin.sym} 320 700 0 1 {name=l25 lab=byp_clk}
T {W 1.68 over 0.84: drive
the six latches} 0 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 480 500 0 0 {name=M47 body=vdd W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 480 580 0 0 {name=M48 body=vdd W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 480 660 0 0 {name=M49 body=vdd W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 800 0 0 {name=M50 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 800 0 0 {name=M51 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 800 0 0 {name=M52 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 470 500 440 {}
N 500 530 500 550 {}
N 500 610 500 630 {}
N 500 690 500 770 {}
N 500 830 500 960 {}
N 620 830 620 960 {}
N 740 830 740 960 {}
N 500 740 740 740 {}
N 620 740 620 770 {}
N 740 740 740 770 {}
N 740 740 840 740 {}
N 440 500 460 500 {}
C {lab_pin.sym} 440 500 0 0 {name=l26 lab=vco_on}
N 440 580 460 580 {}
C {lab_pin.sym} 440 580 0 0 {name=l27 lab=vco_sync}
N 440 660 460 660 {}
C {lab_pin.sym} 440 660 0 0 {name=l28 lab=want_byp_n}
N 440 800 460 800 {}
C {lab_pin.sym} 440 800 0 0 {name=l29 lab=want_byp_n}
N 580 800 580 860 {}
C {lab_pin.sym} 580 860 0 0 {name=l30 lab=vco_sync}
N 700 800 700 900 {}
C {lab_pin.sym} 700 900 0 0 {name=l31 lab=vco_on}
C {lab_wire.sym} 500 540 0 0 {name=l32 lab=byp_d_p_2}
C {lab_wire.sym} 500 620 0 0 {name=l33 lab=byp_d_p_1}
C {lab_wire.sym} 790 740 0 0 {name=l34 lab=byp_d}
T {W 1.26: three p in series, 3x min,
the bypass waits for the ring to stop} 440 990 0 0 0.2 0.2 {}
C {tg_latch.sym} 920 780 0 0 {name=xbyp_sync_m}
C {tg_latch.sym} 1240 780 2 1 {name=xbyp_sync_n}
C {tg_latch.sym} 1560 780 0 0 {name=xbyp_en_m}
C {tg_latch.sym} 1880 780 2 1 {name=xbyp_en_n}
C {tg_latch.sym} 2200 780 0 0 {name=xbyp_hold_m}
C {tg_latch.sym} 2520 780 2 1 {name=xbyp_hold_n}
T {static latches of their own cell, min size, the bypass clock is at most 100 MHz} 920 990 0 0 0.2 0.2 {}
N 920 680 920 440 {}
N 920 880 920 960 {}
N 1000 820 1160 820 {}
N 1000 740 1000 680 {}
C {lab_pin.sym} 1000 680 3 0 {name=l35 lab=byp_sync_m}
N 820 780 840 780 {}
C {lab_pin.sym} 820 780 0 0 {name=l36 lab=byp_clk}
N 820 820 840 820 {}
C {lab_pin.sym} 820 820 0 0 {name=l37 lab=byp_clk_n}
C {lab_wire.sym} 1080 820 0 0 {name=l38 lab=byp_sync_mb}
N 1240 680 1240 640 {}
C {lab_pin.sym} 1240 640 3 0 {name=l39 lab=vss}
N 1240 880 1240 920 {}
C {lab_pin.sym} 1240 920 1 0 {name=l40 lab=vdd}
N 1140 780 1160 780 {}
C {lab_pin.sym} 1140 780 0 0 {name=l41 lab=byp_clk_n}
N 1140 740 1160 740 {}
C {lab_pin.sym} 1140 740 0 0 {name=l42 lab=byp_clk}
N 1320 820 1320 880 {}
C {lab_pin.sym} 1320 880 1 0 {name=l43 lab=byp_sync_n}
N 1320 740 1480 740 {}
C {lab_wire.sym} 1400 740 0 0 {name=l44 lab=byp_sync}
N 1560 680 1560 440 {}
N 1560 880 1560 960 {}
N 1640 820 1800 820 {}
N 1640 740 1640 680 {}
C {lab_pin.sym} 1640 680 3 0 {name=l45 lab=byp_en_m}
N 1460 780 1480 780 {}
C {lab_pin.sym} 1460 780 0 0 {name=l46 lab=byp_clk}
N 1460 820 1480 820 {}
C {lab_pin.sym} 1460 820 0 0 {name=l47 lab=byp_clk_n}
C {lab_wire.sym} 1720 820 0 0 {name=l48 lab=byp_en_mb}
N 1880 680 1880 640 {}
C {lab_pin.sym} 1880 640 3 0 {name=l49 lab=vss}
N 1880 880 1880 920 {}
C {lab_pin.sym} 1880 920 1 0 {name=l50 lab=vdd}
N 1780 780 1800 780 {}
C {lab_pin.sym} 1780 780 0 0 {name=l51 lab=byp_clk_n}
N 1780 740 1800 740 {}
C {lab_pin.sym} 1780 740 0 0 {name=l52 lab=byp_clk}
N 1960 820 1960 880 {}
C {lab_pin.sym} 1960 880 1 0 {name=l53 lab=byp_en_n}
N 1960 740 2120 740 {}
C {lab_wire.sym} 2040 740 0 0 {name=l54 lab=byp_en}
N 2200 680 2200 440 {}
N 2200 880 2200 960 {}
N 2280 820 2440 820 {}
N 2280 740 2280 680 {}
C {lab_pin.sym} 2280 680 3 0 {name=l55 lab=byp_hold_m}
N 2100 780 2120 780 {}
C {lab_pin.sym} 2100 780 0 0 {name=l56 lab=byp_clk_n}
N 2100 820 2120 820 {}
C {lab_pin.sym} 2100 820 0 0 {name=l57 lab=byp_clk}
C {lab_wire.sym} 2360 820 0 0 {name=l58 lab=byp_hold_mb}
N 2520 680 2520 640 {}
C {lab_pin.sym} 2520 640 3 0 {name=l59 lab=vss}
N 2520 880 2520 920 {}
C {lab_pin.sym} 2520 920 1 0 {name=l60 lab=vdd}
N 2420 780 2440 780 {}
C {lab_pin.sym} 2420 780 0 0 {name=l61 lab=byp_clk}
N 2420 740 2440 740 {}
C {lab_pin.sym} 2420 740 0 0 {name=l62 lab=byp_clk_n}
N 2600 820 2600 880 {}
C {lab_pin.sym} 2600 880 1 0 {name=l63 lab=byp_hold_n}
N 2600 740 2680 740 {}
C {lab_pin.sym} 2680 740 0 1 {name=l64 lab=byp_hold}
T {hold latch pair takes the rising edge, so the
bypass gate opens a half period after byp_en} 2200 560 0 0 0.2 0.2 {}
T {bypass busy} -80 1120 0 0 0.4 0.4 {}
T {bypass-on flag} 440 1120 0 0 0.4 0.4 {}
T {clock gates} 840 1120 0 0 0.4 0.4 {}
T {mux and output buffer} 1560 1120 0 0 0.4 0.4 {}
N -100 1240 2200 1240 {}
C {vdd.sym} -100 1240 0 0 {name=l65 lab=vdd global=false}
N -100 1700 2200 1700 {}
C {gnd.sym} -100 1700 0 0 {name=l66 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1360 0 0 {name=M101 body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 120 1360 0 0 {name=M102 body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 1360 0 0 {name=M103 body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1460 0 0 {name=M104 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1540 0 0 {name=M105 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1620 0 0 {name=M106 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1330 20 1240 {}
N 140 1330 140 1240 {}
N 260 1330 260 1240 {}
N 20 1390 140 1390 {}
N 140 1390 260 1390 {}
N 260 1390 320 1390 {}
N 20 1390 20 1430 {}
N 20 1490 20 1510 {}
N 20 1570 20 1590 {}
N 20 1650 20 1700 {}
N -40 1360 -20 1360 {}
C {lab_pin.sym} -40 1360 0 0 {name=l67 lab=byp_sync_n}
N -40 1460 -20 1460 {}
C {lab_pin.sym} -40 1460 0 0 {name=l68 lab=byp_sync_n}
N 80 1360 100 1360 {}
C {lab_pin.sym} 80 1360 0 0 {name=l69 lab=byp_en_n}
N -40 1540 -20 1540 {}
C {lab_pin.sym} -40 1540 0 0 {name=l70 lab=byp_en_n}
N 200 1360 220 1360 {}
C {lab_pin.sym} 200 1360 0 0 {name=l71 lab=byp_hold_n}
N -40 1620 -20 1620 {}
C {lab_pin.sym} -40 1620 0 0 {name=l72 lab=byp_hold_n}
C {lab_pin.sym} 320 1390 0 1 {name=l73 lab=byp_busy}
C {lab_wire.sym} 20 1500 0 0 {name=l74 lab=byp_busy_n_1}
C {lab_wire.sym} 20 1580 0 0 {name=l75 lab=byp_busy_n_2}
T {W 0.84 n: 2x min for three in series,
W 0.42 p: min} 60 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 480 1320 0 0 {name=M107 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 480 1400 0 0 {name=M108 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 1560 0 0 {name=M109 body=vss W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1560 0 0 {name=M110 body=vss W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 1290 500 1240 {}
N 500 1350 500 1370 {}
N 500 1430 500 1530 {}
N 500 1590 500 1700 {}
N 620 1590 620 1700 {}
N 500 1500 620 1500 {}
N 620 1500 620 1530 {}
N 620 1500 700 1500 {}
N 440 1320 460 1320 {}
C {lab_pin.sym} 440 1320 0 0 {name=l76 lab=byp_en_n}
N 460 1400 460 1560 {}
N 440 1480 460 1480 {}
C {lab_pin.sym} 440 1480 0 0 {name=l77 lab=vco_on}
N 560 1560 580 1560 {}
N 560 1560 560 1640 {}
C {lab_pin.sym} 560 1640 0 0 {name=l78 lab=byp_en_n}
C {lab_pin.sym} 700 1500 0 1 {name=l79 lab=on_byp}
C {lab_wire.sym} 500 1360 0 0 {name=l80 lab=on_byp_p}
T {W 1 p, 0.5 n: drives
a logic input} 440 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 900 1360 0 0 {name=M111 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 1360 0 0 {name=M112 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 1460 0 0 {name=M113 body=vss W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 1580 0 0 {name=M114 body=vss W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 1330 920 1240 {}
N 1040 1330 1040 1240 {}
N 920 1390 1040 1390 {}
N 920 1390 920 1430 {}
N 920 1490 920 1550 {}
N 920 1610 920 1700 {}
N 1040 1390 1100 1390 {}
N 860 1360 860 1460 {}
N 860 1360 880 1360 {}
N 860 1460 880 1460 {}
N 840 1410 860 1410 {}
C {lab_pin.sym} 840 1410 0 0 {name=l81 lab=in_vco}
N 980 1360 1000 1360 {}
C {lab_pin.sym} 980 1360 0 0 {name=l82 lab=vco_en}
N 860 1580 880 1580 {}
C {lab_pin.sym} 860 1580 0 0 {name=l83 lab=vco_en}
C {lab_pin.sym} 1100 1390 0 1 {name=l84 lab=vco_gated_n}
C {lab_wire.sym} 920 1520 0 0 {name=l85 lab=vco_gated_s}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 1360 0 0 {name=M115 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 1360 0 0 {name=M116 body=vdd W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 1460 0 0 {name=M117 body=vss W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 1580 0 0 {name=M118 body=vss W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1260 1330 1260 1240 {}
N 1380 1330 1380 1240 {}
N 1260 1390 1380 1390 {}
N 1260 1390 1260 1430 {}
N 1260 1490 1260 1550 {}
N 1260 1610 1260 1700 {}
N 1380 1390 1440 1390 {}
N 1200 1360 1200 1460 {}
N 1200 1360 1220 1360 {}
N 1200 1460 1220 1460 {}
N 1180 1410 1200 1410 {}
C {lab_pin.sym} 1180 1410 0 0 {name=l86 lab=in_byp}
N 1320 1360 1340 1360 {}
C {lab_pin.sym} 1320 1360 0 0 {name=l87 lab=byp_en}
N 1200 1580 1220 1580 {}
C {lab_pin.sym} 1200 1580 0 0 {name=l88 lab=byp_en}
C {lab_pin.sym} 1440 1390 0 1 {name=l89 lab=byp_gated_n}
C {lab_wire.sym} 1260 1520 0 0 {name=l90 lab=byp_gated_s}
T {W 1.5: NAND stack matched to
its pull-up, like the ring's own gate} 840 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 1360 0 0 {name=M119 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1760 1360 0 0 {name=M120 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 1460 0 0 {name=M121 body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 1580 0 0 {name=M122 body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1660 1330 1660 1240 {}
N 1780 1330 1780 1240 {}
N 1660 1390 1780 1390 {}
N 1660 1390 1660 1430 {}
N 1660 1490 1660 1550 {}
N 1660 1610 1660 1700 {}
N 1600 1360 1600 1460 {}
N 1600 1360 1620 1360 {}
N 1600 1460 1620 1460 {}
N 1580 1410 1600 1410 {}
C {lab_pin.sym} 1580 1410 0 0 {name=l91 lab=vco_gated_n}
N 1720 1360 1740 1360 {}
C {lab_pin.sym} 1720 1360 0 0 {name=l92 lab=byp_gated_n}
N 1600 1580 1620 1580 {}
C {lab_pin.sym} 1600 1580 0 0 {name=l93 lab=byp_gated_n}
C {lab_wire.sym} 1660 1520 0 0 {name=l94 lab=mux_s}
N 1780 1390 1840 1390 {}
N 1840 1390 1840 1460 {}
N 1840 1460 1880 1460 {}
C {lab_wire.sym} 1800 1390 0 0 {name=l95 lab=mux}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 1400 0 0 {name=M123 body=vdd W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 1520 0 0 {name=M124 body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 1370 1920 1240 {}
N 1920 1550 1920 1700 {}
N 1920 1430 1920 1490 {}
N 1880 1400 1880 1520 {}
N 1920 1460 2120 1460 {}
C {lab_wire.sym} 2020 1460 0 0 {name=l96 lab=out_n}
C {sky130_fd_pr/pfet3_01v8.sym} 2140 1400 0 0 {name=M125 body=vdd W=20 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 1520 0 0 {name=M126 body=vss W=11.5 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2160 1370 2160 1240 {}
N 2160 1550 2160 1700 {}
N 2160 1430 2160 1490 {}
N 2120 1400 2120 1520 {}
N 2160 1460 3100 1460 {}
N 3000 1600 3100 1600 {}
C {lab_pin.sym} 3000 1600 0 0 {name=l97 lab=on_byp}
T {W 2, fanout 5 into
the last stage} 1860 1580 0 0 0.2 0.2 {}
T {W 20 over 11.5: 200 fF at 1 GHz,
n width trimmed for duty} 2120 1580 0 0 0.2 0.2 {}
T {estimated wire loads, 1 fF a fanout and 0.2 fF/um} -80 1880 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2060 0 0 {name=cw13 m=1 value=4f}
N 0 2030 0 2000 {}
C {lab_pin.sym} 0 2000 3 0 {name=l200 lab=in_vco}
C {gnd.sym} 0 2090 0 0 {name=l201 lab=vss global=false}
C {devices/capa.sym} 180 2060 0 0 {name=cw14 m=1 value=4f}
N 180 2030 180 2000 {}
C {lab_pin.sym} 180 2000 3 0 {name=l202 lab=in_byp}
C {gnd.sym} 180 2090 0 0 {name=l203 lab=vss global=false}
C {devices/capa.sym} 360 2060 0 0 {name=cw15 m=1 value=8f}
N 360 2030 360 2000 {}
C {lab_pin.sym} 360 2000 3 0 {name=l204 lab=vco_clk}
C {gnd.sym} 360 2090 0 0 {name=l205 lab=vss global=false}
C {devices/capa.sym} 540 2060 0 0 {name=cw16 m=1 value=5f}
N 540 2030 540 2000 {}
C {lab_pin.sym} 540 2000 3 0 {name=l206 lab=vco_d}
C {gnd.sym} 540 2090 0 0 {name=l207 lab=vss global=false}
C {devices/capa.sym} 720 2060 0 0 {name=cw17 m=1 value=4f}
N 720 2030 720 2000 {}
C {lab_pin.sym} 720 2000 3 0 {name=l208 lab=vco_sync}
C {gnd.sym} 720 2090 0 0 {name=l209 lab=vss global=false}
C {devices/capa.sym} 900 2060 0 0 {name=cw18 m=1 value=3f}
N 900 2030 900 2000 {}
C {lab_pin.sym} 900 2000 3 0 {name=l210 lab=vco_en}
C {gnd.sym} 900 2090 0 0 {name=l211 lab=vss global=false}
C {devices/capa.sym} 1080 2060 0 0 {name=cw19 m=1 value=6f}
N 1080 2030 1080 2000 {}
C {lab_pin.sym} 1080 2000 3 0 {name=l212 lab=vco_on}
C {gnd.sym} 1080 2090 0 0 {name=l213 lab=vss global=false}
C {devices/capa.sym} 1260 2060 0 0 {name=cw20 m=1 value=9f}
N 1260 2030 1260 2000 {}
C {lab_pin.sym} 1260 2000 3 0 {name=l214 lab=byp_clk}
C {gnd.sym} 1260 2090 0 0 {name=l215 lab=vss global=false}
C {devices/capa.sym} 1440 2060 0 0 {name=cw21 m=1 value=9f}
N 1440 2030 1440 2000 {}
C {lab_pin.sym} 1440 2000 3 0 {name=l216 lab=byp_clk_n}
C {gnd.sym} 1440 2090 0 0 {name=l217 lab=vss global=false}
C {devices/capa.sym} 1620 2060 0 0 {name=cw22 m=1 value=5f}
N 1620 2030 1620 2000 {}
C {lab_pin.sym} 1620 2000 3 0 {name=l218 lab=byp_d}
C {gnd.sym} 1620 2090 0 0 {name=l219 lab=vss global=false}
C {devices/capa.sym} 1800 2060 0 0 {name=cw23 m=1 value=2f}
N 1800 2030 1800 2000 {}
C {lab_pin.sym} 1800 2000 3 0 {name=l220 lab=byp_sync}
C {gnd.sym} 1800 2090 0 0 {name=l221 lab=vss global=false}
C {devices/capa.sym} 1980 2060 0 0 {name=cw24 m=1 value=4f}
N 1980 2030 1980 2000 {}
C {lab_pin.sym} 1980 2000 3 0 {name=l222 lab=byp_en}
C {gnd.sym} 1980 2090 0 0 {name=l223 lab=vss global=false}
C {devices/capa.sym} 2160 2060 0 0 {name=cw25 m=1 value=2f}
N 2160 2030 2160 2000 {}
C {lab_pin.sym} 2160 2000 3 0 {name=l224 lab=byp_hold}
C {gnd.sym} 2160 2090 0 0 {name=l225 lab=vss global=false}
C {devices/capa.sym} 2340 2060 0 0 {name=cw26 m=1 value=3f}
N 2340 2030 2340 2000 {}
C {lab_pin.sym} 2340 2000 3 0 {name=l226 lab=byp_sync_n}
C {gnd.sym} 2340 2090 0 0 {name=l227 lab=vss global=false}
C {devices/capa.sym} 2520 2060 0 0 {name=cw27 m=1 value=4f}
N 2520 2030 2520 2000 {}
C {lab_pin.sym} 2520 2000 3 0 {name=l228 lab=byp_en_n}
C {gnd.sym} 2520 2090 0 0 {name=l229 lab=vss global=false}
C {devices/capa.sym} 2700 2060 0 0 {name=cw28 m=1 value=3f}
N 2700 2030 2700 2000 {}
C {lab_pin.sym} 2700 2000 3 0 {name=l230 lab=byp_hold_n}
C {gnd.sym} 2700 2090 0 0 {name=l231 lab=vss global=false}
C {devices/capa.sym} 2880 2060 0 0 {name=cw29 m=1 value=2f}
N 2880 2030 2880 2000 {}
C {lab_pin.sym} 2880 2000 3 0 {name=l232 lab=byp_busy}
C {gnd.sym} 2880 2090 0 0 {name=l233 lab=vss global=false}
C {devices/capa.sym} 0 2320 0 0 {name=cw30 m=1 value=3f}
N 0 2290 0 2260 {}
C {lab_pin.sym} 0 2260 3 0 {name=l234 lab=want_byp_n}
C {gnd.sym} 0 2350 0 0 {name=l235 lab=vss global=false}
C {devices/capa.sym} 180 2320 0 0 {name=cw31 m=1 value=2f}
N 180 2290 180 2260 {}
C {lab_pin.sym} 180 2260 3 0 {name=l236 lab=want_byp}
C {gnd.sym} 180 2350 0 0 {name=l237 lab=vss global=false}
C {devices/capa.sym} 360 2320 0 0 {name=cw32 m=1 value=7f}
N 360 2290 360 2260 {}
C {lab_pin.sym} 360 2260 3 0 {name=l238 lab=por}
C {gnd.sym} 360 2350 0 0 {name=l239 lab=vss global=false}
C {devices/capa.sym} 540 2320 0 0 {name=cw33 m=1 value=2f}
N 540 2290 540 2260 {}
C {lab_pin.sym} 540 2260 3 0 {name=l240 lab=sel_byp}
C {gnd.sym} 540 2350 0 0 {name=l241 lab=vss global=false}
C {devices/capa.sym} 720 2320 0 0 {name=cw34 m=1 value=3f}
N 720 2290 720 2260 {}
C {lab_pin.sym} 720 2260 3 0 {name=l242 lab=on_byp}
C {gnd.sym} 720 2350 0 0 {name=l243 lab=vss global=false}
C {devices/capa.sym} 900 2320 0 0 {name=cw35 m=1 value=3f}
N 900 2290 900 2260 {}
C {lab_pin.sym} 900 2260 3 0 {name=l244 lab=vco_gated_n}
C {gnd.sym} 900 2350 0 0 {name=l245 lab=vss global=false}
C {devices/capa.sym} 1080 2320 0 0 {name=cw36 m=1 value=3f}
N 1080 2290 1080 2260 {}
C {lab_pin.sym} 1080 2260 3 0 {name=l246 lab=byp_gated_n}
C {gnd.sym} 1080 2350 0 0 {name=l247 lab=vss global=false}
C {devices/capa.sym} 1260 2320 0 0 {name=cw37 m=1 value=2f}
N 1260 2290 1260 2260 {}
C {lab_pin.sym} 1260 2260 3 0 {name=l248 lab=mux}
C {gnd.sym} 1260 2350 0 0 {name=l249 lab=vss global=false}
C {devices/capa.sym} 1440 2320 0 0 {name=cw38 m=1 value=3f}
N 1440 2290 1440 2260 {}
C {lab_pin.sym} 1440 2260 3 0 {name=l250 lab=out_n}
C {gnd.sym} 1440 2350 0 0 {name=l251 lab=vss global=false}
C {devices/capa.sym} 1620 2320 0 0 {name=cw39 m=1 value=4f}
N 1620 2290 1620 2260 {}
C {lab_pin.sym} 1620 2260 3 0 {name=l252 lab=out}
C {gnd.sym} 1620 2350 0 0 {name=l253 lab=vss global=false}
C {devices/capa.sym} 1800 2320 0 0 {name=cw7 m=1 value=1f}
N 1800 2290 1800 2260 {}
C {lab_pin.sym} 1800 2260 3 0 {name=l254 lab=byp_sync_m}
C {gnd.sym} 1800 2350 0 0 {name=l255 lab=vss global=false}
C {devices/capa.sym} 1980 2320 0 0 {name=cw8 m=1 value=1f}
N 1980 2290 1980 2260 {}
C {lab_pin.sym} 1980 2260 3 0 {name=l256 lab=byp_sync_mb}
C {gnd.sym} 1980 2350 0 0 {name=l257 lab=vss global=false}
C {devices/capa.sym} 2160 2320 0 0 {name=cw9 m=1 value=1f}
N 2160 2290 2160 2260 {}
C {lab_pin.sym} 2160 2260 3 0 {name=l258 lab=byp_en_m}
C {gnd.sym} 2160 2350 0 0 {name=l259 lab=vss global=false}
C {devices/capa.sym} 2340 2320 0 0 {name=cw10 m=1 value=1f}
N 2340 2290 2340 2260 {}
C {lab_pin.sym} 2340 2260 3 0 {name=l260 lab=byp_en_mb}
C {gnd.sym} 2340 2350 0 0 {name=l261 lab=vss global=false}
C {devices/capa.sym} 2520 2320 0 0 {name=cw11 m=1 value=1f}
N 2520 2290 2520 2260 {}
C {lab_pin.sym} 2520 2260 3 0 {name=l262 lab=byp_hold_m}
C {gnd.sym} 2520 2350 0 0 {name=l263 lab=vss global=false}
C {devices/capa.sym} 2700 2320 0 0 {name=cw12 m=1 value=1f}
N 2700 2290 2700 2260 {}
C {lab_pin.sym} 2700 2260 3 0 {name=l264 lab=byp_hold_mb}
C {gnd.sym} 2700 2350 0 0 {name=l265 lab=vss global=false}
