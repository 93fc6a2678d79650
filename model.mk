# the model's mismatch record at tt, outside CI: block parameters, 20 mismatch samples of the
# pairs and the DAC, then the search over many draws; results, failures too, in build/model_record.
# It compares the draws with the trim bench of the signoff run in TRIM_RUN (default: the last one).
.PHONY: model-record
model-record: all
	$(PYTHON) -m flushrail.model_bench record
