# ----------------------------------------------------------------------------
# Makefile                         cedar-slice STSCL cell library
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CELLS   := stscl_nfit stscl_buf stscl_bias stscl_keep stscl_fa stscl_s2c fa_slice stscl_add8
ARRAYS  := stscl_buf_stack2 stscl_buf_row2
CONFIG  := signoff/stscl.toml
STAMP   := build/requirements.stamp

GDS     := $(CELLS:%=build/gds/%.gds) $(ARRAYS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)
SOURCES := $(wildcard pcells/*.py)

export OMP_NUM_THREADS = 1

TABLED  := stscl_bias stscl_nfit stscl_buf stscl_keep stscl_fa stscl_s2c fa_slice stscl_add8
PICTURED := $(TABLED)
LAYOUTS := $(PICTURED:%=build/doc/%_layout.png)
HOLDS   := stscl_fa stscl_keep

# ngspice runs at a time in each Liberty corner
LIBJOBS ?= 2
LIBS    := build/lib/stscl_s2c_tt.lib build/lib/stscl_s2c_ss.lib
S2C_NET := build/extracted/stscl_s2c.spice build/extracted/stscl_bias.spice build/extracted/stscl_buf.spice
CLOCKED := build/extracted/stscl_fa.spice build/extracted/stscl_keep.spice

# pytest workers, one a core and at most four
# nproc is asked without OMP_NUM_THREADS, which it would otherwise return.
# Past four workers the build test alone sets the time of the suite.
TESTJOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc | awk '{ print ($$1 < 4) ? $$1 : 4 }')

.PHONY: all views datasheets test pytest pincheck signoff extract clean

# ---------------------------------------------------------------- build ---

all: $(GDS) $(LEF) build/doc/template.rst $(LIBS) build/verilog/stscl_s2c.v $(CLOCKED)

build/gds/%.gds: $(SOURCES) | $(STAMP)
	$(PYTHON) pcells/build.py $* -o build/gds

build/gds/stscl_add8.gds: $(SOURCES) flow/assemble_add8.py | $(STAMP)
	$(PYTHON) flow/assemble_add8.py -o $@

.SECONDEXPANSION:
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.v flow/write_lef.py pcells/template.py | $(STAMP)
	@mkdir -p build/lef
	$(PYTHON) flow/write_lef.py $* $< cells/$*/$*.v -o $@

build/doc/template.rst: pcells/template.py doc/write_template.py | $(STAMP)
	@mkdir -p build/doc
	$(PYTHON) doc/write_template.py -o $@

# --------------------------------------------------------------- python ---

# The stamp is order-only wherever Python runs, so a new install follows a
# change of requirements.txt without rebuilding every view after it.
$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# -------------------------------------------------------------- liberty ---

$(S2C_NET) &: build/gds/stscl_s2c.gds build/gds/stscl_bias.gds build/gds/stscl_buf.gds
	signoff extract $(CONFIG) stscl_s2c stscl_bias stscl_buf

# The adder and the keeper are extracted apart, so a new adder layout does
# not start a new Liberty characterisation. Every extraction works in one
# folder under build/signoff, so this one waits for the other.
$(CLOCKED) &: build/gds/stscl_fa.gds build/gds/stscl_keep.gds | $(S2C_NET)
	signoff extract $(CONFIG) stscl_fa stscl_keep

# The LEF gives only the area and follows the GDS, so it is order-only, and
# a Verilog model copied by make views does not start a new characterisation.
build/lib/stscl_s2c_%.lib: $(S2C_NET) characterise/liberty.py $(CONFIG) signoff/stscl.limits.toml | build/lef/stscl_s2c.lef $(STAMP)
	$(PYTHON) characterise/liberty.py liberty $* -o $@ --work build/liberty/$* -j $(LIBJOBS)

build/verilog/stscl_s2c.v: build/lib/stscl_s2c_tt.lib characterise/liberty.py | $(STAMP)
	$(PYTHON) characterise/liberty.py verilog $< -o $@

# ----------------------------------------------------------- datasheets ---

# Every bench on the extracted netlists at both corners and both currents;
# the measured table of each datasheet is written from this run. Bench delay
# runs at the points of its specification rows, so the run at the deck's own
# ISS, which alone gives the decade ratio, comes with those at both currents.
datasheets: all $(LAYOUTS) | $(STAMP)
	rm -rf build/datasheet
	signoff sim $(CONFIG) nfit --out build/datasheet/nfit
	signoff sim $(CONFIG) bias buf buf_timing --at iss=10n,100n --out build/datasheet/iss
	signoff sim $(CONFIG) keep fa hold --at iss=10n,100n --samples 0 --out build/datasheet/cells
	signoff sim $(CONFIG) delay --out build/datasheet/delay
	signoff sim $(CONFIG) s2c --at iss=10n,100n --out build/datasheet/s2c
	signoff sim $(CONFIG) slice --at iss=10n,100n --out build/datasheet/slice
	signoff sim $(CONFIG) coupling coupling_buf coupling_keep --out build/datasheet/coupling
	signoff sim $(CONFIG) chain --at iss=10n --out build/datasheet/chain
	$(PYTHON) characterise/chain_least.py build/datasheet/chain/spec/chain/tt_iss_10n --work build/datasheet/least -j 4 > build/datasheet/least.txt
	@mkdir -p build/doc
	$(PYTHON) characterise/datasheet.py stscl_nfit build/datasheet/nfit -o build/doc/stscl_nfit_table.rst
	$(PYTHON) characterise/datasheet.py stscl_bias build/datasheet/iss -o build/doc/stscl_bias_table.rst
	$(PYTHON) characterise/datasheet.py stscl_buf build/datasheet/iss build/datasheet/coupling -o build/doc/stscl_buf_table.rst
	$(PYTHON) characterise/datasheet.py stscl_keep build/datasheet/cells build/datasheet/coupling -o build/doc/stscl_keep_table.rst
	$(PYTHON) characterise/datasheet.py stscl_fa build/datasheet/cells build/datasheet/delay build/datasheet/coupling -o build/doc/stscl_fa_table.rst
	$(PYTHON) characterise/datasheet.py stscl_s2c build/datasheet/s2c -o build/doc/stscl_s2c_table.rst
	$(PYTHON) characterise/datasheet.py fa_slice build/datasheet/slice -o build/doc/fa_slice_table.rst
	$(PYTHON) characterise/datasheet.py stscl_add8 build/datasheet/chain -o build/doc/stscl_add8_table.rst
	$(PYTHON) doc/render_hold.py stscl_fa build/datasheet/cells/spec/hold/tt_iss_10n -o build/doc/stscl_fa_hold.png
	$(PYTHON) doc/render_hold.py stscl_keep build/datasheet/cells/spec/keep/tt_iss_10n -o build/doc/stscl_keep_hold.png
	$(PYTHON) doc/render_chain.py build/datasheet/chain/spec/chain/tt_iss_10n -o build/doc/stscl_add8_chain.png

build/doc/%_layout.png: build/gds/%.gds doc/render_layout.py | $(STAMP)
	$(PYTHON) doc/render_layout.py $< -o $@

# ---------------------------------------------------------------- views ---

# The only target that writes the committed views.
views: all datasheets
	cp $(LEF) lef/
	cp build/doc/template.rst doc/template.rst
	for cell in $(TABLED); do cp build/doc/$${cell}_table.rst cells/$$cell/measured.rst; done
	for cell in $(PICTURED); do cp build/doc/$${cell}_layout.png cells/$$cell/ || exit 1; done
	for cell in $(HOLDS); do cp build/doc/$${cell}_hold.png cells/$$cell/ || exit 1; done
	cp build/doc/stscl_add8_chain.png cells/stscl_add8/
	cp build/datasheet/least.txt cells/stscl_add8/least_period.txt
	cp $(LIBS) lib/
	cp build/verilog/stscl_s2c.v cells/stscl_s2c/stscl_s2c.v

# ----------------------------------------------------------------- test ---

test: pytest pincheck signoff

pytest: all | $(STAMP)
	$(PYTHON) -m pytest -q -n $(TESTJOBS) tests

# the committed LEFs against the template table
pincheck:
	$(PYTHON) flow/pin_check.py

signoff: all
	signoff run $(CONFIG)

extract: all
	signoff extract $(CONFIG)

clean:
	rm -rf build
