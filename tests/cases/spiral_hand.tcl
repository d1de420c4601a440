# T1 of lna24_s1: inductor3, w 4 um, s 2.1 um, d 200 um, 2 turns, read by tests/spiral.test
# current-sheet expression for an octagon (Mohan et al. 1999, table II: c1 1.07, c2 2.29, c3 0, c4 0.19), by hand:
#   dout = 200 + 2 (2 x 4 + 1 x 2.1) = 220.2 um
#   davg = (200 + 220.2) / 2 = 210.1 um
#   rho = 20.2 / 420.2 = 0.048072
#   ln(2.29 / 0.048072) = ln(47.637) = 3.86361; 0.19 rho^2 = 0.00044; sum 3.86405
#   L = 4 pi 1e-7 x 2^2 x 210.1e-6 x 1.07 / 2 x 3.86405 = 1.056078e-9 x 0.535 x 3.86405 = 2.1832e-9 H
set hand(t1) {inductor3 4 2.1 200 2}
set hand(t1_l) 2.1832e-9
set hand(t1_tolerance) 0.001

# two parallel filaments of 100 um at 5 um, face to face (F. W. Grover, Inductance Calculations, the
# formula for equal parallel filaments), over mu0/4pi:
#   M = 2 l [ln(l/D + sqrt(1 + l^2/D^2)) - sqrt(1 + D^2/l^2) + D/l]
#     = 200 [ln(20 + 20.02498) - 1.001249 + 0.05] = 200 x 2.738254 = 547.651 um
set hand(parallel) {{0 0 100 0} {0 5 100 5}}
set hand(parallel_m) 547.651
