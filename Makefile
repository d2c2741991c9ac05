# ZoneGridSynth: `make` builds zgs, the cells and their views; `make test` runs the tests.
SHELL := /bin/bash
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
JOBS ?= $(shell nproc)
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

CELLS := $(basename $(notdir $(wildcard cells/*.cdl)))
CMAKE_DIR ?= build/cmake
ZGS := $(CMAKE_DIR)/zgs
GDS := $(CELLS:%=build/gds/%.gds)
LIBS := $(CORNERS:%=build/lib/zgs_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHAR_DIR := build/char
FIGURES := $(foreach corner,$(CORNERS),$(CELLS:%=$(CHAR_DIR)/$(corner)/%.json))
WINDOWS := $(foreach corner,$(CORNERS),$(CELLS:%=$(CHAR_DIR)/$(corner)/%.window.json))

# Router cases, each named by its folder and file (tests/cases/stress/nand4.cdl is stress_nand4). They
# are built in a folder of their own to keep them out of build/lef, which update-views copies into lef/
# and signoff's rebuilt check holds equal to it.
CASE_DIRS := stress notch compact drive fingers2
CASES := $(foreach dir,$(CASE_DIRS),$(patsubst tests/cases/$(dir)/%.cdl,$(dir)_%,$(wildcard tests/cases/$(dir)/*.cdl)))
CASE_OUT := build/cases
# A case named in its folder's misses.txt is asked for by its record, which zgs writes whether or not the
# case routes, so that a listed miss is not built again on every run.
LISTED := $(filter $(CASES),$(foreach dir,$(CASE_DIRS),$(shell grep -v '^\#' tests/cases/$(dir)/misses.txt 2>/dev/null)))
CASE_VIEWS := $(foreach case,$(filter-out $(LISTED),$(CASES)),$(CASE_OUT)/gds/$(case).gds $(CASE_OUT)/lef/$(case).lef) \
    $(LISTED:%=$(CASE_OUT)/reports/%.txt)

.PHONY: all setup zgs cells characterise views cases extracted update-views update-lef rewrite-views datasheets \
    window-check test test-cpp test-py signoff clean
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

# Each case also leaves its completion record and its zgs output (with --verbose, the gate columns of
# both rows) in $(CASE_OUT)/reports, which the tests read. The files of an earlier build are removed
# first, so that every view and record found there comes from this build. A case named in its folder's
# misses.txt that does not route leaves only its record and output, and make goes on; the case's test
# stands as an expected failure.
define case_recipe
	@mkdir -p $(CASE_OUT)/reports
	@rm -f $(CASE_OUT)/gds/$(1)_$$*.gds $(CASE_OUT)/lef/$(1)_$$*.lef $(CASE_OUT)/pins/$(1)_$$*.txt \
	    $(CASE_OUT)/reports/$(1)_$$*.txt $(CASE_OUT)/reports/$(1)_$$*.out
	$(ZGS) $$< --cell $(1)_$$* --kit $(KIT) --out $(CASE_OUT) --report $(CASE_OUT)/reports/$(1)_$$*.txt \
	    --verbose 2> $(CASE_OUT)/reports/$(1)_$$*.out || { tail -n 1 $(CASE_OUT)/reports/$(1)_$$*.out >&2; \
	    if grep -qx '$(1)_$$*' tests/cases/$(1)/misses.txt 2>/dev/null && [ -s $(CASE_OUT)/reports/$(1)_$$*.txt ]; \
	    then echo "$(1)_$$*: listed miss in tests/cases/$(1)/misses.txt" >&2; \
	    else cat $(CASE_OUT)/reports/$(1)_$$*.out >&2; exit 1; fi; }
endef

define case_rule
$(CASE_OUT)/gds/$(1)_%.gds $(CASE_OUT)/lef/$(1)_%.lef: tests/cases/$(1)/%.cdl $(ZGS)
$(call case_recipe,$(1))

$(CASE_OUT)/reports/$(1)_%.txt: tests/cases/$(1)/%.cdl $(ZGS)
$(call case_recipe,$(1))
endef
$(foreach dir,$(CASE_DIRS),$(eval $(call case_rule,$(dir))))

# One characteriser per cell and corner, whose two ngspice processes (probe, then tables) run one after the
# other with one thread each, and one input window search, so make -j shares the cores. The figures of a cell are taken on the netlists
# that signoff extracts, with the cell's signoff fixture.
characterise: $(FIGURES) $(WINDOWS)
$(CHAR_DIR)/%.json: build/extracted/.made char/characterise.py char/arcs.py char/deck.py char/measure.py \
    char/cells.toml benches/waveforms.py benches/run_study.py signoff/zgs.toml signoff/zgs.limits.toml
	$(PYTHON) char/characterise.py $(*F) --corner $(*D) --out $(CHAR_DIR) >/dev/null

# The input window of each cell and corner: one ngspice process in pipe mode, steered by a search per
# constraint. A cell without a window gets an empty list.
$(CHAR_DIR)/%.window.json: build/extracted/.made char/window.py char/characterise.py char/arcs.py char/deck.py \
    char/cells.toml benches/keepers.py benches/waveforms.py benches/run_study.py signoff/zgs.toml \
    signoff/zgs.limits.toml
	$(PYTHON) char/window.py $(*F) --corner $(*D) --out $(CHAR_DIR) >/dev/null

views: $(LIBS) $(VERILOG)
$(LIBS) $(VERILOG) &: char/views.py char/window_views.py char/cells.toml $(GDS) $(FIGURES) $(WINDOWS)
	$(PYTHON) char/views.py --lef-dir build/lef --cdl-dir cells --char-dir $(CHAR_DIR) build

# the committed views, which signoff's rebuilt check holds equal to build/
update-views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# The abstracts alone, for a fault in the LEF writer; update-views would characterise the copy's cells again.
update-lef: cells
	cp build/lef/*.lef lef/

# Liberty and Verilog written again from the figures already in build/char, for a fault in the writer.
rewrite-views:
	$(PYTHON) char/views.py --lef-dir build/lef --cdl-dir cells --char-dir $(CHAR_DIR) build
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# One datasheet per cell in doc/cells/ from the committed views, and the layout pictures that they link to
# in build/doc/cells/.
datasheets: cells
	$(PYTHON) char/datasheet.py --pictures

# The constraints of the committed Liberty that signoff's arcs check does not simulate, each simulated at
# its value and 30% short of it, at the typical and slow corners.
window-check: extracted
	$(PYTHON) char/window_check.py --corner typ_1p20V_25C --corner slow_1p08V_125C

test: all test-cpp test-py

test-cpp: $(ZGS)
	cmake --build $(CMAKE_DIR) -j$(JOBS)
	cd $(CMAKE_DIR) && ctest --output-on-failure -j$(JOBS)

# The netlists that signoff extracts from the cells, which the benches' estimate tests simulate. They
# are made once here, before the tests run side by side.
extracted: build/extracted/.made
build/extracted/.made: signoff/zgs.toml $(GDS) $(wildcard cells/*.cdl)
	signoff extract signoff/zgs.toml
	@touch $@

# One pytest worker per core. The tests read the case builds, and a case that does not build fails its
# own tests there (or stands as a listed miss), so make goes on past it here; the cases step of CI
# still fails on it.
test-py: all extracted
	-$(MAKE) -k -j$(JOBS) cases
	$(PYTHON) -m pytest -q -n $(JOBS) --durations=15 tests/py

signoff: all
	signoff run signoff/zgs.toml

clean:
	rm -rf build
