.PHONY: flow

# cal_sar through the stock OpenROAD flow, by hand, into build/flow
flow:
	$(PYTHON) -m flushrail.flow
