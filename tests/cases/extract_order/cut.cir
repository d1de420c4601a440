* a net N in two pieces joined by one wire; ONE holds one terminal, TWO holds two
.SUBCKT tiny hgp1 ONE TWO hgp4
C$1 hgp1 ONE cap_cmim w=10u l=10u A=100p P=40u m=1
C$2 TWO hgp4 cap_cmim w=10u l=10u A=100p P=40u m=1
C$3 TWO hgp4 cap_cmim w=10u l=10u A=100p P=40u m=1
.ENDS tiny
