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

# The logic bench of this tree on the RTL before the logic repairs of the
# corner review (5bbe991, the sequences of 2814c5c on the 8-bit bank), for
# the record in doc/logic.md. Needs the git history.
LOGIC_BEFORE := 5bbe991
.PHONY: logic-before
logic-before:
	rm -rf build/logic/before && mkdir -p build/logic/before
	git archive $(LOGIC_BEFORE) rtl | tar -x -C build/logic/before
	iverilog -g2012 -I build/logic/before/rtl -s logic_tb -o build/logic/before/logic_tb.vvp \
	    build/logic/before/rtl/*.sv tests/logic/loop_plant.sv tests/logic/logic_tb.sv
	vvp -n build/logic/before/logic_tb.vvp > build/logic/before/logic_tb.log
	grep -E '^(logic_tb: .* FAIL|failures|failed:)' build/logic/before/logic_tb.log

# FLOW
# The stock OpenROAD flow on the logic, into build/flow (benches/flow.tcl).
.PHONY: flow
flow:
	tclsh benches/flow.tcl
