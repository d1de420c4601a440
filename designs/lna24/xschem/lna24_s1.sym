v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 40 100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=VB1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VB2 dir=in}
B 5 97.5 37.5 102.5 42.5 {name=X dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -75 -75 0 0 0.2 0.2 {}
T {IN} -75 -48 0 0 0.15 0.15 {}
T {OUT} 48 -48 0 0 0.15 0.15 {}
T {VB1} -75 -8 0 0 0.15 0.15 {}
T {VB2} -75 32 0 0 0.15 0.15 {}
T {X} 62 32 0 0 0.15 0.15 {}
T {VDD} -12 -75 0 0 0.15 0.15 {}
T {VSS} -12 62 0 0 0.15 0.15 {}
