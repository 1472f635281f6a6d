v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdd is not used inside the filter} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 60 0 0 {name=p2 lab=zero}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {20k, width shared with the bias reference} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=33 MF=21 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 360 -30 0 0 {name=l4 lab=zero}
C {lab_pin.sym} 360 30 0 0 {name=l5 lab=vss}
T {21 x 2.0p = 42p} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=34.7 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 720 -30 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=vss}
T {2.1p, c1/c2 = 20} 660 50 0 0 0.2 0.2 {}
