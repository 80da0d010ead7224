# Link model around the Verilated logic

MODEL_BUILD = build/model
MODEL_CXXFLAGS = -O2 -std=c++17 -Wall -Wextra
MODEL_HEADERS = $(wildcard model/*.h)
MODEL_CORE_OBJECTS = $(patsubst %,$(MODEL_BUILD)/%.o,parameters physics margin link train)
MODEL_VERILATED = $(MODEL_BUILD)/verilated
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)

# what a testbench on the model links, after its own objects, with -pthread
MODEL_LIBRARIES = $(MODEL_BUILD)/verilated_logic.o $(MODEL_BUILD)/libmodel.a \
	$(MODEL_VERILATED)/libVslice_logic.a $(MODEL_VERILATED)/libverilated.a

ALL_TARGETS += $(MODEL_BUILD)/link_model
TEST_TARGETS += test-model

.PHONY: model test-model

model: $(MODEL_BUILD)/link_model

$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(MODEL_BUILD)
	$(CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_BUILD)/libmodel.a: $(MODEL_CORE_OBJECTS)
	rm -f $@
	ar rcs $@ $^

# slice_logic in C++; the generated sources compile at -O2 like the rest
$(MODEL_VERILATED)/Vslice_logic.mk: $(RTL_SOURCES)
	@test -n "$(RTL_SOURCES)" || { echo "RTL_SOURCES is empty: rtl/rtl.mk names no logic" >&2; exit 1; }
	@rm -rf $(MODEL_VERILATED)
	verilator --cc --quiet -O2 --top-module $(RTL_TOP) --Mdir $(MODEL_VERILATED) $(RTL_SOURCES)

$(MODEL_VERILATED)/libVslice_logic.a: $(MODEL_VERILATED)/Vslice_logic.mk
	$(MAKE) -s -C $(MODEL_VERILATED) -f Vslice_logic.mk OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 libVslice_logic

$(MODEL_VERILATED)/libverilated.a: $(MODEL_VERILATED)/libVslice_logic.a ;

$(MODEL_BUILD)/verilated_logic.o: model/verilated_logic.cpp model/logic.h $(MODEL_VERILATED)/libVslice_logic.a
	$(CXX) $(MODEL_CXXFLAGS) -I$(MODEL_VERILATED) -isystem $(VERILATOR_ROOT_DIR)/include \
		-isystem $(VERILATOR_ROOT_DIR)/include/vltstd -c -o $@ $<

$(MODEL_BUILD)/link_model: $(MODEL_BUILD)/main.o $(MODEL_LIBRARIES)
	$(CXX) -o $@ $^ -pthread

$(MODEL_BUILD)/model_test: tests/model/model_test.cpp tests/model/stand_in_logic.h $(MODEL_HEADERS) $(MODEL_BUILD)/libmodel.a
	$(CXX) $(MODEL_CXXFLAGS) -Imodel -o $@ tests/model/model_test.cpp $(MODEL_BUILD)/libmodel.a

test-model: $(MODEL_BUILD)/model_test $(MODEL_BUILD)/link_model
	$(MODEL_BUILD)/model_test $(MODEL_BUILD)/link_model $(MODEL_BUILD)/test
