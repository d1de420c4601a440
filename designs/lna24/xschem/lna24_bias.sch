v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna24_bias: bias, enable and fast wake of lna24
PTAT core, beta-helped HBT reference, cascode-base string} -200 -640 0 0 0.5 0.5 {}
N -200 -500 20 -500 {}
N -200 0 -80 0 {}
N -200 380 20 380 {}
N -80 -80 -80 0 {}
N -80 -80 -20 -80 {}
N -80 0 -80 80 {}
N -80 80 -20 80 {}
N 20 -500 20 -110 {}
N 20 -500 480 -500 {}
N 20 -110 28 -110 {}
N 20 -80 28 -80 {}
N 20 -50 20 0 {}
N 20 0 20 50 {}
N 20 0 120 0 {}
N 20 80 28 80 {}
N 20 110 20 380 {}
N 20 110 28 110 {}
N 20 380 320 380 {}
N 28 -110 28 -80 {}
N 28 80 28 110 {}
N 320 -260 320 -230 {}
N 320 -260 480 -260 {}
N 320 -200 328 -200 {}
N 320 -170 320 380 {}
N 320 -170 328 -170 {}
N 320 380 480 380 {}
N 328 -200 328 -170 {}
N 420 -60 420 0 {}
N 420 -60 480 -60 {}
N 420 0 440 0 {}
N 472 -450 472 -420 {}
N 472 -450 480 -450 {}
N 472 -420 480 -420 {}
N 480 -500 480 -450 {}
N 480 -500 620 -500 {}
N 480 -390 480 -260 {}
N 480 -260 480 -60 {}
N 480 -60 480 -30 {}
N 480 0 560 0 {}
N 480 30 480 380 {}
N 480 380 1460 380 {}
N 520 -420 550 -420 {}
N 550 -420 550 -350 {}
N 550 -420 580 -420 {}
N 550 -350 620 -350 {}
N 620 -500 620 -450 {}
N 620 -500 780 -500 {}
N 620 -450 628 -450 {}
N 620 -420 628 -420 {}
N 620 -390 620 -350 {}
N 620 -350 620 -130 {}
N 620 -130 620 70 {}
N 620 -130 780 -130 {}
N 620 70 880 70 {}
N 628 -450 628 -420 {}
N 780 -500 780 -450 {}
N 780 -500 1640 -500 {}
N 780 -450 788 -450 {}
N 780 -420 788 -420 {}
N 780 -390 780 -130 {}
N 780 -130 880 -130 {}
N 788 -450 788 -420 {}
N 880 -130 880 -90 {}
N 880 -130 1060 -130 {}
N 880 -60 1060 -60 {}
N 880 -30 880 10 {}
N 880 10 1060 10 {}
N 880 70 880 110 {}
N 880 70 1060 70 {}
N 880 140 1060 140 {}
N 880 170 880 210 {}
N 880 210 1060 210 {}
N 1060 -130 1060 -90 {}
N 1060 -130 1180 -130 {}
N 1060 -30 1060 10 {}
N 1060 10 1180 10 {}
N 1060 70 1060 110 {}
N 1060 70 1180 70 {}
N 1060 170 1060 210 {}
N 1060 210 1180 210 {}
N 1100 -60 1140 -60 {}
N 1100 140 1140 140 {}
N 1180 -130 1180 -90 {}
N 1180 -130 1360 -130 {}
N 1180 -60 1360 -60 {}
N 1180 -30 1180 10 {}
N 1180 10 1360 10 {}
N 1180 70 1180 110 {}
N 1180 70 1360 70 {}
N 1180 140 1360 140 {}
N 1180 170 1180 210 {}
N 1180 210 1360 210 {}
N 1360 -130 1360 -90 {}
N 1360 -30 1360 10 {}
N 1360 10 1460 10 {}
N 1360 70 1360 110 {}
N 1360 170 1360 210 {}
N 1360 210 1460 210 {}
N 1460 10 1460 210 {}
N 1460 210 1460 240 {}
N 1460 300 1460 380 {}
N 1460 380 1640 380 {}
N 1580 -60 1580 0 {}
N 1580 -60 1640 -60 {}
N 1580 0 1600 0 {}
N 1640 -500 1640 -450 {}
N 1640 -500 1960 -500 {}
N 1640 -450 1648 -450 {}
N 1640 -420 1648 -420 {}
N 1640 -390 1640 -300 {}
N 1640 -300 1640 -220 {}
N 1640 -300 1700 -300 {}
N 1640 -220 1640 -60 {}
N 1640 -220 1780 -220 {}
N 1640 -60 1640 -30 {}
N 1640 0 1648 0 {}
N 1640 30 1640 380 {}
N 1640 30 1648 30 {}
N 1640 380 1780 380 {}
N 1648 -450 1648 -420 {}
N 1648 0 1648 30 {}
N 1780 -220 1780 -180 {}
N 1780 -150 1788 -150 {}
N 1780 -120 1780 380 {}
N 1780 -120 1788 -120 {}
N 1780 380 1960 380 {}
N 1788 -150 1788 -120 {}
N 1900 -120 1900 -60 {}
N 1900 -120 1960 -120 {}
N 1900 -60 1920 -60 {}
N 1960 -500 1960 -450 {}
N 1960 -500 2940 -500 {}
N 1960 -450 1968 -450 {}
N 1960 -420 1968 -420 {}
N 1960 -390 1960 -290 {}
N 1960 -230 1960 -180 {}
N 1960 -180 2140 -180 {}
N 1960 -120 1960 -90 {}
N 1960 -60 2040 -60 {}
N 1960 -30 1960 50 {}
N 1960 110 1960 380 {}
N 1960 380 2140 380 {}
N 1968 -450 1968 -420 {}
N 2140 -180 2140 -150 {}
N 2140 -180 2380 -180 {}
N 2140 -90 2140 380 {}
N 2140 380 2380 380 {}
N 2380 -180 2380 -150 {}
N 2380 -180 2480 -180 {}
N 2380 -120 2388 -120 {}
N 2380 -90 2380 380 {}
N 2380 -90 2388 -90 {}
N 2380 380 2640 380 {}
N 2388 -120 2388 -90 {}
N 2640 -220 2640 -180 {}
N 2640 -120 2640 -100 {}
N 2560 -150 2640 -150 {}
N 2800 -200 2800 -180 {}
N 2800 -120 2800 -100 {}
N 2800 -180 2808 -180 {}
N 2800 -150 2808 -150 {}
N 2808 -180 2808 -150 {}
N 2900 -30 2900 -10 {}
N 2900 50 2900 70 {}
N 2900 20 2908 20 {}
N 2908 20 2908 50 {}
N 2900 50 2908 50 {}
N 2640 380 2800 380 {}
N 2680 -370 2680 -150 {}
N 2680 -370 2800 -370 {}
N 2800 -370 2940 -370 {}
N 2800 380 2940 380 {}
N 2932 -320 2932 -290 {}
N 2932 -320 2940 -320 {}
N 2932 -290 2940 -290 {}
N 2940 -500 2940 -450 {}
N 2940 -500 3220 -500 {}
N 2940 -450 2948 -450 {}
N 2940 -420 2948 -420 {}
N 2940 -390 2940 -370 {}
N 2940 -370 2940 -350 {}
N 2940 -290 2940 380 {}
N 2940 380 3050 380 {}
N 2948 -450 2948 -420 {}
N 3050 -220 3050 -190 {}
N 3050 -220 3220 -220 {}
N 3050 -160 3058 -160 {}
N 3050 -130 3050 380 {}
N 3050 -130 3058 -130 {}
N 3050 380 3220 380 {}
N 3058 -160 3058 -130 {}
N 3140 -60 3220 -60 {}
N 3140 80 3220 80 {}
N 3220 -500 3220 -450 {}
N 3220 -500 3380 -500 {}
N 3220 -450 3228 -450 {}
N 3220 -420 3228 -420 {}
N 3220 -390 3220 -320 {}
N 3220 -320 3220 -300 {}
N 3220 -300 3220 -220 {}
N 3220 -300 3340 -300 {}
N 3220 -220 3220 -90 {}
N 3220 -30 3220 50 {}
N 3220 110 3220 190 {}
N 3220 250 3220 380 {}
N 3220 380 3580 380 {}
N 3228 -450 3228 -420 {}
N 3260 80 3380 80 {}
N 3380 -500 3380 -330 {}
N 3380 -300 3390 -300 {}
N 3380 -270 3380 -200 {}
N 3380 -200 3380 -10 {}
N 3380 -200 3580 -200 {}
N 3380 50 3380 80 {}
N 3390 -300 3390 -240 {}
N 3390 -240 3490 -240 {}
N 3580 -200 3580 -130 {}
N 3580 -200 3780 -200 {}
N 3580 -100 3588 -100 {}
N 3580 -70 3580 380 {}
N 3580 -70 3588 -70 {}
N 3580 380 3780 380 {}
N 3588 -100 3588 -70 {}
N 3780 -200 3780 -130 {}
N 3780 -200 4040 -200 {}
N 3780 -100 3788 -100 {}
N 3780 -70 3780 380 {}
N 3780 -70 3788 -70 {}
N 3780 380 3890 380 {}
N 3788 -100 3788 -70 {}
N 3890 -40 3890 30 {}
N 3890 -40 4040 -40 {}
N 3890 90 3890 380 {}
N 4040 -200 4040 -140 {}
N 4040 -200 4420 -200 {}
N 4040 -80 4040 -40 {}
N 4040 -40 4040 10 {}
N 4040 70 4040 150 {}
N 4040 150 4680 150 {}
N 4270 -40 4270 30 {}
N 4270 -40 4420 -40 {}
N 4270 90 4270 100 {}
N 4300 210 4480 210 {}
N 4420 -200 4420 -140 {}
N 4420 -80 4420 -40 {}
N 4420 -40 4420 10 {}
N 4420 70 4420 95 {}
N 4420 95 4680 95 {}
N 4480 210 4480 230 {}
N 4480 210 4680 210 {}
N 4480 290 4480 320 {}
N 4480 320 4680 320 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=EN}
C {iopin.sym} -200 -500 0 1 {name=p2 lab=VDD}
C {iopin.sym} -200 380 0 1 {name=p3 lab=VSS}
C {opin.sym} 4680 95 0 0 {name=p4 lab=VB1}
C {opin.sym} 4680 210 0 0 {name=p5 lab=VB2}
C {opin.sym} 4680 150 0 0 {name=p6 lab=VB3}
C {opin.sym} 4680 320 0 0 {name=p7 lab=VB4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MPI
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MNI
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=p8 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -420 0 1 {name=MP1
l=2u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -420 0 0 {name=MP2
l=2u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_wire.sym} 620 -200 0 0 {name=p9 lab=PG}
C {sg13g2_pr/npn13G2v.sym} 460 0 0 0 {name=QA
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 560 0 0 1 {name=p10 lab=VSS}
C {lab_wire.sym} 480 -120 0 0 {name=p11 lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MDA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=p12 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -420 0 0 {name=MPG
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 -420 0 0 {name=p13 lab=EN}
C {sg13g2_pr/npn13G2v.sym} 860 -60 0 0 {name=QB1
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 840 -60 0 0 {name=p14 lab=A}
C {sg13g2_pr/npn13G2v.sym} 1080 -60 0 1 {name=QB2
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_wire.sym} 988 -60 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/npn13G2v.sym} 1160 -60 0 0 {name=QB3
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_wire.sym} 1128 -60 0 0 {name=p16 lab=A}
C {sg13g2_pr/npn13G2v.sym} 1380 -60 0 1 {name=QB4
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 1400 -60 0 1 {name=p17 lab=A}
C {lab_wire.sym} 1288 -60 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/npn13G2v.sym} 860 140 0 0 {name=QB5
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 840 140 0 0 {name=p19 lab=A}
C {sg13g2_pr/npn13G2v.sym} 1080 140 0 1 {name=QB6
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_wire.sym} 988 140 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/npn13G2v.sym} 1160 140 0 0 {name=QB7
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_wire.sym} 1128 140 0 0 {name=p21 lab=A}
C {sg13g2_pr/npn13G2v.sym} 1380 140 0 1 {name=QB8
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 1400 140 0 1 {name=p22 lab=A}
C {lab_wire.sym} 1288 140 0 0 {name=p23 lab=VSS}
C {lab_wire.sym} 1460 120 0 0 {name=p24 lab=B}
C {sg13g2_pr/rppd.sym} 1460 270 0 0 {name=RP
w=0.5u
l=7.23u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=3.855k}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -420 0 0 {name=MP4
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1600 -420 0 0 {name=p25 lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 0 0 0 {name=MN0
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -300 0 1 {name=p26 lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -150 0 0 {name=MDN
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1740 -150 0 0 {name=p27 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -420 0 0 {name=MPS
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 -420 0 0 {name=p28 lab=ENB}
C {sg13g2_pr/rppd.sym} 1960 -260 0 0 {name=RT
w=0.5u
l=10.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=5.535k}
C {lab_wire.sym} 1960 -330 0 0 {name=p29 lab=T}
C {sg13g2_pr/rppd.sym} 1960 -150 0 0 {name=RQ
w=0.5u
l=6.54u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=3.500k}
C {lab_wire.sym} 1930 -120 0 0 {name=p89 lab=VQ}
C {sg13g2_pr/npn13G2.sym} 1940 -60 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2040 -60 0 1 {name=p30 lab=VSS}
C {sg13g2_pr/rppd.sym} 1960 80 0 0 {name=RM
w=0.5u
l=13.9u
model=rppd
body=VSS
spiceprefix=X
b=2
m=1
value=22.32k}
C {lab_wire.sym} 1960 20 0 0 {name=p31 lab=M}
C {sg13g2_pr/cap_cmim.sym} 2140 -120 0 0 {name=C2
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 -120 0 0 {name=MDG
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2340 -120 0 0 {name=p32 lab=ENB}
C {lab_pin.sym} 2480 -180 0 1 {name=p33 lab=VB2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -420 0 0 {name=MS2
l=2u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2900 -420 0 0 {name=p34 lab=PG}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -320 0 1 {name=MS3
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_wire.sym} 2880 -370 0 0 {name=p35 lab=SU}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -150 0 0 {name=MSS
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2760 -150 0 0 {name=p36 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -150 0 1 {name=MS1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2640 -220 0 0 {name=p37 lab=SK}
C {lab_pin.sym} 2640 -100 0 0 {name=p80 lab=A}
C {lab_pin.sym} 2560 -150 0 0 {name=p81 lab=VDD}
C {lab_pin.sym} 2800 -200 0 1 {name=p82 lab=VDD}
C {lab_pin.sym} 2800 -100 0 1 {name=p83 lab=SK}
C {lab_pin.sym} 2980 -320 0 1 {name=p85 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 20 0 0 {name=MDS
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2860 20 0 0 {name=p86 lab=ENB}
C {lab_pin.sym} 2900 -30 0 1 {name=p87 lab=SU}
C {lab_pin.sym} 2900 70 0 1 {name=p88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -420 0 0 {name=MP3
l=2u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 3180 -420 0 0 {name=p38 lab=PG}
C {sg13g2_pr/npn13G2.sym} 3240 -60 0 1 {name=QC
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_wire.sym} 3220 -260 0 0 {name=p39 lab=D1}
C {lab_pin.sym} 3260 -60 0 1 {name=p40 lab=VQ}
C {lab_pin.sym} 3140 -60 0 0 {name=p41 lab=VSS}
C {sg13g2_pr/npn13G2l.sym} 3240 80 0 1 {name=QR
model=npn13G2l
spiceprefix=X
Nx=1
El=2.5
le=2.5u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_wire.sym} 3220 10 0 0 {name=p42 lab=ER}
C {lab_pin.sym} 3140 80 0 0 {name=p43 lab=VSS}
C {sg13g2_pr/rppd.sym} 3220 220 0 0 {name=RE
w=2u
l=5.64u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=766.0}
C {lab_wire.sym} 3220 150 0 0 {name=p44 lab=E0}
C {sg13g2_pr/sg13_hv_nmos.sym} 3030 -160 0 0 {name=MDD
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3010 -160 0 0 {name=p45 lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -300 0 0 {name=MNF
l=0.5u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3490 -240 0 1 {name=p46 lab=VSS}
C {sg13g2_pr/rppd.sym} 3380 20 0 0 {name=RX
w=0.5u
l=25u
model=rppd
body=VSS
spiceprefix=X
b=5
m=1
value=79.08k}
C {lab_wire.sym} 3320 80 0 0 {name=p47 lab=BR}
C {lab_wire.sym} 3480 -200 0 0 {name=p48 lab=F}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -100 0 0 {name=MNS
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3540 -100 0 0 {name=p49 lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 -100 0 0 {name=MDF
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3740 -100 0 0 {name=p50 lab=ENB}
C {sg13g2_pr/rppd.sym} 4040 -110 0 0 {name=RB3A
w=0.5u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=2.118k}
C {sg13g2_pr/rppd.sym} 4040 40 0 0 {name=RB3B
w=0.5u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=2.118k}
C {lab_wire.sym} 3980 -40 0 0 {name=p51 lab=H3}
C {sg13g2_pr/cap_cmim.sym} 3890 60 0 0 {name=CH3
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4420 -110 0 0 {name=RB1A
w=0.5u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=2.118k}
C {sg13g2_pr/rppd.sym} 4420 40 0 0 {name=RB1B
w=0.5u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=2.118k}
C {lab_wire.sym} 4360 -40 0 0 {name=p52 lab=H1}
C {sg13g2_pr/cap_cmim.sym} 4270 60 0 0 {name=CH1
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4270 100 0 1 {name=p53 lab=VSS}
C {lab_pin.sym} 4300 210 0 0 {name=p54 lab=VB2}
C {sg13g2_pr/rppd.sym} 4480 260 0 0 {name=RB4
w=0.5u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=2.118k}
