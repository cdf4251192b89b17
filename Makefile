# aldtri: build everything from source, and run the project's tests.
#   make          xschem netlists of every leaf cell into build/netlist/, the drawn core's GDS, and its
#                 extracted netlist as the whole-circuit benches simulate it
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

NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)
GDS      := build/gds/core.gds
SIMNET   := build/extracted/core_sim.spice
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all netlist gds test unit signoff osc ctrl flow blocks crossings clean
all: netlist gds $(SIMNET)
netlist: $(NETLISTS)
gds: $(GDS)

# the drawn core, from its KLayout script and the kit's PCells
$(GDS): layout/core.py
	@mkdir -p $(dir $@)
	@# the kit's PCell library preprocesses its code into fixed names under TMPDIR: a TMPDIR of its own keeps
	@# two builds at once (signoff's faults) from removing each other's files
	t=$$(mktemp -d) && TMPDIR=$$t KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -t -r layout/core.py; s=$$?; rm -rf $$t; exit $$s

# Magic's extraction of the drawn core (signoff extract), then its parallel fingers as one device and its
# dummies left out: the same circuit, simulated about 2.7 times faster (layout/sim_netlist.py)
$(SIMNET): $(GDS) $(NETDIR)/core.spice layout/sim_netlist.py
	signoff extract signoff/core.toml core
	$(PYTHON) layout/sim_netlist.py build/extracted/core.spice $@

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
