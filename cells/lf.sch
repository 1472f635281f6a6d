v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second-order loop filter} -300 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=vctrl}
C {iopin.sym} -300 -40 0 1 {name=p2 lab=zero}
C {iopin.sym} -300 200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 80 0 1 {name=p4 lab=vss}
T {vdd is not used inside the filter} -260 190 0 0 0.2 0.2 {}
N -300 -200 300 -200 {}
N -300 80 0 80 {}
N 0 80 300 80 {}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=R1 W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
N 0 -150 0 -200 {}
N 0 -90 0 -40 {}
N -300 -40 0 -40 {}
N -20 -120 -60 -120 {}
C {gnd.sym} -60 -120 0 0 {name=l1 lab=vss global=false}
T {R about 20 kOhm, width shared
with the pump's bias reference,
so Icp R holds over corners} -280 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -10 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=33 MF=21 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 0 20 0 80 {}
T {C1 = 42 pF (21 x 2.0 pF),
sets the zero with R} 140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -120 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=34.7 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
N 300 -150 300 -200 {}
N 300 -90 300 80 {}
T {C2 = 2.1 pF,
C1/C2 = 20} 320 -60 0 0 0.2 0.2 {}
