COSIM_VVP := build/cal_sar_cosim.vvp
COSIM_SRC := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

.PHONY: cosim
cosim: $(COSIM_VVP)

# The top is named with -s because ivlng.vpi binds to the first root
# module it finds, and a stray root would take the ports.
$(COSIM_VVP): $(COSIM_SRC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s cal_sar_cosim -o $@ $(COSIM_SRC)

# the calibration logic's testbenches, outside signoff
.PHONY: logic
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) -m flushrail.logic
