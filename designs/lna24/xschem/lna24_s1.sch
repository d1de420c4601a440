v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna24_s1: stage 1 of lna24, transformer-coupled HBT cascode (thesis section 3.2.2).
Q1 CE input device, Q2 CB device; T1 (inductor3) LA on Q1 collector, LB on Q2 emitter,
centre tap LC bypassed to VSS by CX; CT tunes node C1; CB bypasses Q2's base. First-cut values: doc/lna24_s1_first_cut.md} -520 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2}
C {lab_pin.sym} -320 0 0 0 {name=p1 lab=IN}
C {lab_pin.sym} -280 -30 0 0 {name=p2 lab=C1}
C {lab_pin.sym} -280 30 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} -280 0 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=2}
C {lab_pin.sym} 80 -200 0 0 {name=p5 lab=VB2}
C {lab_pin.sym} 120 -230 0 0 {name=p6 lab=OUT}
C {lab_pin.sym} 120 -170 0 0 {name=p7 lab=X}
C {lab_pin.sym} 120 -200 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/inductor3.sym} -100 -100 0 0 {name=T1
model=inductor3
spiceprefix=X
w=4e-6
s=2.1e-6
d=200e-6
nr_r=2
m=1}
C {lab_pin.sym} -100 -130 0 0 {name=p9 lab=C1}
C {lab_pin.sym} -140 -100 0 0 {name=p10 lab=LC}
C {lab_pin.sym} -100 -70 0 0 {name=p11 lab=X}
C {lab_pin.sym} -70 -70 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -250 -200 0 0 {name=CX
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -250 -230 0 0 {name=p13 lab=LC}
C {lab_pin.sym} -250 -170 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CB
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=p15 lab=VB2}
C {lab_pin.sym} 0 -270 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=CT
model=cap_cmim
w=6.3e-6
l=6.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -400 -130 0 0 {name=p21 lab=C1}
C {lab_pin.sym} -400 -70 0 0 {name=p22 lab=VSS}
C {iopin.sym} -480 -300 0 0 {name=p17 lab=IN}
C {iopin.sym} -480 -270 0 0 {name=p18 lab=OUT}
C {iopin.sym} -480 -240 0 0 {name=p19 lab=VB2}
C {iopin.sym} -480 -210 0 0 {name=p20 lab=VSS}
