# The stage-1 network of the thesis "Design and Implementation of D-band and Q-band CMOS Low-Noise Amplifiers
# for Wireless Communication and Astronomical Receiver Applications", section 3.2.2, written here and read by
# tests/network.test and tests/network_proofs.test. Values in SI units.

# windings chosen in the thesis
set case(l1) 520e-12
set case(l2) 520e-12
set case(k) 0.7

# Cp1 and Cp2 of lna24 stage 1, read off an ngspice 45 .op (`show all` after `op`) of
# designs/lna24/benches/s1_schematic.sp at tt, 27 C, Ic 1.62 mA in each device.
# Cp1 at Q1's collector: Q1 cbc 0.767 fF + cbep 1.768 fF (extrinsic base-collector) + cbcp 2.043 fF
# (collector-substrate), CT 60.543 fF, half of T1's substrate capacitance 9.2 fF: 74.32 fF.
# Cp2 at Q2's emitter: Q2 cbe 15.494 fF (cbex 0), half of T1's substrate capacitance 9.2 fF: 24.69 fF.
# Not counted: the Miller part of Q1's cbc, T1's inter-turn capacitance (9.29 fF from LA to LB in its card, models/spiral_cards.tsv,
# which bridges the two nodes and has no place in equation 3.5) and Q2's 1/gm, which equation 3.6 adds.
set case(cp1) 74.3e-15
set case(cp2) 24.7e-15

# the same network with Cp2 at both nodes, where the printed equation 3.7 and the roots agree
set case(cp_equal) 24.7e-15

# unequal windings, so that a swap of L1 and L2 shows in equation 3.5
set case(l1_unequal) 400e-12
set case(l2_unequal) 650e-12

# frequencies for equation 3.5 against ngspice, clear of the poles and of the zero of Zx
set case(z_frequencies) {12e9 30e9 50e9}

# the case of design review R1
set case(r1_cp1) 30e-15
set case(r1_cp2) 90e-15
set case(r1_printed_ghz) 36.9
set case(r1_roots_ghz) 21.3
