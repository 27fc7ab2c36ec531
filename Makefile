# jolatch build and test

PYTHON ?= python3
export PDK ?= ihp-sg13g2
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS = 1

.PHONY: all views gds lef extract lib lib-array generated update-lef update-lib block study pass-sta compare setup test pytest \
	signoff signoff-rest signoff-array pending clean

all: views

views: gds lef lib generated

# Draw every cell into build/gds, after installing what the project uses
gds: setup
	$(PYTHON) -m jolatch.build --gds build/gds

# Write LEF from the layouts into build/lef (compared with lef/ by signoff)
lef:
	$(PYTHON) -m jolatch.build --gds build/gds --lef build/lef

# Extract the netlists that characterisation and sign-off simulate, and the kit cells that the tests
# and the comparison use. The kit cells log to a folder of their own, because extract empties its log folder.
extract: gds
	signoff extract signoff/jolatch.toml
	signoff extract signoff/jolatch.toml sg13g2_inv_1 sg13g2_buf_4 sg13g2_dlhq_1 sg13g2_mux2_1 --out build/signoff/extract-kit

# Characterise every row cell and jl_slice4 at typ, slow and fast into build/lib
lib: extract
	$(PYTHON) -m jolatch.characterise

# Characterise jl_array4x8 into its own Liberty files in build/lib. It took 3.6 hours on eight workers
# on 21 December 2026, so CI leaves it out, and signoff-array holds the committed files to this
# rebuilt copy.
lib-array: extract
	$(PYTHON) -m jolatch.characterise jl_array4x8

# Write the generated sources into build/: Verilog delays from the committed typical Liberty, the
# array and slice benches, the cold write bench, the array's line bench (from the extracted netlists)
# and the array's signoff table. signoff's rebuilt check holds the committed files to these copies.
generated: extract
	$(PYTHON) -m jolatch.specify lib/jolatch_typ_1p20V_25C.lib lib/jl_array4x8_typ_1p20V_25C.lib --models cells \
	  --out build/models
	$(PYTHON) -m jolatch.paper_bench --out build/benches/paper_words.sp
	$(PYTHON) -m jolatch.slice_bench --out build/benches
	$(PYTHON) -m jolatch.cold_pulse --out build/benches/latch4t_cold_pulse.sp
	$(PYTHON) -m jolatch.array_lines --out build/benches/clkbuf_lines.sp
	$(PYTHON) -m jolatch.array_vectors --out build/generated/jl_array4x8-cell.toml

# Copy the rebuilt LEF over the committed views
update-lef: lef
	cp build/lef/*.lef lef/

# Copy the rebuilt Liberty over the committed views and renew the Verilog delays
update-lib:
	cp build/lib/*.lib lib/
	$(PYTHON) -m jolatch.specify lib/jolatch_typ_1p20V_25C.lib lib/jl_array4x8_typ_1p20V_25C.lib --models cells

# Place and route the 4:1 multiplexer, time it and write its SDF into build/mux41
block: gds
	$(MAKE) -C blocks/mux41

# Build the register file with the array and with the kit's cells alone, check both, and renew
# doc/study_table.rst (outside CI)
study: gds
	$(MAKE) -C blocks/regfile study

# Compare OpenSTA (Liberty and lib/jolatch.sdc) with ngspice at typ, slow and fast: a kit inv_1 and
# each latch's QN into every pass input (A0 and A1 of jl_tgsel_1, D of the three latches), and the
# mux41 chains from a latch's CLK
pass-sta: extract
	$(PYTHON) -m jolatch.pass_sta

# Compare the latches and the selector with the kit's and renew doc/comparison_table.rst
compare: extract
	$(PYTHON) -m jolatch.compare --update-doc

setup:
	bash scripts/setup.sh

# Run the unit tests and the smaller configurations beside signoff/jolatch.toml, since they leave
# cores idle at times; their logs follow its run
test: block views
	signoff lock
	status=0; \
	$(PYTHON) -m pytest -q tests > build/pytest.txt 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff-rest > build/signoff-rest.txt 2>&1 & rest=$$!; \
	signoff run signoff/jolatch.toml || status=1; \
	wait $$rest || status=1; \
	cat build/signoff-rest.txt; \
	wait $$tests || status=1; \
	echo "Unit tests:"; cat build/pytest.txt; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest: views
	$(PYTHON) -m pytest -q tests

# Run every configuration whole, and fail when any fails. The array's own configuration runs its
# Liberty checks here, and whole in signoff-array, after make lib-array.
signoff: views
	signoff lock
	status=0; \
	signoff run signoff/jolatch.toml || status=1; \
	$(MAKE) --no-print-directory signoff-rest || status=1; \
	exit $$status

# The configurations after signoff/jolatch.toml, on views already built
signoff-rest:
	status=0; \
	signoff run signoff/jolatch-skew.toml || status=1; \
	signoff run signoff/jolatch-sizes.toml || status=1; \
	signoff run signoff/jolatch-array.toml --only lock,liberty || status=1; \
	exit $$status

signoff-array: lib-array
	signoff run signoff/jolatch-array.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

clean:
	rm -rf build
