v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib_cp sinks 4 iu (6.4u) into the 4-unit diode m10} -400 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 60 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 120 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 180 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 240 0 0 {name=p5 lab=icp[3:0]}
C {ipin.sym} -400 300 0 0 {name=p6 lab=ib_cp}
C {ipin.sym} -400 360 0 0 {name=p7 lab=ib_amp}
C {opin.sym} -400 420 0 0 {name=p8 lab=out}
C {iopin.sym} -400 480 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 540 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=icp[0]}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=icpb0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {min inverter} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=icpb0}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=icp[0]}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=icp[1]}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=icpb1}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=icpb1}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=icp[1]}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=icp[2]}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=icpb2}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=icpb2}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=icp[2]}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=icp[3]}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=icpb3}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l29 lab=icpb3}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=icp[3]}
C {lab_pin.sym} 380 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M9 W=1 L=0.3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=ps0}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vdd}
T {dummy of code switch} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=M10 W=3 L=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l37 lab=ps0}
C {lab_pin.sym} 340 440 0 0 {name=l38 lab=ib_cp}
C {lab_pin.sym} 380 470 0 1 {name=l39 lab=pk0}
C {lab_pin.sym} 380 440 0 1 {name=l40 lab=vdd}
T {4 units for matching, ib_cp = 4 iu} 300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=M60 W=4 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l41 lab=pk0}
C {lab_pin.sym} 700 440 0 0 {name=l42 lab=pcas}
C {lab_pin.sym} 740 470 0 1 {name=l43 lab=ib_cp}
C {lab_pin.sym} 740 440 0 1 {name=l44 lab=vdd}
T {same vsd as the array} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 440 0 0 {name=M11 W=1 L=0.3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1060 440 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1100 470 0 1 {name=l47 lab=ps1}
C {lab_pin.sym} 1100 440 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=M12 W=3 L=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l49 lab=ps1}
C {lab_pin.sym} 1420 440 0 0 {name=l50 lab=ib_cp}
C {lab_pin.sym} 1460 470 0 1 {name=l51 lab=pk1}
C {lab_pin.sym} 1460 440 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M61 W=4 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l53 lab=pk1}
C {lab_pin.sym} 1780 440 0 0 {name=l54 lab=pcas}
C {lab_pin.sym} 1820 470 0 1 {name=l55 lab=nb}
C {lab_pin.sym} 1820 440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M13 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=nk0}
C {lab_pin.sym} -20 660 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 20 690 0 1 {name=l59 lab=ns0}
C {lab_pin.sym} 20 660 0 1 {name=l60 lab=vss}
T {4 units for matching} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=M62 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l61 lab=nb}
C {lab_pin.sym} 340 660 0 0 {name=l62 lab=ncas}
C {lab_pin.sym} 380 690 0 1 {name=l63 lab=nk0}
C {lab_pin.sym} 380 660 0 1 {name=l64 lab=vss}
T {same vds as the array} 300 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M14 W=1 L=0.3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l65 lab=ns0}
C {lab_pin.sym} 700 660 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 740 690 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 740 660 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M15 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 20 910 0 1 {name=l71 lab=pu0}
C {lab_pin.sym} 20 880 0 1 {name=l72 lab=vdd}
T {0.3 long, low leakage when off at 125 c} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=M16 W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l73 lab=pu0}
C {lab_pin.sym} 340 880 0 0 {name=l74 lab=ib_cp}
C {lab_pin.sym} 380 910 0 1 {name=l75 lab=cu}
C {lab_pin.sym} 380 880 0 1 {name=l76 lab=vdd}
T {always on} 300 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=M17 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 700 880 0 0 {name=l78 lab=icpb0}
C {lab_pin.sym} 740 910 0 1 {name=l79 lab=pu1}
C {lab_pin.sym} 740 880 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=M18 W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l81 lab=pu1}
C {lab_pin.sym} 1060 880 0 0 {name=l82 lab=ib_cp}
C {lab_pin.sym} 1100 910 0 1 {name=l83 lab=cu}
C {lab_pin.sym} 1100 880 0 1 {name=l84 lab=vdd}
T {binary units, 3 um long for output resistance} 1020 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=M19 W=1 L=0.3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1420 880 0 0 {name=l86 lab=icpb1}
C {lab_pin.sym} 1460 910 0 1 {name=l87 lab=pu2}
C {lab_pin.sym} 1460 880 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=M20 W=3 L=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l89 lab=pu2}
C {lab_pin.sym} 1780 880 0 0 {name=l90 lab=ib_cp}
C {lab_pin.sym} 1820 910 0 1 {name=l91 lab=cu}
C {lab_pin.sym} 1820 880 0 1 {name=l92 lab=vdd}
T {bit 1} 1740 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M21 W=1 L=0.3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l94 lab=icpb2}
C {lab_pin.sym} 20 1130 0 1 {name=l95 lab=pu3}
C {lab_pin.sym} 20 1100 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=M22 W=3 L=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l97 lab=pu3}
C {lab_pin.sym} 340 1100 0 0 {name=l98 lab=ib_cp}
C {lab_pin.sym} 380 1130 0 1 {name=l99 lab=cu}
C {lab_pin.sym} 380 1100 0 1 {name=l100 lab=vdd}
T {bit 2} 300 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=M23 W=1 L=0.3 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 700 1100 0 0 {name=l102 lab=icpb3}
C {lab_pin.sym} 740 1130 0 1 {name=l103 lab=pu4}
C {lab_pin.sym} 740 1100 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1100 0 0 {name=M24 W=3 L=3 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l105 lab=pu4}
C {lab_pin.sym} 1060 1100 0 0 {name=l106 lab=ib_cp}
C {lab_pin.sym} 1100 1130 0 1 {name=l107 lab=cu}
C {lab_pin.sym} 1100 1100 0 1 {name=l108 lab=vdd}
T {bit 3} 1020 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M25 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l109 lab=cd}
C {lab_pin.sym} -20 1320 0 0 {name=l110 lab=nb}
C {lab_pin.sym} 20 1350 0 1 {name=l111 lab=nd0}
C {lab_pin.sym} 20 1320 0 1 {name=l112 lab=vss}
T {always on} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=M26 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l113 lab=nd0}
C {lab_pin.sym} 340 1320 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 380 1350 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 380 1320 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=M27 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l117 lab=cd}
C {lab_pin.sym} 700 1320 0 0 {name=l118 lab=nb}
C {lab_pin.sym} 740 1350 0 1 {name=l119 lab=nd1}
C {lab_pin.sym} 740 1320 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=M28 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=l121 lab=nd1}
C {lab_pin.sym} 1060 1320 0 0 {name=l122 lab=icp[0]}
C {lab_pin.sym} 1100 1350 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1100 1320 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=M29 W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l125 lab=cd}
C {lab_pin.sym} 1420 1320 0 0 {name=l126 lab=nb}
C {lab_pin.sym} 1460 1350 0 1 {name=l127 lab=nd2}
C {lab_pin.sym} 1460 1320 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=M30 W=1 L=0.3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l129 lab=nd2}
C {lab_pin.sym} 1780 1320 0 0 {name=l130 lab=icp[1]}
C {lab_pin.sym} 1820 1350 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1820 1320 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M31 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l133 lab=cd}
C {lab_pin.sym} -20 1540 0 0 {name=l134 lab=nb}
C {lab_pin.sym} 20 1570 0 1 {name=l135 lab=nd3}
C {lab_pin.sym} 20 1540 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=M32 W=1 L=0.3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l137 lab=nd3}
C {lab_pin.sym} 340 1540 0 0 {name=l138 lab=icp[2]}
C {lab_pin.sym} 380 1570 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 380 1540 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=M33 W=2 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l141 lab=cd}
C {lab_pin.sym} 700 1540 0 0 {name=l142 lab=nb}
C {lab_pin.sym} 740 1570 0 1 {name=l143 lab=nd4}
C {lab_pin.sym} 740 1540 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1540 0 0 {name=M34 W=1 L=0.3 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l145 lab=nd4}
C {lab_pin.sym} 1060 1540 0 0 {name=l146 lab=icp[3]}
C {lab_pin.sym} 1100 1570 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1100 1540 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M52 W=16 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l149 lab=cu}
C {lab_pin.sym} -20 1760 0 0 {name=l150 lab=pcas}
C {lab_pin.sym} 20 1790 0 1 {name=l151 lab=su}
C {lab_pin.sym} 20 1760 0 1 {name=l152 lab=vdd}
T {shared cascode, sized for 16 units} -60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=M53 W=6 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l153 lab=sd}
C {lab_pin.sym} 340 1760 0 0 {name=l154 lab=ncas}
C {lab_pin.sym} 380 1790 0 1 {name=l155 lab=cd}
C {lab_pin.sym} 380 1760 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M54 W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l158 lab=pcas}
C {lab_pin.sym} 20 2010 0 1 {name=l159 lab=pcas}
C {lab_pin.sym} 20 1980 0 1 {name=l160 lab=vdd}
T {weak diode, source unit vsd about 0.3} -60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1980 0 0 {name=M55 W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1950 0 1 {name=l161 lab=pcas}
C {lab_pin.sym} 340 1980 0 0 {name=l162 lab=ncas}
C {lab_pin.sym} 380 2010 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 380 1980 0 1 {name=l164 lab=vss}
T {fed from ncas, so no start-up loop} 300 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1980 0 0 {name=M57 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1950 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 700 1980 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 740 2010 0 1 {name=l167 lab=pc0}
C {lab_pin.sym} 740 1980 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1980 0 0 {name=M58 W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 1 {name=l169 lab=pc0}
C {lab_pin.sym} 1060 1980 0 0 {name=l170 lab=ib_cp}
C {lab_pin.sym} 1100 2010 0 1 {name=l171 lab=ncas}
C {lab_pin.sym} 1100 1980 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1980 0 0 {name=M59 W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1950 0 1 {name=l173 lab=ncas}
C {lab_pin.sym} 1420 1980 0 0 {name=l174 lab=ncas}
C {lab_pin.sym} 1460 2010 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1460 1980 0 1 {name=l176 lab=vss}
T {weak diode, sink unit vds about 0.3} 1380 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l177 lab=su}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=upb}
C {lab_pin.sym} 20 2230 0 1 {name=l179 lab=out}
C {lab_pin.sym} 20 2200 0 1 {name=l180 lab=vdd}
T {short, small charge} -60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2200 0 0 {name=M36 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2170 0 1 {name=l181 lab=su}
C {lab_pin.sym} 340 2200 0 0 {name=l182 lab=up}
C {lab_pin.sym} 380 2230 0 1 {name=l183 lab=rep}
C {lab_pin.sym} 380 2200 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l185 lab=out}
C {lab_pin.sym} 700 2200 0 0 {name=l186 lab=dn}
C {lab_pin.sym} 740 2230 0 1 {name=l187 lab=sd}
C {lab_pin.sym} 740 2200 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2200 0 0 {name=M38 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2170 0 1 {name=l189 lab=rep}
C {lab_pin.sym} 1060 2200 0 0 {name=l190 lab=dnb}
C {lab_pin.sym} 1100 2230 0 1 {name=l191 lab=sd}
C {lab_pin.sym} 1100 2200 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=M39 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} -20 2420 0 0 {name=l194 lab=ib_amp}
C {lab_pin.sym} 20 2450 0 1 {name=l195 lab=ib_amp}
C {lab_pin.sym} 20 2420 0 1 {name=l196 lab=vdd}
T {5u from bias} -60 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2420 0 0 {name=M40 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2390 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 340 2420 0 0 {name=l198 lab=ib_amp}
C {lab_pin.sym} 380 2450 0 1 {name=l199 lab=tp}
C {lab_pin.sym} 380 2420 0 1 {name=l200 lab=vdd}
T {10u tail} 300 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2420 0 0 {name=M41 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2390 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 700 2420 0 0 {name=l202 lab=ib_amp}
C {lab_pin.sym} 740 2450 0 1 {name=l203 lab=nab}
C {lab_pin.sym} 740 2420 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2420 0 0 {name=M42 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2390 0 1 {name=l205 lab=nab}
C {lab_pin.sym} 1060 2420 0 0 {name=l206 lab=nab}
C {lab_pin.sym} 1100 2450 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1100 2420 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2420 0 0 {name=M43 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2390 0 1 {name=l209 lab=tn}
C {lab_pin.sym} 1420 2420 0 0 {name=l210 lab=nab}
C {lab_pin.sym} 1460 2450 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1460 2420 0 1 {name=l212 lab=vss}
T {10u tail} 1380 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=M44 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l213 lab=da}
C {lab_pin.sym} -20 2640 0 0 {name=l214 lab=out}
C {lab_pin.sym} 20 2670 0 1 {name=l215 lab=tn}
C {lab_pin.sym} 20 2640 0 1 {name=l216 lab=vss}
T {large pair for offset} -60 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2640 0 0 {name=M45 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2610 0 1 {name=l217 lab=rep}
C {lab_pin.sym} 340 2640 0 0 {name=l218 lab=rep}
C {lab_pin.sym} 380 2670 0 1 {name=l219 lab=tn}
C {lab_pin.sym} 380 2640 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2640 0 0 {name=M46 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2610 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 700 2640 0 0 {name=l222 lab=da}
C {lab_pin.sym} 740 2670 0 1 {name=l223 lab=da}
C {lab_pin.sym} 740 2640 0 1 {name=l224 lab=vdd}
T {low vsg keeps the pair saturated at 1.23 v} 660 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2640 0 0 {name=M47 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2610 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1060 2640 0 0 {name=l226 lab=da}
C {lab_pin.sym} 1100 2670 0 1 {name=l227 lab=rep}
C {lab_pin.sym} 1100 2640 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=M48 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l229 lab=tp}
C {lab_pin.sym} -20 2860 0 0 {name=l230 lab=out}
C {lab_pin.sym} 20 2890 0 1 {name=l231 lab=db}
C {lab_pin.sym} 20 2860 0 1 {name=l232 lab=vdd}
T {large pair for offset} -60 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2860 0 0 {name=M49 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2830 0 1 {name=l233 lab=tp}
C {lab_pin.sym} 340 2860 0 0 {name=l234 lab=rep}
C {lab_pin.sym} 380 2890 0 1 {name=l235 lab=rep}
C {lab_pin.sym} 380 2860 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2860 0 0 {name=M50 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2830 0 1 {name=l237 lab=db}
C {lab_pin.sym} 700 2860 0 0 {name=l238 lab=db}
C {lab_pin.sym} 740 2890 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 740 2860 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2860 0 0 {name=M51 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2830 0 1 {name=l241 lab=rep}
C {lab_pin.sym} 1060 2860 0 0 {name=l242 lab=db}
C {lab_pin.sym} 1100 2890 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1100 2860 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2860 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1440 2830 0 0 {name=l245 lab=rep}
C {lab_pin.sym} 1440 2890 0 0 {name=l246 lab=vss}
T {1p, holds rep through long pulses} 1380 2910 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3080 0 0 {name=cw1 m=1 value=12f}
C {lab_pin.sym} 0 3050 0 0 {name=l247 lab=out}
C {lab_pin.sym} 0 3110 0 0 {name=l248 lab=vss}
T {two loads, 50 um} -60 3130 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 3080 0 0 {name=cw2 m=1 value=5f}
C {lab_pin.sym} 360 3050 0 0 {name=l249 lab=rep}
C {lab_pin.sym} 360 3110 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 720 3080 0 0 {name=cw3 m=1 value=2f}
C {lab_pin.sym} 720 3050 0 0 {name=l251 lab=su}
C {lab_pin.sym} 720 3110 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 1080 3080 0 0 {name=cw4 m=1 value=2f}
C {lab_pin.sym} 1080 3050 0 0 {name=l253 lab=sd}
C {lab_pin.sym} 1080 3110 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 1440 3080 0 0 {name=cw5 m=1 value=4f}
C {lab_pin.sym} 1440 3050 0 0 {name=l255 lab=cu}
C {lab_pin.sym} 1440 3110 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 1800 3080 0 0 {name=cw6 m=1 value=4f}
C {lab_pin.sym} 1800 3050 0 0 {name=l257 lab=cd}
C {lab_pin.sym} 1800 3110 0 0 {name=l258 lab=vss}
