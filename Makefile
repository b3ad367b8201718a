# ============================================================================
# Makefile    Views, tests and sign-off of ossa-sizer
# ============================================================================

export PDK            := ihp-sg13g2
export PDK_ROOT       ?= /opt/pdk
export KLAYOUT_PATH   := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export OMP_NUM_THREADS := 1

XSCHEMRC  := design/lna/xschemrc
TCLSH     := tclsh
KLAYOUT   := klayout

BLOCKS    := lna
CORNERS   := typical slow_hot fast_cold
TABLES    := $(CORNERS:%=build/tables/%.tbl)

# xschem exits without a netlist where HOME has no .xschem folder. The LNA
# folder's xschemrc, which CACE reads as well, loads the kit's settings and
# the sizes file and keeps the undo buffer in memory for parallel runs.
XSCHEM     = mkdir -p "$$HOME/.xschem" && xschem -n -s -q -x --rcfile $(XSCHEMRC)

.PHONY: all netlist sizes-json gds tables table-files bench-tables size test signoff clean
.DELETE_ON_ERROR:
.SECONDARY: build/bench/lna_rf.cace.spice build/bench/lna_wake.cace.spice

all: netlist gds

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------

# One ngspice session for each corner, the corners as parallel jobs.
tables:
	$(MAKE) --no-print-directory -j$(words $(CORNERS)) table-files

table-files: $(TABLES)

build/tables/%.tbl: lib/ossa/tables.tcl lib/ossa/kit.tcl lib/ossa/ngspice.tcl bin/ossa
	$(TCLSH) bin/ossa tables --corner $* --run build/runs/tables/$* --output $@

# Both builds run one job at a time, so that the ratio compares like with like.
bench-tables:
	$(TCLSH) bin/ossa bench-tables --run build/runs/bench-tables

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# The sizes file is committed. The check writes it anew and fails when the
# committed one differs, which it then replaces.
size: tables
	$(TCLSH) bin/ossa size lna --output build/size/lna_sizes.tcl --report build/size/lna_report.txt \
	    --run build/runs/size
	@if cmp -s build/size/lna_sizes.tcl design/lna/sizes.tcl; then \
	    echo "design/lna/sizes.tcl agrees with the sizer"; \
	else \
	    cp build/size/lna_sizes.tcl design/lna/sizes.tcl; \
	    echo "design/lna/sizes.tcl differed from the sizer and is rewritten"; \
	    exit 1; \
	fi

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: build/netlist/lna.spice build/bench/lna_rf.spice build/bench/lna_wake.spice

build/netlist/lna.spice: design/lna/lna.sch design/lna/sizes.tcl lib/ossa/sizes.tcl $(XSCHEMRC)
	mkdir -p $(@D)
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $<
	test -s $@
	! grep -q 'IS MISSING' $@

# Each testbench is drawn once, as a CACE template. Its netlist keeps the
# CACE placeholders, and the sign-off deck is written from it.
build/bench/lna_%.cace.spice: design/lna/tb_%.sch design/lna/lna.sym $(XSCHEMRC)
	mkdir -p $(@D)
	$(XSCHEM) -o $(@D) -N $(@F) $<
	test -s $@
	! grep -q 'IS MISSING' $@

build/bench/lna_%.spice: build/bench/lna_%.cace.spice lib/ossa/bench.tcl bin/ossa
	$(TCLSH) bin/ossa deck --template $< --output $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

sizes-json: build/sizes/lna.json

build/sizes/%.json: design/%/sizes.tcl lib/ossa/sizes.tcl bin/ossa
	mkdir -p $(@D)
	$(TCLSH) bin/ossa sizes $< > $@.tmp && mv $@.tmp $@

gds: build/gds/lna.gds

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder and deletes them after loading, so two KLayout runs
# at once can lose a module. Each run gets a temporary folder of its own.
build/gds/lna.gds: layout/lna.py build/sizes/lna.json $(wildcard layout/*.py)
	mkdir -p $(@D)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/lna.py \
	    -rd sizes=build/sizes/lna.json -rd output=$@; status=$$?; rm -rf "$$scratch"; exit $$status
	test -s $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlist tables
	$(TCLSH) tests/all.tcl

signoff: netlist gds
	signoff run signoff/lna.toml

# ----------------------------------------------------------------------------
# Noise budget
# ----------------------------------------------------------------------------

# The budget reads the folder of the last sign-off and does not run it.
NOISE_FOLDER ?= build/signoff/lna/spec/rf/slow_hot

.PHONY: noise-budget
noise-budget:
	$(TCLSH) doc/noise_budget/noise_budget.tcl $(NOISE_FOLDER)

clean:
	rm -rf build
