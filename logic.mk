COSIM_VVP  := build/cal_sar_cosim.vvp
COSIM8_VVP := build/cal_sar_cosim8.vvp

.PHONY: cosim
cosim: $(COSIM_VVP) $(COSIM8_VVP)

# The top is named with -s because ivlng.vpi binds to the first root
# module it finds, and a stray root would take the ports. The image names
# stay lowercase, because ngspice lowercases the paths in a deck.
build/%.vvp: rtl/cal_sar.sv rtl/%.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s $* -o $@ $^

# the calibration logic's testbenches, outside signoff
.PHONY: logic
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) -m flushrail.logic
