XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CORNERS := tt ss ff

.PHONY: all deps netlists dev test signoff plots clean

all: netlists

netlists: $(NETLISTS)

# top_is_subckt keeps the full device format, junction areas included
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/cells -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# development netlist and corner headers, the same files that signoff hands a bench
dev: netlists
	@mkdir -p build/dev
	for corner in $(CORNERS); do \
		signoff sim signoff/assure_lock.toml blocks --corner $$corner >/dev/null 2>&1 || true; \
		cp build/signoff/assure_lock.sim.blocks/spec/blocks/$$corner/header.spice build/dev/header_$$corner.spice; \
	done

deps:
	python3 -m pip install -q -r requirements.txt

test: deps
	python3 -m pytest -q tests

signoff: deps netlists
	signoff run signoff/assure_lock.toml

# doc/plots from the last sign-off run
plots:
	python3 -m pip install -q matplotlib
	python3 tools/plots.py build/signoff/assure_lock

clean:
	rm -rf build

# whole loop on transistors at one corner, about an hour of CPU
CORNER ?= tt
.PHONY: loop-transistors
loop-transistors: netlists
	python3 -m benches.loop transistors --corner $(CORNER)
