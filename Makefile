PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BLOCKS := gvw_ref_core gvw_ota gvw_startup gvw_divider gvw_cmp gvw_timer gvw_rst gvw_atb
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
RET_BLOCKS := build/xschem/gvw_startup_ret.spice build/xschem/gvw_divider_ret.spice build/xschem/gvw_atb_ret.spice build/xschem/gvw_ref_core_ret.spice
CONFIG := signoff/galvoltwatch.toml
PYTHON ?= python3

LAYOUTS := $(patsubst layout/%.py,%,$(wildcard layout/gvw_*.py))
GDS := $(LAYOUTS:%=build/gds/%.gds)
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all netlist gds rules pictures schematics compare crossings split test budget cycle blocks client plots signoff lock clean

all: netlist gds

# NETLISTS
# The top level runs the sequencer in d_cosim from its Verilator build.
# galvoltwatch_ret runs the whole-circuit decks of galvoltwatch on its own top
# level, from copies that name it in place of galvoltwatch's.
RET_DECKS := $(patsubst %,build/benches_ret/%.sp,powerup threshold brownout release supply trim_hyst \
  release_step release_ramp release_hold cycle selftest dwell graze powercycle dips client_reset client_edge)
netlist: $(NETLISTS) $(RET_BLOCKS) $(RET_DECKS) build/seq/gvw_seq.so

build/benches_ret/%.sp: benches/%.sp benches/retarget.py
	$(PYTHON) benches/retarget.py $< --out build/benches_ret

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

# The retention core is drawn with the functions of galvoltwatch's core.
build/gds/gvw_ref_core_ret.gds: layout/gvw_ref_core.py xschem/hbt_array.py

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

# An integrator's reset synchroniser on RST_N, through power-up and a brown-out
# and on supply edges, at the three corners of each configuration. Not part of CI.
CLIENT_CONFIGS := signoff/galvoltwatch.toml signoff/galvoltwatch_ret.toml
client: netlist gds
	@status=0; for config in $(CLIENT_CONFIGS); do \
	  signoff sim $$config client_reset client_edge --corner tt,slow,fast --samples 0 -j 2 \
	    --out build/client/$$(basename $$config .toml) || status=1; \
	done; exit $$status

# Each block's shortest bench at the crossings of the specification's ranges,
# and the reference, OTA and comparator at 0.95 V at each. Not part of CI.
# The retention variant runs its block benches at its own three corners and
# the same crossings, at each corner's supply and at 0.72 and 0.99 V, then its
# reference benches, and the reference, OTA and comparator at 0.72 V. Every
# run goes ahead when one fails, and the target fails at the end.
CROSSINGS := slow_hot,fast_low,fast_wcs,slow_bcs
RET_CORNERS := tt,slow,fast,$(CROSSINGS)
RET_BLOCK_BENCHES := ota_gain cmp_trip cmp_delay timer_delay rst_powerup atb_switch
crossings: netlist gds
	signoff sim crossings/galvoltwatch.toml refloop startup cmp_trip divider_taps timer_delay rst_powerup \
	  --corner $(CROSSINGS) -j 8 --out build/crossings/supply
	signoff sim crossings/galvoltwatch.toml refloop cmp_trip headroom --corner $(CROSSINGS) --at vdd=0.95 \
	  -j 8 --out build/crossings/low
	@status=0; \
	signoff sim crossings/galvoltwatch_ret.toml $(RET_BLOCK_BENCHES) divider_taps --corner $(RET_CORNERS) \
	  -j 8 --out build/crossings/ret_supply || status=1; \
	signoff sim crossings/galvoltwatch_ret.toml $(RET_BLOCK_BENCHES) --corner $(RET_CORNERS) --at vdd=0.72,0.99 \
	  -j 8 --out build/crossings/ret_range || status=1; \
	signoff sim crossings/galvoltwatch_ret.toml refloop startup --corner $(RET_CORNERS) \
	  -j 8 --out build/crossings/ret_reference || status=1; \
	signoff sim crossings/galvoltwatch_ret.toml refloop cmp_trip headroom --corner $(RET_CORNERS) --at vdd=0.72 \
	  -j 8 --out build/crossings/ret_low || status=1; \
	exit $$status

# The reference's threshold spread split by device group, 200 samples a group,
# at the typical corner. At the slow corner some samples' operating points land
# off regulation, so the split is not run there.
split: netlist gds
	$(PYTHON) model/mismatch_split.py --corner tt --samples 200 --jobs 8 --out build/split

# The datasheet's plots, from the run folders of whole sign-off runs of both
# configurations (RUN and RUN_RET, as `make signoff` or CI leaves them) and a
# run of the dip bench at the typical corner.
RUN ?= build/signoff/galvoltwatch
RUN_RET ?= build/signoff/galvoltwatch_ret
plots: netlist gds
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	signoff sim $(CONFIG) dips --corner tt --at width=0.2u,2u,10u -j 3 --out build/plots
	$(PYTHON) doc/plot_datasheet.py $(RUN)/spec --ret $(RUN_RET)/spec --dips build/plots/spec \
	  --flow $(RUN)/spec/flow/tt/reports/ihp-sg13g2/gvw_seq/base --out doc
	$(PYTHON) doc/plot_cycle.py $(RUN)/spec/cycle/tt/cycle_waves.txt doc/cycle_tt.png

signoff: netlist gds
	signoff run $(CONFIG)
	signoff run signoff/galvoltwatch_ret.toml

# Refreshes the locked limits from the shared folder beside the checkout.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
