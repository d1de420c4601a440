.subckt tiny A VSS
XC1 A N cap_cmim w=10e-6 l=10e-6
XC2 N VSS cap_cmim w=10e-6 l=10e-6
XC3 N VSS cap_cmim w=10e-6 l=10e-6
.ends
