SHELL := /bin/bash
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna24_s1
PROBES := ext_spiral ext_hbt
EXTRACTED := lna24_s1 ext_spiral ext_hbt
KPEX := build/venv/kpex/bin/kpex
PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all lna netlists layouts extract kpex legal-spirals devices step1-table benchmark bench-s1 test deps lock clean
all: lna

deps:
	@bash tools/deps.sh

kpex: $(KPEX)
$(KPEX): tools/kpex_venv.sh
	bash tools/kpex_venv.sh build/venv/kpex

# Schematic netlists from xschem (simulation form, top level as a .subckt for signoff).
netlists: $(CELLS:%=build/netlists/%.spice) $(PROBES:%=build/netlists/%.spice)
build/netlists/%.spice: designs/lna24/xschem/%.sch designs/lna24/xschem/%.sym
	@mkdir -p build/netlists build/xschem_home/.xschem
	cd build/netlists && HOME=$(CURDIR)/build/xschem_home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlists $(CURDIR)/$< >/dev/null
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

build/netlists/%.spice: designs/probes/%.spice
	@mkdir -p build/netlists
	cp $< $@

layouts: $(CELLS:%=build/gds/%.gds) $(PROBES:%=build/gds/%.gds)
build/gds/%.gds: designs/lna24/layout/%.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r $<
	@test -s $@
build/gds/%.gds: designs/probes/%.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r $<
	@test -s $@

# own extraction: kit LVS devices, KPEX wiring C, RF wire R, spiral substrate C
extract: $(EXTRACTED:%=build/extracted/%.spice)
build/extracted/%.spice: build/gds/%.gds build/netlists/%.spice tools/extract/extract.py tools/extract/sg13g2_stack.json $(KPEX)
	tclsh hoopgain/bin/hoopgain extract $*

# the legal spiral set, written to doc/legal_spirals.*; not part of CI
legal-spirals:
	bash tools/spirals/legal_set.sh

# step 1: the drawn HBT candidates, their sweep into doc/step1_devices.tsv, and the sweep's benchmark;
# none of these is part of CI
devices: $(KPEX)
	bash tools/devices/device_set.sh
step1-table:
	tclsh hoopgain/bin/hoopgain sweep designs/lna24/sweep/step1.grid -jobs 6 -out build/sweep -table build/sweep/table.tsv
	cp build/sweep/table.tsv doc/step1_devices.tsv
benchmark:
	bash tools/sweep/benchmark.sh designs/lna24/sweep/step1.grid 4

# run folder of the stage-1 bench; T1's substrate capacitance comes from the extractor's stated value
bench-s1: build/benches/s1/deck.sp
build/benches/s1/deck.sp: designs/lna24/benches/s1_bench.sp build/netlists/lna24_s1.spice models/spirals.lib \
		tools/benches/prepare.tcl tools/benches/spiral_ground.py tools/extract/extract.py
	@mkdir -p build/benches
	$(PYTHON) tools/benches/spiral_ground.py build/netlists/lna24_s1.spice lna24_s1 xdut xnoise > build/benches/t1_ground.inc
	tclsh tools/benches/prepare.tcl $< build/benches/s1 build/netlists/lna24_s1.spice models/spirals.lib build/benches/t1_ground.inc

lna: deps netlists layouts extract
	signoff run signoff/lna24.toml

test: deps netlists layouts kpex bench-s1
	tclsh tests/all.tcl

# Copies the locked specification; CI never calls this.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
