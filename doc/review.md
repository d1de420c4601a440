# Review table

Each finding of the "Design review of the hoopgain plan" (R1-R15) is listed with the test or run that covers it,
or 'open' with the step that will.

| id | finding (short) | status |
|---|---|---|
| R1 | eq 3.7 erratum (Cp1 vs Cp2) | open: step 2 (issue 5), proof against the ngspice Zx peak |
| R2 | no extractor gives a netlist that signoff accepts | open: own extraction (issue 3); signoff's pex is pending for lna24_s1 |
| R3 | noisy 50 ohm source at the corner temperature | open: step 2 (issue 5), NF reference test at 85 C |
| R4 | input_le_half unbuildable on npn13G2 | open: step 1 (issue 4); stage 1 uses npn13G2 for now (doc/lna24_s1_first_cut.md) |
| R5 | CACE tokens in the decks | open: step 4 |
| R6 | noise budget too low | open: steps 3 and 9 (predict vs netlist) |
| R7 | m_sign crash or self-cancel; card selection | open: step 2 (issue 6) and step 3 |
| R8 | wake judged against its own transient | open: step 4 (wake bench) |
| R9 | hold_cap_x10 over the MIM limit | open: step 5 (bias network, units) |
| R10 | shield C counted twice or missing | partly: models/spirals.lib keeps substrate C out of the subcircuit, and the bench adds it beside the DUT; the three-way equality test is open (issue 6) |
| R11 | lv MOS stress | open: step 5 (bias network) |
| R12 | reference resistor type and current over corners | open: step 5 |
| R13 | the first issue depended on later steps | done in part: lna24_s1 passes drc and lvs in `signoff run signoff/lna24.toml` from hand values (local run this session); pex open |
| R14 | beta moves Ic through Rb | open: step 5 |
| R15 | `size` reading build-only tables | open: steps 1 and 3 |
