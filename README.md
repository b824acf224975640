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
       │ VEB/R loop, start-up │ x: Q1 ∥ R2a-TX-R2b          │ cascode, INP INN     │
       │ IBP ─────────────────┼─────────────────────────────┼─► bias               │
       │ IREF ──► trim_dac ───┼─────────────────────────────┼─► FP, FN             │
       │ GH (held core gate)  │ y: R1-Q2(8) ∥ R2a-TY-R2b    │ OUT                  │
       │                      │ M3 ─► VREF ─► R3            │                      │
       │                      │ core_startup on G           │                      │
       └──────────────────────┴─────────────────────────────┴──────────────────────┘
 cal_switch  run: INP ← TY, INN ← TX, G ← OUT    CAL: INP, INN ← TX, G ← GH, OUT ← GH while HOLD
 cmp_sa      StrongARM and SR latch, OUT against GH, clocked by CMPCLK ─► CMP
 cal_sar     CLK RST_N CMP ─► TRIM5..TRIM0, CAL, HOLD, CMPCLK, DONE
```

The leaves are xschem schematics in `xschem/` (five of them typed out by
`xschem/leafgen.tcl` from the device lists in `xschem/src/`), the levels above are
hand-written SPICE in `spice/`, and the logic is SystemVerilog in `rtl/`, synthesised by
Yosys and written as the kit's transistor-level cells by OpenROAD.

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
for the bias, and then decides the six trim bits MSB first, three clocks a bit. CAL falls
40 clocks after the release, and DONE rises 60 clocks later, so a user can start
conversions on DONE.

## Results

The table is signoff's `spec/table.md` from `signoff run signoff/selfcal_ref.toml`, with
every analog block on the schematic (no layout is drawn yet). RESULTS_TABLE

Rows not yet met, and parts not yet built, are listed with their reasons in
`signoff/pending`, which CI prints. The design review and its results are in
`doc/design_review.rst`; the failures met while designing are in `doc/design_notes.rst`.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: netlists, logic, and the whole-circuit power-up at tt with a 50 us ramp, printing VREF, the trim code, the residual offset, the time CAL fell and the time DONE rose |
| `make test` | the test command: the project's own short tests (`tests/run_own_tests.sh`), then `signoff run signoff/selfcal_ref.toml` |
| `make op-from-zero`, `make supply-dip`, `make sensitivity`, `make res-unit` | recorded runs of the design review |

The project needs `signoff`, the sign-off command installed on this machine, beside
ngspice, xschem, Yosys, OpenROAD, Icarus Verilog and the sky130A kit under `$PDK_ROOT`.
The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

CI (`.ci/run`) installs its Debian packages, checks for the other tools, builds
everything from source and runs `make test`. CPU_TIME_NOTE
