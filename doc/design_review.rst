Design review table
===================

Each finding of the "Design review of the hoopgain plan" is listed with its failing case, its severity,
the fix or the reason for none, and the test or run that covers it. Where no test covers it yet, the
entry reads 'open' and names the step that will.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - Equation 3.7 as printed has Cp1 where the roots of equation 3.5 have Cp2; tuned by it, stage 1
       resonates at 24 sqrt(Cp1/Cp2) GHz.
     - high
     - Derived roots in code, printed form only in a test (doc/erratum_eq3_7.md).
     - tests/network_proofs.test: the roots meet the ngspice abs(Zx) peak within 0.0002% for Cp1 != Cp2 and
       Cp1 = Cp2; the printed form misses by 42-73% where Cp1 != Cp2
   * - R2
     - No extractor gives a netlist that signoff accepts for a cell with a spiral: KPEX stops on
       inductor3, and Magic alone finds one unconnected emitter and swaps le and we.
     - high
     - Own extraction: devices and connectivity from the kit's KLayout LVS deck, wiring C from KPEX's
       2.5D engine (C mode) on a copy without spirals and emitter window, RF wire R from squares and
       via arrays, spiral substrate C per geometry (doc/extraction.md).
     - signoff pex passes for lna24_s1, ext_spiral and ext_hbt (.ci/run); tests/extract.test holds one
       spiral's C and two wires' R against hand values within 10%
   * - R3
     - A 50 ohm source heated to the corner temperature reads NF low by up to 0.5 dB at 85 C.
     - high
     - Noiseless source resistors and NF referred to 290 K, one formula for every bench
       (hoopgain::network nfcontrol).
     - the device sweeps use noiseless source and load resistors and refer NF to 290 K, and ngspice's
       sp noise is referred from the deck temperature to 290 K (doc/step1_devices.md); tests/network_proofs.test
       reads a 50 ohm series resistor at 85 C within 0.00001 dB of its hand NF through the shared formula,
       and shows the noisy source reading 0.48 dB low
   * - R4
     - input_le_half cannot be built on npn13G2 (le fixed by DRC and ignored by the model).
     - medium
     - Step 1 tabulates npn13G2L and npn13G2V at le >= 2 um with NF at le/2; Q1 chosen on merit.
     - the nf_le_half_db column of doc/step1_devices.tsv; the tables favour npn13G2L Nx 4 le 2.5 um, whose NF
       rises by 0.37 dB at le/2; the fault itself is open (step 3)
   * - R5
     - CACE tokens left in the decks make every signoff bench fail.
     - high
     - Tokens only in one conditions block, replaced when the benches are netlisted.
     - open: step 4
   * - R6
     - The noise budget left out Rb behind Lb and the stage-2 Friis term.
     - medium
     - Budget corrected to 2.4-2.6 dB at tt.
     - open: steps 3 and 9 (prediction against the full netlist)
   * - R7
     - m_sign either crashes on a missing card or cancels itself through shared equation code.
     - high
     - A card for every legal geometry, L1, L2, M from the model's own formulas, nearest-card selection.
     - 304 cards (models/spiral_cards.tsv), k from partial inductances, and models/spirals.lib picks the card
       within the LVS tolerance or stops the run (tests/spiral.test, tests/spiral_lib.test); the [[fault]]
       m_sign (tests/faults/m_sign.patch on hoopgain::network::leq) rebuilds the record, netlist, layout and
       own extraction against spec:s1_s21_24g, which signoff cannot judge yet because that row fails without
       the fault at slow_hot (signoff/pending, lna24:faults:m_sign); tests/size.test m-sign-geometry
       shows T1's snapped geometry change under the patch and cards-own-equation that the cards do not call
       the network module's equation 3.3
   * - R8
     - The wake figure is judged against the end of its own transient.
     - high
     - Final value from .op and sp in the same deck; run of at least 600 ns after the edge.
     - partly: the bias cell's wake bench takes its final currents from .op with EN high in the same deck,
       runs 1000 ns past the edge and fails a current that settled away (tests/bias.test, wake-settled-away,
       wake-inside-but-off; tests/bias_bench.test, wake-reference-off); lna24's own wake bench is open
       (step 4)
   * - R9
     - hold_cap_x10 may not build: the capacitor exceeds the single-MIM limit.
     - medium
     - Every cmim over 5,625 um2 drawn as parallel units.
     - lna24_bias draws each cmim as m units of w x l in a region sized from its contents
       (tests/bias_layout.test, layout-units); the copy with hold_cap_x10 (ten units, 325.7 um x 244.4 um)
       passed drc and lvs in a run by hand (`signoff run --only drc,lvs` on the patched copy), and signoff's
       fault check catches it on spec:bias_wake (534 to 861 ns)
   * - R10
     - The spiral's substrate C counted twice after extraction, or missing before it.
     - high
     - Kept out of the spiral subcircuit; the own extraction writes it as top-level capacitors from a
       per-geometry value (the CS cards of build/extracted/CELL.spice); pre-layout benches will get the
       same value from a generated include.
     - the extraction and the bench include both take the card's value (tests/extract.test,
       extract-spiral-card; tests/spiral.test, spiral-ground-every), and tests/extract.test holds it against
       the drawn winding
   * - R11
     - sg13_lv mirrors exceed 1.32 V between terminals in one enable state or the other.
     - high
     - lv devices only where every terminal pair stays within 1.32 V; hv elsewhere.
     - lna24_bias: row bias_lv_stress at five corners, enabled and asleep, on the extracted netlist
       (tests/bias_bench.test holds the figure against a second reading of the same nodes)
   * - R12
     - An rhigh reference breaks 5 mA at fast_hot.
     - high
     - rppd reference, tt current set from the worst corner factor plus 3 sigma.
     - lna24_bias: rows bias_idd and bias_idd_mismatch; the budget in doc/lna24_bias.md lowered the stage
       currents to 1.15 mA because the kit's HBT mismatch gives idd a sigma of 15%
   * - R13
     - The first work item depended on later steps.
     - medium
     - Work split so that each landing is green in CI.
     - each landing's .ci/run
   * - R14
     - Base current through Rb moves Ic with beta.
     - medium
     - Matched N*Rb or a beta helper.
     - lna24_bias has both: the follower MNF and RX = 20 x 4 kohm; rows bias_ic_q1 to bias_ic_q4 at five
       corners, and tests/bias_bench.test holds Ic1 within 10% of the hand value
   * - R15
     - `size` reads tables that exist only in build/.
     - high
     - `size` reads committed tables; CI re-simulates a few rows.
     - doc/step1_devices.tsv is committed with its run, and tests/step1_rows.test re-simulates three rows in
       CI; tests/size.test regenerate runs `hoopgain size lna24` on a copy of the committed files with no
       build/ folder and gets designs/lna24/sizing.json byte for byte
   * - R16
     - The extracted netlist has no wire inductance, though Le is about 30 pH.
     - high
     - Series inductance from drawn length and width on every RF, bypass and ground-return wire.
     - partly: Le is a kit inductor2 that `size` chooses by the model's input match (0.109 nH, Zin 39.5 +
       4.3j ohm at 24 GHz, doc/lna24_s1.md); the extractor writes build/extracted/CELL.wires with R, length
       and width; the L column and its insertion are listed in signoff/pending (hoopgain:wire-inductance)
   * - R17
     - Shortened sign-off benches step over K dips and band edges.
     - high
     - One full form of each bench, band sweep holding 23, 24 and 25 GHz, refinement at K and mu minima.
     - open: step 4
   * - R18
     - signoff refuses inductor elements in an own netlist.
     - high
     - Wires as named resistors between net pieces, with a wire table that the benches read.
     - open: the resistors between net pieces exist (RW cards); the table's L and the bench insertion
       do not
   * - R19
     - hold_cap_x10 never settles within the run and voids the bench.
     - medium
     - The run length is reported as a lower bound when the envelope is still moving.
     - partly: the bias cell's wake bench (tests/bias.test, wake-still-moving; tests/bias_bench.test,
       wake-hold-x10 exits 0 above 200 ns); lna24's own wake bench is open (step 4)
   * - R20
     - Le existed only in the wire table, so pre-layout runs saw no Le.
     - high
     - Le is a kit inductor2 in schematic and layout; a predicted wire table serves pre-layout runs.
     - partly: Le (XLE) is an inductor2 with its own card in the sizing record, the schematic and the layout,
       so the stage bench sees it before layout (doc/lna24_s1.md); the predicted wire table is open
       (signoff/pending, hoopgain:step3-size)
   * - R21
     - Wire rows keyed by resistor name miss after signoff renumbers devices.
     - high
     - Rows keyed by the two net-piece names and the resistance; the wire table already carries both.
     - open: step 4
   * - R22
     - A bench command keeps the testbench's copy of the cell beside the extracted one.
     - high
     - The device under test is an instance only; duplicate definitions fail.
     - open: step 4
   * - R23
     - The kit's inductor symbols write m=1 on the project's spiral subcircuits.
     - low
     - `make netlists` strips m= from own subcircuit instances; a test fails on any left.
     - tests/netlists.test: no instance of an own subcircuit carries m= after `make netlists`, and the test
       sees a planted one
   * - R24
     - Transient benches on the extracted netlist may exceed the CI budget.
     - medium
     - Time per bench measured on the extracted netlist; a budget line per transient.
     - open: step 4
   * - R25
     - Asleep, node X (Q2's emitter with CX, 2 pF) and node S (Q4's emitter with Cs, 5 pF) have no DC path
       and sit at 0 V, so at the enable edge Q2 and Q4 charged them from VCE of 2.15 to 2.28 V at up to
       0.23 mA and 1.13 mA, above the 1.4 V BVCEO minimum for 16 to 25 ns at every corner. When EN fell,
       VB2 dropped within nanoseconds while Q1 and Q3 still conducted, and Q2 and Q4 carried their currents
       at VCE up to 1.9 V.
     - high
     - lna24_bias precharges X and S through the new ports PX and PS with nmosHV followers whose gate is a
       replica of their own operating point (target 1.15 to 1.19 V, under the stages' 1.21 to 1.28 V),
       clamped to one VGS above VB2. At sleep entry VB2 is released through RDG with the string's foot
       open, so Q1 and Q3 turn off first, and pMOS clamps in wells of their own discharge X and S with VB2,
       which keeps every base-emitter junction under the 1.0 V BVEBO minimum. CX is a planned load of the
       bias benches.
     - signoff run: bias_soa_wake (least BVCEO - VCE wherever Ic exceeds 10 uA, asleep, through the wake
       and 2 us past the falling edge) 0.069 to 0.110 V and bias_veb_margin 0.126 to 0.242 V at the five
       corners on the extracted netlist; `make crossings`: 0.035 V and 0.119 V at the least
       (doc/corner_crossings.md); tests/bias.test safety-*; tests/bias_bench.test wake-soa-second-method
   * - R26
     - QC's base-collector junction was forward biased by 0.325 V at fast_hot and 0.307 V at fast_cold at
       the operating point, and by 0.68 to 0.88 V in the first 10 ns of every wake, because D1 sits only
       one VGS above F.
     - medium
     - QC replaced by MC, an nmosHV cascode with its gate on VB2, which holds QR's collector near 1.1 V and
       has no junction to forward bias.
     - signoff run: bias_vbc_max -0.381 to -0.229 V at the five corners and -0.328 to -0.280 V over 10
       mismatch samples (QR at every point); the wake bench prints 2.5 to 2.9 mV as the largest VBC during
       the wake (doc/lna24_bias.md); tests/bias_bench.test op-vbc-second-method
   * - R27
     - The Rn column of doc/step1_devices.tsv was off from ngspice's sp-noise Rn at 290 K and an own
       four-parameter fit by up to 11% on the four rows checked (npn13G2V Nx 2 le 3 um, bare, 1.6 mA: 33.9
       against 30.3 ohm) and by up to 56% elsewhere (npn13G2L Nx 1 le 1 um, 2.26 mA: 64.0 against 99.6
       ohm). Rn was fitted over the search's last grid (half-width 0.011) with Fmin and Yopt held at its best
       point, where NF rises by about 4e-3, while the search's 1 F / 1e-18 H short steps NF by about 3e-4
       between neighbouring impedances; the test compared with ngspice's Rn unreferred, within 15%.
     - high
     - Rn from its own .noise pass over 7 x 7 reflections of half-width 0.3 around the optimum, with a
       source of an inductor against a capacitor neither below 50 ohm, by a weighted four-parameter
       least-squares fit; a misfit above 2e-4 of F fails the point; ngspice's Rn referred to 290 K like
       NFmin. NFmin, Gamma_opt and NF at le/2 unchanged.
     - tests/sweep.test: nfmin-1 and rn-1 hold the fitted Rn within 2% of ngspice's sp Rn at 290 K (90.70
       and 22.19 ohm on both sides), fit-1 to fit-10 (misfit just under and past 2e-4, the search's source
       failing the fit, garbled samples); tests/step1_rows.test rows-1 to rows-3 hold Rn within 2%; the
       table's run (doc/step1_devices.md): 558 of 560 points within 0.5% of ngspice
   * - R28
     - At the EN edge MP3 charged D1 before QR conducted, and QC carried 11 to 42 uA at VCE 1.40 to 1.82 V,
       above BVCEO, for 5 to 9 ns (tt, slow_hot, fast_cold).
     - high
     - QC is gone (R26); MC, a 3.3 V MOS device, takes D1's excursion to the supply.
     - bias_soa_wake covers every HBT of the cell and the four planned stage devices (R25)
   * - R30
     - The step-1 table could not be made again from source: `make devices` drew the 40 grid cells from its
       own list, and the sweep failed 84 of 560 points with "extracted netlist missing" for the 12 le/2
       devices. Parallel KLayout runs shared one temporary folder, where the kit's PCell library writes
       and deletes its preprocessed modules by fixed name, so draws failed at random ("the SG13_dev library
       has no npn13G2V PCell").
     - medium
     - The device set takes its cells from the grid (`hoopgain sweep-cells`, the sweep's own le/2 rule)
       and fails unless every cell is extracted; `make -j N devices step1-table` gives both tools N jobs
       and runs the sweep after the cells; every KLayout run gets its own TMPDIR in its run folder (device
       set, legal spiral set, layout rules, the extractor's LVS and KPEX, the tests that draw); no retry.
     - `make -j 5 devices step1-table` on a fresh copy with an empty HOME: 52 cells pass DRC, LVS and
       extraction, 560 points and 0 failed in 6 min 3 s, the table equal to the earlier one in every
       column but rn_ohm; tests/sweep.test cells-1 to cells-4; tests/step1_rows.test table-4 to table-8

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - 2.1
     - The extracted netlist carries wire C and R but no wire inductance; Le of about 30 pH is the order of
       50 um of wire, so a mistuned input match and wires of 100 um between spirals (about 10 ohm at 24 GHz)
       pass sign-off.
     - high
     - Series inductance from drawn length and width on every RF, bypass and ground-return wire, inserted by
       the sign-off benches from the wire table; Le sized with its return path (R16, R18, R20).
     - open: build/extracted/CELL.wires holds each wire's net pieces, R, length and width (doc/extraction.md);
       the inductance and its insertion are in signoff/pending (hoopgain:wire-inductance)
   * - 2.2
     - Shortened sign-off benches step over a narrow K or mu dip, miss the 23 GHz band edge, and cannot find
       the 1 dB compression point with one tone level.
     - high
     - One full form of each bench: 1,181 points over 1-60 GHz, a band sweep holding 23, 24 and 25 GHz,
       refinement at every K and mu minimum, p1db stepped through compression (R17).
     - open: no sign-off bench exists yet (signoff/pending, hoopgain:step4-benches); tests/s1_stability.test
       already runs 1,181 points at 50 MHz on stage 1
