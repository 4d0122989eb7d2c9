Behavioural model
=================

The model (``model/rotac_model.py``) stands in for the converter wherever a transistor run would
take too long: long ramps, the trim procedure over many parts, and trim yield. Every parameter is
fitted from block simulations at the same corner (``model/fit.py``), and the model bench compares
the model with the transistors on the worst inter-bit delay of the 200 kHz triangle.

Every figure on this page comes from the model unless it says otherwise. The model is fitted
from the schematic blocks, so it stands for the schematic converter, not for the one with the
extracted slice.

Structure
---------

The front end holds six network nodes and six comparators. It advances all of them together in
50 ps steps, in closed form for a source that is linear over a step, so a step is exact up to
where a decision falls inside it. Each decision is placed inside its step by interpolation and
becomes an edge of its raw bit. The cleanup side is event-driven: Gray bits, inertial delays,
the common hold, the latches and the decoder act only at edges, in time order.

Network node of bit k, with the source v ahead of the 1 kOhm and the raw bits B above k:

.. math::

   \tau_k \frac{dV_{P,k}}{dt} = b_k + g_k (v - v_{lo}) + \sum_{j>k} w_{kj} B_j - V_{P,k}

Comparator of bit k. Its state z follows the input difference through one pole and is clamped,
so a large overdrive the wrong way costs a bounded recovery:

.. math::

   d_k = V_{P,k} - V_{F,k} - V_{os,k} + n_k(t), \qquad
   \tau_c \frac{dz_k}{dt} = d_k - z_k, \qquad -Z_r \le z_k \le Z_f

The decision rises where z passes +h/2 and falls where it passes -h/2, h being the hysteresis at
the comparator's inputs. The raw bit follows the decision after a latency (one for each edge). A
decision that reverses within the latency never reaches the raw bit. The pole and the clamp
also take one value for each edge, chosen by the present decision.

The noise n_k is a first-order random process with the rms and the noise bandwidth of the
``.noise`` estimate at the comparator's threshold, scaled by the node's gain. It is an estimate:
ngspice has no transient or periodic noise.

Cleanup. G_k = B_k xor B_k+1 (bit 5 against a low), GD_k follows G_k once it has held for the
trimmed delay, and a shorter pulse never reaches GD_k. The hold is asserted while any G_k differs
from its GD_k. Once they all agree it stays asserted for the quiet time, where the hold rose at
least the rest time after its last release, and falls at once otherwise. An agreement that lasts
the arm time starts the quiet time for the rest of that hold, so a bit that decides during the
quiet time keeps the hold until its own copy agrees and is then released at once. Where G_0 alone
differed last, the last stage has answered the final upper bits, and the hold falls once the
agreement has lasted the arm time, without the quiet time. A bit whose
GD_k has left the latched code and whose G_k turns back opens the latches at once, and the hold
is then asserted again. A hold asserted for longer than the release limit lets go until they
agree. The latches follow GD while the hold is low, and D is their Gray code decoded, 1 ns later
(latch and decoder, not fitted).

Mismatch. A part draws each comparator's offset from a normal distribution with the fitted sigma
around the systematic offset, and each weight from one with its own fitted relative sigma, which
is that of the weight referred to the source.
Part n draws the same numbers at every condition, so a part is trimmed at the trim condition and
then held at the corner, as in test.

Fitted parameters
-----------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run (``model/decks``)
   * - gain g_k, weights w_kj, base b_k, threshold V_F,k
     - ``network_levels.sp``: the network with every leg alone high, swept 10 mV at the source
   * - node time constant tau_k
     - ``network_tau.sp``: bit 5 switching, every VP node with its comparator as load
   * - systematic offset, hysteresis h
     - ``comparator_offsets.sp``: one comparator swept up and down at DC
   * - offset sigma
     - ``comparator_offsets.sp``: each matched device's share from the kit's threshold mismatch (an estimate, 1.44 mV at tt against 0.96 mV over ten Monte Carlo samples)
   * - pole, clamp and latency of each edge
     - ``comparator_steps.sp``: steps of -1 to +1, -1 to +0.25 and -16 to +1 LSB around the trip centre and their mirror images, behind the comparator's own network; the model's own copy of that bench is fitted to the six delays
   * - inertial delay at each trim code
     - ``delay_codes.sp``: mean of the rising and falling delay
   * - quiet time, arm time, rest time, release limit
     - ``hold_times.sp``: a lone edge of G0, a lone edge of G1 (the quiet time), then G5 left apart from its copy past the limit
   * - weight sigma
     - the kit's rppd mismatch data through each resistor's share of every weight
   * - noise rms and bandwidth
     - ``benches/noise.sp``: ``.noise`` at the comparator's threshold, referred to the source

Running it
----------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make model CORNER=tt``
     - the model bench at one corner: block runs, fit, the threshold-setting part's transistors and the model on the 200 kHz triangle, the trim procedure on the model, a slow ramp on the model
   * - ``make model-corners``
     - the model bench at every corner; the sweeps read its fitted parameters
   * - ``make model-yield``
     - 1,000 fixed-seed parts at every corner: trim at the trim condition, then the 200 kHz triangle at the corner with each part's own code
   * - ``make model-ramp``
     - 1,000 fixed-seed parts at every corner on a ramp of 2 us a code at their kept trim code (code 15 for a part with no clean code): code-density DNL and endpoint INL of D

Agreement with the transistors
------------------------------

The model bench runs the threshold-setting part (``benches/threshold.spice``: the networks, the
bias tree and the six schematic comparators with their cleanup gates as loads) on the same
triangle period as the model, and takes the worst inter-bit delay of each from the raw bits, as
the trimmed bench does. The model runs without its noise term here, because ngspice runs the
transistors without noise. Figures from the model bench in the CI run of 3fdaae6, schematic blocks:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (ns)
     - Model (ns)
     - Error (limit 25 %)
     - Model with noise (ns)
     - Comparator fit, rms error (ns)
   * - tt
     - 7.79
     - 7.33
     - 5.9 %
     - 8.27
     - 0.10
   * - ss_hot
     - 9.36
     - 8.97
     - 4.2 %
     - 11.71
     - 0.21
   * - ss_cold
     - 8.95
     - 9.34
     - 4.4 %
     - 10.26
     - 1.16
   * - ff_cold
     - 6.75
     - 6.28
     - 7.0 %
     - 6.77
     - 0.62

The worst delay is at every corner the one from bit 1 to bit 0, which sees the same swing from
+1 to -1 LSB at every edge of bit 1, so it is nearly the same at every carry. The transistor
converter with the extracted slice reads a longer worst inter-bit delay (9.5 ns at tt in the
trimmed bench of the CI run of 3fdaae6). The drawn slice carries wiring that the schematic
blocks, and so the model, do not have.

Trim codes
----------

The trim procedure (``trim/trim.py``) runs unchanged on the model: the model supplies each code's
triangle result, judged on D alone as a part in test is. For the part without mismatch or noise
the model keeps the same codes as the transistor converter with the schematic slice, 8 at the tt
and ss processes and 9 at ff (CI run of 49fec08). The converter with the extracted slice keeps 4
and 5, because the drawn delay cell's ramp nodes carry 11 to 16 fF of wiring that the schematic
delay cell, and so the model, does not have.

The model at the corner is the model bench's own search at the corner's supply and temperature;
the other columns search at the trim condition, as the trimmed bench does. The model columns are
from ``signoff sim signoff/rotac.toml model`` and ``make model-yield``, both on the sources of
commit c941e16.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model at the corner: first clean, kept
     - Model without mismatch or noise at the trim condition: first clean, kept
     - Transistors, schematic slice: kept (CI run of 49fec08)
     - Transistors, extracted slice: first clean, kept (trimmed bench search in the CI run of c941e16)
   * - tt
     - 7, 8
     - 7, 8
     - 8
     - 3, 4
   * - ss_hot
     - 8, 9
     - 7, 8
     - 8
     - 3, 4
   * - ss_cold
     - 6, 7
     - 7, 8
     - 8
     - 3, 4
   * - ff_cold
     - 8, 9
     - 8, 9
     - 9
     - 4, 5

At ss_hot the model's own search stops code 7, whose delay (8.42 ns) falls 0.55 ns short of the
model's widest glitch there. The glitch now opens the latches and shows on D; the 0.61 ns release
time of the hold before c941e16 hid it, and the search kept 8.

Trim yield
----------

``make model-yield`` trims 1,000 fixed-seed parts at the trim condition of each corner's process
and then runs each part on the 200 kHz triangle at the corner with its own kept code. A part
counts when every code appears; the next column also asks that no false code lasts over 0.5 ns.

Model, 1,000 parts at each corner, on the parameters that the model bench fitted on the sources
of commit c941e16 (``scripts/model_sweeps.py yield`` on that run's folders, as ``make model-yield``
runs it). That model held every hold for the quiet time, also where G_0 alone differed last; the
sweep has not been run again on the present rule:

.. list-table::
   :header-rows: 1

   * - Corner
     - Every code after trim
     - Also no false code over 0.5 ns
     - No clean code at the trim condition
     - First clean codes (code: parts)
   * - tt
     - 29.1 %
     - 28.8 %
     - 435
     - 6: 5, 7: 62, 8: 367, 9: 131
   * - ss_hot
     - 32.5 %
     - 30.7 %
     - 515
     - 6: 85, 7: 65, 8: 333, 9: 2
   * - ss_cold
     - 5.9 %
     - 5.8 %
     - 515
     - 6: 85, 7: 65, 8: 333, 9: 2
   * - ff_cold
     - 29.6 %
     - 29.4 %
     - 442
     - 7: 10, 8: 112, 9: 335, 10: 101

.. figure:: trim_yield.png

   First clean trim codes at the trim condition over 1,000 fixed-seed parts, model, from
   ``make model-yield`` on the fitted parameters of the model bench on the sources of commit
   c941e16. Parts with no clean code are not drawn.

About seven parts in ten fail at tt, ss_hot and ff_cold, and most at ss_cold, because a narrow
code is shorter than the delay that hides the false codes at the carries plus the hold's quiet
time, which the 200 kHz triangle's codes rest long enough to arm. The comparator's offset sigma is the
comparator_dc estimate, 1.44 mV at its inputs (3.8 mV at the source, 0.30 LSB) at tt, where ten
fixed-seed Monte Carlo samples of the comparator read 0.96 mV (``make comparator-samples``). With
0.96 mV in its place (``scripts/model_sweeps.py yield ... --offset-sigma 0.96e-3``) the yield reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Every code after trim
     - Also no false code over 0.5 ns
     - No clean code at the trim condition
     - First clean codes (code: parts)
   * - tt
     - 59.1 %
     - 57.8 %
     - 175
     - 6: 2, 7: 52, 8: 531, 9: 240
   * - ss_hot
     - 57.8 %
     - 55.3 %
     - 266
     - 6: 66, 7: 64, 8: 601, 9: 2, 10: 1
   * - ss_cold
     - 16.0 %
     - 15.9 %
     - 266
     - 6: 66, 7: 64, 8: 601, 9: 2, 10: 1
   * - ff_cold
     - 60.3 %
     - 60.2 %
     - 184
     - 7: 9, 8: 152, 9: 488, 10: 167

The ss_cold column is the weakest at either sigma. The ss process is trimmed at 27 C and 1.2 V,
and at -40 C and 1.08 V the delay has grown more than the narrow codes have, so codes that were
wide enough at the trim condition are swallowed (see delay_tracking in ``signoff/pending``).

Long ramp
---------

``make model-ramp`` runs the same 1,000 parts on a rising ramp of 2 us a code at each part's kept
code (code 15 where a part has none) and takes DNL and endpoint INL from the code density of D.

Model, 1,000 parts at each corner (``scripts/model_sweeps.py ramp`` on the same fitted parameters
and the codes the yield sweep kept):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst DNL (LSB)
     - Worst INL (LSB)
     - DNL within 0.5 LSB
     - INL within 1 LSB
     - Parts with a missing code
   * - tt
     - 2.01
     - 2.02
     - 108
     - 846
     - 178
   * - ss_hot
     - 1.98
     - 2.05
     - 111
     - 858
     - 165
   * - ss_cold
     - 2.00
     - 2.07
     - 114
     - 849
     - 197
   * - ff_cold
     - 2.06
     - 2.09
     - 111
     - 831
     - 185

Without mismatch the model reads a DNL of 0.10 to 0.15 LSB at the four corners (model bench). With
mismatch, DNL within 0.5 LSB holds in about one part in nine, and endpoint INL within 1 LSB in
about five parts in six, so five samples all within 1 LSB, as the inl row asks, come out with
about 43 % probability at tt. The five transistor samples of the ramp bench read DNL 0.82 to 1.13
LSB and INL 0.88 to 1.23 LSB (``make plots`` and the CI run of daf263a), in line with this.

Input-referred noise
--------------------

The noise is an estimate from ``.noise`` on one comparator behind its own network at its threshold
(``benches/noise.sp``), referred to the source. ngspice has no transient or periodic noise, so no
run shows its effect on the transistors. The network's rppd resistors make thermal noise in
``.noise`` (a lone rppd gives exactly 4kTR, ``tests/test_noise.py``) and carry about a third of it.
The model adds the noise to every comparator's input in the sweeps, and leaves it out where it
is compared with the transistors.

Estimate at each corner, from the model bench in the CI run of 3fdaae6 (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - rms at the source (uV)
     - rms (LSB)
     - noise bandwidth (MHz)
     - share of the rppd resistors
   * - tt
     - 669
     - 0.054
     - 71
     - 32 %
   * - ss_hot
     - 764
     - 0.061
     - 64
     - 31 %
   * - ss_cold
     - 589
     - 0.047
     - 72
     - 34 %
   * - ff_cold
     - 590
     - 0.047
     - 75
     - 32 %

What the model leaves out
-------------------------

* the comparators' kickback into the network nodes and VF, and the overshoot after a carry
  (network_overshoot in ``signoff/pending``);
* the pin's shift when the balance legs switch, and the spread of the end transitions with the
  pin load's corners;
* mismatch of the gains, the offset legs and the threshold dividers, and of the delay cells;
* the wiring of the drawn slice;
* the cleanup gates' own delays and the hold's assertion delay;
* power-down and wake-up.
