# mux41 flow and timing

SHELL := bash
ROOT := $(abspath ../..)
WORK := $(ROOT)/build/mux41
RESULTS := $(WORK)/results/ihp-sg13g2/mux41/base
NUM_CORES ?= $(shell nproc)
FLOW := $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/config.mk WORK_HOME=$(WORK) NUM_CORES=$(NUM_CORES)

.PHONY: all flow layouts timing clean

all: flow timing

# Draw the row cells that the flow streams into the GDS
layouts:
	$(MAKE) -C $(ROOT) gds

# Run the flow from an empty folder, print each stage and time the whole run
flow: layouts
	rm -rf $(WORK)
	mkdir -p $(WORK)
	@echo "mux41: flow on $(NUM_CORES) cores into build/mux41, log in build/mux41/flow.log"
	@start=$$(date +%s); \
	$(FLOW) > $(WORK)/flow.log 2>&1 & flow=$$!; \
	tail -n +1 --pid=$$flow -f $(WORK)/flow.log | grep --line-buffered -E '^Running |\[ERROR|^Error' \
	  | sed -u 's/^/mux41: /'; \
	wait $$flow; status=$$?; \
	echo "mux41: flow wall time $$(( $$(date +%s) - start )) s"; \
	if [ $$status -ne 0 ]; then echo "mux41: flow failed, see build/mux41/flow.log"; exit $$status; fi
	@test -f $(RESULTS)/6_final.odb && test -f $(RESULTS)/6_final.gds
	@echo "mux41: wrote build/mux41/results/ihp-sg13g2/mux41/base/6_final.odb and 6_final.gds"

# Time the routed block at each corner in its own session, and write the typical SDF
timing:
	@test -f $(RESULTS)/6_final.odb || { echo "mux41: no routed block; run make -C blocks/mux41 flow"; exit 1; }
	rm -rf $(WORK)/timing
	mkdir -p $(WORK)/timing
	@for corner in typ slow fast; do \
	  CORNER=$$corner RESULTS=$(RESULTS) OUT=$(WORK)/timing ROOT=$(ROOT) JOLATCH_SDC=$(ROOT)/lib/jolatch.sdc \
	  PLATFORM_DIR=$(FLOW_HOME)/platforms/ihp-sg13g2 \
	  openroad -no_init -no_splash -exit report.tcl > $(WORK)/timing/$$corner.log 2>&1 \
	    || { echo "mux41: timing at $$corner failed, see build/mux41/timing/$$corner.log"; exit 1; }; \
	  grep '^mux41:' $(WORK)/timing/$$corner.log; \
	done

clean:
	rm -rf $(WORK)
