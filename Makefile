# ZoneGridSynth: `make` builds zgs, the cells and their views; `make test` runs the tests.
SHELL := /bin/bash
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
JOBS ?= $(shell nproc)
CORNERS := typ_1p20V_25C slow_1p08V_125C

CELLS := $(basename $(notdir $(wildcard cells/*.cdl)))
CMAKE_DIR ?= build/cmake
ZGS := $(CMAKE_DIR)/zgs
GDS := $(CELLS:%=build/gds/%.gds)
LIBS := $(CORNERS:%=build/lib/zgs_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

# Router cases, each named by its folder and file (tests/cases/stress/nand4.cdl is stress_nand4). They
# are built in a folder of their own to keep them out of build/lef, which update-views copies into lef/
# and signoff's rebuilt check holds equal to it.
CASE_DIRS := stress notch compact drive
CASES := $(foreach dir,$(CASE_DIRS),$(patsubst tests/cases/$(dir)/%.cdl,$(dir)_%,$(wildcard tests/cases/$(dir)/*.cdl)))
CASE_OUT := build/cases
CASE_VIEWS := $(CASES:%=$(CASE_OUT)/gds/%.gds) $(CASES:%=$(CASE_OUT)/lef/%.lef)

.PHONY: all setup zgs cells views cases update-views test test-cpp test-py signoff clean
.DELETE_ON_ERROR:

all: cells views

setup: build/.setup
build/.setup: .ci/setup
	bash .ci/setup
	@mkdir -p build && touch $@

zgs: $(ZGS)
$(ZGS): build/.setup CMakeLists.txt $(wildcard src/*/*.cpp src/*/*.hpp src/main.cpp tests/cpp/*.cpp)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build $(CMAKE_DIR) -j$(JOBS) --target zgs

cells: $(GDS)
build/gds/%.gds: cells/%.cdl $(ZGS)
	$(ZGS) $< --kit $(KIT) --out build

cases: $(CASE_VIEWS)
$(CASE_OUT)/gds/stress_%.gds $(CASE_OUT)/lef/stress_%.lef: tests/cases/stress/%.cdl $(ZGS)
	$(ZGS) $< --cell stress_$* --kit $(KIT) --out $(CASE_OUT)
$(CASE_OUT)/gds/notch_%.gds $(CASE_OUT)/lef/notch_%.lef: tests/cases/notch/%.cdl $(ZGS)
	$(ZGS) $< --cell notch_$* --kit $(KIT) --out $(CASE_OUT)
$(CASE_OUT)/gds/compact_%.gds $(CASE_OUT)/lef/compact_%.lef: tests/cases/compact/%.cdl $(ZGS)
	$(ZGS) $< --cell compact_$* --kit $(KIT) --out $(CASE_OUT)
$(CASE_OUT)/gds/drive_%.gds $(CASE_OUT)/lef/drive_%.lef: tests/cases/drive/%.cdl $(ZGS)
	$(ZGS) $< --cell drive_$* --kit $(KIT) --out $(CASE_OUT)

views: $(LIBS) $(VERILOG)
$(LIBS) $(VERILOG) &: char/views.py char/cells.toml $(GDS)
	$(PYTHON) char/views.py --lef-dir build/lef --cdl-dir cells build

# the committed views, which signoff's rebuilt check holds equal to build/
update-views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

test: all test-cpp test-py

test-cpp: $(ZGS)
	cmake --build $(CMAKE_DIR) -j$(JOBS)
	cd $(CMAKE_DIR) && ctest --output-on-failure

test-py: all
	$(PYTHON) -m pytest -q tests/py

signoff: all
	signoff run signoff/zgs.toml

clean:
	rm -rf build
