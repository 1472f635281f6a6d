v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib_cp = 4 iu, iu = 0.45 vdd / 5 r} -400 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 60 0 0 {name=p2 lab=ib_cp}
C {opin.sym} -400 120 0 0 {name=p3 lab=ib_vco}
C {opin.sym} -400 180 0 0 {name=p4 lab=ib_amp}
C {opin.sym} -400 240 0 0 {name=p5 lab=ib_buf}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {min inverter} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=ng}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {holds core off} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=pg}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=gu}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {holds reference off} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M6 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=ng}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=ng}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=vss}
T {long for mirror accuracy} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=M7 W=2 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l25 lab=pg}
C {lab_pin.sym} 340 220 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 380 250 0 1 {name=l27 lab=rs}
C {lab_pin.sym} 380 220 0 1 {name=l28 lab=vss}
T {k = 4} 300 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 220 0 0 {name=R1 W=0.69 L=28.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 190 0 0 {name=l29 lab=rs}
C {lab_pin.sym} 720 250 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l31 lab=vss}
T {sets 5u core current} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=M8 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1060 220 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 1100 250 0 1 {name=l34 lab=pg}
C {lab_pin.sym} 1100 220 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=M9 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1420 220 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 1460 250 0 1 {name=l38 lab=ng}
C {lab_pin.sym} 1460 220 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=l42 lab=sp}
C {lab_pin.sym} 20 440 0 1 {name=l43 lab=vdd}
T {two in series, very weak pull-up} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=M26 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l44 lab=sp}
C {lab_pin.sym} 340 440 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 380 470 0 1 {name=l46 lab=st}
C {lab_pin.sym} 380 440 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=M11 W=2 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l48 lab=st}
C {lab_pin.sym} 700 440 0 0 {name=l49 lab=ng}
C {lab_pin.sym} 740 470 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 740 440 0 1 {name=l51 lab=vss}
T {4x core, beats pull-up at any real current} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l52 lab=pg}
C {lab_pin.sym} 1060 440 0 0 {name=l53 lab=st}
C {lab_pin.sym} 1100 470 0 1 {name=l54 lab=kick}
C {lab_pin.sym} 1100 440 0 1 {name=l55 lab=vss}
T {kick from pg into ng} 1020 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l56 lab=kick}
C {lab_pin.sym} 1420 440 0 0 {name=l57 lab=en}
C {lab_pin.sym} 1460 470 0 1 {name=l58 lab=ng}
C {lab_pin.sym} 1460 440 0 1 {name=l59 lab=vss}
T {no path while disabled} 1380 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M14 W=2 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l60 lab=ib_vco}
C {lab_pin.sym} -20 660 0 0 {name=l61 lab=ng}
C {lab_pin.sym} 20 690 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l63 lab=vss}
T {20u} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=M15 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l64 lab=ib_amp}
C {lab_pin.sym} 340 660 0 0 {name=l65 lab=ng}
C {lab_pin.sym} 380 690 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 380 660 0 1 {name=l67 lab=vss}
T {5u} 300 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M16 W=2 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l68 lab=ib_buf}
C {lab_pin.sym} 700 660 0 0 {name=l69 lab=ng}
C {lab_pin.sym} 740 690 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 740 660 0 1 {name=l71 lab=vss}
T {10u} 660 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M17 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 20 910 0 1 {name=l74 lab=ltop}
C {lab_pin.sym} 20 880 0 1 {name=l75 lab=vdd}
T {wide, ron under 0.2% of ladder} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 880 0 0 {name=R2 W=0.69 L=106.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 850 0 0 {name=l76 lab=ltop}
C {lab_pin.sym} 360 910 0 0 {name=l77 lab=t1}
C {lab_pin.sym} 340 880 0 0 {name=l78 lab=vss}
T {top units 2.3% longer, k = 0.450} 300 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 880 0 0 {name=R3 W=0.69 L=106.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 850 0 0 {name=l79 lab=t1}
C {lab_pin.sym} 720 910 0 0 {name=l80 lab=t2}
C {lab_pin.sym} 700 880 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 880 0 0 {name=R4 W=0.69 L=106.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 850 0 0 {name=l82 lab=t2}
C {lab_pin.sym} 1080 910 0 0 {name=l83 lab=t3}
C {lab_pin.sym} 1060 880 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 880 0 0 {name=R5 W=0.69 L=106.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 850 0 0 {name=l85 lab=t3}
C {lab_pin.sym} 1440 910 0 0 {name=l86 lab=tap}
C {lab_pin.sym} 1420 880 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 880 0 0 {name=R6 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 850 0 0 {name=l88 lab=tap}
C {lab_pin.sym} 1800 910 0 0 {name=l89 lab=t5}
C {lab_pin.sym} 1780 880 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=R7 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l91 lab=t5}
C {lab_pin.sym} 0 1130 0 0 {name=l92 lab=t6}
C {lab_pin.sym} -20 1100 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 1100 0 0 {name=R8 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1070 0 0 {name=l94 lab=t6}
C {lab_pin.sym} 360 1130 0 0 {name=l95 lab=t7}
C {lab_pin.sym} 340 1100 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1100 0 0 {name=R9 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1070 0 0 {name=l97 lab=t7}
C {lab_pin.sym} 720 1130 0 0 {name=l98 lab=t8}
C {lab_pin.sym} 700 1100 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 1100 0 0 {name=R10 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1070 0 0 {name=l100 lab=t8}
C {lab_pin.sym} 1080 1130 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1060 1100 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=R11 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1290 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 0 1350 0 0 {name=l104 lab=b1}
C {lab_pin.sym} -20 1320 0 0 {name=l105 lab=vss}
T {same unit as lf r1} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1320 0 0 {name=R12 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1290 0 0 {name=l106 lab=b1}
C {lab_pin.sym} 360 1350 0 0 {name=l107 lab=b2}
C {lab_pin.sym} 340 1320 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1320 0 0 {name=R13 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1290 0 0 {name=l109 lab=b2}
C {lab_pin.sym} 720 1350 0 0 {name=l110 lab=b3}
C {lab_pin.sym} 700 1320 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 1320 0 0 {name=R14 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1290 0 0 {name=l112 lab=b3}
C {lab_pin.sym} 1080 1350 0 0 {name=l113 lab=b4}
C {lab_pin.sym} 1060 1320 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1320 0 0 {name=R15 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1290 0 0 {name=l115 lab=b4}
C {lab_pin.sym} 1440 1350 0 0 {name=l116 lab=x}
C {lab_pin.sym} 1420 1320 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M18 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l118 lab=tn}
C {lab_pin.sym} -20 1540 0 0 {name=l119 lab=ng}
C {lab_pin.sym} 20 1570 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l121 lab=vss}
T {5u tail} -60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=M19 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l122 lab=da}
C {lab_pin.sym} 340 1540 0 0 {name=l123 lab=x}
C {lab_pin.sym} 380 1570 0 1 {name=l124 lab=sa}
C {lab_pin.sym} 380 1540 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=M20 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l126 lab=gu}
C {lab_pin.sym} 700 1540 0 0 {name=l127 lab=tap}
C {lab_pin.sym} 740 1570 0 1 {name=l128 lab=sb}
C {lab_pin.sym} 740 1540 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 1540 0 0 {name=R16 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1510 0 0 {name=l130 lab=sa}
C {lab_pin.sym} 1080 1570 0 0 {name=l131 lab=tn}
C {lab_pin.sym} 1060 1540 0 0 {name=l132 lab=vss}
T {degeneration, lowers loop bandwidth at full slew current} 1020 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1540 0 0 {name=R17 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1510 0 0 {name=l133 lab=sb}
C {lab_pin.sym} 1440 1570 0 0 {name=l134 lab=tn}
C {lab_pin.sym} 1420 1540 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=M21 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1780 1540 0 0 {name=l137 lab=da}
C {lab_pin.sym} 1820 1570 0 1 {name=l138 lab=da}
C {lab_pin.sym} 1820 1540 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M22 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l141 lab=da}
C {lab_pin.sym} 20 1790 0 1 {name=l142 lab=gu}
C {lab_pin.sym} 20 1760 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 1760 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 340 1760 0 0 {name=l145 lab=en}
C {lab_pin.sym} 380 1790 0 1 {name=l146 lab=da}
C {lab_pin.sym} 380 1760 0 1 {name=l147 lab=vdd}
T {load off when disabled} 300 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1760 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 720 1730 0 0 {name=l148 lab=gu}
C {lab_pin.sym} 720 1790 0 0 {name=l149 lab=cz}
T {miller, across the pass device} 660 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1760 0 0 {name=R18 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1730 0 0 {name=l150 lab=cz}
C {lab_pin.sym} 1080 1790 0 0 {name=l151 lab=x}
C {lab_pin.sym} 1060 1760 0 0 {name=l152 lab=vss}
T {nulls the right-half-plane zero} 1020 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=M23 W=1 L=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l153 lab=x}
C {lab_pin.sym} -20 1980 0 0 {name=l154 lab=gu}
C {lab_pin.sym} 20 2010 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l156 lab=vss}
T {5 units, 8u} -60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1980 0 0 {name=M24 W=1 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1950 0 1 {name=l157 lab=ib_cp}
C {lab_pin.sym} 340 1980 0 0 {name=l158 lab=gu}
C {lab_pin.sym} 380 2010 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 380 1980 0 1 {name=l160 lab=vss}
T {ib_cp = 4 iu = 6.4u} 300 2030 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2200 0 0 {name=cw1 m=1 value=21f}
C {lab_pin.sym} 0 2170 0 0 {name=l161 lab=ib_cp}
C {lab_pin.sym} 0 2230 0 0 {name=l162 lab=vss}
T {100 um to consumer} -60 2250 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 2200 0 0 {name=cw2 m=1 value=21f}
C {lab_pin.sym} 360 2170 0 0 {name=l163 lab=ib_vco}
C {lab_pin.sym} 360 2230 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 720 2200 0 0 {name=cw3 m=1 value=21f}
C {lab_pin.sym} 720 2170 0 0 {name=l165 lab=ib_amp}
C {lab_pin.sym} 720 2230 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 1080 2200 0 0 {name=cw4 m=1 value=21f}
C {lab_pin.sym} 1080 2170 0 0 {name=l167 lab=ib_buf}
C {lab_pin.sym} 1080 2230 0 0 {name=l168 lab=vss}
