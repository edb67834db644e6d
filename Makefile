#==============================================================================
# Makefile               omslope views, tests and sign-off
#==============================================================================

PYTHON       ?= python3
KLAYOUT      ?= klayout
SIGNOFF      ?= signoff
CONFIG       := signoff/omslope.toml
JOBS         ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

export PDK_ROOT     ?= /opt/pdk
export PDK          := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

CELLS        := oms_fill_1 oms_fill_4 oms_bias oms_predrv oms_lsbuf_integrator
CORNERS      := tt ss ff

GDS          := $(CELLS:%=build/gds/%.gds)
LEF          := $(CELLS:%=build/lef/%.lef) build/lef/oms_hv_site.lef
EXTRACTED    := $(CELLS:%=build/extracted/%.spice)
MERGED       := $(CELLS:%=build/merged/%.spice)
LIBERTY      := $(CORNERS:%=build/lib/omslope_%.lib)
TIMED        := oms_predrv oms_lsbuf_integrator
UNTIMED      := $(filter-out $(TIMED),$(CELLS))
VERILOG      := $(CELLS:%=build/verilog/%.v)
BLOCK        := build/block/omslope_block.gds

.PHONY: all packages gds lef extract merge liberty verilog block views test signoff check study clean
.DELETE_ON_ERROR:

all: packages gds lef extract merge liberty verilog block

#------------------------------------------------------------------------------
# Python packages
#------------------------------------------------------------------------------

# The packages that the project imports are installed where one is missing.
# The import runs on every make, so a change of PYTHON is seen at once.
packages:
	@$(PYTHON) -c "import pytest, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@$(PYTHON) -c "import pytest, klayout.db"

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

gds: $(GDS)

# the kit's PCell library writes its preprocessed modules to TMPDIR, so
# parallel macros each get a folder of their own
build/gds/%.gds: layout/%.rb $(wildcard layout/lib/*.rb)
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -zz -r $<
	@test -s $@

#------------------------------------------------------------------------------
# LEF
#------------------------------------------------------------------------------

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds omslope/lef.py omslope/cells.py | packages
	@mkdir -p build/lef
	$(PYTHON) -m omslope.lef $* --gds $< --out $@

build/lef/oms_hv_site.lef: lef/oms_hv_site.lef
	@mkdir -p build/lef
	cp $< $@

#------------------------------------------------------------------------------
# Extraction
#------------------------------------------------------------------------------

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract -D netlist= $(CONFIG) $*
	@test -s $@

# C-only extraction leaves every finger a device of its own; the netlist that
# is simulated holds each group of equal parallel fingers as one device of m
merge: $(MERGED)

build/merged/%.spice: build/extracted/%.spice omslope/merge.py omslope/netlist.py | packages
	$(PYTHON) -m omslope.merge $< --out $@

#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

liberty: $(LIBERTY)

# each corner runs its ngspice decks on every core that make may use
build/lib/omslope_%.lib: $(MERGED) $(LEF) omslope/liberty.py omslope/characterise.py omslope/spice.py omslope/cells.py $(CONFIG) | packages
	@mkdir -p build/lib
	OMS_JOBS=$(JOBS) $(PYTHON) -m omslope.liberty --corner $* --out $@

#------------------------------------------------------------------------------
# Verilog delays
#------------------------------------------------------------------------------

verilog: $(VERILOG)

# the specify block and the driver delays of each timed cell are rewritten
# from the tables of all corners; make views copies the result over the
# model in cells/
$(TIMED:%=build/verilog/%.v): build/verilog/%.v: cells/%.v $(LIBERTY) omslope/specify.py | packages
	@mkdir -p build/verilog
	$(PYTHON) -m omslope.specify $* --verilog $< --out $@ \
	  --lib $(foreach corner,$(CORNERS),$(corner)=build/lib/omslope_$(corner).lib)

# a cell without arcs has no delay to write, and its model is taken as it is
$(UNTIMED:%=build/verilog/%.v): build/verilog/%.v: cells/%.v
	@mkdir -p build/verilog
	cp $< $@

#------------------------------------------------------------------------------
# Routed block
#------------------------------------------------------------------------------

block: $(BLOCK)

build/block/omslope_block.odb: block/block.tcl block/dont_touch.tcl block/omslope_block.v $(CELLS:%=lef/%.lef) lef/oms_hv_site.lef
	openroad -exit block/block.tcl
	@test -s $@

$(BLOCK): build/block/omslope_block.odb block/block_gds.py $(GDS) | packages
	$(PYTHON) block/block_gds.py
	@test -s $@

#------------------------------------------------------------------------------
# Committed views
#------------------------------------------------------------------------------

views: lef liberty verilog
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) cells/

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

check: test signoff

#------------------------------------------------------------------------------
# Study
#------------------------------------------------------------------------------

study: packages
	$(PYTHON) -m omslope.study_bias

clean:
	rm -rf build
