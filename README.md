# selfcal_ref

selfcal_ref is a 0.8 V current-mode (Banba) bandgap reference macro for a SKY130
microcontroller. It runs from an unregulated 1.62 to 1.98 V rail over -40 to 125 C and
feeds the ADC's reference buffer and the brown-out detector. At every power-up it trims
the offset of its own error amplifier with a 6-bit current DAC, a StrongARM comparator and
a successive-approximation search in sky130_fd_sc_hd logic, so production test needs no
trim step.

## Block diagram

```
 VDD ──┬──────────────────────┬─────────────────────────────┬──────────────────────┐
       │ bias_bm              │ bgr_core                    │ ea_fc                │
       │ beta multiplier,     │ M1 M2 M3 (lvt, cascoded)    │ PMOS-input folded    │
       │ replica core, start- │ x: Q1 ∥ R2a-TX-R2b          │ cascode, INP INN     │
       │ up                   │                             │                      │
       │ IBP ─────────────────┼─────────────────────────────┼─► bias               │
       │ IREF ──► trim_dac ───┼─────────────────────────────┼─► FP, FN             │
       │ GH, GHC (held gate)  │ y: R1-Q2(8) ∥ R2a-TY-R2b    │ OUT                  │
       │                      │ M3 ─► VREF ─► R3            │                      │
       │                      │ core_startup on VREF - TX   │                      │
       └──────────────────────┴─────────────────────────────┴──────────────────────┘
 cal_switch  run: INP ← TY, INN ← TX, G ← OUT    CAL: INP, INN ← TX, G ← GH, OUT ← GHC while HOLD
 cmp_sa      StrongARM and SR latch, OUT against GH, clocked by CMPCLK ─► CMP
 cal_sar     CLK RST_N CMP ─► TRIM5..TRIM0, CAL, HOLD, CMPCLK, DONE
```

The leaves are xschem schematics in `xschem/` (five of them typed out by
`xschem/leafgen.tcl` from the device lists in `xschem/src/`), the levels above are
hand-written SPICE in `spice/`, and the logic is SystemVerilog in `rtl/`, synthesised by
Yosys and written as the kit's transistor-level cells by OpenROAD. The core `bgr_core` is
drawn by the Magic script `layout/bgr_core.tcl` (below), and every sign-off row simulates
it extracted with capacitance only; the other blocks are simulated as schematics with
estimated wire loads.

![bgr_core as drawn, 401 x 260 um](doc/bgr_core_layout.png)

GH, the gate that holds the core during calibration, comes from a replica of the core
balanced by its own small amplifier, so the held core runs within about 2 % of its run
current at every corner, and IREF, the DAC's reference, is a cascoded copy of it that
moves about 0.1 % over the supply range (row `iref_line`). A Banba core with its pnps off is two plain
resistors in which no amplifier sees an error, so both start-ups sense the pnps' own
conduction: the replica's compares its Q1 with a reference pnp fed from the beta
multiplier, and `core_startup` senses VREF - TX, which is R3 times the core's Q1 current.
The beta multiplier and the amplifier's bias are cascoded, so the trim's weight at the
amplifier input moves 0.33 to 0.42 % over the supply (row `dac_range_supply`, CI run 8).
Every resistor is built from one res_xhigh_po unit, W = 5.73 um and L = 80 um (28.2 kOhm).

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 1 MHz calibration clock |
| RST_N | in | power-on reset; low holds the macro in calibration mode, its release starts a calibration |
| VREF | out | 0.8 V reference, about 180 kOhm source resistance |
| DONE | out | high when calibration is over and VREF has settled to within 0.5 % |
| TRIM5..TRIM0 | out | the trim code found, for test |

After RST_N rises the logic synchronises the release over two clocks, waits 26 clocks
for the bias with the trim code at mid-scale, and then decides the six trim bits MSB
first, three clocks a bit. CAL falls 45 to 46 clocks after the release, and DONE rises 16
clocks later, so a user can start conversions on DONE. The 26 clocks cover the bias's
settling: the DAC's reference comes within 1 % of its DC value 11 to 27 us after a 1 us
supply ramp (slowest at ff_hot, 125 C), so the first decision falls about 4 us after it,
and the held gate GH within 1 % after about 5 us (rows `bias_startup` and `bias_replica`,
`doc/design_notes.rst`),
and the 16 clocks the loop's (VREF within 0.1 % of its final value 2.8 to 4.2 us after
CAL falls, in the whole-circuit runs of `doc/design_notes.rst`).

Once DONE is high the macro gates its own logic clock off with the kit's clock-gate cell
(sky130_fd_sc_hd__dlclkp_4): no flop or gate of the logic switches beside the calibrated
reference, and the logic's dynamic current leaves the running supply current. Only the
CLK input buffer and the clock gate's input still see the clock, so CLK may keep running
or stop after DONE. A new RST_N low clears DONE, restarts the logic's clock and repeats the
calibration; without a clock the macro stays held with CAL high.

## Simulating the whole circuit

The whole-circuit benches run every analog block as transistors, with the core as drawn
and extracted, and the logic co-simulated: the kit-cell netlist that Yosys writes
(`build/logic/cal_sar.v`) runs in Icarus inside ngspice through `d_cosim`, with unit cell
delays of 1 ns. `flow/cosim.tcl` writes the wrapper module and a bridge subcircuit of the
same name and ports as the transistor netlist from that netlist, so the co-simulated logic
is always the one the flow writes. Its inputs are loaded by the cells' pin capacitance
from Liberty and read at half the supply, and its outputs follow the supply through about
a _1 cell's output resistance. The rows `startup`, `function`, `function_tt`,
`supply_current`, `done_valid` and `vref_held` come from these runs, and so do the own
rows on parts with a real input offset of -12 and +12 mV (`offset_trimmed`, a threshold
shift of the amplifier's input pair) and after a 1 ms supply ramp (`function_slow_ramp`,
`done_valid_slow_ramp`, `vref_held_slow_ramp`). The logic's
transistors keep a row of their own, `logic_transistors`: the `logic_cells` bench runs one
search against a known code on the kit's transistor-level cells at every corner and counts
the failed checks of the code and of the CAL, DONE and comparator-clock edges.

The co-simulation leaves out the logic's own supply current and the clock's coupling onto
VREF. `make logic-compare` ran both views on the same decks (every corner after the 1 us
ramp and two mismatch samples at tt, `doc/design_review.rst`): the trim code, VREF at the
corners and the offset left at the amplifier inputs agree, CAL and DONE come 3 to 5 ns
later co-simulated, the transistor-level logic draws 0.026 uA (ss_cold) to 0.25 uA
(ff_hot) more supply current after DONE and puts 2.9 to 8.2 uV of clock ripple on VREF,
and a run costs 62 to 88 CPU-s co-simulated against 551 to 740 on transistors.
On the two mismatch samples VREF differs by 0.44 and 1.83 mV, because the logic's
transistors change which random draws some analog devices get; the same co-simulated deck
with those transistors added unconnected reads the transistor-level VREF exactly.

## The model, the logic's own benches and the datasheet

`model/selfcal_ref_model.sv` is a real-number view of the macro with the same ports, plus
the temperature and the amplifier's input offset as real inputs. VREF follows the core's
equations (a linear term and the T ln T curvature of the Banba sum, a line term, and the
offset gain times the offset left at the amplifier's input, which is the applied offset
plus the trim step times the code's distance from its zero), and the comparator decides
from the same residual, so `cal_sar` runs its search on the model as it does on the
transistors. The `model` bench (a command bench, `benches/model.sh`) makes its own block
runs at the corner it is given (18 to 19 operating points of the closed-loop core, bias and
DAC in one ngspice run), fits the model's parameters to them, runs the model with the logic
in Icarus and compares it with the transistors at 0 and 85 C, which the fit does not use
(row `model`). It also prints the model's drift at every one of the 64 codes, which no CI
transistor run could reach (own row `model_drift_codes` at the specification's
100 ppm/C). `make model-parameters` writes each corner's fitted parameters to
`model/parameters/`, which the logic's bench reads. The planted DAC-reference fault
(`tests/faults/dac_reference_ptat.patch`, IREF from the beta multiplier's PTAT current)
moves the end codes' drift to 516 to 622 ppm/C and is caught by `model_drift_codes`.

The `logic` bench runs a self-checking testbench of `cal_sar` around the model
(`benches/logic_tb.sv`: offsets from three steps below code 0 to three above code 63 at
the parameters of every corner and at -40, 27 and 125 C, the code against the model's
ideal and its own search, CAL and DONE against their clock counts, resets in the middle of
a search) and a reset test (`benches/logic_reset_tb.sv`: RST_N released and asserted at
eight points of the sequence with the clock running and stopped, every unknown or floating
output counted), both on the RTL and on the synthesised kit-cell netlist (rows
`logic_bench` and `logic_reset`). The planted logic fault
(`tests/faults/cal_sar_keep_rule.patch`, the keep rule inverted) fails every calibration.
The `flow` bench runs `cal_sar` through the kit's stock OpenROAD flow (`flow/run_flow.sh`,
`flow/config.mk`, sky130hd, slow and fast Liberty corners, 1 MHz with a 5 % derate) and
prints the routing, DRC and antenna violations and the worst setup and hold slack of the
two corners (rows `flow_violations`, `flow_setup`, `flow_hold`); it fails if the clock
buffer, the two clock gates or the NOR in front of the comparator's gate did not survive
as the cells the RTL names.

`doc/datasheet.rst` is the macro's datasheet, and `make plots` draws its plots from the
benches' own output (`doc/plots/plots.py`, with matplotlib installed into a virtual
environment under `build/`).

## Results

The table is signoff's `spec/table.md` from the `signoff run signoff/selfcal_ref.toml` of
`make test` in CI run 9 (ff5a3fb, a clean clone); CI run 10 (below) gave the same table. In every row the core is the
drawn layout, extracted by Magic with capacitance only (the run's netlist folder holds
`bgr_core.spice` as extracted); the other blocks are schematics with estimated wire
loads, which is why signoff labels the rows "on the schematic". The whole-circuit rows
co-simulate the logic, as described above. The model's rows are judged at every corner,
and the logic's bench, reset test and flow at tt only, because they take every corner's
model parameters, or the slow and fast Liberty corners, in one run.
The held-VREF row misses after the 1 us ramp, where VREF is still near 0 V at
the end of the ramp and then overshoots as the core starts (0.85 to 1.04 V, 1.65 V before
the new start-ups), and the replica row misses at ff_hot after the 1 us ramp, where the
DAC line needs 26.9 us to come within 1 % (the search waits for it, see above).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF box drift over -40 to 125 C after calibration at the corner's temperature and supply | at most 100 | 37.395 | ppm/C | ff_hot | 34.142 | 37.395 | met on the schematic |
| VREF box drift after calibration, stretch goal | at most 40 | 37.395 | ppm/C | ff_hot | 34.142 | 37.395 | met on the schematic (stretch) |
| VREF sigma after calibration (DC search of the same sign test), 30 mismatch samples at 27 C | at most 5 | 3.8866 | mV | tt, sigma of 30 samples | 3.8866 | 3.8866 | met on the schematic |
| VREF sigma after calibration, stretch goal | at most 2.5 | 3.8866 | mV | tt, sigma of 30 samples | 3.8866 | 3.8866 | missed on the schematic (stretch) |
| amplifier input-referred offset before calibration, sigma of 30 samples (reported) | no limit | 1.0884 | mV | tt, sigma of 30 samples | 1.0884 | 1.0884 | measured on the schematic (stretch) |
| amplifier input-referred offset after calibration, sigma of 30 samples (reported) | no limit | 0.12414 | mV | tt, sigma of 30 samples | 0.12414 | 0.12414 | measured on the schematic (stretch) |
| VREF change from 1.62 to 1.98 V at both temperature ends | at most 4 | 0.2784 | mV | ff_hot temp=125 | 0.0164 | 0.2784 | met on the schematic |
| supply rejection at 10 kHz, 1.62 V | at least 40 | 46.855 | dB | ff_hot vdd=1.62 | 46.855 | 54.796 | met on the schematic |
| VREF error from its final value 100 us after reset release, supply ramps of 1 us and 50 us ending before release | at most 0.5 | 8.117e-07 | % | ss_cold tramp=5e-05 | 1.2431e-07 | 8.117e-07 | met on the schematic |
| phase margin of the amplifier loop through the core | at least 55 | 74.243 | deg | ss_cold | 74.243 | 81.072 | met on the schematic |
| supply current at typical, 1.8 V, 27 C, calibrated and running | at most 60 | 43.23 | uA | tt tramp=5e-05 | 43.23 | 43.23 | met on the schematic |
| offset-trim DAC range from code 0 to code 63, referred to the amplifier input | at least 24 | 27.68 | mV | ss_cold | 27.68 | 28.224 | met on the schematic |
| largest step between adjacent trim codes, referred to the amplifier input | at most 0.5 | 0.4545 | mV | tt | 0.4463 | 0.4545 | met on the schematic |
| whole circuit at typical with mismatch: the on-chip calibration leaves at most 1 mV of amplifier offset | at most 1 | 0.262 | mV | tt tramp=5e-05 sample 4 | 0.0111 | 0.262 | met on the schematic |
| whole circuit at every corner: calibrates after reset release and settles VREF to 0.8 V within 3% | at least 0.776, at most 0.824 | 0.80445 | V | ff_hot tramp=1e-06 | 0.80078 | 0.80445 | met on the schematic |
| beta-multiplier current within 2% of its final value 20 us after the supply ramp ends | at most 2 | 0 | % | tt tramp=1e-06 | 0 | 0 | met on the schematic |
| real-number model against the transistors' VREF over -40 to 125 C | at most 1.5 | 0.3726 | mV | ff_hot | 0.1258 | 0.3726 | met on the schematic |
| self-checking calibration-logic bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the calibration logic after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the calibration logic at slow and fast corners, 5% derate, 1 MHz | at least 0 | 396.57 | ns | tt | 396.57 | 396.57 | met |
| worst hold slack of the calibration logic at slow and fast corners, 5% derate | at least 0 | 0.1 | ns | tt | 0.1 | 0.1 | met |
| VREF change from 1.62 to 1.98 V on a part whose offset needs a trim code near an end of the range | at most 4 | 0.7554 | mV | ff_hot side=2 temp=125 | 0.27 | 0.7554 | met on the schematic |
| VREF within 0.5 % of its final value when DONE rises | at most 0.5 | 6.6008e-05 | % | ff_hot tramp=1e-06 | 6.8558e-06 | 6.6008e-05 | met on the schematic |
| VREF back within 3 % of 0.8 V 50 us after a 5 us supply dip without reset, both residual offset signs | at least 0.776 | 0.79553 | V | ss_cold | 0.79553 | 0.7991 | met on the schematic |
| VREF back within 3 % of 0.8 V 50 us after a 5 us supply dip without reset, both residual offset signs | at most 0.824 | 0.80975 | V | ff_hot | 0.80604 | 0.80975 | met on the schematic |
| VREF with CAL and HOLD high and the code at mid-scale, error from 0.8 V (DC, the core held from GH) | at most 10 | 0.91925 | % | ff_hot temp=-40 | 0.25484 | 0.91925 | met on the schematic |
| core branch current held from GH against its run current at the same code | at most 5 | 1.746 | % | ff_hot temp=125 | 1.4704 | 1.746 | met on the schematic |
| DAC reference current IREF, change from 1.62 to 1.98 V at both temperature ends | at most 0.5 | 0.12181 | % | ff_hot temp=-40 | 0.080964 | 0.12181 | met on the schematic |
| supply rejection at 10 kHz, 1.62 V, on a part whose offset needs a trim code near an end of the range | at least 40 | 44.377 | dB | ff_hot side=2 vdd=1.62 | 44.377 | 52.399 | met on the schematic |
| phase margin of the amplifier loop through the core with the trim at either end of its range | at least 55 | 73.535 | deg | ss_cold code=63 | 73.535 | 82.341 | met on the schematic |
| largest step between adjacent trim codes on 5 mismatch samples, referred to the amplifier input | at most 0.5 | 0.4763 | mV | tt sample 3 | 0.4447 | 0.4763 | met on the schematic |
| trim range from code 0 to code 63 on 5 mismatch samples, referred to the amplifier input | at least 24 | 26.87 | mV | tt sample 1 | 26.87 | 28.585 | met on the schematic |
| VREF within 10 % of 0.8 V from the end of the supply ramp until CAL falls, the macro held | at most 10 | 100.03 | % | tt tramp=1e-06 | 0.37381 | 100.03 | missed on the schematic |
| calibration logic on the kit's transistor-level cells: failed checks of one search (code, CAL and DONE edges, comparator clock) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| offset left at the amplifier inputs after calibration, at most one step, on parts with a real input offset of -12 and +12 mV after the 1 us ramp | at most 0.5 | 0.3737 | mV | tt tramp=1e-06 vos=0.012 | 0.0487 | 0.3737 | met on the schematic |
| whole circuit after a 1 ms supply ramp: calibrates after reset release and settles VREF to 0.8 V within 3% | at least 0.776, at most 0.824 | 0.80445 | V | ff_hot tramp=0.001 | 0.80078 | 0.80445 | met on the schematic |
| VREF within 0.5 % of its final value when DONE rises, after a 1 ms supply ramp | at most 0.5 | 1.9144e-05 | % | ff_hot tramp=0.001 | 3.2843e-06 | 1.9144e-05 | met on the schematic |
| VREF within 10 % of 0.8 V from the end of a 1 ms supply ramp until CAL falls, the macro held | at most 10 | 0.83939 | % | ff_hot tramp=0.001 | 0.37888 | 0.83939 | met on the schematic |
| DAC range referred to the amplifier input, change from 1.62 to 1.98 V at both temperature ends | at most 1 | 0.42168 | % | ss_cold supply_ends=1 temp=125 | 0.32821 | 0.42168 | met on the schematic |
| held replica 20 us after the supply ramp against its DC point: the largest error of a core source unit's current on GH, of the replica's hx and of a DAC unit's current | at most 1 | 2.3693 | % | ff_hot tramp=1e-06 | 3.5751e-05 | 2.3693 | missed on the schematic |
| box drift over -40 to 125 C that the fitted model predicts at every trim code, the offset set so that the search ends at that code, calibrated at -40, 27 and 125 C | at most 100 | 94.636 | ppm/C | ff_hot | 70.759 | 94.636 | met on the schematic |

The drawn core alone (`signoff run signoff/bgr_core.toml` in the same CI run) ends in
SIGNOFF PASS: no DRC violation in Magic's rules or the kit's KLayout deck, LVS matched,
capacitance extracted, its own row (VREF where the taps balance, 0.8032 to 0.8070 V) met
at the three corners, and the planted layout fault caught.

Rows not yet met, and parts not yet built, are listed with their reasons in
`signoff/pending`, which CI prints. The design review and its results are in
`doc/design_review.rst`; the failures met while designing are in `doc/design_notes.rst`.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: netlists, logic, the drawn core, then the whole-circuit power-up at tt with a 50 us ramp (into `build/main`), printing VREF, the trim code, the residual offset, the time CAL fell and the time DONE rose |
| `make test` | the test command: the project's own short tests (`tests/run_own_tests.sh`), then `signoff run` on `signoff/bgr_core.toml` (the drawn core: DRC, LVS, extraction, its own row and the planted layout fault) and on `signoff/selfcal_ref.toml` |
| `make test-logic`, `make test-logic-spice` | the calibration logic alone: in Icarus on the RTL and the kit-cell netlist (part of `make test`), and on the kit's transistor-level cells at tt, ss_cold and ff_hot (the `logic_cells` bench of row `logic_transistors`, which `make test` also runs) |
| `make layout`, `make layout-png` | draw `bgr_core` in Magic into `build/layout`, and its picture `doc/bgr_core_layout.png` |
| `make op-from-zero`, `make supply-dip`, `make sensitivity`, `make res-unit` | recorded runs of the design review |
| `make mismatch-budget`, `make mismatch-devices` | VREF against a small shift of each matched group, and the kit's mismatch of single device pairs |
| `make dac-samples`, `make crossings`, `make resistor-tc` | recorded runs: the DAC on 30 mismatch samples, each block's shortest bench at crossed corners, and drift with the resistor's temperature coefficient restored in a copy of the netlists |
| `make model-parameters`, `make review-drift` | the model bench at the three corners, writing `model/parameters/`, and drift on 30 mismatch samples and one end-code part against the model (design review finding 6) |
| `make logic-bench`, `make flow` | the logic's bench and reset test in Icarus, and the stock OpenROAD flow on `cal_sar` into `build/flow` |
| `make plots`, `make noise` | the datasheet's plots, and the noise estimate with the resistor noise added by hand |
| `make mismatch-ss-cold` | recorded run: VREF sigma after the DC search on 30 mismatch samples at ss_cold |
| `make logic-compare`, `make code-compare` | recorded runs: the whole circuit with the logic co-simulated against the same circuit on the logic's transistor-level cells, and the code that the whole circuit finds on 30 mismatch samples against the DC search of the same samples |

The project needs `signoff`, the sign-off command installed on this machine, beside
ngspice, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD with its stock flow scripts under
`$FLOW_HOME`, Icarus Verilog and the sky130A kit under `$PDK_ROOT`. The plots need Python's
matplotlib, which `make plots` installs from PyPI, and the layout's picture KLayout's Python;
everything else is scripted in Tcl and
shell.
The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

CI (`.ci/run`) installs its Debian packages, checks for the other tools, builds
everything from source, runs `make` (the main job) and then `make test`, and prints the
CPU time of `make test` and the `cpu_s` figure that every whole-circuit run prints
(ngspice's user plus system time), each against its budget: 150 CPU-minutes for
`make test` and 3 CPU-minutes a whole-circuit run, so that CI fits two hours on a 2-core
machine. CPU time moves with the machine's load, so CI prints these figures and does not
judge them. Sign-off runs two benches at once (one on a 1-core machine), as on the 2-core machine
that CI must also fit.

CI run 10 (22b6f31, a clean clone on the 8-core machine with ../shared beside it and an
empty HOME, 2026-12-26) was green: 63 passed, 0 failed, SIGNOFF PASS for `bgr_core`
and SIGNOFF OPEN for `selfcal_ref` (36 of 38 spec items and 3 of 3 planted faults, every
open item in `signoff/pending`), 66 minutes of wall time and 121.2 CPU-minutes for
`make test` with two benches at once. Its rows read as in CI run 9 (ff5a3fb), which had run
four benches at once and taken 185.5 CPU-minutes (`doc/design_notes.rst`, CI run 9 over
the CPU budget). The whole-circuit runs simulate the ramp and 145 us after reset release:

| run (corner, ramp, offset or mismatch sample) | cpu_s, CI run 10 |
|---|---|
| ff_hot_tramp_0.001 | 510.8 |
| ff_hot_tramp_1e-06 | 46.8 |
| ff_hot_tramp_1e-06_vos_-0.012 | 90.2 |
| ff_hot_tramp_1e-06_vos_0.012 | 81.0 |
| ff_hot_tramp_5e-05 | 138.0 |
| ss_cold_tramp_0.001 | 179.2 |
| ss_cold_tramp_1e-06 | 87.3 |
| ss_cold_tramp_1e-06_vos_-0.012 | 82.2 |
| ss_cold_tramp_1e-06_vos_0.012 | 77.2 |
| ss_cold_tramp_5e-05 | 89.2 |
| tt_tramp_0.001 | 179.7 |
| tt_tramp_1e-06 | 62.8 |
| tt_tramp_1e-06_vos_-0.012 | 81.1 |
| tt_tramp_1e-06_vos_0.012 | 84.3 |
| tt_tramp_5e-05 | 74.9 |
| tt_tramp_5e-05_sample_1 | 61.4 |
| tt_tramp_5e-05_sample_2 | 68.5 |
| tt_tramp_5e-05_sample_3 | 65.0 |
| tt_tramp_5e-05_sample_4 | 52.1 |
| tt_tramp_5e-05_sample_5 | 52.3 |
| all 20 | 2164 (36.1 CPU-minutes) |

CI makes two more whole-circuit runs: the main job's (84.5 CPU-s, before `make test`)
and the own test of the input offset (99.1 CPU-s). The run after the 1 ms ramp at
ff_hot is over the 3 CPU-minutes a run may take (`cpu-slow-ramp` in `signoff/pending`).
