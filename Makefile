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

# The platform's gcd with the flip-flop named. A Cairn flip-flop's build goes to
# build/gcd, which sign-off judges, and a kit flip-flop's to build/gcd_kit. The
# Metal2 clearance check fails a block without a Cairn cell, so the kit build
# runs without it.
FLOP ?=
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
GCD = $(BUILD)/$(if $(filter cairn_%,$(FLOP)),gcd,gcd_kit)
GCD_RESULTS = $(GCD)/results/ihp-sg13g2/gcd/base
GCD_FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/gcd.mk \
	WORK_HOME=$(CURDIR)/$(GCD) NUM_CORES=$(JOBS) CAIRN_FLOP=$(FLOP) \
	$(if $(filter cairn_%,$(FLOP)),,POST_DETAIL_PLACE_TCL= POST_CTS_TCL=)
CHARACTERISED ?= block/kit/$(FLOP)
GCD_TIMING_COMMAND = make gcd-timing FLOP=$(FLOP)$(if $(filter command line,$(origin CHARACTERISED)), CHARACTERISED=$(CHARACTERISED))

STICKS := $(wildcard cells/*.sym)
CELL_NAMES = $(foreach stick,$(STICKS),$(shell awk '$$1 == "cell" { print $$2; exit }' $(stick)))
ACCESS = $(PYTHON) access/fixtures.py

.PHONY: all tool test-tool test-python test-block test-access layout cells fixtures lvs drc pex lef lib check-lib \
	views datasheets block flop-named gcd gcd-timing gcd-report signoff signoff-gcd pending test clean search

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
# delay, one hold entry and the leakage of every state of each latch and of the flip-flop, and each latch's
# CLK to Q at ff and its largest CLK slew. Then the setup and hold that OpenSTA reads between the constraint
# slews at tt, ss and ff, tried by the characteriser's rule.
check-lib:
	CAIRN_JOBS=$(JOBS) $(PYTHON) -m unittest char/tests/simulation_clk_to_q.py char/tests/simulation_figures.py \
	  char/tests/simulation_constraints.py -v

# Committed Liberty, storage report and Verilog, renewed from the build
views:
	cp $(BUILD)/lib/*.lib $(BUILD)/lib/*.storage.md lib/
	cp $(BUILD)/verilog/*.v verilog/

# Datasheets from the committed Liberty files. A flip-flop's also sets it beside the kit's sg13g2_dfrbpq_1
# as make kit-lib characterises it, from block/kit/.
datasheets:
	@set -e; flip_flops=$$($(PYTHON) block/liberty.py flip-flops lib/cairn_mos_tt.lib); \
	for recipe in $(RECIPES); do \
	  cell=$$(basename $$recipe .toml); characterised=""; \
	  if echo "$$flip_flops" | grep -qx "$$cell"; then \
	    characterised="$(foreach corner,tt ss ff,--characterised $(corner)=block/kit/$(KIT_CELL)_mos_$(corner).lib)"; fi; \
	  $(PYTHON) char/datasheet.py --cell $$cell --corner tt=lib/cairn_mos_tt.lib --corner ss=lib/cairn_mos_ss.lib \
	    --corner ff=lib/cairn_mos_ff.lib $$characterised --command "make lib" --commit $$(git rev-parse --short HEAD) \
	    -o doc/datasheets/$$cell.md; \
	  echo "datasheets: wrote doc/datasheets/$$cell.md"; \
	done

# The routed block from clean, timed by OpenSTA at tt, ss and ff
block: layout
	rm -rf $(BLOCK)
	$(BLOCK_FLOW)
	CAIRN_TIMING_PENDING=$(CURDIR)/signoff/pending CAIRN_HOME=$(CURDIR) CAIRN_TIMING_DB=$(BLOCK_RESULTS)/6_final.odb CAIRN_TIMING_SDC=$(BLOCK_RESULTS)/6_final.sdc \
	  CAIRN_TIMING_SPEF=$(BLOCK_RESULTS)/6_final.spef CAIRN_TIMING_OUT=$(BLOCK)/timing \
	  CAIRN_TIMING_RUN="Made by make block at commit $$(git describe --always --dirty)." \
	  openroad -no_init -no_splash -exit block/timing.tcl

# The flip-flop named, checked before a build folder is emptied
flop-named:
	@if [ -z "$(FLOP)" ]; then echo "gcd: name the flip-flop, as in make gcd FLOP=cairn_tspcdff_1"; exit 1; fi
	@$(PYTHON) block/liberty.py flip-flops $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	  lib/cairn_mos_tt.lib | grep -qx '$(FLOP)' || { echo "gcd: $(FLOP) is no flip-flop of the kit's or Cairn's Liberty"; exit 1; }

# gcd from clean, its registers checked after synthesis, then timed and powered
gcd: flop-named layout
	rm -rf $(GCD)
	$(if $(filter cairn_%,$(FLOP)),,@echo "gcd: $(FLOP) is the kit's, and the block holds no Cairn cell, so the Metal2 clearance check is not run")
	$(GCD_FLOW)
	@echo "make gcd FLOP=$(FLOP) at commit $$(git describe --always --dirty)" > $(GCD)/flow_run.txt
	@$(MAKE) --no-print-directory gcd-timing FLOP=$(FLOP) GCD_TIMED_BY_FLOW=1

# The last gcd build of the flip-flop named, timed and powered. A kit flip-flop's
# build is timed again with the flip-flop's Liberty from CHARACTERISED_mos_tt.lib,
# _mos_ss.lib and _mos_ff.lib in place of the kit's. Negative slack in either
# timing fails the goal once both have run.
gcd-timing: flop-named
	@if [ ! -f $(GCD)/flow_run.txt ]; then echo "gcd-timing: $(GCD) holds no finished build; run make gcd FLOP=$(FLOP)"; exit 1; fi
	@set -e; status=0; commit=$$(git describe --always --dirty); \
	flow=$$(cat $(GCD)/flow_run.txt); \
	case "$$flow" in "make gcd FLOP=$(FLOP) "*) ;; \
	  *) echo "gcd-timing: $(GCD) was made by $$flow, not for $(FLOP)"; exit 1;; esac; \
	if [ -n "$(GCD_TIMED_BY_FLOW)" ]; then run="Made by $$flow."; \
	else run="Timed by $(GCD_TIMING_COMMAND) at commit $$commit, on the build of $$flow."; fi; \
	echo "gcd: timing with the kit's Liberty and Cairn's"; \
	CAIRN_TIMING_PENDING=$(CURDIR)/signoff/pending CAIRN_HOME=$(CURDIR) CAIRN_TIMING_DB=$(GCD_RESULTS)/6_final.odb CAIRN_TIMING_SDC=$(GCD_RESULTS)/6_final.sdc \
	  CAIRN_TIMING_SPEF=$(GCD_RESULTS)/6_final.spef CAIRN_TIMING_OUT=$(GCD)/timing CAIRN_TIMING_RUN="$$run" \
	  openroad -no_init -no_splash -exit block/timing.tcl || status=1; \
	case "$(FLOP)" in cairn_*) exit $$status;; esac; \
	echo "gcd: timing with $(FLOP) from $(CHARACTERISED)_mos_tt.lib, _mos_ss.lib and _mos_ff.lib"; \
	liberty=""; \
	for corner in tt:typ_1p20V_25C ss:slow_1p08V_125C ff:fast_1p32V_m40C; do \
	  name=$${corner%%:*}; kit=$(KIT_LIBERTY)/sg13g2_stdcell_$${corner#*:}.lib; \
	  copy=$(GCD)/liberty/sg13g2_stdcell_$${corner#*:}_without_$(FLOP).lib; \
	  own=$(CHARACTERISED)_mos_$$name.lib; \
	  if [ ! -f "$$own" ]; then echo "gcd: $$own does not exist, so the second timing cannot run"; exit 1; fi; \
	  $(PYTHON) block/liberty.py without --cell $(FLOP) $$kit -o $$copy; \
	  liberty="$$liberty $$name {$$copy $$(realpath $$own) $(CURDIR)/lib/cairn_mos_$$name.lib}"; \
	done; \
	source="$(FLOP) from $(CHARACTERISED)_mos_CORNER.lib"; \
	if [ -n "$(GCD_TIMED_BY_FLOW)" ]; then run="Made by $$flow, with $$source."; \
	else run="Timed by $(GCD_TIMING_COMMAND) at commit $$commit, with $$source, on the build of $$flow."; fi; \
	CAIRN_TIMING_PENDING=$(CURDIR)/signoff/pending CAIRN_HOME=$(CURDIR) CAIRN_TIMING_DB=$(GCD_RESULTS)/6_final.odb CAIRN_TIMING_SDC=$(GCD_RESULTS)/6_final.sdc \
	  CAIRN_TIMING_SPEF=$(GCD_RESULTS)/6_final.spef CAIRN_TIMING_OUT=$(GCD)/timing_characterised \
	  CAIRN_TIMING_LIBERTY="$$liberty" CAIRN_TIMING_RUN="$$run" \
	  openroad -no_init -no_splash -exit block/timing.tcl || status=1; \
	exit $$status

# The comparison of the gcd builds, from their timing reports
gcd-report:
	$(PYTHON) block/gcd_report.py --cairn $(BUILD)/gcd/timing/timing.md --kit $(BUILD)/gcd_kit/timing/timing.md \
	  --characterised $(BUILD)/gcd_kit/timing_characterised/timing.md -o block/gcd.md

signoff:
	signoff run signoff/cairn.toml

signoff-gcd:
	signoff run signoff/cairn.toml -D block=gcd --only routed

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
	$(call STAGE,3: gcd with cairn_tspcdff_1,gcd FLOP=cairn_tspcdff_1)
	$(call STAGE,6: sign-off,signoff)
	$(call STAGE,6: sign-off of the gcd block,signoff-gcd)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
