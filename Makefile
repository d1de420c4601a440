SHELL := /bin/bash
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna24_s1 lna24_bias
PROBES := ext_spiral ext_hbt
EXTRACTED := lna24_s1 ext_spiral ext_hbt
KPEX := build/venv/kpex/bin/kpex
# T1 lies over a Metal1 shield or over the bare substrate (hoopgain spiral ground)
T1_GROUND := shield

.PHONY: all lna netlists layouts extract kpex wiring resize legal-spirals devices step1-table benchmark bench-s1 shield-check crossings test deps lock clean
all: lna

deps:
	@bash tools/deps.sh

kpex: $(KPEX)
$(KPEX): tools/kpex_venv.sh
	bash tools/kpex_venv.sh build/venv/kpex

# Schematic netlists from xschem (simulation form, top level as a .subckt for signoff); stage 1 and the
# bias cell take their sizes from the sizing record
netlists: $(CELLS:%=build/netlists/%.spice) $(PROBES:%=build/netlists/%.spice)
define netlist
	@mkdir -p build/netlists
	tclsh hoopgain/bin/hoopgain netlist $< build/netlists >/dev/null
endef
build/netlists/%.spice: designs/lna24/xschem/%.sch designs/lna24/xschem/%.sym hoopgain/lib/spice.tcl
	$(netlist)

build/netlists/lna24_s1.spice: designs/lna24/xschem/lna24_s1.sch designs/lna24/xschem/lna24_s1.sym designs/lna24/sizing.json hoopgain/lib/size.tcl
	$(netlist)
	tclsh hoopgain/bin/hoopgain size apply designs/lna24/sizing.json stage1 $@ $@
build/netlists/lna24_bias.spice: designs/lna24/xschem/lna24_bias.sch designs/lna24/xschem/lna24_bias.sym designs/lna24/sizing.json hoopgain/lib/size.tcl
	$(netlist)
	tclsh hoopgain/bin/hoopgain size apply designs/lna24/sizing.json bias $@ $@

# the record made again from the committed inputs, which tests/size.test holds to the committed one
build/size/sizing.json: designs/lna24/design.tcl designs/lna24/xschem/lna24_s1.sch designs/lna24/xschem/lna24_bias.sch \
		designs/lna24/benches/s1_stage.sp designs/lna24/wiring/lna24_s1.tsv doc/step1_devices.tsv models/spiral_cards.tsv \
		models/spirals.lib hoopgain/lib/size.tcl hoopgain/lib/wiring.tcl hoopgain/lib/spice.tcl hoopgain/lib/rfbench.tcl tools/benches/stage.tcl
	@mkdir -p build/size
	tclsh hoopgain/bin/hoopgain size lna24 -record $@.part -folder build/size/run
	mv $@.part $@

# the wire table of stage 1 from the own extraction of its committed layout (committed, generated)
wiring: build/extracted/lna24_s1.spice
	tclsh hoopgain/bin/hoopgain wiring lna24_s1

# size, layout, extraction and wire table again until the record holds still (at most four passes)
resize:
	tclsh tools/resize.tcl 4

build/netlists/%.spice: designs/probes/%.spice
	@mkdir -p build/netlists
	cp $< $@

layouts: $(CELLS:%=build/gds/%.gds) $(PROBES:%=build/gds/%.gds)
build/gds/%.gds: designs/lna24/layout/%.py
	@rm -rf build/tmp/$* && mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r $<
	@test -s $@
build/gds/lna24_s1.gds: build/netlists/lna24_s1.spice
build/gds/lna24_bias.gds: build/netlists/lna24_bias.spice
build/gds/%.gds: designs/probes/%.py
	@rm -rf build/tmp/$* && mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r $<
	@test -s $@

# own extraction: kit LVS devices, KPEX wiring C, RF wire R, spiral substrate C
extract: $(EXTRACTED:%=build/extracted/%.spice)
build/extracted/%.spice: build/gds/%.gds build/netlists/%.spice tools/extract/extract.py tools/extract/sg13g2_stack.json models/spiral_cards.tsv $(KPEX)
	tclsh hoopgain/bin/hoopgain extract $*

# patterned ground shield under each spiral of lna24_s1
shield-check: build/gds/lna24_s1.gds
	$(or $(PYTHON_EXE),python3) tools/shield/check_shield.py build/gds/lna24_s1.gds lna24_s1

# lna24_bias at the corner crossings, on signoff's extraction (doc/corner_crossings.md); not part of CI
CROSSINGS := slow_rcfast_hot slow_rcfast_cold fast_rcslow_hot fast_rcslow_cold
crossings: build/gds/lna24_bias.gds build/netlists/lna24_bias.spice
	signoff extract signoff/lna24.toml lna24_bias
	set -o pipefail; for corner in $(CROSSINGS); do for bench in op wake; do \
	  tclsh tools/benches/lna24_bias.tcl $$bench --corner $$corner --netlist build/extracted/lna24_bias.spice \
	    --folder build/crossings/$${bench}_$$corner | sed "s/^/$$corner $$bench: /" || exit 1; \
	done; done

# the legal spiral set, written to doc/legal_spirals.*; not part of CI
legal-spirals:
	bash tools/spirals/legal_set.sh

# step 1: the drawn HBT candidates that the grid reads, their sweep into doc/step1_devices.tsv, and the
# sweep's benchmark, none of them part of CI. Under make -j N each tool runs N jobs (4 without -j), and
# the sweep waits for the device set when both goals are given.
devices: $(KPEX)
	bash tools/devices/device_set.sh -j $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),4) -g designs/lna24/sweep/step1.grid
step1-table: | $(filter devices,$(MAKECMDGOALS))
	tclsh hoopgain/bin/hoopgain sweep designs/lna24/sweep/step1.grid -jobs $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),4) \
	  -out build/sweep -table build/sweep/table.tsv
	cp build/sweep/table.tsv doc/step1_devices.tsv
benchmark:
	bash tools/sweep/benchmark.sh designs/lna24/sweep/step1.grid 4

# spiral cards of the legal set and the model library made from them (both committed)
models/spiral_cards.tsv: doc/legal_spirals.tsv tools/extract/sg13g2_stack.json hoopgain/lib/spiral.tcl
	tclsh hoopgain/bin/hoopgain spiral cards doc/legal_spirals.tsv models/spiral_cards.tsv
models/spirals.lib: models/spiral_cards.tsv hoopgain/lib/spiral.tcl
	tclsh hoopgain/bin/hoopgain spiral lib models/spiral_cards.tsv models/spirals.lib

# run folder of the stage-1 bench; T1's capacitance to ground comes from its card
bench-s1: build/benches/s1/deck.sp
build/benches/s1/deck.sp: designs/lna24/benches/s1_bench.sp build/netlists/lna24_s1.spice models/spirals.lib \
		models/spiral_cards.tsv tools/benches/prepare.tcl Makefile
	@mkdir -p build/benches
	tclsh hoopgain/bin/hoopgain spiral ground $(T1_GROUND) build/netlists/lna24_s1.spice $< build/benches/t1_ground.inc
	tclsh tools/benches/prepare.tcl $< build/benches/s1 build/netlists/lna24_s1.spice models/spirals.lib build/benches/t1_ground.inc

lna: deps netlists layouts extract
	signoff run signoff/lna24.toml

test: deps netlists layouts kpex extract models/spirals.lib bench-s1 build/size/sizing.json
	tclsh tests/all.tcl

# Copies the locked specification; CI never calls this.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
