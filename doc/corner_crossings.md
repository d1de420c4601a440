# Corner crossings

The specification's five corners move transistors and passives together (MOS ss, HBT, RES and CAP wcs at
slow_hot and slow_cold; ff and bcs at the fast ones). The crossings below pair slow transistors with fast
passives and fast transistors with slow passives, each at 85 C and at -40 C, with VDD at 2.5 V as the
specification fixes it. Slow and cold, and fast and hot, are corners of the specification already.

## lna24_bias

Both benches of the cell ran on signoff's Magic extraction of lna24_bias (`make crossings`, which runs
`signoff extract` and then tools/benches/lna24_bias.tcl at each crossing). Every figure holds the cell's
rows in signoff/lna24.toml, so no crossing is added as a corner.

| crossing | MOS | HBT | RES, CAP | temp | idd (mA) | icell (mA) | isleep (uA) | lv_mos_v_max (V) | VCE margin (V) | VBC max (V) | Ic1 / 1.15 mA | t_wake (ns) | soa margin (V) | VEB margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_rcfast_hot | ss | wcs | bcs | 85 C | 3.085 | 0.251 | 0.00011 | 0.780 | 0.075 | -0.193 | 1.243 | 79.7 | 0.035 | 0.199 |
| slow_rcfast_cold | ss | wcs | bcs | -40 C | 2.084 | 0.181 | 0.000075 | 0.860 | 0.105 | -0.201 | 0.830 | 90.5 | 0.084 | 0.119 |
| fast_rcslow_hot | ff | bcs | wcs | 85 C | 2.833 | 0.196 | 0.00028 | 0.742 | 0.068 | -0.404 | 1.154 | 106.2 | 0.065 | 0.262 |
| fast_rcslow_cold | ff | bcs | wcs | -40 C | 1.859 | 0.153 | 0.000076 | 0.843 | 0.108 | -0.347 | 0.744 | 118.6 | 0.096 | 0.202 |

The planned loads are those of doc/lna24_bias.md, with stage 1's Q2 and CX from the sizing record. The least
VCE margin at the operating point, 0.068 V at fast_rcslow_hot, belongs to the upper devices of the stacks.
The least safe-area margin over the wake transient, 0.035 V at slow_rcfast_hot, is Q4's as its current passes
10 uA 29 ns after the edge (VCE 1.37 V), the thinnest of any corner or crossing. The least BVEBO margin,
0.119 V at slow_rcfast_cold, is Q4's during the sleep, as at the cold corners. The lowest current, 0.74 of
plan at fast_rcslow_cold, lies within the spread of the corners themselves (0.70 at slow_cold).

## Not run yet

lna24 as a whole and its stage cells have no bench of the specification yet, so their crossings stay open
(signoff/pending, hoopgain:corner-crossings).
