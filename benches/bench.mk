# ----------------------------------------------------------------------------
# bench.mk   Bench helpers
# ----------------------------------------------------------------------------

.PHONY: params gate-band gate-bench

# Parameter file of one corner from a blocks run, recorded as the logic
# bench's input in tests/cases/model/params_CORNER.txt
params: tools
	benches/model_params.sh $(KG_CORNER)

# Gate band outside signoff at one corner and KG_TEMP, in runs/gate/CORNER
gate-band: tools
	benches/read_slice.sh gate

# The gate testbench is generated, and make test fails if the two differ
gate-bench:
	python3 tools/dqs_gate_tb.py benches/dqs_gate_tb.sp
