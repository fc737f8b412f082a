CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CPPFLAGS += -Isrc

LIB_SOURCES := $(wildcard src/lira/*.cpp)
LIB_OBJECTS := $(patsubst src/%.cpp,build/obj/%.o,$(LIB_SOURCES))
TOOLS := $(patsubst src/tools/%.cpp,build/bin/%,$(wildcard src/tools/*.cpp))
UNIT_TESTS := $(patsubst tests/unit/%.cpp,build/test/%,$(wildcard tests/unit/*_test.cpp))

SIGNOFF_CONFIG := signoff/lira_rx.toml

.PHONY: all tools test rtl-test lane lane_delay lane_range model-bench delay carries delay_supply latch_offset channel logic flow flow-bench model-params boost-step pin-loads layout layout-plot slice-delay signoff datasheet eye-plot bathtub training-trace clean
all: tools

tools: $(TOOLS)

build/obj/%.o: src/%.cpp $(wildcard src/lira/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

build/lib/liblira.a: $(LIB_OBJECTS)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

build/bin/%: src/tools/%.cpp build/lib/liblira.a
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) $< build/lib/liblira.a -o $@

build/test/%: tests/unit/%.cpp $(wildcard tests/unit/*.hpp) build/lib/liblira.a
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) -Itests/unit $(CXXFLAGS) $< build/lib/liblira.a -o $@

include model/model.mk

# UNIT TESTS
test: $(UNIT_TESTS) $(TOOLS) $(MODEL_TOOLS) rtl-test
	tests/run_unit.sh $(UNIT_TESTS)
	python3 tests/datasheet/datasheet_test.py

# LOGIC TESTS
# Yosys reads the logic as the flow will, and Verilator lints it with every warning on.
rtl-test:
	yosys -q -p "read_slang $(wildcard rtl/*.sv) --top lira_rx_logic; hierarchy -check -top lira_rx_logic; proc; check -assert"
	verilator --lint-only -Wall --top-module lira_rx_logic $(wildcard rtl/*.sv)
	tests/logic/run_sv_tests.sh
	tests/logic/run_reset_test.sh
	tests/logic/run_gate_train_tests.sh

# BENCHES, ONE CORNER
CORNER ?= tt
lane lane_delay lane_range delay carries delay_supply latch_offset channel: tools $(MODEL_TOOLS)
	signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER)

model-bench: tools $(MODEL_TOOLS)
	signoff sim $(SIGNOFF_CONFIG) model --corner $(CORNER)

logic: tools $(MODEL_TOOLS)
	signoff sim $(SIGNOFF_CONFIG) logic

# LOGIC THROUGH THE STOCK OPENROAD FLOW
# make flow runs the flow alone into build/flow; flow-bench runs it as the sign-off does and reads
# its reports. FLOW_THREADS sets the threads of make flow, LIRA_FLOW_THREADS those of the bench (both
# default to the machine's cores, at most 4).
FLOW_THREADS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
flow:
	rm -rf build/flow
	flow/run_flow.sh build/flow $(FLOW_THREADS)

flow-bench: tools
	signoff sim $(SIGNOFF_CONFIG) flow

# COMMITTED MODEL PARAMETERS
# The logic and latch_offset benches read model/params, written here from a model bench run at each
# corner. Run it after any change to a characterisation deck, and commit the three files.
model-params: model-params-tt model-params-ss model-params-ff

# The model bench compares its characterisation with the committed set, so a stale set misses that
# row; the set is copied whenever the bench wrote one.
model-params-%: tools $(MODEL_TOOLS)
	rm -rf build/model_params/$*
	-signoff sim $(SIGNOFF_CONFIG) model --corner $* --out build/model_params/$*
	test -s build/model_params/$*/spec/model/$*/params.txt
	{ sed -n 1p build/model_params/$*/spec/model/$*/params.txt; \
	  echo "# copied by make model-params from that model bench run, for the lane, delay, logic and latch_offset benches"; \
	  sed 1d build/model_params/$*/spec/model/$*/params.txt; } > model/params/$*.txt

# BOOST STEP, ONE CORNER, OUTSIDE CI
boost-step: tools $(MODEL_TOOLS)
	signoff sim benches/boost_step.toml boost_step --corner $(CORNER) --out build/boost_step/$(CORNER) -j 1

# PIN LOADS AND PAD INPUT AT TT, OUTSIDE CI
pin-loads: layout
	signoff sim benches/pin_loads.toml pin_loads --corner tt --out build/pin_loads/loads -j 1
	signoff sim benches/pin_loads.toml pad_input --corner tt --out build/pin_loads/pad -j 1

# DRAWN TAP SLICE
# The GDS is built here and never committed. The plot is committed, redrawn by layout-plot.
PYTHON_EXE ?= python3
PLOT_PYTHON ?= /usr/bin/python3

layout: build/gds/tap_slice.gds

build/gds/tap_slice.gds: layout/tap_slice.py circuits/tap_slice.spice
	$(PYTHON_EXE) layout/tap_slice.py

layout-plot: build/gds/tap_slice.gds
	$(PLOT_PYTHON) scripts/plot_layout.py build/gds/tap_slice.gds --out doc/tap_slice_layout.png

# LINK MODEL PLOTS
# Every run starts afresh and is named by the commit it was made from, with -dirty when the tree
# holds changes, so a plot never names a commit whose code did not make it.
MODEL_RUN = link model, commit $(shell git describe --always --dirty --abbrev=7)
BATHTUB_CORNERS := tt ss ff

bathtub: $(patsubst %,bathtub-%,$(BATHTUB_CORNERS))
	$(PLOT_PYTHON) scripts/plot_bathtub.py "$(MODEL_RUN), parameter sets model/params/{tt,ss,ff}.txt" \
		$(foreach corner,$(BATHTUB_CORNERS),--corner $(corner) build/bathtub/$(corner)_rows.txt build/bathtub/$(corner)_figures.txt) \
		--out doc/bathtub.png

.PHONY: $(patsubst %,bathtub-%,$(BATHTUB_CORNERS))
$(patsubst %,bathtub-%,$(BATHTUB_CORNERS)): bathtub-%: $(MODEL_TOOLS)
	@mkdir -p build/bathtub
	rm -f build/bathtub/$*_rows.txt build/bathtub/$*_figures.txt
	build/bin/link_model --params model/params/$*.txt --bathtub build/bathtub/$*_rows.txt > build/bathtub/$*_figures.tmp
	mv build/bathtub/$*_figures.tmp build/bathtub/$*_figures.txt

training-trace: $(MODEL_TOOLS)
	@mkdir -p build/training
	rm -f build/training/ss_trace.txt build/training/ss_figures.txt
	build/bin/link_model --params model/params/ss.txt --training-trace build/training/ss_trace.txt > build/training/ss_figures.tmp
	mv build/training/ss_figures.tmp build/training/ss_figures.txt
	$(PLOT_PYTHON) scripts/plot_training.py "$(MODEL_RUN), parameter set model/params/ss.txt" \
		build/training/ss_trace.txt --figures build/training/ss_figures.txt --out doc/training_ss.png

slice-delay: tools layout
	signoff sim signoff/tap_slice.toml slice_delay --corner $(CORNER)

signoff: tools layout
	signoff run $(SIGNOFF_CONFIG)

# DATASHEET
# The results tables of doc/datasheet.rst and the lane's eye come from a CI run on a clean clone
# (RUN, the clone's root) and a release run of the same commit in another clone (RELEASE_RUN).
RUN ?=
RELEASE_RUN ?=
datasheet:
	@test -n "$(RUN)" -a -n "$(RELEASE_RUN)" || { echo "make datasheet needs RUN=clone and RELEASE_RUN=clone" >&2; exit 1; }
	python3 scripts/datasheet.py --run $(RUN) --release-run $(RELEASE_RUN)

eye-plot:
	@test -n "$(RUN)" || { echo "make eye-plot needs RUN=clone" >&2; exit 1; }
	$(PLOT_PYTHON) scripts/plot_eye.py --out doc/lane_eye.png \
		--caption "lane bench, extracted slice, CI run of $$(git -C $(RUN) rev-parse --short=7 HEAD)" \
		$(foreach corner,tt ss ff,--lane $(corner) $(RUN)/build/signoff/lira_rx/spec/lane/$(corner))

clean:
	rm -rf build
