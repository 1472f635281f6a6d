v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse or} -40 -100 0 0 0.4 0.4 {}
T {rc delay, emptied between pulses} 480 80 0 0 0.4 0.4 {}
T {trip} 860 160 0 0 0.4 0.4 {}
T {clear} 900 480 0 0 0.4 0.4 {}
T {set-reset latch} 1120 -20 0 0 0.4 0.4 {}
T {output} 1440 200 0 0 0.4 0.4 {}
T {a pulse of up or dn charges ramp through r1, and pw_long is set once ramp passes the trip inverter's 0.89 V,
so only pulses longer than about 1.5 ns are flagged. A clr pulse from the logic resets pw_long.} -40 920 0 0 0.3 0.3 {}
C {ipin.sym} 0 160 0 0 {name=p1 lab=up}
C {ipin.sym} -40 60 0 0 {name=p2 lab=dn}
C {ipin.sym} 900 620 0 0 {name=p3 lab=clr}
C {opin.sym} 1560 360 0 0 {name=p4 lab=pw_long}
C {iopin.sym} -40 640 0 1 {name=p5 lab=vdd}
C {iopin.sym} -40 700 0 1 {name=p6 lab=vss}
N -40 60 -20 60 {lab=dn}
N -20 60 80 60 {lab=dn}
N -20 60 -20 380 {lab=dn}
N -20 380 180 380 {lab=dn}
N 180 380 180 280 {lab=dn}
N 180 280 200 280 {lab=dn}
N 0 160 40 160 {lab=up}
N 40 160 80 160 {lab=up}
N 40 160 40 280 {lab=up}
N 40 280 80 280 {lab=up}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 60 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 160 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 160 0 1 {name=l3 lab=vdd}
T {series pair at 1 um,
idle rises 0.15 ns
after a pulse ends} 150 -60 0 0 0.2 0.2 {}
N 120 90 120 110 {lab=mid}
N 120 110 120 130 {lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 100 280 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 120 280 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 280 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 310 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 280 0 1 {name=l7 lab=vss}
T {min size, with m1 and m2 an
estimated 2 fF of gate on
each pfd output} 60 400 0 0 0.2 0.2 {}
N 120 190 120 220 {lab=idle}
N 120 220 120 250 {lab=idle}
N 120 220 240 220 {lab=idle}
N 240 220 240 250 {lab=idle}
N 240 220 300 220 {lab=idle}
N 300 220 360 220 {lab=idle}
N 360 160 380 160 {lab=idle}
N 360 280 380 280 {lab=idle}
N 360 160 360 220 {lab=idle}
N 360 220 360 280 {lab=idle}
N 300 220 300 480 {lab=idle}
N 300 480 360 480 {lab=idle}
N 360 480 680 480 {lab=idle}
N 680 480 680 400 {lab=idle}
N 680 400 700 400 {lab=idle}
N 360 480 360 510 {lab=idle}
C {devices/capa.sym} 360 540 0 0 {name=cw1 m=1 value=4f}
C {lab_pin.sym} 360 570 0 1 {name=l8 lab=vss}
T {3 fanout, 15 um} 180 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 160 0 1 {name=l10 lab=vdd}
T {2 um, 1.8k on, a tenth
of r1 so the ramp
follows r1 c1} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 280 0 1 {name=l12 lab=vss}
T {returns r1 to 0 V
between pulses} 380 400 0 0 0.2 0.2 {}
N 420 190 420 220 {lab=act}
N 420 220 420 250 {lab=act}
N 420 220 560 220 {lab=act}
C {sky130_fd_pr/res_high_po.sym} 560 250 0 0 {name=R1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 250 0 0 {name=l13 lab=vss}
T {19.9k, with c1
1.5 ns} 660 220 0 0 0.2 0.2 {}
N 560 280 560 340 {lab=ramp}
N 560 340 640 340 {lab=ramp}
N 640 340 740 340 {lab=ramp}
N 740 340 800 340 {lab=ramp}
N 800 340 860 340 {lab=ramp}
N 640 340 640 370 {lab=ramp}
N 740 340 740 370 {lab=ramp}
N 800 340 800 370 {lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 640 430 0 1 {name=l14 lab=vss}
T {75.6 fF} 600 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l16 lab=vss}
T {empties c1 from 0.92 V
to 50 mV within 0.6 ns of
a pulse's end, so each
pulse starts at 0 V} 700 500 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 400 0 0 {name=cw2 m=1 value=3f}
C {lab_pin.sym} 800 430 0 1 {name=l17 lab=vss}
T {4 fanout, 5 um} 760 440 0 0 0.2 0.2 {}
N 860 280 880 280 {lab=ramp}
N 860 400 880 400 {lab=ramp}
N 860 280 860 340 {lab=ramp}
N 860 340 860 400 {lab=ramp}
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 920 280 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l21 lab=vss}
T {1 / 0.42 trips at 0.89 V,
half of vdd} 840 200 0 0 0.2 0.2 {}
N 920 310 920 340 {lab=setb}
N 920 340 920 370 {lab=setb}
N 920 340 1000 340 {lab=setb}
N 1000 340 1060 340 {lab=setb}
N 1060 340 1060 220 {lab=setb}
N 1060 220 1120 220 {lab=setb}
N 1000 340 1000 370 {lab=setb}
C {devices/capa.sym} 1000 400 0 0 {name=cw3 m=1 value=2f}
C {lab_pin.sym} 1000 430 0 1 {name=l22 lab=vss}
T {2 fanout, 5 um} 960 440 0 0 0.2 0.2 {}
N 960 560 980 560 {lab=clr}
N 960 680 980 680 {lab=clr}
N 900 620 960 620 {lab=clr}
N 960 560 960 620 {lab=clr}
N 960 620 960 680 {lab=clr}
C {sky130_fd_pr/pfet_01v8.sym} 1000 560 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 560 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 680 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 710 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1020 680 0 1 {name=l26 lab=vss}
T {min inverter, clr comes
from the logic} 920 740 0 0 0.2 0.2 {}
N 1020 590 1020 620 {lab=clrb}
N 1020 620 1020 650 {lab=clrb}
N 1020 620 1120 620 {lab=clrb}
N 1120 160 1140 160 {lab=setb}
N 1120 280 1140 280 {lab=setb}
N 1120 160 1120 220 {lab=setb}
N 1120 220 1120 280 {lab=setb}
C {sky130_fd_pr/pfet_01v8.sym} 1160 160 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1180 160 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 1 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1280 160 0 0 {name=l30 lab=vdd}
N 1180 190 1180 220 {lab=q}
N 1280 190 1280 220 {lab=q}
N 1180 220 1230 220 {lab=q}
N 1230 220 1280 220 {lab=q}
N 1180 220 1180 250 {lab=q}
N 1230 220 1230 40 {lab=q}
N 1230 40 1600 40 {lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1160 280 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 280 0 1 {name=l31 lab=vss}
N 1180 310 1180 330 {lab=nq}
N 1180 330 1180 350 {lab=nq}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 1 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 410 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1180 380 0 0 {name=l33 lab=vss}
T {q = nand(setb, qb),
min-size nand pair,
2x nmos for the stack} 1000 -40 0 0 0.2 0.2 {}
N 1320 160 1360 160 {lab=qb}
N 1360 160 1360 270 {lab=qb}
N 1360 270 1360 380 {lab=qb}
N 1220 380 1360 380 {lab=qb}
N 1360 270 1400 270 {lab=qb}
N 1400 270 1400 360 {lab=qb}
N 1400 360 1400 480 {lab=qb}
N 1230 480 1400 480 {lab=qb}
N 1230 620 1230 480 {lab=qb}
N 1400 480 1400 510 {lab=qb}
C {devices/capa.sym} 1400 540 0 0 {name=cw4 m=1 value=3f}
C {lab_pin.sym} 1400 570 0 1 {name=l34 lab=vss}
T {3 fanout, 10 um} 1420 590 0 0 0.2 0.2 {}
N 1120 560 1140 560 {lab=clrb}
N 1120 680 1140 680 {lab=clrb}
N 1120 560 1120 620 {lab=clrb}
N 1120 620 1120 680 {lab=clrb}
C {sky130_fd_pr/pfet_01v8.sym} 1160 560 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 530 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 560 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 560 0 1 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 530 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1280 560 0 0 {name=l38 lab=vdd}
N 1180 590 1180 620 {lab=qb}
N 1280 590 1280 620 {lab=qb}
N 1180 620 1230 620 {lab=qb}
N 1230 620 1280 620 {lab=qb}
N 1180 620 1180 650 {lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 1160 680 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 680 0 1 {name=l39 lab=vss}
N 1180 710 1180 730 {lab=nqb}
N 1180 730 1180 750 {lab=nqb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 1 {name=M19 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 810 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1180 780 0 0 {name=l41 lab=vss}
T {qb = nand(clrb, q),
same sizes} 1000 830 0 0 0.2 0.2 {}
N 1320 560 1360 560 {lab=q}
N 1360 560 1360 670 {lab=q}
N 1360 670 1360 780 {lab=q}
N 1220 780 1360 780 {lab=q}
N 1360 670 1600 670 {lab=q}
N 1600 40 1600 670 {lab=q}
N 1600 670 1600 730 {lab=q}
C {devices/capa.sym} 1600 760 0 0 {name=cw5 m=1 value=4f}
C {lab_pin.sym} 1600 790 0 1 {name=l42 lab=vss}
T {3 fanout, 15 um} 1460 800 0 0 0.2 0.2 {}
N 1440 300 1460 300 {lab=qb}
N 1440 420 1460 420 {lab=qb}
N 1400 360 1440 360 {lab=qb}
N 1440 300 1440 360 {lab=qb}
N 1440 360 1440 420 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 1480 300 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1500 300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 420 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 450 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1500 420 0 1 {name=l46 lab=vss}
T {min inverter into the
logic's input and route} 1440 460 0 0 0.2 0.2 {}
N 1500 330 1500 360 {lab=pw_long}
N 1500 360 1500 390 {lab=pw_long}
N 1500 360 1560 360 {lab=pw_long}
C {lab_wire.sym} 300 220 0 0 {name=w1 sig_type=std_logic lab=idle}
C {lab_wire.sym} 560 220 0 0 {name=w2 sig_type=std_logic lab=act}
C {lab_wire.sym} 640 340 0 0 {name=w3 sig_type=std_logic lab=ramp}
C {lab_wire.sym} 1060 220 0 0 {name=w4 sig_type=std_logic lab=setb}
C {lab_wire.sym} 1120 620 0 0 {name=w5 sig_type=std_logic lab=clrb}
C {lab_wire.sym} 1600 40 0 0 {name=w6 sig_type=std_logic lab=q}
C {lab_wire.sym} 1400 270 0 0 {name=w7 sig_type=std_logic lab=qb}
C {lab_wire.sym} 120 110 0 0 {name=w8 sig_type=std_logic lab=mid}
C {lab_wire.sym} 1180 330 0 0 {name=w9 sig_type=std_logic lab=nq}
C {lab_wire.sym} 1180 730 0 0 {name=w10 sig_type=std_logic lab=nqb}
