v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 60 0 0 {name=p2 lab=band[3:0]}
C {ipin.sym} -400 120 0 0 {name=p3 lab=bias_en}
C {ipin.sym} -400 150 0 0 {name=p8 lab=en}
C {ipin.sym} -400 170 0 0 {name=p9 lab=por}
C {iopin.sym} -400 180 0 0 {name=p4 lab=ib_vco}
C {opin.sym} -400 240 0 0 {name=p5 lab=out}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=mpen W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static, minimum size} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=mnen W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=mpb0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=band[0]}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=bandb0}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=mnb0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=bandb0}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=band[0]}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=mpb1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=band[1]}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=bandb1}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=mnb1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=bandb1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=band[1]}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=mpb2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=band[2]}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=bandb2}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=mnb2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=bandb2}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=band[2]}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=mpb3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2860 0 0 0 {name=l34 lab=band[3]}
C {lab_pin.sym} 2900 30 0 1 {name=l35 lab=bandb3}
C {lab_pin.sym} 2900 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3240 0 0 0 {name=mnb3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l37 lab=bandb3}
C {lab_pin.sym} 3220 0 0 0 {name=l38 lab=band[3]}
C {lab_pin.sym} 3260 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3260 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=mnbe W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l41 lab=ibg}
C {lab_pin.sym} -20 220 0 0 {name=l42 lab=bias_en}
C {lab_pin.sym} 20 250 0 1 {name=l43 lab=ib_vco}
C {lab_pin.sym} 20 220 0 1 {name=l44 lab=vss}
T {enable switch, nmos as ibg sits low} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=mpb W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 340 220 0 0 {name=l46 lab=ibg}
C {lab_pin.sym} 380 250 0 1 {name=l47 lab=ibg}
C {lab_pin.sym} 380 220 0 1 {name=l48 lab=vdd}
T {mirror input, 5 ua/um} 300 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=mpbo W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 700 220 0 0 {name=l50 lab=bias_en}
C {lab_pin.sym} 740 250 0 1 {name=l51 lab=ibg}
C {lab_pin.sym} 740 220 0 1 {name=l52 lab=vdd}
T {holds floor mirror off} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=mpf W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1060 220 0 0 {name=l54 lab=ibf}
C {lab_pin.sym} 1100 250 0 1 {name=l55 lab=pf}
C {lab_pin.sym} 1100 220 0 1 {name=l56 lab=vdd}
T {floor, 10x ib_vco} 1020 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=mpfe W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l57 lab=pf}
C {lab_pin.sym} 1420 220 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 1460 250 0 1 {name=l59 lab=vbn}
C {lab_pin.sym} 1460 220 0 1 {name=l60 lab=vdd}
T {enable switch, low drop} 1380 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=mvi W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l61 lab=vpi}
C {lab_pin.sym} 1780 220 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 1820 250 0 1 {name=l63 lab=vr}
C {lab_pin.sym} 1820 220 0 1 {name=l64 lab=vss}
T {wide so vgs stays near vth} 1740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 220 0 0 {name=rvi W=1 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 190 0 0 {name=l65 lab=vr}
C {lab_pin.sym} 2160 250 0 0 {name=l66 lab=vre}
C {lab_pin.sym} 2140 220 0 0 {name=l67 lab=vss}
T {degeneration sets gain, linear over window} 2100 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 220 0 0 {name=mvie W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l68 lab=vre}
C {lab_pin.sym} 2500 220 0 0 {name=l69 lab=en}
C {lab_pin.sym} 2540 250 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2540 220 0 1 {name=l71 lab=vss}
T {enable switch, low drop} 2460 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 220 0 0 {name=mpi W=16 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 190 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2860 220 0 0 {name=l73 lab=vpi}
C {lab_pin.sym} 2900 250 0 1 {name=l74 lab=vpi}
C {lab_pin.sym} 2900 220 0 1 {name=l75 lab=vdd}
T {low density for drain headroom} 2820 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 220 0 0 {name=mpi2 W=16 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 190 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 3220 220 0 0 {name=l77 lab=vpi}
C {lab_pin.sym} 3260 250 0 1 {name=l78 lab=vbn}
C {lab_pin.sym} 3260 220 0 1 {name=l79 lab=vdd}
T {v-i current into vbn} 3180 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=mpio W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l81 lab=en}
C {lab_pin.sym} 20 470 0 1 {name=l82 lab=vpi}
C {lab_pin.sym} 20 440 0 1 {name=l83 lab=vdd}
T {holds vpi at vdd when off} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=mnn W=21.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l84 lab=vbn}
C {lab_pin.sym} 340 440 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 380 470 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 380 440 0 1 {name=l87 lab=vss}
T {matches starving nmos} 300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=mnno W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l88 lab=vbn}
C {lab_pin.sym} 700 440 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 740 470 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 740 440 0 1 {name=l91 lab=vss}
T {holds vbn low when off} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=mnp W=21 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l92 lab=vbp}
C {lab_pin.sym} 1060 440 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 1100 470 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1100 440 0 1 {name=l95 lab=vss}
T {copies vbn current to vbp} 1020 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=mdp W=28 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1420 440 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} 1460 470 0 1 {name=l98 lab=vbp}
C {lab_pin.sym} 1460 440 0 1 {name=l99 lab=vdd}
T {matches starving pmos} 1380 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=mdpo W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1780 440 0 0 {name=l101 lab=en}
C {lab_pin.sym} 1820 470 0 1 {name=l102 lab=vbp}
C {lab_pin.sym} 1820 440 0 1 {name=l103 lab=vdd}
T {holds vbp at vdd when off} 1740 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 2160 440 0 0 {name=cwvbp m=1 value=10f}
C {lab_pin.sym} 2160 410 0 0 {name=l104 lab=vbp}
C {lab_pin.sym} 2160 470 0 0 {name=l105 lab=vss}
C {devices/capa.sym} 2520 440 0 0 {name=cwvbn m=1 value=10f}
C {lab_pin.sym} 2520 410 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 2520 470 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 440 0 0 {name=msp1 W=112 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 410 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 2860 440 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 2900 470 0 1 {name=l110 lab=sp1}
C {lab_pin.sym} 2900 440 0 1 {name=l111 lab=vdd}
T {2x min length for flicker, 4x vbp diode} 2820 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 440 0 0 {name=mip1 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 410 0 1 {name=l112 lab=sp1}
C {lab_pin.sym} 3220 440 0 0 {name=l113 lab=n3}
C {lab_pin.sym} 3260 470 0 1 {name=l114 lab=n1}
C {lab_pin.sym} 3260 440 0 1 {name=l115 lab=vdd}
T {switch only, min length for edge rate} 3180 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=min1 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l116 lab=n1}
C {lab_pin.sym} -20 660 0 0 {name=l117 lab=n3}
C {lab_pin.sym} 20 690 0 1 {name=l118 lab=sn1}
C {lab_pin.sym} 20 660 0 1 {name=l119 lab=vss}
T {switch only, min length for edge rate} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=msn1 W=40 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l120 lab=sn1}
C {lab_pin.sym} 340 660 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 380 690 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 380 660 0 1 {name=l123 lab=vss}
T {2x min length for flicker, 4x vbn diode} 300 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 660 0 0 {name=cf1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 720 630 0 0 {name=l124 lab=n1}
C {lab_pin.sym} 720 690 0 0 {name=l125 lab=vss}
T {fixed load sets band 15 speed} 660 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 660 0 0 {name=cb10 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1080 630 0 0 {name=l126 lab=n1}
C {lab_pin.sym} 1080 690 0 0 {name=l127 lab=bk10}
T {binary bank, band 0 below 640 mhz at fast} 1020 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=msw10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l128 lab=bk10}
C {lab_pin.sym} 1420 660 0 0 {name=l129 lab=bandb0}
C {lab_pin.sym} 1460 690 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1460 660 0 1 {name=l131 lab=vss}
T {ron x c well below a period} 1380 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 660 0 0 {name=cb11 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1800 630 0 0 {name=l132 lab=n1}
C {lab_pin.sym} 1800 690 0 0 {name=l133 lab=bk11}
T {binary bank, band 0 below 640 mhz at fast} 1740 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 660 0 0 {name=msw11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 630 0 1 {name=l134 lab=bk11}
C {lab_pin.sym} 2140 660 0 0 {name=l135 lab=bandb1}
C {lab_pin.sym} 2180 690 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2180 660 0 1 {name=l137 lab=vss}
T {ron x c well below a period} 2100 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 660 0 0 {name=cb12 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 2520 630 0 0 {name=l138 lab=n1}
C {lab_pin.sym} 2520 690 0 0 {name=l139 lab=bk12}
T {binary bank, band 0 below 640 mhz at fast} 2460 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 660 0 0 {name=msw12 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 630 0 1 {name=l140 lab=bk12}
C {lab_pin.sym} 2860 660 0 0 {name=l141 lab=bandb2}
C {lab_pin.sym} 2900 690 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2900 660 0 1 {name=l143 lab=vss}
T {ron x c well below a period} 2820 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 660 0 0 {name=cb13 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 3240 630 0 0 {name=l144 lab=n1}
C {lab_pin.sym} 3240 690 0 0 {name=l145 lab=bk13}
T {binary bank, band 0 below 640 mhz at fast} 3180 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=msw13 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l146 lab=bk13}
C {lab_pin.sym} -20 880 0 0 {name=l147 lab=bandb3}
C {lab_pin.sym} 20 910 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l149 lab=vss}
T {ron x c well below a period} -60 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 880 0 0 {name=cwn1 m=1 value=6f}
C {lab_pin.sym} 360 850 0 0 {name=l150 lab=n1}
C {lab_pin.sym} 360 910 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=msp2 W=112 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 700 880 0 0 {name=l153 lab=vbp}
C {lab_pin.sym} 740 910 0 1 {name=l154 lab=sp2}
C {lab_pin.sym} 740 880 0 1 {name=l155 lab=vdd}
T {2x min length for flicker, 4x vbp diode} 660 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=mip2 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l156 lab=sp2}
C {lab_pin.sym} 1060 880 0 0 {name=l157 lab=n1}
C {lab_pin.sym} 1100 910 0 1 {name=l158 lab=n2}
C {lab_pin.sym} 1100 880 0 1 {name=l159 lab=vdd}
T {switch only, min length for edge rate} 1020 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=min2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l160 lab=n2}
C {lab_pin.sym} 1420 880 0 0 {name=l161 lab=n1}
C {lab_pin.sym} 1460 910 0 1 {name=l162 lab=sn2}
C {lab_pin.sym} 1460 880 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=msn2 W=40 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l164 lab=sn2}
C {lab_pin.sym} 1780 880 0 0 {name=l165 lab=vbn}
C {lab_pin.sym} 1820 910 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1820 880 0 1 {name=l167 lab=vss}
T {2x min length for flicker, 4x vbn diode} 1740 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 880 0 0 {name=cf2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 2160 850 0 0 {name=l168 lab=n2}
C {lab_pin.sym} 2160 910 0 0 {name=l169 lab=vss}
T {fixed load sets band 15 speed} 2100 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 880 0 0 {name=cb20 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 2520 850 0 0 {name=l170 lab=n2}
C {lab_pin.sym} 2520 910 0 0 {name=l171 lab=bk20}
T {binary bank, band 0 below 640 mhz at fast} 2460 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 880 0 0 {name=msw20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 850 0 1 {name=l172 lab=bk20}
C {lab_pin.sym} 2860 880 0 0 {name=l173 lab=bandb0}
C {lab_pin.sym} 2900 910 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 2900 880 0 1 {name=l175 lab=vss}
T {ron x c well below a period} 2820 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 880 0 0 {name=cb21 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 3240 850 0 0 {name=l176 lab=n2}
C {lab_pin.sym} 3240 910 0 0 {name=l177 lab=bk21}
T {binary bank, band 0 below 640 mhz at fast} 3180 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=msw21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l178 lab=bk21}
C {lab_pin.sym} -20 1100 0 0 {name=l179 lab=bandb1}
C {lab_pin.sym} 20 1130 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l181 lab=vss}
T {ron x c well below a period} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1100 0 0 {name=cb22 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 360 1070 0 0 {name=l182 lab=n2}
C {lab_pin.sym} 360 1130 0 0 {name=l183 lab=bk22}
T {binary bank, band 0 below 640 mhz at fast} 300 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=msw22 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l184 lab=bk22}
C {lab_pin.sym} 700 1100 0 0 {name=l185 lab=bandb2}
C {lab_pin.sym} 740 1130 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 740 1100 0 1 {name=l187 lab=vss}
T {ron x c well below a period} 660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1100 0 0 {name=cb23 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1080 1070 0 0 {name=l188 lab=n2}
C {lab_pin.sym} 1080 1130 0 0 {name=l189 lab=bk23}
T {binary bank, band 0 below 640 mhz at fast} 1020 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=msw23 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l190 lab=bk23}
C {lab_pin.sym} 1420 1100 0 0 {name=l191 lab=bandb3}
C {lab_pin.sym} 1460 1130 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 1460 1100 0 1 {name=l193 lab=vss}
T {ron x c well below a period} 1380 1150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1100 0 0 {name=cwn2 m=1 value=6f}
C {lab_pin.sym} 1800 1070 0 0 {name=l194 lab=n2}
C {lab_pin.sym} 1800 1130 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1100 0 0 {name=msp3 W=112 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1070 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 2140 1100 0 0 {name=l197 lab=vbp}
C {lab_pin.sym} 2180 1130 0 1 {name=l198 lab=sp3}
C {lab_pin.sym} 2180 1100 0 1 {name=l199 lab=vdd}
T {2x min length for flicker, 4x vbp diode} 2100 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1100 0 0 {name=mip3 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1070 0 1 {name=l200 lab=sp3}
C {lab_pin.sym} 2500 1100 0 0 {name=l201 lab=n2}
C {lab_pin.sym} 2540 1130 0 1 {name=l202 lab=n3}
C {lab_pin.sym} 2540 1100 0 1 {name=l203 lab=vdd}
T {switch only, min length for edge rate} 2460 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1100 0 0 {name=min3 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1070 0 1 {name=l204 lab=n3}
C {lab_pin.sym} 2860 1100 0 0 {name=l205 lab=n2}
C {lab_pin.sym} 2900 1130 0 1 {name=l206 lab=sn3}
C {lab_pin.sym} 2900 1100 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1100 0 0 {name=msn3 W=40 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 1070 0 1 {name=l208 lab=sn3}
C {lab_pin.sym} 3220 1100 0 0 {name=l209 lab=vbn}
C {lab_pin.sym} 3260 1130 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 3260 1100 0 1 {name=l211 lab=vss}
T {2x min length for flicker, 4x vbn diode} 3180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=cf3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 0 1290 0 0 {name=l212 lab=n3}
C {lab_pin.sym} 0 1350 0 0 {name=l213 lab=vss}
T {fixed load sets band 15 speed} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1320 0 0 {name=cb30 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 360 1290 0 0 {name=l214 lab=n3}
C {lab_pin.sym} 360 1350 0 0 {name=l215 lab=bk30}
T {binary bank, band 0 below 640 mhz at fast} 300 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=msw30 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l216 lab=bk30}
C {lab_pin.sym} 700 1320 0 0 {name=l217 lab=bandb0}
C {lab_pin.sym} 740 1350 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 740 1320 0 1 {name=l219 lab=vss}
T {ron x c well below a period} 660 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1320 0 0 {name=cb31 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1080 1290 0 0 {name=l220 lab=n3}
C {lab_pin.sym} 1080 1350 0 0 {name=l221 lab=bk31}
T {binary bank, band 0 below 640 mhz at fast} 1020 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=msw31 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l222 lab=bk31}
C {lab_pin.sym} 1420 1320 0 0 {name=l223 lab=bandb1}
C {lab_pin.sym} 1460 1350 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 1460 1320 0 1 {name=l225 lab=vss}
T {ron x c well below a period} 1380 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1320 0 0 {name=cb32 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1800 1290 0 0 {name=l226 lab=n3}
C {lab_pin.sym} 1800 1350 0 0 {name=l227 lab=bk32}
T {binary bank, band 0 below 640 mhz at fast} 1740 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1320 0 0 {name=msw32 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1290 0 1 {name=l228 lab=bk32}
C {lab_pin.sym} 2140 1320 0 0 {name=l229 lab=bandb2}
C {lab_pin.sym} 2180 1350 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2180 1320 0 1 {name=l231 lab=vss}
T {ron x c well below a period} 2100 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1320 0 0 {name=cb33 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 2520 1290 0 0 {name=l232 lab=n3}
C {lab_pin.sym} 2520 1350 0 0 {name=l233 lab=bk33}
T {binary bank, band 0 below 640 mhz at fast} 2460 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1320 0 0 {name=msw33 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1290 0 1 {name=l234 lab=bk33}
C {lab_pin.sym} 2860 1320 0 0 {name=l235 lab=bandb3}
C {lab_pin.sym} 2900 1350 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 2900 1320 0 1 {name=l237 lab=vss}
T {ron x c well below a period} 2820 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 1320 0 0 {name=cwn3 m=1 value=6f}
C {lab_pin.sym} 3240 1290 0 0 {name=l238 lab=n3}
C {lab_pin.sym} 3240 1350 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=mstop W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l240 lab=n3}
C {lab_pin.sym} -20 1540 0 0 {name=l241 lab=enb}
C {lab_pin.sym} 20 1570 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l243 lab=vss}
T {parks the ring when off} -60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1540 0 0 {name=mpark1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 340 1540 0 0 {name=l245 lab=en}
C {lab_pin.sym} 380 1570 0 1 {name=l246 lab=n1}
C {lab_pin.sym} 380 1540 0 1 {name=l247 lab=vdd}
T {parks n1 high so no gate floats} 300 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=mpark2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l248 lab=n2}
C {lab_pin.sym} 700 1540 0 0 {name=l249 lab=enb}
C {lab_pin.sym} 740 1570 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 740 1540 0 1 {name=l251 lab=vss}
T {parks n2 low so no gate floats} 660 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1540 0 0 {name=mps1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 1060 1540 0 0 {name=l253 lab=n3}
C {lab_pin.sym} 1100 1570 0 1 {name=l254 lab=s1}
C {lab_pin.sym} 1100 1540 0 1 {name=l255 lab=vdd}
T {squares the slow ring edge} 1020 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1540 0 0 {name=mns1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 1 {name=l256 lab=s1}
C {lab_pin.sym} 1420 1540 0 0 {name=l257 lab=n3}
C {lab_pin.sym} 1460 1570 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1460 1540 0 1 {name=l259 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=mpd1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 1780 1540 0 0 {name=l261 lab=n1}
C {lab_pin.sym} 1820 1570 0 1 {name=l262 lab=d1}
C {lab_pin.sym} 1820 1540 0 1 {name=l263 lab=vdd}
T {dummy load for symmetry} 1740 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1540 0 0 {name=mnd1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1510 0 1 {name=l264 lab=d1}
C {lab_pin.sym} 2140 1540 0 0 {name=l265 lab=n1}
C {lab_pin.sym} 2180 1570 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 2180 1540 0 1 {name=l267 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1540 0 0 {name=mpd2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1510 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 2500 1540 0 0 {name=l269 lab=n2}
C {lab_pin.sym} 2540 1570 0 1 {name=l270 lab=d2}
C {lab_pin.sym} 2540 1540 0 1 {name=l271 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1540 0 0 {name=mnd2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1510 0 1 {name=l272 lab=d2}
C {lab_pin.sym} 2860 1540 0 0 {name=l273 lab=n2}
C {lab_pin.sym} 2900 1570 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 2900 1540 0 1 {name=l275 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3240 1540 0 0 {name=mps2 W=8.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 1510 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 3220 1540 0 0 {name=l277 lab=s1}
C {lab_pin.sym} 3260 1570 0 1 {name=l278 lab=out}
C {lab_pin.sym} 3260 1540 0 1 {name=l279 lab=vdd}
T {pull-up sized for 50% duty at clk_out} 3180 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=mns2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l280 lab=out}
C {lab_pin.sym} -20 1760 0 0 {name=l281 lab=s1}
C {lab_pin.sym} 20 1790 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l283 lab=vss}
T {pull-up sized for 50% duty at clk_out} -60 1810 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1760 0 0 {name=cwout m=1 value=12f}
C {lab_pin.sym} 360 1730 0 0 {name=l284 lab=out}
C {lab_pin.sym} 360 1790 0 0 {name=l285 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=rfl W=0.35 L=3215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 0 {name=l301 lab=ibg}
C {lab_pin.sym} 0 2030 0 0 {name=l302 lab=ibf}
C {lab_pin.sym} -20 2000 0 0 {name=l303 lab=vss}
T {floor filter, 3.2 Mohm} -60 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2000 0 0 {name=cfl model=cap_mim_m3_1 W=30 L=27.5 MF=6 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 360 1970 0 0 {name=l304 lab=ibf}
C {lab_pin.sym} 360 2030 0 0 {name=l305 lab=vdd}
T {10 pF to vdd, 5 kHz} 300 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2000 0 0 {name=mpfp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1970 0 1 {name=l306 lab=ibg}
C {lab_pin.sym} 700 2000 0 0 {name=l307 lab=porb}
C {lab_pin.sym} 740 2030 0 1 {name=l308 lab=ibf}
C {lab_pin.sym} 740 2000 0 1 {name=l309 lab=vdd}
T {filter bypass while por} 660 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2000 0 0 {name=mnfp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1970 0 1 {name=l310 lab=ibf}
C {lab_pin.sym} 1060 2000 0 0 {name=l311 lab=por}
C {lab_pin.sym} 1100 2030 0 1 {name=l312 lab=ibg}
C {lab_pin.sym} 1100 2000 0 1 {name=l313 lab=vss}
T {filter bypass while por} 1020 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2000 0 0 {name=mpor W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 1420 2000 0 0 {name=l315 lab=por}
C {lab_pin.sym} 1460 2030 0 1 {name=l316 lab=porb}
C {lab_pin.sym} 1460 2000 0 1 {name=l317 lab=vdd}
T {por inverter} 1380 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=mnor W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l318 lab=porb}
C {lab_pin.sym} 1780 2000 0 0 {name=l319 lab=por}
C {lab_pin.sym} 1820 2030 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 1820 2000 0 1 {name=l321 lab=vss}
T {por inverter} 1740 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 2000 0 0 {name=rmt W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 1970 0 0 {name=l322 lab=vmid}
C {lab_pin.sym} 2160 2030 0 0 {name=l323 lab=dtop}
C {lab_pin.sym} 2140 2000 0 0 {name=l324 lab=vss}
T {mid-supply divider} 2100 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 2000 0 0 {name=rmb W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 1970 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 2520 2030 0 0 {name=l326 lab=vmid}
C {lab_pin.sym} 2500 2000 0 0 {name=l327 lab=vss}
T {mid-supply divider} 2460 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 2000 0 0 {name=mpmid W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1970 0 1 {name=l328 lab=vdd}
C {lab_pin.sym} 2860 2000 0 0 {name=l329 lab=bias_enb}
C {lab_pin.sym} 2900 2030 0 1 {name=l330 lab=dtop}
C {lab_pin.sym} 2900 2000 0 1 {name=l331 lab=vdd}
T {divider off with bias_en} 2820 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2220 0 0 {name=rt10[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2190 0 0 {name=l332 lab=t10[14:0],vmid}
C {lab_pin.sym} 0 2250 0 0 {name=l333 lab=bk10,t10[14:0]}
C {lab_pin.sym} -20 2220 0 0 {name=l334 lab=vss}
T {plate tie, 16 x 62.7 kohm} -60 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 2220 0 0 {name=rt11[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 2190 0 0 {name=l335 lab=t11[14:0],vmid}
C {lab_pin.sym} 360 2250 0 0 {name=l336 lab=bk11,t11[14:0]}
C {lab_pin.sym} 340 2220 0 0 {name=l337 lab=vss}
T {plate tie, 16 x 62.7 kohm} 300 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 2220 0 0 {name=rt12[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 2190 0 0 {name=l338 lab=t12[14:0],vmid}
C {lab_pin.sym} 720 2250 0 0 {name=l339 lab=bk12,t12[14:0]}
C {lab_pin.sym} 700 2220 0 0 {name=l340 lab=vss}
T {plate tie, 16 x 62.7 kohm} 660 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 2220 0 0 {name=rt13[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 2190 0 0 {name=l341 lab=t13[14:0],vmid}
C {lab_pin.sym} 1080 2250 0 0 {name=l342 lab=bk13,t13[14:0]}
C {lab_pin.sym} 1060 2220 0 0 {name=l343 lab=vss}
T {plate tie, 16 x 62.7 kohm} 1020 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 2220 0 0 {name=rt20[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 2190 0 0 {name=l344 lab=t20[14:0],vmid}
C {lab_pin.sym} 1440 2250 0 0 {name=l345 lab=bk20,t20[14:0]}
C {lab_pin.sym} 1420 2220 0 0 {name=l346 lab=vss}
T {plate tie, 16 x 62.7 kohm} 1380 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2220 0 0 {name=rt21[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2190 0 0 {name=l347 lab=t21[14:0],vmid}
C {lab_pin.sym} 1800 2250 0 0 {name=l348 lab=bk21,t21[14:0]}
C {lab_pin.sym} 1780 2220 0 0 {name=l349 lab=vss}
T {plate tie, 16 x 62.7 kohm} 1740 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 2220 0 0 {name=rt22[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 2190 0 0 {name=l350 lab=t22[14:0],vmid}
C {lab_pin.sym} 2160 2250 0 0 {name=l351 lab=bk22,t22[14:0]}
C {lab_pin.sym} 2140 2220 0 0 {name=l352 lab=vss}
T {plate tie, 16 x 62.7 kohm} 2100 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 2220 0 0 {name=rt23[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 2190 0 0 {name=l353 lab=t23[14:0],vmid}
C {lab_pin.sym} 2520 2250 0 0 {name=l354 lab=bk23,t23[14:0]}
C {lab_pin.sym} 2500 2220 0 0 {name=l355 lab=vss}
T {plate tie, 16 x 62.7 kohm} 2460 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 2220 0 0 {name=rt30[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 2190 0 0 {name=l356 lab=t30[14:0],vmid}
C {lab_pin.sym} 2880 2250 0 0 {name=l357 lab=bk30,t30[14:0]}
C {lab_pin.sym} 2860 2220 0 0 {name=l358 lab=vss}
T {plate tie, 16 x 62.7 kohm} 2820 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 2220 0 0 {name=rt31[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 2190 0 0 {name=l359 lab=t31[14:0],vmid}
C {lab_pin.sym} 3240 2250 0 0 {name=l360 lab=bk31,t31[14:0]}
C {lab_pin.sym} 3220 2220 0 0 {name=l361 lab=vss}
T {plate tie, 16 x 62.7 kohm} 3180 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2440 0 0 {name=rt32[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2410 0 0 {name=l362 lab=t32[14:0],vmid}
C {lab_pin.sym} 0 2470 0 0 {name=l363 lab=bk32,t32[14:0]}
C {lab_pin.sym} -20 2440 0 0 {name=l364 lab=vss}
T {plate tie, 16 x 62.7 kohm} -60 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 2440 0 0 {name=rt33[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 2410 0 0 {name=l365 lab=t33[14:0],vmid}
C {lab_pin.sym} 360 2470 0 0 {name=l366 lab=bk33,t33[14:0]}
C {lab_pin.sym} 340 2440 0 0 {name=l367 lab=vss}
T {plate tie, 16 x 62.7 kohm} 300 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 2000 0 0 {name=mpbi W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 1970 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} 3220 2000 0 0 {name=l902 lab=bias_en}
C {lab_pin.sym} 3260 2030 0 1 {name=l903 lab=bias_enb}
C {lab_pin.sym} 3260 2000 0 1 {name=l904 lab=vdd}
T {bias_en inverter} 3180 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2000 0 0 {name=mnbi W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1970 0 1 {name=l905 lab=bias_enb}
C {lab_pin.sym} 3580 2000 0 0 {name=l906 lab=bias_en}
C {lab_pin.sym} 3620 2030 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 3620 2000 0 1 {name=l908 lab=vss}
T {bias_en inverter} 3540 2050 0 0 0.2 0.2 {}
