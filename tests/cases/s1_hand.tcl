# hand figures of lna24_s1 on its bench (designs/lna24/benches/s1_bench.sp), read by tests/s1_*.test
# collector current: the reference RREF = 1.48 kohm from 2.5 V into a diode-connected copy of Q1
# (npn13G2L Nx 4, le 2.5 um) whose VBE at 1.13 mA is 0.7945 V (doc/step1_devices.tsv, bare); Q1 mirrors
# it through a choke, Q2 carries the same current
set hand(ic_a) [expr {(2.5 - 0.7945) / 1480.0}]
set hand(ic_tol) 0.10
# S21: upper estimate of an inductively degenerated input matched to 50 ohm, Gm = omega_T / (2 omega Rs)
# = 83.9 / (2 x 24 x 50) S, into Ld's own loss Rp = Q omega Ld (Q 12, Ld 0.571 nH, 1.03 kohm)
# conjugately matched to 50 ohm: G = Gm^2 Rs Rp, 18.0 dB, with ideal current transfer through T1
set hand(s21_db) 18.0
set hand(s21_lo) 5.0
set hand(s21_hi) 1.0
# npn13G2L BVCEO in the kit's process specification
set hand(bvceo) 1.4
