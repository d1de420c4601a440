# lna24_s1: first-cut values from a hand calculation

Stage 1 of lna24 is the transformer-coupled HBT cascode of the thesis "Design and Implementation of D-band and
Q-band CMOS Low-Noise Amplifiers for Wireless Communication and Astronomical Receiver Applications", section
3.2.2. These values stand until `hoopgain size` (step 3) replaces them.

## Devices and current
- Q1 (CE input device) and Q2 (CB): npn13G2, Nx = 2 (le fixed at 0.90 um by the kit's rule npn13G2.a).
  npn13G2 was taken first because it has the highest fT of the family, which matters at 24 GHz. The step-1 sweeps
  will rank it against npn13G2L and npn13G2V with le of 2 um or more; only those can carry the planted fault
  input_le_half (design review R4).
- Ic = 1.6 mA per device (the stage-1 budget of the architecture's first budgets). The bench
  (designs/lna24/benches/s1_bench.sp) sets it by a mirror from a diode-connected npn13G2 Nx=2 fed from 2.5 V
  through RREF = 1.02 kohm: (2.5 - 0.8645 V) / 1.02 kohm = 1.603 mA, with VBE at 1.6 mA from
  doc/step1_devices.tsv. Q2's base is fed from 2.11 V through RB2 = 2 kohm, so that CB bypasses a real impedance.
- Voltages at 2.5 V: VB2 = 2.11 V puts node X at about 1.25 V, so each device sees about 1.25 V across
  collector and emitter, under the 1.4 V BVCEO of npn13G2, and both internal base-collector junctions stay
  reversed.
- gm = Ic / VT = 1.6 mA / 25.85 mV = 61.9 mS.

## T1 and the tuning capacitor
- T1: inductor3, w 4 um, s 2.1 um, d 200 um (inner diameter, flat to flat), nr_r 2. That is the largest 2-turn
  size tried, from the measured legal set (w 2, 4 or 6 um at s 2.1 um, 2 turns).
- First model (models/spirals.lib): current-sheet total L(LA-LB) = 2.18 nH, halves Lh = 0.68 nH with k = 0.6.
- Substrate capacitance of T1's metal: 61.4 fF, the value that the own extraction states for this geometry
  (area and outline fringe, doc/extraction.md), half at each end. The bench takes it from the same function
  (tools/benches/spiral_ground.py); the first cut had used 18.4 fF, the area term alone.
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

## Simulated on the bench

tests/s1_schematic.test and tests/s1_stability.test (ngspice 45, tt 27 C, schematic netlist, models/spirals.lib,
2.5 V, 1,181 points over 1-60 GHz):

| figure | value |
|---|---|
| Ic1, Ic2 | 1.691 mA, 1.689 mA (hand 1.603 mA) |
| VCE1, VCE2 | 1.211 V, 1.260 V (BVCEO 1.4 V) |
| internal VBC1, VBC2 | -0.257 V, -0.307 V |
| S21 at 24 GHz | 11.59 dB |
| NF at 24 GHz, noiseless 50 ohm source, 290 K | 5.14 dB (.noise); 5.14 dB from ngspice's sp noise referred to 290 K |
| NFmin at 24 GHz (sp noise, at 27 C) | 1.32 dB |
| S11 above 0 dB | 9.1-19.0 GHz, peak +0.12 dB at 16.05 GHz |
| S22 above 0 dB | 58.95-60 GHz |
| K min, mu min | -1.30 at 11.90 GHz, -1.01 at 10.90 GHz |
| S21 with CB removed | 9.37 dB lower (tests/s1_schematic.test, s1-cb) |

The 3.3 dB below the hand value is not broken down here; T1's finite coupling (k = 0.6), the Cmu feedback and
the larger substrate capacitance at C1 are candidates. The stage is not unconditionally stable and its NF from
50 ohm is far above NFmin, because Q1 (npn13G2 Nx 2, Zopt about 218 + j367 ohm wrapped) is not matched to 50 ohm.
tests/s1_stability.test stays a listed miss (tests/misses.txt) until `hoopgain size` resizes the stage; the step-1
tables favour npn13G2L Nx 4 le 2.5 um for Q1 (doc/step1_devices.md).

These figures replace those of the first landing, which came from a bench at 2.2 V with Q2's base on an ideal
source, 18.4 fF of substrate capacitance, and a current check against the bench's own reference current.
