# elbow-rail build and check

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
export PDK  := ihp-sg13g2
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# Each leaf netlists as a .subckt; undo_type memory keeps parallel runs safe.
XSCHEM      := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON      ?= python3


.PHONY: all build netlists cosim sim check test signoff model reset clean
all: build

build: netlists cosim

COSIM_SO    := build/cosim/elbow_rail_cosim.so
cosim: $(COSIM_SO)

CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR     := build/signoff/elbow_rail.sim.startup/spec/startup/tt

# Whole regulator at tt from reset, 0.5 mA
sim: build
	signoff sim signoff/elbow_rail.toml startup --corner tt
	SIGNOFF_VDD=1.2 $(PYTHON) benches/plot_ip.py $(SIM_DIR)/ip.txt build/sim/startup_tt.png \
	  "elbow_rail startup, tt, 0.5 mA (schematic, ngspice)"

# Project tests, then sign-off on each configuration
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

# sa_comp alone
build/sa_comp.spice: build/cells/sa_comp.spice
	cp $< $@

# array_core with its two leaves
build/array_core.spice: spice/array_core.spice build/cells/gate_drv.spice build/cells/pmos_array.spice
	cat build/cells/gate_drv.spice build/cells/pmos_array.spice spice/array_core.spice > $@

# Controller as a Verilator library for d_cosim. vlnggen may exit 0 after a failure, so the
# library's presence is checked.
$(COSIM_SO): rtl/elbow_rail_cosim.v rtl/elbow_rail_ctrl.sv rtl/elbow_rail_cg.sv
	@mkdir -p build/cosim
	rm -rf $@ build/cosim/elbow_rail_cosim_obj_dir
	cd build/cosim && ngspice -b vlnggen ../../rtl/elbow_rail_cosim.v ../../rtl/elbow_rail_ctrl.sv ../../rtl/elbow_rail_cg.sv > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# Loop model records
model:
	$(PYTHON) model/run.py --keep && $(PYTHON) model/plot.py

# Loop model's corner table from the model_blocks bench, one run at a time: the sign-off corners
# and the crossings of process and temperature
FIT_CORNERS := tt slow_cold fast_hot
FIT_CROSSINGS := ff_cold_high ss_hot tt_cold tt_hot
.PHONY: model-fits
model-fits: build
	rm -rf build/fits
	set -e; for c in $(FIT_CORNERS); do signoff sim signoff/elbow_rail.toml model_blocks --corner $$c --out build/fits/$$c; done
	set -e; for c in $(FIT_CROSSINGS); do signoff sim benches/crossings.toml model_blocks --corner $$c --out build/fits/$$c; done
	$(PYTHON) model/collect_fits.py build/fits > model/fits.csv.new && mv model/fits.csv.new model/fits.csv

# Records outside CI (benches/records.toml, doc/records.md): the step at ten phases on transistors
# beside the model at fast_hot and slow_cold, the step at the crossings, and EN and RST_N pulsed
# under 1 mA at each corner
JOBS   ?= 3
PHASES := 0n,10n,20n,30n,40n,50n,60n,70n,80n,90n
.PHONY: step-sweep step-crossings en-toggle
step-sweep: build
	set -e; for c in fast_hot slow_cold; do signoff sim -j $(JOBS) benches/records.toml model --corner $$c --at tphase=$(PHASES) --out build/records/step_$$c; done
# The step at every crossing of VIN 1.1 / 1.3 V and -40 / 105 C with each corner's process and
# passives, three phases and two states of the limit cycle
CROSS_PHASES := 0n,30n,90n
CROSS_EDGES  := 5.01u,9.01u
step-crossings: build
	set -e; for c in tt slow_cold fast_hot; do signoff sim -j $(JOBS) benches/records.toml step --corner $$c --at vdd=1.1,1.3 --at temp=-40,105 --at tphase=$(CROSS_PHASES) --at tedge=$(CROSS_EDGES) --out build/records/cross_$$c; done
en-toggle: build
	set -e; for c in tt slow_cold fast_hot; do signoff sim -j 1 benches/records.toml en_toggle --corner $$c --out build/records/toggle_$$c; done

# Controller reset test in Icarus
reset:
	bash tests/logic/ctrl_reset.sh

clean:
	rm -rf build

# ---------------------------------------------------------------- layout (array_core, drawn)
# Drawn array_core
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/array_core.gds
build: layout
build/layout/array_core.gds: layout/array_core.tcl
	@mkdir -p build/layout
	OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/array_core.log 2>&1 \
	  || { tail -20 build/layout/array_core.log; exit 1; }
	@test -f $@ || { tail -20 build/layout/array_core.log; echo "magic wrote no $@"; exit 1; }
# array_core for the whole-IP benches: the extraction less its shorted dummies
.PHONY: pex
pex: build/array_core.pex.spice
build: pex
build/array_core.pex.spice: build/layout/array_core.gds build/array_core.spice layout/pex_drop_shorted.py
	signoff extract signoff/array_core.toml array_core
	$(PYTHON) layout/pex_drop_shorted.py build/extracted/array_core.spice $@
# ---------------------------------------------------------------- end of layout

# ---------------------------------------------------------------- outside CI
.PHONY: crossings comp-noise
# Crossings of the corners (doc/crossings.md)
crossings: build
	bash benches/crossings.sh build/crossings 3
# Comparator noise estimate at tt (doc/blocks/sa_comp.md)
comp-noise: build
	signoff sim benches/crossings.toml comp_noise --corner tt --out build/comp_noise
