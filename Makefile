# ==============================================================================
# Makefile  Build every IBRIC view and run the sign-off
# ==============================================================================

CELLS   := TERM50 BIASMIR TXDRV_X1 RXAMP C2S RXLATCH RXMSFF
# RXMSFF_M, the master latch inside RXMSFF, is drawn before it and is no
# library cell.
LAYOUTS := ibric_template TERM50 BIASMIR TXDRV_X1 RXAMP C2S RXLATCH RXMSFF_M RXMSFF

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF    := signoff run signoff/ibric.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

export PDK_ROOT

.PHONY: all setup views gds lef extract block block-checks site-check row-check currents currents-update signoff test own-tests datasheet mag lef-update clean

# ------------------------------------------------------------------------------
# Top targets
# ------------------------------------------------------------------------------

all: setup views
	$(SIGNOFF)

# views with the routed block, then the static currents, the sign-off, the
# block's current-density and IR-drop checks, the cells' strap-site and
# line-pin check, the stacked-row check and the own tests, which run even when
# the sign-off fails and read its bench runs for the hand checks; each step's
# wall time is printed for the README's CI table
test: setup
	@status=0; \
	t=$$(date +%s); $(MAKE) --no-print-directory views || exit 1; \
	echo "time views $$(( $$(date +%s) - t )) s"; \
	t=$$(date +%s); $(MAKE) --no-print-directory currents || status=1; \
	echo "time currents $$(( $$(date +%s) - t )) s"; \
	t=$$(date +%s); $(SIGNOFF) || status=1; \
	echo "time signoff $$(( $$(date +%s) - t )) s"; \
	t=$$(date +%s); $(MAKE) --no-print-directory block-checks || status=1; \
	echo "time block-checks $$(( $$(date +%s) - t )) s"; \
	t=$$(date +%s); $(MAKE) --no-print-directory site-check || status=1; \
	echo "time site-check $$(( $$(date +%s) - t )) s"; \
	t=$$(date +%s); $(MAKE) --no-print-directory row-check || status=1; \
	echo "time row-check $$(( $$(date +%s) - t )) s"; \
	t=$$(date +%s); tclsh tests/all.tcl || status=1; \
	echo "time own-tests $$(( $$(date +%s) - t )) s"; \
	exit $$status

setup:
	bash scripts/setup.sh

own-tests: views
	tclsh tests/all.tcl

# The run is named by the commit and the date of its values file. A tree with
# changes to tracked files at the time of this target is named as such.
datasheet:
	@commit=$$(git rev-parse --short HEAD) && day=$$(date -r build/signoff/ibric/spec/values.csv +%F) || exit 1; \
	where="of commit $$commit"; \
	test -z "$$(git status --porcelain --untracked-files=no)" || where="on the working tree of commit $$commit"; \
	tclsh char/datasheet.tcl --run "sign-off run $$where, $$day"

views: gds lef extract block

# ------------------------------------------------------------------------------
# Layout, redrawn from its scripts only on request
# ------------------------------------------------------------------------------

mag:
	@mkdir -p build/draw
	for cell in $(LAYOUTS); do \
	    $(MAGIC) scripts/draw_$$cell.tcl < /dev/null > build/draw/$$cell.log 2>&1; \
	    grep -q '^drc count: 0$$' build/draw/$$cell.log || { cat build/draw/$$cell.log; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# GDS, with EXTBlock added over every rppd
# ------------------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: mag/%.mag scripts/gds.tcl scripts/add_extblock.py
	@mkdir -p build/gds
	rm -f $@
	CELL=$* OUT=$@ $(MAGIC) scripts/gds.tcl < /dev/null > build/gds/$*.log 2>&1
	test -s $@
	$(PYTHON_EXE) scripts/add_extblock.py $@

# ------------------------------------------------------------------------------
# LEF, built here and compared by the sign-off with the committed lef/
# ------------------------------------------------------------------------------

lef: $(LEF)

# RXMSFF holds RXMSFF_M, its master latch, and RXLATCH, its slave.
build/gds/RXMSFF.gds build/lef/RXMSFF.lef: mag/RXMSFF_M.mag mag/RXLATCH.mag

build/lef/%.lef: mag/%.mag scripts/lef.tcl
	@mkdir -p build/lef
	rm -f $@
	CELL=$* OUT=$@ $(MAGIC) scripts/lef.tcl < /dev/null > build/lef/$*.log 2>&1
	test -s $@

lef-update: lef
	cp $(LEF) lef/

# ------------------------------------------------------------------------------
# Extracted netlists for the benches
# ------------------------------------------------------------------------------

extract: $(GDS)
	signoff extract signoff/ibric.toml

# ------------------------------------------------------------------------------
# Static currents at tt and ff from the extracted netlists
# ------------------------------------------------------------------------------

# The runs read build/extracted as it stands, so `make extract` comes first.
currents:
	tclsh char/currents.tcl --corner tt --out build/currents
	tclsh char/currents.tcl --corner ff --out build/currents

currents-update: currents
	cp build/currents/currents_tt.txt build/currents/currents_ff.txt flow/

# ------------------------------------------------------------------------------
# Routed block, placed and routed by ORFS in build/block
# ------------------------------------------------------------------------------

FLOW_HOME  ?= /opt/orfs/flow
BLOCK_WORK := $(CURDIR)/build/block
BLOCK_RUN  := $(BLOCK_WORK)/results/ihp-sg13g2/ibric_r1/base

# Every run starts afresh, so that no stage of an earlier one is reused.
block: $(GDS)
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	tclsh flow/abstract.tcl $(BLOCK_WORK)/lef $(CELLS:%=lef/%.lef)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) finish \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(BLOCK_WORK) \
	    IBRIC_CELLS="$(CELLS)" NUM_CORES=$$(nproc) > $(BLOCK_WORK)/flow.out 2>&1 \
	    || { tail -40 $(BLOCK_WORK)/flow.out; exit 1; }
	cp $(BLOCK_RUN)/6_final.odb $(BLOCK_RUN)/6_final.gds $(BLOCK_WORK)/
	BLOCK_ODB=$(BLOCK_WORK)/6_final.odb openroad -no_init -exit flow/report.tcl \
	    > $(BLOCK_WORK)/report.txt 2>&1 || { cat $(BLOCK_WORK)/report.txt; exit 1; }

# ------------------------------------------------------------------------------
# Current density and IR drop of the routed block
# ------------------------------------------------------------------------------

BLOCK_ODB   ?= build/block/6_final.odb
CURRENTS_TT ?= flow/currents_tt.txt
CURRENTS_FF ?= flow/currents_ff.txt

block-checks:
	rm -rf build/block_checks
	mkdir -p build/block_checks
	ODB=$(BLOCK_ODB) OUT=build/block_checks CURRENTS=$(CURRENTS_TT) \
	    openroad -exit -no_init flow/block_dump.tcl \
	    > build/block_checks/dump.log 2>&1 || { cat build/block_checks/dump.log; exit 1; }
	@tclsh flow/block_checks.tcl --dir build/block_checks --currents $(CURRENTS_TT) \
	    --currents-ff $(CURRENTS_FF) --pending signoff/pending > build/block_checks/report.txt; \
	status=$$?; cat build/block_checks/report.txt; exit $$status

# ------------------------------------------------------------------------------
# Strap sites and line pins of the committed LEF
# ------------------------------------------------------------------------------

site-check:
	tclsh scripts/check_sites.tcl --ff $(CURRENTS_FF) --tt $(CURRENTS_TT) \
	    --doc doc/template.rst --pending signoff/pending lef/*.lef

# ------------------------------------------------------------------------------
# Metal spacing between the cells of stacked rows
# ------------------------------------------------------------------------------

KIT_RULES   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json
CELL_HEIGHT := 7.56

row-check: $(GDS)
	$(PYTHON_EXE) scripts/check_rows.py --rules $(KIT_RULES) --height $(CELL_HEIGHT) $(GDS)

clean:
	rm -rf build
