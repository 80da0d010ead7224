CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
PYTHON ?= python3
export TMPDIR ?= /tmp

ALL_TARGETS = build/measure
TEST_TARGETS = test-measure test-bench

MEASURE_SOURCES = tools/measure/measure.cpp
MEASURE_HEADERS = tools/measure/measure.h

.PHONY: all measure test test-measure test-bench lane model-tt signoff crossed-corners

# default goal before the fragments add theirs
all:

include rtl/rtl.mk
include model/model.mk
include tests/logic.mk

all: $(ALL_TARGETS)

measure: build/measure

build/measure: tools/measure/main.cpp $(MEASURE_SOURCES) $(MEASURE_HEADERS)
	@mkdir -p build
	$(CXX) $(CXXFLAGS) -o $@ tools/measure/main.cpp $(MEASURE_SOURCES)

build/measure_test: tests/measure_test.cpp $(MEASURE_SOURCES) $(MEASURE_HEADERS)
	@mkdir -p build
	$(CXX) $(CXXFLAGS) -Itools/measure -o $@ tests/measure_test.cpp $(MEASURE_SOURCES)

test-measure: build/measure build/measure_test
	build/measure_test build/measure

test-bench:
	$(PYTHON) -m unittest tests/test_lane_bench.py tests/test_offset_bench.py

test: $(TEST_TARGETS)

# the typical corner's benches with their figures
lane: all
	signoff sim signoff/lane.toml lane --corner tt

model-tt: all
	signoff sim signoff/lane.toml model --corner tt

signoff: all
	signoff run signoff/lane.toml

# model bench at the crossings of the specification's ranges, outside CI
crossed-corners: all
	sh tools/crossed_corners.sh
