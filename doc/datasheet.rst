selfcal_ref datasheet
=====================

selfcal_ref is a 0.8 V current-mode (Banba) bandgap reference for SKY130 (sky130A). It runs
from an unregulated 1.62 to 1.98 V rail over -40 to 125 C and is meant to feed an ADC's
reference buffer and a brown-out detector. The core's error amplifier has an input offset
that the core multiplies about thirteenfold into VREF, so at every power-up the macro trims
that offset itself: the core is held from a replica bias, the amplifier's inputs are shorted,
and a successive-approximation search in sky130_fd_sc_hd logic sets a 6-bit current DAC in the
amplifier's folding nodes from the decisions of a StrongARM comparator. No trim step is needed
in production test. Once the search is over the logic stops its own clock, so nothing switches
beside the calibrated reference.

Block diagram
-------------

::

    VDD ─┬────────────────────┬───────────────────────────┬────────────────────────┐
         │ bias_bm            │ bgr_core                  │ ea_fc                  │
         │ beta multiplier,   │ M1 M2 M3 (lvt, cascoded)  │ PMOS-input folded      │
         │ replica core and   │ x: Q1 ∥ R2a-TX-R2b        │ cascode                │
         │ their start-ups    │ y: R1-Q2(8) ∥ R2a-TY-R2b  │                        │
         │                    │ M3 ─► VREF ─► R3          │                        │
         │ IBP ───────────────┼───────────────────────────┼─► bias                 │
         │ IREF ─► trim_dac ──┼───────────────────────────┼─► FP, FN               │
         │ GH, GHC (held gate)│ core_startup on VREF - TX │ OUT                    │
         └────────────────────┴───────────────────────────┴────────────────────────┘
    cal_switch   run: INP ← TY, INN ← TX, G ← OUT
                 CAL: INP, INN ← TX, G ← GH, OUT ← GHC while HOLD
    cmp_sa       StrongARM and SR latch, OUT against GH, clocked by CMPCLK ─► CMP
    cal_sar      CLK, RST_N, CMP ─► TRIM5..TRIM0, CAL, HOLD, CMPCLK, DONE

VREF is R3 times the current of M3, a third branch of the same source units as M1 and M2. In each branch Q1 (or
the eight Q2 units behind R1) sits in parallel with a split R2, and the amplifier holds the
taps TX and TY equal, so the branch current is dVBE/R1 plus VEB/R2 and VREF is set by
resistor ratios and VBE. Every resistor is built from one res_xhigh_po unit (W = 5.73 um,
L = 80 um, 28.2 kOhm at tt). The drawn core is shown below.

.. figure:: bgr_core_layout.png
   :width: 100 %

   bgr_core as drawn by ``layout/bgr_core.tcl``, 400.7 x 260.2 um (``make layout-png``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 1.62 to 1.98 V, unregulated
   * - VSS
     - supply
     - ground
   * - CLK
     - input
     - calibration clock, 1 MHz; it may keep running or stop once DONE is high (2.1 fF)
   * - RST_N
     - input
     - power-on reset, active low; low holds the macro in calibration mode with the code at
       mid-scale, and its rising edge starts a calibration (8.7 fF)
   * - VREF
     - output
     - 0.8 V reference; its source resistance is R3, about 180 kOhm, so it drives a MOS gate
       and no DC load
   * - DONE
     - output
     - high once the calibration is over and VREF is within 0.5 % of its final value
   * - TRIM5..TRIM0
     - output
     - the trim code found (TRIM5 is the MSB), for test; 100000 (32) while RST_N is low

The input capacitances are the Liberty pin capacitances of the cells on each net at tt.
DONE and TRIM5..TRIM0 come straight from sky130_fd_sc_hd__dfrtp_1 and dfstp_1 flops, and the
benches load each of them with one inv_1.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10 14

   * - parameter
     - min
     - typ
     - max
     - unit
     - note
   * - supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
     -
   * - junction temperature
     - -40
     - 27
     - 125
     - C
     -
   * - CLK frequency
     -
     - 1
     -
     - MHz
     - only 1 MHz is simulated
   * - supply ramp before RST_N rises
     - 1
     -
     - 1000
     - us
     - ramps simulated
   * - RST_N release after the ramp ends
     - 1
     -
     -
     - us
     - as simulated
   * - load on VREF
     -
     - 200
     -
     - fF
     - plus one gate, below

Every figure below is simulated at three corners: typical (tt: tt process, 1.8 V, 27 C),
slow and cold (ss_cold: ss process, 1.62 V, -40 C, high resistor and capacitor values) and
fast and hot (ff_hot: ff process, 1.98 V, 125 C, low resistor and capacitor values), with
the other supplies and temperatures of a row swept at that corner's process. The benches load
VREF with the gate of an nfet_01v8 of W = 10 um, L = 1 um (the ADC reference buffer's input)
and 200 fF. The whole-circuit bench also drives CLK and RST_N from 1 kOhm sources with 5 ns
edges and feeds the supply through 2 Ohm. Because the source resistance of VREF is about
180 kOhm, a DC load of 1 nA moves VREF by about 0.18 mV.

Using the macro
---------------

Connect RST_N to the chip's power-on reset and CLK to a 1 MHz clock, and treat VREF as valid
once DONE is high. While RST_N is low the core is held from the replica bias and VREF rests
near 0.8 V, but it is not calibrated, and after a fast supply ramp it is not yet settled
either (below). A low pulse on RST_N at any time clears DONE, restarts the logic's clock and
repeats the calibration. Without a clock the macro stays held with CAL high and DONE low.

The calibration runs on the rising edges of CLK after RST_N rises:

.. list-table::
   :header-rows: 1
   :widths: 50 18 32

   * - event
     - CLK edge
     - after the release, in the benches
   * - reset released through the two-flop synchroniser
     - 2nd
     - 1.25 us
   * - settle wait of 26 clocks over, search starts
     - 28th
     - 27.25 us
   * - first trim bit (TRIM5) decided
     - 31st
     - 30.25 us
   * - last bit decided, CAL and HOLD (internal) fall, code frozen
     - 46th
     - 45.26 us
   * - DONE rises, logic clock stopped
     - 62nd
     - 61.26 us

Each bit takes three clocks: the trial code is loaded with OUT preset onto GHC, OUT is
released, and the comparator fires in the low half of the third clock, its decision being
taken on the next rising edge. The benches release RST_N 0.25 us before a clock edge, so the
times above are 0.75 us shorter than the edge count. For any phase of the release, CAL falls
45 to 46 us and DONE 61 to 62 us after RST_N rises at 1 MHz.

DONE promises that VREF is within 0.5 % of its final value. In the 20 whole-circuit runs of
CI run 9 (every corner and ramp, the parts with 12 mV of offset and five mismatch samples)
VREF was within 0.003 % of its final value when DONE rose. The 16 clocks between CAL and DONE
cover the loop's settling, which took 2.8 to 4.2 us to 0.1 % in the runs recorded in
``doc/design_notes.rst``. The 26-clock settle wait covers the bias: the
DAC's reference line is within 1 % of its final value 26.9 us after a 1 us supply ramp at
ff_hot (the slowest case), so the first decision comes about 4 us after it.

.. figure:: power_up.png
   :width: 100 %

   Power-up at tt with a 50 us supply ramp and no input offset: VDD and VREF, VREF near its
   final value, CAL and DONE (``startup`` bench, tt, tramp = 50 us, vos = 0, commit 1cb69b9,
   the circuit of CI run 8). While the macro is held, VREF dips by about 0.15 mV each time the
   comparator fires, once a bit. The code found is 31.

Electrical characteristics
--------------------------

Typical is the tt figure (the worst of its conditions where a row has several), and minimum
and maximum are the least and greatest over the three corners and every condition listed.
Limits are the specification's. The source column says what was simulated:

- *X*: the drawn core extracted by Magic with capacitance only, every other analog block as
  its schematic with estimated wire loads (signoff labels these rows "on the schematic");
- *X+L*: as X, the whole macro, with the calibration logic's kit-cell netlist co-simulated
  in Icarus inside ngspice;
- *S*: every block as its schematic, the core included;
- *K*: the calibration logic alone on the kit's transistor-level cells;
- *M*, *L* and *F*: the real-number model, the logic alone in Icarus, and the logic's
  OpenROAD flow.

Unless the row says otherwise, every figure is from the ``signoff run`` of CI run 9 on
ff5a3fb. Its circuit is that of CI run 8 (048527d) and of this datasheet's plots, and its
figures are CI run 8's except the DAC's steps, whose bench now takes steps of up to 200 ns.

Reference
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 7 9 8

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
   * - VREF, calibrated
     - nominal part at the corner's temperature and supply, after 1 us, 50 us and 1 ms ramps
     - 0.8008
     - 0.8043
     - 0.8044
     - V
     - 0.776 to 0.824
     - X+L
   * - VREF over temperature
     - nominal part, calibrated at the corner, -40 to 125 C
     - 0.7999
     - 0.8003 to 0.8051
     - 0.8053
     - V
     -
     - X
   * - box drift, -40 to 125 C
     - calibrated at the corner's temperature and supply
     - 34.1
     - 35.7
     - 37.4
     - ppm/C
     - 100 (40 stretch)
     - X
   * - VREF spread after calibration, sigma
     - 30 mismatch samples, tt, 27 C
     -
     - 3.89
     -
     - mV
     - 5 (2.5 stretch, missed)
     - X
   * - VREF spread before calibration, sigma
     - the same 30 samples at code 32
     -
     - 13.7
     -
     - mV
     -
     - X
   * - VREF change, 1.62 to 1.98 V
     - nominal part, -40 and 125 C
     - 0.016
     - 0.140
     - 0.278
     - mV
     - 4
     - X
   * - VREF change, 1.62 to 1.98 V
     - parts with -12 and +12 mV of input offset, -40 and 125 C
     - 0.270
     - 0.678
     - 0.755
     - mV
     - 4
     - X
   * - supply rejection at 10 kHz
     - 1.62 V, nominal part
     - 46.9
     - 54.8
     - 54.8
     - dB
     - 40 min
     - X
   * - supply rejection at 10 kHz
     - 1.62 V, parts with -12 and +12 mV of offset
     - 44.4
     - 52.3
     - 52.4
     - dB
     - 40 min
     - X
   * - supply current
     - calibrated, after DONE, 50 us ramp
     - 35.4
     - 43.2
     - 54.6
     - uA
     - 60 at tt
     - X+L
   * - output noise, 0.1 to 10 Hz
     - tt, code 31, rms, resistor noise added (``make noise``, 1cb69b9)
     -
     - 90
     -
     - uV
     -
     - S, estimate
   * - output noise, 10 Hz to 100 kHz
     - tt, code 31, rms, resistor noise added (``make noise``, 1cb69b9)
     -
     - 335
     -
     - uV
     -
     - S, estimate
   * - VREF after a 5 us dip to 1.2 V
     - 50 us after the dip, no reset, both residual signs
     - 0.7955
     - 0.7989 to 0.8097
     - 0.8097
     - V
     - 0.776 to 0.824
     - X

The typical VREF over temperature is the tt range. The spread before calibration is the
sigma of the 30 ``vref_before_mv`` figures of the same run, which no row judges; the 30
samples after calibration have a mean of 804.3 mV and range from 795.1 to 810.3 mV.

Calibration
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 7 9 8

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
   * - amplifier offset before calibration, sigma
     - 30 mismatch samples, tt
     -
     - 1.09
     -
     - mV
     -
     - X
   * - amplifier offset after calibration, sigma
     - the same samples, DC search
     -
     - 0.124
     -
     - mV
     -
     - X
   * - offset left by the on-chip calibration
     - 5 mismatch samples, tt, 50 us ramp
     - 0.011
     -
     - 0.262
     - mV
     - 1
     - X+L
   * - offset left on parts of -12 and +12 mV
     - 1 us ramp
     - 0.049
     - 0.374
     - 0.374
     - mV
     - 0.5
     - X+L
   * - trim code found
     - nominal part
     - 31
     - 31
     - 31
     -
     -
     - X+L
   * - trim range, code 0 to 63
     - referred to the amplifier input
     - 27.68
     - 28.22
     - 28.22
     - mV
     - 24 min
     - X
   * - largest step between adjacent codes
     - referred to the amplifier input
     - 0.446
     - 0.4545
     - 0.4545
     - mV
     - 0.5
     - X
   * - trim range and largest step
     - 5 mismatch samples, tt
     - 26.87, 0.445
     -
     - 28.59, 0.476
     - mV
     - 24 min, 0.5
     - X
   * - trim range change, 1.62 to 1.98 V
     - codes 0 and 63, -40 and 125 C
     - 0.33
     - 0.40
     - 0.42
     - %
     - 1
     - X
   * - loop phase margin
     - code 32
     - 74.2
     - 78.1
     - 81.1
     - deg
     - 55 min
     - X
   * - loop phase margin
     - codes 0 and 63
     - 73.5
     - 77.3
     - 82.3
     - deg
     - 55 min
     - X

Start-up
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 7 9 8

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source
   * - VREF error from its final value 100 us after the release
     - 1 us and 50 us ramps
     - 1.2e-7
     - 7.5e-7
     - 8.1e-7
     - %
     - 0.5
     - X+L
   * - VREF error from its final value when DONE rises
     - 1 us, 50 us and 1 ms ramps
     - 3.3e-6
     - 2.4e-5
     - 6.6e-5
     - %
     - 0.5
     - X+L
   * - VREF while held, from the ramp's end until CAL falls
     - 50 us and 1 ms ramps, error from 0.8 V
     - 0.37
     - 0.38
     - 0.84
     - %
     - 10
     - X+L
   * - VREF while held, from the ramp's end until CAL falls
     - 1 us ramp, error from 0.8 V
     - 99.9
     - 100.0
     - 100.0
     - %
     - 10 (missed)
     - X+L
   * - VREF held at code 32, DC
     - -40, 27 and 125 C, error from 0.8 V
     - 0.25
     - 0.80
     - 0.92
     - %
     - 10
     - X
   * - core current held from GH against run
     - -40, 27 and 125 C
     - 1.47
     - 1.63
     - 1.75
     - %
     - 5
     - X
   * - DAC reference IREF change, 1.62 to 1.98 V
     - -40 and 125 C
     - 0.081
     - 0.118
     - 0.122
     - %
     - 0.5
     - X
   * - beta-multiplier current error 20 us after the ramp
     - 1 us and 50 us ramps
     - 0
     - 0
     - 0
     - %
     - 2
     - X
   * - held replica and DAC unit error 20 us after the ramp
     - 1 us to 10 ms ramps
     - 3.6e-5
     - 0.72
     - 2.37
     - %
     - 1 (missed at ff_hot, 1 us)
     - X
   * - failed checks of one search on the kit's transistor-level logic cells
     - every corner
     - 0
     - 0
     - 0
     -
     - 0
     - K

After a 1 us ramp VREF is still near 0 V at the end of the ramp, because the core has its
headroom only in the last 0.15 us of it, and it then peaks at 0.85 to 1.04 V before it
settles. The row (``vref_held``) is open in ``signoff/pending``. A brown-out detector
that reads VREF must therefore ignore it until DONE, or at least until CAL falls. After the
1 us ramp at ff_hot the DAC's reference line needs 26.9 us to come within 1 %, which is what
the replica row misses; the search starts after it, and the parts with 12 mV of offset are
trimmed to within one step at that corner.

Model, logic and flow
~~~~~~~~~~~~~~~~~~~~~

The model, the logic's own benches and its flow are judged by these rows (CI run 9,
ff5a3fb). The model's rows are the worst of the three corners, each from its own block runs
at that corner; the logic's rows come from one Icarus run of the RTL and the kit-cell
netlist with every corner's model parameters, and the flow's from the slow and fast
Liberty corners of one flow run.

.. list-table::
   :header-rows: 1
   :widths: 50 22 10 8 10

   * - parameter
     - figure
     - limit
     - unit
     - source
   * - real-number model against the transistors' VREF over -40 to 125 C, every corner
     - 0.126 to 0.373 (ff_hot)
     - 1.5
     - mV
     - M
   * - box drift that the fitted model predicts at every trim code, calibrated at -40, 27
       and 125 C
     - 70.8 to 94.6 (ff_hot, code 63)
     - 100
     - ppm/C
     - M
   * - failed checks of the self-checking logic bench around the model
     - 0
     - 0
     -
     - L
   * - outputs unknown after reset, Icarus
     - 0
     - 0
     -
     - L
   * - routing and DRC violations of the logic after the stock OpenROAD flow
     - 0
     - 0
     -
     - F
   * - worst setup slack at slow and fast corners, 5 % derate, 1 MHz
     - 396.6
     - 0 min
     - ns
     - F
   * - worst hold slack at slow and fast corners, 5 % derate
     - 0.10
     - 0 min
     - ns
     - F

Typical curves
--------------

``make plots`` draws each plot from its own bench's runs under ``build/plots``. The figures
those runs print equal CI run 8's to the last digit.

.. figure:: vref_temperature.png
   :width: 100 %

   VREF against temperature of a nominal part calibrated at each corner's own temperature
   and supply: the transistors (``drift`` bench at tt, ss_cold and ff_hot, commit 1cb69b9)
   and the real-number model at the transistors' code and supply, run in Icarus with the
   corner's parameters from ``make model-parameters`` (``model/parameters``, commit
   1cb69b9). The box drift is 35.7, 34.1 and 37.4 ppm/C, and the model stays within
   0.13 mV of the transistors at the twelve temperatures shown.

.. figure:: vref_mismatch.png
   :width: 100 %

   VREF of 30 mismatch samples at tt, 27 C, at code 32 and after the DC search of the same
   sign test (``mismatch`` bench, tt, 30 samples, commit 1cb69b9).

.. figure:: psr.png
   :width: 100 %

   Supply rejection of a nominal part at tt and 1.62 V, calibrated (code 31), with VREF
   loaded as above: an AC sweep from the run-mode operating point and the bench's own
   transient figure at 10 kHz (``psr`` bench, tt, vdd = 1.62 V, commit 1cb69b9). The
   rejection falls to 31 dB near 400 kHz, above the loop's crossover of 142 kHz (``loop``
   bench, tt), and recovers above 1 MHz.

.. figure:: dac_transfer.png
   :width: 100 %

   Trim DAC at tt: the offset that each code puts between TY and TX with the loop closed,
   and the step between adjacent codes (``dac`` bench, tt, commit 1cb69b9).

Noise
-----

The noise figures are an estimate from ngspice's ``.noise`` of the closed loop in run mode at
tt and code 31, on the continuous-time circuit that is left once DONE is high (``noise``
bench, run by ``make noise``, commit 1cb69b9). The bench holds the analog blocks without the
comparator and the logic, which do not switch after DONE, and ngspice has no periodic noise
analysis for the calibration itself. The res_xhigh_po body is a behavioural resistor in the
kit's model and makes no thermal noise in ngspice, so ``make noise`` runs the bench three
times: on the extracted core as sign-off would, on the schematic core, and on a copy of the
schematic netlists in which every unit is a plain 28.231 kOhm resistor, which carries the
unit's 4kTR noise.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - run
     - 0.1 to 10 Hz, uV rms
     - 10 Hz to 100 kHz, uV rms
     - at 1 kHz, nV/rtHz
   * - extracted core, resistor bodies silent
     - 90.0
     - 287.3
     - 1955
   * - schematic core, resistor bodies silent
     - 90.0
     - 287.3
     - 1955
   * - schematic core, plain units with 4kTR noise
     - 90.1
     - 334.7
     - 2041

The last row is the estimate. The resistors add about 170 uV rms in the upper band (about
580 nV/rtHz at 1 kHz) and almost nothing below 10 Hz. The resistors' own flicker noise is not
in the kit's model either. A device breakdown of the extracted run at 1 kHz puts about three
quarters of the noise power in the amplifier (nearly all of it the flicker noise of the ten
NMOS folding sinks, about 490 nV/rtHz at VREF each) and a fifth in the pnps (Q1 alone
730 nV/rtHz). The amplifier's input-referred noise reaches VREF with the same gain of about
13 as its offset.

What the simulations leave out
------------------------------

The logic's supply current and clock coupling
  The whole-circuit rows (X+L) run the logic as its kit-cell netlist in Icarus, so its own
  supply current and its clock's coupling onto VREF are missing. ``make logic-compare`` ran
  the same decks with the logic's transistor-level cells: the code, VREF and the offset left
  at the inputs agree, the transistor-level logic draws 0.026 uA (ss_cold), 0.038 uA (tt)
  and 0.25 uA (ff_hot) more after DONE with CLK still running, and the clock puts 2.9 to
  8.2 uV of peak-to-peak ripple on VREF, against none co-simulated
  (``doc/design_review.rst``). That comparison was run on an earlier netlist, which drew
  38.9 uA at tt against the 43.2 uA above, and has not been repeated.

The resistor's temperature coefficient
  ngspice drops tc1 and tc2 from the res_xhigh_po body, so every resistor is flat with
  temperature in these figures. VREF depends on resistor ratios to first order, but VEB
  follows a current that moves with the real resistor. ``make resistor-tc`` reruns the drift
  bench on a copy of the schematic netlists with every unit a plain resistor carrying the
  kit's coefficients (tc2 = 2.7e-6):

  ==============================  ======  =======  ======
  box drift (ppm/C)               tt      ss_cold  ff_hot
  ==============================  ======  =======  ======
  as simulated, no tc             35.7    34.2     37.2
  tc1 = -1.47e-3 (reference)      64.2    71.9     54.5
  tc1 = -2.47e-3 (combined)       91.2    98.0     82.0
  ==============================  ======  =======  ======

  These were run on 5a313da with the L = 40 um unit and not rerun since. The worst restored
  figure is within 2 % of the 100 ppm/C limit, and R2/R1 has not been centred on them yet
  (``resistor-tc`` in ``signoff/pending``). The drift above is therefore optimistic.

Absolute currents
  For the same reason every absolute current (the supply current, the branch currents and
  IREF) moves with the real resistor, by about -24 % from -40 to 125 C with the reference
  model's tc1, which the figures above do not show.

Noise
  The noise above is a ``.noise`` estimate at tt with the resistors' thermal noise added as
  described; no noise was simulated at the other corners, and the clocked blocks' noise is
  not in it.

Mismatch at the other corners
  The sigma row runs at tt only. On the final netlists 30 samples at ss_cold
  (``make mismatch-ss-cold``, 14d54d6) read 5.22 mV on 29 of them, over the 5 mV that the tt
  row holds, and one sample stopped in its run-mode transient after four false operating
  points (``sigma-ss-cold`` in ``signoff/pending``). The 3x3 pnp
  array has no ring of dummies, so a gradient across it is not averaged (``core-dummies``).
