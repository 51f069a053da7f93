# Nildar: build and check.
#   make            netlists, then the whole sign-off (signoff run on every configuration)
#   make test       the project's own tests (pytest)
#   make netlists   xschem leaf schematics -> build/netlist/CELL.spice
#   make sim BENCH=tlp [CORNER=tt]   one bench at one corner, while designing
# Generated files go to build/ and are never committed.

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := rc_detector driver clamp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= tlp
CORNER ?= tt

.PHONY: all netlists signoff test sim clean

all: netlists signoff

netlists: $(NETLISTS)

# xschem writes the top cell's .subckt and .ends as comments; restore them, and drop its .end, so
# that a deck can .include the file by hand. The HOME folder must hold .xschem for xschem to start.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/netlist "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice xschem/$*.sch
	@test -s build/xschem/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -q '^\*\*\.subckt $* ' build/xschem/$*.spice || { echo "netlist of $* has no top cell"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*.spice > $@

signoff: netlists
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: netlists
	$(PYTHON) -m pytest -q tests

sim: netlists
	signoff sim signoff/nildar.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
