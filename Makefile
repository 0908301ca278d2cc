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
AT_FLAG := $(if $(AT),--at $(subst $(space),$(comma),$(AT)))
NETLIST_FLAG := $(if $(filter schematic,$(NETLIST)),--schematic,$(if $(filter pex,$(NETLIST)),,$(error NETLIST is schematic or pex)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tran mc block stress hold func test unit signoff layout drc lvs pex model-check datasheet clean

# DESIGN RUNS
tran:
	signoff sim $(CONFIG) tran_$(RANGE) --corner $(CORNER) --samples 0 $(NETLIST_FLAG) $(AT_FLAG)

mc:
	signoff sim $(CONFIG) tran_$(RANGE) --corner slow_cold --samples $(SAMPLES) $(NETLIST_FLAG) $(AT_FLAG)

stress hold func:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 $(NETLIST_FLAG) $(AT_FLAG)

block:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 $(NETLIST_FLAG) $(AT_FLAG)

# TESTS
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# NOT BUILT YET
# Each of these stands in signoff/pending until its part lands, and fails rather than pass empty.
layout drc lvs pex model-check datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build spec
