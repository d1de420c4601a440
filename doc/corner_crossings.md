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
| slow_rcfast_hot | ss | wcs | bcs | 85 C | 3.063 | 0.195 | 0.00011 | 0.780 | 0.074 | 1.252 | 73.5 |
| slow_rcfast_cold | ss | wcs | bcs | -40 C | 2.062 | 0.137 | 0.000075 | 0.861 | 0.103 | 0.838 | 87.6 |
| fast_rcslow_hot | ff | bcs | wcs | 85 C | 2.716 | 0.152 | 0.00025 | 0.741 | 0.065 | 1.116 | 103.1 |
| fast_rcslow_cold | ff | bcs | wcs | -40 C | 1.844 | 0.114 | 0.000076 | 0.843 | 0.109 | 0.753 | 117.0 |

The least VCE margin, 0.065 V at fast_rcslow_hot, belongs to the reference QR. The lowest current, 0.75 of
plan at fast_rcslow_cold, is within the spread of the corners themselves (0.70 at slow_cold).

## Not run yet

lna24 as a whole and its stage cells have no bench of the specification yet, so their crossings stay open
(signoff/pending, hoopgain:corner-crossings).
