# Calibration logic: synthesis, transistor netlist and tests

LOGIC_BUILD := build/logic
LOGIC_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_CELL_MODELS = $(LOGIC_CELLS)/verilog/primitives.v $(LOGIC_CELLS)/verilog/sky130_fd_sc_hd.v
LOGIC_IVERILOG = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s cal_sar_tb

.PHONY: logic test-logic test-logic-spice

logic: $(LOGIC_BUILD)/cal_sar.v $(LOGIC_BUILD)/cal_sar.spice

# abc can hang when TMPDIR is unset and TERM is dumb
$(LOGIC_BUILD)/cal_sar.v: rtl/cal_sar.sv flow/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl

$(LOGIC_BUILD)/cal_sar.spice: $(LOGIC_BUILD)/cal_sar.v flow/write_cdl.tcl
	openroad -no_init -exit flow/write_cdl.tcl > $(LOGIC_BUILD)/write_cdl.log 2>&1 \
	    || { tail -20 $(LOGIC_BUILD)/write_cdl.log; exit 1; }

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

# Transistor-level run of about 105 us, a few minutes of CPU
test-logic-spice: $(LOGIC_BUILD)/cal_sar.spice tests/cal_sar_tran.sp
	ngspice -b tests/cal_sar_tran.sp > $(LOGIC_BUILD)/cal_sar_tran.log 2>&1 \
	    || { tail -20 $(LOGIC_BUILD)/cal_sar_tran.log; exit 1; }
	@grep -E '^(code|t_[a-z_]+_us|supply_current_ua|Total CPU time.*) ' $(LOGIC_BUILD)/cal_sar_tran.log || true
	@grep -q '^cal_sar_tran: PASS' $(LOGIC_BUILD)/cal_sar_tran.log \
	    && echo "PASS test-logic-spice" || { echo "FAIL test-logic-spice"; exit 1; }
