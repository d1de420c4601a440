# hand figures for the extraction proofs, from the drawn probe cells and the kit's stack
# (TopMetal1 18 mohm/sq, Via1-4 9 ohm a cut, TopVia1 2.2 ohm a cut: libs.tech/parasitics/itf/sg13g2_typ.itf)

# ext_spiral, LA wire: drawn 40 um from the pin centre to the pad centre, 4 um wide; the spiral's feed
# metal ends 1 um below the pin centre and the 8 um pad takes 4 um, so 35 um are free; no vias at either end
set hand(spiral_wire_ohm) [expr {0.018 * 35.0 / 4.0}]

# ext_hbt, base wire: 30 um between pad edges, 2 um wide, plus the 4 x 5 um base pad stack:
# Via1-4 arrays of 7 x 9 cuts (0.19 um cuts at 0.52 um pitch, 0.1 um margin) and a TopVia1 array
# of 4 x 5 (0.42 um at 0.86 um pitch, 0.5 um margin); the far pad is TopMetal1 only
set hand(hbt_wire_ohm) [expr {0.018 * 30.0 / 2.0 + 4 * 9.0 / 63 + 2.2 / 20}]

# ext_spiral substrate capacitance: the TopMetal2 winding measured in the layout
# (tests/tools/measure_spiral.py, gaps between turns closed at 1.5 um), parallel plate plus fringe
# with the 2.5D coefficients of TopMetal2 over the substrate
set hand(plate_af_um2) 3.233
set hand(fringe_af_um) 31.175
set hand(close_um) 1.5

set hand(tolerance) 0.10
