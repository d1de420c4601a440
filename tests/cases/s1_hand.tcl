# Hand-calculation figures of lna24_s1 (doc/lna24_s1_first_cut.md), written here, read by tests/s1_schematic.test.
# ic_a: collector current of Q1 and Q2 = the bench's reference current (mirror, beta >= 250).
# s21_db: upper estimate 2 gm 50 |Zpi/(Zpi + 50 + rb)| with ideal current transfer through T1.
set hand(ic_a)     1.6e-3
set hand(ic_tol)   0.10
set hand(s21_db)   14.9
set hand(s21_lo)   5.0
set hand(s21_hi)   1.0
