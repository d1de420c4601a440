v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna24_s1: stage 1 of lna24
transformer-coupled HBT cascode; every size comes from designs/lna24/sizing.json} -200 -520 0 0 0.4 0.4 {}
N -200 0 -150 0 {lab=IN}
N -90 0 -20 0 {lab=NI}
N 40 0 100 0 {lab=VB1}
N 100 0 160 0 {lab=VB1}
N 100 0 100 120 {lab=VB1}
N 200 0 240 0 {lab=VSS}
N 200 30 200 200 {lab=E1}
N 200 260 200 320 {lab=VSS}
N 200 -30 300 -30 {lab=C1}
N 330 10 330 60 {lab=X}
N 330 60 330 90 {lab=X}
N 330 60 420 60 {lab=X}
N 360 -30 500 -30 {lab=XE}
N 500 -30 500 -130 {lab=XE}
N 500 -160 540 -160 {lab=VSS}
N 220 -160 300 -160 {lab=VB2}
N 360 -160 410 -160 {lab=B2}
N 410 -160 460 -160 {lab=B2}
N 500 -190 500 -260 {lab=C2}
N 500 -260 570 -260 {lab=C2}
N 500 -320 500 -380 {lab=VDD}
N 630 -260 700 -260 {lab=OUT}
N 470 -320 470 -350 {lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} 700 -260 0 0 {name=p2 lab=OUT}
C {ipin.sym} 100 120 3 0 {name=p3 lab=VB1}
C {ipin.sym} 220 -160 0 0 {name=p4 lab=VB2}
C {iopin.sym} 420 60 0 0 {name=p5 lab=X}
C {iopin.sym} 500 -380 3 0 {name=p6 lab=VDD}
C {iopin.sym} 200 320 1 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -120 0 3 0 {name=CIN
model=cap_cmim
w=SIZED
l=SIZED
m=SIZED
spiceprefix=X}
C {sg13g2_pr/inductor.sym} 10 0 3 0 {name=LB
model=inductor2
device=inductor2
spiceprefix=X
w=SIZED
s=SIZED
d=SIZED
nr_r=SIZED
m=1}
C {lab_pin.sym} 40 -30 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/npn13G2l.sym} 180 0 0 0 {name=Q1
model=npn13G2l
spiceprefix=X
Nx=SIZED
El=SIZED
le=SIZED
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 240 0 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/inductor.sym} 200 230 0 0 {name=LE
model=inductor2
device=inductor2
spiceprefix=X
w=SIZED
s=SIZED
d=SIZED
nr_r=SIZED
m=1}
C {lab_pin.sym} 230 260 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/inductor3.sym} 330 -30 3 0 {name=T1
model=inductor3
device=inductor3
spiceprefix=X
w=SIZED
s=SIZED
d=SIZED
nr_r=SIZED
m=1}
C {lab_pin.sym} 360 -60 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 330 120 0 0 {name=CX
model=cap_cmim
w=SIZED
l=SIZED
m=SIZED
spiceprefix=X}
C {lab_pin.sym} 330 150 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 330 -160 3 0 {name=RBB
w=SIZED
l=SIZED
model=rppd
body=VSS
spiceprefix=X
b=SIZED
m=1
value=SIZED}
C {sg13g2_pr/cap_cmim.sym} 410 -130 0 0 {name=CB
model=cap_cmim
w=SIZED
l=SIZED
m=SIZED
spiceprefix=X}
C {lab_pin.sym} 410 -100 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/npn13G2l.sym} 480 -160 0 0 {name=Q2
model=npn13G2l
spiceprefix=X
Nx=SIZED
El=SIZED
le=SIZED
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 540 -160 0 1 {name=p14 lab=VSS}
C {sg13g2_pr/inductor.sym} 500 -290 2 0 {name=LD
model=inductor2
device=inductor2
spiceprefix=X
w=SIZED
s=SIZED
d=SIZED
nr_r=SIZED
m=1}
C {lab_pin.sym} 470 -350 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -260 3 0 {name=CC
model=cap_cmim
w=SIZED
l=SIZED
m=SIZED
spiceprefix=X}
C {lab_wire.sym} -60 0 0 0 {name=p16 lab=NI}
C {lab_wire.sym} 200 120 0 1 {name=p17 lab=E1}
C {lab_wire.sym} 250 -30 0 0 {name=p18 lab=C1}
C {lab_wire.sym} 430 -30 0 0 {name=p19 lab=XE}
C {lab_wire.sym} 385 -160 0 0 {name=p20 lab=B2}
C {lab_wire.sym} 535 -260 0 0 {name=p21 lab=C2}
