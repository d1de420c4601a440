v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna24_s1: stage 1 of lna24
transformer-coupled HBT cascode} 40 -200 0 0 0.4 0.4 {}
N 60 -20 160 -20 {lab=VB2}
N 160 -20 260 -20 {lab=VB2}
N 160 -20 160 0 {lab=VB2}
N 160 60 160 80 {lab=VSS}
N 300 -50 300 -100 {lab=OUT}
N 300 -100 660 -100 {lab=OUT}
N 300 -20 360 -20 {lab=VSS}
N 300 10 300 70 {lab=X}
N 270 70 230 70 {lab=VSS}
N 340 100 540 100 {lab=LC}
N 540 160 540 320 {lab=VSS}
N 300 130 300 170 {lab=C1}
N 300 170 300 210 {lab=C1}
N 300 170 420 170 {lab=C1}
N 420 230 420 320 {lab=VSS}
N 60 240 260 240 {lab=IN}
N 300 240 300 270 {lab=VSS}
N 300 270 300 320 {lab=VSS}
N 60 320 300 320 {lab=VSS}
N 300 320 420 320 {lab=VSS}
N 420 320 540 320 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 240 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2}
C {sg13g2_pr/npn13G2.sym} 280 -20 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=2}
C {sg13g2_pr/inductor3.sym} 300 100 2 0 {name=T1
model=inductor3
spiceprefix=X
w=4e-6
s=2.1e-6
d=200e-6
nr_r=2
m=1}
C {sg13g2_pr/cap_cmim.sym} 540 130 0 0 {name=CX
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 30 0 0 {name=CB
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=CT
model=cap_cmim
w=6.3e-6
l=6.3e-6
m=1
spiceprefix=X}
C {ipin.sym} 60 240 0 0 {name=p1 lab=IN}
C {opin.sym} 660 -100 0 0 {name=p2 lab=OUT}
C {ipin.sym} 60 -20 0 0 {name=p3 lab=VB2}
C {iopin.sym} 60 320 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 160 80 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} 360 -20 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 230 70 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 300 40 0 1 {name=p8 lab=X}
C {lab_wire.sym} 440 100 0 0 {name=p9 lab=LC}
C {lab_wire.sym} 380 170 0 0 {name=p10 lab=C1}
