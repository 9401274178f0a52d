# ----------------------------------------------------------------------------
# rtl.mk   Lint, synthesis and reset test of the logic
# ----------------------------------------------------------------------------

RTL_SRC := $(sort $(wildcard rtl/*.sv))
RTL_TOP := kg_read_slice

.PHONY: logic-lint logic-synth logic-reset

logic-lint: $(RTL_SRC)
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SRC)

# read_slang is built into this Yosys, so no plugin is loaded
logic-synth: build/logic/synth.log

build/logic/synth.log: $(RTL_SRC)
	@mkdir -p build/logic
	yosys -q -l $@.tmp -p 'read_slang $(RTL_SRC) --top $(RTL_TOP); synth -top $(RTL_TOP); check -assert; stat' > /dev/null
	@! grep -E 'Latch inferred|\$$_DLATCH|\$$_SR_' $@.tmp || \
	    { echo "logic-synth: latch inferred, see $@.tmp" >&2; exit 1; }
	mv $@.tmp $@

logic-reset:
	@out=$$(benches/logic_reset.sh) || exit 1; echo "$$out"; \
	    [ "$$out" = "reset_unknown_outputs = 0" ] || { echo "logic-reset: unknown outputs after reset" >&2; exit 1; }
