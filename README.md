# hoopgain
A Tcl sizing tool for RF blocks on IHP SG13G2 (ngspice 45, xschem 3.4, KLayout 0.30), proven by lna24, the 24 GHz LNA of a duty-cycled radar receiver.

- `make lna`: the main job on lna24. It builds netlists, layouts and the own extracted netlists from source and runs `signoff run signoff/lna24.toml`.
- `make test`: all tests; the last line is 'N passed, N failed'.
- `make extract`: the own extraction of every cell that holds a spiral, and of the proof cells, into build/extracted/ (doc/extraction.md).
- `make crossings`: the benches of lna24_bias at the corner crossings, on signoff's extraction of its layout (doc/corner_crossings.md); not part of CI.
- `tclsh tools/benches/lna24_bias.tcl op|wake --corner NAME --netlist PATH --folder DIR`: a bench of the bias cell (doc/lna24_bias.md) by hand; under `signoff run` the same command takes the corner and netlist from signoff.
- `make -j 5 devices step1-table`: draws, checks and extracts every HBT cell that designs/lna24/sweep/step1.grid reads, then sweeps the grid into doc/step1_devices.tsv (doc/step1_devices.md); make's -j sets the jobs of both tools, and neither is part of CI.
- `tclsh hoopgain/bin/hoopgain size lna24 ?-jobs N?`: sizes stage 1 and the bias cell's current and base feed at the five corners from designs/lna24/design.tcl, the committed tables and the wire table into designs/lna24/sizing.json (doc/lna24_s1.md). Its model is the netlisted schematics with the candidate's values in the stage bench's own body. The Makefile writes the record's sizes onto the netlisted schematics of lna24_s1 and lna24_bias.
- `tclsh hoopgain/bin/hoopgain predict lna24 -stage s1 ?-netlist PATH?`: the record's predicted figures against the stage bench at each corner, on the own extraction unless another netlist is named.
- `make wiring`: the wire table designs/lna24/wiring/lna24_s1.tsv (generated and committed) from the own extraction of the layout; `make resize` repeats size, layout, extraction and wire table until the record holds still, at most four passes, and is not part of CI.
- `tclsh hoopgain/bin/hoopgain netlist SCHEMATIC FOLDER`: a schematic netlisted by xschem with the kit's xschemrc, as the Makefile and `size` do it.
- `tclsh tools/benches/stage.tcl sp|noise|zx --stage s1 --corner NAME --netlist PATH --folder DIR`: the stage bench by hand (S-parameters over 1-60 GHz with refinement and the band, noise at 290 K, or the |Zx| peak at Q2's emitter); under `signoff run` it is the benches s1_sp, s1_noise and s1_zx.
- `make legal-spirals`: measures the legal set of the kit's spiral PCells (doc/legal_spirals.md); it takes tens of minutes and is not part of CI.

PDK_ROOT must name the folder that holds the ihp-sg13g2 kit; the Makefile sets PDK=ihp-sg13g2 for ngspice and the kit's tools. `make deps` installs the Debian packages that the project uses and the machine lacks, and `make kpex` makes the Python 3.12 venv with klayout-pex (KPEX) in build/venv/kpex (Python 3.12 from PATH or from pyenv). The extractor runs under `$PYTHON_EXE`, or `python3`, with the klayout module.

The project needs the machine's `signoff` command; only a last line of SIGNOFF PASS is signed off. Open items are in signoff/pending. signoff's lock check compares signoff/lna24.limits.toml with the locked copy that lies beside the clone; in a clone without that copy, the check reads N/A.
