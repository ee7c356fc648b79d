# Cairn library build

BUILD := build
TOOL := $(BUILD)/tool/cairn
JOBS ?= 2
CORNERS ?= mos_tt mos_ss mos_ff
PYTHON ?= python3
RECIPES := $(wildcard char/cells/*.toml)
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
BLOCK := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK)/results/ihp-sg13g2/cairn_block/base
BLOCK_FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(JOBS)

STICKS := $(wildcard cells/*.sym)
CELL_NAMES = $(foreach stick,$(STICKS),$(shell awk '$$1 == "cell" { print $$2; exit }' $(stick)))
ACCESS = $(PYTHON) access/fixtures.py

.PHONY: all tool test-tool test-python test-block test-access layout cells fixtures lvs drc pex lef lib check-lib \
	views datasheets block signoff pending test clean search

# Goals run one at a time in the order typed, so that make cells lvs drc pex
# checks the cells it has just built. JOBS sets the compiler's parallelism.
.NOTPARALLEL:

all: layout

# cairn tool and its unit tests
# A build folder configured from another checkout (a copy made for a planted fault)
# would compile that checkout's sources, so it is configured afresh.
tool:
	@if [ -f $(BUILD)/tool/CMakeCache.txt ] && \
	    ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/tool' $(BUILD)/tool/CMakeCache.txt; then \
	  echo "tool: build folder belongs to another checkout, configuring afresh"; rm -rf $(BUILD)/tool; fi
	@cmake -S tool -B $(BUILD)/tool -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/tool -j $(JOBS) --target cairn

test-tool: tool
	cmake --build $(BUILD)/tool -j $(JOBS) --target cairn_tests
	$(BUILD)/tool/cairn_tests --log_level=test_suite --color_output=false

# Characteriser, Verilog and datasheet unit tests
test-python:
	$(PYTHON) -m unittest discover -s char/tests -p 'test_*.py' -v

# Block check and timing report tests
test-block:
	$(PYTHON) -m unittest discover -s block/tests -p 'test_*.py' -v

# Pin-access and abutment fixture tests, and the stick search's
test-access:
	$(PYTHON) -m unittest discover -s access/tests -p 'test_*.py' -v

# Every cell rebuilt from its stick, cells/STICK.sym, under the name on the stick's cell line
layout: tool
	@mkdir -p $(BUILD)/grid $(BUILD)/gds $(BUILD)/lef
	$(TOOL) site -o $(BUILD)/lef/cairn_site.lef
	@set -e; for stick in cells/*.sym; do \
	  if [ ! -f "$$stick" ]; then echo "cells: no stick in cells/"; exit 1; fi; \
	  cell=$$(awk '$$1 == "cell" { print $$2; exit }' "$$stick"); \
	  if [ -z "$$cell" ]; then echo "cells: $$stick has no cell line"; exit 1; fi; \
	  echo "cells: $$cell from $$stick"; \
	  $(TOOL) place "$$stick" -o $(BUILD)/grid/$$cell.grid; \
	  $(TOOL) route $(BUILD)/grid/$$cell.grid --layers Metal1,Metal2 \
	    -o $(BUILD)/gds/$$cell.gds --lef $(BUILD)/lef/$$cell.lef; \
	done

# Every cell rebuilt, each pin-access report held to its LEF and this OpenROAD, and the abutment fixture
cells: layout
	@set -e; for cell in $(CELL_NAMES); do \
	  $(ACCESS) stale --cell $$cell --lef $(BUILD)/lef/$$cell.lef --report doc/pin_access/$$cell.md; \
	done
	@set -e; for cell in $(CELL_NAMES); do \
	  $(ACCESS) abutment --cell $$cell --lef $(BUILD)/lef/$$cell.lef --lef $(BUILD)/lef/cairn_site.lef \
	    --work $(BUILD)/abutment/$$cell --threads $(JOBS); \
	done

# The pin-access fixture of every cell whose LEF or OpenROAD differs from what its report names
fixtures: layout
	@set -e; for cell in $(CELL_NAMES); do \
	  $(ACCESS) pin-access --if-changed --cell $$cell --lef $(BUILD)/lef/$$cell.lef --lef $(BUILD)/lef/cairn_site.lef \
	    --report doc/pin_access/$$cell.md --work $(BUILD)/pin_access/$$cell --threads $(JOBS); \
	done

# A cell's rows, pin places and width searched from its stick's devices lines, and the first
# candidate that routes and passes both fixtures written back to the stick
CELL ?=
LIMIT ?= 200
FROM ?=
TO ?=
search: tool
	@if [ -z "$(CELL)" ]; then echo "search: name the cell, as in make search CELL=cairn_tspclatl_1"; exit 1; fi
	@stick=$$(awk '$$1 == "cell" && $$2 == "$(CELL)" { print FILENAME; exit }' cells/*.sym); \
	if [ -z "$$stick" ]; then echo "search: no stick in cells/ draws $(CELL)"; exit 1; fi; \
	$(PYTHON) access/search.py --stick $$stick --cairn $(TOOL) --work $(BUILD)/search/$(CELL) \
	  --report doc/pin_access/$(CELL).md --limit $(LIMIT) $(if $(FROM),--least $(FROM)) $(if $(TO),--most $(TO)) \
	  --threads $(JOBS) --jobs $(JOBS)

# Sign-off's checks of the built cells
lvs:
	signoff run signoff/cairn.toml --only lvs

drc:
	signoff run signoff/cairn.toml --only drc

pex:
	signoff extract signoff/cairn.toml

# Committed LEF, renewed from the build
lef: layout
	cp $(BUILD)/lef/*.lef lef/

# Liberty at the corners named, and Verilog with its delays from mos_tt
lib: layout pex
	$(PYTHON) char/characterise.py --recipes $(RECIPES) --corners $(CORNERS) --jobs $(JOBS) \
	  --netlists $(BUILD)/extracted --lefs $(BUILD)/lef --out $(BUILD)/lib --work $(BUILD)/char
	@set -e; if echo " $(CORNERS) " | grep -q " mos_tt "; then \
	  for recipe in $(RECIPES); do \
	    cell=$$(basename $$recipe .toml); \
	    $(PYTHON) char/verilog.py --liberty $(BUILD)/lib/cairn_mos_tt.lib --cell $$cell --recipe $$recipe -o $(BUILD)/verilog/$$cell.v; \
	    echo "lib: wrote $(BUILD)/verilog/$$cell.v"; \
	  done; \
	else echo "lib: Verilog takes its delays from mos_tt, which was not characterised, so it was not rebuilt"; fi

# The kit's sg13g2_dfrbpq_1, extracted from the kit's GDS as sign-off extracts Cairn's cells and characterised
# at tt, ss and ff, for the gcd comparison only. It runs outside CI. Its Liberty goes to block/kit/, not lib/.
KIT_CELL := sg13g2_dfrbpq_1
KIT_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_BUILD := $(BUILD)/kit
.PHONY: kit-lib
kit-lib:
	rm -rf $(KIT_BUILD)
	@mkdir -p $(KIT_BUILD)/extract block/kit
	@cd $(KIT_BUILD)/extract && CAIRN_KIT_GDS=$(KIT_STDCELL)/gds/sg13g2_stdcell.gds CAIRN_KIT_CELL=$(KIT_CELL) \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/char/kit/extract.tcl \
	  > extract.log 2>&1; status=$$?; grep '^extract:' extract.log; exit $$status
	$(PYTHON) char/kit/netlist.py --extracted $(KIT_BUILD)/extract/$(KIT_CELL).spice \
	  --schematic $(KIT_STDCELL)/spice/sg13g2_stdcell.spice --cell $(KIT_CELL) -o $(KIT_BUILD)/extracted/$(KIT_CELL).spice
	$(PYTHON) char/characterise.py --recipes char/kit/$(KIT_CELL).toml --corners mos_tt mos_ss mos_ff --jobs $(JOBS) \
	  --netlists $(KIT_BUILD)/extracted --out $(KIT_BUILD)/lib --work $(KIT_BUILD)/char --library $(KIT_CELL) --command "make kit-lib"
	cp $(foreach corner,tt ss ff,$(KIT_BUILD)/lib/$(KIT_CELL)_mos_$(corner).lib) block/kit/

# Figures of the committed tt Liberty against decks written apart from the characteriser: one CLK to Q
# delay, one hold entry and the leakage of every state of each latch and of the flip-flop
check-lib:
	$(PYTHON) -m unittest char/tests/simulation_clk_to_q.py char/tests/simulation_figures.py -v

# Committed Liberty, storage report and Verilog, renewed from the build
views:
	cp $(BUILD)/lib/*.lib $(BUILD)/lib/*.storage.md lib/
	cp $(BUILD)/verilog/*.v verilog/

# Datasheets from the committed Liberty files
datasheets:
	@set -e; for recipe in $(RECIPES); do \
	  cell=$$(basename $$recipe .toml); \
	  $(PYTHON) char/datasheet.py --cell $$cell --corner tt=lib/cairn_mos_tt.lib --corner ss=lib/cairn_mos_ss.lib \
	    --corner ff=lib/cairn_mos_ff.lib --command "make lib" --commit $$(git rev-parse --short HEAD) -o doc/datasheets/$$cell.md; \
	  echo "datasheets: wrote doc/datasheets/$$cell.md"; \
	done

# The routed block from clean, timed by OpenSTA at tt, ss and ff
block: layout
	rm -rf $(BLOCK)
	$(BLOCK_FLOW)
	CAIRN_HOME=$(CURDIR) CAIRN_TIMING_DB=$(BLOCK_RESULTS)/6_final.odb CAIRN_TIMING_SDC=$(BLOCK_RESULTS)/6_final.sdc \
	  CAIRN_TIMING_SPEF=$(BLOCK_RESULTS)/6_final.spef CAIRN_TIMING_OUT=$(BLOCK)/timing \
	  CAIRN_TIMING_RUN="Made by make block at commit $$(git rev-parse --short HEAD)." \
	  openroad -no_init -no_splash -exit block/timing.tcl

signoff:
	signoff run signoff/cairn.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The test command: every stage in order, with its wall time
STAGE = @start=$$(date +%s); echo "== stage $(1)"; \
	$(MAKE) --no-print-directory $(2) || exit 1; \
	echo "== stage $(1) took $$(( $$(date +%s) - start )) s"

test:
	$(call STAGE,1: tool and unit tests,test-tool)
	$(call STAGE,1: characteriser unit tests,test-python)
	$(call STAGE,1: block check tests,test-block)
	$(call STAGE,1: pin-access and abutment fixture tests,test-access)
	$(call STAGE,2: layout and abutment of every cell,cells)
	@for report in doc/pin_access/*.md; do echo "== $$report"; cat "$$report"; done
	$(call STAGE,2: characterisation of every cell,lib)
	$(call STAGE,2: second simulations of Liberty figures,check-lib)
	$(call STAGE,3: routed block,block)
	$(call STAGE,6: sign-off,signoff)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
