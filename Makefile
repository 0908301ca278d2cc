CONFIG   := signoff/ocostack.toml
RANGE    ?= fast
CORNER   ?= typical
NETLIST  ?= schematic
SAMPLES  ?= 50
PYTHON   ?= python3

empty :=
space := $(empty) $(empty)
comma := ,

# corner overrides, each passed only when given
AT := $(strip $(if $(VDDH),vddh=$(VDDH)) $(if $(VDD),vdd=$(VDD)) $(if $(TEMP),temp=$(TEMP)) $(if $(VMID_PCT),vmid_pct=$(VMID_PCT)))
AT_FLAG := $(foreach setting,$(AT),--at $(setting))
NETLIST_FLAG := $(if $(filter schematic,$(NETLIST)),--schematic,$(if $(filter pex,$(NETLIST)),,$(error NETLIST is schematic or pex)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tran mc block power stress hold func crossings test unit signoff layout drc lvs pex extract model-check datasheet clean

# DESIGN RUNS
tran:
	signoff sim $(CONFIG) tran_$(RANGE) --corner $(CORNER) --samples 0 $(NETLIST_FLAG) $(AT_FLAG)

mc:
	signoff sim $(CONFIG) tran_$(RANGE) --corner slow_cold --samples $(SAMPLES) $(NETLIST_FLAG) $(AT_FLAG)

stress hold func:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 $(NETLIST_FLAG) $(AT_FLAG)

block:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 $(NETLIST_FLAG) $(AT_FLAG)

# Power by block and item. The deck places every block at its own top level, which
# scripts/flatten_top.py writes from the product netlist.
build/power_top.inc: cells/ocostack.sp cells/slice.sp scripts/flatten_top.py
	@mkdir -p build
	$(PYTHON) scripts/flatten_top.py cells/ocostack.sp cells/slice.sp > $@.tmp && mv $@.tmp $@

power: build/power_top.inc
	signoff sim $(CONFIG) power --corner $(CORNER) --samples 0 $(NETLIST_FLAG) $(AT_FLAG)

# Each block's own bench at the crossings that the locked corners leave out, outside CI.
CROSSING_BENCHES := bias buffer ls low hs hs_startup stack_segment slice
CROSSING_CORNERS := fast_hot_low,slow_fast_passives,fast_slow_passives

crossings: extract
	@failed=; for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) -j $(JOBS) || failed="$$failed $$bench"; \
	done; \
	[ -z "$$failed" ] || { echo "crossings: no figures from$$failed"; exit 1; }

# TESTS
test: unit layout extract signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# LAYOUT
# Magic draws each block into build/layout, and the resistor layers that it leaves out of its
# GDS are added in the same step. DRC, LVS and extraction are signoff's.
MAGIC_RC := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
JOBS ?= 2
LAYOUT_CONFIGS := signoff/output_stack.toml signoff/high_shifter.toml
DRAWN := build/layout/output_stack.gds build/layout/stack_segment.gds build/layout/high_shifter.gds
DRAW = BLOCK=$(1) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/build.tcl < /dev/null > build/layout/$(1).log 2>&1 \
	  || { tail -n 5 build/layout/$(1).log; exit 1; }

layout: $(DRAWN)

build/layout/output_stack.gds build/layout/stack_segment.gds &: layout/output_stack.tcl layout/draw.tcl layout/build.tcl layout/finish_gds.py
	@mkdir -p build/layout
	$(call DRAW,output_stack)
	$(KLAYOUT_PYTHON) layout/finish_gds.py build/layout/output_stack.gds build/layout/stack_segment.gds

build/layout/high_shifter.gds: layout/high_shifter.tcl layout/draw.tcl layout/build.tcl layout/finish_gds.py
	@mkdir -p build/layout
	$(call DRAW,high_shifter)
	$(KLAYOUT_PYTHON) layout/finish_gds.py $@

drc lvs: layout
	@for config in $(LAYOUT_CONFIGS); do \
	  signoff run $$config --only $@ -j $(JOBS) -v || exit 1; \
	done

pex: extract
	@for config in $(LAYOUT_CONFIGS); do \
	  signoff run $$config --only $@ -j $(JOBS) -v || exit 1; \
	done

# Magic extracts every finger as a device of its own. The netlists that the benches simulate
# join them again, with their drawn junction areas and every wiring capacitor kept. Each cell is
# named with the schematic file that its device names come from. signoff/high_shifter.toml
# simulates the joined netlist, which does not exist yet here, so its extraction runs with the
# joined netlist unset.
EXTRACTED := output_stack:output_stack stack_segment:output_stack high_shifter:high_shifter

extract: layout
	signoff extract signoff/output_stack.toml output_stack stack_segment
	signoff extract signoff/high_shifter.toml high_shifter -D joined=
	@for pair in $(EXTRACTED); do \
	  cell=$${pair%%:*}; \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice \
	    --names cells/$${pair#*:}.sp || exit 1; \
	done

# NOT BUILT YET
# Each of these stands in signoff/pending until its part lands, and fails rather than pass empty.
model-check datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build spec
