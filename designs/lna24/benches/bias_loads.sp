* lna24_bias loaded by the planned stage devices at their planned collector voltages; stage 1's Q1, Q2
* and CX as the sizing record gives them (tests/size.test holds them equal)
* the loads and the supplies are bench parts; only lna24_bias is judged
.param ic_plan = 1.2m
VDD VDD 0 {vdd}
VCELL VDD VDDC 0
VEN EN 0 dc {vdd} pulse(0 {vdd} 10n 100p 100p 1000n 4u)
XDUT EN VDDC 0 VB1 VB2 VB3 VB4 X S lna24_bias

* stage 1: Q1 under the cascode Q2, Q2's collector to VDD through Ld1
XQ1 X1 VB1 0 0 npn13G2l Nx=4 le=2.5u
VQ1 X X1 0
XQ2 C2 VB2 X 0 npn13G2l Nx=3 le=1.5u
VQ2 VDD C2 0
CIN1 VB1 RF1 0.5p
RS1 RF1 0 50
CB2 VB2 0 1p
* T1's centre-tap capacitor sits on node X through L2
XCX X 0 cap_cmim w=25.08u l=25.08u m=1

* stage 2, current reuse: Q3 through Ld2 into node S, Q4 from S to VDD
XQ3 S3 VB3 0 0 npn13G2l Nx=4 le=2.5u
VQ3 S S3 0
XQ4 C4 VB4 S 0 npn13G2 Nx=2
VQ4 VDD C4 0
CIN3 VB3 RF3 0.5p
RS3 RF3 0 50
CG4 VB4 S 0.5p
CS S 0 5p
