# the model's mismatch record at tt, outside CI: block parameters, 200 mismatch samples of the
# pairs and the DAC (two at a time), then the search on each sample and over many draws; results,
# failures too, in build/model_record. It compares them with the trim bench of the signoff run in
# TRIM_RUN (default: the last one), seed by seed where both draw the same dies.
.PHONY: model-record
model-record: all
	$(PYTHON) -m flushrail.model_bench record
