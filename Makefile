# ----------------------------------------------------------------------------
# Makefile   Build, test and run the read slice
# ----------------------------------------------------------------------------

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BIN      := build/bin

LIB_SRC  := $(wildcard model/lib/*.cpp)
LIB_OBJ  := $(patsubst model/lib/%.cpp,build/obj/%.o,$(LIB_SRC))
TOOLS    := $(patsubst benches/src/%.cpp,$(BIN)/%,$(wildcard benches/src/*.cpp))
TESTS    := $(patsubst model/tests/%.cpp,$(BIN)/%,$(wildcard model/tests/*.cpp))

.PHONY: all tools test lane sweep crossed plots flow clean

all: tools

tools: $(TOOLS)

# ----------------------------------------------------------------------------
# C++ tools and unit tests
# ----------------------------------------------------------------------------

build/obj/%.o: model/lib/%.cpp $(wildcard model/lib/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/lib -c -o $@ $<

$(BIN)/%: benches/src/%.cpp $(LIB_OBJ) $(wildcard model/lib/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/lib -o $@ $< $(LIB_OBJ)

$(BIN)/test_%: model/tests/test_%.cpp $(LIB_OBJ) $(wildcard model/lib/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/lib -Ibenches/src -o $@ $< $(LIB_OBJ)

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: tools $(TESTS)
	@model/tests/run_unit.sh $(TESTS) model/tests/test_dqs_gate_tb.sh flow/test_flow_figures.sh

# The lane runs outside signoff, so build/signoff keeps the last sign-off
# run. KG_CORNER picks the corner, and the figures go to runs/lane/CORNER.
KG_CORNER ?= tt
export KG_CORNER

lane: tools logic-model
	benches/read_slice.sh lane

# Recorded code sweeps of the lane at one corner, outside signoff. The
# tables go to tests/cases/lane_code_sweep_CORNER_KIND.txt.
sweep: tools
	benches/code_sweep.sh $(KG_CORNER) gate
	benches/code_sweep.sh $(KG_CORNER) delay

# Block benches at the crossed corners, outside signoff, one run at a time.
# The figures go to runs/corners/CROSSING/BENCH.
CROSSED ?= benches/pad_odt_tb.sp benches/sampler_tb.sp \
           benches/capture_tb.sp:capture_errors,word_setup_ps,word_hold_ps,word_clk_early_rises channel \
           benches/dqs_rx_tb.sp \
           benches/strobe_stages.sp:stage_gating_ps,stage_delay_path_ps,stage_driver_ps \
           benches/gate_idle.sh \
           benches/dqs_gate_tb.sp:gate_cases_failed,gate_check_to_open_ps

crossed: tools
	benches/crossed_corners.sh $(CROSSED)

# The plots are committed; matplotlib is needed only here. EYE is the
# eye.csv of a lane run at tt, by default the one make lane leaves.
EYE ?= runs/lane/tt/lane/eye.csv

# The model plots run on the recorded slow parameter file and the codes that
# the logic trains on it.
SLOW_PARAMS ?= tests/cases/model/params_slow.txt

plots: tools logic-model
	benches/ngrun.sh tt benches/channel_loss.sp runs/plots/channel
	python3 tools/plot_channel.py runs/plots/channel/channel_s21.txt doc/plots/channel_loss.png
	python3 tools/plot_eye.py $(EYE) doc/plots/eye_tt.png \
	    "outp - outn at the samplers, lane at tt"
	build/bin/kg_train --params $(SLOW_PARAMS) --out runs/plots/codes_slow.txt \
	    --trace runs/plots/training_slow.csv
	build/bin/kg_model scan --params $(SLOW_PARAMS) \
	    --even-code $$(awk '$$1 == "even_code" { print $$2 }' runs/plots/codes_slow.txt) \
	    --odd-code $$(awk '$$1 == "odd_code" { print $$2 }' runs/plots/codes_slow.txt) \
	    --out runs/plots/scan_slow.csv
	python3 tools/plot_bathtub.py runs/plots/scan_slow.csv doc/plots/margin_scan_slow.png \
	    "Model margin scan at slow, trained codes"
	python3 tools/plot_training.py runs/plots/training_slow.csv doc/plots/training_slow.png \
	    "Training of the logic on the model at slow"

# The stock OpenROAD flow of the logic and its routed STA, into runs/flow
flow:
	OMP_NUM_THREADS=$${OMP_NUM_THREADS:-2} flow/run_flow.sh runs/flow

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Parts with their own rules
# ----------------------------------------------------------------------------

include model/model.mk model/link.mk rtl/rtl.mk benches/bench.mk
