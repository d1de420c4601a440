# Corner crossings

The specification's five corners move transistors and passives together (MOS ss, HBT, RES and CAP wcs at
slow_hot and slow_cold; ff and bcs at the fast ones). The crossings below pair slow transistors with fast
passives and fast transistors with slow passives, each at 85 C and at -40 C, with VDD at 2.5 V as the
specification fixes it. Slow and cold, and fast and hot, are corners of the specification already.

## lna24_bias

Both benches of the cell ran on signoff's Magic extraction of lna24_bias with the committed record (`make crossings`, which runs
`signoff extract` and then tools/benches/lna24_bias.tcl at each crossing). Every figure holds the cell's
rows in signoff/lna24.toml, so no crossing is added as a corner.

| crossing | MOS | HBT | RES, CAP | temp | idd (mA) | icell (mA) | isleep (uA) | lv_mos_v_max (V) | VCE margin (V) | VBC max (V) | Ic1 / 1.2 mA | t_wake (ns) | soa margin (V) | VEB margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_rcfast_hot | ss | wcs | bcs | 85 C | 3.123 | 0.251 | 0.00011 | 0.791 | 0.073 | -0.192 | 1.207 | 78.8 | 0.035 | 0.208 |
| slow_rcfast_cold | ss | wcs | bcs | -40 C | 2.143 | 0.181 | 0.000075 | 0.863 | 0.104 | -0.200 | 0.821 | 91.5 | 0.084 | 0.124 |
| fast_rcslow_hot | ff | bcs | wcs | 85 C | 2.912 | 0.197 | 0.00028 | 0.746 | 0.067 | -0.405 | 1.141 | 106.5 | 0.063 | 0.267 |
| fast_rcslow_cold | ff | bcs | wcs | -40 C | 1.926 | 0.153 | 0.000076 | 0.844 | 0.107 | -0.347 | 0.742 | 121.2 | 0.092 | 0.206 |

The planned loads are those of doc/lna24_bias.md, with stage 1's Q2 and CX and the bias cell's current and
base feed from the sizing record (1.2 mA, 4 kohm). The least VCE margin at the operating point, 0.067 V at
fast_rcslow_hot, belongs to the upper devices of the stacks. The least safe-area margin over the wake
transient, 0.035 V at slow_rcfast_hot, is the thinnest of any corner or crossing. The least BVEBO margin,
0.124 V at slow_rcfast_cold, is Q4's during the sleep, as at the cold corners. The lowest current, 0.74 of
plan at fast_rcslow_cold, lies within the spread of the corners themselves (0.69 at slow_cold).

## lna24_s1

The stage bench (sp, noise and zx forms) ran by hand on the own extraction of lna24_s1 at each crossing,
`tclsh tools/benches/stage.tcl sp|noise|zx --stage s1 --corner CROSSING --netlist build/extracted/lna24_s1.spice`:

| crossing | S21 (dB) | largest S11 (dB) | NF (dB) | K min | mu min | abs(Zx) peak (GHz) | stage current (mA) |
|---|---|---|---|---|---|---|---|
| slow_rcfast_hot | 11.13 | -12.55 | 3.27 | 6.41 | 1.00007 | 19.75 | 1.334 |
| slow_rcfast_cold | 11.46 | -12.64 | 2.24 | 6.64 | 1.00007 | 19.82 | 0.860 |
| fast_rcslow_hot | 12.04 | -12.09 | 2.72 | 6.39 | 1.00010 | 20.29 | 1.209 |
| fast_rcslow_cold | 12.25 | -11.45 | 1.88 | 6.70 | 1.00010 | 20.36 | 0.767 |

Every row of the stage holds at the crossings but the noise figure, which misses 2.5 dB at both hot crossings
as it does at the hot corners (signoff/pending, lna24:spec:s1_nf_24g). These runs take lna24_bias's schematic
netlist. With signoff's extraction of lna24_bias in its place (the same command with `--bias
build/extracted/lna24_bias.spice`), the band S11 reads -8.69 to -9.23 dB at the four crossings and fails -10
dB, as it does at every corner (signoff/pending, lna24:spec:s11_band). No crossing is added as a corner.

## Not run yet

lna24 as a whole has no bench of the specification yet, so its crossings stay open (signoff/pending,
hoopgain:corner-crossings).
