# Calibration logic: synthesis, transistor netlist and tests

LOGIC_BUILD := build/logic
LOGIC_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_CELL_MODELS = $(LOGIC_CELLS)/verilog/primitives.v $(LOGIC_CELLS)/verilog/sky130_fd_sc_hd.v
LOGIC_IVERILOG = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s cal_sar_tb

.PHONY: logic test-logic test-logic-spice

logic: $(LOGIC_BUILD)/cal_sar.v $(LOGIC_BUILD)/cal_sar.spice $(LOGIC_BUILD)/cal_sar_cosim.spice \
       $(LOGIC_BUILD)/cal_sar_cosim

# abc can hang when TMPDIR is unset and TERM is dumb
$(LOGIC_BUILD)/cal_sar.v: rtl/cal_sar.sv flow/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl

$(LOGIC_BUILD)/cal_sar.spice: $(LOGIC_BUILD)/cal_sar.v flow/write_cdl.tcl
	openroad -no_init -exit flow/write_cdl.tcl > $(LOGIC_BUILD)/write_cdl.log 2>&1 \
	    || { tail -20 $(LOGIC_BUILD)/write_cdl.log; exit 1; }

# Co-simulation view for the whole-circuit benches: the synthesised netlist in Icarus
# through ngspice's d_cosim. sim_args names the compiled file as signoff finds it, under
# $ROOT, which signoff writes for every run.
LOGIC_LIBERTY = $(LOGIC_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

$(LOGIC_BUILD)/cal_sar_cosim.v $(LOGIC_BUILD)/cal_sar_cosim.spice &: $(LOGIC_BUILD)/cal_sar.v flow/cosim.tcl
	tclsh flow/cosim.tcl $< $(LOGIC_LIBERTY) '$$ROOT/$(LOGIC_BUILD)/cal_sar_cosim' \
	    $(LOGIC_BUILD)/cal_sar_cosim.v $(LOGIC_BUILD)/cal_sar_cosim.spice

$(LOGIC_BUILD)/cal_sar_cosim: $(LOGIC_BUILD)/cal_sar_cosim.v $(LOGIC_BUILD)/cal_sar.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s cal_sar_cosim -o $@ $^ $(LOGIC_CELL_MODELS)

# Testbench on the RTL and on the synthesised netlist
$(LOGIC_BUILD)/cal_sar_tb_rtl.vvp: tests/cal_sar_tb.sv rtl/cal_sar.sv
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -o $@ $^ $(LOGIC_CELL_MODELS)

$(LOGIC_BUILD)/cal_sar_tb_netlist.vvp: tests/cal_sar_tb.sv $(LOGIC_BUILD)/cal_sar.v
	$(LOGIC_IVERILOG) -o $@ $^ $(LOGIC_CELL_MODELS)

test-logic: $(LOGIC_BUILD)/cal_sar_tb_rtl.vvp $(LOGIC_BUILD)/cal_sar_tb_netlist.vvp
	@status=0; \
	for view in rtl netlist; do \
	    log=$(LOGIC_BUILD)/cal_sar_tb_$$view.log; \
	    if vvp -n $(LOGIC_BUILD)/cal_sar_tb_$$view.vvp > $$log 2>&1 \
	        && grep -q '^PASS cal_sar_tb' $$log; then \
	        result=PASS; \
	    else \
	        result=FAIL; status=1; grep '^FAIL' $$log | head -10; \
	    fi; \
	    echo "$$result test-logic $$view: $$(grep -h 'passed,' $$log)"; \
	done; \
	exit $$status

# The logic on the kit's transistor-level cells at the three corners (row logic_transistors
# of make test), a few CPU-minutes each
test-logic-spice: logic
	signoff sim -j 3 signoff/selfcal_ref.toml logic_cells --corner tt,ss_cold,ff_hot --samples 0 \
	    --out $(LOGIC_BUILD)/logic_cells

# The logic's bench and reset test around the model, and the logic through the stock
# OpenROAD flow under build/flow, each with its figures
.PHONY: logic-bench flow
logic-bench: logic
	bash benches/logic.sh --work $(LOGIC_BUILD)/logic_bench

flow:
	bash benches/flow.sh $(CURDIR)/build/flow
