# nildar: netlists, layout, tests and sign-off; generated files go to build/

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3
LEAVES := rc_detector driver clamp rdiode
CELLS := $(LEAVES:%=nildar_%)
VARIANT_CELLS := $(LEAVES:%=nildar_3v3_%)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= tlp
CORNER ?= tt
CONFIG ?= signoff/nildar.toml

.PHONY: all deps netlists layout layout-png extracted merged merged-macros signoff test sim crossings trim-decoupling trim-decoupling-3v3 second-discharge datasheet clean

all: deps netlists signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS) $(VARIANT_CELLS:%=build/netlist/%.spice) build/netlist/nildar.spice build/netlist/nildar_3v3.spice

# Each macro's schematic for its own sign-off: the leaves and the hand-written top in one file.
build/netlist/nildar.spice: $(NETLISTS) netlist/nildar.spice
	cat $^ > $@

build/netlist/nildar_3v3.spice: $(VARIANT_CELLS:%=build/netlist/%.spice) netlist/nildar_3v3.spice
	cat $^ > $@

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

# Magic in batch, in a fresh folder (a cell left there from an earlier run would be read back).
# The script draws every cell and writes the one that CELL names, so each gds comes from its own run.
LAYOUTS := $(CELLS) nildar $(VARIANT_CELLS) nildar_3v3
layout:
	rm -rf build/layout && mkdir -p build/layout
	@for c in $(LAYOUTS); do \
	  echo "magic: layout/draw.tcl, CELL=$$c"; \
	  (cd build/layout && CELL=$$c magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/draw.tcl > $$c.log 2>&1) & \
	done; wait
	@for c in $(LAYOUTS); do test -s build/layout/$$c.gds || { echo "no layout of $$c (build/layout/$$c.log)"; exit 1; }; done
	@for m in nildar nildar_3v3; do test -s build/layout/$$m.lef || { echo "no lef of $$m (build/layout/$$m.log)"; exit 1; }; done

# The committed pictures of the drawn macros, in the kit's KLayout colours ($PYTHON_EXE has klayout).
layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot.py $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp doc/macro.png nildar
	$${PYTHON_EXE:-python3} layout/plot.py $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp doc/macro_3v3.png nildar_3v3

# The clamps' extracted netlists with their identical parallel fingers merged into one instance each
# (nildar.merge), which nildar.toml and nildar_3v3.toml simulate: exact in a capacitance-only extraction,
# where every finger sits on the same three nets. Needs make layout and make netlists first.
MERGED := nildar_clamp nildar_3v3_clamp
# The reverse diodes as extracted with the kit's series resistance on every kit diode (nildar.merge),
# which the models and core configurations simulate; LVS stays on signoff's own extraction. Each cell is
# extracted with its configuration's own_extraction emptied, since that names the file written here.
WITH_DIODE := nildar_rdiode nildar_3v3_rdiode
EXTRACT = signoff extract -D own_extraction= signoff/$$config.toml "$$@" > build/merged/$$config.extract.log 2>&1
define extract_in_parallel
	@mkdir -p build/merged
	@pids=""; for job in $(1); do set -- $$job; config=$$1; shift; echo "signoff extract signoff/$$config.toml $$*"; \
	  $(EXTRACT) & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then tail -n 3 build/merged/*.extract.log; exit 1; fi
endef
merged:
	$(call extract_in_parallel,"nildar_core nildar_clamp nildar_rdiode" "nildar_3v3_core nildar_3v3_clamp nildar_3v3_rdiode")
	@for c in $(MERGED) $(WITH_DIODE); do $(PYTHON) -m nildar.merge build/extracted/$$c.spice build/merged/$$c.spice || exit 1; done

# Each top cell whole, with the diodes' series resistance alone set (--diodes-only merges no device),
# which the macro configurations simulate. Apart from merged, because the circuit faults of the models
# configurations rebuild with merged and need not draw a top cell that LVS matches.
merged-macros:
	$(call extract_in_parallel,"nildar_macro nildar" "nildar_3v3_macro nildar_3v3")
	@for c in nildar nildar_3v3; do $(PYTHON) -m nildar.merge --diodes-only build/extracted/$$c.spice build/merged/$$c.spice || exit 1; done

signoff: netlists layout merged merged-macros
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: deps netlists layout
	$(PYTHON) -m pytest -q tests

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The crossings that the sign-off's corners can't express, run once outside CI (notes/crossings.md).
crossings: netlists extracted
	$(PYTHON) -m nildar.crossings

# The production trim at 20 pF to 10 nF of decoupling, five corners, outside CI (notes/trim-procedure.md).
trim-decoupling: netlists extracted
	$(PYTHON) -m nildar.trimsweep

# The same for the 3.3 V variant, on its schematics (notes/trim-3v3.md).
trim-decoupling-3v3: netlists
	$(PYTHON) -m nildar.trimsweep --macro nildar_3v3

# A second 2 kV discharge 20 us after the first, after trim, five corners of both macros, outside CI
# (notes/second-discharge.md).
second-discharge: netlists layout merged
	$(PYTHON) -m nildar.second

# The datasheet and its plots, generated from the last whole sign-off run (`make signoff`, or CI's in its
# clone) and a few more TLP points at tt and ss_cold_rlow; RUN names that run in every figure.
SPEC := build/signoff/nildar/spec
SPEC_3V3 := build/signoff/nildar_3v3/spec
RUN ?= signoff run in build/signoff of commit $(shell git rev-parse --short HEAD)
datasheet: deps
	@for f in $(SPEC)/values.csv build/signoff/nildar_core/spec/values.csv build/signoff/nildar_macro/spec/values.csv \
	  build/signoff/nildar_3v3/spec/values.csv build/signoff/nildar_3v3_core/spec/values.csv \
	  build/signoff/nildar_3v3_macro/spec/values.csv build/layout/nildar.lef build/layout/nildar_3v3.lef; do \
	  test -s $$f || { echo "make datasheet reads a whole sign-off run: no $$f (make signoff)"; exit 1; }; done
	signoff sim signoff/nildar.toml tlp --corner tt,ss_cold_rlow --at itlp=0.5,1.0,1.5 -j 3 --out build/datasheet/tlp_iv
	$(PYTHON) -m nildar.plots tlp_iv $(SPEC) --more build/datasheet/tlp_iv/spec --run "$(RUN)" --out doc
	$(PYTHON) -m nildar.plots hbm $(SPEC)/hbm/ss_cold_rlow_t_obs_us_4 --run "$(RUN)" --out doc
	$(PYTHON) -m nildar.plots ramp $(SPEC)/ramp/ff_hot_rhigh_vdd_1.98 --run "$(RUN)" --out doc
	$(PYTHON) -m nildar.plots tau_code $(SPEC) --run "$(RUN)" --out doc
	$(PYTHON) -m nildar.plots leakage $(SPEC) --run "$(RUN)" --out doc
	signoff sim signoff/nildar_3v3.toml tlp --corner tt,ss_cold_rlow --at itlp=0.5,1.0,1.5 -j 3 --out build/datasheet/tlp_iv_3v3
	$(PYTHON) -m nildar.plots tlp_iv $(SPEC_3V3) --more build/datasheet/tlp_iv_3v3/spec --macro nildar_3v3 --run "$(RUN)" --out doc
	$(PYTHON) -m nildar.plots hbm $(SPEC_3V3)/hbm/ss_cold_rlow_t_obs_us_4 --macro nildar_3v3 --run "$(RUN)" --out doc
	$(PYTHON) -m nildar.plots ramp $(SPEC_3V3)/ramp/ff_hot_rhigh_vdd_3.63 --macro nildar_3v3 --run "$(RUN)" --out doc
	$(PYTHON) -m nildar.datasheet $(SPEC) build/signoff/nildar_core/spec build/signoff/nildar_macro/spec \
	  --lef build/layout/nildar.lef --variant build/signoff/nildar_3v3/spec --variant-core build/signoff/nildar_3v3_core/spec \
	  --variant-macro build/signoff/nildar_3v3_macro/spec --variant-lef build/layout/nildar_3v3.lef --template doc/datasheet.in.md \
	  --out doc/datasheet.md --run "$(RUN)"

# The drawn cells' extracted netlists for the hand runs, as the sign-off extracts them (build/extracted/).
extracted: layout netlists
	signoff extract signoff/nildar_core.toml

clean:
	rm -rf build
