# model targets

MODEL_RUN := build/model/bench
MODEL_PARAMETERS := $(MODEL_RUN)/spec/model/tt/model_parameters.txt
MODEL_SOURCES := model/stage_model.sv model/stage_tb.sv model/bias_model.sv \
	tcl/model_bench.tcl tcl/model_measure.tcl tcl/model_run.tcl
NOISE_RUN := build/model/noise

.PHONY: model-bench model-linearity model-noise model-trim

# Run the model bench at tt, which extracts the model's parameters
$(MODEL_PARAMETERS): $(MODEL_SOURCES) $(NETLISTS) build/layout/core.gds
	signoff sim signoff/mikrosettle.toml model --corner tt --samples 0 --out $(MODEL_RUN)
	@test -f $@ || { echo "no $@"; exit 1; }

model-bench: $(MODEL_PARAMETERS)

# Gain and linearity over a slow ramp of full-scale samples
model-linearity: $(MODEL_PARAMETERS)
	tclsh tcl/model_records.tcl linearity $(MODEL_PARAMETERS) build/model/linearity

# A long record of sampled kT/C noise against the noise bench's estimate at tt
model-noise: $(MODEL_PARAMETERS)
	signoff sim signoff/mikrosettle.toml noise --corner tt --samples 0 --out $(NOISE_RUN)
	tclsh tcl/model_records.tcl noise $(MODEL_PARAMETERS) build/model/noise_record $(NOISE_RUN)/spec/noise/tt_*

# The production trim against the model's bias over a sweep of the reference current
model-trim: $(MODEL_PARAMETERS)
	tclsh tcl/model_records.tcl trim $(MODEL_PARAMETERS) build/model/trim
