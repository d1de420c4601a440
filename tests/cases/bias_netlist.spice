* lna24_bias-like netlist for the terminal parser: continuation lines, a second subckt, hv and lv devices
.subckt other A B
XMX A B 0 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt lna24_bias EN VDD VSS VB1
XMN0 NG NG VSS VSS sg13_lv_nmos w=2u
+ l=1u ng=1
XMNS F NG VSS VSS sg13_lv_pmos w=2u l=1u
XMNF VDD D1 F VSS sg13_hv_nmos w=4u l=0.5u
XQR ER BR E0 VSS npn13G2l Nx=1 le=2.5u
XQB PG A B VSS npn13G2v Nx=1 le=1u
.ends
