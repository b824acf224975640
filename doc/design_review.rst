Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second
set of cases was found later by reading the plan and the specification. This table keeps
each finding with the test or run that now covers it. Results name the run that made them:
``sim`` is ``signoff sim signoff/selfcal_ref.toml BENCH --corner C`` on the schematic,
``run`` is the whole ``signoff run``, and ``own`` is ``tests/run_own_tests.sh``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 1
     - With INP on TX and INN on TY the run-mode loop has positive feedback, G runs to a
       rail, and a DC solution can still sit on the unstable balance.
     - fatal
     - INP on TY and INN on TX in run, both on TX in CAL. The SAR keeps a bit while OUT is
       above GH, and a set DAC bit steers to FN.
     - ``loop`` prints ``loop_sign`` and gives a zero margin on positive feedback; the
       known-answer case ``loop_positive`` checks that.
     - ``loop_sign`` = 1 at tt, ss_cold and ff_hot (sim). ``loop_positive`` caught (own).
   * - 2
     - Breaking the loop at G with an ideal 1 GH and 1 F moves the gate capacitance and
       reports a margin near 0 degrees.
     - serious
     - Tian's double injection at G, with the core, start-up and switch loads in place
       (``build/tian/ref_analog_tian.spice`` is written from the top by
       ``benches/tian_copy.tcl``).
     - ``loop`` (row ``phase_margin``); known-answer cases with margins of 51.90 and 72.44
       degrees. The transient step against the AC margin is not built yet.
     - 83.0 / 81.7 / 84.3 degrees at tt / ss_cold / ff_hot (run). Known answers 51.90 and
       72.42 degrees (own). Step comparison open (``signoff/pending``).
   * - 3
     - At 1 MHz the comparator fired on the edge that loads the next trial, and OUT needs
       1 to 3 us to cross GH.
     - serious
     - Three clocks a bit: trial loaded with OUT held at GH, OUT released, comparator fired
       in the low half of the next clock, CMP taken on the rising edge after.
     - ``function_tt`` on the whole circuit; the on-chip code against the DC-search code on
       30 samples is a recorded target that is not built yet.
     - Open: in 10 of 11 whole-circuit runs the logic's state machine did not finish (a
       simulator accuracy problem, ``signoff/pending``); the run that calibrated (ss_cold,
       1 us ramp) left 0.18 mV at the inputs with code 31 (run). The 30-sample comparison is
       open.
   * - 4
     - The sigma budget left out tap-ratio mismatch, M1 against M2, and the offset gain of
       about 12.
     - serious
     - Budget rewritten; R2a and R2b built from 7 and 13 units of 229 um2 (1600 and
       2980 um2), M1 to M3 from four lvt units of 64 um2 each.
     - ``sigma``; ``sensitivity`` moves one tap ratio by 0.1 %; ``mismatch_devices`` shows
       whether the kit varies the resistor and pnp units.
     - 0.1 % on the y-side tap moves VREF by 6.75 mV at tt (sim ``sensitivity``). With 30
       samples a pair of resistor units differs by sigma 0.34 % and a pair of pnp units by
       sigma 107 uV (sim ``mismatch_devices --samples 30``), so both are varied.
   * - 5
     - At 60 dB of gain the line change is 4.3 mV and the rejection about 38 dB.
     - serious
     - Gain at least 72 dB at ff, 125 C, 1.62 V; the source gates and the 3.9 pF
       compensation MIM are returned to VDD, and PC follows VDD.
     - ``line`` and ``psr`` print the amplifier's gain beside their figures.
     - Line 0.13 to 0.42 mV at every corner and both temperature ends; rejection 46.5 to
       52.1 dB (run), with 88 to 90 dB of amplifier gain printed beside them (sim).
   * - 6
     - A 12 mV trim at 27 C swept to 125 C tilts VREF by up to 11 mV if the DAC step
       does not track gm.
     - serious
     - IREF from the held-gate replica, which mixes the PTAT beta-multiplier current and a
       VEB/R current; the beta multiplier's transistor is the input device's unit.
     - ``dac`` at each corner's temperature; drift on 30 samples plus one large-offset
       sample is a recorded target that is not built yet.
     - Step 0.449 / 0.387 mV, range 28.0 / 24.1 mV at tt / ss_cold (run); at ff_hot codes 0
       and 1 do not settle and the rows miss (``signoff/pending``). Drift 26 to 31 ppm/C at
       the corners (run). The 30-sample drift run is open.
   * - 7
     - After a supply dip without reset the zero-current state is self-consistent, and DC
       benches can converge on it.
     - serious
     - ``core_startup`` pulls G down while the core carries less than 0.75 of the held-gate
       copy, in both modes. DC and AC benches start from the CAL = 1 solution (or, for the
       AC run, check the operating point) and print the branch current.
     - ``make op-from-zero``; the ``dip`` bench, rows ``dip_recovery_low`` and
       ``dip_recovery_high``.
     - From zero nodes with the trim one code off the null: VREF 0.806 V, 4.39 uA a branch,
       0.21 mV at the inputs at ss_cold (sim ``op_zero``). After dips to 1.2 V and 0.4 V
       (tt) VREF returns to 0.797 to 0.809 V at every corner (run).
   * - 8
     - A 1 us ramp at ss_cold with release 0.5 us later starts the search on a moving bias.
     - serious
     - The logic waits 20 clocks after the synchroniser; the startup bench releases RST_N
       1 us after the ramp.
     - ``startup`` and ``function`` at every corner with both ramps; ``bias_startup``.
     - Bias within 0.012 % 20 us after either ramp at every corner (run). The
       whole-circuit rows are open, see finding 3.
   * - 9
     - Steering a unit from FP to FN changes the differential current by twice the unit.
     - minor
     - Step taken as 2 I_unit / gm_in; unit 7.7 nA for gm_in of about 32 uS.
     - ``dac_lsb``.
     - Met at every corner (row 6).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 10
     - ``core_startup`` let go at about 1 uA, while the pnps still carry picoamps, so a dip
       could leave the core near 1 uA with the residual offset deciding the sign.
     - serious
     - The start-up now compares a copy of the core current with 0.75 of a copy of the
       held-gate current, so it lets go at about 3.2 uA, above VEB/R2 (2.9 uA at -40 C).
     - ``dip`` at every corner, one code either side of the null and dips of 0.6 V and
       1.4 V below the supply (rows ``dip_recovery_low`` and ``dip_recovery_high``).
     - VREF 0.797 to 0.809 V after every dip at every corner (run).
   * - 11
     - Line and supply rejection were never run on a part that needs a trim near an end
       of the range, and the DAC step's change over supply had no budget.
     - serious
     - Not fixed yet. IREF rises 9.2 % from 1.62 to 1.98 V because the bias mirrors are not
       cascoded, so a 12 mV trim moves by about 1.1 mV over the supply range.
     - ``line_ends`` (row ``line_trimmed``) draws 0.4 uA out of or into FP, so the search
       ends near code 58 or code 5, then sweeps the supply.
     - 7.8 to 17.0 mV against 4 mV at every corner (run). Open in ``signoff/pending``.
   * - 12
     - DONE rose with CAL falling, 40 us after release, while VREF could still be
       several percent off.
     - serious
     - DONE rises 16 clocks after CAL falls (60 in the first logic); the README says DONE
       means VREF is within 0.5 % of its final value.
     - ``startup`` prints ``done_error_pct`` (row ``done_valid``) at every corner and both
       ramps; the logic's own Icarus test checks DONE 16 clocks after CAL.
     - VREF within 0.1 % 2.8 to 4.2 us after CAL in the whole-circuit trials of
       ``doc/design_notes.rst``; the sign-off figures are in the README's table.

Findings of the first circuit's review
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 13
     - Ten of the eleven whole-circuit runs stopped with CAL still high or ended at code 0,
       and one run cost about 20 CPU-minutes.
     - fatal
     - Three bench faults, each found by a run (``doc/design_notes.rst``): the operating
       point at a 0 V supply was false (now ``uic``), a long quiet step into a clock edge
       made flops lose counts (now a corner 20 ns before each edge), and a 250 ns step cap
       let the run jump to a false solution (now 100 ns). The logic is smaller (87 cells,
       17 flops) and stops its own clock after DONE.
     - ``startup`` (rows ``startup``, ``function``, ``function_tt``, ``supply_current``,
       ``done_valid``) prints ``cpu_s`` from every run; the logic's transistor run
       ``make test-logic-spice`` at tt, ss_cold and ff_hot.
     - CI run 2 (run): the five rows met at every corner and on the five mismatch
       samples, code 31 at the corners and 31 to 38 on the samples, CAL at 39.25 us and DONE at
       55.25 us after release, 0.06 to 0.26 mV left at the amplifier inputs, 502 to 634
       CPU-s a run. ``test-logic-spice`` passes at the three corners (217 to 227 CPU-s).
   * - 14
     - During reset and the settle wait the code was 0 and HOLD preset OUT onto GH, so the
       amplifier drove its full unbalance into the held gate: VREF 0.605 V at tt and
       0.547 V at ss_cold while held.
     - serious
     - The code rests at mid-scale through reset and the settle wait. Not fixed yet: GH
       still gives the core less than its run current, so the held VREF stays low.
     - Read from the whole-circuit trials' waveforms (VREF between release and the
       search).
     - Held VREF 0.744 V (tt), 0.666 V (ss_cold), 0.803 V (ff_hot) in trials X_tt, X_ss and
       X_ff. Open in ``signoff/pending`` (``vref-held``).
   * - 15
     - At ss_cold the core's sources keep 0.27 V against a saturation voltage of 0.25 V, so
       the branch ratio follows the cascodes' threshold mismatch.
     - serious
     - Not fixed yet; it goes with the mismatch budget and the third sizing of the core.
     - None yet.
     - Open in ``signoff/pending`` (``review-source-headroom``).
   * - 16
     - A DAC unit of W1 L16 at about 7 nA mismatches by about 2.4 %, so the step at the 31
       to 32 transition has a sigma near 19 % of a step, which the dac rows, run without
       mismatch, do not see; at ss_cold ``line_ends`` drives the code to 0 and 63.
     - serious
     - Not fixed yet.
     - None yet.
     - Open in ``signoff/pending`` (``review-dac-mismatch``).
