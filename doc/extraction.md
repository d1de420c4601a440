# Own extraction

A cell that holds a spiral (inductor2 or inductor3) signs off through the project's own extracted netlist,
because signoff will not extract the kit's spirals with Magic. `hoopgain extract CELL` (or `make extract`)
writes build/extracted/CELL.spice, which signoff/lna24.toml names as the cell's `extracted` netlist, and
build/extracted/CELL.wires, the table of its RF wires. The netlist header states the method.

## Method

| part of the netlist | source |
|---|---|
| devices and connectivity | the kit's KLayout LVS deck (sg13g2.lvs, net_only, flat) on a copy of the layout whose RF wires are cut out |
| net names | matched to the schematic by the devices and ports that each net reaches |
| wiring capacitance | KPEX 0.6.12, 2.5D engine, C mode, MIM capacitors black-boxed, on a copy without the spiral cells and without the emitter window |
| RF wire resistance | squares times the sheet resistance of the wire's layer, plus the via arrays under each landing pad |
| spiral substrate capacitance | a stated value per geometry, half at each outer terminal, as top-level capacitors (CS cards) |

Sheet and via resistances come from the kit's typical stack (libs.tech/parasitics/itf/sg13g2_typ.itf) and
are kept in tools/extract/sg13g2_stack.json with the layer numbers. The extractor fails, and leaves no
netlist, on a missing or incomplete layer table, an unreadable or truncated LVS netlist, an unknown device
class, a KPEX table that is missing or garbled, and a KPEX net that maps onto no layout net or onto more
than one.

## RF wires

An RF wire is a PATH shape in the layout's top cell on one metal layer: Manhattan, flush ends, each end
inside the metal that it lands on. Every other shape is a box or a polygon. The extractor subtracts all
other metal of the layer from the path; what is left is the wire's body, which it cuts out of the copy
given to the LVS deck, so the net falls into pieces. A body that touches two pieces becomes one resistor;
one that touches more (a capacitor plate hanging on the wire, as CT does on the LA wire of lna24_s1) is
divided at the contacts in proportion to the distance along the path. A body that touches one piece
fails the run.

The number of squares is the body's area over the square of the width, with 0.56 square for each bend.
At the two ends of a wire the via arrays under the landing pad are followed down to Metal1, one array per
level in parallel. Cuts of TopVia1 over a MIM plate belong to the capacitor and are not counted. A tap in
the middle of a wire that lands on a via stack fails the run.

Each piece of a net is a node. The piece that holds the port label, or else the one with most device
terminals, keeps the schematic's name; the others are NAME__1, NAME__2. The KPEX capacitance of a net
sits on that first piece.

## Spiral substrate capacitance

The capacitance of an octagonal winding of w, s, d and n turns to the substrate is

    C = Ca * sum over turns of 8 tan(22.5 deg) (d + w + 2 i (w + s)) w
      + Cf * 8 tan(22.5 deg) (2 d + 2 n w + 2 (n - 1) s)

with Ca = 3.233 aF/um2 and Cf = 31.175 aF/um, the 2.5D coefficients of TopMetal2 over the substrate in
KPEX's technology data (Ca equals eps0 4.1 / 11.23 um of the kit's stack). Only the outer and inner
outline carries fringe, because the edges that face the next turn across 2-4 um are screened by it at
11 um above the substrate. The value will move into the spiral cards with step 2b.

## Figures

Runs of `make test` (tests/extract.test) and of `signoff run signoff/lna24.toml` on this revision:

| figure | extracted | reference | run |
|---|---|---|---|
| ext_spiral substrate C (T1 geometry, w 4, s 2.1, d 200 um, 2 turns) | 61.42 fF | 64.33 fF, plate plus fringe on the drawn winding (5,633 um2, outline 1,479 um) | tests/extract.test |
| ext_spiral LA wire, TopMetal1, 35 um free, 4 um wide | 0.1575 ohm | 0.1575 ohm | tests/extract.test |
| ext_hbt base wire, TopMetal1, 30 um, 2 um wide, with the 4 x 5 um base pad stack | 0.9514 ohm | 0.9514 ohm (0.27 ohm of wire, 4 x 9 ohm / 63 cuts, 2.2 ohm / 20 cuts) | tests/extract.test |
| ext_hbt wiring C | 17.42 fF (own) | 17.25 fF (Magic, signoff's own extraction of this cell) | signoff pex |
| lna24_s1 wiring C | 113.8 fF (52.4 fF KPEX, 61.4 fF spiral) | at least half of Magic's 65.34 fF | signoff pex |
| ext_spiral wiring C | 75.25 fF | | signoff pex |

The RF wires of lna24_s1 from the same run:

| resistor | wire | ohm |
|---|---|---|
| RW1_1 | LA wire, Q1 collector pad to CT (with the collector pad stack) | 0.733 |
| RW1_2 | LA wire, CT to the spiral's LA terminal | 0.088 |
| RW2 | LC wire on TopMetal2, spiral centre tap to CX (with the TopVia2 array of the tab) | 0.341 |
| RW3 | LB wire, spiral LB terminal to Q2's emitter pad (with the emitter stack) | 1.168 |
| RW4 | Q2's base pad to CB (with the base pad stack) | 0.689 |

## What KPEX could not do

- KPEX 0.6.12 has no device mapping for inductor3: its netlist stage stops with "device model mappings
  ... missing or invalid for these LVS device classes: inductor3". The spirals are therefore removed from
  KPEX's copy, and their capacitance comes from the stated value above.
- Without black-boxing, KPEX counts the MIM plates as wiring (2,009 fF for CX of lna24_s1).
- KPEX's own LVS gives the internal nets anonymous names ($7, $10), and the kit's deck, run in compare
  mode on lna24_s1 and its xschem netlist, ends with "Netlists don't match", so its cross-reference gives
  no names. The extractor therefore places its own
  labels (hgp1, hgp2, ...) on every metal piece in both copies and maps KPEX's nets through them.
- KPEX leaves out the contacts that lie in no source, drain, poly or tap contact layer (8 of 58 in
  lna24_s1, the HBT contacts); their capacitance is missing.
- The emitter window did not stop KPEX 0.6.12 in C mode: with it kept (extract.py --keep-emitter-window)
  ext_hbt gave the same 17.42 fF. It is removed all the same, as the design review's method has it,
  because it stops KPEX in RC mode.

## Limits

- Wire inductance is not extracted yet (signoff/pending, hoopgain:wire-inductance).
- The capacitance of a net is lumped on one piece, not spread along its wires.
- Only HBTs (npn13G2, L, V), MIM capacitors, spirals and taps are handled; MOS devices and resistors make
  the extractor fail, and cells that hold them are extracted by signoff with Magic.
- A floating metal piece, such as fill, fails the run.
