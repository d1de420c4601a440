# lna24_s1: stage 1 of lna24

Stage 1 is the transformer-coupled HBT cascode of the thesis "Design and Implementation of D-band and Q-band
CMOS Low-Noise Amplifiers for Wireless Communication and Astronomical Receiver Applications", section 3.2.2.
Q1 is an inductively degenerated common-emitter device matched to 50 ohm by the base spiral Lb and the emitter
spiral Le. Its collector drives the cascode device Q2 through T1, the kit's centre-tapped spiral: LA-LC is L1
at Q1's collector, LC-LB is L2 at Q2's emitter, and the centre tap X is bypassed by CX. Q2's collector carries
the load spiral Ld to VDD and the output coupling MIM CC, which together set its gain into a 50 ohm load (the
output is not matched: S22 lies between -1 and -5 dB; the inter-stage network of stage 2 takes over there). Every size comes from the sizing record designs/lna24/sizing.json, which `hoopgain size lna24` makes
from the design intent designs/lna24/design.tcl, the step-1 table, the spiral cards and the legal spiral set.

The schematic is designs/lna24/xschem/lna24_s1.sch, whose sized parameters all read SIZED; the Makefile
netlists it with xschem and `hoopgain size apply` writes the record's values onto each instance. The layout,
designs/lna24/layout/lna24_s1.py, reads the same netlist and places every element relative to the spirals'
extents, each spiral over its own patterned ground shield.

## Ports

| port | direction | use |
|---|---|---|
| IN | in | RF input, 50 ohm, through CIN |
| OUT | out | RF output, 50 ohm, through CC |
| VB1 | in | Q1's base, fed by lna24_bias through RB1B (2 kohm) |
| VB2 | in | Q2's base bias through RBB (1 kohm) |
| X | inout | T1's centre tap, precharged by lna24_bias's PX at wake |
| VDD | supply | 2.5 V, through Ld |
| VSS | supply | ground and substrate |

## Sizing

`hoopgain size lna24` takes its decisions in this order and prints each with the figures that made it. The
model it simulates is the stage itself with each spiral's shield capacitance and the floor plan's wiring (the
intent's wiring table: each net's capacitance to ground and its series resistance, as the own extraction of
the previous floor plan read them), Q1 fed from a replica of itself through the bias cell's 2 kohm base
resistor, Q2's base from 2.1 V through 2 kohm, at tt and 27 C.

| element | rule | result |
|---|---|---|
| Q1 | wrapped table rows at 1.13 mA ranked by NF at Zs = 50 + j/(omega Cpi), the source that an inductively degenerated match presents, from NFmin, Rn and Zopt | npn13G2L Nx 4, le 2.5 um: 0.850 dB (NFmin 0.743 dB, Zopt 48.8 + j108.4 ohm, Rn 26.0 ohm, fT 83.9 GHz) |
| Q2 | the six cascode rows of least NFmin, each with T1, output and input sized for it, by the model's NF where band S11 is 3 dB inside its target and S21 meets its own | npn13G2L Nx 4, le 1 um |
| T1 | low root of equation 3.5 at 24 GHz with Cp1 (Q1's collector capacitance from .op with C1's wiring and half the card's shield, 69.1 fF) and Cp2 (gm / omega_T of Q2 with XE's wiring, 100.3 fF), L1 = L2 = 440.3 pH, equation 3.3 asks 1.470 nH in all, snapped to w 2 s 2.1 d 150 nr_r 2 (1.709 nH, its own root 21.16 GHz); a snap more than 0.5 GHz off is re-tuned among the legal inductor3 within 25% of the wanted total by the model's least band S21 | inductor3 w 10 s 3 d 150 nr_r 2: 1.326 nH, k 0.573, its own root 21.11 GHz |
| Le, Lb | every pair of the legal w 2, s 2.1 family (Le up to 0.6 nH, Lb up to 1.5 nH) by the rule of Q2 | Le inductor2 d 60: 0.178 nH; Lb inductor2 d 150: 0.527 nH; Zin 38.2 + j9.3 ohm at 24 GHz |
| Ld, CC | every Ld of the family from 0.2 to 1.5 nH and CC from 30 to 150 fF in 10 fF steps, by the least S21 over 23-25 GHz | Ld inductor2 d 60 nr_r 2: 0.571 nH; CC 50 fF (5.72 um square) |
| CIN, CX, CB | 7 ohm of reactance at 24 GHz | 947.5 fF each, one 25.08 um square unit |
| RBB | the intent's 1 kohm | rppd w 0.5 um, l 1.67 um |

omega_T Le = 50 ohm asks 94.8 pH, but the simulated match of the whole stage, with the 2 kohm base feed, Q2's
input and the emitter wiring in place, settles at Le = 0.178 nH. The snapped T1 of equation 3.5 resonates
2.9 GHz low, because the legal set holds no inductor3 between 1.05 and 1.71 nH in its w 2, s 2.1 family;
the model's gain then prefers the wider w 10, s 3 spiral with the same low root. Without the wiring in its
model, an earlier run of the tool sized a stage of 15.5 dB at tt that lost 11 dB on its own extraction,
because 26 fF of wiring sat on Q2's collector; the floor plan was then drawn tighter and its wiring entered
the intent.

The kit's cmim model carries 55 mohm and no inductance, so no MIM resonates in simulation. With an assumed
30 pH of feed, the 947.5 fF units would resonate near 30 GHz and CC near 130 GHz; the feeds' own inductance
enters with the wire table of the next step.

### Predictions

`hoopgain predict lna24 -stage s1 -netlist build/extracted/lna24_s1.spice` runs the stage bench at tt and
holds the record's figures to it with the tolerances of the plan (tests/size.test, predict, a listed miss):

| figure | predicted | own extraction | schematic | tolerance |
|---|---|---|---|---|
| S21 at 24 GHz (dB) | 11.88 | 11.48 | 12.45 | 1 dB |
| NF at 24 GHz (dB) | 2.75 | 2.73 | 2.19 | 0.3 dB |
| largest S11, 23-25 GHz (dB) | -14.15 | -13.56 | -14.90 | 2 dB |
| K min, 1-60 GHz | 11.02 | 6.56 | 8.42 | 0.1, same side of 1 |
| mu min, 1-60 GHz | 1.00007 | 1.00008 | 1.00007 | 0.1, same side of 1 |
| stage current (mA) | 1.047 | 1.022 | 1.082 | 5% |

The bench differs from the model in its bias (the real lna24_bias schematic feeds the stage) and, on the
extraction, in the wiring that the model lumps onto each net. K min is missed: the model's least K lies at
40 GHz on its 50 MHz grid, the bench's at 44 GHz after refinement, and K near 6 to 11 is far from the limit
but outside the plan's 0.1. The schematic carries no wiring, so its noise figure lies 0.56 dB under the model's.

## Stage bench

tools/benches/stage.tcl runs the stage with lna24_bias as a bench part (designs/lna24/benches/s1_stage.sp):
S-parameters over 1-60 GHz at 50 MHz with a 2 MHz sweep two steps either side of every local minimum of K and
mu, a 21-point band sweep holding 23, 24 and 25 GHz, and .noise at 24 GHz and over the band from a noiseless
50 ohm source referred to 290 K. On a netlist that is not the own extraction, it adds each spiral's shield
capacitance from its card. signoff runs it as s1_sp and s1_noise. Each corner takes about 2 s for sp and
0.7 s for noise on the schematic netlist.

## Results

Rows s1_* of signoff/lna24.toml, stage bench on the own extraction (without wire inductance, which the next
step adds), from `signoff run signoff/lna24.toml`, with the schematic netlist by hand beside them:

| corner | S21 (dB) | largest S11 (dB) | NF (dB) | K min | mu min | S21, schematic (dB) | NF, schematic (dB) |
|---|---|---|---|---|---|---|---|
| tt | 11.48 | -13.56 | 2.73 | 6.56 | 1.00008 | 12.45 | 2.19 |
| slow_hot | 9.85 | -11.62 | 3.54 | 7.22 | 1.00010 | 11.32 | 2.88 |
| slow_cold | 10.12 | -11.72 | 2.47 | 7.38 | 1.00010 | 11.70 | 1.95 |
| fast_hot | 12.52 | -14.74 | 2.88 | 5.87 | 1.00007 | 12.68 | 2.34 |
| fast_cold | 12.71 | -13.84 | 2.00 | 6.07 | 1.00007 | 12.91 | 1.59 |

S11, K and mu meet their targets at every corner. mu reaches its least at 1 GHz, where the input behind CIN is
nearly lossless, and stays above 1 by only 6e-5 to 1e-4.

S21 misses its 10 dB at slow_hot by 0.15 dB on the extraction, and the noise figure misses 2.5 dB at tt and
the hot corners. Both rows stand in signoff/pending with these figures, and with them the planted fault
m_sign, which signoff cannot judge while s1_s21_24g fails without it. On the first record, sized without the
wiring, m_sign moved T1 from the 1.985 nH spiral to the 0.571 nH one and dropped S21 at slow_hot from 13.0 to
7.9 dB on the schematic (a run by hand). At slow_hot the excess noise of the schematic stage splits into Q1
(33%), Q2 (26%), Lb's loss (12%), T1's loss (10%), Ld (7%), Le (5%) and RB1B (4%), from ngspice's noise
contributions on a study deck of the first record. Three sizings were tried at schematic level: Q2 as npn13G2
Nx 2 with T1 d 150 (3.13 dB at slow_hot), as npn13G2L Nx 2 le 2.5 um (2.80 dB) and the tool's first record
(2.83 dB); the floor plan's wiring adds 0.5 to 0.7 dB after extraction.

## Layout

The cell is 604.1 um x 434.4 um (designs/lna24/layout/lna24_s1.py). T1 lies above a horizontal band of Q1,
CX and Q2 that hangs under its feeds. Ld hangs under the band with its LA feed directly under Q2's collector,
so that net C2 is one short TopMetal2 wire with no ground metal under it, and CC sits under Q2's collector
pad with OUT beside it. Le stands left of Q1 with its feeds toward the emitter, Lb right of the band with its
feeds toward Q1's base, and CIN beside Lb. Two Metal5 ground bars run left and right of the C2 wire, joined
by a strap from CX's bottom plate across Q2 to CB's. Every spiral has its own slotted Metal1 shield, which
`make shield-check` reads.

The RF wires and their resistances are in doc/extraction.md. Le is kept apart from T1's outline because the
shield check names each spiral by the first marker that touches its bounding box; a tighter placement gave
Q1's emitter wire 11.7 um instead of 38.2 um, with 0.1 dB less noise figure.
