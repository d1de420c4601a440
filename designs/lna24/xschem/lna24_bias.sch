v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna24_bias: bias, enable and fast wake of lna24
PTAT core, beta-helped HBT reference, cascode-base string, precharge of X and S} -400 -640 0 0 0.5 0.5 {}
N -400 -500 -180 -500 {}
N -400 0 -280 0 {}
N -400 380 -180 380 {}
N -280 -80 -280 0 {}
N -280 -80 -220 -80 {}
N -280 0 -280 80 {}
N -280 80 -220 80 {}
N -180 -500 -180 -110 {}
N -180 -500 280 -500 {}
N -180 -110 -172 -110 {}
N -180 -80 -172 -80 {}
N -180 -50 -180 0 {}
N -180 0 -180 50 {}
N -180 0 -80 0 {}
N -180 80 -172 80 {}
N -180 110 -180 380 {}
N -180 110 -172 110 {}
N -180 380 120 380 {}
N -172 -110 -172 -80 {}
N -172 80 -172 110 {}
N 120 -260 120 -230 {}
N 120 -260 280 -260 {}
N 120 -200 128 -200 {}
N 120 -170 120 380 {}
N 120 -170 128 -170 {}
N 120 380 280 380 {}
N 128 -200 128 -170 {}
N 220 -60 220 0 {}
N 220 -60 280 -60 {}
N 220 0 240 0 {}
N 272 -450 272 -420 {}
N 272 -450 280 -450 {}
N 272 -420 280 -420 {}
N 280 -500 280 -450 {}
N 280 -500 420 -500 {}
N 280 -390 280 -260 {}
N 280 -260 280 -60 {}
N 280 -60 280 -30 {}
N 280 0 360 0 {}
N 280 30 280 380 {}
N 280 380 1260 380 {}
N 320 -420 350 -420 {}
N 350 -420 350 -350 {}
N 350 -420 380 -420 {}
N 350 -350 420 -350 {}
N 420 -500 420 -450 {}
N 420 -500 580 -500 {}
N 420 -450 428 -450 {}
N 420 -420 428 -420 {}
N 420 -390 420 -350 {}
N 420 -350 420 -130 {}
N 420 -130 420 70 {}
N 420 -130 580 -130 {}
N 420 70 680 70 {}
N 428 -450 428 -420 {}
N 580 -500 580 -450 {}
N 580 -500 1440 -500 {}
N 580 -450 588 -450 {}
N 580 -420 588 -420 {}
N 580 -390 580 -130 {}
N 580 -130 680 -130 {}
N 588 -450 588 -420 {}
N 680 -130 680 -90 {}
N 680 -130 860 -130 {}
N 680 -60 860 -60 {}
N 680 -30 680 10 {}
N 680 10 860 10 {}
N 680 70 680 110 {}
N 680 70 860 70 {}
N 680 140 860 140 {}
N 680 170 680 210 {}
N 680 210 860 210 {}
N 860 -130 860 -90 {}
N 860 -130 980 -130 {}
N 860 -30 860 10 {}
N 860 10 980 10 {}
N 860 70 860 110 {}
N 860 70 980 70 {}
N 860 170 860 210 {}
N 860 210 980 210 {}
N 900 -60 940 -60 {}
N 900 140 940 140 {}
N 980 -130 980 -90 {}
N 980 -130 1160 -130 {}
N 980 -60 1160 -60 {}
N 980 -30 980 10 {}
N 980 10 1160 10 {}
N 980 70 980 110 {}
N 980 70 1160 70 {}
N 980 140 1160 140 {}
N 980 170 980 210 {}
N 980 210 1160 210 {}
N 1160 -130 1160 -90 {}
N 1160 -30 1160 10 {}
N 1160 10 1260 10 {}
N 1160 70 1160 110 {}
N 1160 170 1160 210 {}
N 1160 210 1260 210 {}
N 1260 10 1260 210 {}
N 1260 210 1260 240 {}
N 1260 300 1260 380 {}
N 1260 380 1440 380 {}
N 1380 -60 1380 0 {}
N 1380 -60 1440 -60 {}
N 1380 0 1400 0 {}
N 1440 -500 1440 -450 {}
N 1440 -500 1960 -500 {}
N 1440 -450 1448 -450 {}
N 1440 -420 1448 -420 {}
N 1440 -390 1440 -300 {}
N 1440 -300 1440 -220 {}
N 1440 -300 1500 -300 {}
N 1440 -220 1440 -60 {}
N 1440 -220 1580 -220 {}
N 1440 -60 1440 -30 {}
N 1440 0 1448 0 {}
N 1440 30 1440 380 {}
N 1440 30 1448 30 {}
N 1440 380 1580 380 {}
N 1448 -450 1448 -420 {}
N 1448 0 1448 30 {}
N 1580 -220 1580 -180 {}
N 1580 -150 1588 -150 {}
N 1580 -120 1580 380 {}
N 1580 -120 1588 -120 {}
N 1580 380 1820 380 {}
N 1820 380 1960 380 {}
N 1588 -150 1588 -120 {}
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
N 1960 -30 1960 20 {}
N 1960 20 1960 50 {}
N 1960 110 1960 160 {}
N 1960 220 1960 380 {}
N 1960 190 1968 190 {}
N 1968 190 1968 220 {}
N 1960 220 1968 220 {}
N 1960 20 1820 20 {}
N 1820 20 1820 80 {}
N 1820 140 1820 380 {}
N 1820 110 1828 110 {}
N 1828 110 1828 140 {}
N 1820 140 1828 140 {}
N 1960 380 2140 380 {}
N 1968 -450 1968 -420 {}
N 2140 -180 2140 -150 {}
N 2140 -180 2380 -180 {}
N 2140 -90 2140 380 {}
N 2140 380 2380 380 {}
N 2380 -180 2380 -140 {}
N 2380 -80 2380 -30 {}
N 2380 -180 2480 -180 {}
N 2380 30 2380 380 {}
N 2380 0 2388 0 {}
N 2388 0 2388 30 {}
N 2380 30 2388 30 {}
N 2380 380 2640 380 {}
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
N 3220 -60 3230 -60 {}
N 3230 -60 3230 0 {}
N 3230 0 3280 0 {}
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
N 3380 -500 5000 -500 {}
N 5000 -500 5600 -500 {}
N 5600 -500 5860 -500 {}
N 3890 380 5000 380 {}
N 5000 380 5600 380 {}
N 5600 380 5860 380 {}
N 5000 -500 5000 -450 {}
N 5000 -450 5008 -450 {}
N 5008 -450 5008 -420 {}
N 5008 -420 5000 -420 {}
N 5000 -390 5000 -340 {}
N 5000 -340 5000 -280 {}
N 5000 -340 5200 -340 {}
N 5200 -340 5200 -310 {}
N 5000 -220 5000 -40 {}
N 5000 -40 5000 -30 {}
N 5000 30 5000 380 {}
N 5200 -250 5200 -210 {}
N 5200 -210 5200 -180 {}
N 5160 -150 5160 -210 {}
N 5160 -210 5200 -210 {}
N 5200 -120 5200 -40 {}
N 5200 -40 5000 -40 {}
N 5200 -150 5210 -150 {}
N 5210 -150 5210 -90 {}
N 5210 -90 5250 -90 {}
N 5200 -210 5360 -210 {}
N 5360 -210 5400 -210 {}
N 5400 -210 5400 -180 {}
N 5360 -150 5360 -210 {}
N 5400 -120 5400 -30 {}
N 5400 -150 5410 -150 {}
N 5410 -150 5410 -90 {}
N 5410 -90 5450 -90 {}
N 5400 -210 5520 -210 {}
N 5520 -210 5520 -330 {}
N 5520 -330 5560 -330 {}
N 5600 -500 5600 -360 {}
N 5600 -300 5600 -200 {}
N 5600 -200 5600 -130 {}
N 5600 -330 5610 -330 {}
N 5610 -330 5610 -270 {}
N 5610 -270 5650 -270 {}
N 5600 -100 5608 -100 {}
N 5608 -100 5608 -130 {}
N 5608 -130 5600 -130 {}
N 5600 -70 5600 380 {}
N 5600 -200 5700 -200 {}
N 5860 -500 5860 -360 {}
N 5860 -300 5860 -200 {}
N 5860 -200 5860 -130 {}
N 5860 -330 5870 -330 {}
N 5870 -330 5870 -270 {}
N 5870 -270 5910 -270 {}
N 5860 -100 5868 -100 {}
N 5868 -100 5868 -130 {}
N 5868 -130 5860 -130 {}
N 5860 -70 5860 380 {}
N 5860 -200 5960 -200 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {iopin.sym} -400 -500 0 1 {name=p2 lab=VDD}
C {iopin.sym} -400 380 0 1 {name=p3 lab=VSS}
C {opin.sym} 4680 95 0 0 {name=p4 lab=VB1}
C {opin.sym} 4680 210 0 0 {name=p5 lab=VB2}
C {opin.sym} 4680 150 0 0 {name=p6 lab=VB3}
C {opin.sym} 4680 320 0 0 {name=p7 lab=VB4}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -80 0 0 {name=MPI
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 80 0 0 {name=MNI
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -80 0 0 1 {name=p8 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -420 0 1 {name=MP1
l=2u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -420 0 0 {name=MP2
l=2u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_wire.sym} 420 -200 0 0 {name=p9 lab=PG}
C {sg13g2_pr/npn13G2v.sym} 260 0 0 0 {name=QA
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 360 0 0 1 {name=p10 lab=VSS}
C {lab_wire.sym} 280 -120 0 0 {name=p11 lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=MDA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=p12 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -420 0 0 {name=MPG
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 -420 0 0 {name=p13 lab=EN}
C {sg13g2_pr/npn13G2v.sym} 660 -60 0 0 {name=QB1
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 640 -60 0 0 {name=p14 lab=A}
C {sg13g2_pr/npn13G2v.sym} 880 -60 0 1 {name=QB2
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_wire.sym} 788 -60 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/npn13G2v.sym} 960 -60 0 0 {name=QB3
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_wire.sym} 928 -60 0 0 {name=p16 lab=A}
C {sg13g2_pr/npn13G2v.sym} 1180 -60 0 1 {name=QB4
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 1200 -60 0 1 {name=p17 lab=A}
C {lab_wire.sym} 1088 -60 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/npn13G2v.sym} 660 140 0 0 {name=QB5
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 640 140 0 0 {name=p19 lab=A}
C {sg13g2_pr/npn13G2v.sym} 880 140 0 1 {name=QB6
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_wire.sym} 788 140 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/npn13G2v.sym} 960 140 0 0 {name=QB7
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_wire.sym} 928 140 0 0 {name=p21 lab=A}
C {sg13g2_pr/npn13G2v.sym} 1180 140 0 1 {name=QB8
model=npn13G2v
spiceprefix=X
Nx=1
El=1
le=1u
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le"}
C {lab_pin.sym} 1200 140 0 1 {name=p22 lab=A}
C {lab_wire.sym} 1088 140 0 0 {name=p23 lab=VSS}
C {lab_wire.sym} 1260 120 0 0 {name=p24 lab=B}
C {sg13g2_pr/rppd.sym} 1260 270 0 0 {name=RP
w=0.5u
l=7.23u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=3.855k}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -420 0 0 {name=MP4
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1400 -420 0 0 {name=p25 lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 0 0 0 {name=MN0
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1500 -300 0 1 {name=p26 lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -150 0 0 {name=MDN
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1540 -150 0 0 {name=p27 lab=ENB}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 0 0 0 {name=MDG
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2340 0 0 0 {name=p32 lab=ENB}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -60 0 0 {name=MC
l=0.5u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_wire.sym} 3220 -260 0 0 {name=p39 lab=D1}
C {lab_pin.sym} 3180 -60 0 0 {name=p40 lab=VB2}
C {lab_pin.sym} 3280 0 0 1 {name=p41 lab=VSS}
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
w=SIZED
l=SIZED
model=rppd
body=VSS
spiceprefix=X
b=SIZED
m=1
value=SIZED}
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
w=SIZED
l=SIZED
model=rppd
body=VSS
spiceprefix=X
b=SIZED
m=1
value=SIZED}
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
w=SIZED
l=SIZED
model=rppd
body=VSS
spiceprefix=X
b=SIZED
m=1
value=SIZED}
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
w=SIZED
l=SIZED
model=rppd
body=VSS
spiceprefix=X
b=SIZED
m=1
value=SIZED}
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
T {precharge of X and S} 4960 -580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4980 -420 0 0 {name=MPP
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 4960 -420 0 0 {name=p90 lab=ENB}
C {lab_wire.sym} 5000 -370 0 0 {name=p91 lab=T2}
C {sg13g2_pr/rppd.sym} 5000 -250 0 0 {name=RPT
w=0.5u
l=28.2u
model=rppd
body=VSS
spiceprefix=X
b=3
m=1
value=59.22k}
C {sg13g2_pr/rppd.sym} 5000 0 0 0 {name=RPB
w=0.5u
l=20.5u
model=rppd
body=VSS
spiceprefix=X
b=3
m=1
value=43.40k}
C {lab_wire.sym} 5000 -120 0 0 {name=p92 lab=P}
C {sg13g2_pr/rppd.sym} 5200 -280 0 0 {name=RG
w=0.5u
l=24.3u
model=rppd
body=VSS
spiceprefix=X
b=3
m=1
value=51.21k}
C {lab_wire.sym} 5320 -210 0 0 {name=p93 lab=G}
C {sg13g2_pr/sg13_hv_nmos.sym} 5180 -150 0 0 {name=MR
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 5250 -90 0 1 {name=p94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5380 -150 0 0 {name=MK
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 5450 -90 0 1 {name=p95 lab=VSS}
C {lab_pin.sym} 5400 -30 0 1 {name=p96 lab=VB2}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 -330 0 0 {name=MFX
l=0.5u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 5650 -270 0 1 {name=p97 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -100 0 0 {name=MCX
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 5560 -100 0 0 {name=p98 lab=VB2}
C {opin.sym} 5700 -200 0 0 {name=p99 lab=PX}
C {sg13g2_pr/sg13_hv_nmos.sym} 5840 -330 0 0 {name=MFS
l=0.5u
w=14u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 5910 -270 0 1 {name=p100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5840 -100 0 0 {name=MCS
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 5820 -100 0 0 {name=p101 lab=VB2}
C {opin.sym} 5960 -200 0 0 {name=p102 lab=PS}
C {lab_pin.sym} 5820 -330 0 0 {name=p103 lab=G}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 190 0 0 {name=MSB
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1920 190 0 0 {name=p104 lab=EN}
C {lab_wire.sym} 1960 135 0 0 {name=p105 lab=MB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 110 0 0 {name=MMD
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1780 110 0 0 {name=p106 lab=ENB}
C {sg13g2_pr/rppd.sym} 2380 -110 0 0 {name=RDG
w=0.5u
l=19.5u
model=rppd
body=VSS
spiceprefix=X
b=5
m=1
value=62.13k}
C {lab_wire.sym} 2380 -50 0 0 {name=p107 lab=DG}
