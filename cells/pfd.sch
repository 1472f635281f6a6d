v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up flip-flop} -200 -400 0 0 0.4 0.4 {}
T {M1, M2 W 0.84/0.42, minimum size:
the local clock phase clkb_u.
ref carries 9 fF (5 gates, 20 um
from the pin), clkb_u 4 fF (3 gates)} -60 380 0 0 0.2 0.2 {}
T {M8 to M11, minimum size:
the master keeper and its
switch only hold x_u} 500 380 0 0 0.2 0.2 {}
T {M3 W 0.42: d is tied high, so x_u only
needs a minimum-size precharge. M4, M5
W 0.84. M6, M7 W 0.84, twice minimum
because they are in series} 1060 380 0 0 0.2 0.2 {}
T {M12, M13 W 0.84, twice
minimum for a fast clock
to q} 1780 380 0 0 0.2 0.2 {}
T {M14, M15 W 2, 2.4 times minimum,
because the series pair sets the
rise of q_u. M16, M17 W 1.68, so r
pulls q_u low fast} 2300 380 0 0 0.2 0.2 {}
T {M18 to M21, minimum size: the
slave keeper and its switch.
q_u carries 5 fF (4 gates, 5 um)} 2860 380 0 0 0.2 0.2 {}
T {M22, M23 minimum, the first of two. M24, M25 W 2/1 and M28, M29 W 2/1
drive the pump switch gates, 5 fF each (1 gate, 20 um to the pump).
M26 and M27 are always on and stand in for one inverter delay,
so upb switches with up} 3700 380 0 0 0.2 0.2 {}
T {down flip-flop} -200 640 0 0 0.4 0.4 {}
T {The down flip-flop has the sizes and wire loads of the up flip-flop, with div for ref.} -60 1380 0 0 0.2 0.2 {}
T {reset AND and its delay} -200 1600 0 0 0.4 0.4 {}
T {enable} 1380 1600 0 0 0.4 0.4 {}
T {delay bias} 2280 1600 0 0 0.4 0.4 {}
T {M59, M60 W 0.84. M61, M62 W 1.68, doubled
because they are in series, so the AND is fast.
M63, M64 W 1.68/0.84 drive the starved
stage} -60 2380 0 0 0.2 0.2 {}
T {M65 W 1.68 releases the reset fast. M66 W 1.68 switches
above M67 (W 9 L 0.15), which mirrors the diode M75 at about
100 uA. M68 W 1 L 0.7 is a gate capacitor on s1. Short
starving devices keep net8 small, so s1 ramps through the
NAND's threshold instead of sharing its charge with net8
and leaving M69 near threshold at ss and -40 C.
s1 carries 2 fF} 860 2380 0 0 0.2 0.2 {}
T {r = NAND of s1 and en. en low holds r high,
so both flip-flops stay reset. M69 to M72
W 1.68: r drives both flip-flops, 5 fF (3 gates,
10 um). M73, M74 W 1.68/0.84 drive rb to the
two master gates, 4 fF} 1460 1650 0 0 0.2 0.2 {}
T {R1 to R4 about 27 kOhm each: 9 uA into
the diode M75 (W 1 L 0.15, the length of
its mirror), vb = 0.79 V at tt. C1 holds
vb against gate kick} 2280 1650 0 0 0.2 0.2 {}
C {ipin.sym} -200 80 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 1080 0 0 {name=p2 lab=div}
C {ipin.sym} -200 1940 0 0 {name=p3 lab=en}
C {opin.sym} 4200 80 0 0 {name=p4 lab=up}
C {opin.sym} 5020 80 0 0 {name=p5 lab=upb}
C {opin.sym} 4200 1080 0 0 {name=p6 lab=dn}
C {opin.sym} 5020 1080 0 0 {name=p7 lab=dnb}
C {iopin.sym} -300 -100 0 1 {name=p8 lab=vdd}
C {iopin.sym} -300 2340 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 100 0 0 0 {name=M1 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 160 0 0 {name=M2 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 0 0 0 {name=M3 body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 0 0 0 {name=M4 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 0 0 0 {name=M5 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 160 0 0 {name=M6 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 240 0 0 {name=M7 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 540 0 0 0 {name=M8 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 540 160 0 0 {name=M9 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 680 110 0 0 {name=M10 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 940 110 2 1 {name=M11 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 110 0 0 {name=M12 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 110 2 1 {name=M13 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 0 0 0 {name=M14 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 80 0 0 {name=M15 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 160 0 0 {name=M16 body=vss W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2640 160 0 0 {name=M17 body=vss W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2900 0 0 0 {name=M18 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 160 0 0 {name=M19 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3060 110 0 0 {name=M20 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3320 110 2 1 {name=M21 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3780 0 0 0 {name=M22 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3780 160 0 0 {name=M23 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 0 0 0 {name=M24 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4000 160 0 0 {name=M25 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4360 110 0 0 {name=M26 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4620 110 2 1 {name=M27 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4820 0 0 0 {name=M28 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4820 160 0 0 {name=M29 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 2800 240 0 0 {name=cw1 m=1 value=5f}
C {devices/capa.sym} 200 200 0 0 {name=cw2 m=1 value=4f}
C {devices/capa.sym} 20 200 0 0 {name=cw3 m=1 value=9f}
C {devices/capa.sym} 4140 200 0 0 {name=cw4 m=1 value=5f}
C {devices/capa.sym} 4960 200 0 0 {name=cw5 m=1 value=5f}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1000 0 0 {name=M30 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1160 0 0 {name=M31 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 1000 0 0 {name=M32 body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 1000 0 0 {name=M33 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 1000 0 0 {name=M34 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 1160 0 0 {name=M35 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 1240 0 0 {name=M36 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 540 1000 0 0 {name=M37 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 540 1160 0 0 {name=M38 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 680 1110 0 0 {name=M39 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 940 1110 2 1 {name=M40 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 1110 0 0 {name=M41 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 1110 2 1 {name=M42 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 1000 0 0 {name=M43 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 1080 0 0 {name=M44 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 1160 0 0 {name=M45 body=vss W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2640 1160 0 0 {name=M46 body=vss W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2900 1000 0 0 {name=M47 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 1160 0 0 {name=M48 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3060 1110 0 0 {name=M49 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3320 1110 2 1 {name=M50 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3780 1000 0 0 {name=M51 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3780 1160 0 0 {name=M52 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 1000 0 0 {name=M53 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4000 1160 0 0 {name=M54 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4360 1110 0 0 {name=M55 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4620 1110 2 1 {name=M56 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4820 1000 0 0 {name=M57 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4820 1160 0 0 {name=M58 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 2800 1240 0 0 {name=cw6 m=1 value=5f}
C {devices/capa.sym} 200 1200 0 0 {name=cw7 m=1 value=4f}
C {devices/capa.sym} 20 1200 0 0 {name=cw8 m=1 value=9f}
C {devices/capa.sym} 4140 1200 0 0 {name=cw9 m=1 value=5f}
C {devices/capa.sym} 4960 1200 0 0 {name=cw10 m=1 value=5f}
C {sky130_fd_pr/pfet3_01v8.sym} 100 2000 0 0 {name=M59 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 340 2000 0 0 {name=M60 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 2160 0 0 {name=M61 body=vss W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 2240 0 0 {name=M62 body=vss W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 2000 0 0 {name=M63 body=vdd W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 2160 0 0 {name=M64 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 900 2000 0 0 {name=M65 body=vdd W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 2160 0 0 {name=M66 body=vss W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 2240 0 0 {name=M67 body=vss W=9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 2240 0 0 {name=M68 body=vss W=1 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 2000 0 0 {name=M69 body=vdd W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 2000 0 0 {name=M70 body=vdd W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 2160 0 0 {name=M71 body=vss W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 2240 0 0 {name=M72 body=vss W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 2000 0 0 {name=M73 body=vdd W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 2160 0 0 {name=M74 body=vss W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1800 2200 0 0 {name=cw11 m=1 value=5f}
C {devices/capa.sym} 2040 2200 0 0 {name=cw12 m=1 value=4f}
C {devices/capa.sym} 1300 2200 0 0 {name=cw13 m=1 value=2f}
C {sky130_fd_pr/res_high_po.sym} 2400 1810 0 0 {name=R1 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 1870 0 0 {name=R2 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 1930 0 0 {name=R3 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 1990 0 0 {name=R4 W=0.5 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 2090 0 0 {name=M75 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 2160 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N -300 -100 5100 -100 {}
N -250 340 5140 340 {}
N -200 80 80 80 {}
N 120 -30 120 -100 {}
N 120 190 120 340 {}
N 120 30 120 130 {}
N 80 0 80 160 {}
N 120 80 260 80 {}
C {lab_pin.sym} 260 80 0 1 {name=lp8 lab=clkb_u}
N 20 80 20 170 {}
N 20 230 20 340 {}
N 200 80 200 170 {}
N 200 230 200 340 {}
N 560 -30 560 -100 {}
N 560 190 560 340 {}
N 560 30 560 130 {}
N 520 0 520 160 {}
N 460 80 520 80 {}
C {lab_pin.sym} 460 80 0 0 {name=lp18 lab=y_u}
N 660 80 700 80 {}
N 700 80 960 80 {}
N 700 140 960 140 {}
N 960 140 1020 140 {}
N 1020 140 1020 80 {}
N 630 110 660 110 {}
C {lab_pin.sym} 630 110 0 0 {name=lp25 lab=ref}
N 890 110 920 110 {}
C {lab_pin.sym} 890 110 0 0 {name=lp27 lab=clkb_u}
N 560 80 660 80 {}
C {lab_wire.sym} 600 80 0 0 {name=lw29 lab=xf_u}
N 1120 -30 1120 -100 {}
N 1120 30 1120 80 {}
N 1050 0 1080 0 {}
C {lab_pin.sym} 1050 0 0 0 {name=lp33 lab=ref}
N 1020 80 1120 80 {}
N 1120 80 1320 80 {}
C {lab_wire.sym} 1220 80 0 0 {name=lw36 lab=x_u}
N 1380 -30 1380 -100 {}
N 1620 -30 1620 -100 {}
N 1320 0 1320 80 {}
N 1320 80 1320 160 {}
N 1320 0 1340 0 {}
N 1320 160 1340 160 {}
N 1380 30 1380 50 {}
N 1380 50 1380 80 {}
N 1380 80 1380 130 {}
N 1620 30 1620 50 {}
N 1620 50 1380 50 {}
N 1380 190 1380 210 {}
N 1380 270 1380 340 {}
N 1550 0 1580 0 {}
C {lab_pin.sym} 1550 0 0 0 {name=lp51 lab=rb}
N 1310 240 1340 240 {}
C {lab_pin.sym} 1310 240 0 0 {name=lp53 lab=rb}
N 1800 80 1840 80 {}
N 1840 80 2100 80 {}
N 1840 140 2100 140 {}
N 2100 140 2160 140 {}
N 2160 140 2160 80 {}
N 1770 110 1800 110 {}
C {lab_pin.sym} 1770 110 0 0 {name=lp60 lab=ref}
N 2030 110 2060 110 {}
C {lab_pin.sym} 2030 110 0 0 {name=lp62 lab=clkb_u}
N 1380 80 1800 80 {}
C {lab_wire.sym} 1700 80 0 0 {name=lw64 lab=y_u}
N 2420 -30 2420 -100 {}
N 2420 30 2420 50 {}
N 2420 110 2420 130 {}
N 2420 190 2420 340 {}
N 2660 190 2660 340 {}
N 2160 80 2300 80 {}
N 2300 0 2300 80 {}
N 2300 80 2300 160 {}
N 2300 0 2380 0 {}
N 2300 160 2380 160 {}
C {lab_wire.sym} 2270 80 0 0 {name=lw75 lab=z_u}
N 2350 80 2380 80 {}
C {lab_pin.sym} 2350 80 0 0 {name=lp77 lab=r}
N 2590 160 2620 160 {}
C {lab_pin.sym} 2590 160 0 0 {name=lp79 lab=r}
N 2420 120 2660 120 {}
N 2660 120 2660 130 {}
N 2920 -30 2920 -100 {}
N 2920 190 2920 340 {}
N 2920 30 2920 130 {}
N 2880 0 2880 160 {}
N 2660 120 2800 120 {}
N 2800 120 2800 80 {}
N 2800 80 2880 80 {}
N 2800 120 2800 210 {}
N 2800 270 2800 340 {}
C {lab_wire.sym} 2740 120 0 0 {name=lw91 lab=q_u}
N 3040 80 3080 80 {}
N 3080 80 3340 80 {}
N 3080 140 3340 140 {}
N 3340 140 3400 140 {}
N 3400 140 3400 80 {}
N 3010 110 3040 110 {}
C {lab_pin.sym} 3010 110 0 0 {name=lp98 lab=clkb_u}
N 3270 110 3300 110 {}
C {lab_pin.sym} 3270 110 0 0 {name=lp100 lab=ref}
N 2920 80 3040 80 {}
N 3400 80 3480 80 {}
C {lab_pin.sym} 3480 80 0 1 {name=lp103 lab=z_u}
N 3720 80 3760 80 {}
C {lab_pin.sym} 3720 80 0 0 {name=lp105 lab=q_u}
N 3800 -30 3800 -100 {}
N 3800 190 3800 340 {}
N 3800 30 3800 130 {}
N 3760 0 3760 160 {}
N 4020 -30 4020 -100 {}
N 4020 190 4020 340 {}
N 4020 30 4020 130 {}
N 3980 0 3980 160 {}
N 3800 80 3980 80 {}
C {lab_wire.sym} 3890 80 0 0 {name=lw115 lab=qa_u}
N 4020 80 4200 80 {}
N 4140 80 4140 170 {}
N 4140 230 4140 340 {}
N 4300 80 4340 80 {}
C {lab_pin.sym} 4300 80 0 0 {name=lp120 lab=q_u}
N 4340 80 4380 80 {}
N 4380 80 4640 80 {}
N 4380 140 4640 140 {}
N 4640 140 4700 140 {}
N 4700 140 4700 80 {}
N 4310 110 4340 110 {}
C {lab_pin.sym} 4310 110 0 0 {name=lp127 lab=vdd}
N 4570 110 4600 110 {}
C {lab_pin.sym} 4570 110 0 0 {name=lp129 lab=vss}
N 4840 -30 4840 -100 {}
N 4840 190 4840 340 {}
N 4840 30 4840 130 {}
N 4800 0 4800 160 {}
N 4700 80 4800 80 {}
C {lab_wire.sym} 4740 80 0 0 {name=lw135 lab=qc_u}
N 4840 80 5020 80 {}
N 4960 80 4960 170 {}
N 4960 230 4960 340 {}
N -300 900 5100 900 {}
N -250 1340 5140 1340 {}
N -200 1080 80 1080 {}
N 120 970 120 900 {}
N 120 1190 120 1340 {}
N 120 1030 120 1130 {}
N 80 1000 80 1160 {}
N 120 1080 260 1080 {}
C {lab_pin.sym} 260 1080 0 1 {name=lp147 lab=clkb_d}
N 20 1080 20 1170 {}
N 20 1230 20 1340 {}
N 200 1080 200 1170 {}
N 200 1230 200 1340 {}
N 560 970 560 900 {}
N 560 1190 560 1340 {}
N 560 1030 560 1130 {}
N 520 1000 520 1160 {}
N 460 1080 520 1080 {}
C {lab_pin.sym} 460 1080 0 0 {name=lp157 lab=y_d}
N 660 1080 700 1080 {}
N 700 1080 960 1080 {}
N 700 1140 960 1140 {}
N 960 1140 1020 1140 {}
N 1020 1140 1020 1080 {}
N 630 1110 660 1110 {}
C {lab_pin.sym} 630 1110 0 0 {name=lp164 lab=div}
N 890 1110 920 1110 {}
C {lab_pin.sym} 890 1110 0 0 {name=lp166 lab=clkb_d}
N 560 1080 660 1080 {}
C {lab_wire.sym} 600 1080 0 0 {name=lw168 lab=xf_d}
N 1120 970 1120 900 {}
N 1120 1030 1120 1080 {}
N 1050 1000 1080 1000 {}
C {lab_pin.sym} 1050 1000 0 0 {name=lp172 lab=div}
N 1020 1080 1120 1080 {}
N 1120 1080 1320 1080 {}
C {lab_wire.sym} 1220 1080 0 0 {name=lw175 lab=x_d}
N 1380 970 1380 900 {}
N 1620 970 1620 900 {}
N 1320 1000 1320 1080 {}
N 1320 1080 1320 1160 {}
N 1320 1000 1340 1000 {}
N 1320 1160 1340 1160 {}
N 1380 1030 1380 1050 {}
N 1380 1050 1380 1080 {}
N 1380 1080 1380 1130 {}
N 1620 1030 1620 1050 {}
N 1620 1050 1380 1050 {}
N 1380 1190 1380 1210 {}
N 1380 1270 1380 1340 {}
N 1550 1000 1580 1000 {}
C {lab_pin.sym} 1550 1000 0 0 {name=lp190 lab=rb}
N 1310 1240 1340 1240 {}
C {lab_pin.sym} 1310 1240 0 0 {name=lp192 lab=rb}
N 1800 1080 1840 1080 {}
N 1840 1080 2100 1080 {}
N 1840 1140 2100 1140 {}
N 2100 1140 2160 1140 {}
N 2160 1140 2160 1080 {}
N 1770 1110 1800 1110 {}
C {lab_pin.sym} 1770 1110 0 0 {name=lp199 lab=div}
N 2030 1110 2060 1110 {}
C {lab_pin.sym} 2030 1110 0 0 {name=lp201 lab=clkb_d}
N 1380 1080 1800 1080 {}
C {lab_wire.sym} 1700 1080 0 0 {name=lw203 lab=y_d}
N 2420 970 2420 900 {}
N 2420 1030 2420 1050 {}
N 2420 1110 2420 1130 {}
N 2420 1190 2420 1340 {}
N 2660 1190 2660 1340 {}
N 2160 1080 2300 1080 {}
N 2300 1000 2300 1080 {}
N 2300 1080 2300 1160 {}
N 2300 1000 2380 1000 {}
N 2300 1160 2380 1160 {}
C {lab_wire.sym} 2270 1080 0 0 {name=lw214 lab=z_d}
N 2350 1080 2380 1080 {}
C {lab_pin.sym} 2350 1080 0 0 {name=lp216 lab=r}
N 2590 1160 2620 1160 {}
C {lab_pin.sym} 2590 1160 0 0 {name=lp218 lab=r}
N 2420 1120 2660 1120 {}
N 2660 1120 2660 1130 {}
N 2920 970 2920 900 {}
N 2920 1190 2920 1340 {}
N 2920 1030 2920 1130 {}
N 2880 1000 2880 1160 {}
N 2660 1120 2800 1120 {}
N 2800 1120 2800 1080 {}
N 2800 1080 2880 1080 {}
N 2800 1120 2800 1210 {}
N 2800 1270 2800 1340 {}
C {lab_wire.sym} 2740 1120 0 0 {name=lw230 lab=q_d}
N 3040 1080 3080 1080 {}
N 3080 1080 3340 1080 {}
N 3080 1140 3340 1140 {}
N 3340 1140 3400 1140 {}
N 3400 1140 3400 1080 {}
N 3010 1110 3040 1110 {}
C {lab_pin.sym} 3010 1110 0 0 {name=lp237 lab=clkb_d}
N 3270 1110 3300 1110 {}
C {lab_pin.sym} 3270 1110 0 0 {name=lp239 lab=div}
N 2920 1080 3040 1080 {}
N 3400 1080 3480 1080 {}
C {lab_pin.sym} 3480 1080 0 1 {name=lp242 lab=z_d}
N 3720 1080 3760 1080 {}
C {lab_pin.sym} 3720 1080 0 0 {name=lp244 lab=q_d}
N 3800 970 3800 900 {}
N 3800 1190 3800 1340 {}
N 3800 1030 3800 1130 {}
N 3760 1000 3760 1160 {}
N 4020 970 4020 900 {}
N 4020 1190 4020 1340 {}
N 4020 1030 4020 1130 {}
N 3980 1000 3980 1160 {}
N 3800 1080 3980 1080 {}
C {lab_wire.sym} 3890 1080 0 0 {name=lw254 lab=qa_d}
N 4020 1080 4200 1080 {}
N 4140 1080 4140 1170 {}
N 4140 1230 4140 1340 {}
N 4300 1080 4340 1080 {}
C {lab_pin.sym} 4300 1080 0 0 {name=lp259 lab=q_d}
N 4340 1080 4380 1080 {}
N 4380 1080 4640 1080 {}
N 4380 1140 4640 1140 {}
N 4640 1140 4700 1140 {}
N 4700 1140 4700 1080 {}
N 4310 1110 4340 1110 {}
C {lab_pin.sym} 4310 1110 0 0 {name=lp266 lab=vdd}
N 4570 1110 4600 1110 {}
C {lab_pin.sym} 4570 1110 0 0 {name=lp268 lab=vss}
N 4840 970 4840 900 {}
N 4840 1190 4840 1340 {}
N 4840 1030 4840 1130 {}
N 4800 1000 4800 1160 {}
N 4700 1080 4800 1080 {}
C {lab_wire.sym} 4740 1080 0 0 {name=lw274 lab=qc_d}
N 4840 1080 5020 1080 {}
N 4960 1080 4960 1170 {}
N 4960 1230 4960 1340 {}
N -300 1750 2400 1750 {}
N -300 2340 5140 2340 {}
N 120 1970 120 1750 {}
N 360 1970 360 1750 {}
N 120 2030 120 2050 {}
N 120 2050 120 2080 {}
N 120 2080 120 2130 {}
N 360 2030 360 2050 {}
N 360 2050 120 2050 {}
N 120 2190 120 2210 {}
N 120 2270 120 2340 {}
N 50 2000 80 2000 {}
C {lab_pin.sym} 50 2000 0 0 {name=lp290 lab=q_u}
N 290 2000 320 2000 {}
C {lab_pin.sym} 290 2000 0 0 {name=lp292 lab=q_d}
N 50 2160 80 2160 {}
C {lab_pin.sym} 50 2160 0 0 {name=lp294 lab=q_u}
N 50 2240 80 2240 {}
C {lab_pin.sym} 50 2240 0 0 {name=lp296 lab=q_d}
N 620 1970 620 1750 {}
N 620 2190 620 2340 {}
N 620 2030 620 2130 {}
N 580 2000 580 2160 {}
N 120 2080 580 2080 {}
C {lab_wire.sym} 300 2080 0 0 {name=lw302 lab=n1}
N 920 1970 920 1750 {}
N 920 2030 920 2130 {}
N 920 2190 920 2210 {}
N 1160 2200 1160 2210 {}
C {lab_pin.sym} 1160 2200 0 1 {name=lp384 lab=vss}
N 920 2270 920 2340 {}
N 1160 2270 1160 2340 {}
N 620 2080 860 2080 {}
N 860 2000 860 2080 {}
N 860 2080 860 2160 {}
N 860 2000 880 2000 {}
N 860 2160 880 2160 {}
C {lab_wire.sym} 720 2080 0 0 {name=lw315 lab=m1}
N 850 2240 880 2240 {}
C {lab_pin.sym} 850 2240 0 0 {name=lp317 lab=vb}
N 1090 2240 1120 2240 {}
C {lab_pin.sym} 1090 2240 0 0 {name=lp319 lab=s1}
N 1520 1970 1520 1750 {}
N 1760 1970 1760 1750 {}
N 1520 2030 1520 2050 {}
N 1520 2050 1520 2080 {}
N 1520 2080 1520 2130 {}
N 1760 2030 1760 2050 {}
N 1760 2050 1520 2050 {}
N 1520 2190 1520 2210 {}
N 1520 2270 1520 2340 {}
N 920 2080 1460 2080 {}
N 1460 2000 1460 2080 {}
N 1460 2080 1460 2160 {}
N 1460 2000 1480 2000 {}
N 1460 2160 1480 2160 {}
C {lab_wire.sym} 1100 2080 0 0 {name=lw334 lab=s1}
N 1300 2080 1300 2170 {}
N 1300 2230 1300 2340 {}
N 1690 2000 1720 2000 {}
C {lab_pin.sym} 1690 2000 0 0 {name=lp338 lab=en}
N 1450 2240 1480 2240 {}
C {lab_pin.sym} 1450 2240 0 0 {name=lp340 lab=en}
N 1920 1970 1920 1750 {}
N 1920 2190 1920 2340 {}
N 1920 2030 1920 2130 {}
N 1880 2000 1880 2160 {}
N 1520 2080 1880 2080 {}
C {lab_wire.sym} 1640 2080 0 0 {name=lw346 lab=r}
N 1800 2080 1800 2170 {}
N 1800 2230 1800 2340 {}
N 1920 2080 2120 2080 {}
C {lab_pin.sym} 2120 2080 0 1 {name=lp350 lab=rb}
N 2040 2080 2040 2170 {}
N 2040 2230 2040 2340 {}
N 2400 1780 2400 1750 {}
N 2380 1810 2380 1870 {}
N 2380 1870 2380 1930 {}
N 2380 1930 2380 1990 {}
N 2400 2020 2400 2060 {}
N 2400 2120 2400 2340 {}
N 2360 2090 2340 2090 {}
N 2340 2090 2340 2030 {}
N 2340 2030 2400 2030 {}
N 2400 2030 2540 2030 {}
N 2540 2030 2540 2130 {}
N 2540 2190 2540 2340 {}
N 2540 2030 2620 2030 {}
C {lab_pin.sym} 2620 2030 0 1 {name=lp366 lab=vb}
N 2380 1990 2300 1990 {}
N 2300 1990 2300 2340 {}
N -300 -100 -300 900 {}
N -300 900 -300 1750 {}
N 5140 340 5140 1340 {}
N 5140 1340 5140 2340 {}
