# Cairn library build

BUILD := build
TOOL := $(BUILD)/tool/cairn
JOBS ?= 2

.PHONY: all tool test-tool cells lvs drc pex lef signoff pending test clean

# Goals run one at a time in the order typed, so that make cells lvs drc pex
# checks the cells it has just built. JOBS sets the compiler's parallelism.
.NOTPARALLEL:

all: cells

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

# Every cell rebuilt from its stick, cells/STICK.sym, under the name on the stick's cell line
cells: tool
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

# Sign-off's checks of the built cells
lvs:
	signoff run signoff/cairn.toml --only lvs

drc:
	signoff run signoff/cairn.toml --only drc

pex:
	signoff extract signoff/cairn.toml

# Committed LEF, renewed from the build
lef: cells
	cp $(BUILD)/lef/*.lef lef/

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
	$(call STAGE,2: layout of every cell,cells)
	$(call STAGE,6: sign-off,signoff)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
