PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BLOCKS := gvw_ref_core gvw_ota gvw_startup gvw_divider gvw_cmp gvw_timer gvw_rst gvw_atb
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CONFIG := signoff/galvoltwatch.toml
PYTHON ?= python3

LAYOUTS := $(patsubst layout/%.py,%,$(wildcard layout/gvw_*.py))
GDS := $(LAYOUTS:%=build/gds/%.gds)
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all netlist gds rules pictures schematics compare crossings split test budget cycle blocks plots signoff lock clean

all: netlist gds

# NETLISTS
# The top level runs the sequencer in d_cosim from its Verilator build.
netlist: $(NETLISTS) build/seq/gvw_seq.so

# Several xschem runs that start at once need their own undo store, and an
# old netlist is removed first because xschem exits 0 when it fails.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# vlnggen names the library after a source ending in .v, so it gets a copy.
build/seq/gvw_seq.so: rtl/gvw_seq.sv
	@rm -rf build/seq && mkdir -p build/seq
	cp rtl/gvw_seq.sv build/seq/gvw_seq.v
	cd build/seq && ngspice vlnggen gvw_seq.v >vlnggen.log 2>&1
	@test -s $@ || { cat build/seq/vlnggen.log; echo "vlnggen wrote no library for gvw_seq"; exit 1; }

# LAYOUTS
# Each script draws its block from the kit's PCells and writes the GDS named by
# the variable output.
gds: $(GDS)

# The kit's PCell library writes a helper module into Python's temporary
# directory, imports it and removes it, so every KLayout run gets a directory of
# its own; two runs that shared one raced and one stopped with FileNotFoundError.
build/gds/%.gds: layout/%.py layout/common.py
	@mkdir -p build/gds
	@rm -f $@
	scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r layout/$*.py -rd output=$(CURDIR)/$@; \
	  status=$$?; rm -rf "$$scratch"; exit $$status
	@test -s $@ || { echo "klayout wrote no layout for $*"; exit 1; }

rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

pictures: $(GDS)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON) doc/plot_layout.py $(GDS); \
	  status=$$?; rm -rf "$$scratch"; exit $$status

# SCHEMATICS
# PNG pictures of every leaf sheet in doc/schematics, and the netgen match of
# the netlists against those of an earlier revision (REV).
REV ?= e740cdc
schematics:
	bash doc/render_schematics.sh

compare:
	bash xschem/compare_netlists.sh $(REV)

# CHECKS
test:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

budget:
	$(PYTHON) model/offset_budget.py

cycle: netlist gds
	signoff sim $(CONFIG) cycle --corner tt

# Block benches at the three corners; no row reads them, so they gate nothing.
BLOCK_BENCHES := cmp_trip cmp_delay divider_taps timer_delay rst_powerup atb_switch
blocks: netlist gds
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner tt,slow,fast --samples 0 --out build/blocks

# Each block's shortest bench at the crossings of the specification's ranges,
# and the reference, OTA and comparator at 0.95 V at each. Not part of CI.
CROSSINGS := slow_hot,fast_low,fast_wcs,slow_bcs
crossings: netlist gds
	signoff sim crossings/galvoltwatch.toml refloop startup cmp_trip divider_taps timer_delay rst_powerup \
	  --corner $(CROSSINGS) -j 8 --out build/crossings/supply
	signoff sim crossings/galvoltwatch.toml refloop cmp_trip headroom --corner $(CROSSINGS) --at vdd=0.95 \
	  -j 8 --out build/crossings/low

# The reference's threshold spread split by device group, 200 samples a group,
# at the typical corner. At the slow corner some samples' operating points land
# off regulation, so the split is not run there.
split: netlist gds
	$(PYTHON) model/mismatch_split.py --corner tt --samples 200 --jobs 8 --out build/split

# The datasheet's plots, from the run folders of a whole sign-off run (RUN, as
# `make signoff` or CI leaves them) and a run of the dip bench at the typical corner.
RUN ?= build/signoff/galvoltwatch
plots: netlist gds
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	signoff sim $(CONFIG) dips --corner tt --at width=0.2u,2u,10u -j 3 --out build/plots
	$(PYTHON) doc/plot_datasheet.py $(RUN)/spec --dips build/plots/spec \
	  --flow $(RUN)/spec/flow/tt/reports/ihp-sg13g2/gvw_seq/base --out doc
	$(PYTHON) doc/plot_cycle.py $(RUN)/spec/cycle/tt/cycle_waves.txt doc/cycle_tt.png

signoff: netlist gds
	signoff run $(CONFIG)

# Refreshes the locked limits from the shared folder beside the checkout.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
