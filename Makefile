# elbow-rail: build, simulate and check.
#   make build   netlists of the xschem leaves and the controller's Verilator library
#   make sim     the whole regulator at the typical corner from reset (figures and a PNG)
#   make check   the project's tests, then signoff run on each configuration in signoff/
#   make layout  build/layout/array_core.gds, the drawn array_core (Magic)
#   make crossings, make comp-noise   runs outside CI (doc/crossings.md, doc/blocks/sa_comp.md)

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
export PDK  := ihp-sg13g2
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# top_is_subckt: each leaf netlists as a .subckt; undo_type memory: safe for parallel runs.
XSCHEM      := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON      ?= python3


.PHONY: all build netlists cosim sim check test signoff model reset clean
all: build

build: netlists cosim

COSIM_SO    := build/cosim/elbow_rail_cosim.so
cosim: $(COSIM_SO)

CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR     := build/signoff/elbow_rail.sim.startup/spec/startup/tt

# The main job: the whole regulator at the typical corner from reset, 0.5 mA.
sim: build
	signoff sim signoff/elbow_rail.toml startup --corner tt
	SIGNOFF_VDD=1.2 $(PYTHON) benches/plot_ip.py $(SIM_DIR)/ip.txt build/sim/startup_tt.png \
	  "elbow_rail startup, tt, 0.5 mA (schematic, ngspice)"

# The project's own tests (measurement scripts, controller), then sign-off on each configuration.
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff

netlists: build/sa_comp.spice build/array_core.spice

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && $(XSCHEM) -o $(CURDIR)/build/cells -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# sa_comp is a leaf on its own.
build/sa_comp.spice: build/cells/sa_comp.spice
	cp $< $@

# array_core: the SPICE level above its two leaves, with the leaves' netlists.
build/array_core.spice: spice/array_core.spice build/cells/gate_drv.spice build/cells/pmos_array.spice
	cat build/cells/gate_drv.spice build/cells/pmos_array.spice spice/array_core.spice > $@

# The controller as a Verilator library for ngspice's d_cosim (vlnggen ends with 'quit' on a
# failure and may still exit 0: the library's presence is checked).
$(COSIM_SO): rtl/elbow_rail_cosim.v rtl/elbow_rail_ctrl.sv
	@mkdir -p build/cosim
	rm -rf $@ build/cosim/elbow_rail_cosim_obj_dir
	cd build/cosim && ngspice -b vlnggen ../../rtl/elbow_rail_cosim.v ../../rtl/elbow_rail_ctrl.sv > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# The loop model's records (limit cycle, ten step phases, start-up), from the model.
model:
	$(PYTHON) model/run.py && $(PYTHON) model/plot.py

# The controller's reset test in Icarus: unknown outputs after reset.
reset:
	bash tests/logic/ctrl_reset.sh

clean:
	rm -rf build

# ---------------------------------------------------------------- layout (array_core, drawn)
# The drawn array_core: layout/array_core.tcl places the kit's devices and wires them in Magic;
# it writes build/layout/array_core.gds, which signoff/array_core.toml and elbow_rail.toml judge.
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/array_core.gds
build: layout
build/layout/array_core.gds: layout/array_core.tcl
	@mkdir -p build/layout
	OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/array_core.log 2>&1 \
	  || { tail -20 build/layout/array_core.log; exit 1; }
	@test -f $@ || { tail -20 build/layout/array_core.log; echo "magic wrote no $@"; exit 1; }
# array_core as the whole-IP benches see it: Magic's extraction (signoff extract, on the block's own
# configuration) less the dummies whose four terminals are one net (layout/pex_drop_shorted.py).
.PHONY: pex
pex: build/array_core.pex.spice
build: pex
build/array_core.pex.spice: build/layout/array_core.gds build/array_core.spice layout/pex_drop_shorted.py
	signoff extract signoff/array_core.toml array_core
	$(PYTHON) layout/pex_drop_shorted.py build/extracted/array_core.spice $@
# ---------------------------------------------------------------- end of layout

# ---------------------------------------------------------------- outside CI
.PHONY: crossings comp-noise
# Crossings of the corners, outside CI (benches/crossings.toml); results in doc/crossings.md.
crossings: build
	bash benches/crossings.sh build/crossings 3
# The comparator's input-referred noise estimate at tt (doc/blocks/sa_comp.md, "Noise").
comp-noise: build
	signoff sim benches/crossings.toml comp_noise --corner tt --out build/comp_noise
