Control logic
=============

The control logic (``rtl/rotac_ctrl.sv``) sits between the microcontroller's peripheral bus and
the converter macro. It holds the trim code and the power-down request, tells the bus when the
converter has woken up, and brings the converter's clockless code into the clock domain. Every
flip-flop is reset asynchronously by ``rst_n`` and clocked on the rising edge of ``clk``.

Ports
-----

========== ========= ==========================================================
Port       Direction Function
========== ========= ==========================================================
clk        input     bus clock, 50 MHz
rst_n      input     asynchronous reset, active low
trim_we    input     loads ``trim_d`` into the trim register
trim_d     input     trim code to load, 4 bits
pd_req     input     high requests power-down
capture    input     requests a new code in ``code_q``
d          input     the converter's code D[5:0], asynchronous to ``clk``
trim       output    TRIM[3:0] of the macro
pd         output    PD of the macro
code_q     output    the last captured code, 6 bits
ready      output    high once the converter has been powered for 64 clocks
========== ========= ==========================================================

Registers
---------

======== ============ =============================================================
Register Reset value  Behaviour
======== ============ =============================================================
trim     8            loads ``trim_d`` at an edge where ``trim_we`` is high
pd       1            follows ``pd_req`` one clock later
ready    0            set at the 64th edge after ``pd`` falls, cleared at the
                      edge that sets ``pd``
code_q   0            loads as described under Capture, otherwise holds
======== ============ =============================================================

Wake-up
-------

The edge at which ``pd`` falls starts a 6-bit count. At the 64th rising edge after that one,
``ready`` rises and the count stops. While ``pd_req`` is high the count is held at zero, and the
edge that sets ``pd`` clears ``ready``, so ``ready`` is never high while the macro is powered
down. A power-down request that ends before 64 clocks have passed starts the count again from
zero. At 50 MHz the 64 clocks last 1.28 us, well beyond the converter's wake-up (its first valid
code 214 ns after PD falls at tt, on the pd bench with the extracted slice, sources of 07213b6),
so a code read while ``ready`` is high is never the 000000 of power-down or a code from the bias tree's settling.

Capture
-------

Each bit of ``d`` passes two flip-flops against metastability, and a third flip-flop keeps the
sample before. The bits of D settle a few hundred picoseconds apart, so a single sample taken
during a code change can mix the old and the new code into one that the input never passed
through. ``code_q`` therefore loads only a code that two successive samples agree on:

* A capture request is ``capture`` high at a rising edge. It stays pending until it is served.
* At each rising edge with a request, if ``d`` read the same at the second and third edges
  before this one, ``code_q`` loads that code and the request is served.
* Otherwise the request waits for the next edge at which the two newest samples agree.

With a steady input, a capture at edge *k* returns the code that D showed at edges *k*-2 and
*k*-3, and ``code_q`` holds it until the next capture. Holding ``capture`` high makes ``code_q``
track the input with a latency of two to three clocks. A code that lasts less than one clock
(20 ns) is never captured, and one that lasts two clocks always can be. On the 200 kHz full-scale
triangle a code lasts about 39 ns, so a request waits a few clocks at most. In power-down D reads 000000, and so does a capture.

Testbench
---------

``benches/logic/rotac_ctrl_tb.sv`` drives the control logic with a behavioural model of the
converter's outputs (``benches/logic/converter.sv``). The model reads 000000 while ``pd`` is high
and for 130 ns after it falls, then shows the code of a full-scale triangle whose period the
testbench sets (1.5, 3, 4 and 50 us). Each bit of a new code settles after its own delay, from
13 to 603 ps, so a sample during a change can see a mixed code. The model's edges never fall on a
clock edge.

At every falling clock edge the testbench compares every output with the expected state kept by
a reference written from the rules above, and checks that any new ``code_q`` equals the
converter's settled code at the second or third edge before. It also measures the time from
``pd`` falling to ``ready`` rising, which must be exactly 64 clocks, and reads back a held input
after a single capture. From the first assertion of the reset to the end, any output bit that
reads x or z is counted. The sequence covers reset values, random trim writes, a wake-up with
captures, a power-down request that ends too early, power-down while ``ready`` is high, captures
at three input rates, a held capture, held inputs, and a reset in the middle of a cycle.

You run the testbench with ``make logic``. It prints ``checks``, ``failures`` and
``unknown_outputs``, and the sign-off holds ``failures`` (row logic_bench) and
``unknown_outputs`` (row logic_reset) at zero. The script ``benches/logic/run.py`` fails when
Icarus fails to compile or run the bench, when the bench stops before its end, when a figure is
missing or garbled, or when the count of failures disagrees with the failures printed.

Two planted faults are applied by the sign-off to a copy of the RTL:

============================================ ============ =================================
Patch                                        Row          Effect
============================================ ============ =================================
``tests/faults/logic_wake_62.patch``         logic_bench  ``ready`` rises after 63 clocks
``tests/faults/logic_code_no_reset.patch``   logic_reset  ``code_q`` is unknown after reset
============================================ ============ =================================

Flow
----

``flow/run.py`` runs the stock OpenROAD flow scripts on the ihp-sg13g2 platform through detailed
routing (``make route``), with the settings in ``flow/config.mk``. The flow's ``make lvs`` fails
as installed, so the flow stops before it. Synthesis reads the RTL with ``read_slang``. The flow
repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners with a
0.1 ns hold margin, and the detailed router runs with a fixed seed. ``NUM_CORES`` is taken from
the environment. The clock tree keeps to 8 sinks a cluster because the kit's fanout limit of 8
applies to clocks too. The routing tracks sit on the cell grid (0.48 um by 0.42 um) and global
routing keeps 30 % of each layer in reserve. Only fill cells are placed, because decap cells break
rule M1.b. The core is 110 um square, far more than the 86 cells need, because the kit's power
ring wants a core of about 100 um.

``flow/rotac_ctrl.sdc`` sets the 20 ns clock with 0.1 ns of uncertainty, derates every cell and
net delay by 5 % early and late, gives the bus inputs and all outputs 30 % of the period outside
the block, and drives every input from ``sg13g2_buf_4``. The converter's code is asynchronous, so
its path to the first stage has no hold check and a bound of 2 ns in place of its setup check.

After routing, ``flow/timing.tcl`` reads the routed database in OpenROAD, extracts its parasitics
with the platform's OpenRCX rules and reports the worst setup and hold slack at each corner.
The run also calls ``check_setup``, and the figures are refused if it finds a port or an endpoint
left unconstrained. ``flow/reports.py`` reads the router's violations (its DRC markers, which must agree with its
metrics, and the nets that break the antenna rule) and the slacks. The flow prints
``route_violations``, ``slack_slow_ns`` and ``slack_fast_ns`` (the worse of setup and hold at each
corner) for the rows route_violations, slack_slow and slack_fast. You run it with ``make flow``.

Results
-------

============================= ======== ============================================
Figure                        Value    Command
============================= ======== ============================================
checks                        16222    ``make logic``
failures                      0        ``make logic``
unknown_outputs               0        ``make logic``
cells after synthesis         86       ``make flow`` (37 flip-flops)
route_violations              0        ``make flow``
setup slack, slow corner      1.71 ns  ``make flow`` (the bound on ``d``)
hold slack, slow corner       0.37 ns  ``make flow``
setup slack, fast corner      1.88 ns  ``make flow``
hold slack, fast corner       0.10 ns  ``make flow``
slack_slow_ns                 0.37 ns  ``make flow``
slack_fast_ns                 0.10 ns  ``make flow``
============================= ======== ============================================

The testbench takes about 1.3 s. The flow takes about 40 to 44 s wall and 50 to 54 s CPU with
``NUM_CORES=2``.
