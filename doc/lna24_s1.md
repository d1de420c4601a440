# lna24_s1: stage 1 of lna24

Stage 1 is the transformer-coupled HBT cascode of the thesis "Design and Implementation of D-band and Q-band
CMOS Low-Noise Amplifiers for Wireless Communication and Astronomical Receiver Applications", section 3.2.2.
Q1 is an inductively degenerated common-emitter device matched to 50 ohm by the base spiral Lb and the emitter
spiral Le. Its collector drives the cascode device Q2 through T1, the kit's centre-tapped spiral: LA-LC is L1
at Q1's collector, LC-LB is L2 at Q2's emitter, and the centre tap X is bypassed by CX. Q2's collector carries
the load spiral Ld to VDD and the output coupling MIM CC, which together set its gain into a 50 ohm load (the
output is not matched: S22 lies between -5 and -7 dB; the inter-stage network of stage 2 takes over there). Every size comes from the sizing record designs/lna24/sizing.json, which `hoopgain size lna24` makes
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

`hoopgain size lna24` takes its decisions in the order below and prints each with the figures that made
it. Every decision is judged at its worst corner. The model is the netlisted schematics of lna24_s1 and
lna24_bias with the trial's values written in by `size apply`, with the stage's wiring from the wire table
designs/lna24/wiring/lna24_s1.tsv, inside the stage bench's own body (designs/lna24/benches/s1_stage.sp,
the real bias cell and a noise copy) with each spiral's shield capacitance from its card. size.tcl holds no
node list of the stage, so a change of the schematic reaches the model. Each trial is one ngspice run for
each corner it is judged at (.op, a 21-point band sweep and .noise at 24 GHz), two at once.

The searches run at the screen corner slow_hot, the input match of the last pass at slow_hot and
fast_cold, and the stage current, the base feed and the final choice at all five corners. The record says
whether the screen corners bound the rows (screen_bounds), and tests/size.test screen-bounds holds that to
be so.

| step | rule |
|---|---|
| Q1 | wrapped table rows at the table current nearest the stage current, ranked by NF at Zs = 50 + j/(omega Cpi) from NFmin, Rn and Zopt |
| Q2 | the cascode rows of least NFmin (three), each with T1 tuned to its capacitance, by the least NF among those whose S21 meets its target, else the most S21 (S11 is not matched yet, so it does not rank) |
| T1 | low root of equation 3.5 at 24 GHz with Cp1 from Q1's .op with C1's wiring and half the card's shield, Cp2 = gm / omega_T of Q2 with XE's wiring, equation 3.3 for the total, snapped to the legal w 2, s 2.1 inductor3; a snap more than 0.5 GHz off is re-tuned among the legal inductor3 within 25% of the wanted total whose |Zx| peak on the zx bench at slow_hot lies inside the row's window (19.2 to 28.8 GHz), by the least band S21, and in the last pass by the rule of Le and Lb on the matched stage |
| Ld, CC | every Ld of the w 2, s 2.1 family from 0.2 to 1.5 nH with CC from 30 to 150 fF in 20 fF steps, by the least band S21 |
| Le, Lb | every pair of the w 2, s 2.1 family (Le up to 0.6 nH, Lb up to 1.5 nH), then Le once more over the single-turn s 2.1 spirals of every width, by the least NF among trials whose band S11 lies 1 dB inside -10 dB and whose S21 meets 10 dB, else the most S21 among those, else the least S11 |
| current, feed | Q1's stage current of 1.05, 1.15, 1.2, 1.25 and 1.3 mA with base feeds of 2, 3 and 4 kohm; a candidate whose supply current at fast_hot with 3 sigma of mismatch exceeds 5 mA is refused; ranked as Q2 |
| last pass | T1, output and input once more at the chosen current and feed; kept only where it ranks ahead of its start at every corner |

The supply budget is the specification's idd row applied to the whole block: the bias cell's current and
stage 1's at fast_hot from the model, stage 2 at 1.22 times stage 1's (its Q3, drawn without emitter
degeneration in bias_loads.sp, draws that much more at fast_hot), times 1 + 3 sigma with sigma 15.1% of idd
from the bias cell's 300-sample run (doc/lna24_bias.md). The bias cell follows the record. RE moves by
RP ln(I / 1.15 mA) / (4 ln 8) for the stage current I, because Q1 runs at exp(4 ln 8 RE / RP) times QR's
current density. RB1B and RB3B take the feed, and RX keeps its ratio to the whole base resistance
RB1A + RB1B, so that beta still cancels. bias_loads.sp's ic_plan and planned Q2 follow the record
(tests/size.test current-one and loads-follow).

### The record

From `hoopgain size lna24 -jobs 8` (designs/lna24/sizing.json, the committed record, which
tests/size.test regenerate holds to the one that the build makes from the committed inputs):

| element | chosen |
|---|---|
| Q1 | npn13G2L Nx 4, le 2.5 um: 0.852 dB at its source (NFmin 0.743 dB, Zopt 48.5 + j108.7 ohm, Rn 26.0 ohm, fT 83.9 GHz) |
| Q2 | npn13G2L Nx 3, le 1.5 um (worst S21 10.15 dB against 9.86 and 9.14 dB for Nx 4, le 1 um and Nx 3, le 1 um) |
| T1 | inductor3 w 10 s 4 d 150 nr_r 2: 1.316 nH, k 0.554; equation 3.3 asked 1.363 nH, snapped to w 2 s 2.1 d 150 (21.43 GHz); |Zx| peak at slow_hot 19.24 GHz on the model of the pass that chose it, 19.72 GHz on the final model (size keeps one peak for each T1 and Q2 in a run) |
| Le | inductor2 w 2 s 2.1 d 60 nr_r 1: 0.178 nH |
| Lb | inductor2 w 2 s 2.1 d 150 nr_r 1: 0.527 nH |
| Ld, CC | inductor2 w 2 s 2.1 d 60 nr_r 2: 0.571 nH; CC 50 fF |
| CIN, CX, CB | 947.5 fF each (7 ohm at 24 GHz) |
| stage current, feed | 1.2 mA, 4 kohm: the supply at fast_hot 3.30 mA, 4.80 mA with 3 sigma; 1.25 mA reaches 4.92 mA and 1.3 mA 5.02 mA, which is refused |
| bias cell | RE w 2 um l 5.79 um, RB1B and RB3B w 0.5 um l 7.51 um, RX w 0.5 um l 36.39 um with 5 bends |

The last pass at 1.2 mA and 4 kohm returned the trial it started from, which the record keeps
(final_pass). The model's figures at the five corners, from the stage bench run on the model:

| corner | S21 (dB) | NF (dB) | largest S11 (dB) | largest S22 (dB) | K min | mu min | Ic1 (mA) |
|---|---|---|---|---|---|---|---|
| tt | 11.85 | 2.54 | -12.74 | -6.55 | 6.51 | 1.00008 | 1.062 |
| slow_hot | 10.17 | 3.34 | -11.08 | -5.09 | 7.17 | 1.00010 | 1.148 |
| slow_cold | 10.51 | 2.30 | -11.11 | -5.11 | 7.41 | 1.00010 | 0.739 |
| fast_hot | 12.90 | 2.67 | -13.40 | -6.09 | 5.80 | 1.00007 | 1.422 |
| fast_cold | 13.11 | 1.84 | -12.55 | -5.96 | 6.05 | 1.00007 | 0.905 |

S21, NF and S11 are bound by slow_hot, the screen corner, K by fast_hot and mu by fast_cold. The budget of
size counts stage 1 as drawn, with Le and its wiring, which hold its current at fast_hot to 1.42 mA. The
bias cell's own bench loads it with bare devices (bias_loads.sp), whose 3.48 mA at fast_hot reach 5.05 mA
with 3 sigma, so that figure lies over the budget while the model's lies under it. The whole block's idd row
will decide between them.

### Attempts

The noise row and, before the last rules, the gain row were missed at slow_hot. Each attempt is a run of
`hoopgain size lna24` on the wire table of the earlier floor plan, with the model's figures at slow_hot:

| attempt | rule that changed | S21 (dB) | NF (dB) | largest S11 (dB) |
|---|---|---|---|---|
| record of the earlier issue, sized at tt | | 9.84 | 3.55 | -11.62 |
| 1 | every corner, S11 3 dB inside its target at slow_hot | 7.63 | 3.99 | -16.43 (fast_cold binds) |
| 2 | S11 1 dB inside, the input matched at slow_hot and fast_cold, current and feed ranked without S11 | 10.10 | 3.38 | -11.63 |
| 3 | T1 held 0.5 GHz inside the |Zx| window | 8.98 | 3.39 | -15.75 |
| 4 | Le over the single-turn spirals of every width | 9.04 | 3.43 | -15.98 |
| 5 | the last pass kept only where it ranks ahead, T1 on the matched stage, window margin 0 | 10.01 | 3.28 | -11.45 |
| 6 | the same on the wire table of attempt 5's layout (the committed record) | 10.17 | 3.34 | -11.08 |

Attempt 2 met the gain row with a T1 (w 10 s 3 d 150) whose |Zx| peak lies under the 19.2 GHz of
s1_zx_peak_ghz on the model at slow_hot. The searches are greedy: the |Zx| window and the coarse Le steps of
the w 2 family (0.178 to 0.326 nH) move the match between over-matched and just inside, and the gain follows.
Q1's collector shot noise, Q2 and the spirals' loss at 85 C keep NF above 2.5 dB at the hot corners whatever
the match; the current that would lower it is held by the supply budget (doc/lna24_bias.md, the mismatch
issue).

### Wiring passes

The wire table designs/lna24/wiring/lna24_s1.tsv comes from `make wiring` on the own extraction of the
layout (hoopgain::wiring, 10 resistors between a net and its piece with the instance pins on the piece, and
35 wiring capacitors). `make resize` repeats size, layout, extraction and table, at most four passes, ends
where a record repeats the one before it, and keeps the best of a cycle with its own table. Here the passes
were run by hand. Pass 1 sized on the table of the earlier floor plan (attempt 5, T1 w 4 s 3 d 150); its
layout's table moved C1, E1, VB1, VSS and XE by 3 to 9%, and pass 2 sized on it (attempt 6, T1 w 10 s 4
d 150). Pass 2's own layout moves the same nets back by 3 to 10%, toward the first table. The committed
record is pass 2's, sized on the committed table of pass 1's layout, and the committed layout is pass 2's
own, so tests/wiring.test committed is a listed miss. The third pass was not run.

### Time

`hoopgain size lna24` runs about 500 model runs and 10 bench runs, plus the zx bench on each T1 candidate of
the two passes that hold the window. At the intent's two jobs, in the build of a fresh clone by .ci/run
(make build/size/sizing.json), it took 224 s for 498 model runs, inside the 4 minutes of its CI line; at 8
jobs on a machine loaded by other work it took 22 min. CI runs it three times: the build and the two m_sign
entries. Each stage bench takes about 2 s for sp, 0.7 s for noise and 2 s for zx a corner on the schematic
netlist.

### Predictions

`hoopgain predict lna24 -stage s1` runs the stage bench at each corner on the own extraction and holds the
record's figures to it with the tolerances of the plan (tests/size.test predict). On the committed layout
every figure held:

| corner | S21 predicted / extraction (dB) | NF (dB) | K min | stage current (mA) |
|---|---|---|---|---|
| tt | 11.85 / 11.78 | 2.54 / 2.55 | 6.51 / 6.48 | held |
| slow_hot | 10.17 / 10.11 | 3.34 / 3.34 | 7.17 / 7.13 | held |
| slow_cold | 10.51 / 10.44 | 2.30 / 2.30 | 7.41 / 7.38 | held |
| fast_hot | 12.90 / 12.83 | 2.67 / 2.68 | 5.80 / 5.77 | held |
| fast_cold | 13.11 / 13.03 | 1.84 / 1.84 | 6.05 / 6.03 | held |

The model is the schematic with the wire table, so it differs from the extraction only by the wiring that
the table does not yet follow.

## Stage bench

tools/benches/stage.tcl runs the stage with lna24_bias's schematic netlist as a bench part
(designs/lna24/benches/s1_stage.sp): S-parameters over 1-60 GHz at 50 MHz with a 2 MHz sweep two steps either
side of every local minimum of K and mu, a 21-point band sweep holding 23, 24 and 25 GHz, and .noise at 24 GHz
and over the band from a noiseless 50 ohm source referred to 290 K. On a netlist that is not the own
extraction, it adds each spiral's shield capacitance from its card. signoff runs it as s1_sp and s1_noise, and
its zx form (below) as s1_zx. By hand, --bias names another netlist of the bias cell in place of the body's,
which `size` uses for its model. Each corner takes about 2 s for sp, 0.7 s for noise and 2 s for zx on the
schematic netlist.

## Results

Rows s1_* of signoff/lna24.toml on the own extraction, without wire inductance, from `signoff run
signoff/lna24.toml` on the committed record and layout:

| corner | S21 (dB) | largest S11 (dB) | NF (dB) | K min | mu min | |Zx| peak (GHz) |
|---|---|---|---|---|---|---|
| tt | 11.78 | -12.57 | 2.55 | 6.48 | 1.00008 | 20.04 |
| slow_hot | 10.11 | -10.99 | 3.34 | 7.13 | 1.00010 | 19.85 |
| slow_cold | 10.44 | -11.00 | 2.30 | 7.38 | 1.00010 | 19.91 |
| fast_hot | 12.83 | -13.19 | 2.68 | 5.77 | 1.00007 | 20.22 |
| fast_cold | 13.03 | -12.36 | 1.84 | 6.03 | 1.00007 | 20.30 |

S21, S11, K, mu and the |Zx| peak meet their rows at every corner with lna24_bias from its schematic netlist;
with its extraction the band S11 fails -10 dB at every corner, and S21 falls under 10 dB at slow_hot and
slow_cold. With the schematic netlist S21 meets its row by 0.11 dB at slow_hot. The noise figure misses 2.5 dB
at tt and the hot corners and stands in signoff/pending with these figures. mu reaches its least at 1 GHz,
where the input behind CIN is nearly lossless. At the four corner crossings the stage bench on the same
extraction reads S21 11.13 to 12.25 dB, S11 at most -11.45 dB, K at least 6.39, mu at least 1.00007, the |Zx|
peak at 19.75 to 20.36 GHz and NF 1.88 to 3.27 dB (doc/corner_crossings.md).

The planted faults of the stage, from the same run: m_sign (the sign of M in equation 3.3, which moves T1 to
a much smaller spiral) drops S21 to 6.64 dB at slow_hot and misses s1_s21_24g at three corners, while the
fast corners still read up to 11.20 dB; its second entry m_sign_zx moves the |Zx| peak to 50.67 to 53.20
GHz, outside s1_zx_peak_ghz at every corner. shield_missing and hold_cap_x10 are caught as before.

## Inter-stage resonance

The row s1_zx_peak_ghz (19.2 to 28.8 GHz, 24 GHz +-20%) holds the tuning of T1 that equation 3.5 describes.
The zx form of the stage bench, `tclsh tools/benches/stage.tcl zx --stage s1`, measures |Zx| at Q2's emitter
looking into T1, with Q1 in place and Q2 cut off at RF. It first runs the operating point of the deck that
the sp bench assembles and reads Q2's emitter current and its base-emitter capacitance cbe + cbex. These two
VBIC values hold the intrinsic junction with its diffusion charge and the extrinsic junction, which are all
that Q2's emitter sees while its base is bypassed. The model's fixed overlap capacitance cbeo (0.9 fF for Q2)
is not an operating-point value and is left out. The bench then writes a copy of lna24_s1 into its run
folder in which XQ2 is replaced by a DC current source of the emitter current from C2 to XE and by a
capacitor Cp2 from XE to B2. A current source in series with Q1 leaves the DC voltage of XE undetermined, and
the operating point fails, so a 1 H choke to a source at XE's own operating-point voltage holds it. The choke
carries less than 1 uA, and the bench fails if Q1's collector current moves by more than 1%. With every AC
source of the bench set to zero, 1 A is injected into XE, and |V(XE)| is swept from 5 to 60 GHz at 50 MHz and
again at 1 MHz over two grid steps either side of the largest value. The bench prints zx_peak_ghz, the
injected current, Q1's current in both decks, and Cp1 and Cp2 with their parts. It fails on a netlist
without XQ2, a missing or unparsed operating-point value, nan, and a largest value at either end of a sweep.
The judged netlist is never changed.

Cp1 is printed as Q1's cbc + cbcx + cbep + cbcp with every capacitor at C1 and at T1's LA end, and Cp2 as
cbe + cbex with every capacitor at XE and at T1's LB end. On the schematic these capacitors are half of T1's
79.66 fF shield capacitance at each end. The own extraction adds 11.71 fF of wiring at C1 and 11.65 fF at XE.

On the earlier record (Q2 npn13G2L Nx 4, le 1 um, T1 w 10 s 3 d 150), from `signoff sim signoff/lna24.toml
s1_zx` on the own extraction and with `--schematic`, both equal to the bench run by hand at each corner, and
for m_sign from the bench by hand on a patched copy built with the fault's build command (the committed
record's figures are in Results):

| corner | peak, own extraction (GHz) | largest \|Zx\| (ohm) | Cp1, Cp2 (fF) | peak, schematic (GHz) | peak under m_sign, own extraction (GHz) |
|---|---|---|---|---|---|
| tt | 19.816 | 198.2 | 68.47, 71.42 | 20.541 | 50.082 |
| slow_hot | 19.618 | 191.8 | 70.86, 74.64 | 20.304 | 48.869 |
| slow_cold | 19.682 | 193.9 | 70.35, 72.53 | 20.354 | 49.544 |
| fast_hot | 19.996 | 204.3 | 66.54, 69.98 | 20.783 | 50.675 |
| fast_cold | 20.067 | 206.3 | 66.20, 68.00 | 20.860 | 51.323 |

Every corner lies inside the row, with the least margin, 0.42 GHz, at slow_hot on the extraction. The
extraction's wiring lowers the peak by 0.67 to 0.79 GHz against the schematic.

Under m_sign, `size` snaps T1 to inductor3 w 4 s 2.1 d 60 nr_r 2 (0.522 nH) and Q2 to npn13G2L Nx 3, le 1.5 um.
On the fault's own extraction the peak lies at 48.87 to 51.32 GHz, at least 20.07 GHz above the row's
maximum at every corner, so the fault entry m_sign_zx is caught. On the fault's schematic the largest |Zx|
lies at 60 GHz, the end of the sweep, and the bench fails at every corner.

### Hand check

tests/stage_bench.test (stage-zx-hand) holds the low root of equation 3.5 (hoopgain::network::resonances)
with T1's card (L1 = L2 = 0.4213 nH, k 0.5734) and with Cp1 and Cp2 summed from the bench's operating point
and the card's shield capacitance against the bench's peak on the schematic at tt, within 5%. It is a listed
miss. Cp1 56.77 fF and Cp2 60.19 fF give 25.56 GHz against 20.54 GHz, 24.4% high. Study decks by hand
locate the difference. Equation 3.5's network with T1's spiral model in place of the ideal windings reads
23.40 GHz, and 25.55 GHz once the model's 5.6 fF inter-turn capacitance from LA to LB is taken out. That
capacitance sees the two series-aiding windings' voltages added and has no place in the equation, while
the windings' loss moves the peak by less than 0.02 GHz. The bench with Q1 also replaced by its junction
capacitances reads 23.45 GHz. With T1 taken out and C1 held at its
operating point, Q1's collector presents about 57 fF in parallel with 2.5 mS at 20 GHz, not the 16.9 fF of
its junction capacitances. The printed Cp1 and Cp2 equal the hand sums within 0.001 fF (stage-zx-cp).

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
