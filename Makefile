# dhara-tile build and test targets

KIT_SP     ?= $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp
KIT_CELLS  := INVxp33 INVxp67 INVx1 INVx2 INVx3 INVx4 INVx5 INVx6 INVx8 INVx11 INVx13 \
              BUFx2 BUFx4 BUFx6f BUFx8 BUFx12 NAND2xp33 NAND2xp5 NAND2x1 NOR2xp33 NOR2xp67 NOR2x1 \
              NAND3xp33 NOR3xp33 AND2x2 OR2x2 XOR2xp5 XNOR2xp5 AO21x1 AOI21xp5 OAI21xp5 AO22x1 \
              AOI22xp5 OA21x2 MAJx2 HAxp5 FAx1 DFFHQNx1 DFFHQNx2 DFFLQNx1 DFFLQNx2 ICGx1 \
              TIEHIx1 TIELOx1
LEAVES     := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .sp,$(LEAVES)))
XSCHEM     := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlist kit fine model model-test clean test loop loop-whole spur-sensitivity settling-step pending dco-sweep dco-ends
all: netlist fine logic model

include rtl/rtl.mk

kit: build/kit/asap7_cells.sp

build/kit/asap7_cells.sp: scripts/kit_cells.tcl
	@mkdir -p build/kit/sym
	tclsh scripts/kit_cells.tcl $(KIT_SP) $@ build/kit/sym $(KIT_CELLS)

# NETLISTING
# xschem needs $HOME/.xschem, which a bare CI home lacks.
netlist: $(NETLISTS)

build/netlist/%.sp: xschem/cells/%.sch build/kit/asap7_cells.sp
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.sp $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*"; rm -f $@; exit 1; }

# MERGED FINE ELEMENTS
# Each element of 8, 4 or 2 fine units as one equivalent cell, for the
# decks without mismatch.
fine: build/fine/dco_fine_merged.sp

build/fine/dco_fine_merged.sp: build/netlist/dco_fine_unit.sp scripts/fine_merge.tcl
	@mkdir -p build/fine
	tclsh scripts/fine_merge.tcl $< $@ 8 4 2

# LOOP MODEL
# Verilog-A DCO and TDC, compiled for ngspice's OSDI loader.
MODEL_OSDI := build/model/dco.osdi build/model/tdc.osdi
model: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	@command -v openvaf >/dev/null || { echo "model: openvaf is not on PATH"; exit 1; }
	openvaf $< -o $@

# The compiled models against the laws that the fit and the deck use.
model-test: model
	tclsh tests/model/dco_check.tcl

# The model's phase step against the transistor runs that a signoff run of
# the loop bench left, as fitted and with each deliberate model bug of
# tests/model/bugs. The table in the model notes comes from it.
LOOP_RUNS ?= build/signoff/dhara/spec/loop
.PHONY: model-sensitivity
model-sensitivity: model logic
	tclsh scripts/model_sensitivity.tcl build/sensitivity $(LOOP_RUNS)/tt $(LOOP_RUNS)/ss $(LOOP_RUNS)/ff

# MAIN JOB AND TESTS
loop: all
	signoff sim signoff/dhara.toml loop --corner tt

# Loop runs outside CI, at the limits file's typical corner. The whole loop
# on transistors takes about 3 hours. The spur sensitivity runs the DCO
# search and one deck with 1 mV of 250 MHz ripple on the supply.
TT_RUN = mkdir -p $(1) && \
	printf '.include $(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm\n.option reltol=1e-4\n.temp 25\n.param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n.param wire_scale=1.0\n' > $(1)/header.sp && \
	for cell in $(NETLISTS); do echo ".include $(CURDIR)/$$cell"; done > $(1)/cells.sp && \
	SIGNOFF_HEADER=$(CURDIR)/$(1)/header.sp SIGNOFF_NETLIST=$(CURDIR)/$(1)/cells.sp \
	SIGNOFF_DIR=$(CURDIR)/$(1) SIGNOFF_VDD=0.7 SIGNOFF_CORNER=tt SIGNOFF_RES_SCALE=1.0 SIGNOFF_CAP_SCALE=1.0 tclsh benches/loop.tcl $(2)

loop-whole: all
	$(call TT_RUN,build/loop_whole,whole)

spur-sensitivity: all
	$(call TT_RUN,build/spur_sensitivity,ripple)

# The settling run at its 5 ps forced step and at 2.5 ps, with the figures
# of each, after the search, the TDC sample decks and the start-up.
settling-step: all
	$(call TT_RUN,build/settling_step,settling-step)

# DCO SWEEP
# Band ends of bands FIRST to LAST and all 64 fine codes in FINE_BANDS, at
# one corner, into build/dco_sweep/CORNER/sweep.csv. A band already in the
# table is skipped, so a stopped sweep resumes. Every band takes about a
# minute of CPU and a fine band 30 to 45 minutes.
CORNER     ?= tt
FIRST      ?= 0
LAST       ?= 255
FINE_BANDS ?=
WIRE_SCALE ?= 1.0
CORNER_tt  := TT 25 0.70 1.0
CORNER_ss  := SS 105 0.665 1.15
CORNER_ff  := FF -20 0.735 0.85
TEMP       ?= $(word 2,$(CORNER_$(CORNER)))
SWEEP      := build/dco_sweep/$(CORNER)
ENDS       := build/dco_ends/$(CORNER)_$(TEMP)_wire$(WIRE_SCALE)

# DCO bench in MODE at CORNER and TEMP into folder $(1), with every wire
# load scaled by WIRE_SCALE.
DCO_RUN = test -n "$(CORNER_$(CORNER))" || { echo "dco: CORNER must be tt, ss or ff"; exit 1; }; \
	mkdir -p $(1); \
	set -- $(CORNER_$(CORNER)); \
	printf '.include $(PDK_ROOT)/asap7/models/ngspice/7nm_%s.pm\n.temp %s\n.param vdd=%s\n.param res_scale=%s\n.param cap_scale=%s\n.param wire_scale=%s\n' $$1 $(TEMP) $$3 $$4 $$4 $(WIRE_SCALE) > $(1)/header.sp; \
	for cell in dco_stage dco_enable dco_fine_unit dco_coarse_cell code_driver dco_buffer clk_gate; do echo ".include $(CURDIR)/build/netlist/$$cell.sp"; done > $(1)/cells.sp; \
	SIGNOFF_HEADER=$(CURDIR)/$(1)/header.sp SIGNOFF_NETLIST=$(CURDIR)/$(1)/cells.sp \
	SIGNOFF_DIR=$(CURDIR)/$(1) SIGNOFF_VDD=$$3 SIGNOFF_PROCESS=$(CORNER) SIGNOFF_CORNER=$(CORNER) \
	SIGNOFF_RES_SCALE=$$4 SIGNOFF_CAP_SCALE=$$4 tclsh benches/dco.tcl $(2)

dco-sweep: all
	@$(call DCO_RUN,$(SWEEP),sweep $(FIRST) $(LAST) "$(FINE_BANDS)")

# The range ends alone (band 0 at fine 0 and 8, the last band at fine 55
# and 63). The top-end check of the DCO notes runs it at ss, 105 C with
# WIRE_SCALE=2.
dco-ends: all
	@$(call DCO_RUN,$(ENDS),ends)

# The in-lock power alone (gate-level run and report_power), on the flow
# run that make flow left in build/flow.
.PHONY: flow-lock
flow-lock:
	tclsh benches/flow.tcl lock build/flow

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: all
	tclsh tests/run.tcl
	@$(MAKE) --no-print-directory model-test
	@$(MAKE) --no-print-directory pending
	signoff run signoff/dhara.toml

clean:
	rm -rf build
