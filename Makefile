# Nildar: build and check.
#   make            netlists, then the whole sign-off (signoff run on every configuration)
#   make test       the project's own tests (pytest)
#   make deps       the Python packages that the project imports (requirements.txt)
#   make netlists   xschem leaf schematics -> build/netlist/CELL.spice
#   make sim BENCH=tlp [CORNER=tt]   one bench at one corner, while designing
#   make crossings, make trim-decoupling   longer hand runs outside CI; results in notes/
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

.PHONY: all deps netlists signoff test sim crossings trim-decoupling clean

all: deps netlists signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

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

test: deps netlists
	$(PYTHON) -m pytest -q tests

sim: netlists
	signoff sim signoff/nildar.toml $(BENCH) --corner $(CORNER)

# The crossings that the sign-off's corners can't express, run once outside CI (notes/crossings.md).
crossings: netlists
	$(PYTHON) -m nildar.crossings

# The production trim at 20 pF to 10 nF of decoupling, five corners, outside CI (notes/trim-procedure.md).
trim-decoupling: netlists
	$(PYTHON) -m nildar.trimsweep

clean:
	rm -rf build
