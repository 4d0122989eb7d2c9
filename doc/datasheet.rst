ROTAC datasheet
===============

ROTAC is a 6-bit clockless analog-to-digital converter macro on IHP SG13G2, made to follow the
current-sense voltage of a motor-control microcontroller. Its output D[5:0] is meant to hold at
every instant a code that the input has passed through, so that a timer capture or a protection
path in the digital part can sample it at any moment without a conversion request or a busy
flag. On steps that end just past a carry this does not yet hold (row step_out_of_path under
Specification limits).

Every figure below names the run that produced it and whether it comes from the schematic, from the
drawn bit slice after extraction, or from a mix of the two. The runs are listed under Sources of
the figures. The extracted slice is simulated with its parallel fingers joined into the kit's
multi-finger devices; simulate it the same way, since the delays depend on it. None of the figures
is a sign-off. The last whole sign-off run ended open, and the rows shown below as not met still
fail.

Operation
---------

The six bits are resolved at once by six continuous-time comparators (asynchronous parallel
successive approximation). The comparator of bit k looks at the input through its own R-2R
weighting network, into which the bits above k are fed back, and compares the network's node
with a threshold divided from VREF. A change of input therefore ripples from bit 5 down to bit 0
without a clock. The legs of the networks are switched by drivers supplied from VREF, so the
transfer follows VREF rather than VDD.

While the ripple runs, the raw bits pass through codes that the input never had. These false
codes are removed after the comparators:

* The raw bits are Gray-coded, so that one input step changes one Gray bit.
* Each Gray bit passes an inertial delay, set by TRIM[3:0], that lets an edge through only once
  it has stayed put for longer than the slowest bit below can take to settle.
* A common hold keeps all six latches closed until the bits agree after a step, and for a short
  quiet time after that unless bit 0 alone differed last, then releases them together.
* A decoder of equal depth on every output turns the cleaned Gray code back into binary.

The input VIN is specified at the source, ahead of a 1 kOhm source resistance, and the code is
floor((VIN - 0.1 V) / 12.5 mV), from 0 at 0.1 V to 63 at 0.9 V.

.. figure:: layout.png
   :width: 300px

   The drawn bit slice (comparator, inertial delay and cleanup gate), of which the macro holds
   six. Drawn by ``layout/slice.py`` and pictured by ``make layout-picture``.

Ports
-----

Analog macro (``analog/rotac.spice``, subcircuit ``rotac``):

========= ========= ==============================================================================
Port      Direction Function
========= ========= ==============================================================================
VDD       supply    1.08 to 1.32 V
VSS       supply    ground
VIN       input     the voltage to convert, 0.1 to 0.9 V, driven through a 1 kOhm source
VREF      input     0.8 V reference for the networks, their leg drivers and the threshold divider
IBIAS     input     10 uA bias current into the pin
TRIM[3:0] input     inertial delay code, 0 for the shortest delay, set by the trim procedure
PD        input     power-down, active high, with D at 000000 while it is asserted
D[5:0]    output    binary code, D5 the most significant bit
========= ========= ==============================================================================

Control logic (``rtl/rotac_ctrl.sv``), which sits between the peripheral bus and the macro and is
described in ``doc/control_logic.rst``:

========= ========= ==============================================================================
Port      Direction Function
========= ========= ==============================================================================
clk       input     bus clock, 50 MHz
rst_n     input     asynchronous reset, active low
trim_we   input     loads ``trim_d`` into the trim register at a rising edge of ``clk``
trim_d    input     trim code to load, 4 bits
pd_req    input     high requests power-down
capture   input     requests a new code in ``code_q``
d         input     D[5:0] of the macro, asynchronous to ``clk``
trim      output    drives TRIM[3:0] of the macro, reset value 8
pd        output    drives PD of the macro, reset value 1 (powered down)
code_q    output    the last captured code, 6 bits
ready     output    high once the macro has been powered for 64 clocks
========= ========= ==============================================================================

Note that the trim register resets to 8, which is not the code that the trim procedure keeps on
the extracted slice (see Trim). Your firmware must write the stored trim code with ``trim_we``
after every reset, before it clears ``pd_req``.

Operating conditions
--------------------

The figures in this datasheet hold only for the conditions below, which are those of every
testbench of the project.

=============================== ==========================================================================
Quantity                        Condition
=============================== ==========================================================================
Supply VDD                      1.08 to 1.32 V
Junction temperature            -40 to 125 C
Input range                     0.1 to 0.9 V at the source, 12.5 mV an LSB
Input source resistance         1 kOhm, with 1 ns edges in the testbenches
Reference VREF                  0.8 V, driven through 10 Ohm in the testbenches
Bias IBIAS                      10 uA, from a current source with 10 MOhm across it
Output load                     each D bit drives the D pin of one ``sg13g2_dfrbp_1``
Trim condition                  27 C and 1.2 V, once in test
=============================== ==========================================================================

The corners simulated are tt (typical process, 1.2 V, 27 C), ss_hot (slow, 1.08 V, 125 C),
ss_cold (slow, 1.08 V, -40 C) and ff_cold (fast, 1.32 V, -40 C), with the resistors and
capacitors at their worst case at the slow corners and at their best case at the fast one.

Modes
-----

Normal operation
~~~~~~~~~~~~~~~~

With PD low the macro converts continuously. A code change on a slow input reaches D once the
inertial delay and the hold have passed, and a step of the input settles in the times listed under
Specification limits (step_settle). After every Gray bit agrees with its delayed copy, the hold
keeps the latches closed for a quiet time of 2.8 to 5.6 ns (hold bench, ff_cold to ss_cold), so a
last comparator that decides just then does not show the code beside the final one. Where bit 0,
the last stage, alone differed last, it has already answered the final upper bits, and the hold
opens once the agreement has lasted 0.7 to 1.7 ns (the arm time), 0.9 to 2.3 ns after the last
copy (hold bench). The quiet time is skipped too where the hold was released less than 7.4 to
13.4 ns before (the rest time, hold bench), as on a fast ramp, so each of its codes reaches D as
soon as its bits agree. The two plots below
are from the whole converter with the extracted slice at tt and trim code 4.

.. figure:: triangle.png

   A 200 kHz full-scale triangle (0.1 to 0.9 V) through the whole converter with the extracted
   slice at tt and trim code 4, run by ``scripts/triangle.py`` (the script of ``make triangle``)
   on the sources of 07213b6 as four quarters, each started settled. Every code from 0 to 63 appears on the way
   up and on the way down. The red marks are codes that D held for less than 1 ns, the longest
   0.11 ns. The run reads a largest inter-bit delay of 9.47 ns and a cleanup delay of 13.29 to
   13.39 ns.

.. figure:: steps.png

   The step set at tt and trim code 4, whole converter with the extracted slice, from ``make
   steps CORNER=tt TRIM=4`` (``scripts/steps.py``) on the sources of 07213b6, when the hold still
   had a quiet time after agreement. Each step is placed 0.25 LSB from the transitions that the
   same run's triangle period found, and the set ends with a step to 47.75 LSB that keeps rising.
   Every step settled. The slowest took 69.4 ns (63 to 21.25 LSB). Three steps showed a code off
   the input's path, the longest for 15.16 ns, and the longest code held under 1 ns lasted 0.27 ns.

Time from each step to the settled code, from the trimmed bench's step set at tt in the CI run
of bbfd5b0 (trim code 4, extracted slice). Two steps showed a code off the input's path, 0 to
30.75 LSB (31 for 11.4 ns) and 63 to 33.25 LSB (32 for 12.0 ns):

============== ============= ============== =============
Step (LSB)     Settled after Step (LSB)     Settled after
============== ============= ============== =============
0 to 21.25     66.2 ns       21.25 to 0     22.7 ns
0 to 30.75     32.7 ns       30.75 to 0     23.8 ns
0 to 30.5      30.7 ns       30.5 to 0      23.8 ns
0 to 33.25     44.4 ns       33.25 to 0     21.6 ns
0 to 42.75     65.2 ns       42.75 to 63    22.6 ns
63 to 21.25    67.2 ns       21.25 to 63    22.6 ns
63 to 30.75    45.6 ns       30.75 to 63    21.6 ns
63 to 33.25    33.6 ns       33.25 to 63    23.5 ns
63 to 0        23.8 ns       0 to 63        21.4 ns
============== ============= ============== =============

A level of 30.5 LSB is the centre of code 30, half-way between the transitions that the run's
triangle found. In the same run the slowest step took 80.7 ns at ss_hot, 80.9 ns at ss_cold and
60.9 ns at ff_cold (each 0 to 42.75 LSB). The step from 0 to the centre of code 30 settled after
36.0, 43.3 and 31.3 ns there with no code off its path. At ss_cold no step showed a code off its
path. At ss_hot 63 to 33.25, 0 to 30.75 and 0 to 42.75 LSB showed 32, 31 and 43 for 15.5, 14.9 and
12.5 ns, and at ff_cold 63 to 21.25 LSB showed 20 for 1.6 ns.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

Asserting PD removes every bias current, pulls each raw bit low and clears every cleanup latch,
so D reads 000000 for as long as PD is high. VREF keeps feeding the networks during power-down,
so the reference source still carries their load.

Hold PD high while VDD, VREF and IBIAS come up. With PD low during power-up, D can show codes that
the input never had before it settles, so D is valid only once PD has been released and the wake-up
time below has passed. The control logic resets ``pd`` high.

After PD falls, the latches stay cleared until a wake-up timer that follows the bias tree's
settling has run and every Gray bit agrees with its delayed copy. D then moves from 000000 to
the code of the input, and any other code on the way lasts far less than a nanosecond (row
pd_release_path under Specification limits). The time from the
falling edge of PD to the first valid code is given below. The control logic raises ``ready``
64 clocks (1.28 us at 50 MHz) after it releases PD, well beyond this time, so a code captured
while ``ready`` is high never comes from power-down or from the wake-up.

============ =============================== ===========================================================================
Corner       First valid code after PD falls Run, view
============ =============================== ===========================================================================
tt, 27 C     214.0 ns                        pd bench, CI run of c941e16, extracted slice
tt, 125 C    221.7 ns                        the same run
ss_hot       231.6 ns                        the same run
ss_cold      229.5 ns                        the same run
ff_cold      194.2 ns                        the same run
============ =============================== ===========================================================================

The pd bench runs at trim code 8 and releases PD with the input at code 2 and again at code 21.
In the tt run above, D showed 000000 until the first valid code and then only the input's code,
apart from codes 16 and 17 for less than 0.003 ns after the release at code 21. The comparators
had settled 91 to 135 ns after the release, and the latches were released after 213 ns at
27 C and 221 ns at 125 C.

Trim
----

The inertial delay must be longer than the largest delay between two neighbouring bits, so that
it hides every false code, and shorter than the time that the fastest input of interest spends in
one code, so that no code is swallowed. Both the delay and the inter-bit delays move with
process, so each part is trimmed once in test at a fixed supply and temperature. The procedure is
``trim/trim.py``:

#. Hold the part at 27 C and 1.2 V, with PD low and VREF and IBIAS applied.
#. Drive VIN with a 200 kHz full-scale triangle (0.1 to 0.9 V) through the 1 kOhm source.
#. Set TRIM to 0 and watch D over one period. The code is clean when every code from 0 to 63
   appears and no code off the input's path is held for longer than 0.5 ns. A code's run can
   stop at its first false code.
#. Step TRIM up by one (1, 2, 3, ...) until the first clean code.
#. Keep the first clean code plus one, and store it. The extra step leaves margin for the delay
   and the inter-bit delays to move apart once supply and temperature leave the trim condition. On
   the drawn slice code 8 is shorter than code 7 (see the trim curve below), so a part whose first
   clean code is 7 gets no such margin.

The kept code is then held at every supply and temperature. The sign-off's trimmed bench repeats
this search at each corner's process at 27 C and 1.2 V, judging D alone as above, then runs the
corner with the kept code. A Gray bit that turns back while its delayed copy differs from the
latched code opens the latches at once, whatever the hold's quiet time, so a glitch that the delay
lets through reaches D and the search sees it.
The project starts the search's triangle just below the carry to code 32 (code 30 rising), where
a code that is too short shows its false code within about 100 ns.

Codes kept, trimmed bench in the CI run of bbfd5b0, whole converter with the extracted slice:

======= ======= ================ ========= ============================= ===================== ============================
Corner  Process First clean code Kept code Delay ratio at trim condition Delay ratio at corner Largest inter-bit delay (ns)
======= ======= ================ ========= ============================= ===================== ============================
tt      tt      3                4         1.43                          1.43                  9.5
ss_hot  ss      3                4         1.45                          1.23                  12.0
ss_cold ss      3                4         1.45                          1.75                  11.3
ff_cold ff      4                5         1.76                          1.89                  8.0
======= ======= ================ ========= ============================= ===================== ============================

The delay ratio is the kept code's cleanup delay divided by the largest inter-bit delay on the
triangle. The cleanup delay is each bit's median G-to-GD delay over both edges on the triangle, and
the smallest of these over the six bits. The rising edge is the shorter one (about 10.9 ns against
13.6 ns at code 4 and tt, in the trim search's run of code 4 in the CI run of ed36ef3). The widest
glitches are low pulses on a Gray bit, which meet the falling delay. On the schematic slice the
same search kept codes 8 and 9 (CI run of 49fec08). The extracted slice keeps lower codes because
its delay is longer at the same code: its ramp nodes carry 11 fF (rising) and 16 fF (falling) of
wiring, which the schematic delay cell does not have. At code 4 and tt the drawn slice's delay is
10.9 ns rising and 13.7 ns falling (slice_trim bench), against 4.3 and 3.5 ns on the schematic
delay bench (``signoff sim signoff/rotac.toml delay --corner tt``).

.. figure:: delay_trim.png

   Rising and falling G-to-GD delay of the drawn slice against TRIM at the trim condition (27 C,
   1.2 V) of the tt, ss and ff processes, from the slice_trim bench: the extracted slice in the
   bit 3 position, loaded as in the top level (``make trim-curve`` on the sources of 05b6468).
   Code 8, the code 0 current with the trim 3 capacitor, falls to 0.41 to 0.46 of code 7 on the
   falling edge, because the capacitor was sized without the drawn ramps' wiring (trim_monotonic,
   pending).

Trim yield
~~~~~~~~~~

How many parts show every code on the 200 kHz triangle once trimmed comes from the behavioural
model (``doc/model.rst``), fitted from the schematic blocks at each corner by the model bench on
the sources of c941e16. Each of 1,000 fixed-seed parts draws its comparator offsets and network
weights, is trimmed on D at its process at 27 C and 1.2 V and then runs at the corner with its own
kept code (``make model-yield``). The model then held every hold for the quiet time, also where bit
0 alone differed last; the sweep has not been run again since the hold skips it there.

======= ===================== ============================== ====================================
Corner  Every code after trim Also no false code over 0.5 ns No clean code at the trim condition
======= ===================== ============================== ====================================
tt      29.1 %                28.8 %                         435 of 1,000
ss_hot  32.5 %                30.7 %                         515 of 1,000
ss_cold 5.9 %                 5.8 %                          515 of 1,000
ff_cold 29.6 %                29.4 %                         442 of 1,000
======= ===================== ============================== ====================================

.. figure:: trim_yield.png

   First clean trim codes at the trim condition over 1,000 fixed-seed parts, model, from
   ``make model-yield`` on the parameters fitted on the sources of c941e16.

Expect about seven parts in ten to lose a narrow code, and most at ss_cold, since a code must
outlast the delay and the hold's quiet time. The comparator offset
sigma that the model uses is the estimate from each device's share, 1.44 mV at the comparator's
inputs (0.30 LSB at VIN), and ten fixed-seed Monte Carlo samples of the comparator read 0.96 mV.
With 0.96 mV the model gives 57.8 % (tt), 55.3 % (ss_hot), 15.9 % (ss_cold) and 60.2 % (ff_cold)
clean parts. The model stands for the schematic slice, so these figures do not include the drawn
slice's wiring.

Specification limits
--------------------

Status is "met" where every corner that the row holds is within the limit. A row that is
listed in ``signoff/pending`` is shown as not met, with the best figure reached. The
whole-converter benches (staircase, trimmed, fast, pd) simulate the extracted slice in all six
positions with the networks, bias tree, hold and decoder from their schematics. The
threshold-setting benches (ramp, hysteresis) hold the schematic comparators and cleanup gates.

Binding rows, CI run of bbfd5b0:

.. list-table::
   :header-rows: 1
   :widths: 14 30 34 14 8

   * - Row
     - Limit
     - Figure
     - Bench, view
     - Status
   * - function_tt
     - no code wrong at 16 code centres, tt
     - 0 wrong of 16
     - staircase, extracted slice
     - met
   * - function
     - within 1 LSB at the code centres, every corner
     - 0 (tt, ff_cold), 1 (ss_hot, ss_cold)
     - staircase, extracted slice
     - met
   * - missing_codes
     - none on a slow ramp, every corner
     - 0 at every corner
     - ramp, schematic
     - met
   * - dnl
     - at most 0.5 LSB, every corner
     - 0.33 (tt), 0.39 (ss_hot), 0.34 (ss_cold), 0.31 LSB (ff_cold)
     - ramp, schematic
     - met
   * - inl
     - endpoint INL at most 1 LSB in each of 5 fixed-seed mismatch samples at tt
     - 1.13, 0.88, 1.23, 0.98 and 1.05 LSB, three samples over
     - ramp, schematic
     - not met
   * - hysteresis
     - 2 to 6 mV at VIN, every corner
     - 2.53 to 2.98 mV over the six comparators and the four corners
     - hysteresis, schematic
     - met
   * - triangle_codes
     - every code on the 200 kHz triangle after trim, every corner
     - 0 missing at every corner
     - trimmed, extracted slice
     - met
   * - false_codes
     - no false code over 0.5 ns on that triangle, every corner
     - longest 0.11 (tt), 0.16 (ss_hot), 0.15 (ss_cold), 0.07 ns (ff_cold)
     - trimmed, extracted slice
     - met
   * - cleanup_delay
     - trimmed delay at least 1.2 times the largest inter-bit delay, every corner
     - 1.43 (tt), 1.23 (ss_hot), 1.75 (ss_cold), 1.89 (ff_cold), trimmed on D alone
     - trimmed, extracted slice
     - met at tt, ss_hot, ss_cold and ff_cold; not met at typical transistors, 1.08 V and 125 C
   * - step_settle
     - settled code within 80 ns of a step after trim, slow corners
     - 80.7 (ss_hot) and 80.9 ns (ss_cold), 0 to 42.75 LSB (67.2 ns at tt); the schematic slice reached 75.8 and 77.9 ns; on the present hold 80.8 (ss_hot) and 79.9 ns (ss_cold), trimmed bench in the CI run of d14e7b3, which did not end
     - trimmed, extracted slice
     - not met
   * - supply_current
     - at most 750 uA at tt, 1.2 V, on the 200 kHz triangle
     - 578 uA from VDD (VREF and IBIAS under Supply current); 599 uA with the schematic slice
     - trimmed, extracted slice
     - met
   * - model_delay
     - the model's worst inter-bit delay within 25 % of the transistors'
     - 5.9 (tt), 4.2 (ss_hot), 4.4 (ss_cold), 7.0 % (ff_cold), CI run of 3fdaae6
     - model, schematic blocks and threshold-setting part
     - met

The schematic-slice figures of step_settle and supply_current are from the CI run of 49fec08.
The drawn slice's own sign-off (``signoff/slice.toml``) holds its hysteresis behind one network
in the bit 5 position: 4.43 (tt), 4.63 (ss_hot), 2.94 (ss_cold) and 4.16 mV (ff_cold), met,
with no DRC violation and an LVS match, in the same CI run.

Stretch rows, printed and never gating, CI run of c941e16:

.. list-table::
   :header-rows: 1
   :widths: 14 30 34 14 8

   * - Row
     - Limit
     - Figure
     - Bench, view
     - Status
   * - triangle_500k
     - no missing code on a 500 kHz triangle, tt
     - 0 missing at trim 4, the code that tt trims to, false codes of at most 0.10 ns
     - fast, extracted slice
     - met
   * - power_down
     - VDD current below 1 uA in power-down at 125 C
     - 2.89 (tt process, 1.2 V), 0.90 (ss, 1.08 V), 10.04 uA (ff, 1.32 V); best 0.90 uA
     - pd, extracted slice
     - not met

The project's own rows, held beside the specification's in ``signoff/rotac.toml``, CI run of
bbfd5b0, extracted slice, except centre_step_settle, which that run did not hold:

.. list-table::
   :header-rows: 1
   :widths: 16 38 36 10

   * - Row
     - Limit
     - Figure
     - Status
   * - step_out_of_path
     - no code off the input's path held over 0.5 ns on the step set
     - 12.0 (tt), 15.5 (ss_hot), 0 (ss_cold), 1.6 ns (ff_cold)
     - not met
   * - centre_step_settle
     - the slowest step to the centre of a code settled within 80 ns, slow corners
     - 78.2 (ss_hot), 77.6 ns (ss_cold), 63 to 21.5 LSB; trimmed bench in the CI run of d14e7b3, which did not end
     - met
   * - trim_monotonic
     - each trim code's delay at least the code below's on both edges, drawn slice at the trim condition
     - code 8 at 0.44 (tt), 0.46 (ss_hot, ss_cold), 0.41 (ff_cold) of code 7, falling edge
     - not met
   * - ramp_1us_update
     - a new code at least every 100 ns on a 1 us full-scale ramp
     - 48.5 (tt), 64.6 (ss_hot), 72.6 (ss_cold), 47.3 ns (ff_cold)
     - met
   * - ramp_1us_path
     - no code off the path held over 0.5 ns on that ramp
     - 0.10 (tt), 0.14 (ss_hot), 0.14 (ss_cold), 0.06 ns (ff_cold)
     - met
   * - pd_release_path
     - no code off the path held over 0.5 ns after power-down is released
     - 0.001 (tt), 0.005 (ss_hot), 0.001 (ss_cold), 0.0007 ns (ff_cold)
     - met

Because of step_out_of_path, a step that ends just past a carry can leave the code next to the
final one on D before the final code appears: at tt, 0 to 30.75 LSB shows 31 for 11.4 ns and 63 to
33.25 LSB shows 32 for 12.0 ns. A capture through the control logic, which needs two
agreeing samples 20 ns apart, can still take that neighbouring code.

Static linearity at tt
~~~~~~~~~~~~~~~~~~~~~~

.. figure:: ramp_transfer.png

   Transfer at tt from the ramp bench (``signoff sim signoff/rotac.toml ramp --corner tt`` in
   ``make plots`` on the sources of 07213b6), read at the raw bits B[5:0] of the threshold-setting
   part with the schematic comparators. The transitions are placed by code density, latency
   included. The inset shows the carry to code 32.

.. figure:: ramp_linearity.png

   DNL of every code and endpoint INL of every transition from the same run, without mismatch.
   The run reads DNL 0.33 LSB, INL 0.21 LSB and no missing code. The end transitions lie at 0.97
   and 62.56 LSB, so the span between them is 0.4 LSB short of the ideal 62 LSB.

The missing_codes and dnl rows are held at the four corners without mismatch. The same ramp run
also simulates five fixed-seed mismatch samples at tt, which the inl row judges. Besides their
INL of 0.88 to 1.23 LSB (the same as in the CI run of daf263a), they read:

====== ========= ================================================
Sample DNL (LSB) Missing codes
====== ========= ================================================
1      1.13      60, 61
2      0.82      none
3      0.96      none
4      1.00      13, every fourth code from 2 to 58 except 14 and 30
5      1.05      16, every fourth code from 2 to 62
====== ========= ================================================

No row of the specification holds these samples, and they are not in the CI record, but they
show that a part with mismatch can lose codes on a slow ramp at tt (ramp bench, schematic
comparators, ``make plots`` on the sources of 07213b6).

Over mismatch the model (1,000 fixed-seed parts on a ramp of 2 us a code, ``make model-ramp`` on
the parameters fitted on the sources of c941e16) reads DNL within 0.5 LSB in 108 parts and endpoint
INL within 1 LSB in 846 parts at tt, and 178 parts lose at least one code.

Input-referred noise is an estimate from ``.noise`` of one comparator behind its network at its
threshold (ngspice has no transient noise): 669 uV rms at the source at tt (0.054 LSB), 764 uV at
ss_hot, 589 uV at ss_cold and 590 uV at ff_cold, over a noise bandwidth of 64 to 75 MHz (model bench
in the CI run of 3fdaae6, schematic). About a third of it comes from the network's rppd resistors.

Open items
~~~~~~~~~~

Besides the rows above, ``signoff/pending`` lists these items, none of which is met:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Figure reached
   * - comparator_topology
     - the specified decision stage reached 7.4 ns at 1 LSB and 15.0 ns after overload at ss_hot, and 3.1 mV of offset sigma at tt (schematic, ``make comparator-candidate``); the macro uses the comparator with output-steered hysteresis instead
   * - comparator_speed
     - 6.3 and 6.5 ns at 1 LSB and 11.3 ns after overload at ss_hot, 0.96 mV of offset sigma at tt over ten samples (schematic, comparator and comparator_dc benches on the sources of 74e2da1, ``make comparator-samples`` on those of 4350b72)
   * - delay_tracking
     - the delay ratio falls from 1.45 at the trim condition to 1.23 at ss_hot (trimmed bench, extracted slice, CI run of bbfd5b0)
   * - network_overshoot
     - the network nodes overshoot by 2.2 to 19.7 mV after a carry (schematic, ``make blocks`` on the sources of 4350b72)
   * - end_transitions
     - the last transition spreads 1.6 LSB over the corners, from 61.75 to 63.37 LSB (ramp bench, schematic, CI run of 4350b72)
   * - crossings
     - the delay's adjacent ratios spread to 1.22 to 1.55 and the hysteresis reads 2.05 mV at slow transistors with fast passives and 125 C (schematic, ``make crossings`` on the circuits of 4350b72); the converter misses cleanup_delay at typical transistors, 1.08 V and 125 C, and has not been run at the other crossings
   * - ci_time
     - the whole CI took 8.54 CPU hours and 80 minutes on 8 cores (CI run of 870d8a5; 6.94 hours and 63 minutes for the same circuits in the CI run of bbfd5b0), against 4 CPU hours and 30 minutes

Supply current
--------------

On the 200 kHz triangle at tt, 1.2 V:

====== ================ ========================================================================
Supply Current          Run, view
====== ================ ========================================================================
VDD    578 uA           trimmed bench, CI run of c941e16, extracted slice
VREF   207 uA           trimmed bench, CI run of c941e16, extracted slice
IBIAS  10.1 uA          trimmed bench, CI run of c941e16, extracted slice
VDD    546 to 581 uA    ``scripts/triangle.py`` on the sources of 07213b6, extracted slice, by quarter
VREF   190 to 221 uA    ``scripts/triangle.py`` on the sources of 07213b6, extracted slice, by quarter
IBIAS  10.07 uA         ``scripts/triangle.py`` on the sources of 07213b6, extracted slice
====== ================ ========================================================================

The VDD current with the schematic slice was 599 uA (CI run of 49fec08). The current into VREF
is the networks' load and flows in power-down as well. The comparators draw most of the VDD
current, 64 to 90 uA each over the corners (comparator bench, schematic, ``make blocks`` on the
sources of 67c59d9).

In power-down only the VDD current falls. VREF still feeds the networks and the IBIAS pin still
takes the bias source's current. The macro has not been simulated with VREF or IBIAS removed
during power-down.

======= ============ ============= ===========================================================================
Supply  tt, 27 C     tt, 125 C     Run, view
======= ============ ============= ===========================================================================
VDD     0.35 uA      2.89 uA       pd bench, CI run of c941e16, extracted slice
VREF    198 uA       194 uA        the same run
IBIAS   10.12 uA     10.12 uA      the same run
======= ============ ============= ===========================================================================

At 125 C the VDD current in power-down is 0.90 uA at the slow process and 1.08 V and 10.07 uA at
the fast process and 1.32 V (pd bench, CI run of c941e16, extracted slice), so the stretch row
power_down is not met.

Area
----

Only the bit slice is drawn. The layout written by ``make layout`` on the sources of 07213b6
(``build/layout/slice.gds``, top cell ``slice``) spans 75.68 by 160.18 um, 12,122 um2, measured
on its bounding box, which is also the sign-off's area figure (``slice.area_um2``) and the size
that ``layout/slice.py`` prints when it draws the slice.

The networks, the bias tree, the common hold, the decoder and the wiring between the slices are
not drawn, so the area of the whole macro is not known and is not given here. The control logic
is placed and routed by ``make flow`` in a 110 um square core, which is larger than its 86 cells
need.

Sources of the figures
----------------------

=================================== ========================================================================================
Run                                 What it is
=================================== ========================================================================================
CI run of bbfd5b0                   the whole ``.ci/run`` in a clean clone of commit bbfd5b0 (``signoff run`` of
                                    ``signoff/slice.toml`` and ``signoff/rotac.toml``), recorded in the README, which
                                    ended ``SIGNOFF OPEN``; the hold still kept the quiet time where bit 0 alone
                                    differed last
CI run of d14e7b3                   the whole ``.ci/run`` in a clean clone of commit d14e7b3, stopped before the
                                    ff_cold trimmed bench ended; the trimmed bench at tt, ss_hot and ss_cold ran
                                    to its end
CI run of c941e16                   the whole ``.ci/run`` in a clean clone of commit c941e16 (``signoff run`` of
                                    ``signoff/slice.toml`` and ``signoff/rotac.toml``), recorded in the README, which
                                    ended ``SIGNOFF FAIL`` at the trimmed bench's time-out at ss_hot, ss_cold and
                                    ff_cold
CI run of 3a6f895                   the same on commit 3a6f895, with the hold released on agreement alone
CI run of daf263a                   the same on commit daf263a, with the hold's former quiet time
CI run of 49fec08                   the same on commit 49fec08, before the drawn slice replaced the schematic one
``make plots`` on 07213b6           the runs that ``make plots`` then made, each run once on the sources of 07213b6
                                    (the ramp bench at tt, ``make triangle`` and ``make steps CORNER=tt TRIM=4``),
                                    from which ``scripts/plots.py`` drew the ramp, triangle and step plots
``make trim-curve`` on 05b6468      the slice_trim bench at tt, ss_hot and ff_cold on the sources of 05b6468, from
                                    which ``scripts/plots.py --only delay`` drew the trim curve
``signoff sim`` on bbfd5b0          ``signoff sim signoff/rotac.toml hold`` at every corner on the sources of bbfd5b0
``signoff sim`` on c941e16          ``signoff sim signoff/rotac.toml model`` at every corner on the sources of c941e16
``make blocks`` and others          the block benches recorded in the README, each with the commit it ran on
CI run of 3fdaae6                   the whole ``.ci/run`` in a clean clone of commit 3fdaae6, the first with the model
                                    bench; its other figures equal those of the CI run of daf263a, except the
                                    500 kHz triangle, run at trim 4 since 250cc36 (30 missing codes against 32)
``make model-yield``, ``-ramp``     ``scripts/model_sweeps.py`` on the parameters that the model bench fitted at each
                                    corner on the sources of c941e16 (model, ``doc/model.rst``), which also draws
                                    ``trim_yield.png``
=================================== ========================================================================================

The plots are generated files. ``scripts/plots.py`` draws them from the runs' own output under
``build/datasheet/`` and stops with an error when a file that it needs is missing.
``trim_yield.png`` is drawn by ``scripts/model_sweeps.py yield``.
