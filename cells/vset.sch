v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sel_lo}
C {ipin.sym} -400 60 0 0 {name=p2 lab=sel_mid}
C {ipin.sym} -400 120 0 0 {name=p3 lab=sel_hi}
C {iopin.sym} -400 180 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -400 240 0 0 {name=p5 lab=zero}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel_lo}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=selb_lo}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2x min, local buffer} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=selb_lo}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=sel_lo}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=selb_lo}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=on_lo}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {drives two switch gates} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=on_lo}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=selb_lo}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M5 W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=tap_lo}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=on_lo}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vctrl}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {2x min length, under 1 nA off at 125 C} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6 W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=vctrl}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=selb_lo}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=tap_lo}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M7 W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=tap_lo}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=on_lo}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=zero}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=M8 W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=zero}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=selb_lo}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=tap_lo}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vdd}
C {devices/capa.sym} 2880 0 0 0 {name=cw1 m=1 value=6f}
C {lab_pin.sym} 2880 -30 0 0 {name=l33 lab=on_lo}
C {lab_pin.sym} 2880 30 0 0 {name=l34 lab=vss}
T {4 gates, 10 um} 2820 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 0 0 0 {name=cw2 m=1 value=8f}
C {lab_pin.sym} 3240 -30 0 0 {name=l35 lab=selb_lo}
C {lab_pin.sym} 3240 30 0 0 {name=l36 lab=vss}
T {5 gates, 15 um} 3180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l38 lab=sel_mid}
C {lab_pin.sym} 20 250 0 1 {name=l39 lab=selb_mid}
C {lab_pin.sym} 20 220 0 1 {name=l40 lab=vdd}
T {2x min, local buffer} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l41 lab=selb_mid}
C {lab_pin.sym} 340 220 0 0 {name=l42 lab=sel_mid}
C {lab_pin.sym} 380 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 380 220 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 700 220 0 0 {name=l46 lab=selb_mid}
C {lab_pin.sym} 740 250 0 1 {name=l47 lab=on_mid}
C {lab_pin.sym} 740 220 0 1 {name=l48 lab=vdd}
T {drives two switch gates} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l49 lab=on_mid}
C {lab_pin.sym} 1060 220 0 0 {name=l50 lab=selb_mid}
C {lab_pin.sym} 1100 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1100 220 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=M13 W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l53 lab=tap_mid}
C {lab_pin.sym} 1420 220 0 0 {name=l54 lab=on_mid}
C {lab_pin.sym} 1460 250 0 1 {name=l55 lab=vctrl}
C {lab_pin.sym} 1460 220 0 1 {name=l56 lab=vss}
T {2x min length, under 1 nA off at 125 C} 1380 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M14 W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l57 lab=vctrl}
C {lab_pin.sym} 1780 220 0 0 {name=l58 lab=selb_mid}
C {lab_pin.sym} 1820 250 0 1 {name=l59 lab=tap_mid}
C {lab_pin.sym} 1820 220 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 220 0 0 {name=M15 W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 190 0 1 {name=l61 lab=tap_mid}
C {lab_pin.sym} 2140 220 0 0 {name=l62 lab=on_mid}
C {lab_pin.sym} 2180 250 0 1 {name=l63 lab=zero}
C {lab_pin.sym} 2180 220 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 220 0 0 {name=M16 W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l65 lab=zero}
C {lab_pin.sym} 2500 220 0 0 {name=l66 lab=selb_mid}
C {lab_pin.sym} 2540 250 0 1 {name=l67 lab=tap_mid}
C {lab_pin.sym} 2540 220 0 1 {name=l68 lab=vdd}
C {devices/capa.sym} 2880 220 0 0 {name=cw3 m=1 value=6f}
C {lab_pin.sym} 2880 190 0 0 {name=l69 lab=on_mid}
C {lab_pin.sym} 2880 250 0 0 {name=l70 lab=vss}
T {4 gates, 10 um} 2820 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 220 0 0 {name=cw4 m=1 value=8f}
C {lab_pin.sym} 3240 190 0 0 {name=l71 lab=selb_mid}
C {lab_pin.sym} 3240 250 0 0 {name=l72 lab=vss}
T {5 gates, 15 um} 3180 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l74 lab=sel_hi}
C {lab_pin.sym} 20 470 0 1 {name=l75 lab=selb_hi}
C {lab_pin.sym} 20 440 0 1 {name=l76 lab=vdd}
T {2x min, local buffer} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l77 lab=selb_hi}
C {lab_pin.sym} 340 440 0 0 {name=l78 lab=sel_hi}
C {lab_pin.sym} 380 470 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 380 440 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 700 440 0 0 {name=l82 lab=selb_hi}
C {lab_pin.sym} 740 470 0 1 {name=l83 lab=on_hi}
C {lab_pin.sym} 740 440 0 1 {name=l84 lab=vdd}
T {drives two switch gates} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l85 lab=on_hi}
C {lab_pin.sym} 1060 440 0 0 {name=l86 lab=selb_hi}
C {lab_pin.sym} 1100 470 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1100 440 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=M21 W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l89 lab=tap_hi}
C {lab_pin.sym} 1420 440 0 0 {name=l90 lab=on_hi}
C {lab_pin.sym} 1460 470 0 1 {name=l91 lab=vctrl}
C {lab_pin.sym} 1460 440 0 1 {name=l92 lab=vss}
T {2x min length, under 1 nA off at 125 C} 1380 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M22 W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l93 lab=vctrl}
C {lab_pin.sym} 1780 440 0 0 {name=l94 lab=selb_hi}
C {lab_pin.sym} 1820 470 0 1 {name=l95 lab=tap_hi}
C {lab_pin.sym} 1820 440 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 440 0 0 {name=M23 W=64 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 410 0 1 {name=l97 lab=tap_hi}
C {lab_pin.sym} 2140 440 0 0 {name=l98 lab=on_hi}
C {lab_pin.sym} 2180 470 0 1 {name=l99 lab=zero}
C {lab_pin.sym} 2180 440 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 440 0 0 {name=M24 W=128 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 410 0 1 {name=l101 lab=zero}
C {lab_pin.sym} 2500 440 0 0 {name=l102 lab=selb_hi}
C {lab_pin.sym} 2540 470 0 1 {name=l103 lab=tap_hi}
C {lab_pin.sym} 2540 440 0 1 {name=l104 lab=vdd}
C {devices/capa.sym} 2880 440 0 0 {name=cw5 m=1 value=6f}
C {lab_pin.sym} 2880 410 0 0 {name=l105 lab=on_hi}
C {lab_pin.sym} 2880 470 0 0 {name=l106 lab=vss}
T {4 gates, 10 um} 2820 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 440 0 0 {name=cw6 m=1 value=8f}
C {lab_pin.sym} 3240 410 0 0 {name=l107 lab=selb_hi}
C {lab_pin.sym} 3240 470 0 0 {name=l108 lab=vss}
T {5 gates, 15 um} 3180 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M25 W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l110 lab=sel_lo}
C {lab_pin.sym} 20 690 0 1 {name=l111 lab=any_m1}
C {lab_pin.sym} 20 660 0 1 {name=l112 lab=vdd}
T {series pmos 3x} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=M26 W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l113 lab=any_m1}
C {lab_pin.sym} 340 660 0 0 {name=l114 lab=sel_mid}
C {lab_pin.sym} 380 690 0 1 {name=l115 lab=any_m2}
C {lab_pin.sym} 380 660 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=M27 W=2.52 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l117 lab=any_m2}
C {lab_pin.sym} 700 660 0 0 {name=l118 lab=sel_hi}
C {lab_pin.sym} 740 690 0 1 {name=l119 lab=anyb}
C {lab_pin.sym} 740 660 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l121 lab=anyb}
C {lab_pin.sym} 1060 660 0 0 {name=l122 lab=sel_lo}
C {lab_pin.sym} 1100 690 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1100 660 0 1 {name=l124 lab=vss}
T {min size} 1020 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l125 lab=anyb}
C {lab_pin.sym} 1420 660 0 0 {name=l126 lab=sel_mid}
C {lab_pin.sym} 1460 690 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1460 660 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l129 lab=anyb}
C {lab_pin.sym} 1780 660 0 0 {name=l130 lab=sel_hi}
C {lab_pin.sym} 1820 690 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1820 660 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 660 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 630 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2140 660 0 0 {name=l134 lab=anyb}
C {lab_pin.sym} 2180 690 0 1 {name=l135 lab=any}
C {lab_pin.sym} 2180 660 0 1 {name=l136 lab=vdd}
T {drives the footer gate} 2100 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 660 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 630 0 1 {name=l137 lab=any}
C {lab_pin.sym} 2500 660 0 0 {name=l138 lab=anyb}
C {lab_pin.sym} 2540 690 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2540 660 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 660 0 0 {name=M33 W=160 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 630 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2860 660 0 0 {name=l142 lab=anyb}
C {lab_pin.sym} 2900 690 0 1 {name=l143 lab=top}
C {lab_pin.sym} 2900 660 0 1 {name=l144 lab=vdd}
T {ron near 1% of the ladder} 2820 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 660 0 0 {name=M34 W=40 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 630 0 1 {name=l145 lab=bot}
C {lab_pin.sym} 3220 660 0 0 {name=l146 lab=any}
C {lab_pin.sym} 3260 690 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 3260 660 0 1 {name=l148 lab=vss}
T {ron matched to header} 3180 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 880 0 0 {name=cw7 m=1 value=6f}
C {lab_pin.sym} 0 850 0 0 {name=l149 lab=anyb}
C {lab_pin.sym} 0 910 0 0 {name=l150 lab=vss}
T {2 gates, 20 um} -60 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 880 0 0 {name=cw8 m=1 value=4f}
C {lab_pin.sym} 360 850 0 0 {name=l151 lab=any}
C {lab_pin.sym} 360 910 0 0 {name=l152 lab=vss}
T {1 gate, 20 um} 300 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=R1 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l153 lab=rl1}
C {lab_pin.sym} 0 1130 0 0 {name=l154 lab=bot}
C {lab_pin.sym} -20 1100 0 0 {name=l155 lab=vss}
T {short unit, makes up for header and footer} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1100 0 0 {name=R2 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1070 0 0 {name=l156 lab=rl2}
C {lab_pin.sym} 360 1130 0 0 {name=l157 lab=rl1}
C {lab_pin.sym} 340 1100 0 0 {name=l158 lab=vss}
T {unit, wide for matching} 300 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1100 0 0 {name=R3 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1070 0 0 {name=l159 lab=rl3}
C {lab_pin.sym} 720 1130 0 0 {name=l160 lab=rl2}
C {lab_pin.sym} 700 1100 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 1100 0 0 {name=R4 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1070 0 0 {name=l162 lab=rl4}
C {lab_pin.sym} 1080 1130 0 0 {name=l163 lab=rl3}
C {lab_pin.sym} 1060 1100 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1100 0 0 {name=R5 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1070 0 0 {name=l165 lab=rl5}
C {lab_pin.sym} 1440 1130 0 0 {name=l166 lab=rl4}
C {lab_pin.sym} 1420 1100 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1100 0 0 {name=R6 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1070 0 0 {name=l168 lab=rl6}
C {lab_pin.sym} 1800 1130 0 0 {name=l169 lab=rl5}
C {lab_pin.sym} 1780 1100 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 1100 0 0 {name=R7 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 1070 0 0 {name=l171 lab=tap_lo}
C {lab_pin.sym} 2160 1130 0 0 {name=l172 lab=rl6}
C {lab_pin.sym} 2140 1100 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 1100 0 0 {name=R8 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 1070 0 0 {name=l174 lab=rm1}
C {lab_pin.sym} 2520 1130 0 0 {name=l175 lab=tap_lo}
C {lab_pin.sym} 2500 1100 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2880 1100 0 0 {name=R9 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 1070 0 0 {name=l177 lab=rm2}
C {lab_pin.sym} 2880 1130 0 0 {name=l178 lab=rm1}
C {lab_pin.sym} 2860 1100 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3240 1100 0 0 {name=R10 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 1070 0 0 {name=l180 lab=tap_mid}
C {lab_pin.sym} 3240 1130 0 0 {name=l181 lab=rm2}
C {lab_pin.sym} 3220 1100 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=R11 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1290 0 0 {name=l183 lab=rh1}
C {lab_pin.sym} 0 1350 0 0 {name=l184 lab=tap_mid}
C {lab_pin.sym} -20 1320 0 0 {name=l185 lab=vss}
T {unit, wide for matching} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1320 0 0 {name=R12 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1290 0 0 {name=l186 lab=rh2}
C {lab_pin.sym} 360 1350 0 0 {name=l187 lab=rh1}
C {lab_pin.sym} 340 1320 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1320 0 0 {name=R13 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1290 0 0 {name=l189 lab=tap_hi}
C {lab_pin.sym} 720 1350 0 0 {name=l190 lab=rh2}
C {lab_pin.sym} 700 1320 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 1320 0 0 {name=R14 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1290 0 0 {name=l192 lab=ru1}
C {lab_pin.sym} 1080 1350 0 0 {name=l193 lab=tap_hi}
C {lab_pin.sym} 1060 1320 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1320 0 0 {name=R15 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1290 0 0 {name=l195 lab=ru2}
C {lab_pin.sym} 1440 1350 0 0 {name=l196 lab=ru1}
C {lab_pin.sym} 1420 1320 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1320 0 0 {name=R16 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1290 0 0 {name=l198 lab=ru3}
C {lab_pin.sym} 1800 1350 0 0 {name=l199 lab=ru2}
C {lab_pin.sym} 1780 1320 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 1320 0 0 {name=R17 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 1290 0 0 {name=l201 lab=ru4}
C {lab_pin.sym} 2160 1350 0 0 {name=l202 lab=ru3}
C {lab_pin.sym} 2140 1320 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 1320 0 0 {name=R18 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 1290 0 0 {name=l204 lab=ru5}
C {lab_pin.sym} 2520 1350 0 0 {name=l205 lab=ru4}
C {lab_pin.sym} 2500 1320 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2880 1320 0 0 {name=R19 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 1290 0 0 {name=l207 lab=ru6}
C {lab_pin.sym} 2880 1350 0 0 {name=l208 lab=ru5}
C {lab_pin.sym} 2860 1320 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3240 1320 0 0 {name=R20 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 1290 0 0 {name=l210 lab=top}
C {lab_pin.sym} 3240 1350 0 0 {name=l211 lab=ru6}
C {lab_pin.sym} 3220 1320 0 0 {name=l212 lab=vss}
T {short unit, makes up for header and footer} 3180 1370 0 0 0.2 0.2 {}
