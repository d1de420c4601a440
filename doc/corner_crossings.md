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
| slow_rcfast_hot | ss | wcs | bcs | 85 C | 3.083 | 0.251 | 0.00011 | 0.780 | 0.080 | -0.198 | 1.240 | 79.8 | 0.030 | 0.196 |
| slow_rcfast_cold | ss | wcs | bcs | -40 C | 2.081 | 0.182 | 0.000075 | 0.860 | 0.103 | -0.199 | 0.828 | 90.4 | 0.078 | 0.120 |
| fast_rcslow_hot | ff | bcs | wcs | 85 C | 2.823 | 0.197 | 0.00028 | 0.742 | 0.096 | -0.403 | 1.145 | 106.1 | 0.084 | 0.262 |
| fast_rcslow_cold | ff | bcs | wcs | -40 C | 1.856 | 0.154 | 0.000076 | 0.843 | 0.131 | -0.348 | 0.742 | 118.5 | 0.112 | 0.202 |

The least VCE margin at the operating point, 0.080 V at slow_rcfast_hot, belongs to the upper devices of the
stacks, where fast resistors raise the stage currents to 1.24 of plan. The least safe-area margin over the
wake transient, 0.030 V at the same crossing, is Q2's as its current passes 10 uA 28 ns after the edge
(VCE 1.37 V), the thinnest of any corner or crossing. The least BVEBO margin, 0.120 V at slow_rcfast_cold, is Q4's during the sleep,
as at the cold corners. The lowest current, 0.74 of plan at fast_rcslow_cold, lies within the spread of the
corners themselves (0.70 at slow_cold).

## Not run yet

lna24 as a whole and its stage cells have no bench of the specification yet, so their crossings stay open
(signoff/pending, hoopgain:corner-crossings).
