# ----------------------------------------------------------------------------
# model.mk   Build rules of the link model
# ----------------------------------------------------------------------------

MODEL_SYNTH := $(foreach corner,tt slow fast,build/model/synthetic_$(corner).txt)

.PHONY: model-synth

# Synthetic parameter files, for bring-up before block runs exist
model-synth: $(MODEL_SYNTH)

build/model/synthetic_%.txt: $(BIN)/kg_model
	@mkdir -p $(dir $@)
	$(BIN)/kg_model synth --out $@ --corner $*
