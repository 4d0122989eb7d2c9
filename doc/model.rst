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
from its GD_k and for the quiet time after they all agree. A hold asserted for longer than the
release limit lets go until they agree. The latches follow GD while the hold is low, and D is
their Gray code decoded, 1 ns later (latch and decoder, not fitted).

Mismatch. A part draws each comparator's offset from a normal distribution with the fitted sigma
around the systematic offset, and each weight and gain from one with the fitted relative sigma.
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
   * - quiet time, release limit
     - ``hold_times.sp``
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
