# hoopgain: make lna (the main job on lna24), make test (all tests).
SHELL := /bin/bash
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna24_s1

.PHONY: all lna netlists layouts test deps lock clean
all: lna

deps:
	@bash tools/deps.sh

# Schematic netlists from xschem (simulation form, top level as a .subckt for signoff).
netlists: $(CELLS:%=build/netlists/%.spice)
build/netlists/%.spice: designs/lna24/xschem/%.sch designs/lna24/xschem/%.sym
	@mkdir -p build/netlists build/xschem_home/.xschem
	cd build/netlists && HOME=$(CURDIR)/build/xschem_home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlists $(CURDIR)/$< >/dev/null
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

layouts: $(CELLS:%=build/gds/%.gds)
build/gds/%.gds: designs/lna24/layout/%.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r $<
	@test -s $@

lna: deps netlists layouts
	signoff run signoff/lna24.toml

test: deps netlists
	tclsh tests/all.tcl

# Copies the locked specification; CI never calls this.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
