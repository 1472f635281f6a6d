v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p2 lab=load}
C {ipin.sym} -400 120 0 0 {name=p3 lab=s[1:0]}
C {opin.sym} -400 180 0 0 {name=p4 lab=mc}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=load}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=loadb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {min size} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=loadb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=load}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=s[1]}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=s1b}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {static control, min size} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=s1b}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=s[1]}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=load}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=r3u}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {single device in the pull-up} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=s[1]}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=r3u}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 700 220 0 0 {name=l26 lab=s[0]}
C {lab_pin.sym} 740 250 0 1 {name=l27 lab=r3u}
C {lab_pin.sym} 740 220 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l29 lab=r3u}
C {lab_pin.sym} 1060 220 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1100 250 0 1 {name=l31 lab=r3k}
C {lab_pin.sym} 1100 220 0 1 {name=l32 lab=vdd}
T {long and stacked, low leakage} 1020 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l33 lab=r3k}
C {lab_pin.sym} 1420 220 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1460 250 0 1 {name=l35 lab=r3x}
C {lab_pin.sym} 1460 220 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l37 lab=r3x}
C {lab_pin.sym} 1780 220 0 0 {name=l38 lab=s[1]}
C {lab_pin.sym} 1820 250 0 1 {name=l39 lab=d31}
C {lab_pin.sym} 1820 220 0 1 {name=l40 lab=vss}
T {wide for the three-high stack} 1740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 220 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 190 0 1 {name=l41 lab=d31}
C {lab_pin.sym} 2140 220 0 0 {name=l42 lab=s[0]}
C {lab_pin.sym} 2180 250 0 1 {name=l43 lab=d32}
C {lab_pin.sym} 2180 220 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 220 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l45 lab=d32}
C {lab_pin.sym} 2500 220 0 0 {name=l46 lab=load}
C {lab_pin.sym} 2540 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2540 220 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M13 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=r3j}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vdd}
T {long and stacked, low leakage} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=M14 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l53 lab=r3j}
C {lab_pin.sym} 340 440 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 380 470 0 1 {name=l55 lab=r3y}
C {lab_pin.sym} 380 440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=M15 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l57 lab=r3y}
C {lab_pin.sym} 700 440 0 0 {name=l58 lab=r3x}
C {lab_pin.sym} 740 470 0 1 {name=l59 lab=r3n2}
C {lab_pin.sym} 740 440 0 1 {name=l60 lab=vss}
T {quarter-rate clock, small} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=M16 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l61 lab=r3n2}
C {lab_pin.sym} 1060 440 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1100 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1100 440 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1420 440 0 0 {name=l66 lab=r3y}
C {lab_pin.sym} 1460 470 0 1 {name=l67 lab=r3b}
C {lab_pin.sym} 1460 440 0 1 {name=l68 lab=vdd}
T {drives gates and route} 1380 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=M18 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l69 lab=r3b}
C {lab_pin.sym} 1780 440 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 1820 470 0 1 {name=l71 lab=r3n3}
C {lab_pin.sym} 1820 440 0 1 {name=l72 lab=vss}
T {quarter-rate clock, small} 1740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 440 0 0 {name=M19 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 410 0 1 {name=l73 lab=r3n3}
C {lab_pin.sym} 2140 440 0 0 {name=l74 lab=r3y}
C {lab_pin.sym} 2180 470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2180 440 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l78 lab=loadb}
C {lab_pin.sym} 20 690 0 1 {name=l79 lab=u21}
C {lab_pin.sym} 20 660 0 1 {name=l80 lab=vdd}
T {sized for the series pair} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l81 lab=u21}
C {lab_pin.sym} 340 660 0 0 {name=l82 lab=s1b}
C {lab_pin.sym} 380 690 0 1 {name=l83 lab=r2u}
C {lab_pin.sym} 380 660 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 700 660 0 0 {name=l86 lab=load}
C {lab_pin.sym} 740 690 0 1 {name=l87 lab=u22}
C {lab_pin.sym} 740 660 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 660 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l89 lab=u22}
C {lab_pin.sym} 1060 660 0 0 {name=l90 lab=r3b}
C {lab_pin.sym} 1100 690 0 1 {name=l91 lab=r2u}
C {lab_pin.sym} 1100 660 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l93 lab=r2u}
C {lab_pin.sym} 1420 660 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 1460 690 0 1 {name=l95 lab=r2k}
C {lab_pin.sym} 1460 660 0 1 {name=l96 lab=vdd}
T {long and stacked, low leakage} 1380 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l97 lab=r2k}
C {lab_pin.sym} 1780 660 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 1820 690 0 1 {name=l99 lab=r2x}
C {lab_pin.sym} 1820 660 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 660 0 0 {name=M26 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 630 0 1 {name=l101 lab=r2x}
C {lab_pin.sym} 2140 660 0 0 {name=l102 lab=loadb}
C {lab_pin.sym} 2180 690 0 1 {name=l103 lab=d21}
C {lab_pin.sym} 2180 660 0 1 {name=l104 lab=vss}
T {sized for the series pair} 2100 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 660 0 0 {name=M27 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 630 0 1 {name=l105 lab=r2x}
C {lab_pin.sym} 2500 660 0 0 {name=l106 lab=s1b}
C {lab_pin.sym} 2540 690 0 1 {name=l107 lab=d21}
C {lab_pin.sym} 2540 660 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M28 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l109 lab=d21}
C {lab_pin.sym} -20 880 0 0 {name=l110 lab=load}
C {lab_pin.sym} 20 910 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l112 lab=vss}
T {sized for the series pair} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=M29 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l113 lab=d21}
C {lab_pin.sym} 340 880 0 0 {name=l114 lab=r3b}
C {lab_pin.sym} 380 910 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 380 880 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=M30 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 700 880 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 740 910 0 1 {name=l119 lab=r2j}
C {lab_pin.sym} 740 880 0 1 {name=l120 lab=vdd}
T {long and stacked, low leakage} 660 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=M31 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l121 lab=r2j}
C {lab_pin.sym} 1060 880 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 1100 910 0 1 {name=l123 lab=r2y}
C {lab_pin.sym} 1100 880 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=M32 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l125 lab=r2y}
C {lab_pin.sym} 1420 880 0 0 {name=l126 lab=r2x}
C {lab_pin.sym} 1460 910 0 1 {name=l127 lab=r2n2}
C {lab_pin.sym} 1460 880 0 1 {name=l128 lab=vss}
T {quarter-rate clock, small} 1380 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=M33 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l129 lab=r2n2}
C {lab_pin.sym} 1780 880 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 1820 910 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1820 880 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 880 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 850 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2140 880 0 0 {name=l134 lab=r2y}
C {lab_pin.sym} 2180 910 0 1 {name=l135 lab=r2}
C {lab_pin.sym} 2180 880 0 1 {name=l136 lab=vdd}
T {drives gates and route} 2100 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 880 0 0 {name=M35 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 850 0 1 {name=l137 lab=r2}
C {lab_pin.sym} 2500 880 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 2540 910 0 1 {name=l139 lab=r2n3}
C {lab_pin.sym} 2540 880 0 1 {name=l140 lab=vss}
T {quarter-rate clock, small} 2460 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M36 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l141 lab=r2n3}
C {lab_pin.sym} -20 1100 0 0 {name=l142 lab=r2y}
C {lab_pin.sym} 20 1130 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l144 lab=vss}
T {quarter-rate clock, small} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M37 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=load}
C {lab_pin.sym} 20 1350 0 1 {name=l147 lab=u11}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=vdd}
T {wide for the three-high stack} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=M38 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 340 1320 0 0 {name=l150 lab=s[1]}
C {lab_pin.sym} 380 1350 0 1 {name=l151 lab=u12}
C {lab_pin.sym} 380 1320 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1320 0 0 {name=M39 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l153 lab=u12}
C {lab_pin.sym} 700 1320 0 0 {name=l154 lab=s[0]}
C {lab_pin.sym} 740 1350 0 1 {name=l155 lab=u11}
C {lab_pin.sym} 740 1320 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1320 0 0 {name=M40 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=l157 lab=u11}
C {lab_pin.sym} 1060 1320 0 0 {name=l158 lab=loadb}
C {lab_pin.sym} 1100 1350 0 1 {name=l159 lab=r1u}
C {lab_pin.sym} 1100 1320 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1320 0 0 {name=M41 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l161 lab=u11}
C {lab_pin.sym} 1420 1320 0 0 {name=l162 lab=r2}
C {lab_pin.sym} 1460 1350 0 1 {name=l163 lab=r1u}
C {lab_pin.sym} 1460 1320 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1320 0 0 {name=M42 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l165 lab=r1u}
C {lab_pin.sym} 1780 1320 0 0 {name=l166 lab=clk}
C {lab_pin.sym} 1820 1350 0 1 {name=l167 lab=r1k}
C {lab_pin.sym} 1820 1320 0 1 {name=l168 lab=vdd}
T {long and stacked, low leakage} 1740 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1320 0 0 {name=M43 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1290 0 1 {name=l169 lab=r1k}
C {lab_pin.sym} 2140 1320 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 2180 1350 0 1 {name=l171 lab=r1x}
C {lab_pin.sym} 2180 1320 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1320 0 0 {name=M44 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1290 0 1 {name=l173 lab=r1x}
C {lab_pin.sym} 2500 1320 0 0 {name=l174 lab=s[1]}
C {lab_pin.sym} 2540 1350 0 1 {name=l175 lab=d11}
C {lab_pin.sym} 2540 1320 0 1 {name=l176 lab=vss}
T {sized for the series pair} 2460 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M45 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l177 lab=r1x}
C {lab_pin.sym} -20 1540 0 0 {name=l178 lab=s[0]}
C {lab_pin.sym} 20 1570 0 1 {name=l179 lab=d11}
C {lab_pin.sym} 20 1540 0 1 {name=l180 lab=vss}
T {sized for the series pair} -60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=M46 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l181 lab=d11}
C {lab_pin.sym} 340 1540 0 0 {name=l182 lab=load}
C {lab_pin.sym} 380 1570 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 380 1540 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=M47 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l185 lab=r1x}
C {lab_pin.sym} 700 1540 0 0 {name=l186 lab=r2}
C {lab_pin.sym} 740 1570 0 1 {name=l187 lab=d12}
C {lab_pin.sym} 740 1540 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1540 0 0 {name=M48 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l189 lab=d12}
C {lab_pin.sym} 1060 1540 0 0 {name=l190 lab=loadb}
C {lab_pin.sym} 1100 1570 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1100 1540 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1540 0 0 {name=M49 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1420 1540 0 0 {name=l194 lab=clk}
C {lab_pin.sym} 1460 1570 0 1 {name=l195 lab=r1j}
C {lab_pin.sym} 1460 1540 0 1 {name=l196 lab=vdd}
T {long and stacked, low leakage} 1380 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=M50 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l197 lab=r1j}
C {lab_pin.sym} 1780 1540 0 0 {name=l198 lab=clk}
C {lab_pin.sym} 1820 1570 0 1 {name=l199 lab=r1y}
C {lab_pin.sym} 1820 1540 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1540 0 0 {name=M51 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1510 0 1 {name=l201 lab=r1y}
C {lab_pin.sym} 2140 1540 0 0 {name=l202 lab=r1x}
C {lab_pin.sym} 2180 1570 0 1 {name=l203 lab=r1n2}
C {lab_pin.sym} 2180 1540 0 1 {name=l204 lab=vss}
T {quarter-rate clock, small} 2100 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1540 0 0 {name=M52 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1510 0 1 {name=l205 lab=r1n2}
C {lab_pin.sym} 2500 1540 0 0 {name=l206 lab=clk}
C {lab_pin.sym} 2540 1570 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2540 1540 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l210 lab=r1y}
C {lab_pin.sym} 20 1790 0 1 {name=l211 lab=r1b}
C {lab_pin.sym} 20 1760 0 1 {name=l212 lab=vdd}
T {drives gates and route} -60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=M54 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l213 lab=r1b}
C {lab_pin.sym} 340 1760 0 0 {name=l214 lab=clk}
C {lab_pin.sym} 380 1790 0 1 {name=l215 lab=r1n3}
C {lab_pin.sym} 380 1760 0 1 {name=l216 lab=vss}
T {quarter-rate clock, small} 300 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1760 0 0 {name=M55 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l217 lab=r1n3}
C {lab_pin.sym} 700 1760 0 0 {name=l218 lab=r1y}
C {lab_pin.sym} 740 1790 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 740 1760 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M56 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l222 lab=r1b}
C {lab_pin.sym} 20 2010 0 1 {name=l223 lab=mc}
C {lab_pin.sym} 20 1980 0 1 {name=l224 lab=vdd}
T {drives the route to the prescaler} -60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1980 0 0 {name=M57 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1950 0 1 {name=l225 lab=mc}
C {lab_pin.sym} 340 1980 0 0 {name=l226 lab=r1b}
C {lab_pin.sym} 380 2010 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 380 1980 0 1 {name=l228 lab=vss}
C {devices/capa.sym} 0 2200 0 0 {name=cw_clk m=1 value=5f}
C {lab_pin.sym} 0 2170 0 0 {name=l229 lab=clk}
C {lab_pin.sym} 0 2230 0 0 {name=l230 lab=vss}
T {fanout 3, 10 um} -60 2250 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 2200 0 0 {name=cw_loadb m=1 value=3.2f}
C {lab_pin.sym} 360 2170 0 0 {name=l231 lab=loadb}
C {lab_pin.sym} 360 2230 0 0 {name=l232 lab=vss}
T {fanout 2, 6 um} 300 2250 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2200 0 0 {name=cw_r3b m=1 value=2.2f}
C {lab_pin.sym} 720 2170 0 0 {name=l233 lab=r3b}
C {lab_pin.sym} 720 2230 0 0 {name=l234 lab=vss}
T {fanout 1, 6 um} 660 2250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 2200 0 0 {name=cw_r2 m=1 value=2.2f}
C {lab_pin.sym} 1080 2170 0 0 {name=l235 lab=r2}
C {lab_pin.sym} 1080 2230 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 1440 2200 0 0 {name=cw_r1b m=1 value=2.2f}
C {lab_pin.sym} 1440 2170 0 0 {name=l237 lab=r1b}
C {lab_pin.sym} 1440 2230 0 0 {name=l238 lab=vss}
