.subckt ext_hbt B C VSS
XQ1 C B VSS VSS npn13G2 Nx=2
.ends
