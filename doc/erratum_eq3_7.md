# Erratum: equation 3.7, the resonances of the noise-reduction transformer

Stage 1 of lna24 is the transformer-coupled cascode of the thesis "Design and Implementation of D-band and
Q-band CMOS Low-Noise Amplifiers for Wireless Communication and Astronomical Receiver Applications", section
3.2.2. Winding L1 is a shunt element at node 1 (the CE collector, capacitance Cp1) and L2 a shunt element at
node X (the CB emitter, capacitance Cp2), coupled by M = k sqrt(L1 L2) (equation 3.4). The noise of the CB
device is suppressed where Zx, the impedance at node X (equation 3.5), is large (equation 3.6), so the stage
is tuned by the poles of Zx. The thesis gives them as equation 3.7, and hoopgain::network computes them in
`resonances`.

## Derivation

The copy of the thesis used here is a plain-text rendering in which some equations are garbled, so equation
3.5 was derived again rather than read. With I1 = -s Cp1 V1 at node 1, V1 = s L1 I1 + s M I2 and
V2 = s M I1 + s L2 I2 give the impedance of L2 as (s L2 + s^3 Cp1 (L1 L2 - M^2)) / (1 + s^2 Cp1 L1). In
parallel with Cp2 this is equation 3.5 as printed:

    Zx(s) = (s^3 Cp1 (L1 L2 - M^2) + s L2) / (s^4 Cp1 Cp2 (L1 L2 - M^2) + s^2 (Cp1 L1 + Cp2 L2) + 1)

With s = j omega and M^2 = k^2 L1 L2, the denominator vanishes where

    omega^4 Cp1 Cp2 L1 L2 (1 - k^2) - omega^2 (Cp1 L1 + Cp2 L2) + 1 = 0

Dividing by Cp1 L1 and writing a = Cp2 L2 / (Cp1 L1), the two roots are

    omega^2 = [(1 + a) +- sqrt((1 + a)^2 - 4 a (1 - k^2))] / (2 Cp2 L2 (1 - k^2))

The thesis prints the same numerator over 2 Cp1 L2 (1 - k^2). The printed roots are therefore the true ones
times Cp2 / Cp1 in omega^2, and the two forms agree only when Cp1 = Cp2. A stage tuned to 24 GHz by the
printed form resonates at 24 sqrt(Cp1 / Cp2) GHz, which is 41.6 GHz for the stage-1 capacitances below.

The denominator is unchanged when (L1, Cp1) and (L2, Cp2) are exchanged, so with L1 = L2 the true roots do
not depend on which node carries the larger capacitance, while the printed form does.

## Figures

L1 = L2 = 520 pH and k = 0.7, as chosen in the thesis. The ngspice figure is the peak of |Zx| of the same
lossless network (two inductors with a K element, the two capacitors and a 1 A AC current into node X),
found on a 100 MHz grid from 1 to 200 GHz and refined at a 0.1 MHz step. The stage-1 capacitances come from
an ngspice .op of the stage-1 bench and are listed with their parts in tests/cases/network_case.tcl.

| case | Cp1 (fF) | Cp2 (fF) | printed, low root (GHz) | derived, low root (GHz) | ngspice peak (GHz) | printed off by |
|---|---|---|---|---|---|---|
| design review R1 | 30 | 90 | 36.931 | 21.322 | 21.322 | 73.2% |
| R1 with Cp1 and Cp2 exchanged | 90 | 30 | 12.310 | 21.322 | 21.322 | 42.3% |
| lna24 stage 1 | 74.3 | 24.7 | 13.534 | 23.472 | 23.472 | 42.3% |
| equal capacitances | 24.7 | 24.7 | 34.060 | 34.060 | 34.060 | 0.0001% |

The high roots of the derived form agree with the second ngspice peak as well (61.567, 67.835 and 81.079 GHz
for the R1, stage-1 and equal cases). The derived roots meet every ngspice peak within 0.0002%.

These figures are printed by tests/network_proofs.test (tests proof-eq37-erratum, proof-eq37-own and
proof-eq37-equal), run by `tclsh tests/all.tcl network` and by `make test`. The printed form exists only in
that test file, as the procedure `printed`.
