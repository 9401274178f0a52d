# ----------------------------------------------------------------------------
# link.mk   Verilated logic inside the link model
# ----------------------------------------------------------------------------

VERILATOR      ?= verilator
LINK_RTL       ?= $(wildcard rtl/*.sv)
LINK_DIR       := build/link
LINK_VDIR      := $(LINK_DIR)/verilated
LINK_VLIB      := $(LINK_VDIR)/Vkg_read_slice__ALL.a $(LINK_VDIR)/libverilated.a
LINK_HDR       := $(wildcard model/link/*.hpp)

# Sources that need no Verilator, so the unit tests build without it
LINK_PLAIN     := dram_model link_report line_view
LINK_HARNESS   := slice_harness logic_cases
LINK_TOOLS     := $(BIN)/kg_train $(BIN)/kg_logic_bench
LINK_TESTS     := $(patsubst model/tests/%.cpp,$(BIN)/%,$(wildcard model/tests/test_link_loop*.cpp))

LINK_PLAIN_OBJ := $(patsubst %,$(LINK_DIR)/%.o,$(LINK_PLAIN))
LINK_OBJ       := $(patsubst %,$(LINK_DIR)/%.o,$(LINK_HARNESS))

.PHONY: logic-model logic-bench

logic-model: $(LINK_TOOLS)

logic-bench: logic-model
	benches/logic_bench.sh

# ----------------------------------------------------------------------------
# Verilated logic
# ----------------------------------------------------------------------------

# Verilator's own make builds the generated model at -O2, never tuned to
# the host, and its headers are read as system headers so that the project's
# -Werror applies to the harness alone. The folder is emptied first, because
# a precompiled header left by an earlier build can fail the next one.
$(LINK_VDIR)/Vkg_read_slice__ALL.a: $(LINK_RTL) $(wildcard rtl/*.svh)
	@test -n "$(LINK_RTL)" || { echo "link.mk: no rtl/*.sv to verilate" >&2; exit 1; }
	rm -rf $(LINK_VDIR)
	@mkdir -p $(LINK_VDIR)
	$(VERILATOR) --cc --build -j 2 --Mdir $(LINK_VDIR) --top-module kg_read_slice -Irtl \
	    -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 CXX=$(CXX)" $(LINK_RTL)

$(LINK_VDIR)/libverilated.a: $(LINK_VDIR)/Vkg_read_slice__ALL.a

LINK_VROOT      = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
LINK_VINCLUDE   = -isystem $(LINK_VROOT)/include -isystem $(LINK_VROOT)/include/vltstd -isystem $(LINK_VDIR)

# ----------------------------------------------------------------------------
# Harness, tools and unit tests
# ----------------------------------------------------------------------------

$(LINK_PLAIN_OBJ): $(LINK_DIR)/%.o: model/link/%.cpp $(LINK_HDR) $(wildcard model/lib/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/lib -Imodel/link -c -o $@ $<

$(LINK_OBJ): $(LINK_DIR)/%.o: model/link/%.cpp $(LINK_HDR) $(wildcard model/lib/*.hpp) $(LINK_VLIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/lib -Imodel/link $(LINK_VINCLUDE) -c -o $@ $<

$(LINK_TOOLS): $(BIN)/%: model/link/%.cpp $(LINK_OBJ) $(LINK_PLAIN_OBJ) $(LIB_OBJ) $(LINK_VLIB) $(LINK_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/lib -Imodel/link $(LINK_VINCLUDE) -o $@ $< \
	    $(LINK_OBJ) $(LINK_PLAIN_OBJ) $(LIB_OBJ) $(LINK_VLIB) -pthread

$(LINK_TESTS): $(BIN)/%: model/tests/%.cpp $(LINK_PLAIN_OBJ) $(LIB_OBJ) $(LINK_HDR) $(wildcard model/lib/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/lib -Imodel/link -o $@ $< $(LINK_PLAIN_OBJ) $(LIB_OBJ)
