# Corner crossings

The specification's five corners move transistors and passives together (MOS ss, HBT, RES and CAP wcs at
slow_hot and slow_cold; ff and bcs at the fast ones). The crossings below pair slow transistors with fast
passives and fast transistors with slow passives, each at 85 C and at -40 C, with VDD at 2.5 V as the
specification fixes it. Slow and cold, and fast and hot, are corners of the specification already.

## lna24_bias

Both benches of the cell ran on signoff's Magic extraction of lna24_bias (`make crossings`, which runs
`signoff extract` and then tools/benches/lna24_bias.tcl at each crossing). Every figure holds the cell's
rows in signoff/lna24.toml, so no crossing is added as a corner.

| crossing | MOS | HBT | RES, CAP | temp | idd (mA) | icell (mA) | isleep (uA) | lv_mos_v_max (V) | VCE margin (V) | Ic1 / 1.15 mA | t_wake (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_rcfast_hot | ss | wcs | bcs | 85 C | 3.063 | 0.214 | 0.00011 | 0.780 | 0.070 | 1.244 | 77.5 |
| slow_rcfast_cold | ss | wcs | bcs | -40 C | 2.055 | 0.150 | 0.000075 | 0.860 | 0.098 | 0.829 | 88.2 |
| fast_rcslow_hot | ff | bcs | wcs | 85 C | 2.792 | 0.169 | 0.00021 | 0.742 | 0.102 | 1.142 | 105.2 |
| fast_rcslow_cold | ff | bcs | wcs | -40 C | 1.838 | 0.125 | 0.000076 | 0.843 | 0.134 | 0.745 | 117.0 |

The least VCE margin, 0.070 V at slow_rcfast_hot, belongs to the upper device Q4 of stage 2 (Q2 has
0.080 V), where node S sits at 1.17 V. The lowest
current, 0.75 of plan at fast_rcslow_cold, lies within the spread of the corners themselves (0.70 at
slow_cold).

## Not run yet

lna24 as a whole and its stage cells have no bench of the specification yet, so their crossings stay open
(signoff/pending, hoopgain:corner-crossings).
