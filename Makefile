# aldtri: build everything from source, and run the project's tests.
#   make          xschem netlists of every leaf cell into build/netlist/, the drawn leaves' GDS, and their
#                 extracted netlists (the whole-circuit benches simulate the core's)
#   make test     the README's test command: build, own tests, then signoff run on every configuration
#   make osc      the main job: the whole circuit at the typical corner, printing its figures
#   make blocks   the block benches at every corner and crossing (outside CI)
#   make crossings  every whole-circuit bench at the crossings (outside CI)
#   make ctrl     the control logic's bench around the model and its reset test, in Icarus
#   make flow     the kit's stock OpenROAD flow on the control logic, into build/flow/, and its figures

CELLS   := ladder follower_n follower_p ota_miller trim_dec core comp_n comp_p latch ls_up ls_en ls_down
NETDIR  := build/netlist
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON  ?= python3
NPROC   := $(shell nproc)

# drawn leaves: the core (signoff/core.toml) and the rest (signoff/leaves.toml)
LEAVES  := ladder follower_n follower_p ota_miller trim_dec comp_n comp_p latch ls_up ls_down
NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)
LVSNETS  := $(LEAVES:%=$(NETDIR)/lvs/%.spice)
DRAWN   := core $(LEAVES)
GDS      := $(DRAWN:%=build/gds/%.gds)
SIMNET   := $(DRAWN:%=build/extracted/%_sim.spice)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all netlist gds test unit signoff osc ctrl flow blocks crossings clean
all: netlist gds $(SIMNET)
netlist: $(NETLISTS) $(LVSNETS)
gds: $(GDS)

# each drawn leaf from its KLayout script and the kit's PCells
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(dir $@)
	@# the kit's PCell library preprocesses its code into fixed names under TMPDIR: a TMPDIR of its own keeps
	@# two builds at once (signoff's faults) from removing each other's files
	t=$$(mktemp -d) && TMPDIR=$$t KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -t -r layout/$*.py; s=$$?; rm -rf $$t; exit $$s
	@test -s $@ || { echo "layout/$*.py wrote no $@"; exit 1; }
# the followers share their drawing, and ota_miller its shape merging
build/gds/follower_n.gds build/gds/follower_p.gds build/gds/ota_miller.gds: layout/follower.py
build/gds/latch.gds build/gds/trim_dec.gds build/gds/ls_up.gds build/gds/ls_down.gds: layout/rows.py
build/gds/comp_n.gds build/gds/comp_p.gds: layout/comp.py

# Magic's extraction (signoff extract), then parallel fingers as one device and dummies left out: the
# same circuit, the core simulated about 2.7 times faster (layout/sim_netlist.py)
build/extracted/core_sim.spice: build/gds/core.gds $(NETDIR)/core.spice layout/sim_netlist.py
	signoff extract signoff/core.toml core
	$(PYTHON) layout/sim_netlist.py build/extracted/core.spice $@
build/extracted/%_sim.spice: build/gds/%.gds $(NETDIR)/lvs/%.spice layout/sim_netlist.py
	signoff extract signoff/leaves.toml $*
	$(PYTHON) layout/sim_netlist.py build/extracted/$*.spice $@

# the drawn leaves' netlists for LVS (signoff/leaves.toml): each schematic less its estimated wire loads
# (Cw_*), which are no devices of the layout; the whole-circuit benches still simulate the schematics with them
$(NETDIR)/lvs/%.spice: $(NETDIR)/%.spice
	@mkdir -p $(dir $@)
	grep -v '^Cw_' $< > $@

# xschem needs a writable ~/.xschem; undo in memory lets parallel runs start together.
$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(NETDIR)) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the configurations side by side, each whole, each into its own log, printed in turn when all have ended:
# the core's DRC and LVS run on one core each, and alone at the end they left the other core idle
signoff: netlist gds $(SIMNET)
	@mkdir -p build/logs; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; n=$$(basename $$c .toml); \
	  ( signoff run -j $(NPROC) $$c > build/logs/signoff.$$n.log 2>&1; echo $$? > build/logs/signoff.$$n.rc ) & \
	done; wait; status=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/logs/signoff.$$n.log; \
	  rc=$$(cat build/logs/signoff.$$n.rc 2>/dev/null || echo 1); [ "$$rc" = 0 ] || status=1; \
	done; exit $$status

test: netlist unit signoff

# the core is simulated extracted: the GDS and its extraction come first (design review F17)
osc: netlist $(SIMNET)
	signoff sim signoff/aldtri.toml osc --corner tt --samples 0

# the control logic (rtl/aldtri_ctrl.sv): its benches, with their rows
ctrl:
	signoff sim signoff/aldtri.toml ctrl

flow:
	signoff sim signoff/aldtri.toml flow

# block benches at every corner of benches/blocks/blocks.toml, crossings included (outside CI)
BLOCK_BENCHES := ladder follower v2i comp latch
BLOCK_CORNERS := tt slow_cold fast_hot ss_hot_hi ff_cold_lo ss_hot_lo ss_rbcs ff_rwcs
blocks: netlist
	@for b in $(BLOCK_BENCHES); do for c in $(BLOCK_CORNERS); do \
	  signoff sim benches/blocks/blocks.toml $$b --corner $$c || exit 1; done; done

# every whole-circuit bench at the crossings of benches/crossings.toml (outside CI); each run
# keeps its folder and log as build/crossings/BENCH.CROSSING, up to CROSS_JOBS runs at once, one thread
# each (signoff's seeds are fixed). Every run is made; the target fails at the end if any run failed.
# Longest benches first, so that the last runs to start are short ones.
CROSS_BENCHES := trim jitter startup drift model power_on spike osc turns mode supply supply_fa supply_fb \
                 stop_p stop_a stop_b stop_c stop_d stop_e stop_f stop_g stab
CROSSINGS := ss_hot_hi ff_cold_lo ff_hot_lo ss_hot_lo ss_rbcs ff_rwcs
CROSS_JOBS := 4
crossings: netlist $(SIMNET)
	@mkdir -p build/crossings; rm -f build/crossings/failed; \
	for b in $(CROSS_BENCHES); do for c in $(CROSSINGS); do echo $$b.$$c; done; done | \
	xargs -P $(CROSS_JOBS) -n 1 sh -c 'b=$${1%%.*}; c=$${1#*.}; \
	  signoff sim benches/crossings.toml $$b --corner $$c -j 1 --out build/crossings/$$1 \
	    > build/crossings/$$1.log 2>&1 || echo $$1 >> build/crossings/failed; \
	  grep -E "^row " build/crossings/$$1.log; exit 0' sh
	@if [ -s build/crossings/failed ]; then echo "crossings failed: $$(sort build/crossings/failed | tr '\n' ' ')"; exit 1; fi

clean:
	rm -rf build
