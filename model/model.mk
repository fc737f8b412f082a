# LINK MODEL
# Included from the Makefile. The model's own code builds with the project's flags; the code that
# Verilator generates builds with its own warnings relaxed, at -O2.

MODEL_RTL ?= $(wildcard rtl/*.sv)
MODEL_TOP := lira_rx_logic
MODEL_VDIR := build/model/verilated
VERILATOR ?= verilator
VERILATOR_ROOT ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)

MODEL_CORE := params frontend source measure bathtub
MODEL_LOGIC := link host cases
MODEL_CORE_OBJECTS := $(patsubst %,build/model/obj/%.o,$(MODEL_CORE))
MODEL_LOGIC_OBJECTS := $(patsubst %,build/model/obj/%.o,$(MODEL_LOGIC))
MODEL_TOOLS := build/bin/link_model build/bin/trim_residual build/bin/logic_bench build/bin/params_compare
MODEL_TESTS := $(patsubst tests/unit/%.cpp,build/test/%,$(wildcard tests/unit/model_*_test.cpp))
MODEL_HEADERS := $(wildcard model/*.hpp) $(wildcard src/lira/*.hpp)
MODEL_VARCHIVES := $(MODEL_VDIR)/V$(MODEL_TOP)__ALL.a $(MODEL_VDIR)/libverilated.a

.PHONY: model model-test
model: $(MODEL_TOOLS)
model-test: $(MODEL_TESTS)
	tests/run_unit.sh $(MODEL_TESTS)

# VERILATED LOGIC
$(MODEL_VDIR)/V$(MODEL_TOP).mk: $(MODEL_RTL)
	@test -n "$(MODEL_RTL)" || { echo "model.mk: no rtl/*.sv to verilate" >&2; exit 1; }
	@mkdir -p $(MODEL_VDIR)
	$(VERILATOR) --cc --no-timing -Wno-fatal --top-module $(MODEL_TOP) --Mdir $(MODEL_VDIR) $(MODEL_RTL)

$(MODEL_VARCHIVES) &: $(MODEL_VDIR)/V$(MODEL_TOP).mk
	$(MAKE) -C $(MODEL_VDIR) -f V$(MODEL_TOP).mk CXX=$(CXX) OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 \
		CFG_CXXFLAGS_STD=-std=c++17 V$(MODEL_TOP)__ALL.a libverilated.a

# MODEL CODE
build/model/obj/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) -I. $(CXXFLAGS) -c $< -o $@

$(MODEL_LOGIC_OBJECTS) build/model/obj/link_model.o build/model/obj/trim_residual.o build/model/obj/logic_bench.o \
		build/model/obj/params_compare.o: \
		build/model/obj/%.o: model/%.cpp $(MODEL_HEADERS) $(MODEL_VARCHIVES)
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) -I. -isystem $(MODEL_VDIR) -isystem $(VERILATOR_ROOT)/include \
		-isystem $(VERILATOR_ROOT)/include/vltstd $(CXXFLAGS) -c $< -o $@

build/model/libmodel.a: $(MODEL_CORE_OBJECTS)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(MODEL_TOOLS): build/bin/%: build/model/obj/%.o $(MODEL_LOGIC_OBJECTS) build/model/libmodel.a \
		build/lib/liblira.a $(MODEL_VARCHIVES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $< $(MODEL_LOGIC_OBJECTS) build/model/libmodel.a build/lib/liblira.a $(MODEL_VARCHIVES) \
		-pthread -o $@

# UNIT TESTS
# The model's tests link its measurement code alone, so they build without the logic.
$(MODEL_TESTS): build/test/%: tests/unit/%.cpp $(wildcard tests/unit/*.hpp) build/model/libmodel.a build/lib/liblira.a
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) -I. -Itests/unit $(CXXFLAGS) $< build/model/libmodel.a build/lib/liblira.a -o $@

# The tool tests run the model's own binaries.
build/test/model_tools_test: $(MODEL_TOOLS)
