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

# Transistor-level run of 65 us at three corners, a few CPU-minutes each: one deck a
# corner states the kit's corner, temperature, supply and netlist, then the common body.
# each corner: the kit's library corner, temperature and supply
LOGIC_SPICE_CORNERS = tt ss_cold ff_hot
logic_corner_tt = tt 27 1.8
logic_corner_ss_cold = ss -40 1.62
logic_corner_ff_hot = ff 125 1.98

$(LOGIC_BUILD)/cal_sar_tran_%.sp: tests/cal_sar_tran.sp $(LOGIC_BUILD)/cal_sar.spice flow/logic.mk
	{ echo "* cal_sar on the kit's cells at $*: written by flow/logic.mk from tests/cal_sar_tran.sp"; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(word 1,$(logic_corner_$*))"; \
	  echo ".include $(LOGIC_CELLS)/spice/sky130_fd_sc_hd.spice"; \
	  echo ".include $(CURDIR)/$(LOGIC_BUILD)/cal_sar.spice"; \
	  echo ".temp $(word 2,$(logic_corner_$*))"; \
	  echo ".param supply=$(word 3,$(logic_corner_$*))"; \
	  cat tests/cal_sar_tran.sp; } > $@

test-logic-spice: $(LOGIC_SPICE_CORNERS:%=$(LOGIC_BUILD)/cal_sar_tran_%.sp)
	@status=0; \
	for corner in $(LOGIC_SPICE_CORNERS); do \
	    log=$(LOGIC_BUILD)/cal_sar_tran_$$corner.log; \
	    ngspice -b $(LOGIC_BUILD)/cal_sar_tran_$$corner.sp > $$log 2>&1 || tail -20 $$log; \
	    grep -E '^(code|t_[a-z_]+_us|supply_current_ua|cpu_s) ' $$log | sed "s/^/$$corner: /"; \
	    if grep -q '^cal_sar_tran: PASS' $$log; then \
	        echo "PASS test-logic-spice $$corner"; \
	    else \
	        echo "FAIL test-logic-spice $$corner"; status=1; \
	    fi; \
	done; \
	exit $$status
