v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable switches} -100 -150 0 0 0.4 0.4 {}
T {start-up} 1400 -150 0 0 0.4 0.4 {}
T {beta-multiplier core} 2240 -150 0 0 0.4 0.4 {}
T {ib_vco mirror} 2820 -150 0 0 0.4 0.4 {}
T {ib_amp mirror} 3320 -150 0 0 0.4 0.4 {}
T {ib_buf mirror} 3820 -150 0 0 0.4 0.4 {}
T {ib_cp mirror} 4270 -150 0 0 0.4 0.4 {}
T {M4, M25 W 0.42, minimum: en low pulls
pg and da to vdd, so the core's pmos pair
and the amplifier's load turn off. Each
passes under 10 pA while enabled} 160 360 0 0 0.2 0.2 {}
T {M1, M2 W 1/0.5: en to enb for
the switches M3, M5 and M34 and
the headers M17 and M33 (W 4)} 560 480 0 0 0.2 0.2 {}
T {M3, M5 W 0.42, minimum: enb high
pulls ng and gu to vss, so every ng
mirror and the ib_cp pair turn off.
Disabled, no branch of the cell
draws more than 1 nA} 860 840 0 0 0.2 0.2 {}
T {M10, M26 W 0.42 L 20,
two in series: a very
weak pull-up, 0.27 uA
into st} 1400 90 0 0 0.2 0.2 {}
T {M11 four core units
sink the pull-up and
hold st at 1.1 mV
while the core runs} 1740 870 0 0 0.2 0.2 {}
T {M12 W 0.42 L 0.5: with st high
it draws current from pg into ng
and starts the core. It is off in
operation, with st at 1.1 mV.
M13 W 0.42 breaks the kick path
while en is low} 2000 650 0 0 0.2 0.2 {}
T {M8, M9 W 2 L 1, 1:1.
pg at 0.55 V, a source
to gate drop of 1.25 V} 2300 380 0 0 0.2 0.2 {}
T {M6 W 2 L 1, long for
mirror accuracy: 5.22 uA
at 0.72 V on ng. M7 four
units of M6 with 5.24 uA.
Its gate-source voltage
is 73 mV below that of
M6, and the difference
falls on R1} 2300 480 0 0 0.2 0.2 {}
T {R1 W 0.69 L 28.5,
13.9 kOhm: 73 mV at
5.24 uA sets the
core current} 2300 960 0 0 0.2 0.2 {}
T {M14 two units W 3.75 L 4 on fd, as
M32, copy half the string current, and
M36 two units on gu copy the vdd/R
reference as M23's five units carry it.
ib_vco is their sum: 27.6 uA (tt), 26.9 uA
(ss, 1.71 V, -40 C), 21.1 uA (slow) and
27.4 uA (ff, 1.89 V, 125 C). cw2 21 fF,
the estimate for 100 um of route} 2560 880 0 0 0.2 0.2 {}
T {M36: the vdd/R half holds the floor at
the slow corner, where a smaller share
of floor widens each band and raises the
loop's jitter. The string's half falls
with temperature and not with vdd, so
band 0 stays under 640 MHz at ff, 1.89 V,
125 C} 3120 960 0 0 0.2 0.2 {}
T {M15 one core unit:
5.17 uA at 0.62 V.
cw3 21 fF, the estimate
for 100 um of route} 3440 880 0 0 0.2 0.2 {}
T {M16 two core units:
10.2 uA at 0.54 V.
cw4 21 fF, the estimate
for 100 um of route} 3940 880 0 0 0.2 0.2 {}
T {M17 W 4 L 0.15, the ladder's
header: 3.8 mV at 4.0 uA,
0.2% of vdd} 4270 160 0 0 0.2 0.2 {}
T {R2 to R10 W 0.69, about 50 kOhm
each. R2 to R5 (L 106.4) are 2.3%
longer than R6 to R10 (L 104), so
tap sits at 0.549 vdd (0.988 V)
and the string above x gets
k = 0.450 of vdd} 4270 260 0 0 0.2 0.2 {}
T {M19, M20 W 2 L 1 compare x with
tap at about 2.26 uA each. M21, M22 W 2
L 1, da at 0.65 V. R16, R17 W 0.69
L 104, 49.5 kOhm each, drop 112 mV
and lower the loop bandwidth at full
slew current. M18 one core unit as
the tail: 4.52 uA, with only 0.15 V
across it at tn} 5200 520 0 0 0.2 0.2 {}
T {R11 to R15 W 1.41 L 85.6, the unit
of the loop filter's resistor, so ib_cp
times that resistor holds over corners.
20.0 kOhm each. vdd - x = 0.810 V
(k = 0.450) gives 8.10 uA. x sits
2 mV above tap} 5960 100 0 0 0.2 0.2 {}
T {M23 five units W 1 L 4 carry the
8.10 uA, so one unit iu = 1.62 uA.
M24 four units give ib_cp = 4 iu,
6.39 uA at 0.56 V, 1.4% low because
x sits at 0.99 V. L 4 for matching,
gu at 0.79 V. cw1 21 fF, the
estimate for 100 um of route} 5960 820 0 0 0.2 0.2 {}
T {C1 10 x 10 um, 206 fF, with R18
W 0.69 L 20, 9.9 kOhm, from gu to x:
miller compensation across M23, with
R18 against the right-half-plane zero} 5960 620 0 0 0.2 0.2 {}
T {floor reference} 6300 -150 0 0 0.4 0.4 {}
T {M27 W 40 L 1, the replica, wide so that
it sits near threshold (gm/Id 16 /V) at
7.3 uA (tt). Its source-gate voltage is
held across M33 and the string, 1.05 V
at tt, 1.16 V at ss, 1.71 V, -40 C and
0.88 V at ff, 1.89 V, 125 C. It falls with
temperature and does not follow vdd} 6600 40 0 0 0.2 0.2 {}
T {M28 W 4 L 0.15 at M29's foot opens
the replica's path while en is low, so
M27, whose gate y is held at vss then,
draws nothing, fr rises and M30 holds
fd at vss. It replaces a pmos switch in
the replica's drain and a pull-down on
fd, with which ngspice's operating point
often fell back to its transient op.
1.6 mV across it (tt)} 6540 970 0 0 0.2 0.2 {}
T {M29 W 2 L 1, the diode at fr, 0.75 V
(tt). M30 W 1 L 1 returns 3.3 uA of
the replica's 7.3 uA into fd (tt)} 6540 880 0 0 0.2 0.2 {}
T {M31 W 1 L 1 on pg sources 3.3 uA into
fd (tt). fd settles where M30 sinks as
much, so the replica carries 7.3 uA at
tt, 6.2 uA at ss, 1.71 V, -40 C and
9.0 uA at ff, 1.89 V, 125 C} 7100 400 0 0 0.2 0.2 {}
T {C2 20 x 20 um, 0.81 pF, with R27
W 0.69 L 15, 7.6 kOhm, from fd to y:
miller compensation across M32, with
R27 against the right-half-plane zero.
The loop crosses over at 5.3 to 11.6 MHz
with 77 to 90 degrees of phase margin
over the corners and crossings. After
a 50 mV step of vdd, ib_vco is back
within 1% in 33 ns at tt and in at
most 49 ns} 7080 640 0 0 0.2 0.2 {}
T {M33 W 4 L 0.15, the string's
header, 26 mV at 27.0 uA (tt)} 8020 60 0 0 0.2 0.2 {}
T {R19, R20 W 1.41 L 80.9, 18.9 kOhm
each, 37.8 kOhm in all (tt). The string
carries 27.0 uA at tt, 27.3 uA at ss,
1.71 V, -40 C and 25.0 uA at ff, 1.89 V,
125 C, half of which M14 copies, so its
length sets the floor. At this value y,
loaded by M27's gate and C2, charges
fast at enable and adds little phase
lag at the loop's crossover} 8020 560 0 0 0.2 0.2 {}
T {M32 four units W 3.75 L 4,
as M14, sink the string's
current at fd 0.79 V (tt)} 8020 900 0 0 0.2 0.2 {}
T {M34 W 0.42, minimum: enb high holds
y at vss, so at enable C2 starts near
its final voltage. ib_vco is then within
1% 0.23 us after en at tt} 8380 660 0 0 0.2 0.2 {}
C {ipin.sym} -300 300 0 0 {name=p1 lab=en}
C {opin.sym} 5360 820 0 1 {name=p2 lab=ib_cp}
C {opin.sym} 3160 740 0 0 {name=p3 lab=ib_vco}
C {opin.sym} 3660 740 0 0 {name=p4 lab=ib_amp}
C {opin.sym} 4160 740 0 0 {name=p5 lab=ib_buf}
C {iopin.sym} -300 0 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 1200 0 1 {name=p7 lab=vss}
N -300 0 8900 0 {}
N -300 1200 8900 1200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 150 0 0 {name=M4 body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 560 150 0 0 {name=M25 body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 820 200 0 0 {name=M1 body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 820 420 0 0 {name=M2 body=vss W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 760 0 0 {name=M3 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 760 0 0 {name=M5 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 120 320 0 {}
N 320 180 320 240 {}
C {lab_pin.sym} 320 240 0 1 {name=l1 lab=pg}
N 280 150 240 150 {}
N 240 150 240 300 {}
N 580 120 580 0 {}
N 580 180 580 240 {}
C {lab_pin.sym} 580 240 0 1 {name=l2 lab=da}
N 540 150 500 150 {}
N 500 150 500 300 {}
N -300 300 240 300 {}
N 240 300 500 300 {}
N 500 300 800 300 {}
N 840 170 840 0 {}
N 800 200 800 300 {}
N 800 300 800 420 {}
N 840 230 840 300 {}
N 840 300 840 390 {}
N 840 450 840 1200 {}
N 840 300 1040 300 {}
C {lab_wire.sym} 960 300 0 0 {name=l3 lab=enb}
N 1040 300 1040 560 {}
N 1040 560 1040 760 {}
N 1040 760 1060 760 {}
N 1040 560 1240 560 {}
N 1240 560 1240 760 {}
N 1240 760 1280 760 {}
N 1100 730 1100 680 {}
C {lab_pin.sym} 1100 680 0 1 {name=l4 lab=ng}
N 1100 790 1100 1200 {}
N 1320 730 1320 680 {}
C {lab_pin.sym} 1320 680 0 1 {name=l5 lab=gu}
N 1320 790 1320 1200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 130 0 0 {name=M10 body=vdd W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 270 0 0 {name=M26 body=vdd W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 800 0 1 {name=M11 body=vss W=2 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 460 0 0 {name=M12 body=vss W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 590 0 0 {name=M13 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 100 1720 0 {}
N 1720 160 1720 240 {}
C {lab_pin.sym} 1720 200 0 1 {name=l6 lab=sp}
N 1680 130 1640 130 {}
N 1680 270 1640 270 {}
N 1640 130 1640 270 {}
N 1640 270 1640 1200 {}
N 1720 300 1720 460 {}
N 1720 460 1720 770 {}
N 1720 830 1720 1200 {}
N 1720 460 1880 460 {}
C {lab_wire.sym} 1820 460 0 0 {name=l7 lab=st}
N 1920 430 1920 330 {}
N 1920 330 2280 330 {}
N 1920 490 1920 560 {}
C {lab_pin.sym} 1920 525 0 1 {name=l8 lab=kick}
N 1880 590 1840 590 {}
C {lab_pin.sym} 1840 590 0 0 {name=l9 lab=en}
N 1920 620 1920 800 {}
N 1920 800 1760 800 {}
N 1920 800 1980 800 {}
C {lab_pin.sym} 1980 800 0 1 {name=l10 lab=ng}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 200 0 1 {name=M8 body=vdd W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 200 0 0 {name=M9 body=vdd W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 800 0 1 {name=M7 body=vss W=2 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 800 0 0 {name=M6 body=vss W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2280 900 0 0 {name=R1 W=0.69 L=28.5 model=res_high_po spiceprefix=X mult=1}
N 2280 170 2280 0 {}
N 2520 170 2520 0 {}
N 2320 200 2400 200 {}
N 2400 200 2480 200 {}
N 2400 200 2400 330 {}
N 2400 330 2280 330 {}
C {lab_wire.sym} 2360 330 0 0 {name=l11 lab=pg}
N 2280 230 2280 330 {}
N 2280 330 2280 770 {}
N 2280 830 2280 870 {}
C {lab_pin.sym} 2280 850 0 0 {name=l12 lab=rs}
N 2280 930 2280 1200 {}
N 2260 900 2240 900 {}
N 2240 900 2240 1200 {}
N 2320 800 2400 800 {}
N 2400 800 2480 800 {}
N 2400 800 2400 700 {}
N 2400 700 2520 700 {}
N 2520 230 2520 700 {}
N 2520 700 2520 770 {}
N 2520 830 2520 1200 {}
N 2520 700 2840 700 {}
C {lab_wire.sym} 2640 700 0 0 {name=l13 lab=ng}
N 2840 700 3340 700 {}
N 3340 700 3840 700 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 800 0 0 {name=M14 body=vss W=3.75 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 3100 800 0 0 {name=cw2 m=1 value=21f}
N 2840 800 2880 800 {}
C {lab_pin.sym} 2840 800 0 0 {name=l38 lab=fd}
N 2920 770 2920 740 {}
N 2920 740 3080 740 {}
N 3080 740 3100 740 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3060 1000 0 0 {name=M36 body=vss W=3.75 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3080 970 3080 740 {}
N 3080 1030 3080 1200 {}
N 3040 1000 3000 1000 {}
C {lab_pin.sym} 3000 1000 0 0 {name=l62 lab=gu}
N 3100 740 3160 740 {}
N 3100 740 3100 770 {}
N 3100 830 3100 1200 {}
N 2920 830 2920 1200 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 800 0 0 {name=M15 body=vss W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 3600 800 0 0 {name=cw3 m=1 value=21f}
N 3340 700 3340 800 {}
N 3340 800 3380 800 {}
N 3420 770 3420 740 {}
N 3420 740 3600 740 {}
N 3600 740 3660 740 {}
N 3600 740 3600 770 {}
N 3600 830 3600 1200 {}
N 3420 830 3420 1200 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3900 800 0 0 {name=M16 body=vss W=2 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 4100 800 0 0 {name=cw4 m=1 value=21f}
N 3840 700 3840 800 {}
N 3840 800 3880 800 {}
N 3920 770 3920 740 {}
N 3920 740 4100 740 {}
N 4100 740 4160 740 {}
N 4100 740 4100 770 {}
N 4100 830 4100 1200 {}
N 3920 830 3920 1200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4580 100 0 0 {name=M17 body=vdd W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 4600 190 0 0 {name=R2 W=0.69 L=106.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4600 270 0 0 {name=R3 W=0.69 L=106.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4600 350 0 0 {name=R4 W=0.69 L=106.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4600 430 0 0 {name=R5 W=0.69 L=106.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4600 510 0 0 {name=R6 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4600 590 0 0 {name=R7 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4600 670 0 0 {name=R8 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4600 750 0 0 {name=R9 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4600 830 0 0 {name=R10 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
N 4600 70 4600 0 {}
N 4560 100 4520 100 {}
C {lab_pin.sym} 4520 100 0 0 {name=l14 lab=enb}
N 4600 130 4600 160 {}
C {lab_pin.sym} 4600 145 0 1 {name=l15 lab=ltop}
N 4600 220 4600 240 {}
C {lab_pin.sym} 4600 230 0 1 {name=l16 lab=t1}
N 4600 300 4600 320 {}
C {lab_pin.sym} 4600 310 0 1 {name=l17 lab=t2}
N 4600 380 4600 400 {}
C {lab_pin.sym} 4600 390 0 1 {name=l18 lab=t3}
N 4600 460 4600 470 {}
N 4600 470 4600 480 {}
N 4600 470 4840 470 {}
C {lab_wire.sym} 4720 470 0 0 {name=l19 lab=tap}
N 4600 540 4600 560 {}
C {lab_pin.sym} 4600 550 0 1 {name=l20 lab=t5}
N 4600 620 4600 640 {}
C {lab_pin.sym} 4600 630 0 1 {name=l21 lab=t6}
N 4600 700 4600 720 {}
C {lab_pin.sym} 4600 710 0 1 {name=l22 lab=t7}
N 4600 780 4600 800 {}
C {lab_pin.sym} 4600 790 0 1 {name=l23 lab=t8}
N 4600 860 4600 1200 {}
N 4580 190 4580 270 {}
N 4580 270 4580 350 {}
N 4580 350 4580 430 {}
N 4580 430 4580 510 {}
N 4580 510 4580 590 {}
N 4580 590 4580 670 {}
N 4580 670 4580 750 {}
N 4580 750 4580 830 {}
N 4580 830 4580 1200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4900 150 0 1 {name=M22 body=vdd W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5100 150 0 0 {name=M21 body=vdd W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4860 470 0 0 {name=M20 body=vss W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5140 470 0 1 {name=M19 body=vss W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 4880 570 0 0 {name=R17 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 5120 570 0 1 {name=R16 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 4980 730 0 0 {name=M18 body=vss W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4880 120 4880 0 {}
N 5120 120 5120 0 {}
N 4920 150 5000 150 {}
N 5000 150 5080 150 {}
N 5000 150 5000 250 {}
N 5000 250 5120 250 {}
C {lab_wire.sym} 5060 250 0 0 {name=l24 lab=da}
N 5120 180 5120 250 {}
N 5120 250 5120 440 {}
N 4880 180 4880 330 {}
N 4880 330 4880 440 {}
N 4880 330 4820 330 {}
C {lab_pin.sym} 4820 330 0 0 {name=l25 lab=gu}
N 4880 500 4880 540 {}
C {lab_pin.sym} 4880 520 0 0 {name=l26 lab=sb}
N 4860 570 4820 570 {}
N 4820 570 4820 1200 {}
N 5120 500 5120 540 {}
C {lab_pin.sym} 5120 520 0 1 {name=l27 lab=sa}
N 5140 570 5180 570 {}
N 5180 570 5180 1200 {}
N 4880 600 4880 640 {}
N 4880 640 5000 640 {}
N 5000 640 5120 640 {}
N 5120 600 5120 640 {}
C {lab_wire.sym} 4940 640 0 0 {name=l28 lab=tn}
N 5000 640 5000 700 {}
N 5000 760 5000 1200 {}
N 4960 730 4920 730 {}
C {lab_pin.sym} 4920 730 0 0 {name=l29 lab=ng}
N 5160 470 5820 470 {}
C {lab_wire.sym} 5300 470 0 0 {name=l30 lab=x}
C {sky130_fd_pr/res_high_po.sym} 5820 120 0 1 {name=R11 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 5820 200 0 1 {name=R12 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 5820 280 0 1 {name=R13 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 5820 360 0 1 {name=R14 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 5820 440 0 1 {name=R15 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
N 5820 90 5820 0 {}
N 5820 150 5820 170 {}
C {lab_pin.sym} 5820 160 0 0 {name=l31 lab=b1}
N 5820 230 5820 250 {}
C {lab_pin.sym} 5820 240 0 0 {name=l32 lab=b2}
N 5820 310 5820 330 {}
C {lab_pin.sym} 5820 320 0 0 {name=l33 lab=b3}
N 5820 390 5820 410 {}
C {lab_pin.sym} 5820 400 0 0 {name=l34 lab=b4}
N 5840 120 5840 200 {}
N 5840 200 5840 280 {}
N 5840 280 5840 360 {}
N 5840 360 5840 440 {}
N 5840 440 5920 440 {}
N 5920 440 5920 1200 {}
N 5820 470 5820 660 {}
N 5820 660 5820 870 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5800 900 0 0 {name=M23 body=vss W=1 L=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5600 900 0 1 {name=M24 body=vss W=1 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 840 2 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {sky130_fd_pr/res_high_po.sym} 5700 720 2 1 {name=R18 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/capa.sym} 5420 880 0 0 {name=cw1 m=1 value=21f}
N 5820 930 5820 1200 {}
N 5580 930 5580 1200 {}
N 5620 900 5700 900 {}
N 5700 900 5780 900 {}
C {lab_wire.sym} 5730 900 0 0 {name=l35 lab=gu}
N 5700 870 5700 900 {}
N 5700 810 5700 750 {}
C {lab_pin.sym} 5700 780 0 1 {name=l36 lab=cz}
N 5680 720 5650 720 {}
C {lab_pin.sym} 5650 720 0 0 {name=l37 lab=vss}
N 5700 690 5700 660 {}
N 5700 660 5820 660 {}
N 5580 870 5580 820 {}
N 5580 820 5420 820 {}
N 5420 820 5360 820 {}
N 5420 820 5420 850 {}
N 5420 910 5420 1200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 6460 150 0 0 {name=M27 body=vdd W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 6480 120 6480 0 {}
N 6440 150 6400 150 {}
C {lab_pin.sym} 6400 150 0 0 {name=l39 lab=y}
N 6480 180 6480 700 {}
N 6480 700 6480 770 {}
C {lab_pin.sym} 6480 515 0 0 {name=l42 lab=fr}
C {sky130_fd_pr/nfet3_01v8.sym} 6500 800 0 1 {name=M29 body=vss W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6980 800 0 0 {name=M30 body=vss W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6520 800 6580 800 {}
N 6580 800 6960 800 {}
N 6580 800 6580 700 {}
N 6580 700 6480 700 {}
N 6480 830 6480 870 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6460 900 0 0 {name=M28 body=vss W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6480 930 6480 1200 {}
N 6440 900 6400 900 {}
C {lab_pin.sym} 6400 900 0 0 {name=l41 lab=en}
C {lab_pin.sym} 6480 850 0 1 {name=l40 lab=fs}
N 7000 830 7000 1200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 6980 420 0 0 {name=M31 body=vdd W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7000 390 7000 0 {}
N 6960 420 6920 420 {}
C {lab_pin.sym} 6920 420 0 0 {name=l43 lab=pg}
N 7000 450 7000 600 {}
N 7000 600 7000 770 {}
N 7000 600 7500 600 {}
C {lab_wire.sym} 7250 600 0 0 {name=l44 lab=fd}
N 7500 600 7780 600 {}
N 7500 600 7500 630 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7500 660 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 7500 690 7500 730 {}
C {lab_pin.sym} 7500 710 0 1 {name=l45 lab=fz}
C {sky130_fd_pr/res_high_po.sym} 7500 760 2 1 {name=R27 W=0.69 L=15 model=res_high_po spiceprefix=X mult=1}
N 7480 760 7450 760 {}
C {lab_pin.sym} 7450 760 0 0 {name=l46 lab=vss}
N 7500 790 7500 820 {}
C {sky130_fd_pr/pfet3_01v8.sym} 7880 100 0 0 {name=M33 body=vdd W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7900 70 7900 0 {}
N 7860 100 7820 100 {}
C {lab_pin.sym} 7820 100 0 0 {name=l47 lab=enb}
N 7900 130 7900 640 {}
C {lab_pin.sym} 7900 145 0 0 {name=l48 lab=ftop}
C {sky130_fd_pr/res_high_po.sym} 7900 670 0 1 {name=R20 W=1.41 L=80.9 model=res_high_po spiceprefix=X mult=1}
N 7900 700 7900 720 {}
C {lab_pin.sym} 7900 710 0 0 {name=l55 lab=f1}
N 7920 670 7920 750 {}
C {sky130_fd_pr/res_high_po.sym} 7900 750 0 1 {name=R19 W=1.41 L=80.9 model=res_high_po spiceprefix=X mult=1}
N 7920 750 7960 750 {}
C {lab_pin.sym} 7960 750 0 1 {name=l56 lab=vss}
N 7900 780 7900 820 {}
N 7500 820 7900 820 {}
C {lab_wire.sym} 7700 820 0 0 {name=l57 lab=y}
N 7900 820 7900 870 {}
C {sky130_fd_pr/nfet3_01v8.sym} 7880 900 0 0 {name=M32 body=vss W=3.75 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7780 600 7780 900 {}
N 7780 900 7860 900 {}
N 7900 930 7900 1200 {}
C {sky130_fd_pr/nfet3_01v8.sym} 8440 900 0 0 {name=M34 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8460 870 8460 830 {}
C {lab_pin.sym} 8460 830 0 1 {name=l58 lab=y}
N 8420 900 8380 900 {}
C {lab_pin.sym} 8380 900 0 0 {name=l59 lab=enb}
N 8460 930 8460 1200 {}
