CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
PYTHON ?= python3

MEASURE_SOURCES = tools/measure/measure.cpp
MEASURE_HEADERS = tools/measure/measure.h

.PHONY: all measure test test-measure test-bench lane model signoff

all: measure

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
	$(PYTHON) -m unittest tests/test_lane_bench.py

test: test-measure test-bench

# the typical lane with its figures
lane: build/measure
	signoff sim signoff/lane.toml lane --corner tt

model: build/measure
	signoff sim signoff/lane.toml model --corner tt

signoff: build/measure
	signoff run signoff/lane.toml
