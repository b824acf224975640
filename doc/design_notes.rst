Design notes
============

These notes keep what went wrong while the first circuit was built, with the cause and
the fix, and what the short kit benches showed. Figures name the run that made them.

The resistor unit
-----------------

Every resistor is one unit of ``sky130_fd_pr__res_xhigh_po_5p73`` with L = 80 um (it was
L = 40 um until the unit change described under the second circuit below). The bench
``benches/res_unit.sp`` (``make res-unit``, tt) measured the unit with 0.5 V across it:

========  ===========  ===========
temp      R, L = 80    R, L = 40
========  ===========  ===========
-40 C     28229.5      14129.9
27 C      28230.8      14131.3
125 C     28221.7      14122.2
========  ===========  ===========

The resistance is flat, so ngspice drops the body's tc1 of about -1.47e-3/K that the
kit's model card gives. A real unit moves by about -24 % from -40 to 125 C. The core only
uses resistor ratios, so VREF is first-order immune, but every absolute current in the
bias block and the core moves with the real resistor, which the simulations here do not
show. In ``.noise`` the L = 80 unit gives 0.94 nV/rtHz at 10 kHz, which is only its two
head resistors; a plain 28.23 kOhm resistor gives 21.6 nV/rtHz. The body is silent, so
any noise figure of the reference from ngspice is low by roughly the resistor noise and
must be corrected by hand.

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

Second circuit: corners, mismatch and the drawn core
----------------------------------------------------

Held gate and DAC reference from a replica core
  The first bias block built GH from a beta-multiplier PTAT copy plus a VEB/R loop. IREF
  rose 9.2 % from 1.62 to 1.98 V: the beta multiplier itself moved 5.4 % (tt) to 7 %
  (ss_cold), the uncascoded copies added 4 to 6 %, and at ss_cold M3V kept 0.15 V and M6V
  0.07 V, so the loop could not take cascodes. GH also gave the core 7 to 17 % less than
  its run current, because the mix did not follow the core's dVBE/R1 + VEB/R2. Fix: GH is
  the gate of a replica of the core (the same source units, cascodes, cascode bias, pnps
  and resistors, R2 without its tap), balanced by a small NMOS pair whose loads sit on VDD
  so that both drains follow the supply as GH does. IREF is a cascoded copy of GH. IREF
  now moves 0.19 to 0.29 % over the supply range at every corner and temperature end
  (sim ``line``), the core held from GH carries 1.9 to 2.2 % less than in run, and the held
  VREF is 0.789 to 0.794 V at code 32 (sim ``held``). The replica must follow every change
  of the core's source units.

OUT preset onto a copy of GH
  HOLD preset OUT onto GH itself, so the amplifier's unbalance reached the core's gate
  while the macro was held. HOLD now presets OUT onto GHC, a copy of GH from a
  half-current source-unit stack. GHC sits 1 to 10 mV below GH with OUT free and 4 to 16
  mV below it during HOLD at code 32 (sim ``held``). After the release, OUT moves about
  0.28 V in the 1 us clock for a residual of one step (0.43 mV times 32 uS into about
  50 fF), so this difference is worth about 15 uV at the input, under 4 % of a step.

Replica start-up load
  With the replica amplifier's tail and its start-up reference on the beta multiplier's
  NMOS gate B, ``bias_start`` missed at tt with the 1 us ramp (3.25 % against 2 %). They
  now hang on a copy from the PMOS gate A, which already carries eighteen wide gates
  (1.80 %, sim ``bias_start``).

False operating point in the replica
  Without a nodeset, the held bench at ff_hot and 125 C put the replica's hy at -2650 V and
  VREF at 1.90 V, and a 30-sample mismatch run at ss_cold and at tt gave samples at VREF
  1.3 to 1.6 V. Every DC bench now gives the replica's hx, hy and he2 a nodeset beside the
  core's.

DAC end codes at ff_hot
  With no offset to cancel, code 0 moves the amplifier input by half the trim range. At
  the old 0.49 mV step that was 15.5 mV, so the loop settled at VREF 0.611 V, about 76 % of
  the run current. The amplifier and the folding nodes were in order there (FP and FN at
  0.368 V), but the core start-up circuit fired: its sense node fell over about 2 us, G
  was pulled down, VREF overshot to 1.5 V, and the cycle repeated every 8 us (hand trial at
  ff_hot, code 0). With the step brought near 0.44 mV the end codes settle (sim ``dac`` at
  ff_hot: largest step 0.454 mV, range 28.1 mV). The margin of code 0 against the
  start-up circuit's release point was not measured.

DAC step tracking
  The amplifier's input units and the bias block's copy of them run at the same gm/Id at
  every corner, so gm times RB stays at 2.00 to 2.04 at each corner's own temperature. The
  spread of the step over process came from IREF (IREF times RB 23.2 to 29.0 mV), which
  the replica-core GH removed (26.5 to 28.1 mV). What was left was gm times RB falling
  with temperature (2.13 to 2.00), because the beta multiplier sat in moderate inversion
  (inversion coefficient about 1.5). Both devices are now W = 20 um, which halves the
  inversion level. The step is 0.420 to 0.454 mV in the runs made (sim ``dac`` at tt,
  ss_cold, ff_hot, and tt at -40 C).

DAC matching
  A W = 1 um, L = 16 um unit mismatches by 2.4 %, which gave the mid-scale step a sigma of
  19 % of a step. The units are now W = 4 um (about 1.2 % each) and the top three bits are
  seven equal segments of eight units through a thermometer decoder, so a carry swaps at
  most 15 units and the sigma of the largest step is about 4.5 % of a step.

Branch current in the DC benches
  The benches printed the branch current as VREF over the nominal R3, which read 4.39 uA
  at ss_cold where the branch carries 3.74 to 3.79 uA. A device probe inside the core does
  not survive extraction, since signoff renumbers the extracted devices. Each DC bench
  now has one resistor unit of its own with VREF/13 across it, the voltage across each
  unit of R3, and prints the current through it.

Core source headroom
  At ss_cold the sources kept 0.27 V against a saturation voltage of 0.25 V, while the
  cascodes kept 0.54 V, because the cascode gate PC gave only 0.11 V more VSG than the
  sources (hand operating point at ss_cold, code 31). MPC is now W = 1 um, L = 16 um in
  place of W = 1.2 um, L = 8 um: 0.31 V more VSG than the sources, so they keep 0.19 V
  above their saturation voltage and the cascodes 0.27 V above theirs (same hand deck,
  then ``budget`` at ss_cold prints ``source_margin_v`` and ``cascode_margin_v``).

Core layout
  ``layout/bgr_core.tcl`` draws ``bgr_core`` from the kit's generators and ``make layout``
  writes it into ``build/layout``. The resistor array fills the lower part, the source
  array and the four MIM units sit above it, and the pnp array, the cascodes and the
  cascode bias are on the right. The first drawing (181 units of L = 40 um) was 299.4 x
  347.6 um. With the L = 80 um unit the core is 400.7 x 260.2 um (104,257 um2): the 110
  resistor units sit in two rows of 57 columns at 6.21 um pitch, each row in one guard
  ring with a dummy at each end, and the two rows run in opposite directions. Each R2
  stage pairs with its twin on the other side as an x y y x quad, so every x segment
  shares its centroid with its y segment, and R1 and R3 take the middle columns, with
  R3's middle stage split across the rows so that the R1 and R3 centroids are exact.
  The stages still sit in chain order, so R2a lies in the bottom row and most of R2b in
  the top row; a vertical gradient then moves the tap ratio equally on both sides. The
  nine pnp units abut with Q1 in the centre and a
  metal2 ring joins the eight Q2 emitters. M1, M2 and M3 (eight units each) and M4 (two
  units) form an 11 by 5 array with a ring of dummies, point-symmetric so that every
  branch has its centroid at the array's centre::

      X X X X X X X X X X X
      X A B C A B C A B C X
      X D A B C X C B A D X
      X C B A C B A C B A X
      X X X X X X X X X X X

  Magic DRC errors met while drawing: source rows abutted at the generator's 6.66 um
  height misaligned the guard-ring contacts (mcon.2, met1.2), so the rows sit at 7.19 um
  and each row's ring has its own VDD bus; the cascode and MPC wells were 1.235 um apart
  (nwell.2a), now 2.0 um; abutted cascodes at 2.43 um broke mcon.2, now 2.96 um pitch.
  ``signoff run signoff/bgr_core.toml`` passes on the L = 80 um drawing: no DRC violation
  in Magic's rules or the kit's KLayout deck, LVS matches 155 devices and 7 ports
  (226 in the first drawing), extraction adds 2596 fF of wiring (3089 before), the
  core's own row (VREF where TY meets TX, G from a bench source through 100 kOhm) reads
  0.8032 to 0.8070 V, and the planted fault (one side of the Q2 emitter
  ring left out) is caught by LVS. Every row of ``signoff/selfcal_ref.toml`` now runs on
  the extracted core.

Resistor unit of L = 80 um, for CPU time
  In CI run 3 (5a313da) a whole-circuit run cost 971 to 1349 CPU-s against the 720 that
  the budget allows, and ``make test`` 459.5 CPU-minutes against 180. We split the cost of
  one run (startup bench, tt, 5 us ramp, the drawn core extracted, four runs at once): as
  built it took 639 CPU-s for 55,025 Newton iterations (11.6 ms each); with every
  res_xhigh_po unit swapped for a plain resistor it took 347 CPU-s for 54,775 (6.3 ms
  each); without the extracted core's 524 wiring capacitors it took 636. So the units'
  behavioural bodies were almost half of every iteration, and the wiring capacitance was
  nothing. The unit is now L = 80 um (28.2 kOhm), and every resistor keeps its value and
  its area with half the units: R1 two stages of pairs, R2a seven and R2b thirteen stages
  of pairs a side, R3 thirteen stages of pairs (four times its former area, so its ratio
  to R2 is built from the same pairs), the replica's R1 and R2 one and ten units and RB
  four. A whole-circuit run now holds 139 units (114 drawn, four of them dummies, and 25
  in the bias block) in place of 245. The same startup run (tt, 50 us ramp, extracted)
  cost 605.9 CPU-s against 786.7 for the old netlist run beside it (sim ``startup``, one
  run each at the same time, the new one with the held start-up that was later
  withdrawn), 23 % less. The probe of the DC benches is now one L = 80
  unit at VREF/13, half of an R3 stage, so the benches print twice its current.

False operating points in the trim search
  In CI run 3 one tt sample of ``mismatch`` read code 48 and 1.74 V. Its run reproduces
  only with signoff's start-up file (``ngbehavior=hsa``): the operating point at the trial
  code 48 lands on a solution with GH at 0 V, VREF at 1.74 V and the replica's node hy at
  -5.8e8 V, where the resistor body's voltage coefficient makes its resistance negative.
  Other homotopies did not help (gmin stepping of ten steps, source stepping, a larger
  gmin: three more false or shifted points). A transient cannot jump onto that solution,
  so the bench now checks every search point (VREF within 0.5 to 1.1 V, GH within 0.3 to
  1.6 V) and redoes a bad one as a transient. A first version started that transient from
  the code-32 point and stepped the bits to the trial code; the tt sample then read code
  35, 802.6 mV and 0.25 mV at the inputs, and 30 tt samples gave 4.68 mV with one redone
  point (sim ``mismatch``). At ss_cold, though, the code-32 point was itself false on
  three of 18 samples (sim ``mismatch``, stopped), so the redone point is now a start-up
  from all nodes at zero with the supply on, CAL held high and the bits at the trial
  code, read at 40 us; the run-mode transients take the same start-up, with CAL falling
  at 40 us, when their own operating point is false. One of those ss_cold samples then
  reads code 29, 803.1 mV and 0.18 mV at the inputs with two redone points. With the
  start-up of 5a313da (next note) the line bench at ss_cold and -40 C needed more: its
  start-up from zero pulls GH to 0.41 V and VREF to 1.5 V, and VREF is back below 1.1 V
  only after about 50 us (0.795 V at 100 us). Every redone point now runs 100 us, with
  the supply sources of the line, psr and dip benches held steady for it. The bench
  prints the count as ``false_ops``. The other DC benches with the same search (drift,
  line, line_ends, psr, dip, op_zero, sensitivity, budget) redo a false search point the
  same way.

Held state through the supply ramp (vref_held, attempt 2)
  The held-state bench ``heldramp`` (CAL and HOLD high, code 32, supply ramp, kept under
  ``/work/exp`` and not in the project) showed the fault of CI run 3 at tt after the 1 us
  ramp: near 0.8 to 1.0 us both start-ups fired together, core_startup's W1 L2 pull-down
  on G (joined to GH in CAL) and the replica's on GH, so GH fell to 0.72 V (1.08 V of VSG
  against 0.78 V), the cascode bias PC collapsed to 0.1 V and VREF rose to 1.65 V. The
  replica amplifier could then raise GH only with its 0.25 uA tail into about 30 pF, about
  0.01 V/us, so VREF was still 0.89 V 40 us later. The attempt, all in the bias block and
  the core's start-up:

  - core_startup's sense node has 0.2 pF to VDD, so its pull-down stays off while G and
    GH are both still dark.
  - The replica amplifier has a 2.9 uA tail (W16 L4) with W16 L2 inputs and W4 L8 loads,
    so GH slews about 70 mV/us. A 4 uA tail gave more overshoot after the 1 us ramp and a
    held error of 2.6 %.
  - The replica's start-up compares a source-unit copy at GH with 0.35 uA from A and
    mirrors the shortfall forty times onto GH, so its pull-down fades out as the units
    approach about half their run current instead of switching off late. A smaller
    reference (W8) left the replica resting with its pnps off at ss_cold; a larger one
    (W14) pulled against the amplifier at ff_hot, 125 C, and moved IREF by 1.6 % over the
    supply.
  - The beta multiplier's start-up is released from hq (W8 L4) instead of B, since the
    ramp coupled about 0.4 uA into B and held START low, and START has 0.2 pF to VDD so
    that the injector fires early in a fast ramp.

  The held supply current rose by about 4 uA (42.7 uA held at tt). Held VREF after the
  50 us ramp now stays within 1.48 % (tt), 0.82 % (ss_cold) and 1.91 % (ff_hot) of
  0.8 V (``heldramp``, schematic), the held DC state within 1.96 % and the held current
  within 0.73 % (sim ``held``), iref_line 0.09 to 0.14 % (sim ``line``). After the 1 us
  ramp it still missed: VREF is near 0 V at the end of the ramp at tt and ss_cold (99.8
  and 100 %) and 0.85 V at ff_hot (13.3 %, peak 0.907 V). With a larger start-up
  reference GH and G were within 10 mV of their final values at 1.0 us at tt, but VREF
  was only 0.53 to 0.59 V: the core's cascode bias PC is held up by its coupling to VDD
  until the ramp ends, and the core has its headroom only above about 1.5 V, the last
  0.15 us of the ramp. VREF reaches 0.79 V about 4 us after the 1 us ramp at tt and is
  within 1 % about 14 us after it at ss_cold.

  The attempt was withdrawn. In a whole sign-off run on this working tree the startup
  bench at ss_cold (1.62 V) after the 1 us ramp calibrated to code 7 and ran at 0.669 V.
  The DAC's reference line IREF carries the gates of 93 W4 L16 units, about 50 pF, and
  charges at its own 0.23 uA: 0.27 V 20 us after release and 0.50 V at 40 us, so the
  first three bits were decided on a DAC that had not started (waveforms of the same run
  saved by hand). The old start-up's overshoot drives MRG hard for a few microseconds and
  so charges IREF quickly, which is why CI run 3 calibrated at every corner. The bias
  block and core_startup are back to the start-up of 5a313da with the new resistor
  counts. The next attempt must first give IREF a pre-charge of its own (or a settle wait
  against its measured settling), then take up the start-up above.

DAC step centred in its window
  CI run 4 (3a2a90c, an own run of .ci/run on a clean clone) read 23.72 mV of DAC range and a
  0.391 mV step on the first of the five tt mismatch samples, against the 24 mV floor; the
  other four gave 25.6 to 26.7 mV. The halved resistor count changed which random draw
  each device gets, so these are new samples, and the step's spread over them is about
  +-8 %. At 0.431 mV nominal the step sat low in its window (24/63 = 0.381 to 0.5 mV).
  MRG, which sets IREF, is now W = 4.56 um in place of 4.4 um, 3.6 % more current: the
  step reads 0.446 mV at tt, 0.449 at ss_cold and 0.444 at ff_hot, and the five tt
  samples 0.404 to 0.465 mV and 24.5 to 27.7 mV (sim ``dac``). At ss_cold the first
  sample reads 23.97 mV; the rows hold the samples at tt only.

A false operating point in the loop bench
  In CI run 4 the loop bench at tt and codes 0 and 63 found its operating point with the
  replica's hy at -2489 V and GH at 0 V, so IREF ran far too high, the core sat at
  9.46 uA and 480 mV at the amplifier inputs, and no crossover was found. Neither gmin
  stepping of 20 or 100 steps (another false point at 0.25 uA), source stepping, KLU, a
  larger gmin, a looser reltol nor a nodeset on G alone avoided it. A nodeset of G, GC
  and OUT at VDD - 0.8 V together with 1000 Newton iterations before gmin stepping gives
  the right point (3.44 uA and -13.8 mV at code 0, the code's own offset) and 73.3 to
  82.3 degrees at every corner and end code (sim ``loop``).

False operating points in the run-mode transients (open)
  CI run 5 (fd2f0d0) failed: the drift bench at tt read 4503 ppm/C and the line bench at
  tt and -40 C 363 mV and 79 % of IREF, each from one transient whose starting operating
  point (CAL high at the found code) was false; CI run 4 had passed both with a DAC
  reference 3.6 % lower. The drift, line and line_ends benches now check the first
  point of each run-mode transient and redo a false one as a start-up from zero with CAL
  falling at 100 us (the supply sweep moved 98 us later); at tt the two failing cases
  then read 35.7 ppm/C and 0.129 mV with 0.269 % (sim ``drift`` and ``line``, a8d4117).
  The dip bench does not check its transients yet (psr does since the offset parts moved
  to a real input offset), and no whole CI ran after this change.

A failed calibration after a 5 us ramp
  The startup bench at tt with a 5 us supply ramp (not a CI ramp; old netlist of
  5a313da, extracted core) ended at code 0 with VREF at 0.932 V, and held VREF between
  0.81 and 1.46 V before CAL fell. The same run without the core's wiring capacitors
  calibrated to code 31. The held state's start-up (previous note) is the likely cause; the
  case was not rerun on the new netlist.

Mismatch budget
  Each group's share of VREF's sigma is its sensitivity times the kit's mismatch of that
  group. The sensitivities come from ``budget`` (``make mismatch-budget``, schematic core,
  code 31): each resistor segment lowered by 0.1 %, all eight source units of a branch
  and each cascode 1 mV higher in threshold, and Q1 and the Q2 group 1 % larger in
  emitter area. Every changed run is checked for a false operating point and redone from
  zero (at ss_cold the run with the larger Q2 group first read VREF at 1.57 V). The kit's
  mismatch comes from ``make mismatch-devices`` on 30 samples at tt: a pair of L80
  resistor units differs by sigma 0.287 %, a pair of pnp units by 107 uV of VBE at 1 uA,
  a pair of W5 L18 lvt source units by 843 uV of VGS at 0.5 uA and a pair of W8 L1 lvt
  cascodes by 2.95 mV at 4 uA. A segment of n units then has sigma 0.203 %/sqrt(n), a
  branch of eight source units 0.211 mV, and Q1 76 uV against the Q2 group's 27 uV. The
  resistor counts are those of the core now: R2a 7 and R2b 13 stages of two units on
  each side, R1 2 stages and R3 13 stages. The residual offset after the trim search has
  sigma 0.115 mV on the 30 samples of the ``mismatch`` run, and the offset gain from the
  amplifier input to VREF is 12.8 at tt and 13.5 at ss_cold.

  ====================  ===============  ===========  ==============  ===============  ==============
  group                 sensitivity tt   sigma        share tt (mV)   sensitivity ss   share ss (mV)
  ====================  ===============  ===========  ==============  ===============  ==============
  R2a, x (14 units)     18.2 mV/%        0.054 %      0.99            21.2 mV/%        1.15
  R2b, x (26 units)     20.8 mV/%        0.040 %      0.83            24.2 mV/%        0.96
  R2a, y (14 units)     16.6 mV/%        0.054 %      0.90            19.4 mV/%        1.05
  R2b, y (26 units)     23.7 mV/%        0.040 %      0.94            27.6 mV/%        1.10
  R1 (4 units)          3.7 mV/%         0.101 %      0.37            2.9 mV/%         0.29
  R3 (26 units)         8.0 mV/%         0.040 %      0.32            8.0 mV/%         0.32
  M1 (8 units)          2.29 mV/mV       0.211 mV     0.48            3.10 mV/mV       0.65
  M2 (8 units)          6.45 mV/mV       0.211 mV     1.36            8.83 mV/mV       1.86
  M3 (8 units)          4.14 mV/mV       0.211 mV     0.87            5.66 mV/mV       1.19
  cascodes, each        0.008 to 0.023   2.09 mV      0.06 together   0.013 to 0.037   0.09 together
  Q1                    7.6 mV/mV        0.076 mV     0.57            7.6 mV/mV        0.57
  Q2 group              6.9 mV/mV        0.027 mV     0.19            6.9 mV/mV        0.19
  trim residual         12.8             0.115 mV     1.48            13.5             1.56
  ====================  ===============  ===========  ==============  ===============  ==============

  The groups add up to 3.00 mV at tt (2.61 mV without the trim residual), against 3.40 mV
  on the 30 samples of the ``sigma`` row at tt (CI run 6, before the fourth pass; CI run 8
  read 3.89 mV on the fourth-pass circuit, not yet explained), so about 1.6 mV in
  quadrature, a fifth of the variance, is not explained by the list. A sigma from 30
  samples is only good to about +-0.45 mV, so that gap is within the uncertainty of the
  sample. At ss_cold the groups add up to 3.59 mV, with the sigmas taken at tt; no 30-sample
  run at ss_cold has been made on this netlist. The first version of this budget shifted
  four of the eight source units of a branch, so it counted M1 to M3 at half their weight
  and left about 3 mV unexplained. Shifting the three branches together moves VREF by
  -0.02 mV/mV, and the six resistor segments together by 0.05 mV/%, as a ratio-based
  core should. The ss_cold sensitivities use the unit's value read at that corner (32.46
  against 28.23 kOhm at tt).

The resistor's temperature coefficient
  ngspice drops tc1 and tc2 from the res_xhigh_po body, so every current in the
  simulations runs flat with temperature, while VEB in silicon follows a current that
  moves with the resistor. ``make resistor-tc`` reruns the drift bench on a copy of the
  netlists in which every unit is a plain resistor of the unit's value (14.131 kOhm for
  the L = 40 um unit of these figures, 28.231 kOhm for the L = 80 um unit now) carrying
  the kit's coefficients (tc2 = 2.7e-6 in both; the schematic core, since the copy is of
  the schematic netlists). The figures below are from 5a313da and were not rerun on the
  L = 80 um netlist:

  ==================================  ======  =======  ======
  box drift (ppm/C), second circuit   tt      ss_cold  ff_hot
  ==================================  ======  =======  ======
  as simulated (no tc)                35.7    34.2     37.2
  tc1 = -1.47e-3 (reference model)    64.2    71.9     54.5
  tc1 = -2.47e-3 (combined model)     91.2    98.0     82.0
  ==================================  ======  =======  ======

  VREF rises with temperature in both restored cases, and the combined model's value
  brings ss_cold to within 2 % of the 100 ppm/C limit. R2/R1 was not centred on these
  figures in this session (``resistor-tc`` in ``signoff/pending``). By hand estimate one
  R2 stage (2.5 % of R2) moves the slope by about 35 ppm/C, so the centring is one stage
  more CTAT weight with R3 trimmed back to 0.8 V, checked against all three rows.

Third pass: the logic co-simulated
----------------------------------

The logic in Icarus inside ngspice
  Every whole-circuit bench now runs ``cal_sar`` as its synthesised kit-cell netlist
  (``build/logic/cal_sar.v``) in Icarus through ngspice's ``d_cosim``. ``flow/cosim.tcl``
  writes two short files from that netlist: a wrapper module with a timescale and the same
  scalar ports, and a subcircuit ``cal_sar`` with the transistor netlist's name and port
  order, so the top level is unchanged. Each input is loaded by the Liberty capacitance of
  the cell pins on its net (2.1 fF on CLK, 8.7 fF on RST_N, 3.8 fF on CMP), divided by the
  supply in a B source and read by an ``adc_bridge`` at half the supply. Each output leaves
  a ``dac_bridge`` of 0 to 1 V, is scaled by the supply in a B source and drives its net
  through 4.7 kOhm, about the output resistance of a _1 cell (3.3 and 6.1 kOhm from the
  slopes of dfrtp_1's Q transition tables at tt). The cells run with unit delays of 1 ns.
  At tt after the 50 us ramp the co-simulated run gives code 31, 0.80433 V and 0.2056 mV
  at the inputs, exactly as the transistor-level logic on the same bench, with CAL and
  DONE 3 ns later (sim ``startup``, two runs side by side on the committed bench of
  94f4e80 and on the co-simulated one, 532 and 126 CPU-s with other runs beside them).
  What it leaves out is written in the README.

Two failures on the way
  Icarus refused the first wrapper because its instance was named ``logic``, a
  SystemVerilog keyword. signoff checks that the file named in ``sim_args`` exists and
  links it into the run folder, so the compiled logic is written without the ``.vvp``
  extension that Icarus would add and is named as it is.

Step control with XSPICE devices
  ngspice drops trtol from 7 to 1 as soon as a circuit holds an XSPICE device ("Reducing
  trtol to 1 for xspice 'A' devices"), so the co-simulated run took more time points than
  the transistor-level run had. The control variable ``xtrtol`` sets it back. The clock's
  four pieces an edge, which the transistor-level flops needed, are also not needed by
  Icarus. Four variants of the same deck (tt, 50 us ramp, six runs at once on this
  machine) all gave code 31, 0.80433 V and 0.2056 mV:

  ================================  ==========  ==========  =====
  variant                           iterations  timepoints  cpu_s
  ================================  ==========  ==========  =====
  clock in pieces, trtol 1          34,429      14,960      139.5
  clock in pieces, xtrtol 7         28,212      12,277      120.8
  plain 5 ns pulse, trtol 1         25,823      10,177      104.7
  plain 5 ns pulse, xtrtol 7        19,834      7,602       78.5
  ================================  ==========  ==========  =====

  The held-VREF figure reads 9.30 % with trtol 1 and 9.52 % with 7, where the
  transistor-level run (trtol 7) read 9.51 %. The bench keeps the plain pulse and
  ``xtrtol`` 7. The comparison deck with the transistor-level logic is written from the
  bench by ``benches/cells_deck.tcl``, which puts back the clock in pieces (the same
  waveform with more breakpoints) for the kit's flops.

The input offset of the startup bench
  The parameter ``vos`` shifts the threshold of the amplifier's four INP units by
  +vos/2 and of the four INN units by -vos/2. The kit keeps each device's corner and
  mismatch shift in its instance ``delvto``, so the bench reads each device's ``delvto``
  first, adds the shift with ``alter`` and reads it back; a run whose read-back differs
  from ``vos`` stops. Reading ``delvto`` before any analysis works, and the altered value
  holds into the transient. A vector name built as ``@$dev[delvto]`` from a variable that
  holds the whole device path crashed ngspice (segmentation fault); ``{$unit}`` inside the
  name works. At tt after the 50 us ramp +5 mV moves the code from 31 to 20, 11 steps of
  the 0.446 mV step, and leaves 0.44 mV at the inputs, in 89.7 CPU-s
  (``tests/offset_known.sh`` in the own tests, on the bench as committed).

The final value after settling
  The startup bench took its final value as the mean of 101 to 105 us after release, 1 us
  after its settling point, so ``settle_pct`` could not see a slow tail and read exactly 0
  in co-simulated runs, where nothing moves after DONE. The final value is now the mean
  of 140 to 145 us after release. The known-answer case ``startup_tail`` has VREF 0.5 %
  low at 100 us and creeping to its final value by 120 us; the old window read it as
  about 0.06 %.

Fourth pass: every part calibrates
----------------------------------

The replica's start-up
  With its pnps off a Banba core is two plain resistors, so its amplifier sees no error at
  any current, and the replica sat in that state after a 1 ms ramp (GH 1.25 V, hx 0.17 V,
  VREF 0.10 V at tt). Its old start-up compared a source-unit copy on GH with an eighth of
  a PTAT current and let go at about 31 nA a unit. No fixed current can serve as the
  threshold: the branch current is about VEB/R2 + dVBE/R1 and nearly constant, VEB/R2
  alone falls with temperature, and a PTAT current above VEB/R2 at -40 C is above the run
  current at 125 C. The start-up now senses the pnp's own conduction. A PMOS pair compares
  the replica's hx with the emitter of a reference pnp (QHR, one unit) fed about 0.12 uA
  from the beta multiplier's gate A, and while hx is below it a switch pulls GH down
  through a 4 uA limit (MHPI from hq). So the reference never comes from GH, and the
  release lands on VEB/R2 at each temperature plus a few tens of nA in Q1. A second switch
  (MHPE) opens once the replica carries more than about twice its run current, so the
  start-up cannot hold the resistor body's false operating point (GH at 0 V) either.

  ==================  ===================  ===========  ==============
  process, temp       unit at release      unit in run  hx / hr (V)
  ==================  ===================  ===========  ==============
  tt, 27 C            0.270 uA             0.540 uA     0.598 / 0.638
  tt, -40 C           0.339 uA                          0.747 / 0.771
  tt, 125 C           0.168 uA                          0.370 / 0.432
  ss, -40 C           0.298 uA             0.470 uA     0.751 / 0.770
  ss, 125 C           0.144 uA                          0.364 / 0.430
  ff, -40 C           0.406 uA                          0.754 / 0.772
  ff, 125 C           0.205 uA             0.625 uA     0.380 / 0.433
  ==================  ===================  ===========  ==============

  Release points with GH forced and swept; run currents from ``bias_start`` at each
  corner's own temperature (bias branch before the merge with the cascoded beta
  multiplier). At ff_hot, 125 C, 1.98 V the pull-down path leaks 0.23 nA out of GH against
  the replica amplifier's 2 uA tail.

The core's start-up against a stuck GH
  ``core_startup`` compared a core source copy on G with 0.75 of a copy on GH. With G held
  at 1.25 V through 1 MOhm and GH forced to the same stuck value, it stayed satisfied for
  30 us at tt while VREF sat at 0.237 V against TX at 0.239 V, Q1 off. It now senses
  VREF - TX, which is R3 times the core's Q1 current and zero with the pnps off, with a
  W4 L1 pair near weak inversion on a 0.25 uA tail biased from IBP, so nothing of it comes
  from GH. The same run then ends with x at 0.670 V and VREF - TX at 0.129 V. It trips at
  VREF - TX of 0.124 V (tt, 27 C), 0.099 V (ss, -40 C) and 0.256 V (ff, 125 C), 0.36 to
  0.46 uA a unit, and leaks 37 pA out of G at ff_hot, 125 C. Like the replica's it has a
  ceiling switch (MPE), because the dac bench at tt found a DC point with GH at 0.33 V and
  VREF at 1.73 V held by its starved tail, and its pull-down is about 6 uA (W0.42 L8)
  because one of about 30 uA dragged G and GH to 0.79 V in CAL. The port list is now
  VDD VSS G TX VREF IBP.

Settling of GH and IREF
  The replica amplifier's tail went from 0.25 to 2 uA (MHT W16 L4, loads W16 L8), so GH
  comes within 1 % of its DC point about 5 us after a 1 us ramp. The DAC line carries
  about 40 pF of unit gates that IREF alone charged in about 100 us, so a follower from VDD
  (MPF) lifts it while eight DAC-unit copies draw less than about 0.93 of their share of
  IREF, with its gate clamped by a diode stack so that the line does not overshoot.
  ``bias_start`` now loads the bias block with the held core, its start-up, the amplifier
  and the DAC at mid-scale, judges GH and the line by the currents of one source unit and
  one DAC unit against a checked DC point, and prints the time from which each stays
  within 1 %:

  ======  =======  =========  ===========  ====================
  ramp    corner   GH (us)    IREF (us)    replica_err_pct
  ======  =======  =========  ===========  ====================
  1 us    tt       5.0        19.1         0.88 (0.72 merged)
  1 us    ss_cold  6.7        11.3         0.30
  1 us    ff_hot   4.6 (5.4)  25.0 (26.9)  2.05 (2.37 merged)
  50 us   tt       -9.9       4.8          0.30
  50 us   ss_cold  -5.6       12.2         0.55
  50 us   ff_hot   -18        -3.4         0.13
  1 ms    all      < 0        < 0          0.0004 or less
  10 ms   tt       < 0        < 0          0.0001
  ======  =======  =========  ===========  ====================

  Times run from the end of the ramp, and a negative time means within 1 % before it
  ended (sim ``bias_start`` on the bias branch; the figures in brackets are the merged
  circuit with the cascoded beta multiplier, and ``bias_start`` at ff_hot after the 10 ms
  ramp and at ss_cold after the 1 ms ramp read 0.00004 and 0.0004 %). At ff_hot, 125 C
  the pre-charge hands over at about 0.86 of the line's current and the rest follows the
  line's own time constant of about 6.7 us, so the row ``bias_replica`` misses there after
  the 1 us ramp. Three attempts did not move it: a larger hand-over ratio (W1.1,
  cascoded) gave 27.1 us, one to three clamp diodes 25.2 us each, and the 2 uA replica
  tail 25.1 us. The search itself waits for it instead: the settle wait of ``cal_sar`` is
  now 26 clocks instead of 20, so the first decision falls about 31.75 us after a 1 us
  ramp, 5 us after IREF is within 1 % at ff_hot. CAL falls 46 us after release and DONE 62
  us after it, inside the 100 us of the settling row.

  Failures on the way: an unlimited pull-down on GH took GH to 0.43 V and VREF to 1.72 V,
  because the comparator lets go about 0.5 us late (now limited to 4 uA); at ss_cold the
  replica comparator's output sat at 0.38 to 0.64 V in run because its tail kept only
  0.28 V (now a threshold of an eighth of the tail); the ``bias_start`` operating point at
  ss_cold landed with GH near 0 V (nodesets on GH, G and the DAC line); the ``held`` bench
  at tt and -40 C landed on the resistor body's false point and the new start-up held it
  there (the ceiling switch MHPE); the first follower overshot the DAC line about fourfold,
  and a clamp of eight DAC-unit diodes then slowed its gate to 13 mV/us (two W1 L4 diodes
  now). With the trapezoidal rule the probe currents of ``bias_start`` rang by about
  1.6 %, so the bench integrates with Gear. A 10 ms ramp at the bench's 50 ns step cost
  1223 CPU-s, so the step now grows to a two-thousandth of a slow ramp.

The trim weight over the supply
  With a real 12 mV offset at ss_cold and -40 C the trim found at 1.62 V moved VREF by
  9.3 and 9.0 mV at 1.98 V. The DAC's current held (IREF +0.26 %), but the amplifier's gm
  did not. Measured from 1.62 to 1.98 V with the whole analog circuit at codes 0 and 63:

  =============  ==========  ==========  ==========  =======  ========  =======
  corner, temp   beta, B     IBP         tail        gm       DAC unit  range
  =============  ==========  ==========  ==========  =======  ========  =======
  ss_cold, -40   +5.03 %     +7.60 %     +8.10 %     +7.76 %  +0.43 %   -6.88 %
  tt, -40        +4.88 %     +7.35 %     +7.79 %     +7.38 %  +0.42 %   -6.55 %
  tt, 125        +3.13 %     +4.58 %     +4.83 %     +4.26 %  +0.35 %   -3.75 %
  ff_hot, 125    +3.03 %     +4.43 %     +4.66 %     +3.76 %  +0.35 %   -3.34 %
  =============  ==========  ==========  ==========  =======  ========  =======

  MB's drain and MNA's drain (A, 0.97 to 1.33 V) follow the supply and give about 5 %,
  MNI's drain (IBP, 0.38 to 0.74 V) about 2.6 % more, and the amplifier's tail mirror
  about 0.5 %. MB now has a PMOS cascode (MBC, lvt W40 L1) on a regular-VT diode, MNA, MNB
  and MNI have lvt W4 L2 cascodes on B, and the amplifier's bias diode and tail go from W2
  L4 to W4 L8. The cascode gate PCB carries nothing until B rises, so MBC first blocked
  MB and the multiplier did not start (0.87 nA at tt after the 1 us ramp); START now pulls
  PCB down (MSIC). The cascodes lower the beta current by about 6 %, which took the range
  to 29.06 mV at tt, so the DAC's reference diode has 31 units instead of 30. The range
  now moves 0.17 to 0.25 % over the supply at every corner and both temperature ends
  (3.3 to 6.9 % before; sim ``dac`` with ``supply_ends=1``), and the 12 mV parts at
  ss_cold, -40 C move 0.38 and 0.42 mV. trim_dac's bit inverters MIP0 to MIP2 are now
  L0.35: at ff_hot, 125 C one leaked 15.4 nA at L0.15 and 0.018 nA at L0.35, and the
  inverter's delay at ss_cold, -40 C grew from 1.01 to 1.53 ns.

Benches on real offsets
  ``line_ends`` and ``psr`` made their end-code parts from DAC units on IREF, which scale
  with the DAC, so the trim weight's fall with the supply cancelled and ``line_trimmed``
  read 0.34 mV where a real part moved 9 to 10 mV. Both now shift the input pair's
  threshold as the startup bench does (side 1 is -12 mV and ends near code 58, side 2
  +12 mV near code 5, read back and checked), print the code, and stop when it is more
  than 10 codes from its end. Before the trim weight was fixed they read 4.0 to 9.3 mV
  and 30.6 to 40.5 dB on those parts. ``psr`` now also checks the start of its run-mode
  transient and redoes a false one from zero.

The slow ramp on the whole circuit
  After the 1 ms ramp the whole circuit calibrates at every corner (sim ``startup``,
  merged circuit: 0.8008 V at ss_cold and 0.8044 V at ff_hot, VREF held within 0.77 and
  0.84 %, code 31). The runs cost 193 CPU-s at ss_cold and 761 at ff_hot, against the 3
  CPU-minutes a whole-circuit run may take. The ramp alone at ff_hot (to 5 us after it)
  took 154,449 Newton iterations for 11,165 time points, 14 a point, with smooth
  waveforms and the comparator's output at 0 V throughout. Copies of the same deck up to
  400 us of the ramp took 5.4 iterations a point with the co-simulated logic and 3.3 with
  the logic replaced by fixed sources, and the whole ramp without the logic 2.5 (26,277
  for 10,412 points, 57 s). So the event-driven part of ngspice costs the iterations, and
  it costs more as the supply rises. A step cap of 1 us for the ramp with breakpoints
  every 100 ns after release did not shorten the run, and neither did dropping the
  supply division of the bridges' inputs or the supply scaling of their outputs (51,151
  to 54,678 iterations to 700 us, against 54,678). The cost is left as it is and written
  in ``signoff/pending`` (``cpu-slow-ramp``).

Two failures of the merged circuit in CI run 7
  The bias and amplifier changes were each run on their own before they were merged, and
  the first CI run of the merged circuit (7, 22aaad2) failed in two places. The dac bench
  at ss_cold found its operating point with VREF at -5e9 V (the resistor body's false
  point) and its transient then stopped at 0.3 us with "timestep too small" on
  core_startup's tail node; it now gives GH, G and the DAC line a nodeset beside the
  core's, as ``bias_start`` does, and the same run reads VREF 0.794 V at the operating point
  and 0.40 % for the range over the supply (sim ``dac`` at ss_cold, -40 C). The planted
  start-up fault's patch no longer applied, since the cascodes moved the lines around
  the injector, and was typed out again against the present device list; the patched
  block reads 111.7 % in ``bias_start`` at tt after the 1 us ramp, so it is still caught.
  The run also took 163.9 CPU-minutes for ``make test`` with eight benches at once, so
  sign-off now runs at most four at a time.

Fifth pass: the model, the logic's own benches and the datasheet
-----------------------------------------------------------------

Room in the CPU budget
  CI run 8 took 148.4 of the 150 CPU-minutes that ``make test`` may take, and this pass
  adds the model bench at three corners with its planted fault, the logic bench and the
  OpenROAD flow. The settled transients of ``dac``, ``drift``, ``line``, ``line_ends`` and
  ``mismatch`` now cap their step at 200 ns (250 ns in ``mismatch``) instead of the 50 ns
  that the print step gave them. At tt the dac sweep took 90 CPU-s against 126, drift 56
  against 110 and line_ends 18 against 39 on one combination (sim, one run at a time with
  other work on the machine). The figures stayed the same except the DAC's largest step,
  0.4545 against 0.4553 mV at tt and 0.4556 against 0.4548 mV at ff_hot.

noopiter, and a run by hand that was not the bench's
  ``option noopiter`` (straight to gmin stepping, since every operating point of these
  decks fails direct Newton first) saved another 20 to 30 % at tt with the same figures.
  On the 30-sample run at ss_cold sample 8 then stopped in its run-mode transient with a
  time step too small, and the same deck run by hand without the option found another
  code, so the option was taken out again. That hand run lacked the start-up file that
  signoff writes (``ngbehavior=hsa``): with it the sample fails the same way with and
  without noopiter and with and without the step cap. noopiter stays out, because it was
  not run at every corner; sample 8 is finding 32.

The model's form
  VREF is the core's value (a linear term and the T ln T curvature that the Banba sum leaves
  of VEB, both zero at 27 C, and a line term) plus the offset gain times the offset left at
  the amplifier's input, which is the applied offset plus the trim step times the code's
  distance from code_zero. The step is a cubic in temperature through four fit
  temperatures: it reads 469, 487, 487 and 479 uV at -40, 27, 60 and 125 C at tt, and as a
  straight line the check at 85 C with -12 mV was 0.93 mV off, as a parabola 0.82 mV (and
  the drift row read 101.6 ppm/C at ff_hot), as the cubic 0.18 mV. The offset is the
  applied threshold shift of the input pair, as in ``line_ends``; the closed loop's TY - TX
  moves 0.918 times it (0.915 to 0.923 by corner), so ``dac``'s step of 0.448 mV between
  the inputs is 0.487 mV of applied offset, and the offset gain is 10.97 at tt.

The model bench's cost
  Every operating point of the model bench costs 2.5 to 3.5 CPU-s, 1,100 to 1,300 Newton
  iterations through dynamic gmin stepping (the resistor body). The transistor search
  takes a decision at the predicted code and the code above it and runs the whole search
  only when the two do not bracket it, so a corner needs 18 to 19 points, 46 to 99 CPU-s.
  A DC sweep over the code (400 CPU-s for 128 points), ``itl2=1000``, ``gminsteps=10`` (a
  false point), ``bypass=1`` (wrong values) and ``noopiter`` did not do better. A false
  CAL-mode point, first seen on the planted fault, is redone as a 20 us transient from
  the run-mode solution before a start-up from zero (132.6 to 80.1 CPU-s on the fault at
  tt).

The planted DAC reference fault
  With MRG on the beta multiplier's gate A (lvt W20 L2), IREF follows the PTAT current and
  the step reads 413 and 601 uV at -40 and 125 C at tt. The model's worst code then
  drifts 549.0, 516.3 and 622.0 ppm/C at tt, ss_cold and ff_hot (83.2, 70.8 and 94.6 on
  the circuit), while ``model`` itself still meets its row (0.35 mV at tt), so only
  ``model_drift_codes`` catches it.

Two slips in the logic bench
  A search whose last bit is never decided ends within one code of the ideal one, so the
  within-one check alone passed it. The bench now also requires the code to equal the
  model's own search, and that variant fails 843 checks a view. Subtracting an int from
  a logic [5:0] code is unsigned in SystemVerilog, so codes one below the ideal first read
  as failures, until the code was cast to int. Icarus 13 refuses unpacked structs, but
  takes hierarchical calls into the model's functions.

The logic through the stock flow
  With NUM_CORES 1 the flow takes about 97 CPU-s: pin access about 25 s, detailed routing
  about 40 s. The worst hold check is the removal of the synchronised reset through
  reset_buffer into the code flops (0.10 ns at the fast corner, with a hold margin of
  0.1 ns); setup has 396.6 ns. The hand-placed clock buffer, both clock gates and the
  NOR come through with their RTL cell types. The slow edges on the inputs are finding 31.

Noise
  ``make noise`` runs ``.noise`` on the closed-loop core at tt, code 31, and adds each
  resistor unit's 4kTR by hand, since the kit's body is silent in ngspice. With the
  resistor noise the output carries 90.1 uV rms from 0.1 to 10 Hz and 334.7 uV from
  10 Hz to 100 kHz (90.0 and 287.3 without it). At 1 kHz 76 % of the power comes from
  the amplifier, almost all flicker noise of the folding sinks MSP1 to MSP5 and MSN1 to
  MSN5, and 21 % from the pnps. ``meas`` does not work on noise plots, and vectors made
  with ``let`` are lost when ``noise`` makes its plots, so the deck reads the 1 kHz point
  by index and carries values in variables.

CI run 9 over the CPU budget
  CI run 9 (ff5a3fb, four benches at once) was green but took 185.5 CPU-minutes for
  ``make test`` against 150. Its 20 whole-circuit runs of the same decks as CI run 8 took
  3230 CPU-s against 2549 (the five mismatch samples 144 to 149 each against 72 to 84), the
  model bench 112 to 142 CPU-s a corner against 50 to 61 run alone, and the dac sweep about
  250 s a corner against 90 alone, while the first benches of the run (the 30 mismatch
  samples, about 25 s each) were as fast as alone. So most of the rise is the machine's
  speed during the run, on top of the model, its fault and the flow, which add about
  15 CPU-minutes at run-9 speeds. Sign-off now runs two benches at once, as it would on the
  2-core machine that the budget is set for. CI run 10 (22b6f31, the same benches two at a
  time) took 121.2 CPU-minutes in 66 minutes of wall time, with the same table as CI run 9;
  its five mismatch samples took 52 to 68 CPU-s and the model bench 39 to 54 a corner.
