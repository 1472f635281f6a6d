v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1600 340 0 0 {name=p1 lab=up}
C {ipin.sym} -1600 380 0 0 {name=p2 lab=upb}
C {ipin.sym} -1600 420 0 0 {name=p3 lab=dn}
C {ipin.sym} -1600 460 0 0 {name=p4 lab=dnb}
C {ipin.sym} -1600 -800 0 0 {name=p5 lab=icp[3:0]}
C {ipin.sym} -1600 -180 0 0 {name=p6 lab=ib_cp}
C {ipin.sym} -1600 -1000 0 0 {name=p7 lab=ib_amp}
C {opin.sym} 1900 40 0 0 {name=p8 lab=out}
C {iopin.sym} -1600 -940 0 1 {name=p9 lab=vdd}
C {iopin.sym} -1600 260 0 1 {name=p10 lab=vss}
T {code inverters} -1440 -1120 0 0 0.4 0.4 {}
T {code-weighted sources} -300 -1120 0 0 0.4 0.4 {}
T {replica amplifier} 960 -1120 0 0 0.4 0.4 {}
T {unit current mirror and cascode bias} -1440 -620 0 0 0.4 0.4 {}
T {current steering} -40 -560 0 0 0.4 0.4 {}
T {code-weighted sinks} -300 320 0 0 0.4 0.4 {}
T {Iu = 1.6 uA. The pump current is Iu (code + 1), steered to out or to rep, so the sources never switch off.} -300 440 0 0 0.3 0.3 {}
N -1600 -940 1720 -940 {}
N -1600 260 680 260 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1400 -860 0 0 {name=M1 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 -740 0 0 {name=M2 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1380 -890 -1380 -940 {}
N -1380 -830 -1380 -770 {}
N -1380 -710 -1380 -660 {}
N -1420 -860 -1420 -740 {}
N -1460 -800 -1420 -800 {}
N -1380 -800 -1320 -800 {}
C {lab_pin.sym} -1460 -800 0 0 {name=l400 lab=icp[0]}
C {lab_pin.sym} -1320 -800 0 1 {name=l401 lab=icpb0}
C {sky130_fd_pr/pfet3_01v8.sym} -1120 -860 0 0 {name=M3 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1120 -740 0 0 {name=M4 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1100 -890 -1100 -940 {}
N -1100 -830 -1100 -770 {}
N -1100 -710 -1100 -660 {}
N -1140 -860 -1140 -740 {}
N -1180 -800 -1140 -800 {}
N -1100 -800 -1040 -800 {}
C {lab_pin.sym} -1180 -800 0 0 {name=l402 lab=icp[1]}
C {lab_pin.sym} -1040 -800 0 1 {name=l403 lab=icpb1}
C {sky130_fd_pr/pfet3_01v8.sym} -840 -860 0 0 {name=M5 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -840 -740 0 0 {name=M6 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -820 -890 -820 -940 {}
N -820 -830 -820 -770 {}
N -820 -710 -820 -660 {}
N -860 -860 -860 -740 {}
N -900 -800 -860 -800 {}
N -820 -800 -760 -800 {}
C {lab_pin.sym} -900 -800 0 0 {name=l404 lab=icp[2]}
C {lab_pin.sym} -760 -800 0 1 {name=l405 lab=icpb2}
C {sky130_fd_pr/pfet3_01v8.sym} -560 -860 0 0 {name=M7 body=vdd W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -560 -740 0 0 {name=M8 body=vss W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -540 -890 -540 -940 {}
N -540 -830 -540 -770 {}
N -540 -710 -540 -660 {}
N -580 -860 -580 -740 {}
N -620 -800 -580 -800 {}
N -540 -800 -480 -800 {}
C {lab_pin.sym} -620 -800 0 0 {name=l406 lab=icp[3]}
C {lab_pin.sym} -480 -800 0 1 {name=l407 lab=icpb3}
N -1380 -660 -500 -660 {}
C {gnd.sym} -500 -660 0 0 {name=l408 lab=vss global=false}
T {W 0.84 over 0.42: min inverters, the code is static} -1440 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -300 -860 0 0 {name=M15 body=vdd W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -300 -760 0 0 {name=M16 body=vdd W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -280 -890 -280 -940 {}
N -280 -830 -280 -790 {}
N -280 -730 -280 -680 {}
N -320 -760 -320 -710 {}
N -320 -860 -340 -860 {}
C {lab_wire.sym} -280 -810 0 0 {name=l300 lab=pu0}
C {gnd.sym} -340 -860 0 0 {name=l301 lab=vss global=false}
T {always on, 1 unit} -330 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -60 -860 0 0 {name=M17 body=vdd W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -60 -760 0 0 {name=M18 body=vdd W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -40 -890 -40 -940 {}
N -40 -830 -40 -790 {}
N -40 -730 -40 -680 {}
N -80 -760 -80 -710 {}
N -80 -860 -100 -860 {}
C {lab_wire.sym} -40 -810 0 0 {name=l302 lab=pu1}
C {lab_pin.sym} -100 -860 0 0 {name=l303 lab=icpb0}
T {bit 0, 1 unit} -90 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -860 0 0 {name=M19 body=vdd W=1 L=0.3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -760 0 0 {name=M20 body=vdd W=3 L=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 200 -890 200 -940 {}
N 200 -830 200 -790 {}
N 200 -730 200 -680 {}
N 160 -760 160 -710 {}
N 160 -860 140 -860 {}
C {lab_wire.sym} 200 -810 0 0 {name=l304 lab=pu2}
C {lab_pin.sym} 140 -860 0 0 {name=l305 lab=icpb1}
T {bit 1, 2 units} 150 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 420 -860 0 0 {name=M21 body=vdd W=1 L=0.3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 420 -760 0 0 {name=M22 body=vdd W=3 L=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 -890 440 -940 {}
N 440 -830 440 -790 {}
N 440 -730 440 -680 {}
N 400 -760 400 -710 {}
N 400 -860 380 -860 {}
C {lab_wire.sym} 440 -810 0 0 {name=l306 lab=pu3}
C {lab_pin.sym} 380 -860 0 0 {name=l307 lab=icpb2}
T {bit 2, 4 units} 390 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 660 -860 0 0 {name=M23 body=vdd W=1 L=0.3 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 660 -760 0 0 {name=M24 body=vdd W=3 L=3 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 680 -890 680 -940 {}
N 680 -830 680 -790 {}
N 680 -730 680 -680 {}
N 640 -760 640 -710 {}
N 640 -860 620 -860 {}
C {lab_wire.sym} 680 -810 0 0 {name=l308 lab=pu4}
C {lab_pin.sym} 620 -860 0 0 {name=l309 lab=icpb3}
T {bit 3, 8 units} 630 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -300 80 0 0 {name=M25 body=vss W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -300 180 0 0 {name=M26 body=vss W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -280 50 -280 0 {}
N -280 110 -280 150 {}
N -280 210 -280 260 {}
N -320 80 -320 130 {}
N -320 180 -340 180 {}
C {lab_wire.sym} -280 140 0 0 {name=l310 lab=nd0}
C {vdd.sym} -340 180 0 0 {name=l311 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} -60 80 0 0 {name=M27 body=vss W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -60 180 0 0 {name=M28 body=vss W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -40 50 -40 0 {}
N -40 110 -40 150 {}
N -40 210 -40 260 {}
N -80 80 -80 130 {}
N -80 180 -100 180 {}
C {lab_wire.sym} -40 140 0 0 {name=l312 lab=nd1}
C {lab_pin.sym} -100 180 0 0 {name=l313 lab=icp[0]}
C {sky130_fd_pr/nfet3_01v8.sym} 180 80 0 0 {name=M29 body=vss W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 180 0 0 {name=M30 body=vss W=1 L=0.3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 50 200 0 {}
N 200 110 200 150 {}
N 200 210 200 260 {}
N 160 80 160 130 {}
N 160 180 140 180 {}
C {lab_wire.sym} 200 140 0 0 {name=l314 lab=nd2}
C {lab_pin.sym} 140 180 0 0 {name=l315 lab=icp[1]}
C {sky130_fd_pr/nfet3_01v8.sym} 420 80 0 0 {name=M31 body=vss W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 180 0 0 {name=M32 body=vss W=1 L=0.3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 50 440 0 {}
N 440 110 440 150 {}
N 440 210 440 260 {}
N 400 80 400 130 {}
N 400 180 380 180 {}
C {lab_wire.sym} 440 140 0 0 {name=l316 lab=nd3}
C {lab_pin.sym} 380 180 0 0 {name=l317 lab=icp[2]}
C {sky130_fd_pr/nfet3_01v8.sym} 660 80 0 0 {name=M33 body=vss W=2 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 180 0 0 {name=M34 body=vss W=1 L=0.3 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 680 50 680 0 {}
N 680 110 680 150 {}
N 680 210 680 260 {}
N 640 80 640 130 {}
N 640 180 620 180 {}
C {lab_wire.sym} 680 140 0 0 {name=l318 lab=nd4}
C {lab_pin.sym} 620 180 0 0 {name=l319 lab=icp[3]}
C {sky130_fd_pr/pfet3_01v8.sym} -1400 -460 0 0 {name=M9 body=vdd W=1 L=0.3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -1400 -360 0 0 {name=M10 body=vdd W=3 L=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -1400 -260 0 0 {name=M60 body=vdd W=4 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -1380 -490 -1380 -560 {}
N -1380 -430 -1380 -390 {}
N -1380 -330 -1380 -290 {}
N -1380 -230 -1380 -180 {}
N -1420 -360 -1460 -360 {}
N -1460 -360 -1460 -180 {}
N -1600 -180 -1460 -180 {}
N -1460 -180 -1380 -180 {}
N -1420 -460 -1440 -460 {}
C {gnd.sym} -1440 -460 0 0 {name=l501 lab=vss global=false}
N -1420 -260 -1500 -260 {}
C {lab_pin.sym} -1500 -260 0 0 {name=l502 lab=pcas}
C {lab_wire.sym} -1380 -410 0 0 {name=l503 lab=ps0}
C {lab_wire.sym} -1380 -310 0 0 {name=l504 lab=pk0}
N -1380 -560 -680 -560 {}
C {vdd.sym} -680 -560 0 0 {name=l505 lab=vdd global=false}
T {ib_cp sinks 4 Iu (6.4 uA)
W/L 3/3 x4: 0.2 V overdrive
cascoded diode, same vsd as
every source unit} -1560 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1150 -460 0 0 {name=M11 body=vdd W=1 L=0.3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -1150 -360 0 0 {name=M12 body=vdd W=3 L=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -1150 -260 0 0 {name=M61 body=vdd W=4 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1150 -100 0 0 {name=M62 body=vss W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1150 0 0 0 {name=M13 body=vss W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1150 100 0 0 {name=M14 body=vss W=1 L=0.3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1130 -490 -1130 -560 {}
N -1130 -430 -1130 -390 {}
N -1130 -330 -1130 -290 {}
N -1130 -230 -1130 -130 {}
N -1130 -70 -1130 -30 {}
N -1130 30 -1130 70 {}
N -1130 130 -1130 160 {}
C {gnd.sym} -1130 160 0 0 {name=l506 lab=vss global=false}
N -1170 -460 -1190 -460 {}
C {gnd.sym} -1190 -460 0 0 {name=l507 lab=vss global=false}
N -1170 -360 -1190 -360 {}
C {lab_pin.sym} -1190 -360 0 0 {name=l508 lab=ib_cp}
N -1170 -260 -1190 -260 {}
C {lab_pin.sym} -1190 -260 0 0 {name=l509 lab=pcas}
N -1170 -100 -1190 -100 {}
C {lab_pin.sym} -1190 -100 0 0 {name=l510 lab=ncas}
N -1170 0 -1210 0 {}
N -1210 0 -1210 -200 {}
N -1210 -200 -1130 -200 {}
N -1170 100 -1190 100 {}
C {vdd.sym} -1190 100 0 0 {name=l511 lab=vdd global=false}
C {lab_wire.sym} -1130 -410 0 0 {name=l512 lab=ps1}
C {lab_wire.sym} -1130 -310 0 0 {name=l513 lab=pk1}
C {lab_wire.sym} -1130 -160 0 0 {name=l514 lab=nb}
C {lab_wire.sym} -1130 -50 0 0 {name=l515 lab=nk0}
C {lab_wire.sym} -1130 50 0 0 {name=l516 lab=ns0}
T {4 Iu copied into the
n diode, W/L 2/4 x4:
0.17 V overdrive, and
its switch dummy} -1080 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -900 -460 0 0 {name=M54 body=vdd W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -900 -300 0 0 {name=M55 body=vss W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -880 -490 -880 -560 {}
N -880 -430 -880 -330 {}
N -880 -270 -880 -250 {}
C {gnd.sym} -880 -250 0 0 {name=l517 lab=vss global=false}
N -920 -460 -940 -460 {}
N -940 -460 -940 -400 {}
N -940 -400 -880 -400 {}
N -920 -300 -940 -300 {}
C {lab_pin.sym} -940 -300 0 0 {name=l518 lab=ncas}
C {lab_wire.sym} -880 -370 0 0 {name=l519 lab=pcas}
T {W/L 0.5/2 weak diode:
pcas 0.46 V, source
units keep 0.28 V;
fed from ncas, so no
start-up loop} -960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -700 -460 0 0 {name=M57 body=vdd W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -700 -360 0 0 {name=M58 body=vdd W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -700 -200 0 0 {name=M59 body=vss W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 -490 -680 -560 {}
N -680 -430 -680 -390 {}
N -680 -330 -680 -230 {}
N -680 -170 -680 -150 {}
C {gnd.sym} -680 -150 0 0 {name=l520 lab=vss global=false}
N -720 -460 -740 -460 {}
C {gnd.sym} -740 -460 0 0 {name=l521 lab=vss global=false}
N -720 -360 -740 -360 {}
C {lab_pin.sym} -740 -360 0 0 {name=l522 lab=ib_cp}
N -720 -200 -740 -200 {}
N -740 -200 -740 -280 {}
N -740 -280 -680 -280 {}
C {lab_wire.sym} -680 -410 0 0 {name=l523 lab=pc0}
C {lab_wire.sym} -680 -300 0 0 {name=l524 lab=ncas}
T {one unit, 1.6 uA, into the
W/L 0.42/6 weak diode:
ncas 1.03 V, sink units
keep 0.28 V} -760 -120 0 0 0.2 0.2 {}
N -340 -710 640 -710 {}
C {lab_pin.sym} -340 -710 0 0 {name=l525 lab=ib_cp}
N -280 -680 760 -680 {}
T {switch W/L 1/0.3 on the supply side, so it adds no charge at out
mirror W/L 3/3: 1.6 uA a unit at 0.2 V overdrive, 3 um long for output resistance} -300 -1070 0 0 0.2 0.2 {}
C {lab_wire.sym} 700 -680 0 0 {name=l526 lab=cu}
C {devices/capa.sym} 760 -650 0 0 {name=cw5 m=1 value=4f}
C {gnd.sym} 760 -620 0 0 {name=l527 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -600 0 0 {name=M52 body=vdd W=16 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -630 220 -680 {}
N 180 -600 160 -600 {}
C {lab_pin.sym} 160 -600 0 0 {name=l528 lab=pcas}
T {W 16: shared cascode for
16 units, 0.44 V across} 280 -640 0 0 0.2 0.2 {}
N 220 -570 220 -500 {}
N 120 -500 220 -500 {}
N 220 -500 360 -500 {}
N 360 -500 460 -500 {}
N 120 -500 120 -470 {}
N 360 -500 360 -470 {}
C {lab_wire.sym} 300 -500 0 0 {name=l529 lab=su}
C {devices/capa.sym} 460 -470 0 0 {name=cw3 m=1 value=2f}
C {gnd.sym} 460 -440 0 0 {name=l530 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -440 0 0 {name=M36 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 340 -440 0 0 {name=M35 body=vdd W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -240 0 0 {name=M38 body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 -240 0 0 {name=M37 body=vss W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 -440 60 -440 {}
C {lab_pin.sym} 60 -440 0 0 {name=l531 lab=up}
N 320 -440 300 -440 {}
C {lab_pin.sym} 300 -440 0 0 {name=l532 lab=upb}
N 80 -240 60 -240 {}
C {lab_pin.sym} 60 -240 0 0 {name=l533 lab=dnb}
N 320 -240 300 -240 {}
C {lab_pin.sym} 300 -240 0 0 {name=l534 lab=dn}
N 120 -410 120 -270 {}
N 360 -410 360 -340 {}
N 360 -340 360 -270 {}
C {lab_wire.sym} 120 -330 0 0 {name=l535 lab=rep}
N 360 -340 560 -340 {}
N 560 -340 900 -340 {}
N 900 -340 1040 -340 {}
N 900 -340 900 40 {}
N 900 40 1900 40 {}
C {lab_wire.sym} 700 -340 0 0 {name=l536 lab=out}
C {devices/capa.sym} 560 -310 0 0 {name=cw1 m=1 value=12f}
C {gnd.sym} 560 -280 0 0 {name=l537 lab=vss global=false}
T {W/L 2/0.15: 12.8 uA at code 7,
0.16 V across, short for little
charge; rep on the left, out
on the right} -120 -180 0 0 0.2 0.2 {}
N 120 -210 120 -180 {}
N 360 -210 360 -180 {}
N 120 -180 220 -180 {}
N 220 -180 360 -180 {}
N 360 -180 460 -180 {}
N 220 -180 220 -110 {}
C {lab_wire.sym} 300 -180 0 0 {name=l538 lab=sd}
C {devices/capa.sym} 460 -150 0 0 {name=cw4 m=1 value=2f}
C {gnd.sym} 460 -120 0 0 {name=l539 lab=vss global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -80 0 0 {name=M53 body=vss W=6 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 -80 160 -80 {}
C {lab_pin.sym} 160 -80 0 0 {name=l540 lab=ncas}
N 220 -50 220 0 {}
T {W 6: shared cascode,
0.56 V across} 280 -100 0 0 0.2 0.2 {}
N -280 0 760 0 {}
C {lab_wire.sym} 700 0 0 0 {name=l541 lab=cd}
C {devices/capa.sym} 760 30 0 0 {name=cw6 m=1 value=4f}
C {gnd.sym} 760 60 0 0 {name=l542 lab=vss global=false}
N -340 130 640 130 {}
C {lab_pin.sym} -340 130 0 0 {name=l543 lab=nb}
T {mirror W/L 2/4: 1.6 uA a unit at 0.17 V overdrive, switch W/L 1/0.3 at the supply side} -300 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -860 0 0 {name=M39 body=vdd W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -890 1020 -940 {}
N 1020 -830 1020 -780 {}
N 980 -860 960 -860 {}
N 960 -860 960 -800 {}
N 960 -800 1020 -800 {}
C {lab_pin.sym} 1020 -780 0 1 {name=l544 lab=ib_amp}
T {W/L 4/1 diode:
5.2 uA from ib_amp} 880 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 -860 0 0 {name=M40 body=vdd W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1260 -890 1260 -940 {}
N 1220 -860 1200 -860 {}
C {lab_pin.sym} 1200 -860 0 0 {name=l545 lab=ib_amp}
N 1260 -830 1260 -800 {}
N 1160 -800 1260 -800 {}
N 1260 -800 1400 -800 {}
N 1160 -800 1160 -770 {}
N 1400 -800 1400 -770 {}
C {lab_wire.sym} 1330 -800 0 0 {name=l546 lab=tp}
T {W/L 8/1: 10 uA tail of
the p pair for out near vdd} 1100 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 -740 0 0 {name=M48 body=vdd W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -740 0 0 {name=M49 body=vdd W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1360 -740 1340 -740 {}
N 1340 -740 1340 -680 {}
N 1340 -680 1400 -680 {}
N 1160 -710 1160 -630 {}
N 1400 -710 1400 -630 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 -600 0 0 {name=M50 body=vss W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -600 0 0 {name=M51 body=vss W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1160 -570 1160 -550 {}
N 1400 -570 1400 -550 {}
C {gnd.sym} 1160 -550 0 0 {name=l547 lab=vss global=false}
C {gnd.sym} 1400 -550 0 0 {name=l548 lab=vss global=false}
N 1120 -600 1100 -600 {}
N 1100 -600 1100 -660 {}
N 1100 -660 1160 -660 {}
N 1360 -600 1280 -600 {}
N 1280 -600 1280 -660 {}
N 1280 -660 1160 -660 {}
C {lab_wire.sym} 1200 -660 0 0 {name=l549 lab=db}
N 1400 -680 1500 -680 {}
N 1500 -680 1500 -360 {}
T {W/L 8/1 p pair, off at 0.9 V,
W/L 2/2 n load} 1460 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 -860 0 0 {name=M41 body=vdd W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -890 1720 -940 {}
N 1680 -860 1660 -860 {}
C {lab_pin.sym} 1660 -860 0 0 {name=l550 lab=ib_amp}
N 1720 -830 1720 -590 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 -560 0 0 {name=M42 body=vss W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 -530 1720 -510 {}
C {gnd.sym} 1720 -510 0 0 {name=l551 lab=vss global=false}
N 1680 -560 1660 -560 {}
N 1660 -560 1660 -620 {}
N 1660 -620 1720 -620 {}
C {lab_wire.sym} 1720 -700 0 0 {name=l552 lab=nab}
T {W/L 4/1: 5.2 uA into
the n tail's diode} 1760 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 -420 0 0 {name=M46 body=vdd W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -420 0 0 {name=M47 body=vdd W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1160 -450 1160 -470 {}
N 1400 -450 1400 -470 {}
C {vdd.sym} 1160 -470 0 0 {name=l553 lab=vdd global=false}
C {vdd.sym} 1400 -470 0 0 {name=l554 lab=vdd global=false}
N 1120 -420 1100 -420 {}
N 1100 -420 1100 -360 {}
N 1100 -360 1160 -360 {}
N 1360 -420 1280 -420 {}
N 1280 -420 1280 -360 {}
N 1280 -360 1160 -360 {}
N 1160 -390 1160 -330 {}
N 1400 -390 1400 -330 {}
C {lab_wire.sym} 1220 -360 0 0 {name=l555 lab=da}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 -300 0 0 {name=M44 body=vss W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -300 0 0 {name=M45 body=vss W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1360 -300 1340 -300 {}
N 1340 -300 1340 -360 {}
N 1340 -360 1400 -360 {}
N 1400 -360 1500 -360 {}
N 1500 -360 1560 -360 {}
N 1560 -360 1640 -360 {}
C {lab_wire.sym} 1460 -360 0 0 {name=l556 lab=rep}
N 1160 -270 1160 -240 {}
N 1400 -270 1400 -240 {}
N 1160 -240 1260 -240 {}
N 1260 -240 1400 -240 {}
N 1260 -240 1260 -210 {}
C {lab_wire.sym} 1330 -240 0 0 {name=l557 lab=tn}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 -180 0 0 {name=M43 body=vss W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1260 -150 1260 -130 {}
C {gnd.sym} 1260 -130 0 0 {name=l558 lab=vss global=false}
N 1220 -180 1200 -180 {}
C {lab_pin.sym} 1200 -180 0 0 {name=l559 lab=nab}
T {W/L 8/2 load: low vsg (1.21 V)
keeps the n pair saturated
W/L 4/1 n pair: 4.9 uA each at
0.07 V overdrive, large for offset
W/L 4/1 tail: 9.8 uA} 1460 -300 0 0 0.2 0.2 {}
N 1040 -740 1040 -300 {}
N 1040 -740 1120 -740 {}
N 1040 -300 1120 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -330 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 1560 -300 1560 -280 {}
C {gnd.sym} 1560 -280 0 0 {name=l560 lab=vss global=false}
C {devices/capa.sym} 1640 -330 0 0 {name=cw2 m=1 value=5f}
N 1640 -300 1640 -280 {}
C {gnd.sym} 1640 -280 0 0 {name=l561 lab=vss global=false}
T {1 pF MIM holds rep
through long pulses} 1680 -420 0 0 0.2 0.2 {}
T {wire loads: out 12 fF, rep 5 fF, su and sd 2 fF, cu and cd 4 fF} -300 -20 0 0 0.2 0.2 {}
