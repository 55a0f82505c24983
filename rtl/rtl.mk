# LOGIC
# The d_cosim image needs dhara_cosim as its only root, so the top is named.
RTL_SOURCES := $(wildcard rtl/*.sv) $(wildcard rtl/*.svh)
RTL_COSIM   := build/logic/dhara_cosim.vvp

.PHONY: logic logic-test
logic: $(RTL_COSIM)

$(RTL_COSIM): $(RTL_SOURCES) rtl/cosim/dhara_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -I rtl -s dhara_cosim -o $@ rtl/cosim/dhara_cosim.sv $(filter-out rtl/cosim/%,$(filter %.sv,$^))

build/logic/%_tb.vvp: tests/logic/%_tb.sv $(RTL_SOURCES)
	@mkdir -p build/logic
	iverilog -g2012 -I rtl -s $*_tb -o $@ $(filter %.sv,$^)

logic-test: build/logic/reset_tb.vvp build/logic/loop_tb.vvp
	vvp -n build/logic/reset_tb.vvp
	vvp -n build/logic/loop_tb.vvp
