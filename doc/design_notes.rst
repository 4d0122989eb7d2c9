Design notes
============

Each entry is a design failure met while building the converter: what failed, why, and the fix.
Figures are from the schematic at the corner named.

Weighting network
-----------------

Offset out of range at VF = 0.36 V
   With a fixed 4R ground leg, shortening the input leg for the pin load pulled the gain from
   the source below 0.4, and network 0 needed more than its whole ladder end tied to VREF. The
   ground leg at each VP node is now a free value (about 79 kOhm) that sets the gain to 0.4, and
   the VREF share of every ladder end lies between 0.36 and 0.5.

Bit 1 had no balance leg
   The pin moved 0.27 mV after a bit 1 change, against 0.15 mV. A single rppd leg would be
   2.6 MOhm (5.8 mm). A tee (150 kOhm arms, 9.65 kOhm shunt) replaces it.

A long single balance leg for bit 2 slowed the pin
   As one 1.3 mm resistor it put 64 fF on VIN. A tee with 75 kOhm arms loaded the pin instead and
   moved the last transition at ff_cold by 0.07 LSB. Arms of 150 kOhm fix both.

Leg driver on-resistances drift apart
   Equal at tt, the PMOS and NMOS differed by about 105 Ohm at ss_hot, because the NMOS gate sees
   VDD and the PMOS gate sees 0.8 V. The PMOS is sized about 7 % weaker, and the balance drivers
   are gated from 0 to 0.8 V nodes so both of their devices see the same drive (worst difference
   80 Ohm, 0.21 % of a leg).

Input legs at 0.5 um matched too poorly
   Their mismatch gave 0.147 LSB. At 1 um width it is 0.074 LSB.

Balance legs spiked the pin
   The balance legs switched about 1 ns before the network nodes settled, and the pin jumped
   15 mV (bit 5) and 6.5 mV (bit 4), which the lower comparators saw. An RC of about 1 ns in the
   bit 5 to 3 balance legs (a MIM capacitor in the middle of each leg) keeps the spike under 1.1 mV.

Network 5 settled 23 % faster than the mean
   Its ground leg was widened to 1 um, which adds the kit's resistor capacitance.

Mismatch runs did not repeat
   setseed in a .control block does not seed the mismatch libraries, so repeated runs differed.
   Seeds are given by .option seed, which the sign-off sets.

Comparator and bias
-------------------

Output edges of 7 ns
   A NOR output stage hung directly on the high-impedance node. A small inverter, then a NAND
   with the power-down complement, then the output inverter give 185 ps edges into 60 fF at tt.

Delay of 37 to 50 ns
   Long-channel diode loads put about 100 fF on the load nodes. Small diodes with long-channel
   current sinks beside them add only drain capacitance, and a differential second stage
   follows the preamplifier.

Hysteresis of only 0.44 mV
   The steering switches were driven by the slow node and its inverter, so both were partly off
   near mid-rail. Complementary inverter outputs drive both switches now.

Apparent hysteresis of 7.4 mV
   A bench artefact: at the decision, kickback through the pair's overlap capacitance moved the
   input by 1 to 2 mV behind the 15 kOhm source. Trip points are read on the source side.

Input capacitance of 80 to 170 fF
   A long pair in strong inversion had 85 fF of gate-source capacitance, and the load gain
   multiplied its overlap capacitance. A wide, short pair of the same area (13.2 um2) with
   overlap neutralisation dummies gives about 40 fF at 10 MHz.

A cross-coupled load made the decision slow
   With cross-coupled devices at 0.6 of the diode, the load nodes saturated and their recovery
   set a 6 ns delay at 3.5 mV. The devices were removed. The hysteresis comes from 2 uA steered
   under one of the pair's rppd source resistors by the output, so the trip points sit at the
   current times the resistance (1.03 to 1.22 mV at the inputs over the corners). A cross-coupled
   stage set to about 1 mV would need its ratio within 1 to 2 % of unity, where mismatch and the
   thermal voltage set the hysteresis.

Hysteresis of 3.3 mV and offset of -4 mV at ss_hot
   At 125 C the pair's source-drain voltage fell to 96 mV and it left saturation, so the load
   gain fell from 9 to 3.7. The diode and the second-stage pair were widened (diode gate-source
   voltage 0.54 V at ss_hot).

Inertial delay, cleanup and decoder
-----------------------------------

One DAC shared by both ramps
   A glitch left the shared DAC node low, so the next delay was 60 % longer (2.0 to 3.2 ns).
   Each ramp has its own DAC now, whose node recovers to VDD while its ramp is held in reset.

Glitches of 0.9 T passed at code 0
   Three input gates and a slow trip edge made the delay longer than the width it rejects, and a
   0.5 um path switch limited the ramp current, leaving its node 0.8 V above the ramp. A one-gate
   NAND input, 2-unit detector loads and 1.5 um path switches fix it at codes 8, 12 and 15. At
   code 0 a 0.9 T glitch that starts 1.1 T after an edge still passes, because about 0.45 ns of
   gate delay adds to T but not to the rejected width (about 80 % of T at code 0).

A 50 ps runt on the delay output
   A glitch that arrived exactly at the trip left the latch half flipped. A C-element behind the
   latch moves the output only when both latch nodes agree.

Decoder skew of 280 ps at tt
   Two nodes drove three XOR inputs each and the PMOS stacks were slow. Dummy gate loads on the
   lighter nodes and wider PMOS give 110 ps at tt and 200 ps at ss_hot.

Slow wake-up from power-down
   The delay's bias line carries about 0.6 pF of long-channel mirror gates, which the 5 uA sink
   charges in about 30 ns. Not fixed; shorter channels in the DAC would trade current accuracy
   for speed.

Simulation set-up
-----------------

The benches did not fit CI
   At about 300 CPU s per simulated microsecond under full load, the plan's ramp at 100 ns a
   code (9 runs of 6.7 us), hysteresis sweeps at 5 uV a nanosecond and the trimmed bench came
   to about 120 minutes on 8 cores. The ramp runs at 50 ns a code, the hysteresis at 40 uV a
   nanosecond, and the trimmed bench is stopped after 45 minutes.

A full-converter transient ran at 180 CPU s per simulated microsecond
   The first whole-converter staircase took 9.8 minutes for 3.2 us. The kit's PSP models cost
   about 7 us of CPU for each device and Newton iteration, and the maximum time step of 0.2 ns
   kept 1200 devices at a few iterations a point even where nothing moved. Benches use a 0.5 ns
   maximum step (see the next note), and the edges are resolved by the truncation-error control.

The libngspice runs loaded no kit models
   The shared library does not read the start-up file that the ngspice program reads, so the
   OSDI device models were missing. The runner sends the start-up file's lines as commands.

Timestep too small in whole-converter transients
   With a 1 ns maximum step, runs stopped with "timestep too small" at a code transition, the
   node named being vref, pd or ibias from run to run (with reltol 1e-3 or 1e-4, abstol 1e-11,
   chgtol 1e-16, gmin 1e-13, rshunt 1e12, cshunt 1e-16, itl4 up to 100, trap or gear). Plain
   capacitors in place of the MIM devices did not help either. Any small change of a setting
   moves the failure to another instant or removes it, so no setting was found that runs every
   bench through. The benches use method=gear, reltol=1e-4 and a 0.5 ns maximum step, which ran
   the most cases through. The cause inside the circuit has not been found, and every row whose
   run stops this way stands in signoff/pending.

DC sweeps failed at the comparator's fold
   A hysteresis sweep that started on the high side of a transition found no operating point,
   and a single DC sweep up and back down failed to converge where the comparator's positive
   feedback folds its transfer. The hysteresis bench is a slow transient instead, 40 uV a
   nanosecond within 6 mV of each transition, so a 10 ns decision moves each trip by 0.4 mV and
   the hysteresis reads about 0.8 mV high. A 20 ns maximum step failed with "timestep too
   small" at the first comparator flip, so the bench uses 0.5 ns like the others.
