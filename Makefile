# selfcal_ref build and checks
SHELL := /bin/bash
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bgr_core core_startup ea_fc trim_dac bias_bm cal_switch cmp_sa
TYPED := bgr_core core_startup trim_dac bias_bm cal_switch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/selfcal_ref.toml

.PHONY: all netlists schematics test own-tests signoff op-from-zero supply-dip \
        res-unit sensitivity mismatch-devices mismatch-ss-cold dac-samples resistor-tc mismatch-budget crossings step \
        check-blocks logic-compare code-compare model-parameters review-drift clean

# main job: everything that the benches simulate, then the whole-circuit power-up at tt
all: netlists logic layout
	signoff sim $(CONFIG) startup --corner tt --at tramp=5e-05 --at vos=0 --samples 0 --out build/main

netlists: $(NETLISTS) build/tian/ref_analog_tian.spice

build/tian/ref_analog_tian.spice: spice/ref_analog.spice benches/tian_copy.tcl
	tclsh benches/tian_copy.tcl $< $@

# xschem exits 0 even when it writes nothing, so the netlist is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# leaves typed out by leafgen.tcl from their device lists
schematics: $(TYPED:%=xschem/%.sch)

xschem/%.sch: xschem/src/%.tcl xschem/leafgen.tcl
	tclsh xschem/leafgen.tcl $< $@

include flow/logic.mk
include layout/layout.mk

# test command: the project's own short tests, then sign-off
test: own-tests signoff

own-tests: netlists logic layout
	bash tests/run_own_tests.sh

# Sign-off runs two benches at once, as on the 2-core machine that CI must also fit: runs
# side by side are memory-bound, and make test took 240 CPU-minutes with eight at once
# against 153 with two (CI runs 1 and 2), and 148.4 and 185.5 with four (CI runs 8 and 9).
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 2 ] && n=2; echo $$n)

# the drawn core alone first, then the macro with the core extracted
signoff: netlists logic layout
	signoff run -j $(SIGNOFF_JOBS) signoff/bgr_core.toml
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

# recorded runs, outside CI
op-from-zero: netlists logic
	signoff sim $(CONFIG) op_zero --corner ss_cold

supply-dip: netlists logic
	signoff sim $(CONFIG) dip --corner ss_cold

res-unit:
	ngspice -b benches/res_unit.sp | grep -E '_ohm|rthz'

sensitivity: netlists
	signoff sim $(CONFIG) sensitivity --corner tt

mismatch-devices:
	signoff sim $(CONFIG) mismatch_devices --corner tt --samples 30

# VREF sigma after the DC search on 30 mismatch samples at ss_cold, about 20 CPU-minutes
mismatch-ss-cold: netlists layout
	signoff sim -j 2 $(CONFIG) mismatch --corner ss_cold --samples 30 --out build/mismatch_ss_cold

# DAC steps and range on 30 mismatch samples, about 3 CPU-hours
dac-samples: netlists
	signoff sim -j 2 $(CONFIG) dac --corner tt --samples 30 --out build/dac_samples

# VREF's response to one trim step in the closed loop, at every corner
step: netlists layout
	signoff sim -j 3 $(CONFIG) step --corner tt,ss_cold,ff_hot --samples 0 --out build/step

# drift with the resistor's temperature coefficient restored in a copy of the netlists
resistor-tc: netlists
	bash benches/resistor_tc.sh

# each block's shortest bench at the crossed corners of benches/crossings.toml
CROSSED_BENCHES := bias_start core_balance loop held dac
CROSSED_CORNERS := ss_cold_high ff_hot_low ss_cold_passives_low ff_hot_passives_high

crossings: netlists
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$${bench}_$$corner \
	        | grep -E "^$$bench" || echo "$$bench $$corner: no figures"; \
	done; done

# VREF against a small shift of each matched group, and the source headroom
mismatch-budget: netlists
	signoff sim $(CONFIG) budget --corner tt --schematic --out build/budget_tt
	signoff sim $(CONFIG) budget --corner ss_cold --schematic --out build/budget_ss_cold

# The whole circuit with the logic co-simulated and on the kit's transistor-level cells:
# every corner after the 1 us ramp and two mismatch samples at tt, about an hour of CPU
COMPARED := trim_code vref_v vos_after_mv t_cal_us t_done_us idd_ua

build/logic_compare/startup_cells.sp: benches/startup.sp benches/cells_deck.tcl
	@mkdir -p $(@D)
	tclsh benches/cells_deck.tcl $< $@

logic-compare: netlists logic layout build/logic_compare/startup_cells.sp
	signoff sim -j 4 benches/logic_compare.toml startup startup_cells --corner tt,ss_cold,ff_hot \
	    --at tramp=1e-6 --samples 0 --out build/logic_compare/corners
	signoff sim -j 4 benches/logic_compare.toml startup startup_cells --corner tt \
	    --at tramp=5e-5 --samples 2 --out build/logic_compare/samples
	tclsh benches/compare_runs.tcl build/logic_compare/corners/spec/startup \
	    build/logic_compare/corners/spec/startup_cells $(COMPARED) cpu_s
	tclsh benches/compare_runs.tcl -by sample build/logic_compare/samples/spec/startup \
	    build/logic_compare/samples/spec/startup_cells $(COMPARED) cpu_s

# On 30 mismatch samples at tt, the code that the whole circuit finds against the code of
# the DC search of the same sample (the mismatch bench), within one code
code-compare: netlists logic layout
	signoff sim -j 4 $(CONFIG) startup --corner tt --at tramp=5e-5 --at vos=0 --samples 30 --out build/code_compare/startup
	signoff sim -j 4 $(CONFIG) mismatch --corner tt --samples 30 --out build/code_compare/mismatch
	tclsh benches/compare_runs.tcl -by sample -within 1 build/code_compare/mismatch/spec/mismatch \
	    build/code_compare/startup/spec/startup trim_code vos_after_mv

# Model parameters from the model bench at each corner, committed for the logic's bench
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_VERILOG = model/selfcal_ref_model.sv rtl/cal_sar.sv $(LOGIC_CELL_MODELS)

model-parameters: netlists logic layout
	signoff sim -j 2 $(CONFIG) model --corner tt,ss_cold,ff_hot --out build/model
	@mkdir -p model/parameters
	@for corner in $(MODEL_CORNERS); do \
	    run=build/model/spec/model/$$corner; \
	    grep -q '^err_mv = ' $$run/command.log && [ -s $$run/parameters.txt ] \
	        || { echo "model-parameters: the model bench failed at $$corner, see $$run"; exit 1; }; \
	    { echo "# make model-parameters wrote this from the model bench at $$corner"; \
	      cat $$run/parameters.txt; } > model/parameters/$$corner.txt; \
	done

# Drift of 30 mismatch samples after their DC search, and of one part with -12 mV of input
# offset, against the model's drift at each one's code (tt's parameters), about 70 CPU-minutes
review-drift: netlists layout build/model_codes/codes_tb.vvp
	signoff sim -j 2 $(CONFIG) drift --corner tt --samples 30 --out build/review_drift/samples
	signoff sim $(CONFIG) drift --corner tt --samples 0 --at vos=-0.012 --out build/review_drift/offset
	vvp -n build/model_codes/codes_tb.vvp +model_parameters=model/parameters/tt.txt > build/review_drift/codes.txt
	tclsh benches/model_drift_compare.tcl build/review_drift/codes.txt \
	    build/review_drift/samples/spec/drift build/review_drift/offset/spec/drift

build/model_codes/codes_tb.vvp: model/selfcal_ref_model_codes_tb.sv $(MODEL_VERILOG)
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s selfcal_ref_model_codes_tb -o $@ $^

# the amplifier's and the comparator's own benches, at tt
check-blocks: netlists
	cd benches && ngspice -b ea_fc_check.sp | grep -E '^[a-z_]+ = '
	cd benches && ngspice -b cmp_sa_check.sp | grep -E '^[a-z_]+ = '

clean:
	rm -rf build

# Datasheet plots into doc/, each from its own bench's runs under build/plots (about 45
# CPU-minutes, most of it the 30 mismatch samples). matplotlib goes into a virtual
# environment there. A missed row does not stop a plot, because the plot script checks the
# figures it reads.
PLOTS := build/plots
PLOTS_PYTHON := $(PLOTS)/venv/bin/python
PLOTS_VENV := $(PLOTS)/venv.done
PLOT_SCRIPT := doc/plots/plots.py
PLOT_CORNERS := tt ss_cold ff_hot
PLOT_PNGS := doc/vref_temperature.png doc/vref_mismatch.png doc/power_up.png doc/psr.png \
             doc/dac_transfer.png

.PHONY: plots
plots: $(PLOT_PNGS)

$(PLOTS_VENV): doc/plots/requirements.txt
	rm -rf $(PLOTS)/venv
	python3 -m venv $(PLOTS)/venv
	$(PLOTS)/venv/bin/pip install --quiet -r $<
	touch $@

# bench runs
$(PLOTS)/drift_%.done: benches/drift.sp | netlists logic layout
	signoff sim $(CONFIG) drift --corner $* --out $(PLOTS)/drift_$* > $(PLOTS)/drift_$*.log 2>&1 \
	    || echo "plots: drift at $* has a row not met or not measured, see $(PLOTS)/drift_$*.log"
	touch $@

$(PLOTS)/mismatch.done: benches/mismatch.sp | netlists logic layout
	signoff sim -j 2 $(CONFIG) mismatch --corner tt --samples 30 --out $(PLOTS)/mismatch \
	    > $(PLOTS)/mismatch.log 2>&1 || echo "plots: mismatch has a row not met or not measured, see $(PLOTS)/mismatch.log"
	touch $@

$(PLOTS)/startup_tt.done: benches/startup.sp | netlists logic layout
	signoff sim $(CONFIG) startup --corner tt --at tramp=5e-05 --at vos=0 --samples 0 \
	    --out $(PLOTS)/startup_tt > $(PLOTS)/startup_tt.log 2>&1 \
	    || echo "plots: startup has a row not met or not measured, see $(PLOTS)/startup_tt.log"
	touch $@

$(PLOTS)/psr_tt.done: benches/psr.sp | netlists logic layout
	signoff sim $(CONFIG) psr --corner tt --at vdd=1.62 --at side=0 --out $(PLOTS)/psr_tt \
	    > $(PLOTS)/psr_tt.log 2>&1 || echo "plots: psr has a row not met or not measured, see $(PLOTS)/psr_tt.log"
	touch $@

$(PLOTS)/dac_tt.done: benches/dac.sp | netlists logic layout
	signoff sim $(CONFIG) dac --corner tt --samples 0 --at supply_ends=0 --at temp=27 \
	    --out $(PLOTS)/dac_tt > $(PLOTS)/dac_tt.log 2>&1 \
	    || echo "plots: dac has a row not met or not measured, see $(PLOTS)/dac_tt.log"
	touch $@

# The model runs in Icarus at the code and supply of the transistors' drift run.
$(PLOTS)/model_vref_tb: doc/plots/model_vref_tb.sv model/selfcal_ref_model.sv rtl/cal_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s model_vref_tb -o $@ $^ $(LOGIC_CELL_MODELS)

$(PLOTS)/model_%.txt: $(PLOTS)/drift_%.done model/parameters/%.txt $(PLOTS)/model_vref_tb
	run=$(PLOTS)/drift_$*/spec/drift/$*; \
	code=$$(sed -n 's/^trim_code = //p' $$run/run.log); \
	vdd=$$(sed -n 's/^\.param vdd=//p' $$run/run.sp); \
	vvp -n $(PLOTS)/model_vref_tb +model_parameters=model/parameters/$*.txt +vdd=$$vdd \
	    +code=$$code > $@

# Each run folder is found by its bench's name, and there must be exactly one.
one_run = $$(set -- $(PLOTS)/$(1)/spec/$(2)/*/; [ $$\# -eq 1 ] && [ -d "$$1" ] \
    || { echo "plots: not exactly one run in $(PLOTS)/$(1)" >&2; exit 1; }; echo $$1)

doc/vref_temperature.png: $(PLOT_CORNERS:%=$(PLOTS)/drift_%.done) $(PLOT_CORNERS:%=$(PLOTS)/model_%.txt) \
                          $(PLOT_SCRIPT) $(PLOTS_VENV)
	$(PLOTS_PYTHON) $(PLOT_SCRIPT) drift --corners $(PLOT_CORNERS) \
	    --drift $(foreach corner,$(PLOT_CORNERS),$(PLOTS)/drift_$(corner)/spec/drift/$(corner)/run.log) \
	    --model $(PLOT_CORNERS:%=$(PLOTS)/model_%.txt) --out $@

doc/vref_mismatch.png: $(PLOTS)/mismatch.done $(PLOT_SCRIPT) $(PLOTS_VENV)
	$(PLOTS_PYTHON) $(PLOT_SCRIPT) mismatch --samples 30 \
	    --runs $$(seq -f '$(PLOTS)/mismatch/spec/mismatch/tt_sample_%g/run.log' 1 30) --out $@

doc/power_up.png: $(PLOTS)/startup_tt.done $(PLOT_SCRIPT) $(PLOTS_VENV)
	run=$(call one_run,startup_tt,startup); \
	$(PLOTS_PYTHON) $(PLOT_SCRIPT) power_up --wave $$run/startup_wave.txt --run-log $$run/run.log \
	    --release 51e-6 --out $@

doc/psr.png: $(PLOTS)/psr_tt.done $(PLOT_SCRIPT) $(PLOTS_VENV)
	run=$(call one_run,psr_tt,psr); \
	$(PLOTS_PYTHON) $(PLOT_SCRIPT) psr --sweep $$run/psr_ac.txt --run-log $$run/run.log --out $@

doc/dac_transfer.png: $(PLOTS)/dac_tt.done $(PLOT_SCRIPT) $(PLOTS_VENV)
	run=$(call one_run,dac_tt,dac); \
	$(PLOTS_PYTHON) $(PLOT_SCRIPT) dac --run-log $$run/run.log --out $@

# VREF noise at tt, with the resistor bodies' thermal noise that ngspice leaves out
.PHONY: noise
noise: netlists logic layout
	bash benches/noise_resistors.sh
