v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VB2 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
T {IN} -55 -28 0 0 0.15 0.15 {}
T {OUT} 25 -28 0 0 0.15 0.15 {}
T {VB2} -55 12 0 0 0.15 0.15 {}
T {VSS} -10 45 0 0 0.15 0.15 {}
