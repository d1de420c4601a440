# hand figures of lna24_s1 on its bench (designs/lna24/benches/s1_bench.sp), read by tests/s1_*.test
# collector current: the reference RREF = 1.02 kohm from 2.5 V into a diode-connected npn13G2 Nx 2 whose VBE at
# 1.6 mA is 0.8645 V (doc/step1_devices.tsv, bare); Q1 mirrors it, Q2 carries the same current
set hand(ic_a) [expr {(2.5 - 0.8645) / 1020.0}]
set hand(ic_tol) 0.10
# S21: upper estimate 2 gm 50 |Zpi / (Zpi + 50 + rb)| with ideal current transfer through T1 (doc/lna24_s1_first_cut.md)
set hand(s21_db) 14.9
set hand(s21_lo) 5.0
set hand(s21_hi) 1.0
# npn13G2 BVCEO in the kit's process specification
set hand(bvceo) 1.4
