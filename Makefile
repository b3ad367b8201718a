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

BLOCKS       := lna
CORNERS      := typical slow_hot fast_cold
TABLES       := $(CORNERS:%=build/tables/%.tbl)
TARGETS_JSON := build/targets/lna.json

# xschem exits without a netlist where HOME has no .xschem folder. The LNA
# folder's xschemrc, which CACE reads as well, loads the kit's settings and
# the sizes file and keeps the undo buffer in memory for parallel runs.
XSCHEM     = mkdir -p "$$HOME/.xschem" && xschem -n -s -q -x --rcfile $(XSCHEMRC)

.PHONY: all netlist sizes-json targets-json gds lef check-layout tables table-files bench-tables size check-sizes search frontier test signoff pictures clean
.DELETE_ON_ERROR:
.SECONDARY: build/bench/lna_rf.cace.spice build/bench/lna_wake.cace.spice

all: netlist gds lef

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

# The sizes file is committed. make size writes it anew, and make
# check-sizes fails when the committed file differs from what the sizer
# writes, naming the first line that differs.
size: build/size/lna_sizes.tcl
	cp build/size/lna_sizes.tcl design/lna/sizes.tcl

check-sizes: build/size/lna_sizes.tcl
	$(TCLSH) bin/ossa check-sizes --committed design/lna/sizes.tcl --written build/size/lna_sizes.tcl

.PHONY: build/size/lna_sizes.tcl
build/size/lna_sizes.tcl: tables
	$(TCLSH) bin/ossa size lna --output $@ --report build/size/lna_report.txt --run build/runs/size

# The operating-point search and its frontier, on two worker processes.
# Both only report for now and run outside CI (README, section 9.7).
search: tables
	$(TCLSH) bin/ossa search lna --report build/search/lna_search.txt --run build/runs/search

frontier: tables
	$(TCLSH) bin/ossa search lna --frontier --report doc/search/lna_frontier.txt --run build/runs/frontier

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
# CACE placeholders, and the sign-off deck is written from it with the band,
# the ports and the DC blocks of the targets as ngspice parameters.
build/bench/lna_%.cace.spice: design/lna/tb_%.sch design/lna/lna.sym $(XSCHEMRC)
	mkdir -p $(@D)
	$(XSCHEM) -o $(@D) -N $(@F) $<
	test -s $@
	! grep -q 'IS MISSING' $@

build/bench/lna_%.spice: build/bench/lna_%.cace.spice design/lna/targets.tcl lib/ossa/bench.tcl lib/ossa/targets.tcl \
    lib/ossa/lna.tcl bin/ossa
	$(TCLSH) bin/ossa deck --template $< --output $@ --targets design/lna/targets.tcl

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

sizes-json: build/sizes/lna.json

build/sizes/%.json: design/%/sizes.tcl lib/ossa/sizes.tcl bin/ossa
	mkdir -p $(@D)
	$(TCLSH) bin/ossa sizes $< > $@.tmp && mv $@.tmp $@

# The band, the supply, the ports and the DC blocks of the targets, for the
# CACE datasheet and the datasheet generator. The rule names the targets
# file rather than a pattern, so that make names it when it is missing.
targets-json: $(TARGETS_JSON)

$(TARGETS_JSON): design/lna/targets.tcl lib/ossa/lna.tcl lib/ossa/sizes.tcl lib/ossa/targets.tcl bin/ossa
	mkdir -p $(@D)
	$(TCLSH) bin/ossa targets $< > $@.tmp && mv $@.tmp $@

gds: build/gds/lna.gds

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder and deletes them after loading, so two KLayout runs
# at once can lose a module. Each run gets a temporary folder of its own.
build/gds/lna.gds: layout/lna.py layout/draw.py layout/gds.py build/sizes/lna.json
	mkdir -p $(@D)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/lna.py \
	    -rd sizes=build/sizes/lna.json -rd output=$@; status=$$?; rm -rf "$$scratch"; exit $$status
	test -s $@

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

# lef/lna.lef is the committed copy, which sign-off compares with this one.
lef: build/lef/lna.lef

build/lef/lna.lef: layout/lef.py build/gds/lna.gds
	mkdir -p $(@D)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/lef.py \
	    -rd gds=build/gds/lna.gds -rd output=$@ -rd cell=lna; status=$$?; rm -rf "$$scratch"; exit $$status
	test -s $@

# ----------------------------------------------------------------------------
# Own layout checks
# ----------------------------------------------------------------------------

# Rings, dummies and matched groups first, then the kit's rules LU.b and
# wide-metal spacing as measured by the project's own scripts.
check-layout: build/gds/lna.gds build/sizes/lna.json
	$(KLAYOUT) -zz -r layout/check_layout.py -rd gds=build/gds/lna.gds \
	    -rd groups=layout/matched.toml -rd sizes=build/sizes/lna.json
	$(KLAYOUT) -zz -r layout/latchup.py -rd gds=build/gds/lna.gds
	$(KLAYOUT) -zz -r layout/wide_space.py -rd gds=build/gds/lna.gds

# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

# doc/pictures is written by make pictures and committed as a view of the
# schematics and the layout, and each of its files names its generator.
SCHEMATICS := lna tb_rf tb_wake
PICTURES   := $(SCHEMATICS:%=doc/pictures/%.svg) doc/pictures/lna_layout.png

pictures: $(PICTURES)

SVG_WIDTH  := 1600

# xschem runs in design/lna, where its xschemrc reads the kit's settings and
# the sizes file, and draws on white for the documents. It exits 0 with a
# blank frame for a schematic that it cannot read and with a box marked
# MISSING SYMBOL for a symbol that it cannot find, so the export is checked
# for text and for that box.
$(SCHEMATICS:%=doc/pictures/%.svg): doc/pictures/%.svg: design/lna/%.sch design/picture.tcl design/lna/lna.sym design/lna/sizes.tcl lib/ossa/sizes.tcl $(XSCHEMRC)
	mkdir -p build/pictures $(@D) "$$HOME/.xschem"
	rm -f build/pictures/$*.svg
	cd design/lna && xschem --rcfile xschemrc --no_x -q --tcl 'set dark_colorscheme 0' \
	    --command 'source ../picture.tcl; picture_export $*.sch $(CURDIR)/build/pictures/$*.svg $(SVG_WIDTH)' $*.sch
	test -s build/pictures/$*.svg
	head -n 1 build/pictures/$*.svg | grep -q '^<svg '
	grep -q '<text' build/pictures/$*.svg
	! grep -q 'MISSING SYMBOL' build/pictures/$*.svg
	sed '1a <!-- Generated by make pictures from design/lna/$*.sch -->' build/pictures/$*.svg > $@

# The kit's PCell library loads here as well, so the run gets a temporary
# folder of its own as in the gds rule.
doc/pictures/lna_layout.png: layout/picture.py build/gds/lna.gds
	mkdir -p $(@D)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/picture.py \
	    -rd gds=build/gds/lna.gds -rd output=$@; status=$$?; rm -rf "$$scratch"; exit $$status
	test -s $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlist tables gds
	$(TCLSH) tests/all.tcl

signoff: netlist gds lef
	signoff run signoff/lna.toml

# ----------------------------------------------------------------------------
# Mutants
# ----------------------------------------------------------------------------

# Each mutant is a patch under tests/mutants, listed beside the test that
# must fail under it. make test runs in a scratch copy of the working tree
# for each mutant and once without a patch, in build/mutants.
MUTANTS := \
    band_high_doubled      datasheet-curve-band-high \
    report_direct_current  sizer-direct-current \
    blend_zero             tables-small-16 \
    invert_peak_start      tables-invert-11 \
    bandwidth_lower_edge   rf-bandwidth-level-first

# nproc counts OMP_NUM_THREADS, which this Makefile sets to 1, so it is
# asked without it.
MUTANT_JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)

.PHONY: mutants
mutants: netlist tables
	$(TCLSH) tests/mutants.tcl --jobs $(MUTANT_JOBS) $(MUTANTS)

# ----------------------------------------------------------------------------
# CACE datasheet
# ----------------------------------------------------------------------------

CACE_VENV       := build/venv/cace
CACE            := $(CACE_VENV)/bin/cace
CACE_PYTHON     := $(CACE_VENV)/bin/python
CACE_DATASHEET  := build/cace/lna.yaml
CACE_JOBS       ?= $(shell env -u OMP_NUM_THREADS nproc)
CACE_SOURCES    ?= schematic extracted
CACE_PARAMETERS ?=
CACE_FLAGS       = -j $(CACE_JOBS) --no-progress-bar $(if $(CACE_PARAMETERS),-p $(CACE_PARAMETERS))
SIGNOFF_LOG     ?= build/signoff/lna/spec/rf/typical/post.log

.PHONY: cace cace-schematic cace-extracted cace-fallback cace-compare datasheet

# The sources run one after the other, because CACE writes the schematic
# netlist into the same folder on every run. CACE prints its summary table
# at the width of the terminal, and COLUMNS keeps it readable in a log.
cace:
	@if [ -x "$(CACE)" ]; then \
	    for source in $(CACE_SOURCES); do \
	        $(MAKE) --no-print-directory cace-$$source || exit 1; \
	    done; \
	else \
	    echo "make cace: $(CACE) is missing, so the Tcl runner gives the figures at the sign-off corners and nothing is judged"; \
	    $(MAKE) --no-print-directory cace-fallback; \
	fi

# CACE runs the datasheet that cace/lna.yaml becomes with the values of the
# targets.
$(CACE_DATASHEET): cace/lna.yaml $(TARGETS_JSON) cace/datasheet.py lib/python/ossa_report.py
	mkdir -p $(@D)
	$(CACE_PYTHON) cace/datasheet.py cace --datasheet cace/lna.yaml --targets $(TARGETS_JSON) --output $@

cace-schematic: netlist $(CACE_DATASHEET)
	rm -rf build/cace/schematic
	COLUMNS=160 $(CACE) $(CACE_DATASHEET) -s schematic $(CACE_FLAGS) --run-path build/cace/schematic

# CACE extracts with Magic whenever its rcx or layout netlist is older than
# the GDS. The sign-off extraction is copied into both places, so that CACE
# simulates the netlist that sign-off judges and runs no extraction itself.
# No parameter here runs LVS, which is all that the layout netlist serves.
cace-extracted: netlist build/extracted/lna.spice $(CACE_DATASHEET)
	rm -rf build/cace/extracted build/cace/netlist/rcx build/cace/netlist/layout
	mkdir -p build/cace/netlist/rcx build/cace/netlist/layout
	cp build/extracted/lna.spice build/cace/netlist/rcx/lna.spice
	cp build/extracted/lna.spice build/cace/netlist/layout/lna.spice
	COLUMNS=160 $(CACE) $(CACE_DATASHEET) -s rcx $(CACE_FLAGS) --run-path build/cace/extracted

build/extracted/lna.spice: build/gds/lna.gds build/netlist/lna.spice signoff/lna.toml
	signoff extract signoff/lna.toml lna
	test -s $@

cace-fallback: netlist $(if $(filter extracted,$(CACE_SOURCES)),build/extracted/lna.spice)
	@for source in $(CACE_SOURCES); do \
	    case $$source in \
	        schematic) netlist=build/netlist/lna.spice ;; \
	        extracted) netlist=build/extracted/lna.spice ;; \
	        *) echo "make cace: unknown source $$source" >&2; exit 1 ;; \
	    esac; \
	    for bench in rf wake; do \
	        for corner in $(CORNERS); do \
	            echo "$$source $$bench $$corner"; \
	            $(TCLSH) bin/ossa bench lna $$bench --corner $$corner --netlist $$netlist \
	                --run build/runs/bench/$$source/$$bench/$$corner || exit 1; \
	        done; \
	    done; \
	done

# The last CACE run on the extracted netlist, and the typical folder of the
# last sign-off, are read and not run again.
EXTRACTED_RUN = $(lastword $(sort $(wildcard build/cace/extracted/RUN_*)))

cace-compare: $(TARGETS_JSON)
	@test -n "$(EXTRACTED_RUN)" || { echo "$@: no CACE run on the extracted netlist" >&2; exit 1; }
	$(CACE_PYTHON) cace/datasheet.py compare --run $(EXTRACTED_RUN) --signoff $(SIGNOFF_LOG) --targets $(TARGETS_JSON)

datasheet: $(TARGETS_JSON)
	@test -n "$(EXTRACTED_RUN)" || { echo "$@: no CACE run on the extracted netlist" >&2; exit 1; }
	$(CACE_PYTHON) cace/datasheet.py write --datasheet cace/lna.yaml --limits signoff/lna.limits.toml \
	    --targets $(TARGETS_JSON) \
	    --run $(EXTRACTED_RUN) --output doc/lna_datasheet.md --plots doc/lna_datasheet --command "make datasheet" \
	    --commit $$(git describe --always --dirty) --signoff $(SIGNOFF_LOG)

# ----------------------------------------------------------------------------
# Noise budget
# ----------------------------------------------------------------------------

# The budget reads the folder of the last sign-off and does not run it.
NOISE_FOLDER ?= build/signoff/lna/spec/rf/slow_hot

.PHONY: noise-budget
noise-budget:
	$(TCLSH) doc/noise_budget/noise_budget.tcl $(NOISE_FOLDER)

# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------

# Each sampled bench runs N mismatch samples at each corner of the
# specification, in a folder of its own under build/mc, with sign-off's
# fixed seeds. The corners run as parallel jobs that share the cores, each
# with the cores over the corners rounded up, so that none stays idle.
N                ?= 200
MC_BENCHES       := rf
MC_CORES         ?= $(shell env -u OMP_NUM_THREADS nproc)
MC_JOBS           = $(shell echo $$(( ($(MC_CORES) + $(words $(CORNERS)) - 1) / $(words $(CORNERS)) )))
MC_RUNS          := $(foreach bench,$(MC_BENCHES),$(CORNERS:%=mc-$(bench)-%))
MC_SIGNOFF       ?= build/signoff/lna/spec/values.csv
MC_REPORT         = $(CACE_PYTHON) doc/mc/lna_mc.py
MC_BENCH          = $(word 1,$(subst -, ,$*))
MC_CORNER         = $(word 2,$(subst -, ,$*))
MC_FOLDER         = build/mc/$(MC_BENCH)/$(MC_CORNER)
MC_COMMIT         = $(shell git describe --always --dirty)

CROSSING_CONFIG  := signoff/lna_crossings.toml
CROSSING_BENCH   := rf
CROSSING_SAMPLES := 40

.PHONY: mc crossings $(MC_RUNS)

# The histograms mark the worst of the last sign-off, so its values are
# checked before the runs start, and so is the Python that draws them.
mc: netlist gds
	@test -s $(MC_SIGNOFF) || { echo "make mc: $(MC_SIGNOFF) is missing, so run make signoff first" \
	    "or name the values file of a sign-off with MC_SIGNOFF" >&2; exit 1; }
	@test -x $(CACE_PYTHON) || { echo "make mc: $(CACE_PYTHON) is missing, .ci/install makes it" >&2; exit 1; }
	$(MAKE) --no-print-directory --output-sync=target -j$(words $(MC_RUNS)) $(MC_RUNS)
	$(MC_REPORT) mc --limits signoff/lna.limits.toml --runs build/mc --samples $(N) --signoff $(MC_SIGNOFF) \
	    --targets design/lna/targets.tcl --output doc/mc/lna_mc.md --plots doc/mc/lna_mc \
	    --command "make mc" --commit $(MC_COMMIT)

# signoff sim exits 1 when a sample misses a row as well as when a run
# fails, so status 1 is left to the report. It fails on a run without
# all its samples or its nominal figures, and counts the samples that miss.
$(MC_RUNS): mc-%:
	mkdir -p $(dir $(MC_FOLDER))
	signoff sim signoff/lna.toml $(MC_BENCH) --corner $(MC_CORNER) --samples $(N) --out $(MC_FOLDER) \
	    -j $(MC_JOBS) > $(MC_FOLDER).log 2>&1; status=$$?; cat $(MC_FOLDER).log; test $$status -le 1
	test -s $(MC_FOLDER)/spec/values.csv

# The crossings run outside CI, at the corners that the crossings
# configuration adds, in one run of signoff sim on all the cores.
crossings: netlist gds
	mkdir -p build/crossings
	corners=$$($(MC_REPORT) corners --limits signoff/lna.limits.toml --config $(CROSSING_CONFIG)) || exit 1; \
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCH) --corner $$corners --samples $(CROSSING_SAMPLES) \
	    --out build/crossings/$(CROSSING_BENCH) -j $(MC_CORES) > build/crossings/$(CROSSING_BENCH).log 2>&1; \
	    status=$$?; cat build/crossings/$(CROSSING_BENCH).log; test $$status -le 1
	test -s build/crossings/$(CROSSING_BENCH)/spec/values.csv
	$(MC_REPORT) crossings --limits signoff/lna.limits.toml --config $(CROSSING_CONFIG) --run build/crossings \
	    --samples $(CROSSING_SAMPLES) --output doc/mc/lna_crossings.md --command "make crossings" \
	    --commit $(MC_COMMIT)

clean:
	rm -rf build
