# channel model records: output spectra and calibration over mismatch draws (doc/model.md)

MODEL_CONFIG ?= signoff/habchop.toml
MODEL_RUN    ?= build/model/tt
MODEL_PARAMS ?= $(MODEL_RUN)/spec/model/tt/model_parameters.json

.PHONY: model-params model-spectra model-mc

# parameter file of a model bench run at tt, on the extracted first stage
$(MODEL_PARAMS): build/layout/stage1.gds
	$(SIGNOFF) sim $(MODEL_CONFIG) model --corner tt --samples 0 --out $(MODEL_RUN)
	@test -f $@ || { echo "the model bench wrote no $@"; exit 1; }

model-params: $(MODEL_PARAMS)

model-spectra: $(MODEL_PARAMS)
	python3 model/spectra.py $(MODEL_PARAMS) --png doc/model_spectra.png > $(MODEL_RUN)/spectra.txt
	cat $(MODEL_RUN)/spectra.txt

model-mc: $(MODEL_PARAMS)
	python3 model/calibration.py $(MODEL_PARAMS) --png doc/model_offset_after_trim.png > $(MODEL_RUN)/calibration.txt
	cat $(MODEL_RUN)/calibration.txt
