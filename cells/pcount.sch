v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 120 0 0 {name=p3 lab=p[2:0]}
C {opin.sym} -400 180 0 0 {name=p4 lab=div}
C {opin.sym} -400 240 0 0 {name=p5 lab=load}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p[1]}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=p1ab}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {parallel pair, one side static} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=pa}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=p1ab}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=p[0]}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=n56u}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {static control, min size} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=n56u}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=p[1]}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=n56}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=n56}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=p[0]}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=n56}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=p[1]}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=pc}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=au1}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {wide for the four-high stack} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l29 lab=au1}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 380 250 0 1 {name=l31 lab=au2}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l33 lab=au2}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 740 250 0 1 {name=l35 lab=au}
C {lab_pin.sym} 740 220 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l37 lab=au2}
C {lab_pin.sym} 1060 220 0 0 {name=l38 lab=p1ab}
C {lab_pin.sym} 1100 250 0 1 {name=l39 lab=au}
C {lab_pin.sym} 1100 220 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l41 lab=au}
C {lab_pin.sym} 1420 220 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1460 250 0 1 {name=l43 lab=ak}
C {lab_pin.sym} 1460 220 0 1 {name=l44 lab=vdd}
T {long and stacked, low leakage} 1380 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l45 lab=ak}
C {lab_pin.sym} 1780 220 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1820 250 0 1 {name=l47 lab=ax}
C {lab_pin.sym} 1820 220 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 220 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 190 0 1 {name=l49 lab=ax}
C {lab_pin.sym} 2140 220 0 0 {name=l50 lab=pc}
C {lab_pin.sym} 2180 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2180 220 0 1 {name=l52 lab=vss}
T {min width, single device} 2100 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 220 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l53 lab=ax}
C {lab_pin.sym} 2500 220 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 2540 250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2540 220 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M15 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l57 lab=ax}
C {lab_pin.sym} -20 440 0 0 {name=l58 lab=p1ab}
C {lab_pin.sym} 20 470 0 1 {name=l59 lab=ad1}
C {lab_pin.sym} 20 440 0 1 {name=l60 lab=vss}
T {sized for the series pair} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=M16 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l61 lab=ad1}
C {lab_pin.sym} 340 440 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 380 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 380 440 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=M17 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 700 440 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 740 470 0 1 {name=l67 lab=aj}
C {lab_pin.sym} 740 440 0 1 {name=l68 lab=vdd}
T {long and stacked, low leakage} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 440 0 0 {name=M18 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l69 lab=aj}
C {lab_pin.sym} 1060 440 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 1100 470 0 1 {name=l71 lab=ay}
C {lab_pin.sym} 1100 440 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=M19 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l73 lab=ay}
C {lab_pin.sym} 1420 440 0 0 {name=l74 lab=ax}
C {lab_pin.sym} 1460 470 0 1 {name=l75 lab=an2}
C {lab_pin.sym} 1460 440 0 1 {name=l76 lab=vss}
T {quarter-rate clock, small} 1380 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=M20 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l77 lab=an2}
C {lab_pin.sym} 1780 440 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 1820 470 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1820 440 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 440 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 410 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2140 440 0 0 {name=l82 lab=ay}
C {lab_pin.sym} 2180 470 0 1 {name=l83 lab=pa}
C {lab_pin.sym} 2180 440 0 1 {name=l84 lab=vdd}
T {drives gates and route} 2100 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 440 0 0 {name=M22 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 410 0 1 {name=l85 lab=pa}
C {lab_pin.sym} 2500 440 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 2540 470 0 1 {name=l87 lab=an3}
C {lab_pin.sym} 2540 440 0 1 {name=l88 lab=vss}
T {quarter-rate clock, small} 2460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M23 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l89 lab=an3}
C {lab_pin.sym} -20 660 0 0 {name=l90 lab=ay}
C {lab_pin.sym} 20 690 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l92 lab=vss}
T {quarter-rate clock, small} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l94 lab=pa}
C {lab_pin.sym} 20 910 0 1 {name=l95 lab=bu}
C {lab_pin.sym} 20 880 0 1 {name=l96 lab=vdd}
T {series with the clock gate} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l97 lab=bu}
C {lab_pin.sym} 340 880 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 380 910 0 1 {name=l99 lab=bk}
C {lab_pin.sym} 380 880 0 1 {name=l100 lab=vdd}
T {long and stacked, low leakage} 300 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=M26 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l101 lab=bk}
C {lab_pin.sym} 700 880 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 740 910 0 1 {name=l103 lab=bx}
C {lab_pin.sym} 740 880 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l105 lab=bx}
C {lab_pin.sym} 1060 880 0 0 {name=l106 lab=pa}
C {lab_pin.sym} 1100 910 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1100 880 0 1 {name=l108 lab=vss}
T {min width, single device} 1020 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=M28 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1420 880 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 1460 910 0 1 {name=l111 lab=bj}
C {lab_pin.sym} 1460 880 0 1 {name=l112 lab=vdd}
T {long and stacked, low leakage} 1380 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=M29 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l113 lab=bj}
C {lab_pin.sym} 1780 880 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 1820 910 0 1 {name=l115 lab=by}
C {lab_pin.sym} 1820 880 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 880 0 0 {name=M30 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 850 0 1 {name=l117 lab=by}
C {lab_pin.sym} 2140 880 0 0 {name=l118 lab=bx}
C {lab_pin.sym} 2180 910 0 1 {name=l119 lab=bn2}
C {lab_pin.sym} 2180 880 0 1 {name=l120 lab=vss}
T {quarter-rate clock, small} 2100 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 880 0 0 {name=M31 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 850 0 1 {name=l121 lab=bn2}
C {lab_pin.sym} 2500 880 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 2540 910 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2540 880 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l126 lab=by}
C {lab_pin.sym} 20 1130 0 1 {name=l127 lab=pbb}
C {lab_pin.sym} 20 1100 0 1 {name=l128 lab=vdd}
T {drives gates and route} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=M33 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l129 lab=pbb}
C {lab_pin.sym} 340 1100 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 380 1130 0 1 {name=l131 lab=bn3}
C {lab_pin.sym} 380 1100 0 1 {name=l132 lab=vss}
T {quarter-rate clock, small} 300 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=M34 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l133 lab=bn3}
C {lab_pin.sym} 700 1100 0 0 {name=l134 lab=by}
C {lab_pin.sym} 740 1130 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 740 1100 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l138 lab=pbb}
C {lab_pin.sym} 20 1350 0 1 {name=l139 lab=pb}
C {lab_pin.sym} 20 1320 0 1 {name=l140 lab=vdd}
T {min size, local polarity} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l141 lab=pb}
C {lab_pin.sym} 340 1320 0 0 {name=l142 lab=pbb}
C {lab_pin.sym} 380 1350 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 380 1320 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M37 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l146 lab=rst}
C {lab_pin.sym} 20 1570 0 1 {name=l147 lab=cu1}
C {lab_pin.sym} 20 1540 0 1 {name=l148 lab=vdd}
T {wide for the four-high stack} -60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1540 0 0 {name=M38 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l149 lab=cu1}
C {lab_pin.sym} 340 1540 0 0 {name=l150 lab=n56}
C {lab_pin.sym} 380 1570 0 1 {name=l151 lab=cu2}
C {lab_pin.sym} 380 1540 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1540 0 0 {name=M39 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l153 lab=cu2}
C {lab_pin.sym} 700 1540 0 0 {name=l154 lab=pbb}
C {lab_pin.sym} 740 1570 0 1 {name=l155 lab=cu}
C {lab_pin.sym} 740 1540 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1540 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l157 lab=cu}
C {lab_pin.sym} 1060 1540 0 0 {name=l158 lab=clk}
C {lab_pin.sym} 1100 1570 0 1 {name=l159 lab=ck}
C {lab_pin.sym} 1100 1540 0 1 {name=l160 lab=vdd}
T {long and stacked, low leakage} 1020 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1540 0 0 {name=M41 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 1 {name=l161 lab=ck}
C {lab_pin.sym} 1420 1540 0 0 {name=l162 lab=clk}
C {lab_pin.sym} 1460 1570 0 1 {name=l163 lab=cx}
C {lab_pin.sym} 1460 1540 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l165 lab=cx}
C {lab_pin.sym} 1780 1540 0 0 {name=l166 lab=pbb}
C {lab_pin.sym} 1820 1570 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1820 1540 0 1 {name=l168 lab=vss}
T {min width, single device} 1740 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1540 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1510 0 1 {name=l169 lab=cx}
C {lab_pin.sym} 2140 1540 0 0 {name=l170 lab=n56}
C {lab_pin.sym} 2180 1570 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2180 1540 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1540 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1510 0 1 {name=l173 lab=cx}
C {lab_pin.sym} 2500 1540 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 2540 1570 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2540 1540 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M45 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l178 lab=clk}
C {lab_pin.sym} 20 1790 0 1 {name=l179 lab=cj}
C {lab_pin.sym} 20 1760 0 1 {name=l180 lab=vdd}
T {long and stacked, low leakage} -60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1760 0 0 {name=M46 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l181 lab=cj}
C {lab_pin.sym} 340 1760 0 0 {name=l182 lab=clk}
C {lab_pin.sym} 380 1790 0 1 {name=l183 lab=cy}
C {lab_pin.sym} 380 1760 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1760 0 0 {name=M47 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l185 lab=cy}
C {lab_pin.sym} 700 1760 0 0 {name=l186 lab=cx}
C {lab_pin.sym} 740 1790 0 1 {name=l187 lab=cn2}
C {lab_pin.sym} 740 1760 0 1 {name=l188 lab=vss}
T {quarter-rate clock, small} 660 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1760 0 0 {name=M48 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 1 {name=l189 lab=cn2}
C {lab_pin.sym} 1060 1760 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 1100 1790 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1100 1760 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1760 0 0 {name=M49 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1420 1760 0 0 {name=l194 lab=cy}
C {lab_pin.sym} 1460 1790 0 1 {name=l195 lab=pc}
C {lab_pin.sym} 1460 1760 0 1 {name=l196 lab=vdd}
T {drives gates and route} 1380 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=M50 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=l197 lab=pc}
C {lab_pin.sym} 1780 1760 0 0 {name=l198 lab=clk}
C {lab_pin.sym} 1820 1790 0 1 {name=l199 lab=cn3}
C {lab_pin.sym} 1820 1760 0 1 {name=l200 lab=vss}
T {quarter-rate clock, small} 1740 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1760 0 0 {name=M51 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1730 0 1 {name=l201 lab=cn3}
C {lab_pin.sym} 2140 1760 0 0 {name=l202 lab=cy}
C {lab_pin.sym} 2180 1790 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2180 1760 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M52 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l206 lab=pa}
C {lab_pin.sym} 20 2010 0 1 {name=l207 lab=load1}
C {lab_pin.sym} 20 1980 0 1 {name=l208 lab=vdd}
T {wide for the three-high stack} -60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1980 0 0 {name=M53 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1950 0 1 {name=l209 lab=load1}
C {lab_pin.sym} 340 1980 0 0 {name=l210 lab=pb}
C {lab_pin.sym} 380 2010 0 1 {name=l211 lab=load2}
C {lab_pin.sym} 380 1980 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1980 0 0 {name=M54 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1950 0 1 {name=l213 lab=load2}
C {lab_pin.sym} 700 1980 0 0 {name=l214 lab=pc}
C {lab_pin.sym} 740 2010 0 1 {name=l215 lab=load}
C {lab_pin.sym} 740 1980 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1980 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 1 {name=l217 lab=load}
C {lab_pin.sym} 1060 1980 0 0 {name=l218 lab=pa}
C {lab_pin.sym} 1100 2010 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1100 1980 0 1 {name=l220 lab=vss}
T {min width, single device} 1020 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1980 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1950 0 1 {name=l221 lab=load}
C {lab_pin.sym} 1420 1980 0 0 {name=l222 lab=pb}
C {lab_pin.sym} 1460 2010 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1460 1980 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1980 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 1 {name=l225 lab=load}
C {lab_pin.sym} 1780 1980 0 0 {name=l226 lab=pc}
C {lab_pin.sym} 1820 2010 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1820 1980 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M58 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l230 lab=pa}
C {lab_pin.sym} 20 2230 0 1 {name=l231 lab=d1}
C {lab_pin.sym} 20 2200 0 1 {name=l232 lab=vdd}
T {light load on the state node} -60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2200 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2170 0 1 {name=l233 lab=d1}
C {lab_pin.sym} 340 2200 0 0 {name=l234 lab=pa}
C {lab_pin.sym} 380 2230 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 380 2200 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2200 0 0 {name=M60 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 700 2200 0 0 {name=l238 lab=d1}
C {lab_pin.sym} 740 2230 0 1 {name=l239 lab=div}
C {lab_pin.sym} 740 2200 0 1 {name=l240 lab=vdd}
T {drives the detector and route} 660 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2200 0 0 {name=M61 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2170 0 1 {name=l241 lab=div}
C {lab_pin.sym} 1060 2200 0 0 {name=l242 lab=d1}
C {lab_pin.sym} 1100 2230 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1100 2200 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2200 0 0 {name=M62 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 1 {name=l245 lab=p1ab}
C {lab_pin.sym} 1420 2200 0 0 {name=l246 lab=pa}
C {lab_pin.sym} 1460 2230 0 1 {name=l247 lab=pn1}
C {lab_pin.sym} 1460 2200 0 1 {name=l248 lab=vss}
T {sized for the series pair} 1380 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=M63 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l249 lab=pn1}
C {lab_pin.sym} 1780 2200 0 0 {name=l250 lab=p[1]}
C {lab_pin.sym} 1820 2230 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1820 2200 0 1 {name=l252 lab=vss}
C {devices/capa.sym} 0 2420 0 0 {name=cw_clk m=1 value=5f}
C {lab_pin.sym} 0 2390 0 0 {name=l253 lab=clk}
C {lab_pin.sym} 0 2450 0 0 {name=l254 lab=vss}
T {fanout 3, 10 um} -60 2470 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 2420 0 0 {name=cw_pa m=1 value=5.6f}
C {lab_pin.sym} 360 2390 0 0 {name=l255 lab=pa}
C {lab_pin.sym} 360 2450 0 0 {name=l256 lab=vss}
T {fanout 4, 8 um} 300 2470 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2420 0 0 {name=cw_pb m=1 value=3.2f}
C {lab_pin.sym} 720 2390 0 0 {name=l257 lab=pb}
C {lab_pin.sym} 720 2450 0 0 {name=l258 lab=vss}
T {fanout 2, 6 um} 660 2470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 2420 0 0 {name=cw_pbb m=1 value=3.2f}
C {lab_pin.sym} 1080 2390 0 0 {name=l259 lab=pbb}
C {lab_pin.sym} 1080 2450 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 1440 2420 0 0 {name=cw_pc m=1 value=3.2f}
C {lab_pin.sym} 1440 2390 0 0 {name=l261 lab=pc}
C {lab_pin.sym} 1440 2450 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 1800 2420 0 0 {name=cw_p1ab m=1 value=3.2f}
C {lab_pin.sym} 1800 2390 0 0 {name=l263 lab=p1ab}
C {lab_pin.sym} 1800 2450 0 0 {name=l264 lab=vss}
