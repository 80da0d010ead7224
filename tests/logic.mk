# Logic bench: both dies' logic Verilated inside the link model, and tests of its measurements

LOGIC_BUILD = build/logic
LOGIC_HEADERS = tests/logic/bench_case.h tests/logic/bench_measure.h
LOGIC_OBJECTS = $(LOGIC_BUILD)/bench_case.o $(LOGIC_BUILD)/bench_measure.o
LOGIC_CXXFLAGS = $(MODEL_CXXFLAGS) -Imodel -Itests/logic

ALL_TARGETS += $(LOGIC_BUILD)/logic_bench
TEST_TARGETS += test-logic-bench

.PHONY: logic-bench test-logic-bench

$(LOGIC_BUILD)/%.o: tests/logic/%.cpp $(LOGIC_HEADERS) $(MODEL_HEADERS)
	@mkdir -p $(LOGIC_BUILD)
	$(CXX) $(LOGIC_CXXFLAGS) -c -o $@ $<

$(LOGIC_BUILD)/logic_bench: $(LOGIC_BUILD)/logic_bench.o $(LOGIC_OBJECTS) $(MODEL_LIBRARIES)
	$(CXX) -o $@ $^ -pthread

$(LOGIC_BUILD)/bench_measure_test: $(LOGIC_BUILD)/bench_measure_test.o $(LOGIC_OBJECTS) \
		$(MODEL_BUILD)/libmodel.a
	$(CXX) -o $@ $^

# prints the bench's figures; a failed check is a figure, only a bench that cannot run stops make
logic-bench: $(LOGIC_BUILD)/logic_bench
	tests/logic/run_bench.sh

test-logic-bench: $(LOGIC_BUILD)/bench_measure_test
	$(LOGIC_BUILD)/bench_measure_test
