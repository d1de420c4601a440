# Two-port figures worked by hand, read by tests/twoport.test. Gains are linear power ratios.

# stable device
# S11 = 0.6/-160, S21 = 3.0/80, S12 = 0.05/30, S22 = 0.4/-60 (magnitude/degrees)
set hand(s11) {0.6 -160}
set hand(s21) {3.0 80}
set hand(s12) {0.05 30}
set hand(s22) {0.4 -60}

# S11 S22 = 0.24/-220 = -0.18385 + j0.15427; S12 S21 = 0.15/110 = -0.05130 + j0.14095
# Delta = -0.13255 + j0.01332, |Delta|^2 = 0.017747
set hand(delta) 0.13322

# K = (1 - 0.36 - 0.16 + 0.017747) / (2 x 0.15) = 0.497747 / 0.3
set hand(k) 1.65916

# Delta conj(S11) = 0.07200 - j0.03471; S22 - that = 0.12800 - j0.31170, modulus 0.33696
# mu = (1 - 0.36) / (0.33696 + 0.15) = 0.64 / 0.48696
set hand(mu) 1.31428

# Delta conj(S22) = -0.03112 - j0.04325; S11 - that = -0.53270 - j0.16196, modulus 0.55677
# mu' = (1 - 0.16) / (0.55677 + 0.15) = 0.84 / 0.70677
set hand(muprime) 1.18850

# MSG = 3.0 / 0.05 (17.78 dB)
set hand(msg) 60.0

# MAG = 60 (1.65916 - sqrt(1.65916^2 - 1)) = 60 (1.65916 - 1.32394) = 60 x 0.33522 (13.03 dB)
set hand(mag) 20.1134

# either side of K = 1
# S11 = S22 = 0.5, S21 = 2, S12 real: Delta = 0.25 - 2 S12 and K = (0.5 + Delta^2) / (4 S12),
# so K = 1 and Delta = 0 at S12 = 0.125
# S12 = 0.12495: Delta = 1e-4, K = 0.50000001 / 0.4998 = 1.000400, MSG = 16.00640,
# MAG = 16.00640 (1.000400 - 0.028293) = 15.55993
set hand(k_above) 1.000400
set hand(mag_above) 15.55993
# S12 = 0.12505: Delta = -1e-4, K = 0.50000001 / 0.5002 = 0.999600, MSG = 2 / 0.12505
set hand(k_below) 0.999600
set hand(msg_below) 15.99360

# series resistor
# R = 50 between 50 ohm ports: S11 = S22 = R / (R + 2 z0) = 1/3, S21 = S12 = 2 z0 / (R + 2 z0) = 2/3
# Y = (1/R) [1 -1; -1 1]: y11 = y22 = 0.02 S, y21 = y12 = -0.02 S
# H with port 2 shorted and port 1 open: h11 = R = 50, h21 = -1, h12 = 1, h22 = 0
set hand(series_s11) 0.333333
set hand(series_s21) 0.666667
set hand(series_y11) 0.02
set hand(series_y21) -0.02

# noise
# Fmin = 1.5, Rn = 20 ohm, Yopt = 0.01 - j0.01 S, Ys = 0.02 S (a 50 ohm source)
# |Ys - Yopt|^2 = 0.01^2 + 0.01^2 = 2e-4; Rn / Gs = 1000; F = 1.5 + 0.2, NF = 10 log10(1.7)
set hand(f) 1.7
set hand(nf_db) 2.30449
# z0 Yopt = 0.5 - j0.5; Gamma_opt = (1 - 0.5 + j0.5) / (1 + 0.5 - j0.5) = (0.5 + j1) / 2.5
set hand(gammaopt) {0.2 0.4}

# single-pole h21
# h21 = 200 / (1 + j f / 1 GHz); at 24 GHz |h21| = 200 / sqrt(577) = 8.32611
# f |h21| = 24e9 x 8.32611; the exact unity-gain point is 1 GHz x sqrt(200^2 - 1) = 199.9975 GHz
set hand(ft) 199.827e9
