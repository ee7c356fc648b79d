# Cairn library build

CELLS := cairn_tspclath_1
BUILD := build
TOOL := $(BUILD)/tool/cairn
JOBS ?= 2

.PHONY: all tool test-tool layout lef signoff pending check clean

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

# Layout and LEF of every cell
layout: tool
	@mkdir -p $(BUILD)/grid $(BUILD)/gds $(BUILD)/lef
	$(TOOL) site -o $(BUILD)/lef/cairn_site.lef
	@set -e; for cell in $(CELLS); do \
	  echo "layout: $$cell"; \
	  $(TOOL) place cells/tspc_lath.sym -o $(BUILD)/grid/$$cell.grid; \
	  $(TOOL) route $(BUILD)/grid/$$cell.grid --layers Metal1,Metal2 \
	    -o $(BUILD)/gds/$$cell.gds --lef $(BUILD)/lef/$$cell.lef; \
	done

# Committed LEF, renewed from the build
lef: layout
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

check:
	$(call STAGE,1: tool and unit tests,test-tool)
	$(call STAGE,2: cairn_tspclath_1 layout,layout)
	$(call STAGE,6: sign-off,signoff)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
