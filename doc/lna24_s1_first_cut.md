# lna24_s1: first-cut values from a hand calculation

Stage 1 of lna24 is the transformer-coupled HBT cascode of the thesis "Design and Implementation of D-band and
Q-band CMOS Low-Noise Amplifiers for Wireless Communication and Astronomical Receiver Applications", section
3.2.2. These values stand until `hoopgain size` (step 3) replaces them.

## Devices and current
- Q1 (CE input device) and Q2 (CB): npn13G2, Nx = 2 (le fixed at 0.90 um by the kit's rule npn13G2.a).
  npn13G2 was taken first because it has the highest fT of the family, which matters at 24 GHz. The step-1 sweeps
  will rank it against npn13G2L and npn13G2V with le of 2 um or more; only those can carry the planted fault
  input_le_half (design review R4).
- Ic = 1.6 mA per device (the stage-1 budget of the architecture's first budgets), set in the bench by a mirror
  from a diode-connected npn13G2 Nx=2 fed by 1.6 mA; beta of 250 or more keeps the error under 1%.
- gm = Ic / VT = 1.6 mA / 25.85 mV = 61.9 mS.

## T1 and the tuning capacitor
- T1: inductor3, w 4 um, s 2.1 um, d 200 um (inner diameter, flat to flat), nr_r 2. That is the largest 2-turn
  size tried, from the measured legal set (w 2, 4 or 6 um at s 2.1 um, 2 turns).
- First model (models/spirals.lib): current-sheet total L(LA-LB) = 2.18 nH, halves Lh = 0.68 nH with k = 0.6.
- Substrate capacitance of T1's metal: area nr_r x 3.3137 x davg x w = 5,570 um2 at 3.3 aF/um2
  (eps 4.1 over about 11 um) gives 18.4 fF, taken as half at each end in the bench. The own extraction adds the
  fringe of the winding's outline and states 61.4 fF (doc/extraction.md); the bench still uses 18.4 fF.
- Without a tuning capacitor, the stage-1 gain peaked at 42 GHz (tt, schematic level, a sweep of 2-80 GHz run
  when stage 1 was first drawn): Cp1 at Q1's collector was smaller than estimated. A swept capacitor at C1 (30, 60, 90 and 120 fF)
  put the peak at 24 GHz near 60 fF. So CT is a cmim of 6.3 um x 6.3 um (39.7 um2 x 1.5 fF/um2, about 60 fF).

## Bypass capacitors
- CX (centre tap LC to VSS): 2 pF, a cmim of 36.5 um x 36.5 um (1,332 um2 at 1.5 fF/um2); 3.3 ohm at 24 GHz,
  small against omega Lh = 103 ohm.
- CB (Q2's base to VSS): 1 pF, a cmim of 26 um x 26 um; 6.6 ohm at 24 GHz.

## S21 at 24 GHz: hand estimate and window
The estimate assumes ideal current transfer from Q1's collector to the 50 ohm load through T1 and Q2, which
holds near the Zx peak. It also assumes fT of about 250 GHz at this current density and rb of 30 ohm; both are
assumptions, not measured here.
- Cpi = gm / (2 pi fT) = 39.4 fF; Xpi = 1 / (2 pi 24 GHz Cpi) = 168 ohm.
- |Vbe / Vs| = 168 / |50 + 30 - j168| = 0.903.
- |S21| = 2 gm 50 |Vbe / Vs| = 5.59, which is 14.9 dB.

The hand value is an upper estimate, so tests/s1_schematic.test accepts the simulated S21 from 14.9 - 5 dB up
to 14.9 + 1 dB. A factor of 2 in gain (6 dB) falls outside the window in either direction. The currents must lie
within 10% of 1.6 mA.

Simulated (tests/s1_schematic.test, ngspice 45, tt 27 C, schematic netlist with the first spiral model):
Ic1 = 1.619 mA, Ic2 = 1.617 mA, S21 = 12.77 dB at 24 GHz. The 2.1 dB below the hand value is not broken down
here; the likely causes are T1's finite coupling (k = 0.6) and the Cmu feedback.

Weakness: without CT, stage 1 showed S11 above 0 dB around 30-38 GHz, so its input resistance was negative there.
The K and mu rows of the whole block (1-60 GHz) will judge this once the block exists.
