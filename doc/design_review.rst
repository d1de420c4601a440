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
       and 22.19 ohm on both sides), fit-1 to fit-10 (misfit just under and past 2e-4, the source network's misfit under 2e-5
       of F, garbled samples); tests/step1_rows.test rows-1 to rows-3 hold Rn within 2%; the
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
   * - R31
     - `size` decided at tt alone: the sized stage 1 passed its S21 target at tt (11.48 dB on the own
       extraction) and missed it at slow_hot (9.85 dB against 10), with NF 2.73 dB at tt and 3.54 dB at
       slow_hot.
     - high
     - Every decision is judged at its worst corner (hoopgain::size::best over hoopgain::size::worst). The
       searches run at the screen corner slow_hot and the last input match at slow_hot and fast_cold; the
       current, the feed and the final choice run at every corner, and the record keeps each decision's
       figures at each corner with the corner that bound each figure, and says whether the screen corners
       bound the rows (screen_bounds).
     - tests/size.test best-worst-corner (a trial quieter at tt but noisier at slow_hot is not chosen, in
       both orders), worst-order, record-corners, screen-bounds; rows s1_* at the five corners on the own
       extraction in `signoff run`
   * - R32
     - The stage current and the base feed were inputs: at slow_hot Q1 took 37.6% of the output noise,
       Lb's loss 15.0%, Q2 16.5% and RB1B 6.7%, and 1.5 times Ic1 gave 1.45 dB more S21.
     - high
     - Stage current and base feed are decisions within a supply budget that the intent writes (5 mA at
       fast_hot with 3 sigma of mismatch, sigma 15.1%, stage 2 at 1.22 times stage 1's current); the bias
       cell follows the record (RE for the current, RB1B, RB3B and the beta helper RX for the feed), and
       bias_loads.sp's ic_plan and planned Q2 are the record's.
     - tests/size.test budget-inside, budget-past (3.441 and 3.442 mA with 3 sigma), budget-garbled,
       current-budget, current-one, loads-follow; every bias row in `signoff run`
   * - R33
     - The stage's topology was typed twice, in the schematic and in size.tcl's node lists; the model
       lacked the bias cell and predicted K min 11.0 against 6.55 simulated.
     - medium
     - The model is the netlisted schematics of lna24_s1 and lna24_bias with the trial's values written by
       `size apply`, the wire table placed on the stage, inside the stage bench's own body with each
       spiral's shield capacitance; size.tcl holds no node list. The record's predictions come from the
       stage bench itself run on that model.
     - tests/size.test model-rename (a node renamed in the netlisted schematic reaches the model),
       model-wire, model-wrong-net, predict (every figure at the five corners on the own extraction)
   * - R34
     - The record was sized with the previous floor plan's wiring, and the final layout's wiring never
       came back to it.
     - medium
     - The wire table designs/lna24/wiring/lna24_s1.tsv is generated from the own extraction of the
       committed layout (`make wiring`, hoopgain::wiring) and read by `size`; `make resize` runs passes of
       size, layout, extraction and table until the record holds still.
     - tests/wiring.test committed (the committed table against the own extraction within 2% a net, a
       listed miss while the passes have not settled, signoff/pending hoopgain:resize), the table's own
       tests; the passes run by hand in doc/lna24_s1.md
   * - R35
     - No row judged the abs(Zx) peak at Q2's emitter that T1 is sized for, and m_sign, which moves T1 to the
       0.522 nH spiral, was held only by s1_s21_24g, which fails at slow_hot without the fault.
     - medium
     - Own row s1_zx_peak_ghz (19.2-28.8 GHz) on the zx form of the stage bench (bench s1_zx), with Q1 in
       place and Q2 replaced at RF by a source of its emitter current and its cbe + cbex; a second fault
       entry m_sign_zx must fail it, and the S21 entry stays.
     - signoff sim s1_zx: 19.618-20.067 GHz on the own extraction and 20.304-20.860 GHz on the schematic at
       the five corners; under m_sign 48.869-51.323 GHz on its own extraction (bench by hand on a patched
       copy); tests/stage_bench.test ``stage-zx-*``; tests/rfbench.test ``rfbench-peak-*``,
       ``rfbench-drift-*``, ``rfbench-oppoint-*``, ``rfbench-replace-*``; the hand check stage-zx-hand is a
       listed miss (root 25.56 GHz against 20.54 GHz, doc/lna24_s1.md); on the committed record `signoff run`
       reads 19.85-20.30 GHz and catches m_sign_zx at 50.67-53.20 GHz and m_sign by S21 6.64 dB at slow_hot
   * - R38
     - `size` at five corners is at least five times its one-corner time, and CI runs it three times.
     - medium
     - Runs at two jobs in parallel, searches at the screen corners, a shorter input and output grid, and
       the regenerate test reads the record that the build made (make build/size/sizing.json) instead of
       running `size` again.
     - 224 s at two jobs in the build of a fresh clone by .ci/run (doc/lna24_s1.md); tests/size.test
       regenerate
   * - R39
     - The wiring loop can cycle between two legal spirals, so `make resize` would never end.
     - medium
     - At most four passes; a record seen before ends the loop with the best of the cycle kept with its own
       table, and past the bound the loop fails and prints the passes (hoopgain::size::settle).
     - tests/size.test settle-done, settle-cycle (two records that alternate), settle-more, settle-bound,
       settle-none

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

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - search source
     - The step-1 search stood a 1 F capacitor or a 1e-18 H inductor in for a short in its source
       network, which left ngspice's ac matrix badly conditioned, and took Zopt from its last grid, whose
       step leaves Zopt several percent off where abs(Gamma_opt) is above 0.9. Zopt lay more than 1% from
       ngspice's sp-noise optimum on 83 of 560 rows (4.0% at most) and NF at le/2 was off by up to 0.035
       dB, while `hoopgain size` ranks Q1 by these columns.
     - medium
     - One source network for every .noise pass, an inductor against a capacitor, neither below 50 ohm of
       reactance. Gamma_opt and Zopt come from the four-parameter fit around the search's best point, and
       NFmin is NF simulated at the fitted Zopt, which must lie within 2e-4 of F of the fit's Fmin and not
       above the search's least NF by more; ngspice's SOpt is kept in the table as zopt_sp.
     - `make -j 4 devices step1-table` with no build folder and an empty HOME: 560 points, 0 failed, Zopt
       within 0.09% of SOpt at every point (0.4% after the table's rounding), the top five of the Q1
       ranking unchanged (doc/step1_devices.md); tests/sweep.test source-1 to source-4, search-1 to
       search-3 (within 1e-5 of SOpt, one at abs(Gamma_opt) 0.956), half-1, optimum-1 to optimum-4;
       tests/step1_rows.test zopt-1 to zopt-3, compare-8, rows-1 to rows-3 (Zopt within 1%, NF at le/2
       within 0.005 dB)
   * - extracted bias cell
     - The stage benches and size's model use lna24_bias's schematic netlist; its extracted VB1 wiring loads
       Q1's base, and band S11 fails -10 dB at every corner.
     - high
     - None yet: lna24:spec:s11_band stays pending.
     - By hand: stage.tcl sp --bias build/extracted/lna24_bias.spice.
