# Register-file study: the same register file with jl_array4x8 and with sg13g2_stdcell only

SHELL := bash
PYTHON ?= python3
ROOT := $(abspath ../..)
WORK := $(ROOT)/build/regfile
NUM_CORES ?= $(shell nproc)
BUILDS := macro std

.PHONY: study search decks power report clean

study: search decks power report

# Find each build's shortest period at slow by flow runs, at most six a build, each from an empty
# folder in build/regfile/search; the run at the shortest period that met becomes
# build/regfile/BUILD. Then run the faster build at the slower one's period into build/regfile/common.
search:
	$(MAKE) -C $(ROOT) gds
	@for build in $(BUILDS); do \
	  cd $(ROOT) && $(PYTHON) -m jolatch.period_search $$build --cores $(NUM_CORES) || exit 1; \
	done
	cd $(ROOT) && $(PYTHON) -m jolatch.period_search common --cores $(NUM_CORES)

# Run the kit's DRC and LVS on each final GDS through signoff
decks:
	@for build in $(BUILDS); do \
	  echo "regfile: DRC and LVS of the $$build build"; \
	  (cd $(ROOT) && signoff run signoff/regfile-$$build.toml --only decks) | tail -n 4; \
	done

# Simulate 1,000 cycles of each run at its period with SDF, and report its power at typ
power:
	@cd $(ROOT) && for folder in $(WORK)/macro $(WORK)/std $(WORK)/common/*; do \
	  test -f $$folder/period || continue; \
	  build=$$(basename $$folder); \
	  $(PYTHON) -m jolatch.study_power $$build --folder $$folder --period $$(cat $$folder/period) || exit 1; \
	done

# Write the study's table from both builds
report:
	cd $(ROOT) && $(PYTHON) -m jolatch.study --update-doc

clean:
	rm -rf $(WORK)
