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

# LOGIC
RTL := $(wildcard rtl/*.sv)

.PHONY: rtl-lint rtl-synth logic-bench logic-rows

rtl-lint:
	verilator --lint-only -Wall --top-module assure_lock_logic $(RTL)

rtl-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(RTL) --top assure_lock_logic; synth -top assure_lock_logic; stat"

logic-bench:
	@mkdir -p build/logic/bench
	SIGNOFF_DIR=$(CURDIR)/build/logic/bench python3 -m benches.logic

logic-rows:
	@mkdir -p build/logic/rows
	python3 -c "from benches.logic import model_rows; rows = model_rows('model/params_tt.toml', 'build/logic/rows'); [print(f'{k} = {v:.6g}') for k, v in rows.items()]"
