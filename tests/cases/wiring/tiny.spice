* tiny: a two-device cell in the form of the own extraction, written for the wiring tests
.subckt tiny IN OUT VSS
XQ1 C1 IN E1 VSS npn13G2l Nx=4 le=2.5e-06
XL1 C1__1 OUT VSS inductor2 w=2e-06 s=2.1e-06 d=6e-05 nr_r=1
XLE E1__1 VSS__1 VSS inductor2 w=2e-06 s=2.1e-06 d=6e-05 nr_r=1
RW1 E1__1 E1 1.5
RW2 VSS__1 VSS 0.5
RW3 C1 C1__1 0.25
C1 C1 VSS 1e-14
C2 C1 E1 2e-15
CS3 C1__1 VSS 4e-14
.ends
