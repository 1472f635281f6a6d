v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p2 lab=mc}
C {opin.sym} -400 120 0 0 {name=p3 lab=out}
C {iopin.sym} -400 180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=an1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {series pair, early input at the rail} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=an1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=ax}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {series pair, late input at the node} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=ax}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {lvt, wins the ratio over the pull-up} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=ay}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {narrow, loses the ratio to the data nmos} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=M5 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=ay}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=ax}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {lvt, wins the ratio over the clocked pmos} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=az}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
T {precharges in half a cycle} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=az}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=ay}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=an3}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vss}
T {regular vt, ratioed low level at the gate} 2100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 0 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=an3}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
T {lvt, clocked foot of the pair} 2460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=az}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=ab}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vdd}
T {drives two gates and route} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 220 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l37 lab=ab}
C {lab_pin.sym} 340 220 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 380 250 0 1 {name=l39 lab=an4}
C {lab_pin.sym} 380 220 0 1 {name=l40 lab=vss}
T {lvt, clocked half of the pair} 300 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l41 lab=an4}
C {lab_pin.sym} 700 220 0 0 {name=l42 lab=az}
C {lab_pin.sym} 740 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 220 0 1 {name=l44 lab=vss}
T {series pair balances the pull-up} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l46 lab=b}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=cx}
C {lab_pin.sym} 20 440 0 1 {name=l48 lab=vdd}
T {narrow, keeps the ratio margin} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 340 440 0 0 {name=l50 lab=mc}
C {lab_pin.sym} 380 470 0 1 {name=l51 lab=cx}
C {lab_pin.sym} 380 440 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 440 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l53 lab=cx}
C {lab_pin.sym} 700 440 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 740 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 740 440 0 1 {name=l56 lab=vss}
T {lvt, wins the ratio over the pull-up} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 440 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 440 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1100 470 0 1 {name=l59 lab=cy}
C {lab_pin.sym} 1100 440 0 1 {name=l60 lab=vdd}
T {narrow, loses the ratio to the data nmos} 1020 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 440 0 0 {name=M16 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l61 lab=cy}
C {lab_pin.sym} 1420 440 0 0 {name=l62 lab=cx}
C {lab_pin.sym} 1460 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1460 440 0 1 {name=l64 lab=vss}
T {lvt, wins the ratio over the clocked pmos} 1380 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1780 440 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1820 470 0 1 {name=l67 lab=cz}
C {lab_pin.sym} 1820 440 0 1 {name=l68 lab=vdd}
T {precharges in half a cycle} 1740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 440 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 410 0 1 {name=l69 lab=cz}
C {lab_pin.sym} 2140 440 0 0 {name=l70 lab=cy}
C {lab_pin.sym} 2180 470 0 1 {name=l71 lab=cn3}
C {lab_pin.sym} 2180 440 0 1 {name=l72 lab=vss}
T {regular vt, ratioed low level at the gate} 2100 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 440 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 410 0 1 {name=l73 lab=cn3}
C {lab_pin.sym} 2500 440 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 2540 470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2540 440 0 1 {name=l76 lab=vss}
T {lvt, clocked foot of the pair} 2460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M20 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l78 lab=cz}
C {lab_pin.sym} 20 690 0 1 {name=l79 lab=c}
C {lab_pin.sym} 20 660 0 1 {name=l80 lab=vdd}
T {drives two gates and route} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 660 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l81 lab=c}
C {lab_pin.sym} 340 660 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 380 690 0 1 {name=l83 lab=cn4}
C {lab_pin.sym} 380 660 0 1 {name=l84 lab=vss}
T {lvt, clocked half of the pair} 300 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l85 lab=cn4}
C {lab_pin.sym} 700 660 0 0 {name=l86 lab=cz}
C {lab_pin.sym} 740 690 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 740 660 0 1 {name=l88 lab=vss}
T {series pair balances the pull-up} 660 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l90 lab=ab}
C {lab_pin.sym} 20 910 0 1 {name=l91 lab=bn1}
C {lab_pin.sym} 20 880 0 1 {name=l92 lab=vdd}
T {series with the clock gate} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l93 lab=bn1}
C {lab_pin.sym} 340 880 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 380 910 0 1 {name=l95 lab=bx}
C {lab_pin.sym} 380 880 0 1 {name=l96 lab=vdd}
T {series with the data pmos} 300 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l97 lab=bx}
C {lab_pin.sym} 700 880 0 0 {name=l98 lab=ab}
C {lab_pin.sym} 740 910 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 740 880 0 1 {name=l100 lab=vss}
T {single device, half width} 660 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1060 880 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 1100 910 0 1 {name=l103 lab=by}
C {lab_pin.sym} 1100 880 0 1 {name=l104 lab=vdd}
T {precharges in half a cycle} 1020 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 880 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l105 lab=by}
C {lab_pin.sym} 1420 880 0 0 {name=l106 lab=bx}
C {lab_pin.sym} 1460 910 0 1 {name=l107 lab=bn2}
C {lab_pin.sym} 1460 880 0 1 {name=l108 lab=vss}
T {lvt, evaluates in half a cycle} 1380 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 880 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l109 lab=bn2}
C {lab_pin.sym} 1780 880 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 1820 910 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 880 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 880 0 0 {name=M29 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 850 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2140 880 0 0 {name=l114 lab=by}
C {lab_pin.sym} 2180 910 0 1 {name=l115 lab=b}
C {lab_pin.sym} 2180 880 0 1 {name=l116 lab=vdd}
T {drives two flip-flops} 2100 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 880 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 850 0 1 {name=l117 lab=b}
C {lab_pin.sym} 2500 880 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 2540 910 0 1 {name=l119 lab=bn3}
C {lab_pin.sym} 2540 880 0 1 {name=l120 lab=vss}
T {lvt, clocked half of the pair} 2460 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=bn3}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=by}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=vss}
T {series pair balances the pull-up} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l126 lab=ab}
C {lab_pin.sym} 20 1350 0 1 {name=l127 lab=o1}
C {lab_pin.sym} 20 1320 0 1 {name=l128 lab=vdd}
T {light load on the state node} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l129 lab=o1}
C {lab_pin.sym} 340 1320 0 0 {name=l130 lab=ab}
C {lab_pin.sym} 380 1350 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 380 1320 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1320 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 700 1320 0 0 {name=l134 lab=o1}
C {lab_pin.sym} 740 1350 0 1 {name=l135 lab=o2}
C {lab_pin.sym} 740 1320 0 1 {name=l136 lab=vdd}
T {taper of 2.4} 660 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=l137 lab=o2}
C {lab_pin.sym} 1060 1320 0 0 {name=l138 lab=o1}
C {lab_pin.sym} 1100 1350 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1100 1320 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1320 0 0 {name=M36 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1420 1320 0 0 {name=l142 lab=o2}
C {lab_pin.sym} 1460 1350 0 1 {name=l143 lab=out}
C {lab_pin.sym} 1460 1320 0 1 {name=l144 lab=vdd}
T {drives both counters} 1380 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=M37 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l145 lab=out}
C {lab_pin.sym} 1780 1320 0 0 {name=l146 lab=o2}
C {lab_pin.sym} 1820 1350 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1820 1320 0 1 {name=l148 lab=vss}
C {devices/capa.sym} 0 1540 0 0 {name=cw_clk m=1 value=5f}
C {lab_pin.sym} 0 1510 0 0 {name=l149 lab=clk}
C {lab_pin.sym} 0 1570 0 0 {name=l150 lab=vss}
T {fanout 3, 10 um} -60 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1540 0 0 {name=cw_ab m=1 value=3.6f}
C {lab_pin.sym} 360 1510 0 0 {name=l151 lab=ab}
C {lab_pin.sym} 360 1570 0 0 {name=l152 lab=vss}
T {fanout 2, 8 um} 300 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1540 0 0 {name=cw_b m=1 value=3.6f}
C {lab_pin.sym} 720 1510 0 0 {name=l153 lab=b}
C {lab_pin.sym} 720 1570 0 0 {name=l154 lab=vss}
C {devices/capa.sym} 1080 1540 0 0 {name=cw_c m=1 value=2.2f}
C {lab_pin.sym} 1080 1510 0 0 {name=l155 lab=c}
C {lab_pin.sym} 1080 1570 0 0 {name=l156 lab=vss}
T {fanout 1, 6 um} 1020 1590 0 0 0.2 0.2 {}
