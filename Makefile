# ----------------------------------------------------------------------------
# Makefile                         cedar-slice STSCL cell library
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CELLS   := stscl_nfit stscl_buf stscl_bias
CONFIG  := signoff/stscl.toml

GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)
SOURCES := $(wildcard pcells/*.py)

export OMP_NUM_THREADS = 1

.PHONY: all views test pytest signoff extract doc clean

# ---------------------------------------------------------------- build ---

all: $(GDS) $(LEF) build/doc/template.rst

build/gds/%.gds: $(SOURCES)
	$(PYTHON) pcells/build.py $* -o build/gds

.SECONDEXPANSION:
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.v flow/write_lef.py pcells/template.py
	@mkdir -p build/lef
	$(PYTHON) flow/write_lef.py $* $< cells/$*/$*.v -o $@

build/doc/template.rst: pcells/template.py doc/write_template.py
	@mkdir -p build/doc
	$(PYTHON) doc/write_template.py -o $@

# ---------------------------------------------------------------- views ---

# The only target that writes the committed views.
views: all
	cp $(LEF) lef/
	cp build/doc/template.rst doc/template.rst

# ----------------------------------------------------------------- test ---

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

extract: all
	signoff extract $(CONFIG)

clean:
	rm -rf build
