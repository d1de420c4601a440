# hoopgain
A Tcl sizing tool for RF blocks on IHP SG13G2 (ngspice 45, xschem 3.4, KLayout 0.30), proven by lna24, the 24 GHz LNA of a duty-cycled radar receiver.

- `make lna`: the main job on lna24: builds netlists and layouts from source and runs `signoff run signoff/lna24.toml`.
- `make test`: all tests; the last line is 'N passed, N failed'.

Both install what they need on first use (tools/deps.sh). The project needs the machine's `signoff` command; only a last line of SIGNOFF PASS is signed off. Open items are in signoff/pending.
