.subckt ext_spiral LA LB LC VSS
XT1 LA LC LB VSS inductor3 w=4e-6 s=2.1e-6 d=200e-6 nr_r=2
.ends
