v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -500 40 0 0 {name=p2 lab=band[3:0]}
C {ipin.sym} -500 80 0 0 {name=p3 lab=bias_en}
C {ipin.sym} -500 120 0 0 {name=p4 lab=en}
C {ipin.sym} -500 160 0 0 {name=p5 lab=por}
C {iopin.sym} -500 200 0 0 {name=p6 lab=ib_vco}
C {opin.sym} -500 240 0 0 {name=p7 lab=out}
C {iopin.sym} -500 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -500 320 0 0 {name=p9 lab=vss}
T {enable and band inverters} -100 -200 0 0 0.4 0.4 {}
T {W 0.84/0.42, minimum: every one drives static switch gates only
(bandb3 the most, three 8 um bank switches)} -100 340 0 0 0.2 0.2 {}
N -100 -100 2200 -100 {}
N -100 300 2200 300 {}
C {lab_pin.sym} -100 -100 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 300 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 100 40 0 0 {name=mpen body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 160 0 0 {name=mnen body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 10 120 -100 {}
N 120 190 120 300 {}
N 120 70 120 130 {}
N 80 40 80 160 {}
N 40 100 80 100 {}
N 120 100 200 100 {}
C {lab_pin.sym} 40 100 0 0 {name=l3 lab=en}
C {lab_pin.sym} 200 100 0 1 {name=l4 lab=enb}
C {sky130_fd_pr/pfet3_01v8.sym} 420 40 0 0 {name=mpbi body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 160 0 0 {name=mnbi body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 10 440 -100 {}
N 440 190 440 300 {}
N 440 70 440 130 {}
N 400 40 400 160 {}
N 360 100 400 100 {}
N 440 100 520 100 {}
C {lab_pin.sym} 360 100 0 0 {name=l5 lab=bias_en}
C {lab_pin.sym} 520 100 0 1 {name=l6 lab=bias_enb}
C {sky130_fd_pr/pfet3_01v8.sym} 740 40 0 0 {name=mpor body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 740 160 0 0 {name=mnor body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 760 10 760 -100 {}
N 760 190 760 300 {}
N 760 70 760 130 {}
N 720 40 720 160 {}
N 680 100 720 100 {}
N 760 100 840 100 {}
C {lab_pin.sym} 680 100 0 0 {name=l7 lab=por}
C {lab_pin.sym} 840 100 0 1 {name=l8 lab=porb}
C {sky130_fd_pr/pfet3_01v8.sym} 1060 40 0 0 {name=mpb0 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 160 0 0 {name=mnb0 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 10 1080 -100 {}
N 1080 190 1080 300 {}
N 1080 70 1080 130 {}
N 1040 40 1040 160 {}
N 1000 100 1040 100 {}
N 1080 100 1160 100 {}
C {lab_pin.sym} 1000 100 0 0 {name=l9 lab=band[0]}
C {lab_pin.sym} 1160 100 0 1 {name=l10 lab=bandb0}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 40 0 0 {name=mpb1 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 160 0 0 {name=mnb1 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 10 1400 -100 {}
N 1400 190 1400 300 {}
N 1400 70 1400 130 {}
N 1360 40 1360 160 {}
N 1320 100 1360 100 {}
N 1400 100 1480 100 {}
C {lab_pin.sym} 1320 100 0 0 {name=l11 lab=band[1]}
C {lab_pin.sym} 1480 100 0 1 {name=l12 lab=bandb1}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 40 0 0 {name=mpb2 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 160 0 0 {name=mnb2 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 10 1720 -100 {}
N 1720 190 1720 300 {}
N 1720 70 1720 130 {}
N 1680 40 1680 160 {}
N 1640 100 1680 100 {}
N 1720 100 1800 100 {}
C {lab_pin.sym} 1640 100 0 0 {name=l13 lab=band[2]}
C {lab_pin.sym} 1800 100 0 1 {name=l14 lab=bandb2}
C {sky130_fd_pr/pfet3_01v8.sym} 2020 40 0 0 {name=mpb3 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2020 160 0 0 {name=mnb3 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2040 10 2040 -100 {}
N 2040 190 2040 300 {}
N 2040 70 2040 130 {}
N 2000 40 2000 160 {}
N 1960 100 2000 100 {}
N 2040 100 2120 100 {}
C {lab_pin.sym} 1960 100 0 0 {name=l15 lab=band[3]}
C {lab_pin.sym} 2120 100 0 1 {name=l16 lab=bandb3}
T {bias line and floor filter} -100 500 0 0 0.4 0.4 {}
N -100 600 1800 600 {}
N -100 1200 1800 1200 {}
C {lab_pin.sym} -100 600 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -100 1200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 100 700 0 0 {name=mpbo body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 670 120 600 {}
N 80 700 40 700 {}
C {lab_pin.sym} 40 700 0 0 {name=l19 lab=bias_en}
N 120 730 120 800 {}
N 120 800 1100 800 {}
C {lab_wire.sym} 180 800 0 0 {name=lw1 lab=ibg}
T {W 0.42, minimum: holds ibg
at vdd while bias_en is low} 20 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 700 0 0 {name=mpb body=vdd W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 670 320 600 {}
N 320 730 320 800 {}
N 280 700 260 700 {}
N 260 700 260 800 {}
T {W 4 L 0.5: mirror input, 27.6 uA
of ib_vco at 6.9 uA/um, ibg 0.52 V (tt)} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 500 900 0 0 {name=mnbe body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 870 520 800 {}
N 480 900 440 900 {}
C {lab_pin.sym} 440 900 0 0 {name=l20 lab=bias_en}
N 520 930 520 1000 {}
C {lab_pin.sym} 520 1000 0 1 {name=l21 lab=ib_vco}
T {W 2: nmos, because ibg sits near
0.5 V, where a pmos switch hardly
conducts. Enabled by bias_en, not en,
so the line settles before the ring starts} 360 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 900 0 0 {name=rfl W=0.35 L=3215 model=res_high_po spiceprefix=X mult=1}
N 700 870 700 800 {}
N 700 930 700 1000 {}
N 680 900 660 900 {}
C {lab_pin.sym} 660 900 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 880 900 0 0 {name=mnfp body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 870 900 800 {}
N 900 930 900 1000 {}
N 860 900 840 900 {}
C {lab_pin.sym} 840 900 0 0 {name=l23 lab=por}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 900 0 0 {name=mpfp body=vdd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1100 870 1100 800 {}
N 1100 930 1100 1000 {}
N 1060 900 1040 900 {}
C {lab_pin.sym} 1040 900 0 0 {name=l24 lab=porb}
N 700 1000 1500 1000 {}
C {lab_wire.sym} 1200 1000 0 0 {name=lw2 lab=ibf}
T {rfl 3.2 MOhm with cfl: 5 kHz pole, far below the loop
bandwidth, on the floor mirror's gate. mnfp and mpfp, W 1,
short it while por is high: the line then settles within
1 mV 0.93 us after bias_en at tt and 1.39 us at slow,
the latest of the corners and crossings} 700 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 760 2 0 {name=cfl model=cap_mim_m3_1 W=30 L=27.5 MF=6 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 1300 730 1300 600 {}
N 1300 790 1300 1000 {}
T {6 x 30 x 27.5 um, 10 pF, returned
to vdd so that the gate follows vdd} 1320 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 700 0 0 {name=mpf body=vdd W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 670 1620 600 {}
N 1580 700 1500 700 {}
N 1500 700 1500 1000 {}
N 1620 730 1620 870 {}
C {lab_wire.sym} 1620 800 0 0 {name=lw3 lab=pf}
T {W 40 L 0.5: 10 x mpb,
238 uA of floor (tt)} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 900 0 0 {name=mpfe body=vdd W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1580 900 1540 900 {}
C {lab_pin.sym} 1540 900 0 0 {name=l25 lab=enb}
N 1620 930 1620 1060 {}
C {lab_pin.sym} 1620 1060 0 1 {name=l26 lab=vbn}
T {W 8: the floor's only
switch, 0.39 V across
it at 238 uA (tt)} 1640 930 0 0 0.2 0.2 {}
T {mid-supply for the plate ties} 2000 500 0 0 0.4 0.4 {}
N 2000 600 3100 600 {}
N 2000 1200 3100 1200 {}
C {lab_pin.sym} 2000 600 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2000 1200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 700 0 0 {name=mpmid body=vdd W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2120 670 2120 600 {}
N 2080 700 2040 700 {}
C {lab_pin.sym} 2040 700 0 0 {name=l29 lab=bias_enb}
N 2120 730 2120 770 {}
C {lab_wire.sym} 2120 750 0 0 {name=lw4 lab=dtop}
C {sky130_fd_pr/res_high_po.sym} 2120 800 0 0 {name=rmt W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
N 2100 800 2080 800 {}
C {lab_pin.sym} 2080 800 0 0 {name=l30 lab=vss}
N 2120 830 2120 900 {}
C {sky130_fd_pr/res_high_po.sym} 2120 930 0 0 {name=rmb W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
N 2100 930 2080 930 {}
C {lab_pin.sym} 2080 930 0 0 {name=l31 lab=vss}
N 2120 960 2120 1200 {}
N 2120 860 2260 860 {}
N 2260 860 2260 1100 {}
N 2260 1100 3080 1100 {}
C {lab_wire.sym} 2200 860 0 0 {name=lw5 lab=vmid}
T {rmt 30 kOhm over rmb 20 kOhm: vmid at 0.4 of vdd,
0.71 V and 34 uA at tt. A freed plate starts at vss,
and from 0.4 of vdd it settles within the band
search's 100 ns, where 0.49 of vdd left band 8 0.12%
off at slow. Its swing still stays above -0.1 V.
mpmid W 4 turns the divider off with bias_en} 2140 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 1000 0 0 {name=mtie0 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 970 2420 930 {}
C {lab_pin.sym} 2420 930 0 1 {name=l32 lab=vtie0}
N 2380 1000 2360 1000 {}
C {lab_pin.sym} 2360 1000 0 0 {name=l33 lab=band[0]}
N 2420 1030 2420 1100 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2620 1000 0 0 {name=mtie1 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2640 970 2640 930 {}
C {lab_pin.sym} 2640 930 0 1 {name=l34 lab=vtie1}
N 2600 1000 2580 1000 {}
C {lab_pin.sym} 2580 1000 0 0 {name=l35 lab=band[1]}
N 2640 1030 2640 1100 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2840 1000 0 0 {name=mtie2 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2860 970 2860 930 {}
C {lab_pin.sym} 2860 930 0 1 {name=l36 lab=vtie2}
N 2820 1000 2800 1000 {}
C {lab_pin.sym} 2800 1000 0 0 {name=l37 lab=band[2]}
N 2860 1030 2860 1100 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3060 1000 0 0 {name=mtie3 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3080 970 3080 930 {}
C {lab_pin.sym} 3080 930 0 1 {name=l38 lab=vtie3}
N 3040 1000 3020 1000 {}
C {lab_pin.sym} 3020 1000 0 0 {name=l39 lab=band[3]}
N 3080 1030 3080 1100 {}
T {mtie0 to mtie3 W 0.42: a bit's ties reach vmid only while
that bit is set and its plates float, so no tie ever
draws current through a closed bank switch} 2380 1130 0 0 0.2 0.2 {}
T {V-I converter} -100 1300 0 0 0.4 0.4 {}
N -100 1400 2100 1400 {}
N -100 2000 2100 2000 {}
C {lab_pin.sym} -100 1400 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} -100 2000 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1500 0 0 {name=mpio body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 1470 120 1400 {}
N 80 1500 40 1500 {}
C {lab_pin.sym} 40 1500 0 0 {name=l42 lab=en}
N 120 1530 120 1600 {}
N 120 1600 540 1600 {}
C {lab_wire.sym} 440 1600 0 0 {name=lw6 lab=vpi}
T {W 0.42: holds vpi
at vdd when off} 0 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 1500 0 0 {name=mpi body=vdd W=16 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 1470 320 1400 {}
N 320 1530 320 1600 {}
N 280 1500 260 1500 {}
N 260 1500 260 1600 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 1500 0 0 {name=mpi2 body=vdd W=16 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 1470 620 1400 {}
N 580 1500 540 1500 {}
N 540 1500 540 1600 {}
N 620 1530 620 1620 {}
C {lab_pin.sym} 620 1620 0 1 {name=l43 lab=vbn}
T {mpi, mpi2 W 16 L 0.3: 3.6 uA/um at 58 uA,
for drain headroom (vpi 0.71 V at 0.5 vdd, tt)} 340 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 1700 0 0 {name=mvi body=vss W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 1670 320 1600 {}
N 280 1700 240 1700 {}
C {lab_pin.sym} 240 1700 0 0 {name=l44 lab=vctrl}
N 320 1730 320 1770 {}
C {lab_wire.sym} 320 1750 0 0 {name=lw7 lab=vr}
T {W 40 L 0.5: wide, so that vgs stays near
vth and the current follows vctrl over rvi} 360 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1800 0 0 {name=rvi W=1 L=8.5 model=res_high_po spiceprefix=X mult=1}
N 300 1800 280 1800 {}
C {lab_pin.sym} 280 1800 0 0 {name=l45 lab=vss}
N 320 1830 320 1870 {}
C {lab_wire.sym} 320 1850 0 0 {name=lw8 lab=vre}
T {3.4 kOhm: degeneration sets the
gain, 58 uA at 0.5 vdd (tt)} 360 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 1900 0 0 {name=mvie body=vss W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 1930 320 2000 {}
N 280 1900 240 1900 {}
C {lab_pin.sym} 240 1900 0 0 {name=l46 lab=en}
T {W 4: enable switch,
9 mV across it} 360 1900 0 0 0.2 0.2 {}
T {vbn and vbp mirrors} 1000 1300 0 0 0.4 0.4 {}
N 1000 1600 1460 1600 {}
C {lab_pin.sym} 1000 1600 0 0 {name=l47 lab=vbn}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1800 0 0 {name=mnn body=vss W=36 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 1770 1120 1600 {}
N 1080 1800 1060 1800 {}
N 1060 1800 1060 1600 {}
N 1120 1830 1120 2000 {}
T {W 36 L 2: 231 uA, vbn 0.87 V (tt).
Long for flicker. W keeps the ring within
2.1% of the 21.5/1 diode's at 0.35 and
0.65 of vdd (bands 8, 13, 15 at tt)} 1000 2020 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1700 0 0 {name=cwvbn m=1 value=10f}
N 1200 1670 1200 1600 {}
N 1200 1730 1200 2000 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 1800 0 0 {name=mnno body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 1770 1320 1600 {}
N 1280 1800 1240 1800 {}
C {lab_pin.sym} 1240 1800 0 0 {name=l48 lab=enb}
N 1320 1830 1320 2000 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 1800 0 0 {name=mnp body=vss W=35 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 1800 1460 1800 {}
N 1460 1800 1460 1600 {}
N 1520 1770 1520 1650 {}
N 1520 1650 1920 1650 {}
C {lab_wire.sym} 1600 1650 0 0 {name=lw9 lab=vbp}
N 1520 1830 1520 2000 {}
T {W 35 L 2: copies 222 uA into vbp,
the starving pmos current within 0.3%} 1540 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 1500 0 0 {name=mdp body=vdd W=28 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 1470 1720 1400 {}
N 1720 1530 1720 1650 {}
N 1680 1500 1660 1500 {}
N 1660 1500 1660 1650 {}
T {W 28 L 0.3: a quarter of msp,
vbp 0.61 V (tt)} 1520 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1750 0 0 {name=cwvbp m=1 value=10f}
N 1800 1720 1800 1650 {}
N 1800 1780 1800 2000 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 1500 0 0 {name=mdpo body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1920 1470 1920 1400 {}
N 1880 1500 1840 1500 {}
C {lab_pin.sym} 1840 1500 0 0 {name=l49 lab=en}
N 1920 1530 1920 1650 {}
N 1920 1650 2000 1650 {}
C {lab_pin.sym} 2000 1650 0 1 {name=l50 lab=vbp}
T {cwvbn, cwvbp: route to
the three stages} 1820 1780 0 0 0.2 0.2 {}
T {ring stage 1} -100 2200 0 0 0.4 0.4 {}
N -100 2300 1700 2300 {}
N -100 3300 1700 3300 {}
C {lab_pin.sym} -100 2300 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -100 3300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 100 2400 0 0 {name=msp1 body=vdd W=112 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 2370 120 2300 {}
N 80 2400 40 2400 {}
C {lab_pin.sym} 40 2400 0 0 {name=l53 lab=vbp}
N 120 2430 120 2470 {}
C {lab_wire.sym} 120 2450 0 0 {name=lw10 lab=sp1}
C {sky130_fd_pr/pfet3_01v8.sym} 100 2500 0 0 {name=mip1 body=vdd W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 2530 120 2570 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 2600 0 0 {name=min1 body=vss W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 2630 120 2670 {}
C {lab_wire.sym} 120 2650 0 0 {name=lw11 lab=sn1}
C {sky130_fd_pr/nfet3_01v8.sym} 100 2700 0 0 {name=msn1 body=vss W=40 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 2700 40 2700 {}
C {lab_pin.sym} 40 2700 0 0 {name=l54 lab=vbn}
N 120 2730 120 3300 {}
N 80 2500 60 2500 {}
N 60 2500 60 2600 {}
N 60 2600 80 2600 {}
N 20 2550 60 2550 {}
C {lab_pin.sym} 20 2550 0 0 {name=l55 lab=n3}
N 120 2550 1450 2550 {}
C {lab_wire.sym} 200 2550 0 0 {name=lw12 lab=n1}
T {msp1 W 112 L 0.3: 4 x mdp. msn1 W 40 L 0.3:
about 4 x the vbn diode's current. Both twice
the minimum length for flicker} -100 3320 0 0 0.2 0.2 {}
T {mip1, min1 W 20/8, minimum length:
switches only, wide and short so that
the starving devices set the edge rate} -100 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2650 0 0 {name=cf1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 300 2620 300 2550 {}
N 300 2680 300 3300 {}
T {cf1 5.2 um square: fixed
load that places band 15} 160 2920 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 2650 0 0 {name=cwn1 m=1 value=6f}
N 450 2620 450 2550 {}
N 450 2680 450 3300 {}
C {sky130_fd_pr/pfet3_01v8.sym} 580 2400 0 0 {name=mpark1 body=vdd W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 600 2370 600 2300 {}
N 560 2400 520 2400 {}
C {lab_pin.sym} 520 2400 0 0 {name=l56 lab=en}
N 600 2430 600 2550 {}
T {W 0.42: parks n1
high with en low} 620 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 2650 0 0 {name=cb10 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 750 2620 750 2550 {}
N 750 2680 750 2760 {}
C {lab_wire.sym} 750 2720 0 0 {name=lw13 lab=bk10}
C {sky130_fd_pr/nfet3_01v8.sym} 730 2790 0 0 {name=msw10 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 710 2790 690 2790 {}
C {lab_pin.sym} 690 2790 0 0 {name=l57 lab=bandb0}
N 750 2820 750 3300 {}
C {sky130_fd_pr/res_high_po.sym} 840 3000 0 0 {name=rt10[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2970 0 1 {name=l58 lab=t10[14:0],vtie0}
C {lab_pin.sym} 840 3030 0 1 {name=l59 lab=bk10,t10[14:0]}
N 820 3000 820 3300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2650 0 0 {name=cb11 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 980 2620 980 2550 {}
N 980 2680 980 2760 {}
C {lab_wire.sym} 980 2720 0 0 {name=lw14 lab=bk11}
C {sky130_fd_pr/nfet3_01v8.sym} 960 2790 0 0 {name=msw11 body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 2790 920 2790 {}
C {lab_pin.sym} 920 2790 0 0 {name=l60 lab=bandb1}
N 980 2820 980 3300 {}
C {sky130_fd_pr/res_high_po.sym} 1070 3000 0 0 {name=rt11[15:0] W=0.35 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1070 2970 0 1 {name=l61 lab=t11[14:0],vtie1}
C {lab_pin.sym} 1070 3030 0 1 {name=l62 lab=bk11,t11[14:0]}
N 1050 3000 1050 3300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1210 2650 0 0 {name=cb12 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 1210 2620 1210 2550 {}
N 1210 2680 1210 2760 {}
C {lab_wire.sym} 1210 2720 0 0 {name=lw15 lab=bk12}
C {sky130_fd_pr/nfet3_01v8.sym} 1190 2790 0 0 {name=msw12 body=vss W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1170 2790 1150 2790 {}
C {lab_pin.sym} 1150 2790 0 0 {name=l63 lab=bandb2}
N 1210 2820 1210 3300 {}
C {sky130_fd_pr/res_high_po.sym} 1300 3000 0 0 {name=rt12[15:0] W=0.35 L=15.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2970 0 1 {name=l64 lab=t12[14:0],vtie2}
C {lab_pin.sym} 1300 3030 0 1 {name=l65 lab=bk12,t12[14:0]}
N 1280 3000 1280 3300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2650 0 0 {name=cb13 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 1440 2620 1440 2550 {}
N 1440 2680 1440 2760 {}
C {lab_wire.sym} 1440 2720 0 0 {name=lw16 lab=bk13}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 2790 0 0 {name=msw13 body=vss W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 2790 1380 2790 {}
C {lab_pin.sym} 1380 2790 0 0 {name=l66 lab=bandb3}
N 1440 2820 1440 3300 {}
C {sky130_fd_pr/res_high_po.sym} 1530 3000 0 0 {name=rt13[15:0] W=0.35 L=7.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1530 2970 0 1 {name=l67 lab=t13[14:0],vtie3}
C {lab_pin.sym} 1530 3030 0 1 {name=l68 lab=bk13,t13[14:0]}
N 1510 3000 1510 3300 {}
T {cb 2.7 um square units, 1, 2, 4 and 8 of them, each
switched to vss by W 1 per unit. The set bit opens its
switch and the plate is tied to vmid: 1 MOhm on the
unit plate and 500, 250 and 125 kOhm on the larger
ones, so that every plate settles alike. Each tie is drawn
as 16 series segments, because the kit places a
resistor's capacitance at its two ends, and one
lumped 1 MOhm put 19 fF on the plate and slowed band
15 by 38% (tt)} 680 3320 0 0 0.2 0.2 {}
T {ring stage 2} 1800 2200 0 0 0.4 0.4 {}
N 1800 2300 3600 2300 {}
N 1800 3300 3600 3300 {}
C {lab_pin.sym} 1800 2300 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1800 3300 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 2400 0 0 {name=msp2 body=vdd W=112 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2020 2370 2020 2300 {}
N 1980 2400 1940 2400 {}
C {lab_pin.sym} 1940 2400 0 0 {name=l71 lab=vbp}
N 2020 2430 2020 2470 {}
C {lab_wire.sym} 2020 2450 0 0 {name=lw17 lab=sp2}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 2500 0 0 {name=mip2 body=vdd W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2020 2530 2020 2570 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 2600 0 0 {name=min2 body=vss W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2020 2630 2020 2670 {}
C {lab_wire.sym} 2020 2650 0 0 {name=lw18 lab=sn2}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 2700 0 0 {name=msn2 body=vss W=40 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1980 2700 1940 2700 {}
C {lab_pin.sym} 1940 2700 0 0 {name=l72 lab=vbn}
N 2020 2730 2020 3300 {}
N 1980 2500 1960 2500 {}
N 1960 2500 1960 2600 {}
N 1960 2600 1980 2600 {}
N 1920 2550 1960 2550 {}
C {lab_pin.sym} 1920 2550 0 0 {name=l73 lab=n1}
N 2020 2550 3350 2550 {}
C {lab_wire.sym} 2100 2550 0 0 {name=lw19 lab=n2}
T {Sizes, ties and wire loads as in stage 1} 1800 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2650 0 0 {name=cf2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 2200 2620 2200 2550 {}
N 2200 2680 2200 3300 {}
C {devices/capa.sym} 2350 2650 0 0 {name=cwn2 m=1 value=6f}
N 2350 2620 2350 2550 {}
N 2350 2680 2350 3300 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 2700 0 0 {name=mpark2 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2500 2670 2500 2550 {}
N 2460 2700 2420 2700 {}
C {lab_pin.sym} 2420 2700 0 0 {name=l74 lab=enb}
N 2500 2730 2500 3300 {}
T {W 0.42: parks n2
low with en low} 2520 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 2650 0 0 {name=cb20 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 2650 2620 2650 2550 {}
N 2650 2680 2650 2760 {}
C {lab_wire.sym} 2650 2720 0 0 {name=lw20 lab=bk20}
C {sky130_fd_pr/nfet3_01v8.sym} 2630 2790 0 0 {name=msw20 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2610 2790 2590 2790 {}
C {lab_pin.sym} 2590 2790 0 0 {name=l75 lab=bandb0}
N 2650 2820 2650 3300 {}
C {sky130_fd_pr/res_high_po.sym} 2740 3000 0 0 {name=rt20[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2740 2970 0 1 {name=l76 lab=t20[14:0],vtie0}
C {lab_pin.sym} 2740 3030 0 1 {name=l77 lab=bk20,t20[14:0]}
N 2720 3000 2720 3300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 2650 0 0 {name=cb21 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 2880 2620 2880 2550 {}
N 2880 2680 2880 2760 {}
C {lab_wire.sym} 2880 2720 0 0 {name=lw21 lab=bk21}
C {sky130_fd_pr/nfet3_01v8.sym} 2860 2790 0 0 {name=msw21 body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2840 2790 2820 2790 {}
C {lab_pin.sym} 2820 2790 0 0 {name=l78 lab=bandb1}
N 2880 2820 2880 3300 {}
C {sky130_fd_pr/res_high_po.sym} 2970 3000 0 0 {name=rt21[15:0] W=0.35 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2970 2970 0 1 {name=l79 lab=t21[14:0],vtie1}
C {lab_pin.sym} 2970 3030 0 1 {name=l80 lab=bk21,t21[14:0]}
N 2950 3000 2950 3300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3110 2650 0 0 {name=cb22 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 3110 2620 3110 2550 {}
N 3110 2680 3110 2760 {}
C {lab_wire.sym} 3110 2720 0 0 {name=lw22 lab=bk22}
C {sky130_fd_pr/nfet3_01v8.sym} 3090 2790 0 0 {name=msw22 body=vss W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3070 2790 3050 2790 {}
C {lab_pin.sym} 3050 2790 0 0 {name=l81 lab=bandb2}
N 3110 2820 3110 3300 {}
C {sky130_fd_pr/res_high_po.sym} 3200 3000 0 0 {name=rt22[15:0] W=0.35 L=15.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 2970 0 1 {name=l82 lab=t22[14:0],vtie2}
C {lab_pin.sym} 3200 3030 0 1 {name=l83 lab=bk22,t22[14:0]}
N 3180 3000 3180 3300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 2650 0 0 {name=cb23 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 3340 2620 3340 2550 {}
N 3340 2680 3340 2760 {}
C {lab_wire.sym} 3340 2720 0 0 {name=lw23 lab=bk23}
C {sky130_fd_pr/nfet3_01v8.sym} 3320 2790 0 0 {name=msw23 body=vss W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3300 2790 3280 2790 {}
C {lab_pin.sym} 3280 2790 0 0 {name=l84 lab=bandb3}
N 3340 2820 3340 3300 {}
C {sky130_fd_pr/res_high_po.sym} 3430 3000 0 0 {name=rt23[15:0] W=0.35 L=7.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3430 2970 0 1 {name=l85 lab=t23[14:0],vtie3}
C {lab_pin.sym} 3430 3030 0 1 {name=l86 lab=bk23,t23[14:0]}
N 3410 3000 3410 3300 {}
T {ring stage 3} 3700 2200 0 0 0.4 0.4 {}
N 3700 2300 5500 2300 {}
N 3700 3300 5500 3300 {}
C {lab_pin.sym} 3700 2300 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 3700 3300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 3900 2400 0 0 {name=msp3 body=vdd W=112 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 2370 3920 2300 {}
N 3880 2400 3840 2400 {}
C {lab_pin.sym} 3840 2400 0 0 {name=l89 lab=vbp}
N 3920 2430 3920 2470 {}
C {lab_wire.sym} 3920 2450 0 0 {name=lw24 lab=sp3}
C {sky130_fd_pr/pfet3_01v8.sym} 3900 2500 0 0 {name=mip3 body=vdd W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 2530 3920 2570 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3900 2600 0 0 {name=min3 body=vss W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3920 2630 3920 2670 {}
C {lab_wire.sym} 3920 2650 0 0 {name=lw25 lab=sn3}
C {sky130_fd_pr/nfet3_01v8.sym} 3900 2700 0 0 {name=msn3 body=vss W=40 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3880 2700 3840 2700 {}
C {lab_pin.sym} 3840 2700 0 0 {name=l90 lab=vbn}
N 3920 2730 3920 3300 {}
N 3880 2500 3860 2500 {}
N 3860 2500 3860 2600 {}
N 3860 2600 3880 2600 {}
N 3820 2550 3860 2550 {}
C {lab_pin.sym} 3820 2550 0 0 {name=l91 lab=n2}
N 3920 2550 5250 2550 {}
C {lab_wire.sym} 4000 2550 0 0 {name=lw26 lab=n3}
T {Sizes, ties and wire loads as in stage 1} 3700 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 2650 0 0 {name=cf3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 4100 2620 4100 2550 {}
N 4100 2680 4100 3300 {}
C {devices/capa.sym} 4250 2650 0 0 {name=cwn3 m=1 value=6f}
N 4250 2620 4250 2550 {}
N 4250 2680 4250 3300 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4380 2700 0 0 {name=mstop body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4400 2670 4400 2550 {}
N 4360 2700 4320 2700 {}
C {lab_pin.sym} 4320 2700 0 0 {name=l92 lab=enb}
N 4400 2730 4400 3300 {}
T {W 0.42: holds n3
low with en low} 4420 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4550 2650 0 0 {name=cb30 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 4550 2620 4550 2550 {}
N 4550 2680 4550 2760 {}
C {lab_wire.sym} 4550 2720 0 0 {name=lw27 lab=bk30}
C {sky130_fd_pr/nfet3_01v8.sym} 4530 2790 0 0 {name=msw30 body=vss W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4510 2790 4490 2790 {}
C {lab_pin.sym} 4490 2790 0 0 {name=l93 lab=bandb0}
N 4550 2820 4550 3300 {}
C {sky130_fd_pr/res_high_po.sym} 4640 3000 0 0 {name=rt30[15:0] W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4640 2970 0 1 {name=l94 lab=t30[14:0],vtie0}
C {lab_pin.sym} 4640 3030 0 1 {name=l95 lab=bk30,t30[14:0]}
N 4620 3000 4620 3300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4780 2650 0 0 {name=cb31 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 4780 2620 4780 2550 {}
N 4780 2680 4780 2760 {}
C {lab_wire.sym} 4780 2720 0 0 {name=lw28 lab=bk31}
C {sky130_fd_pr/nfet3_01v8.sym} 4760 2790 0 0 {name=msw31 body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4740 2790 4720 2790 {}
C {lab_pin.sym} 4720 2790 0 0 {name=l96 lab=bandb1}
N 4780 2820 4780 3300 {}
C {sky130_fd_pr/res_high_po.sym} 4870 3000 0 0 {name=rt31[15:0] W=0.35 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4870 2970 0 1 {name=l97 lab=t31[14:0],vtie1}
C {lab_pin.sym} 4870 3030 0 1 {name=l98 lab=bk31,t31[14:0]}
N 4850 3000 4850 3300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5010 2650 0 0 {name=cb32 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 5010 2620 5010 2550 {}
N 5010 2680 5010 2760 {}
C {lab_wire.sym} 5010 2720 0 0 {name=lw29 lab=bk32}
C {sky130_fd_pr/nfet3_01v8.sym} 4990 2790 0 0 {name=msw32 body=vss W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4970 2790 4950 2790 {}
C {lab_pin.sym} 4950 2790 0 0 {name=l99 lab=bandb2}
N 5010 2820 5010 3300 {}
C {sky130_fd_pr/res_high_po.sym} 5100 3000 0 0 {name=rt32[15:0] W=0.35 L=15.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5100 2970 0 1 {name=l100 lab=t32[14:0],vtie2}
C {lab_pin.sym} 5100 3030 0 1 {name=l101 lab=bk32,t32[14:0]}
N 5080 3000 5080 3300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5240 2650 0 0 {name=cb33 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 5240 2620 5240 2550 {}
N 5240 2680 5240 2760 {}
C {lab_wire.sym} 5240 2720 0 0 {name=lw30 lab=bk33}
C {sky130_fd_pr/nfet3_01v8.sym} 5220 2790 0 0 {name=msw33 body=vss W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5200 2790 5180 2790 {}
C {lab_pin.sym} 5180 2790 0 0 {name=l102 lab=bandb3}
N 5240 2820 5240 3300 {}
C {sky130_fd_pr/res_high_po.sym} 5330 3000 0 0 {name=rt33[15:0] W=0.35 L=7.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5330 2970 0 1 {name=l103 lab=t33[14:0],vtie3}
C {lab_pin.sym} 5330 3030 0 1 {name=l104 lab=bk33,t33[14:0]}
N 5310 3000 5310 3300 {}
T {level shifter and output} -100 3500 0 0 0.4 0.4 {}
N -100 3600 1400 3600 {}
N -100 4200 1400 4200 {}
C {lab_pin.sym} -100 3600 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -100 4200 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 100 3740 0 0 {name=mps1 body=vdd W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 3860 0 0 {name=mns1 body=vss W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 3710 120 3600 {}
N 120 3890 120 4200 {}
N 120 3770 120 3830 {}
N 80 3740 80 3860 {}
N 40 3800 80 3800 {}
C {lab_pin.sym} 40 3800 0 0 {name=l107 lab=n3}
N 120 3800 400 3800 {}
C {lab_wire.sym} 260 3800 0 0 {name=lw31 lab=s1}
C {sky130_fd_pr/pfet3_01v8.sym} 420 3740 0 0 {name=mps2 body=vdd W=9.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 3860 0 0 {name=mns2 body=vss W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 3710 440 3600 {}
N 440 3890 440 4200 {}
N 440 3770 440 3830 {}
N 400 3740 400 3860 {}
N 440 3800 640 3800 {}
C {lab_pin.sym} 640 3800 0 1 {name=l108 lab=out}
C {devices/capa.sym} 600 3900 0 0 {name=cwout m=1 value=12f}
N 600 3870 600 3800 {}
N 600 3930 600 4200 {}
T {mps1, mns1 W 3/1.5: restore the swing of n3
with a light load on the ring. mps2, mns2
W 9.8/4: drive the prescaler, outbuf and the
route. mps2 is the stronger so that out rises
early enough to offset outbuf's slower rising
edge, which took clk_out to 46.6% at 2.2 GHz} -100 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 900 3740 0 0 {name=mpd1 body=vdd W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 3860 0 0 {name=mnd1 body=vss W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 3710 920 3600 {}
N 920 3890 920 4200 {}
N 920 3770 920 3830 {}
N 880 3740 880 3860 {}
N 840 3800 880 3800 {}
C {lab_pin.sym} 840 3800 0 0 {name=l109 lab=n1}
N 920 3800 1000 3800 {}
C {lab_pin.sym} 1000 3800 0 1 {name=l110 lab=d1}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 3740 0 0 {name=mpd2 body=vdd W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 3860 0 0 {name=mnd2 body=vss W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 3710 1240 3600 {}
N 1240 3890 1240 4200 {}
N 1240 3770 1240 3830 {}
N 1200 3740 1200 3860 {}
N 1160 3800 1200 3800 {}
C {lab_pin.sym} 1160 3800 0 0 {name=l111 lab=n2}
N 1240 3800 1320 3800 {}
C {lab_pin.sym} 1320 3800 0 1 {name=l112 lab=d2}
T {mpd1, mnd1 and mpd2, mnd2: dummies of mps1,
mns1, so that every ring node carries the same load} 760 3940 0 0 0.2 0.2 {}
