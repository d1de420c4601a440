v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 0 -80 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=VB1 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=VB2 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VB3 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VB4 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=PX dir=out}
B 5 97.5 97.5 102.5 102.5 {name=PS dir=out}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} -75 -115 0 0 0.2 0.2 {}
T {EN} -75 -8 0 0 0.15 0.15 {}
T {VDD} -12 -115 0 0 0.15 0.15 {}
T {VSS} -12 102 0 0 0.15 0.15 {}
T {VB1} 52 -108 0 0 0.15 0.15 {}
T {VB2} 52 -68 0 0 0.15 0.15 {}
T {VB3} 52 -28 0 0 0.15 0.15 {}
T {VB4} 52 12 0 0 0.15 0.15 {}
T {PX} 58 52 0 0 0.15 0.15 {}
T {PS} 58 92 0 0 0.15 0.15 {}
