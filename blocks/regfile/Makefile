# Register-file study: the same register file with jl_array4x8 and with sg13g2_stdcell only

SHELL := bash
PYTHON ?= python3
ROOT := $(abspath ../..)
WORK := $(ROOT)/build/regfile
NUM_CORES ?= $(shell nproc)
BUILDS := macro std

.PHONY: study flows decks report clean

study: flows decks report

# Run both flows from empty folders, one after the other, and time each
flows:
	$(MAKE) -C $(ROOT) gds
	@for build in $(BUILDS); do \
	  rm -rf $(WORK)/$$build; mkdir -p $(WORK)/$$build; \
	  echo "regfile: $$build flow on $(NUM_CORES) cores into build/regfile/$$build"; \
	  start=$$(date +%s); \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$$build.mk WORK_HOME=$(WORK)/$$build \
	    NUM_CORES=$(NUM_CORES) > $(WORK)/$$build/flow.log 2>&1 \
	    || { echo "regfile: $$build flow failed, see build/regfile/$$build/flow.log"; exit 1; }; \
	  echo "$$(( $$(date +%s) - start ))" > $(WORK)/$$build/wall_seconds; \
	  echo "regfile: $$build flow wall time $$(cat $(WORK)/$$build/wall_seconds) s"; \
	done

# Run the kit's DRC and LVS on each final GDS through signoff
decks:
	@for build in $(BUILDS); do \
	  echo "regfile: DRC and LVS of the $$build build"; \
	  (cd $(ROOT) && signoff run signoff/regfile-$$build.toml --only decks) | tail -n 4; \
	done

# Write the study's table from both builds
report:
	cd $(ROOT) && $(PYTHON) -m jolatch.study --update-doc

clean:
	rm -rf $(WORK)
