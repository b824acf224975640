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
       │                      │ core_startup on G           │                      │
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

![bgr_core as drawn, 299 x 348 um](doc/bgr_core_layout.png)

GH, the gate that holds the core during calibration, comes from a replica of the core
balanced by its own small amplifier, so the held core runs within about 2 % of its run
current at every corner, and IREF, the DAC's reference, is a cascoded copy of it that
moves less than 0.3 % over the supply range.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 1 MHz calibration clock |
| RST_N | in | power-on reset; low holds the macro in calibration mode, its release starts a calibration |
| VREF | out | 0.8 V reference, about 180 kOhm source resistance |
| DONE | out | high when calibration is over and VREF has settled to within 0.5 % |
| TRIM5..TRIM0 | out | the trim code found, for test |

After RST_N rises the logic synchronises the release over two clocks, waits 20 clocks
for the bias with the trim code at mid-scale, and then decides the six trim bits MSB
first, three clocks a bit. CAL falls 39 to 40 clocks after the release, and DONE rises 16
clocks later, so a user can start conversions on DONE. The 20 clocks cover the bias's
settling (the beta multiplier's current within 0.012 % of its final value 20 us after the
supply ramp ends at every corner, row `bias_startup`)
and the 16 clocks the loop's (VREF within 0.1 % of its final value 2.8 to 4.2 us after
CAL falls, in the whole-circuit runs of `doc/design_notes.rst`).

Once DONE is high the macro gates its own logic clock off with the kit's clock-gate cell
(sky130_fd_sc_hd__dlclkp_4): no flop or gate of the logic switches beside the calibrated
reference, and the logic's dynamic current leaves the running supply current. Only the
CLK input buffer and the clock gate's input still see the clock, so CLK may keep running
or stop after DONE. A new RST_N low clears DONE, restarts the logic's clock and repeats the
calibration; without a clock the macro stays held with CAL high.

## Results

The table is signoff's `spec/table.md` from the `signoff run signoff/selfcal_ref.toml` of
`make test` in CI run 2 below, on the first circuit (7f864c5), with every analog block on
the schematic. The second circuit (replica-core bias, a DAC with segmented top bits, a
larger core drawn and extracted) has changed most figures; its runs so far are named in
`doc/design_notes.rst` and `doc/design_review.rst`, and the next CI run's table replaces
this one. "Not measured" marks the rows whose parts are not built.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF box drift over -40 to 125 C after calibration at the corner's temperature and supply | at most 100 | 30.794 | ppm/C | ff_hot | 26.401 | 30.794 | met on the schematic |
| VREF box drift after calibration, stretch goal | at most 40 | 30.794 | ppm/C | ff_hot | 26.401 | 30.794 | met on the schematic (stretch) |
| VREF sigma after calibration (DC search of the same sign test), 30 mismatch samples at 27 C | at most 5 | 5.4813 | mV | tt, sigma of 30 samples | 5.4813 | 5.4813 | missed on the schematic |
| VREF sigma after calibration, stretch goal | at most 2.5 | 5.4813 | mV | tt, sigma of 30 samples | 5.4813 | 5.4813 | missed on the schematic (stretch) |
| amplifier input-referred offset before calibration, sigma of 30 samples (reported) | no limit | 1.8533 | mV | tt, sigma of 30 samples | 1.8533 | 1.8533 | measured on the schematic (stretch) |
| amplifier input-referred offset after calibration, sigma of 30 samples (reported) | no limit | 0.13085 | mV | tt, sigma of 30 samples | 0.13085 | 0.13085 | measured on the schematic (stretch) |
| VREF change from 1.62 to 1.98 V at both temperature ends | at most 4 | 0.4227 | mV | ff_hot temp=125 | 0.1271 | 0.4227 | met on the schematic |
| supply rejection at 10 kHz, 1.62 V | at least 40 | 46.515 | dB | ff_hot vdd=1.62 | 46.515 | 52.137 | met on the schematic |
| VREF error from its final value 100 us after reset release, supply ramps of 1 us and 50 us ending before release | at most 0.5 | 1.2483e-07 | % | ss_cold tramp=1e-06 | 0 | 1.2483e-07 | met on the schematic |
| phase margin of the amplifier loop through the core | at least 55 | 81.696 | deg | ss_cold | 81.696 | 84.297 | met on the schematic |
| supply current at typical, 1.8 V, 27 C, calibrated and running | at most 60 | 35.227 | uA | tt tramp=5e-05 | 35.227 | 35.227 | met on the schematic |
| offset-trim DAC range from code 0 to code 63, referred to the amplifier input | at least 24 | 23.391 | mV | ff_hot | 23.391 | 27.951 | missed on the schematic |
| largest step between adjacent trim codes, referred to the amplifier input | at most 0.5 | 53.881 | mV | ff_hot | 0.3866 | 53.881 | missed on the schematic |
| whole circuit at typical with mismatch: the on-chip calibration leaves at most 1 mV of amplifier offset | at most 1 | 0.2558 | mV | tt tramp=5e-05 sample 4 | 0.0627 | 0.2558 | met on the schematic |
| whole circuit at every corner: calibrates after reset release and settles VREF to 0.8 V within 3% | at least 0.776, at most 0.824 | 0.80373 | V | tt tramp=1e-06 | 0.80107 | 0.80373 | met on the schematic |
| beta-multiplier current within 2% of its final value 20 us after the supply ramp ends | at most 2 | 0.011451 | % | ss_cold tramp=1e-06 | 0 | 0.011451 | met on the schematic |
| real-number model against the transistors' VREF over -40 to 125 C | at most 1.5 |  | mV |  |  |  | not measured |
| self-checking calibration-logic bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| reset test in Icarus, outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the calibration logic after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the calibration logic at slow and fast corners, 5% derate, 1 MHz | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the calibration logic at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| VREF change from 1.62 to 1.98 V on a part whose offset needs a trim code near an end of the range | at most 4 | 17.001 | mV | ss_cold side=1 temp=-40 | 7.7993 | 17.001 | missed on the schematic |
| VREF within 0.5 % of its final value when DONE rises | at most 0.5 | 0.0020389 | % | tt tramp=5e-05 | 3.3205e-05 | 0.0020389 | met on the schematic |
| VREF back within 3 % of 0.8 V 50 us after a 5 us supply dip without reset, both residual offset signs | at least 0.776 | 0.7965 | V | ss_cold | 0.7965 | 0.79842 | met on the schematic |
| VREF back within 3 % of 0.8 V 50 us after a 5 us supply dip without reset, both residual offset signs | at most 0.824 | 0.80903 | V | tt | 0.80564 | 0.80903 | met on the schematic |

Rows not yet met, and parts not yet built, are listed with their reasons in
`signoff/pending`, which CI prints. The design review and its results are in
`doc/design_review.rst`; the failures met while designing are in `doc/design_notes.rst`.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: netlists, logic, and the whole-circuit power-up at tt with a 50 us ramp, printing VREF, the trim code, the residual offset, the time CAL fell and the time DONE rose |
| `make test` | the test command: the project's own short tests (`tests/run_own_tests.sh`), then `signoff run` on `signoff/bgr_core.toml` (the drawn core: DRC, LVS, extraction, its own row and the planted layout fault) and on `signoff/selfcal_ref.toml` |
| `make test-logic`, `make test-logic-spice` | the calibration logic alone: in Icarus on the RTL and the kit-cell netlist (part of `make test`), and as the kit's transistor-level cells at tt, ss_cold and ff_hot (outside `make test`: about 11 CPU-minutes; last run on this commit's logic: right code and DONE time at all three, 217 to 227 CPU-s each) |
| `make layout`, `make layout-png` | draw `bgr_core` in Magic into `build/layout`, and its picture `doc/bgr_core_layout.png` |
| `make op-from-zero`, `make supply-dip`, `make sensitivity`, `make res-unit` | recorded runs of the design review |
| `make mismatch-budget`, `make mismatch-devices` | VREF against a small shift of each matched group, and the kit's mismatch of single device pairs |
| `make dac-samples`, `make crossings`, `make resistor-tc` | recorded runs: the DAC on 30 mismatch samples, each block's shortest bench at crossed corners, and drift with the resistor's temperature coefficient restored in a copy of the netlists |

The project needs `signoff`, the sign-off command installed on this machine, beside
ngspice, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD, Icarus Verilog and the sky130A
kit under `$PDK_ROOT`.
The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

CI (`.ci/run`) installs its Debian packages, checks for the other tools, builds
everything from source, runs `make test`, and prints the CPU time of `make test` and the
`cpu_s` figure that every whole-circuit run prints (ngspice's user plus system time). The
whole-circuit runs are memory-bound. The second circuit costs about twice as much a
run (1115 to 1272 CPU-s in single `signoff sim` runs at tt, ff_hot and ss_cold with many
other simulations on the machine), so `make test` now runs sign-off six benches at a time
(`SIGNOFF_JOBS`) to stay inside CI's two hours, and the CPU budget (12 CPU-minutes a run,
180 for `make test`) is missed; it stands in `signoff/pending`. Figures of CI run 2 (7f864c5, a clean clone on the 8-core machine
with ../shared beside it and an empty HOME, 2026-12-25): `make test` 153.1 CPU-minutes,
77 minutes of wall time, 27 passed, 0 failed, SIGNOFF OPEN. Each whole-circuit run simulates
the ramp and 105 us after reset release:

| run (corner, ramp, mismatch sample) | cpu_s |
|---|---|
| ff_hot_tramp_1e-06 | 603 |
| ff_hot_tramp_5e-05 | 604 |
| ss_cold_tramp_1e-06 | 634 |
| ss_cold_tramp_5e-05 | 627 |
| tt_tramp_1e-06 | 502 |
| tt_tramp_5e-05 | 504 |
| tt_tramp_5e-05_sample_1 | 576 |
| tt_tramp_5e-05_sample_2 | 587 |
| tt_tramp_5e-05_sample_3 | 587 |
| tt_tramp_5e-05_sample_4 | 584 |
| tt_tramp_5e-05_sample_5 | 588 |
| all eleven | 6396 (107 CPU-minutes) |

CI run 1 (f2ab87b, the same circuit with eight benches at once) took 33 minutes of
wall time but 240.1 CPU-minutes, its whole-circuit runs 707 to 1061 CPU-s each.
