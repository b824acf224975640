Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second
set of cases was found later by reading the plan and the specification. This table keeps
each finding with the test or run that now covers it. Results name the run that made them:
``sim`` is ``signoff sim signoff/selfcal_ref.toml BENCH --corner C`` (on the schematic
until the core was drawn, on the extracted core since, except where ``--schematic`` is
said),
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
       degrees. ``step`` (``make step``): VREF's response to the code stepping from 32 to
       33 in the closed loop, its overshoot and its 90 % time.
     - 83.0 / 81.7 / 84.3 degrees at tt / ss_cold / ff_hot (run, first circuit); 73.1 to
       80.2 degrees on the second (sim ``loop``, extracted core). Known answers 51.90 and
       72.42 degrees (own). The 5.1 mV step settles without overshoot at every corner,
       90 % in 1.9 (ss_cold) to 2.8 us (ff_hot), as a margin above 70 degrees predicts;
       VREF first moves about 1.2 mV the wrong way as the DAC's steering switches kick
       the folding nodes (sim ``step``, extracted core).
   * - 3
     - At 1 MHz the comparator fired on the edge that loads the next trial, and OUT needs
       1 to 3 us to cross GH.
     - serious
     - Three clocks a bit: trial loaded with OUT held at GH, OUT released, comparator fired
       in the low half of the next clock, CMP taken on the rising edge after.
     - ``function_tt`` on the whole circuit; ``make code-compare``, the on-chip code
       against the DC-search code on 30 samples.
     - The first circuit's runs did not finish the search (finding 13); since then every
       whole-circuit run calibrates. On 30 samples at tt the on-chip code equals the
       DC-search code on 29 and is one code apart on one, with the logic co-simulated
       (``make code-compare``, section below).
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
     - ``dac`` at each corner's temperature; own row ``model_drift_codes``, the model's
       drift at every code with its parameters from block runs at the corner;
       ``make review-drift``, drift on 30 mismatch samples after their DC search plus a
       part at -12 mV, each against the model's figure for its code (section below).
     - The model's worst code drifts 83.2 / 70.8 / 94.6 ppm/C at tt / ss_cold / ff_hot
       (code 63, calibrated at 27 C), against 37.0 / 35.3 / 38.6 at mid-scale (sim
       ``model``). On the transistors the -12 mV part drifts 72.4 ppm/C (model 72.8) and
       the worst of the 30 samples 57.2 (``make review-drift``, tt). The step still moves
       about 4 % from -40 to 27 C, not 1 % (``finding-6-step`` in ``signoff/pending``).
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
       0.547 V at ss_cold while held, and GH gave the core 7 to 17 % less than its run
       current.
     - serious
     - The code rests at mid-scale through reset and the settle wait. GH is now the gate
       of a replica core balanced by its own amplifier, and HOLD presets OUT onto GHC, a
       copy of GH, so the held gate no longer sees the amplifier.
     - ``held`` (rows ``vref_held_bias`` and ``held_current`` at -40, 27 and 125 C);
       ``startup`` prints VREF's lowest and highest value from the end of the ramp until
       CAL falls (row ``vref_held``).
     - Held DC state within 0.71 to 1.28 % of 0.8 V and the held current within 1.85 to
       2.16 % of the run current at every corner and temperature (sim ``held``). From
       the end of the supply ramp it is not met: 0.725 V at tt and 0.882 V at ff_hot at the
       end of the 50 us ramp, and after the 1 us ramp VREF is still near 0 V at the end
       of the ramp and then overshoots as the core starts, up to 1.65 V at tt (CI run 3,
       90 to 107 %). A second attempt (a new held start-up) held VREF within 2 % after
       the 50 us ramp but left the DAC reference uncharged when the search began, so
       ss_cold after the 1 us ramp calibrated to code 7 in a whole sign-off run; it was
       withdrawn (``doc/design_notes.rst``). Open in ``signoff/pending`` (``vref_held``).
   * - 15
     - At ss_cold the core's sources keep 0.27 V against a saturation voltage of 0.25 V, so
       the branch ratio follows the cascodes' threshold mismatch.
     - serious
     - The cascode gate PC is 0.31 V deeper than the sources' gate (MPC W1 L16), so the
       sources keep 0.19 V above saturation at ss_cold and the cascodes 0.27 V.
     - ``budget`` prints ``source_margin_v`` and ``cascode_margin_v`` (``make
       mismatch-budget``, on the schematic core, since its device names do not survive
       extraction) and VREF's shift for 1 mV on each cascode.
     - 0.191 V and 0.278 V at ss_cold, 0.217 V and 0.307 V at tt (sim ``budget``); a
       cascode's 1 mV moves VREF by 0.04 mV at most, against 4.7 mV for a source branch.
       The mismatch run at ss_cold gave 5.38 mV on 13 samples (sim ``mismatch --samples
       30``, stopped), still over 5 mV (``sigma`` in ``signoff/pending``).
   * - 16
     - A DAC unit of W1 L16 at about 7 nA mismatches by about 2.4 %, so the step at the 31
       to 32 transition has a sigma near 19 % of a step, which the dac rows, run without
       mismatch, do not see; at ss_cold ``line_ends`` drives the code to 0 and 63.
     - serious
     - Units of W4 L16 (about 1.2 %), and the top three bits as seven equal segments of
       eight units through a thermometer decoder, so a carry swaps at most 15 units. The
       ``line_ends`` injection is now DAC units copying the DAC's own reference, scaled so
       that the code lands near 6 and 57.
     - ``dac_lsb_samples`` and ``dac_range_samples`` (the dac bench on 5 mismatch samples
       at tt); ``make dac-samples`` for 30.
     - On 5 samples at tt the largest step is 0.432 to 0.454 mV and the range 26.1 to
       27.0 mV (sim ``dac --samples 5``, extracted core). The 30-sample run was not made
       (``dac-samples`` in ``signoff/pending``).
   * - 17
     - At ff_hot the closed loop did not settle at codes 0 and 1: VREF relaxed between 0.62
       and 1.1 V, because the end code's offset took the core to 76 % of its current and
       the core start-up circuit fired.
     - serious
     - The DAC step, and so the end code's excursion, is now about 0.43 mV (previous
       row and the next).
     - ``loop`` takes a ``code`` parameter; row ``phase_margin_codes`` at codes 0 and 63;
       ``dac`` at every corner.
     - Phase margin 72.4 to 81.7 deg at codes 0 and 63 and 73.1 to 80.2 deg at code 32
       over the three corners; the dac rows met at every corner, largest step 0.430 to
       0.433 mV, smallest 0.415 to 0.425 mV, range 26.4 to 26.9 mV (sim ``loop``, sim
       ``dac``, extracted core). The margin of code 0 against the start-up circuit's
       release point was not measured.
   * - 18
     - IREF rose 9.2 % from 1.62 to 1.98 V, so a large trim moved with the supply
       (``line_trimmed`` 7.8 to 17.0 mV), and the DAC step spread from 0.387 to 0.50 mV
       over the corners.
     - serious
     - IREF is a cascoded copy of the replica core's gate; the amplifier's input units and
       the beta multiplier's copy are W20, which halves their inversion level.
     - Rows ``iref_line`` (line bench at both temperature ends), ``line_trimmed`` with the
       injection scaled so that the code lands near 6 and 57, and ``psr_trimmed`` on the
       same parts at 1.62 V.
     - IREF moves 0.19 to 0.29 %; ``line_trimmed`` 0.02 to 0.34 mV at codes 4 to 7 and 57;
       ``psr_trimmed`` 46.4 to 58.0 dB (sim ``line``, ``line_ends``, ``psr`` at every
       corner, extracted core).
   * - 19
     - The DC benches printed the branch current as VREF over the nominal R3 (4.39 uA at
       ss_cold where the branch carries 3.79 uA), and a probe on a core device does not
       survive extraction.
     - minor
     - A resistor unit of the bench's own at VREF/13 carries the branch current; its
       current is printed.
     - Known-answer cases of the line, line_ends, psr, held, loop, drift and mismatch
       benches.
     - ``own``: 33 passed, 0 failed.
   * - 20
     - In the DC trim search an operating point can land on a false state: a tt mismatch
       sample took code 48 and then ran at VREF 1.74 V, and the replica's hy went to
       -2650 V without a nodeset.
     - serious
     - Every DC bench gives the replica's nodes a nodeset. Every trim search checks each
       point (VREF 0.5 to 1.1 V, GH 0.3 to 1.6 V) and redoes a false one as a start-up
       from zero with CAL held high, read at 100 us; the mismatch bench does the same for
       its run-mode transients.
     - ``mismatch`` on 30 samples, which prints ``false_ops``.
     - The sample of CI run 3 reproduces with signoff's start-up file (GH at 0 V, hy at
       -5.8e8 V at code 48). On the L80 netlist, with the first version of the redo (a
       transient from the code-32 point), 30 tt samples give 4.68 mV (sim ``mismatch``);
       at ss_cold the code-32 point itself was false on three of 18 samples, which the
       start-up from zero now redoes (one of them reads code 29 and 803.1 mV). The loop
       bench's own operating point fell on the same kind of false point at tt and codes 0
       and 63 in CI run 4; a nodeset of G, GC and OUT with 1000 Newton iterations now
       finds the right one (``doc/design_notes.rst``).
   * - 21
     - The second circuit doubles the cost of a whole-circuit run (971 to 1349 CPU-s in CI
       run 3, against 502 to 634 in CI run 2), past the budget of 12 CPU-minutes a run
       and 180 for ``make test`` (459.5 in CI run 3).
     - serious
     - Half the resistor units: the unit is L = 80 um and every resistor keeps its value
       and area (``doc/design_notes.rst``), since the units' behavioural bodies were almost
       half of every Newton iteration. Sign-off still runs six benches at a time.
     - CI prints ``make test``'s CPU time and every run's ``cpu_s``.
     - One startup run (tt, 50 us ramp, extracted core) 605.9 against 786.7 CPU-s for the
       old netlist beside it (sim ``startup``). The budget was met only with the logic
       co-simulated (finding 25).

Findings of the second circuit's review
---------------------------------------

The second circuit was reviewed by running a clean clone as CI would, by running the
whole-circuit bench with other supply ramps, with an offset source in series with the
amplifier's input and with the logic co-simulated, and by reading the netlists and running
the bias block alone. The numbering continues the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 22
     - A 1 ms supply ramp: at tt the whole circuit ends with VREF at 0.103 V and 14.7 uA;
       at ss_cold DONE rises while VREF is 0.18 V. GH rests at 1.25 V with the replica's
       and the core's pnps off, so neither amplifier sees an error, and the replica's
       start-up lets go at about 31 nA a unit.
     - fatal
     - A replica start-up that lets go only above VEB/R2 at -40 C, against a reference
       that does not come from GH.
     - Rows on ``bias_start`` with 1 ms and 10 ms ramps and on the whole circuit with a
       1 ms ramp, at every corner: ``bias_replica`` (the replica within 1 % of its DC
       point 20 us after ramps of 1 us, 50 us, 1 ms and 10 ms) and ``function_slow_ramp``,
       ``done_valid_slow_ramp`` and ``vref_held_slow_ramp``.
     - The replica's start-up now senses its own Q1 against a unit pnp fed from the beta
       multiplier, and ``core_startup`` senses VREF - TX with its bias from IBP, so neither
       is satisfied by a stuck GH (``doc/design_notes.rst``, fourth pass). After the 1 ms
       ramp the whole circuit ends at 0.8008 V at ss_cold and 0.8044 V at ff_hot with
       VREF held within 0.77 and 0.84 % (sim ``startup``, merged circuit); ``bias_start``
       reads 0.0004 % at ss_cold after 1 ms and 0.00004 % at ff_hot after 10 ms. CI
       results are in the README.
   * - 23
     - ss_cold, 1 us ramp, a part with 9 mV of input offset: the search ends at code 43
       (-9 mV: code 18) instead of about 52 (11), 3.9 mV (3.1 mV) from null, because GH is
       still 37 to 90 mV above its final value while the bits are decided.
     - serious
     - The search starts on a settled DAC reference.
     - A row on the whole circuit with a real input offset of +-12 mV at every corner and
       both ramps. The startup bench now takes the offset as ``vos``, a threshold shift of
       the input pair on top of the kit's own.
     - A 2 uA replica amplifier and a pre-charge of the DAC line bring IREF within 1 % of
       its DC point 11 to 27 us after the 1 us ramp, and the settle wait is now 26 clocks,
       so the first decision falls 5 us after the slowest (ff_hot). Row
       ``offset_trimmed`` (+-12 mV after the 1 us ramp, every corner): 0.29 and 0.11 mV at
       ss_cold (codes 56 and 6, 20-clock wait) and 0.11 and 0.27 mV at ff_hot (26-clock
       wait, sim ``startup``). The row covers the 1 us ramp only; the 50 us ramp was run by
       hand before the fix (ss_cold +12 mV 0.648 mV) and not after it. ``bias_replica``
       misses at ff_hot after the 1 us ramp (2.37 %, ``signoff/pending``).
   * - 24
     - ss_cold, -40 C, a part with a real 12 mV offset: the trim found at 1.62 V moves VREF
       by 9.8 and 10.0 mV from 1.62 to 1.98 V, because the input-referred trim weight
       follows the amplifier's uncascoded bias; ``line_ends`` and ``psr`` inject their
       offset as DAC-like units, which hide it.
     - serious
     - The trim weight held within 1 % over the supply; the trimmed benches take a real
       offset.
     - ``line_trimmed`` and ``psr_trimmed`` on a real offset (the input pair's threshold
       shifted by -12 and +12 mV); own row ``dac_range_supply``, the DAC range at 1.62 and
       1.98 V at every corner and both temperature ends.
     - The beta multiplier and the amplifier's bias copy are cascoded and the tail mirror is
       W4 L8. The range now moves 0.17 to 0.25 % over the supply (3.3 to 6.9 % before), and
       the 12 mV parts at ss_cold, -40 C move VREF 0.38 and 0.42 mV (9.3 and 9.0 before;
       sim ``dac`` and ``line_ends``, amplifier branch). CI run 8 met these rows at every corner (README).
   * - 25
     - CI on a machine of this project's kind, set to 2 cores: ``make test`` took 180
       CPU-minutes, 93 of them in the eleven whole-circuit runs at 451 to 575 CPU-s each.
     - serious
     - The whole-circuit benches co-simulate the logic: its kit-cell netlist in Icarus
       through ngspice's ``d_cosim``, with bridges that follow the supply, written by
       ``flow/cosim.tcl`` from the synthesised netlist. The logic's transistors keep a row
       of their own (``logic_transistors``, bench ``logic_cells`` at every corner).
       Sign-off runs as many benches at once as the machine has cores.
     - ``cpu_s`` of every whole-circuit run and the CPU time of ``make test``, printed by
       CI; ``make logic-compare`` (below).
     - CI run 6 (5bbee14, a clean clone, 8 cores, ``run``): ``make test`` 113.9
       CPU-minutes against 120, 18.8 minutes of wall time; the eleven whole-circuit runs of
       sign-off 51.4 to 81.7 CPU-s each (451 to 575 before), and the own test's offset run
       94.8; row ``logic_transistors`` met at tt, ss_cold and ff_hot (0 failed checks,
       163.5 to 176.8 CPU-s a corner). The co-simulated and the transistor-level runs give
       the same code and offset left at the inputs at every corner and on two samples
       (``make logic-compare``, below).
   * - 26
     - ``make``, the main job, stops on a fresh clone at "there is no file
       build/layout/bgr_core.mag".
     - serious
     - ``make`` builds the netlists, the logic and the drawn core before its run.
     - CI runs ``make`` on its clean clone before ``make test``.
     - CI run 6: ``make`` on the clean clone built the netlists, the logic and the core
       and ran the main job (code 31, 0.80433 V, 84.3 CPU-s) before ``make test``.
   * - 27
     - The mismatch budget shifts four of the eight source units of a branch, so M1 to M3
       count at half their weight, and its R3 row still describes 13 L40 units.
     - minor
     - Budget with all eight units and the L80 counts.
     - ``make mismatch-budget``.
     - All eight units of each branch are shifted and the resistors carry the L80 counts:
       the groups add up to 3.00 mV at tt against 3.40 mV on 30 samples, leaving about
       1.6 mV in quadrature unexplained, within the sample's uncertainty
       (``doc/design_notes.rst``, Mismatch budget).
   * - 28
     - The 3x3 pnp array has no dummy ring; trim_dac's bit inverters are pfet L0.15, which
       leak about 1 uA at ff, 125 C; the startup bench's final value was the mean 1 us
       after its 100 us point, so ``settle_pct`` could not see a slow tail.
     - minor
     - A dummy ring or a note with the gradient's effect; longer inverters; the final
       value read well after the settling point.
     - DRC and LVS of the redrawn core; ``startup``.
     - The final value is now the mean of 140 to 145 us after release; the known-answer
       case ``startup_tail`` (0.5 % low at 100 us, settled by 120 us) reads 0.5 % (own).
       trim_dac's bit inverters are L0.35 (15.4 nA of leakage each at ff_hot, 125 C, at
       L0.15 and 0.018 nA now, by a run of the DAC alone). The dummy ring stays for the
       redrawn core (``core-dummies`` in ``signoff/pending``).

The logic co-simulated against its transistors
----------------------------------------------

``make logic-compare`` runs the startup bench (logic co-simulated) and the same deck with
the logic's transistor-level cells (``benches/cells_deck.tcl`` swaps the include and
writes the clock edges in pieces, the same waveform with more breakpoints) through
``benches/logic_compare.toml``, on the extracted core: every corner after the 1 us ramp and
the first two mismatch samples at tt after the 50 us ramp. Differences are the
transistor-level run less the co-simulated one.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - run
     - code
     - VREF, V
     - offset left, mV
     - CAL and DONE, us after release
     - supply, uA
     - cpu_s
   * - tt, 1 us ramp
     - 31, same
     - 0.80433, same
     - 0.2056, same
     - 39.2571, 55.2563; -3.9, -3.2 ns
     - 38.891; +0.038
     - 88.3; 684.9
   * - ss_cold, 1 us ramp
     - 31, same
     - 0.800764, same
     - 0.2027, same
     - 39.2570, 55.2566; -2.9, -2.6 ns
     - 31.815; +0.026
     - 86.3; 739.5
   * - ff_hot, 1 us ramp
     - 31, same
     - 0.804541, same
     - 0.1789, same
     - 39.2566, 55.2577; -3.6, -4.7 ns
     - 49.153; +0.252
     - 82.7; 680.7
   * - tt sample 1, 50 us ramp
     - 34, same
     - 0.803766; +1.829 mV
     - 0.2922; -0.3 uV
     - 39.2571, 55.2570; -4.2, -4.2 ns
     - 38.614; +0.060
     - 65.3; 550.6
   * - tt sample 2, 50 us ramp
     - 31, same
     - 0.797016; +0.438 mV
     - 0.2721; -0.6 uV
     - 39.2571, 55.2570; -4.1, -4.1 ns
     - 39.352; +0.103
     - 61.6; 555.6

Each cell gives the co-simulated figure, then the transistor-level run's difference (or
both CPU times). Up to eight runs shared the machine.

The code and the offset left at the inputs agree in every run, and VREF agrees at the
corners. CAL and DONE come 3 to 5 ns later co-simulated, from the cells' 1 ns unit delays
and the bridges' 1 ns edges. On the two mismatch samples VREF differs by 1.83 and 0.44 mV.
That is not the co-simulation: the co-simulated deck of sample 1 with the transistor-level
logic added unconnected and unpowered after the macro reads 0.805595 V, the
transistor-level figure to the last digit (a hand run of the kit's deck). The logic's 898
transistors draw from the kit's random sequence, and some analog devices then get other
draws. The delvto of the 136 MOSFETs of the core, the bias block and the core's start-up,
the amplifier's units that were printed, the pnps' is and bf and the resistor heads were
printed in both decks and are equal, so the devices that move were not found; the
resistor bodies, whose values ngspice does not print, are left.
What the co-simulation leaves out shows in the other two columns: the logic's own supply
current (the transistor-level logic draws 0.026 to 0.25 uA more after DONE, most at ff_hot)
and the clock's coupling onto VREF, 2.9 to 8.2 uV of peak-to-peak ripple in the final
window with transistor-level cells and none co-simulated, which is also why ``settle_pct``
and ``done_error_pct`` differ in their last digits.

On-chip code against the DC search
----------------------------------

``make code-compare`` runs the startup bench (whole circuit, logic co-simulated, tt, 50 us
ramp) and the mismatch bench (DC search of the same sign test on the analog blocks) on the
same 30 samples at tt. Both decks instance the analog blocks first, so the amplifier and
the DAC get the same draws in both: the codes spread from 26 to 39 over the samples and
pair up, and where the codes are equal the offsets left at the inputs agree within 7 uV.
VREF is not compared sample by sample, since some analog devices get other draws in decks
with other devices after them (previous section). The compare script is ``benches/compare_runs.tcl``, with known answers in
``tests/compare_runs_check.sh``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - figure, 30 samples at tt
     - on chip (``startup``)
     - DC search (``mismatch``)
   * - samples with the same code in both
     - 29
     - 29
   * - samples one code apart
     - 1 (sample 4: 31)
     - 1 (sample 4: 30)
   * - samples further apart
     - 0
     - 0
   * - codes
     - 26 to 39
     - 26 to 39
   * - largest offset left at the inputs, mV
     - 0.428
     - 0.426
   * - VREF mean and sigma over the samples, mV
     - 803.51 and 3.47
     - 803.87 and 3.40

On sample 4 the on-chip search kept code 31, which leaves 0.033 mV at the inputs, where the
DC search took 30 and 0.391 mV: the decision at the last bit sits within a few tens of
microvolts of the comparator's threshold, and the comparator with the loop's real settling
chose the better side. Finding 3 is met on these samples (``pairs_within = 30`` of 30). One
DC search redid two false operating points (``false_ops``). The co-simulated runs cost 69.7
to 113.8 CPU-s each, with up to seven other runs on the machine.

Crossed corners
---------------

``make crossings`` runs each block's shortest bench at four crossed corners of
``benches/crossings.toml``, on the schematic core: slow and cold at the top of the supply
(ss, -40 C, 1.98 V, resistors and capacitors high), fast and hot at the bottom (ff,
125 C, 1.62 V, low), and the passives against the transistors (ss, -40 C, 1.62 V with low
passives; ff, 125 C, 1.98 V with high ones). One run each, made once outside CI.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 20

   * - figure (bench)
     - ss, -40 C, 1.98 V
     - ff, 125 C, 1.62 V
     - ss, -40 C, low passives
     - ff, 125 C, high passives
   * - bias current error 20 us after the ramp, % (``bias_start``, limit 2)
     - 0.0002
     - 0.0001
     - 0.0003
     - 0
   * - core VREF at balance, V (``core_balance``)
     - 0.8032
     - 0.8065
     - 0.8029
     - 0.8067
   * - phase margin, deg (``loop``, limit 55)
     - 74.2
     - 81.6
     - 78.3
     - 79.0
   * - held VREF error, % and held current error, % (``held``, limits 10 and 5)
     - 0.91, 1.62
     - 1.25, 2.39
     - 1.43, 2.11
     - 0.85, 2.00
   * - largest and smallest DAC step, mV, and range, mV (``dac``, limits 0.5 and 24)
     - 0.402, 0.396, 25.1
     - 0.443, 0.429, 27.4
     - 0.436, 0.428, 27.1
     - 0.416, 0.394, 25.5

Every row holds at the crossings. The smallest DAC step falls just under the 0.40 mV
that the plan asks of the step at two of them (slow and cold at 1.98 V, fast and hot with
high passives), while the largest stays under 0.5 mV and the range over 24 mV; it is
listed in ``signoff/pending``. The comparator and the logic have no bench in this set,
so they were not run at the crossings.

Findings of the fifth pass
--------------------------

The model bench, the logic's bench and flow, the datasheet's runs and the recorded runs
of this pass found the cases below. The numbering continues the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 29
     - The DAC step moves about 4 % from -40 to 27 C at every corner (469 and 487 uV at
       tt), so a part calibrated at 27 C near an end of the range drifts twice as much as
       one at mid-scale.
     - serious
     - None yet. The row holds with 5 % of margin at ff_hot.
     - Own row ``model_drift_codes``; ``make review-drift``.
     - 94.6 ppm/C at ff_hot, code 63 (sim ``model``); 93.7 ppm/C on the transistors
       at ff_hot with -15.5 mV, code 63 (drift bench). Open (``finding-6-step``).
   * - 30
     - A run-mode operating point at ss_cold, 27 C, +12 mV, code 5 gave VREF 0.938 V, GH
       1.55 V and OUT 0.77 V below GH, inside the window that the drift bench takes as
       sane.
     - minor
     - The model bench bounds OUT - GH and TY - TX in run mode and redoes such a point;
       ``drift`` redoes a run-mode transient that ends with OUT more than 0.2 V from GH
       and fails when the redo does too.
     - ``model`` at ss_cold; ``drift`` and its known-answer case ``drift_false_run``.
     - No false point reached a model figure (sim ``model`` at every corner). ``drift``
       reads 35.743, 34.142 and 37.395 ppm/C at tt, ss_cold and ff_hot as in CI run 8
       (sim), and ``drift_false_run`` is refused (own).
   * - 31
     - The flow's max-slew check reads 5.00 ns against 1.50 ns on the clock buffer's input
       and on the buffer the flow puts on rst_n; in the netlist that the benches simulate,
       rst_n drives the synchroniser's reset pins and the comparator clock gate's NOR
       directly.
     - minor
     - None: a kit buffer on rst_n would move the slow edge to its own input, as on the
       clock. The datasheet states the 5 ns edges that were simulated, and the logic on
       the kit's transistor-level cells runs with them (row ``logic_transistors``).
     - ``flow`` (its ``report_check_types`` log).
     - Routing, DRC and antenna clean, setup slack 396.6 ns and hold slack 0.10 ns (sim
       ``flow``). Open (``logic-input-slew``).
   * - 32
     - On 30 mismatch samples at ss_cold, sample 8 reaches its search through four false
       operating points and its run-mode transient stops with a time step too small on
       core_startup's tail node, and the other 29 give 5.22 mV of sigma.
     - serious
     - None yet.
     - ``make mismatch-ss-cold``.
     - 5.22 mV on 29 samples, mean 800.6 mV (14d54d6). Open (``sigma-ss-cold``).
   * - 33
     - The output noise is 90 uV rms from 0.1 to 10 Hz at tt, three quarters of it flicker
       noise of the amplifier's ten NMOS folding sinks, which is large for an ADC
       reference. No row of the specification bounds it.
     - minor
     - None: reported in the datasheet as an estimate.
     - ``make noise``.
     - 90.1 uV (0.1 to 10 Hz) and 334.7 uV (10 Hz to 100 kHz) rms with the resistor units'
       4kTR noise added by hand (``doc/datasheet.rst``).
   * - 34
     - On 30 mismatch samples at tt the DAC's largest step is 0.5001 to 0.5069 mV on three
       samples, over the 0.5 mV limit that the five samples of CI meet, and one sample's
       code sweep starts from the core's zero state (TX and TY at 1.6 uV), which the dac
       bench does not refuse.
     - serious
     - None yet.
     - ``make dac-samples``.
     - Samples 9, 13 and 15 read 0.5061, 0.5001 and 0.5069 mV (0.5059 for sample 9 without
       the 200 ns step cap); sample 25 reads 125.6 mV; the range holds on every sample
       (507d774). Open (``dac-samples``).

Drift on 30 mismatch samples
----------------------------

``make review-drift`` runs ``drift`` at tt on 30 mismatch samples after their DC search and
on a part without mismatch whose input pair is shifted by -12 mV, and compares each drift
with the model's figure for the code it found (tt's parameters, calibrated at 27 C). It was
run once, on 0fdc062 (the circuit of CI run 8, drift before its 200 ns step cap).

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18

   * - run
     - code
     - drift, transistors, ppm/C
     - drift, model, ppm/C
   * - -12 mV, no mismatch
     - 56
     - 72.35
     - 72.80
   * - nominal part
     - 31
     - 35.74
     - 36.96
   * - worst sample (28)
     - 30
     - 57.18
     - 35.64
   * - best sample (24)
     - 28
     - 12.21
     - 33.07

The samples found codes 27 to 35 and drift 12.2 to 57.2 ppm/C. The model minus the
transistors has a mean of -0.03 and a sigma of 10.5 ppm/C, at most 21.5 ppm/C. The spread
between samples comes from mismatch in the core's own temperature slope, which the model
does not carry, so the model predicts the code's share only. At the ends of the range the
two agree: code 63 drifts 82.5 (model 83.2) ppm/C at tt with -15.6 mV and 93.7 (94.6) at
ff_hot with -15.5 mV, calibrated at 125 C.
