v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 60 0 0 {name=p2 lab=div}
C {ipin.sym} -400 120 0 0 {name=p3 lab=en}
C {opin.sym} -400 180 0 0 {name=p4 lab=up}
C {opin.sym} -400 240 0 0 {name=p5 lab=upb}
C {opin.sym} -400 300 0 0 {name=p6 lab=dn}
C {opin.sym} -400 360 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clkb_u}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {min size, local clock phase} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=clkb_u}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=x_u}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {d tied high, min size precharge} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=x_u}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=y_u}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {master gate, min size} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=rb}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=y_u}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=y_u}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=x_u}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=ym_u}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=ym_u}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=rb}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=y_u}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=xf_u}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vdd}
T {keeper, min size} 2460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=xf_u}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=y_u}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vss}
T {keeper, min size} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l37 lab=xf_u}
C {lab_pin.sym} 340 220 0 0 {name=l38 lab=ref}
C {lab_pin.sym} 380 250 0 1 {name=l39 lab=x_u}
C {lab_pin.sym} 380 220 0 1 {name=l40 lab=vss}
T {keeper switch, min size} 300 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l41 lab=x_u}
C {lab_pin.sym} 700 220 0 0 {name=l42 lab=clkb_u}
C {lab_pin.sym} 740 250 0 1 {name=l43 lab=xf_u}
C {lab_pin.sym} 740 220 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l45 lab=y_u}
C {lab_pin.sym} 1060 220 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 1100 250 0 1 {name=l47 lab=z_u}
C {lab_pin.sym} 1100 220 0 1 {name=l48 lab=vss}
T {2x min, fast clock to q} 1020 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l49 lab=z_u}
C {lab_pin.sym} 1420 220 0 0 {name=l50 lab=clkb_u}
C {lab_pin.sym} 1460 250 0 1 {name=l51 lab=y_u}
C {lab_pin.sym} 1460 220 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 220 0 0 {name=l54 lab=z_u}
C {lab_pin.sym} 1820 250 0 1 {name=l55 lab=qm_u}
C {lab_pin.sym} 1820 220 0 1 {name=l56 lab=vdd}
T {series pmos 2.4x for rise} 1740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 220 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 190 0 1 {name=l57 lab=qm_u}
C {lab_pin.sym} 2140 220 0 0 {name=l58 lab=r}
C {lab_pin.sym} 2180 250 0 1 {name=l59 lab=q_u}
C {lab_pin.sym} 2180 220 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 220 0 0 {name=M16 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l61 lab=q_u}
C {lab_pin.sym} 2500 220 0 0 {name=l62 lab=z_u}
C {lab_pin.sym} 2540 250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2540 220 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=q_u}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=r}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=vss}
T {series pmos 2.4x for rise} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 340 440 0 0 {name=l70 lab=q_u}
C {lab_pin.sym} 380 470 0 1 {name=l71 lab=zf_u}
C {lab_pin.sym} 380 440 0 1 {name=l72 lab=vdd}
T {keeper, min size} 300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l73 lab=zf_u}
C {lab_pin.sym} 700 440 0 0 {name=l74 lab=q_u}
C {lab_pin.sym} 740 470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 740 440 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l77 lab=zf_u}
C {lab_pin.sym} 1060 440 0 0 {name=l78 lab=clkb_u}
C {lab_pin.sym} 1100 470 0 1 {name=l79 lab=z_u}
C {lab_pin.sym} 1100 440 0 1 {name=l80 lab=vss}
T {keeper switch, min size} 1020 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l81 lab=z_u}
C {lab_pin.sym} 1420 440 0 0 {name=l82 lab=ref}
C {lab_pin.sym} 1460 470 0 1 {name=l83 lab=zf_u}
C {lab_pin.sym} 1460 440 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1780 440 0 0 {name=l86 lab=q_u}
C {lab_pin.sym} 1820 470 0 1 {name=l87 lab=qa_u}
C {lab_pin.sym} 1820 440 0 1 {name=l88 lab=vdd}
T {min size, first of two} 1740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 440 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 410 0 1 {name=l89 lab=qa_u}
C {lab_pin.sym} 2140 440 0 0 {name=l90 lab=q_u}
C {lab_pin.sym} 2180 470 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2180 440 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 440 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 410 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2500 440 0 0 {name=l94 lab=qa_u}
C {lab_pin.sym} 2540 470 0 1 {name=l95 lab=up}
C {lab_pin.sym} 2540 440 0 1 {name=l96 lab=vdd}
T {drives pump switch gates} 2460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=up}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=qa_u}
C {lab_pin.sym} 20 690 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=vss}
T {drives pump switch gates} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l101 lab=q_u}
C {lab_pin.sym} 340 660 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 380 690 0 1 {name=l103 lab=qc_u}
C {lab_pin.sym} 380 660 0 1 {name=l104 lab=vss}
T {stands in for one inverter delay} 300 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l105 lab=qc_u}
C {lab_pin.sym} 700 660 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 740 690 0 1 {name=l107 lab=q_u}
C {lab_pin.sym} 740 660 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 660 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1060 660 0 0 {name=l110 lab=qc_u}
C {lab_pin.sym} 1100 690 0 1 {name=l111 lab=upb}
C {lab_pin.sym} 1100 660 0 1 {name=l112 lab=vdd}
T {drives pump switch gates} 1020 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l113 lab=upb}
C {lab_pin.sym} 1420 660 0 0 {name=l114 lab=qc_u}
C {lab_pin.sym} 1460 690 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1460 660 0 1 {name=l116 lab=vss}
C {devices/capa.sym} 1800 660 0 0 {name=cw1 m=1 value=5f}
C {lab_pin.sym} 1800 630 0 0 {name=l117 lab=q_u}
C {lab_pin.sym} 1800 690 0 0 {name=l118 lab=vss}
T {4 fanout, 5 um} 1740 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 2160 660 0 0 {name=cw2 m=1 value=4f}
C {lab_pin.sym} 2160 630 0 0 {name=l119 lab=clkb_u}
C {lab_pin.sym} 2160 690 0 0 {name=l120 lab=vss}
T {3 fanout, 5 um} 2100 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 660 0 0 {name=cw3 m=1 value=9f}
C {lab_pin.sym} 2520 630 0 0 {name=l121 lab=ref}
C {lab_pin.sym} 2520 690 0 0 {name=l122 lab=vss}
T {5 fanout, 20 um from the pin} 2460 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 880 0 0 {name=cw4 m=1 value=5f}
C {lab_pin.sym} 0 850 0 0 {name=l123 lab=up}
C {lab_pin.sym} 0 910 0 0 {name=l124 lab=vss}
T {1 fanout, 20 um to pump} -60 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 880 0 0 {name=cw5 m=1 value=5f}
C {lab_pin.sym} 360 850 0 0 {name=l125 lab=upb}
C {lab_pin.sym} 360 910 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l128 lab=div}
C {lab_pin.sym} 20 1130 0 1 {name=l129 lab=clkb_d}
C {lab_pin.sym} 20 1100 0 1 {name=l130 lab=vdd}
T {min size, local clock phase} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l131 lab=clkb_d}
C {lab_pin.sym} 340 1100 0 0 {name=l132 lab=div}
C {lab_pin.sym} 380 1130 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 380 1100 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 700 1100 0 0 {name=l136 lab=div}
C {lab_pin.sym} 740 1130 0 1 {name=l137 lab=x_d}
C {lab_pin.sym} 740 1100 0 1 {name=l138 lab=vdd}
T {d tied high, min size precharge} 660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1100 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1060 1100 0 0 {name=l140 lab=x_d}
C {lab_pin.sym} 1100 1130 0 1 {name=l141 lab=y_d}
C {lab_pin.sym} 1100 1100 0 1 {name=l142 lab=vdd}
T {master gate, min size} 1020 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1420 1100 0 0 {name=l144 lab=rb}
C {lab_pin.sym} 1460 1130 0 1 {name=l145 lab=y_d}
C {lab_pin.sym} 1460 1100 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l147 lab=y_d}
C {lab_pin.sym} 1780 1100 0 0 {name=l148 lab=x_d}
C {lab_pin.sym} 1820 1130 0 1 {name=l149 lab=ym_d}
C {lab_pin.sym} 1820 1100 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1100 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1070 0 1 {name=l151 lab=ym_d}
C {lab_pin.sym} 2140 1100 0 0 {name=l152 lab=rb}
C {lab_pin.sym} 2180 1130 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2180 1100 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1100 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1070 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2500 1100 0 0 {name=l156 lab=y_d}
C {lab_pin.sym} 2540 1130 0 1 {name=l157 lab=xf_d}
C {lab_pin.sym} 2540 1100 0 1 {name=l158 lab=vdd}
T {keeper, min size} 2460 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l159 lab=xf_d}
C {lab_pin.sym} -20 1320 0 0 {name=l160 lab=y_d}
C {lab_pin.sym} 20 1350 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l162 lab=vss}
T {keeper, min size} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l163 lab=xf_d}
C {lab_pin.sym} 340 1320 0 0 {name=l164 lab=div}
C {lab_pin.sym} 380 1350 0 1 {name=l165 lab=x_d}
C {lab_pin.sym} 380 1320 0 1 {name=l166 lab=vss}
T {keeper switch, min size} 300 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1320 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l167 lab=x_d}
C {lab_pin.sym} 700 1320 0 0 {name=l168 lab=clkb_d}
C {lab_pin.sym} 740 1350 0 1 {name=l169 lab=xf_d}
C {lab_pin.sym} 740 1320 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=l171 lab=y_d}
C {lab_pin.sym} 1060 1320 0 0 {name=l172 lab=div}
C {lab_pin.sym} 1100 1350 0 1 {name=l173 lab=z_d}
C {lab_pin.sym} 1100 1320 0 1 {name=l174 lab=vss}
T {2x min, fast clock to q} 1020 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1320 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l175 lab=z_d}
C {lab_pin.sym} 1420 1320 0 0 {name=l176 lab=clkb_d}
C {lab_pin.sym} 1460 1350 0 1 {name=l177 lab=y_d}
C {lab_pin.sym} 1460 1320 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1320 0 0 {name=M43 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1780 1320 0 0 {name=l180 lab=z_d}
C {lab_pin.sym} 1820 1350 0 1 {name=l181 lab=qm_d}
C {lab_pin.sym} 1820 1320 0 1 {name=l182 lab=vdd}
T {series pmos 2.4x for rise} 1740 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1320 0 0 {name=M44 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1290 0 1 {name=l183 lab=qm_d}
C {lab_pin.sym} 2140 1320 0 0 {name=l184 lab=r}
C {lab_pin.sym} 2180 1350 0 1 {name=l185 lab=q_d}
C {lab_pin.sym} 2180 1320 0 1 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1320 0 0 {name=M45 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1290 0 1 {name=l187 lab=q_d}
C {lab_pin.sym} 2500 1320 0 0 {name=l188 lab=z_d}
C {lab_pin.sym} 2540 1350 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2540 1320 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M46 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l191 lab=q_d}
C {lab_pin.sym} -20 1540 0 0 {name=l192 lab=r}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l194 lab=vss}
T {series pmos 2.4x for rise} -60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1540 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 340 1540 0 0 {name=l196 lab=q_d}
C {lab_pin.sym} 380 1570 0 1 {name=l197 lab=zf_d}
C {lab_pin.sym} 380 1540 0 1 {name=l198 lab=vdd}
T {keeper, min size} 300 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l199 lab=zf_d}
C {lab_pin.sym} 700 1540 0 0 {name=l200 lab=q_d}
C {lab_pin.sym} 740 1570 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 740 1540 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1540 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l203 lab=zf_d}
C {lab_pin.sym} 1060 1540 0 0 {name=l204 lab=clkb_d}
C {lab_pin.sym} 1100 1570 0 1 {name=l205 lab=z_d}
C {lab_pin.sym} 1100 1540 0 1 {name=l206 lab=vss}
T {keeper switch, min size} 1020 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1540 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 1 {name=l207 lab=z_d}
C {lab_pin.sym} 1420 1540 0 0 {name=l208 lab=div}
C {lab_pin.sym} 1460 1570 0 1 {name=l209 lab=zf_d}
C {lab_pin.sym} 1460 1540 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1780 1540 0 0 {name=l212 lab=q_d}
C {lab_pin.sym} 1820 1570 0 1 {name=l213 lab=qa_d}
C {lab_pin.sym} 1820 1540 0 1 {name=l214 lab=vdd}
T {min size, first of two} 1740 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1540 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1510 0 1 {name=l215 lab=qa_d}
C {lab_pin.sym} 2140 1540 0 0 {name=l216 lab=q_d}
C {lab_pin.sym} 2180 1570 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 2180 1540 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1540 0 0 {name=M53 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1510 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2500 1540 0 0 {name=l220 lab=qa_d}
C {lab_pin.sym} 2540 1570 0 1 {name=l221 lab=dn}
C {lab_pin.sym} 2540 1540 0 1 {name=l222 lab=vdd}
T {drives pump switch gates} 2460 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M54 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l223 lab=dn}
C {lab_pin.sym} -20 1760 0 0 {name=l224 lab=qa_d}
C {lab_pin.sym} 20 1790 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l226 lab=vss}
T {drives pump switch gates} -60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l227 lab=q_d}
C {lab_pin.sym} 340 1760 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 380 1790 0 1 {name=l229 lab=qc_d}
C {lab_pin.sym} 380 1760 0 1 {name=l230 lab=vss}
T {stands in for one inverter delay} 300 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1760 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l231 lab=qc_d}
C {lab_pin.sym} 700 1760 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 740 1790 0 1 {name=l233 lab=q_d}
C {lab_pin.sym} 740 1760 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1760 0 0 {name=M57 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1060 1760 0 0 {name=l236 lab=qc_d}
C {lab_pin.sym} 1100 1790 0 1 {name=l237 lab=dnb}
C {lab_pin.sym} 1100 1760 0 1 {name=l238 lab=vdd}
T {drives pump switch gates} 1020 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1760 0 0 {name=M58 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 1 {name=l239 lab=dnb}
C {lab_pin.sym} 1420 1760 0 0 {name=l240 lab=qc_d}
C {lab_pin.sym} 1460 1790 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1460 1760 0 1 {name=l242 lab=vss}
C {devices/capa.sym} 1800 1760 0 0 {name=cw6 m=1 value=5f}
C {lab_pin.sym} 1800 1730 0 0 {name=l243 lab=q_d}
C {lab_pin.sym} 1800 1790 0 0 {name=l244 lab=vss}
T {4 fanout, 5 um} 1740 1810 0 0 0.2 0.2 {}
C {devices/capa.sym} 2160 1760 0 0 {name=cw7 m=1 value=4f}
C {lab_pin.sym} 2160 1730 0 0 {name=l245 lab=clkb_d}
C {lab_pin.sym} 2160 1790 0 0 {name=l246 lab=vss}
T {3 fanout, 5 um} 2100 1810 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 1760 0 0 {name=cw8 m=1 value=9f}
C {lab_pin.sym} 2520 1730 0 0 {name=l247 lab=div}
C {lab_pin.sym} 2520 1790 0 0 {name=l248 lab=vss}
T {5 fanout, 20 um from the pin} 2460 1810 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1980 0 0 {name=cw9 m=1 value=5f}
C {lab_pin.sym} 0 1950 0 0 {name=l249 lab=dn}
C {lab_pin.sym} 0 2010 0 0 {name=l250 lab=vss}
T {1 fanout, 20 um to pump} -60 2030 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1980 0 0 {name=cw10 m=1 value=5f}
C {lab_pin.sym} 360 1950 0 0 {name=l251 lab=dnb}
C {lab_pin.sym} 360 2010 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M59 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l254 lab=q_u}
C {lab_pin.sym} 20 2230 0 1 {name=l255 lab=n1}
C {lab_pin.sym} 20 2200 0 1 {name=l256 lab=vdd}
T {series nmos 2x, fast and} -60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2200 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2170 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 340 2200 0 0 {name=l258 lab=q_d}
C {lab_pin.sym} 380 2230 0 1 {name=l259 lab=n1}
C {lab_pin.sym} 380 2200 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=M61 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l261 lab=n1}
C {lab_pin.sym} 700 2200 0 0 {name=l262 lab=q_u}
C {lab_pin.sym} 740 2230 0 1 {name=l263 lab=n1m}
C {lab_pin.sym} 740 2200 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2200 0 0 {name=M62 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2170 0 1 {name=l265 lab=n1m}
C {lab_pin.sym} 1060 2200 0 0 {name=l266 lab=q_d}
C {lab_pin.sym} 1100 2230 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1100 2200 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2200 0 0 {name=M63 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 1420 2200 0 0 {name=l270 lab=n1}
C {lab_pin.sym} 1460 2230 0 1 {name=l271 lab=m1}
C {lab_pin.sym} 1460 2200 0 1 {name=l272 lab=vdd}
T {2x min, drives starved stage} 1380 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=M64 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l273 lab=m1}
C {lab_pin.sym} 1780 2200 0 0 {name=l274 lab=n1}
C {lab_pin.sym} 1820 2230 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1820 2200 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2200 0 0 {name=M65 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2170 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 2140 2200 0 0 {name=l278 lab=m1}
C {lab_pin.sym} 2180 2230 0 1 {name=l279 lab=s1}
C {lab_pin.sym} 2180 2200 0 1 {name=l280 lab=vdd}
T {fast release of reset} 2100 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2200 0 0 {name=M66 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2170 0 1 {name=l281 lab=s1}
C {lab_pin.sym} 2500 2200 0 0 {name=l282 lab=m1}
C {lab_pin.sym} 2540 2230 0 1 {name=l283 lab=st}
C {lab_pin.sym} 2540 2200 0 1 {name=l284 lab=vss}
T {switch above starving devices} 2460 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=M67 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l285 lab=st}
C {lab_pin.sym} -20 2420 0 0 {name=l286 lab=vb}
C {lab_pin.sym} 20 2450 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 20 2420 0 1 {name=l288 lab=vss}
T {mirror of 1.5x the bias current} -60 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2420 0 0 {name=M68 W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2390 0 1 {name=l289 lab=st}
C {lab_pin.sym} 340 2420 0 0 {name=l290 lab=vn}
C {lab_pin.sym} 380 2450 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 380 2420 0 1 {name=l292 lab=vss}
T {near threshold, more current when hot} 300 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2420 0 0 {name=M69 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2390 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 700 2420 0 0 {name=l294 lab=s1}
C {lab_pin.sym} 740 2450 0 1 {name=l295 lab=r}
C {lab_pin.sym} 740 2420 0 1 {name=l296 lab=vdd}
T {2x, drives both flops} 660 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2420 0 0 {name=M70 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2390 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1060 2420 0 0 {name=l298 lab=en}
C {lab_pin.sym} 1100 2450 0 1 {name=l299 lab=r}
C {lab_pin.sym} 1100 2420 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2420 0 0 {name=M71 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2390 0 1 {name=l301 lab=r}
C {lab_pin.sym} 1420 2420 0 0 {name=l302 lab=s1}
C {lab_pin.sym} 1460 2450 0 1 {name=l303 lab=rm}
C {lab_pin.sym} 1460 2420 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2420 0 0 {name=M72 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2390 0 1 {name=l305 lab=rm}
C {lab_pin.sym} 1780 2420 0 0 {name=l306 lab=en}
C {lab_pin.sym} 1820 2450 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1820 2420 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2420 0 0 {name=M73 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2390 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 2140 2420 0 0 {name=l310 lab=r}
C {lab_pin.sym} 2180 2450 0 1 {name=l311 lab=rb}
C {lab_pin.sym} 2180 2420 0 1 {name=l312 lab=vdd}
T {2x min, two master gates} 2100 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2420 0 0 {name=M74 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2390 0 1 {name=l313 lab=rb}
C {lab_pin.sym} 2500 2420 0 0 {name=l314 lab=r}
C {lab_pin.sym} 2540 2450 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 2540 2420 0 1 {name=l316 lab=vss}
C {devices/capa.sym} 0 2640 0 0 {name=cw11 m=1 value=5f}
C {lab_pin.sym} 0 2610 0 0 {name=l317 lab=r}
C {lab_pin.sym} 0 2670 0 0 {name=l318 lab=vss}
T {3 fanout, 10 um} -60 2690 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 2640 0 0 {name=cw12 m=1 value=4f}
C {lab_pin.sym} 360 2610 0 0 {name=l319 lab=rb}
C {lab_pin.sym} 360 2670 0 0 {name=l320 lab=vss}
T {2 fanout, 10 um} 300 2690 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2640 0 0 {name=cw13 m=1 value=2f}
C {lab_pin.sym} 720 2610 0 0 {name=l321 lab=s1}
C {lab_pin.sym} 720 2670 0 0 {name=l322 lab=vss}
T {1 fanout, 5 um} 660 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2860 0 0 {name=R1 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2830 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 0 2890 0 0 {name=l324 lab=bt1}
C {lab_pin.sym} -20 2860 0 0 {name=l325 lab=vss}
T {unit, about 28k each} -60 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 2860 0 0 {name=R2 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 2830 0 0 {name=l326 lab=bt1}
C {lab_pin.sym} 360 2890 0 0 {name=l327 lab=bt2}
C {lab_pin.sym} 340 2860 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 2860 0 0 {name=R3 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 2830 0 0 {name=l329 lab=bt2}
C {lab_pin.sym} 720 2890 0 0 {name=l330 lab=bt3}
C {lab_pin.sym} 700 2860 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 2860 0 0 {name=R4 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 2830 0 0 {name=l332 lab=bt3}
C {lab_pin.sym} 1080 2890 0 0 {name=l333 lab=vb}
C {lab_pin.sym} 1060 2860 0 0 {name=l334 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2860 0 0 {name=M75 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2830 0 1 {name=l335 lab=vb}
C {lab_pin.sym} 1420 2860 0 0 {name=l336 lab=vb}
C {lab_pin.sym} 1460 2890 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 1460 2860 0 1 {name=l338 lab=vss}
T {diode, same l as mirror} 1380 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2860 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1800 2830 0 0 {name=l339 lab=vb}
C {lab_pin.sym} 1800 2890 0 0 {name=l340 lab=vss}
T {holds vb against gate kick} 1740 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 2860 0 0 {name=R5 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 2830 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 2160 2890 0 0 {name=l342 lab=nt1}
C {lab_pin.sym} 2140 2860 0 0 {name=l343 lab=vss}
T {unit, about 28k each} 2100 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 2860 0 0 {name=R6 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 2830 0 0 {name=l344 lab=nt1}
C {lab_pin.sym} 2520 2890 0 0 {name=l345 lab=nt2}
C {lab_pin.sym} 2500 2860 0 0 {name=l346 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3080 0 0 {name=R7 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3050 0 0 {name=l347 lab=nt2}
C {lab_pin.sym} 0 3110 0 0 {name=l348 lab=nt3}
C {lab_pin.sym} -20 3080 0 0 {name=l349 lab=vss}
T {unit, about 28k each} -60 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 3080 0 0 {name=R8 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 3050 0 0 {name=l350 lab=nt3}
C {lab_pin.sym} 360 3110 0 0 {name=l351 lab=nt4}
C {lab_pin.sym} 340 3080 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 3080 0 0 {name=R9 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 3050 0 0 {name=l353 lab=nt4}
C {lab_pin.sym} 720 3110 0 0 {name=l354 lab=vn}
C {lab_pin.sym} 700 3080 0 0 {name=l355 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 3080 0 0 {name=R10 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 3050 0 0 {name=l356 lab=vn}
C {lab_pin.sym} 1080 3110 0 0 {name=l357 lab=nb1}
C {lab_pin.sym} 1060 3080 0 0 {name=l358 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 3080 0 0 {name=R11 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 3050 0 0 {name=l359 lab=nb1}
C {lab_pin.sym} 1440 3110 0 0 {name=l360 lab=vss}
C {lab_pin.sym} 1420 3080 0 0 {name=l361 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3080 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1800 3050 0 0 {name=l362 lab=vn}
C {lab_pin.sym} 1800 3110 0 0 {name=l363 lab=vss}
T {holds vn against gate kick} 1740 3130 0 0 0.2 0.2 {}
