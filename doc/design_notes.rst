Design notes
============

These notes keep what went wrong while the first circuit was built, with the cause and
the fix, and what the short kit benches showed. Figures name the run that made them.

The resistor unit
-----------------

Every resistor is one unit of ``sky130_fd_pr__res_xhigh_po_5p73`` with L = 40 um. The
bench ``benches/res_unit.sp`` (``make res-unit``, tt) measured the unit with 0.5 V across
it:

========  ===========
temp      R (ohm)
========  ===========
-40 C     14129.9
27 C      14131.3
125 C     14122.2
========  ===========

The resistance is flat, so ngspice drops the body's tc1 of about -1.47e-3/K that the
kit's model card gives. A real unit moves by about -24 % from -40 to 125 C. The core only
uses resistor ratios, so VREF is first-order immune, but every absolute current in the
bias block and the core moves with the real resistor, which the simulations here do not
show. In ``.noise`` the unit gives 0.94 nV/rtHz at 10 kHz, which is only its two head
resistors; a plain 14.13 kOhm resistor gives 15.3 nV/rtHz. The body is silent, so any noise
figure of the reference from ngspice is low by roughly the resistor noise and must be
corrected by hand.

Failures met in the first circuit
---------------------------------

Core sources in triode
  The first core used pfet_01v8 sources, W = 8 um, L = 8 um. Their threshold magnitude is close to 1 V
  at long L, so G sat at 0.5 V and the sources had 0.24 V across them at 1.3 V of VSG.
  Fix: every core source, cascode and replica is pfet_01v8_lvt.

Beta multiplier current twice the target
  With W = 8 um, L = 2 um devices the multiplier ran in moderate inversion and gave
  2.2 uA with the 5-unit resistor. Fix: 8 units, and the devices drawn as the amplifier's
  input unit (lvt, W = 10 um, L = 2 um at 0.5 uA), so the current density matches.

Narrow copies do not scale
  An lvt copy of W = 2 um took 0.39 of a W = 8 um source instead of 0.25, and its
  temperature slope differed, so the first reference current mix was wrong. Fix: the held
  gate and the DAC reference come from unit copies, the DAC reference from a long copy of
  the held-gate replica.

No lvt model above L = 20 um
  ngspice stopped with "could not find a valid modelname" for an L = 36 um lvt device.
  Fix: two L = 18 um devices in series.

Trim direction
  The plan had a larger code lowering OUT by sinking more from FP. The amplifier's bench
  shows the opposite: extra current out of FP acts like a higher INP and raises OUT. Fix:
  a set bit steers its units to FN, so the SAR's keep rule (keep while OUT is above GH)
  holds as written.

DAC unit current
  The input pair's gm is 32 uS at tt, so a 0.43 mV step needs a 7 nA unit, not the
  13 nA of the first sizing. Fix: the DAC reference diode is 31 units on about 0.23 uA.

DC operating points with the resistor model
  The behavioural body of res_xhigh_po makes ngspice warn of singular matrices and, in a
  DC sweep, overflow ("out of range for ^"). A nested DC sweep of CAL and temperature ran
  for 8 minutes and diverged, and a plain DC sweep of CAL failed near 0.7 V where the
  switches hand over. Fix: every DC bench solves the CAL = 1 operating point, then lets CAL
  fall at 2 us in a short transient and reads the run-mode values at 20 to 25 us. That is
  also what the part does.

Control vector shadowed by a node
  The DC benches named the node of their supply parameter ``supply``, and the control
  block used a vector of the same name. After a transient, ``$&supply`` expanded the node's
  waveform, and the trim code set for the next run was wrong (the dip bench read 0.640 V at
  one code). Fix: the node is ``supply_level``.

Comparison operators in ngspice control lines
  ``>`` in a ``let`` line is an output redirection, which left a stray file in the work
  tree. Fix: ``gt``, ``lt`` and ``ge`` in every control block.

Measure syntax
  ``meas tran NAME find when ...`` is not a valid measure, so the startup bench printed no
  CAL or DONE times. The known-answer test of the startup bench found it. Fix: ``meas tran
  NAME when ...``.

Transient step
  ``tran 10n`` also caps the time step at 10 ns, so a 176 us power-up took over 20
  minutes. Fix then: a 100 ns print step and a 250 ns cap. With the whole circuit
  calibrating, a 250 ns cap let the run jump to a false solution of the resistor's body
  after DONE (VREF 0.639 V, -15 mA from the supply, 9 V "offset" at the amplifier inputs,
  trial W1 below), so the startup bench now caps the step at 100 ns.

Amplifier
  The first loads were in triode (vdsat 0.2 V at W = 2 um, L = 4 um), the folding sinks
  sat at only 0.20 V, and at ss, -40 C the pfet_01v8 threshold magnitude of 1.13 V left the mirror node
  at 0.35 V. Fix: loads W = 20 um at L = 2.5 um (vdsat about 80 mV, and no negative eta0
  warning from the ss bin at L = 2 um), a longer cascode-bias diode that lifts FP and FN by
  60 mV, and NMOS cascodes of L = 4 um. Gain is 84 dB or more at every corner of the
  amplifier's own bench.

Comparator
  With the default reltol of 1e-3, ngspice chose the sign of 1 mV decisions, so the
  comparator bench runs at 1e-5. The tail's turn-on pushed a floating 40 fF input up by
  60 mV; dummy devices on CKB (W = 0.6 um) cancel it. pfet_01v8 at L = 0.15 um leaked
  1.45 uA at ff, 125 C; every regular pfet is L = 0.35 um. At ss, -40 C, 1.62 V the input
  pair works up to a common mode of 1.25 V, not 1.45 V.

Comparator clock gate without reset
  The kit's clock-gate latch has no reset. Clocked through a plain inverter, CMPCLK was
  unknown at power-up without a clock, and stayed high when RST_N fell during a compare
  clock. Fix: a nor2b of the clock and RST_N clocks the gate, which keeps its latch
  transparent and CMPCLK low throughout reset.

Slow clock edges into the logic
  The bench's 5 ns clock edges are past the 1.5 ns input transition of the cells' Liberty
  data, so a clkbuf_4 drives every clock pin.

Flops losing counts in ngspice
  With a plain pulse source, ngspice crossed each 5 ns clock edge in 1.5 ns steps, the
  clock buffer and the flops switched inside one step, and flops took falling edges or
  lost counts; the result changed with the step size. Gear integration and tighter
  tolerances did not help. First fix: each clock edge written as ten 0.5 ns pieces of a
  repeating PWL, so that every piece is a breakpoint. That was not enough in the whole
  circuit: a dfrtp count flipped in the first small step after an edge breakpoint that
  followed a long quiet step (up to 250 ns). Capping the step at 20 ns made the count
  exact at the default trtol; 40 ns lost counts again (CAL fell at 37.25 or 49.25 us
  instead of 39.25 us, trials V2 and V3). Fix: a PWL corner 20 ns before every clock edge,
  so that each edge is reached by a short step whatever the cap, and four 1.25 ns pieces
  an edge. Every whole-circuit trial with this clock gave CAL at 39.25 us and DONE at
  55.25 us after release, at tt, ss_cold and ff_hot and on one mismatch sample.

False operating point at power-up
  After the logic was rewritten, every whole-circuit run found code 0 and VREF then ran
  away at about 7.7 mV/us. The cause was not the logic: the operating point that ngspice
  solves before the transient, with the supply at 0 V, put a node inside the core's R1 at
  -1095 V, TX at -0.75 V and TY at -6.08 V, and those nodes never moved during the run, so
  every comparator decision was 0 (debug run G, tt, saving the search's nets). The
  resistor's behavioural body allows more than one solution there. Fix: the startup bench
  starts from every node at 0 V (``uic``), which is what an unpowered part is. The
  earlier review runs that ended at code 0 may have had the same cause.

Device bypass and the ripple on VREF
  With ``bypass=1`` VREF carried 70 to 130 uV of ripple after DONE; without it, 1.9 to
  4.7 uV (the dip at each clock edge), at the same CPU time within the run-to-run spread.
  The ripple was the bypass's, so the bench runs without it.

Whole-circuit run time
  Every trial below is the startup bench, 50 us ramp, from 0 V (``uic``), on the schematic
  and the logic's 87 kit cells (898 transistors, against 558 in the analog blocks), run
  four to seven at once on this machine's 8 cores; ``cpu_s`` is ngspice's user plus system
  time. The same run costs up to about 30 % more CPU when more runs share the machine (539
  s with two at once, about 680 s with seven, for trial W2), so figures within 10 % of
  each other are not told apart. Cost follows the time points at clock edges: about 35 a
  clock edge even after DONE, about 120 a clock period while the logic counts and 80 after.

  ==========  ===================================================  ================  ======
  trial       setting (KLU unless said)                            result            cpu_s
  ==========  ===================================================  ================  ======
  U1, U4      trtol 1, ten 0.5 ns pieces, cap 250 or 100 ns        right             > 1080
  U3          trtol 1, plain pulse, cap 100 ns                     right             1060
  U5          plain pulse, cap 250 ns                              CAL stayed high   893
  U2          ten 0.5 ns pieces, cap 20 ns, bypass                 right             880
  V1          four 1.25 ns pieces, cap 20 ns, bypass               right             728
  V4          two 2.5 ns pieces, cap 20 ns, bypass                 right             755
  V2, V3      ten or four pieces, cap 40 ns, bypass                counts lost       977, 644
  W1          four pieces, 20 ns corner before edges, cap 250 ns   wrong, VREF lost  919
  W2          four pieces, 20 ns corner, cap 100 ns, bypass        right             539
  W3          the same, cap 50 ns                                  right             681
  W6          W2 without bypass                                    right             700
  W7          W2 without KLU                                       right             886
  X4_tt       W6 with the tail cut from 110 to 105 us              right             620
  Y1          X4_tt at ss_cold                                     right             675
  Y2, Y4      Y1 and X4_tt with Gear integration                   stopped           > 797
  Y3          Y1 with abstol 1e-10                                 right             667
  Z0          the bench as kept, ss_cold, 1 us ramp                right             733
  Z1          Z0 with 1 ns clock edges in four pieces              right             721
  Z2          Z0 without the corner before the falling edge        right             725
  NG          X4_tt, the logic's clock left running after DONE     right             664
  ==========  ===================================================  ================  ======

  The review of the first circuit measured the other levers on the old logic: trtol 1
  with KLU 18.6 CPU-minutes, without KLU 25.9, the clock held low 57 CPU-seconds for the
  whole run, so nearly all of the cost is the clocked logic. Kept: KLU, the 20 ns corner
  before each edge with four pieces an edge, a 100 ns cap, the tail cut to 105 us after
  release (the final value is the mean of 101 to 105 us), and the logic's own changes
  below. Not kept: trtol 1 (over 1060 s in every trial), bypass (no gain, false ripple),
  Gear, a looser abstol, faster clock edges or one corner fewer an edge (no gain), and any
  cap above 100 ns. At ss_cold the kept bench costs 720 to 735 CPU-s with three to five
  runs at once (Z0 and one ``signoff sim`` run), at the 12-minute budget, and 627 to 634
  with two (CI run 2); ss_cold time points cost about a third more than tt's, and the
  cost that is left is about 35 time points at every clock edge.

  Runs at once cost CPU: in CI run 1 (eight benches at once) the eleven whole-circuit
  runs cost 707 to 1061 CPU-s each and ``make test`` 240.1 CPU-minutes; in CI run 2, with
  sign-off two benches at a time as on a 2-core machine, 502 (tt) to 634 (ss_cold) CPU-s
  each and ``make test`` 153.1 CPU-minutes in 77 minutes (figures in the README).


Calibration logic made smaller
  The first logic had a one-hot trial register, a six-state machine and a 6-bit counter:
  100 cells, 29 flops, 1185 um2. The second keeps the sequence in one 5-bit binary counter
  and four flags, with the trial bit decoded from the counter: 87 cells, 17 flops,
  851 um2. Every flop keeps its reset, because each one must start known (the counter at
  0, the code at mid-scale, the flags) and a reset-free flop would need a load path of the
  same size. The code now rests at mid-scale (100000) through reset and the settle wait,
  so HOLD presets OUT onto GH with the amplifier near balance rather than at its full
  unbalance at code 0. DONE rises 16 clocks after CAL falls instead of 60: after CAL falls
  VREF came within 0.5 % of its final value in 1.3 to 2.9 us and within 0.1 % in 2.8 to
  4.2 us (trials X4_tt, Y1, X_ff at ff_hot and X_s1 on a mismatch sample at tt).

Logic clock stopped after DONE
  Once DONE is high, a kit clock gate (dlclkp_4) between the clock buffer and the flops
  holds the logic's clock low, so no flop switches beside the calibrated reference. With
  the clock left running into the flops (trial NG, the same logic with the gate held
  open) VREF carried 29.6 uV of ripple after DONE and the supply read 35.47 uA; with the
  gate, 2.4 uV and 35.23 uA (trial X4_tt), and the run cost 620 instead of 664 CPU-s. The
  logic's own transistor run (``make test-logic-spice``) reads 0.037 uA (tt), 0.026 uA
  (ss_cold) and 0.266 uA (ff_hot) from the logic's supply after DONE with the clock still
  running. The review's trial of a gate on the first logic did not finish in signoff's 30
  minutes; its deck is not kept, so it was not rerun. The bench it ran on solved the
  operating point at 0 V and capped the step at 250 ns, the two faults above, and no
  trial here with the gate was slower than the same trial without it.

Start-up circuit against the DAC's end codes
  With no offset to cancel, the dac bench's code 0 moves VREF by about -180 mV and the
  core current down to about 78 % of normal. With the first release point at 0.8 of the
  held-gate copy, the start-up circuit engaged there and the loop relaxed back and forth.
  Fix: the release point is 0.75 of the held-gate copy, which is still above VEB/R2 at
  -40 C.

Bias start-up device in a bad model bin
  The weak pull-up of the bias start-up, pfet_01v8 W = 0.42 um, L = 20 um, stopped the
  simulation at ss and 110 C ("Pclm is not positive"). Fix: W = 0.5 um, L = 16 um, which
  was run at ss, tt and ff from -40 to 125 C without the error.

False operating points
  An operating point at ff_hot put a node inside R1 at -1.2e10 V, and the dac bench then
  read 2.2 V at the amplifier inputs. Fix: the DC benches give the core's nodes a
  ``.nodeset`` near their normal values.

Core source mismatch
  The 30-sample run gave 8.40 mV of VREF sigma with lvt W = 8 um, L = 8 um source units at
  about 0.12 V of overdrive, because the branch currents differed by about 0.9 %. Fix, the
  second attempt: units of W = 5 um, L = 18 um at about 0.4 V of overdrive, 360 um2 a
  branch, which gave 5.48 mV on the same 30 samples.
