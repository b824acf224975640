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
  The first core used pfet_01v8 sources, W = 8 um, L = 8 um. Their |Vth| is close to 1 V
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
  minutes. Fix: a 100 ns print step and a 250 ns cap; the clock and reset edges still get
  their breakpoints.

Amplifier
  The first loads were in triode (vdsat 0.2 V at W = 2 um, L = 4 um), the folding sinks
  sat at only 0.20 V, and at ss, -40 C the pfet_01v8 |Vth| of 1.13 V left the mirror node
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
  tolerances did not help. Fix: the benches write each clock edge as ten 0.5 ns pieces of
  a repeating PWL, so that every piece is a breakpoint.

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
