Design notes
============

Each entry is a design failure met while building the converter: what failed, why, and the fix.
Figures are from the schematic at the corner named, except in the bit slice layout section.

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
   The balance legs switched about 1 ns before the network nodes settled, and the pin jumped 15 mV
   (bit 5) and 6.5 mV (bit 4), which the lower comparators saw. An RC of about 1 ns in the bit 5 to
   3 balance legs (a MIM capacitor in the middle of each leg) keeps the spike under 1.1 mV.

Network 5 settled 23 % faster than the mean
   Its ground leg was widened to 1 um, which adds the kit's resistor capacitance.

Mismatch runs did not repeat
   setseed in a .control block does not seed the mismatch libraries, so repeated runs differed.
   Seeds are given by .option seed, which the sign-off sets.

One threshold for six comparators
   At the carries 16, 32 and 48 the input pairs of the comparators whose nodes swing pushed charge
   into the shared VF node, which moved by up to 7.8 mV (network bench at commit ef9fec7, tt) and
   took about 25 ns to recover, while the comparator below was still deciding. Each comparator now
   has its own divider and 1 pF capacitor. Its own kick returns as its input comes back, and the
   others no longer reach it: 3.8 mV at most, all of it the comparator's own (network bench at
   commit 0985cb5, tt).

Network nodes pass their settled value after a carry (open)
   With 37 fF capacitors in place of the comparators the nodes pass their final value by at
   most 0.09 mV after every carry and each threshold stays within 0.11 mV (network_bare bench,
   tt). With the comparators they pass it by 9 mV (network bench at commit 0985cb5, tt): the input
   pair's gate charge is released into the 14 kOhm node as the pair comes back into balance. Not
   fixed. A smaller or degenerated input pair and a stiffer node are the levers, each costing
   offset, speed or pin load.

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

A cross-coupled decision stage was slower
   The specified three stages (diode-loaded PMOS preamplifier, a decision stage whose PMOS diodes
   have a cross-coupled pair beside them, an inverter) were built at commit a71d654. At 67 to 80 uA
   they reached 11.9 ns at 1 LSB and 42 ns after overload at ss_hot, with 2.8 mV of offset sigma
   and 71 fF at the input (comparator bench, every corner). With the pair at the diode's size the
   stage latched 160 mV off balance and slewed for 10 ns; at half the diode's size it stays linear
   but adds little. A latch at a ratio of 1.2 never flipped at 1 LSB, because the preamplifier's
   differential current (about 1.2 uA) was below the latch's flip current. The comparator with
   steered hysteresis was kept.

The specified decision stage, three attempts (open)
   The specification names a diode-loaded preamplifier, a positive-feedback decision stage and an
   inverter. Behind one preamplifier of gain 3.9 the 2 to 6 mV of hysteresis at VIN is 3 to 9 mV at
   the decision pair, so a ratio-set hysteresis needs the cross-coupled to diode ratio within about
   5 % of unity, where the net regenerative conductance (about 4 uS against 25 fF, a 6 ns time
   constant) buys no speed and the ratio's own mismatch spreads the hysteresis by about 60 %. The
   stage was therefore tried behind two diode-loaded preamplifiers, with hysteresis from 2 uA that
   the stage's own output steers under an rppd source resistor. Each attempt was run with the
   comparator bench at ss_hot; the third is kept as ``analog/comparator_decision.spice`` and runs
   with ``make comparator-candidate`` (benches/candidate.toml).

   .. list-table::
      :header-rows: 1

      * - Attempt at ss_hot
        - 1 LSB rise / fall (ns)
        - 0.25 LSB (ns)
        - overload (ns)
        - hysteresis at VIN (mV)
        - current (uA)
        - input (fF)
      * - 1: cross-coupled ratio 1, sinks beside the first diodes
        - 16.5 / 16.1
        - 40.8
        - 25.0
        - 4.53
        - 71
        - 90
      * - 2: ratio 0.5, sinks and sources beside the diodes
        - 7.4 / 7.3
        - 13.4
        - 15.0
        - 2.94
        - 90
        - 88
      * - 3: ratio 0.7, pure diode loads, readiness gate
        - 8.0 / 8.7
        - 16.5
        - 15.3
        - 3.43
        - 83
        - 93
      * - present comparator, for comparison
        - 6.3 / 6.4
        - 14.7
        - 11.3
        - 2.03
        - 79
        - 59

   In the first attempt the off node of the ratio-1 latch fell to ground, and the 330 mV recovery
   set the delay. Sinks beside the preamplifier diodes lifted the gain ahead of the decision stage
   to 10 to 13, but a fully switched pair then drove the loads to a rail, so overload took 15 to
   25 ns. Pure diode loads bound the nodes, but headroom caps each at a gain near 2.4 (at ss_hot the
   pair's source sits about 0.4 V above its 0.36 V gate, so the first load must stay under 0.6 V),
   so the third attempt has a gain of only 5.0 (ss_hot) to 6.3 (ff_cold) ahead of its decision pair,
   where the hysteresis window is about 6 mV. At that window a ratio above unity adds
   n Vt ln(ratio) to the trip (about 8 mV at 125 C for 1.2) and holds the last decision, so the
   ratio stays at 0.7, where the stage gains about 2 and does not regenerate. Each load's offset
   share is its threshold spread over the gain ahead of it: with the kit's NMOS coefficient a
   1.5 um2 diode behind a gain of 2.4 gives 1.23 mV, so the third attempt's shares add to 3.1 to
   3.3 mV at every corner and nine fixed-seed samples at tt spread with a sigma of 3.09 mV (the
   tenth tripped outside the sweep), against 0.8 mV. Every corner of the third attempt
   (``make comparator-candidate``): 6.6 to 8.0 ns at 1 LSB, 11.6 to 16.5 ns at 0.25 LSB, 12.3 to
   15.3 ns after overload, hysteresis 2.61 to 3.43 mV, systematic offset within 0.05 mV, 76 to
   92 uA, 93 to 124 fF. Overload alone needs about three network time constants, more than 6.5 ns
   at 2.05 ns. The comparator with output-steered hysteresis and no decision stage stays, and
   comparator_topology stays pending.

Preamplifier load nodes slewed for 4 ns
   The 1u/3u diodes carried 4 uA beside 10 uA sinks, a gain near 9 into about 250 fF of load. The
   diodes now carry 10 uA (3u/1u) beside 5 uA sinks, a gain near 3, and the decision pair is
   8u/0.5u on 24 uA so that it works from the lower load level. The delay at 1 LSB fell from
   6.4 to 5.7 ns and after overload from 11.9 to 9.8 ns (comparator bench, tt), while the input
   capacitance rose from 45 to 62 fF and the systematic offset from -0.3 to -0.9 mV.

Systematic offset moved 3.8 mV over the corners
   The comparator's midpoint read -3.17 mV at ss_hot and -1.92 at ss_cold (1.08 V), -0.90 at tt
   (1.2 V) and +0.59 at ff_cold (1.32 V) at its inputs (comparator bench, `make blocks` at commit
   2d7f79a), so the whole transfer moved by up to 0.75 LSB from corner to corner, following the
   supply. The inverter after the full-swing node has a threshold near half the supply, while the
   node balances a PMOS gate-source voltage below the supply, and the decision stage's finite gain
   turns the difference into offset. A pull-down copied from the bias line would not follow the
   balance either, because the decision tail sits at 43 to 96 mV, in triode, and its current moves
   with the corner (comparator_dc bench). The stage is now a PMOS whose pull-down copies what an
   equal PMOS carries with its gate at the mirror node, so it trips near where full meets that
   node at every corner. Offset 0.23, 0.18, 0.18 and 0.26 mV, delay at 1 LSB 5.7/5.9, 6.4/6.8,
   6.4/7.0 and 5.2/5.3 ns (rise/fall) at tt, ss_hot, ss_cold and ff_cold, and 13 uA more per
   comparator at tt (`make blocks` on the sources of commit 7118cd7).

Offset sigma near 1 mV, and the fifth ramp sample (open)
   Over ten fixed-seed samples at tt the offset had a sigma of 1.28 mV (`make comparator-samples`
   on the sources of commit 7118cd7) against the 1 mV budgeted. The comparator_dc bench moves the
   threshold of one matched device at a time by 2 mV; with the kit's threshold mismatch the devices'
   shares then added to 2.0 mV at every corner, the diodes (0.88 mV each) and the decision pair
   (0.82) first, then the input pair (0.61). In the ramp's fifth sample at tt the bit 0 comparator
   stayed low until the top of the input, so every odd code was missing (inl 2.31 LSB, whole CI run
   of commit e31fd6c). Printing that sample's drawn threshold shifts at its operating point (a
   scratch deck, not committed) showed the input pair, diodes, sinks, decision pair and mirror of
   that comparator all moving its trip the same way (only the threshold stage's small devices the
   other way), and its network moving VP0 the same way too.

   Each attempt below was run as `signoff sim signoff/rotac.toml ramp --corner tt --samples 5`,
   comparator_dc at tt and the comparator bench at ss_hot on the sources with the change; the
   rejected ones are not committed.

   1. Diode loads at W/L 1, 2 by 2 um instead of 3 by 1 um, for a preamplifier gain near 4 (commit
      4350b72, kept): the shares add to 1.44 mV, INL 0.79, 0.47, 0.71, 0.90 and 1.76 LSB over the
      five samples, 6.3/6.4 ns at 1 LSB and 11.3 ns after overload at ss_hot (from 6.4/6.8 and
      10.8). The same with 7.5 uA sinks (3.75 um wide) added to 1.28 mV and 1.61 LSB in sample 5
      but took 7.0 ns at 1 LSB; not kept.
   2. A longer input pair on top of that with 7.5 uA sinks: at 40 by 0.5 um and decision devices
      12 um wide, 1.17 mV and 1.49 LSB, 75 fF at the input and 8.2 ns at 1 LSB; at 56 by 0.5 um,
      1.11 mV and 1.46 LSB, 105 fF and 8.4 ns. Not kept.
   3. Larger preamplifier loads on the 7.5 uA sinks: diodes 3 by 3 um, sinks 7.5 by 8 um, decision
      pair 0.75 um long. 1.05 mV and the best fifth sample, 1.29 LSB, but 8.9 ns at 1 LSB and 17.4
      ns after overload. Not kept.

   On the sources of commit 4350b72 the ten comparator samples read 0.96 mV (`make
   comparator-samples`), within the budget, while the devices' shares add to 1.44 mV (`make
   blocks`). Even near the 1 mV budget the fifth ramp sample misses, because its network adds to
   the same side; the network's 0.5 um ladder legs and the input pair are the remaining levers, and
   both cost capacitance where the delay budget already fails. The inl row stays pending with its
   best figure.

Steps take more than 80 ns at the slow corners (open)
   A step ripples through six comparators, each at its delay for a small overdrive, then the
   cleanup delay and the hold's quiet time. Before the threshold stage above, steps settled in 82.9
   ns at ss_hot and over 100 ns at ss_cold (whole CI run of commit 2c3e43a). Attempt 1, the threshold
   stage (commit 7118cd7), sped the comparator at the slow corners (1 LSB delay 6.4/6.8 ns at
   ss_hot, from 6.7/7.0) and brought the steps to 80.3 ns at ss_hot and 88.5 ns at ss_cold (whole CI
   run of commit e31fd6c), the longest from 63 to 21.25 LSB. Attempt 2, the diode loads at W/L 1
   (commit 4350b72), sped the 1 LSB delay to 6.3/6.4 ns at ss_hot and 6.0/6.2 ns at ss_cold, but
   the delay after overload rose from 10.8 to 11.3 ns at ss_hot: the steps now take 82.2 ns at
   ss_hot (0 to 42.75 LSB) and 84.6 ns at ss_cold (63 to 21.25 LSB), whole CI run of commit
   4350b72. Still 2.2 and 4.6 ns over. Attempt 3 shortens the hold's quiet time after agreement,
   which every step pays after its cleanup delay: the quiet resistor is 26 kOhm (50 um) in place of
   82 kOhm. The step set rerun at trim 8 (9 at ff_cold) at the levels of each corner's own triangle,
   on the sources of commit 74e2da1 with the quiet resistor alone changed, gave:

   .. list-table::
      :header-rows: 1

      * - Quiet resistor
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - 82 kOhm (157 um)
        - 68.9
        - 82.2
        - 84.6
        - 61.9
      * - 52 kOhm (100 um)
        - 66.6
        - 78.7
        - 81.0
        - 59.7
      * - 37 kOhm (70 um)
        - 64.8
        - 77.0
        - 79.0
        - 58.6
      * - 26 kOhm (50 um), kept
        - 63.9
        - 75.8
        - 77.8
        - 57.9
      * - 18 kOhm (35 um)
        - 63.3
        - 74.9
        - 76.8
        - not run

   No step showed a code off the path at tt, ss_hot and ff_cold with any of them, and at ss_cold the
   one code off the path (below) stayed at 29.7 ns with every one. These runs are outside the
   sign-off (each corner's triangle, then the step set, through rotac.converter at a fixed trim
   code, the calls that ``make steps CORNER=ss_hot TRIM=8`` makes through scripts/steps.py), with
   the quiet resistor's length edited and the comparator before its power-down clamps; the whole CI
   run gives the row's figures. The hold bench reads a quiet time of 3.3, 4.6, 4.8 and 2.4 ns at tt,
   ss_hot, ss_cold and ff_cold with 26 kOhm (``signoff sim signoff/rotac.toml hold`` on the sources
   of this change), and after the triangle codes of its stimulus the hold now releases at every
   corner, where it stayed asserted after two or three codes before.

Decision tail in triode (open)
   The decision tail's node sat at 75 mV at tt and 43 mV at ss_cold (comparator_dc in `make blocks`
   on the sources of commit 7118cd7), too low to hold its 4 um long device in saturation. The diode
   loads at W/L 1 lift the load level and with it the tail node to 134 mV at tt, 175 mV at ss_hot,
   80 mV at ss_cold and 114 mV at ff_cold (comparator_dc on the sources of commit 74e2da1), and each
   comparator now draws 83 uA at tt, from 69. The device is still in triode at every corner: its
   saturation voltage is near 190 to 230 mV (operating points read at the review of commit
   4350b72, where it carried 19.8 to 23.2 uA against the 24 uA of its 12 units). The tail sets the
   decision pair's current only loosely, so the pair's speed follows the load level over the
   corners. A tail with 100 mV of headroom at ss_cold needs the load level about 100 mV higher, which
   the diodes at W/L 1 cannot give without a lower preamplifier gain; it was not changed.

Comparators read high while their bias settles
   The full-swing node is parked low in power-down, which is the state of an input above the
   threshold, and the output NAND passes it on as soon as PD falls. The node leaves that state
   only when the decision tail conducts, and the tail copies refgate, the slowest line of the bias
   chain: 2 uA charging about 76 um2 of 4 um long gates after the PMOS line has come up. At tt and
   125 C every comparator read high for 74 ns after release (pd bench with inner nodes saved,
   circuits of commit 4350b72). The node is now parked high in power-down, with the mirror gate line
   held at vdd and fullb, the tail and the decision tail held low, so the bit stays low while the
   bias comes up. The cleanup latches keep the release clean whatever the comparators show.

Power-down current rose at 125 C (open)
   With the threshold stage the supply current in power-down at 125 C rose from 2.2 to 3.6 uA at
   tt and from 7.7 to 14.0 uA at ff_cold (pd bench in the whole CI runs of commits 2c3e43a and
   e31fd6c), while ss_hot and ss_cold stayed below 1 uA; it reads 3.8 and 15.2 uA in the run of
   commit 4350b72. The path has not been traced; the copy
   PMOS, whose gate sits at the mirror node while the decision tail is off, is the first suspect.
   The row is a stretch row and is printed only.

Inertial delay, cleanup and decoder
-----------------------------------

Trim bit 0 had no effect
   Its NMOS switch sat on a bias line about 0.7 V high and was nearly off (ratio 1.03 a code in
   place of 1.37). The bit moved to the NMOS mirror diode, where the line sits near 0.35 V.

Current steps fell 15 to 20 % short of the unit ratios
   Ratioed devices of different width or length did not scale with width. Every ratioed mirror
   now uses equal unit fingers.

Two trim bits on one mirror added instead of multiplying
   Widths on one diode add. An extra leg of their product, switched in only when both bits are
   set, makes them multiply.

Delays depended on the time since the last edge
   Precharging the idle ramp kicked the sink gate line through its Cgd, and a 500 fF line
   capacitor stretched the recovery to about 10 ns (skew moved from +8 to -16 %). The capacitor
   was removed. The kick is still there.

The step from code 7 to 8 was 1.46 to 1.55
   The trim 3 capacitor was 143 fF and went to 131 fF, sized for 1.37 on the schematic cell by
   calculation from the measured step. On the drawn slice that size falls short (Bit slice layout,
   Code 8 shorter than code 7 on the drawn slice).

The delay shrinks when the comparators slow down (open)
   The detector is a PMOS in weak inversion whose trip swing falls with temperature, so at a fixed
   code the delay is 0.80 to 1.03 of its trim-condition value at ss_hot and 1.13 to 1.28 at
   ss_cold (delay bench), where the inter-bit delay moves the other way. Not fixed.

Glitches of 0.9 of the delay pass at code 0 (open)
   About 0.3 to 0.5 ns of detector and latch delay adds to the delay but not to the width that is
   rejected. Codes 8 and 15 reject every glitch of the bench.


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

Common hold
-----------

A hold with no quiet time showed codes off the path
   The hold was released as soon as every Gray bit agreed with its delayed copy, which can happen
   while the last stage of a step is still deciding. A quiet time was added: the quiet node was
   cleared while any bit differed and charged through 33 kOhm of rppd into 150 fF afterwards, so
   the hold lasted about 4 ns (tt) to 5.3 ns (ss_hot) beyond the last agreement (hold bench). It
   was removed again later, because it hid glitches from the trim (last entry of this section).

The release limit never fired on a fast ramp
   The limit capacitor was cleared by the slow quiet node, which dipped enough on every code of
   the ramp to reset the limit. The limit now runs while the hold is asserted, and a latch keeps
   the hold released from the limit until every bit agrees. It fired after 65 ns at tt and 82 ns at
   ss_hot (hold bench at the time); on the circuits of commit 06b36f2 it fires after 72 ns at tt and
   92 ns at ss_hot (`signoff sim signoff/rotac.toml hold -j 2`).

The quiet time was shorter than a step's last stage
   With a 4 ns quiet time the step from 0 to 30.75 showed 31 for 15.8 ns and the step from 63 to
   21.25 showed 20 for 12.8 ns at tt (trimmed bench at commit 5d25ec9): the last bit decided about
   19 ns after the other bits, more than the cleanup delay plus the quiet time. The quiet resistor
   went to 82 kOhm, 8.4 ns at tt and 10.9 ns at ss_hot (hold bench), and both steps stayed on
   their path at tt and ss_hot, but the cleanup delay plus the quiet time then exceeded the
   triangle's shortest code (31 ns) in the hold bench's case with a 24 ns delay. The resistor was
   cut to 26 kOhm for the steps' settling time (Steps take more than 80 ns at the slow corners).

The hold hid glitches from the trim search
   A trim search judged on D alone, which is all that a part in test shows, kept code 3 at the tt
   and ss processes, one below the codes reported, and at code 3 the cleanup delay was 1.03 times
   the largest inter-bit delay at tt and 0.91 times at ss_hot. The hold's quiet time after
   agreement (3.3 to 4.8 ns on the hold bench) kept the latches frozen through any Gray glitch
   that outlasted the delay by less than that time, so D stayed clean at code 2, whose delay is
   about 0.8 of the widest glitch. An earlier fix made the search count the false codes of the
   delayed Gray bits too (trimmed bench at commit 5d25ec9, kept ratio 1.38 at tt), but a part in
   test does not offer those nodes.

   A quiet time cannot tell such a glitch from a step's last stage deciding just after agreement,
   so it was removed. The hold now falls as soon as every bit agrees, 0.37, 0.61, 0.60 and
   0.24 ns after the last copy at tt, ss_hot, ss_cold and ff_cold (hold bench, ``signoff sim
   signoff/rotac.toml hold`` on the sources of commit 3a6f895), and the search judges D alone.
   The trimmed bench on the same sources (``signoff sim`` at each corner, and the CI run of
   3a6f895 with the same figures) stops codes 0 to 2 on D at the tt and ss processes (6.8 to
   8.3 ns false codes) and codes 0 to 3 at ff (6.5 to 6.9 ns), and keeps 4, 4 and 5 as before.
   At the corners the kept code gives cleanup_delay 1.42 (tt), 1.22 (ss_hot), 1.74 (ss_cold) and
   1.89 (ff_cold), with no missing code and false codes of at most 0.16 ns. Every step pays the
   quiet time no more: the slowest step takes 66.6, 80.04, 79.2 and 60.3 ns, against 69.4, 83.9,
   83.5 and 60.4 ns before. A narrow code must now outlast
   only the delay, so the 500 kHz triangle at trim 4 shows every code at tt (fast bench, CI run
   of 3a6f895; 30 missing before), and the model's trim yield rose (``doc/model.rst``).

   The cost is on the steps that end just past a carry. The last bit's decision that arrives just
   after agreement is no longer covered, and codes off the path now show at every corner: 15.1
   (tt), 19.8 (ss_hot), 17.1 (ss_cold) and 12.9 ns (ff_cold), against 15.2, 19.8, 0 and 1.2 ns
   with the 26 kOhm quiet time. At ss_cold, 0 to 30.75 shows 31 for 17.1 ns, and 63 to 21.25 and
   63 to 30.75 show 20 and 31 for 15.6 and 16.3 ns.

   Shorter quiet times were tried on the old hold, with its quiet resistor at 5, 10 and 20 um
   (scratch runs, not committed: a triangle window through the carry to 32 at the trim condition,
   at code 2 for the tt and ss processes and code 3 for ff, and the ss_cold step set at trim 4
   placed by the trimmed bench's ss_cold period). Every length leaves 0 to 30.75 showing 31 for 17.1 ns at ss_cold,
   while 10 um already hides code 2 at the ss process (0.47 ns on D against 8.24 ns at 5 um) and
   5 um hides code 3 at ff (0.08 ns, against 6.69 ns with no quiet time). No quiet time that the
   hold times from agreement alone serves both (next entry).

The hold released on agreement showed a step's last decision
   With no quiet time, the step from code 0 to the centre of code 30 at ss_hot showed 31 for
   14.3 ns: every Gray bit agreed 18.8 ns after the step and bit 0 decided 2.3 ns later (a scratch
   step run with the hold's inner nodes saved, not committed, on the sources of d13ffa0 at trim 4).
   The trimmed bench's step set read 17.1 ns at ss_cold and 12.9 ns at ff_cold (CI run of
   3a6f895), where the 26 kOhm quiet time had read 0 and 1.2 ns.

   The quiet time is back, with three changes so that it hides neither a glitch from the trim nor
   a code of a fast input:

   * A Gray bit that turns back while its delayed copy differs from the latched code carried a
     glitch that outlasted the delay, so the latches open at once and D shows it, quiet time or
     not. Six compare gates of GD against C and two AOI222 gates find such a bit.
   * An agreement that lasts 0.6 to 1.6 ns (a slow copy of agree) starts the quiet time for the
     rest of the hold. A bit that decides during it keeps the hold until its own copy agrees, and the
     latches then open at once, so that step pays no second quiet time. Agreements between ripple
     stages, 0.1 to 0.4 ns in scratch runs of the same step, do not start it.
   * The quiet time is armed only where the hold was released at least the rest time before it
     rose (97 kOhm and 150 fF, 7.4 to 13.4 ns). A code of the 500 kHz triangle or the 1 us ramp
     follows the last release within a few nanoseconds and is released on agreement.

   The hold bench (``signoff sim signoff/rotac.toml hold`` on the sources of c941e16) reads a
   quiet time of 3.8, 5.3, 5.5 and 2.7 ns at tt, ss_hot, ss_cold and ff_cold, releases the step's
   late G0 0.39 to 0.94 ns after its copy with no release before it, and keeps the release limit
   at 56 to 97 ns. In scratch runs at ss_hot (trim 4) the step from 0 to the centre of code 30
   now shows no code off its path and settles 36.2 ns after the step, and the trim search's runs
   at code 2 show false codes of 5.80 ns (tt) and 6.92 ns (ss process) on D. In the CI run of
   c941e16 every search stops the same codes as before on D (0 to 2 at the tt and ss processes,
   2.8 to 6.9 ns false codes, and 0 to 3 at ff) and keeps 4, 4 and 5; at tt cleanup_delay reads
   1.43 and the 500 kHz triangle shows every code. The trimmed bench then reached its time-out at
   ss_hot, ss_cold and ff_cold, so the step set at those corners has not been run to the end on
   this hold. At tt, 0 to 30.75 still shows 31 for 11.5 ns: its bit 0 decides 3.5 ns after
   agreement, beyond the 2.9 ns quiet time at tt, as it did with the 26 kOhm quiet time before.

   The cost is the trim yield. A narrow code must again outlast the delay and the quiet time on
   the 200 kHz triangle, where each code rests long enough to arm it, so the model's clean parts
   fell from 46.0, 49.3, 12.7 and 38.4 % to 28.8, 30.7, 5.8 and 29.4 % at tt, ss_hot, ss_cold and
   ff_cold (``doc/model.rst``).

The quiet time ran out during a step's ripple
   At ff_cold the step from 0 to 30.75 still showed 31 for 13.0 ns (CI run of 97c3cc3), where the
   26 kOhm quiet time had shown none. The slow copy of agree kept the agreement of the rest before
   the step for 0.6 ns after agree fell, and the hold had risen by then, so an agreement of 0.1 ns
   between the first ripple stages set started 0.7 ns after the first Gray edge. The quiet time then
   ran during the ripple, and when every bit agreed 15 ns later the hold fell at once, before bit 0
   decided (a scratch step run with the hold's nodes saved, not committed, at trim 5).

   The copy's first stage is now a NAND with the hold, so the copy stays low while the hold is low
   and an agreement must last the arm time within the hold. The hold bench's step now begins with a
   0.5 ns G0 glitch and 0.2 ns of agreement once the hold has risen; at tt it reads step_releases 1
   on the former hold and 0 on this one (``signoff sim signoff/rotac.toml hold --corner tt``).

   Scratch runs of the step set (not committed; the trimmed bench's levels at each corner from the
   CI run of 97c3cc3, trims 4, 4, 4 and 5, each step 100 ns, the second run started from code 0
   without the wake-up) give the codes off the path, in ns:

   .. list-table::
      :header-rows: 1

      * - Step
        - tt, 26 kOhm / now
        - ss_hot
        - ss_cold
        - ff_cold
      * - 0 to 30.75
        - 14.71 / 11.45
        - 19.17 / 14.71
        - 0 / 0
        - 0 / 0
      * - 0 to 42.75
        - 0 / 0
        - 16.78 / 12.38
        - 0 / 0
        - 0 / 0
      * - 63 to 21.25
        - 13.49 / 0
        - 15.73 / 0
        - 0 / 0
        - 1.23 / 1.56
      * - 63 to 33.25
        - 15.18 / 11.97
        - 19.82 / 15.45
        - 0 / 0
        - 0 / 0

   Every other step shows none with either hold, so each step that the 26 kOhm hold kept on its
   path stays on it at every corner. The ones left decide after the quiet time: at tt bit 0 of 0 to
   30.75 turns 3.4 ns after agreement, where the quiet time ends after 2.9 ns, and at ss_hot 6.1 ns
   after, against about 4 ns.

   The CI run of bbfd5b0 reads step_out_of_path 12.0, 15.5, 0 and 1.6 ns at tt, ss_hot, ss_cold and
   ff_cold, the last from 63 to 21.25 showing 20. Every search stops codes 0 to 2 on D at the tt
   and ss processes (false codes of 3.4 to 7.0 ns) and 0 to 3 at ff, and keeps 4, 4, 4 and 5, with
   cleanup_delay 1.43, 1.23, 1.75 and 1.89. The slowest steps take 67.2, 80.7 and 80.9 ns at tt,
   ss_hot and ss_cold as before, and 60.9 ns at ff_cold (0 to 42.75, 58.5 ns before), where the
   quiet time now runs after the last agreement.

The quiet time ran after steps whose last stage had already decided
   The slowest step to the centre of a code settled after 81.2 ns at ss_hot and 81.0 ns at ss_cold
   (63 to 21.5 LSB), against 80 ns. In that step bit 0 turns last, 12 ns after bit 1, and the
   agreement that its copy brings starts the whole quiet time: at ss_hot every bit agreed at
   74.6 ns, the hold fell at 79.4 ns and D settled at 81.2 ns. These figures, and those below, are
   from scratch runs of the step set (not committed) at trim 4 (5 at ff_cold), each level placed by
   the same corner's triangle period at that trim, with the hold's nodes saved.

   A shorter quiet time was tried first, the quiet resistor at 30 um in place of 50 um. The
   code-centre steps settled after 79.97 ns at ss_hot and 79.57 ns at ss_cold, but 63 to 21.25
   LSB at ss_hot then showed 20 for 12.65 ns: its bit 0 turned 3.3 ns after every bit agreed, and
   the hold fell 0.25 ns after that. The other steps off their path at ss_hot showed their codes
   1.3 ns longer. At ss_hot the quiet time that covers 63 to 21.25 leaves 63 to 21.5 over 80 ns, so
   no resistor serves both, and this attempt was left out.

   In the saved waves of every step at the four corners, a bit that turned after agreement was bit
   0, and a bit above it had been the last to agree. Where bit 0 alone had differed last, no Gray
   edge followed the agreement within 25 ns, in the step sets and in each corner's triangle period
   (the rule applied to the saved G and GD waves). Bit 0 is the last stage of the ripple, so its
   own last edge comes after it has answered the final upper bits. The hold now keeps a latch, lone,
   set while bit 0 differs and no bit above it does and reset as soon as one does, and skips the
   quiet time where an agreement reached with lone set has lasted the arm time. Released at once
   instead, the hold would have fallen on the tt step from 0 to 63, where a G0 glitch set lone and
   every bit agreed for 0.5 ns between ripple stages, and the step would have lost its quiet time.

   With the hold changed (scratch runs as above, on the sources of 427035f):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Slowest step to a code centre (ns)
        - Slowest other step (ns)
        - Codes off the path (ns)
      * - tt
        - 65.5 (63 to 21.5), 67.9 before
        - 67.2 (63 to 21.25), 67.2 before
        - 11.5 and 12.0, as before
      * - ss_hot
        - 78.2 (63 to 21.5), 81.2 before
        - 80.8 (0 to 42.75), 80.7 before
        - 14.9, 12.6 and 15.5, as before
      * - ss_cold
        - 77.6 (63 to 21.5), 81.0 before
        - 79.9 (63 to 21.25), 80.9 before
        - none, as before
      * - ff_cold
        - 58.7 (63 to 21.5), 60.5 before
        - 60.1 (63 to 21.25), 60.9 before
        - 1.5, 1.6 before

   Every step to a code centre stays on its path at every corner. The hold bench reads the lone
   G0 edge released 1.42, 2.33, 2.18 and 0.91 ns after its copy at tt, ss_hot, ss_cold and ff_cold,
   and the quiet time after a lone G1 edge 3.85, 5.41, 5.59 and 2.78 ns (``signoff sim
   signoff/rotac.toml hold`` on the sources of 427035f).

   On the changed hold the trimmed bench's runs stopped with a time step too small where they had
   run through before: the tt search's trim 3 in its later piece at 185 ns, and the ff search's
   trim 4 in its first piece at 1.55 us and its later piece at 2.64 us, all at 0.1 ns (CI runs of
   427035f and d14e7b3, each stopped before it ended). The sign-off counts such a bench as one
   without figures, so the tt later pieces and the whole ff search started at 0.05 ns (now trtol=3,
   see "CI ran past its two hours again"). In the run of
   d14e7b3 the trimmed bench at tt, ss_hot and ss_cold ran to its end: each search stopped codes 0 to
   2 on D and kept 4, as before, and it read the slowest step to a code centre at 65.5, 78.2 and
   77.6 ns, the slowest step at 67.2, 80.8 and 79.9 ns, and codes off the path for 12.0, 15.5 and
   0 ns. That run was stopped before its ff_cold bench ended, and no whole CI run of the present
   sources has ended.

Code 63 after power-down
   After PD fell, D read 000000 for 71.5 ns and then 63 for 73.6 ns before code 21 (pd bench at
   tt, 125 C, circuits of commit 4350b72). Every comparator comes out of power-down reading high,
   and the release limit let the latches follow GD while the comparators still waited on their
   bias, so agreement and a quiet time could not hide the wrong code. The hold now drives a clear
   line that holds every cleanup output at 0 from PD until a wake-up timer has run and the hold
   has opened, with the release limit masked in between. The timer is a fifth of a bias tree unit
   emptying 216 fF from vdd, so it starts when the tree's line comes up. D now goes from 000000 to
   the input's code 194 to 231 ns after release at every corner, while the comparators settle in
   99 to 138 ns (``signoff sim signoff/rotac.toml pd -j 2`` on the sources of commit 06b36f2).

The pd bench read the power-down current at its operating point
   The bench started in power-down, so it read the current of the operating point and never saw
   a power-down entered from a running converter, where the current still falls hundreds of
   nanoseconds later. It now starts active, holds PD for 1 us and reads the current over the
   last 45 ns, with its change over the 500 ns before. At tt and 27 C that change is still
   -0.24 uA (pd bench on the sources of commit 06b36f2). Its post-processing also dropped the codes
   shown off the input's path, and now lists every code after each release with its length.

The release limit is shorter than a slow step (open)
   On the step from 63 to 21.25 the last bit decided 58 ns after the step at tt, and with the
   12.4 ns delay the last copy followed at 70.6 ns, after the 65 ns limit, so code 20 showed for
   2.9 ns (trimmed bench steps, tt). A longer limit would break the 100 ns update of a 1 us ramp
   at ss_hot. The ripple after a step is the lever, which waits on a faster comparator.

A release limit from a copy of the delay cell does not track
   The release limit was to be timed by a copy of the delay cell at a fixed code, so that it moves
   with the trimmed delay. The delay cell itself spans 1.53 times between ss_hot and ss_cold at a
   fixed code: code 13 takes 51.5 ns at tt, 59.1 at ss_hot, 90.4 at ss_cold and 39.8 at ff_cold,
   code 14 takes 73.9, 80.4, 126.9 and 55.7 ns (delay bench, ``signoff sim signoff/rotac.toml delay``
   on the sources of commit 9781535). No code stays below the 100 ns update of the 1 us ramp at
   ss_cold and above a step's ripple plus the trimmed delay at ff_cold, where the steps settle in
   59 to 62 ns. The limit stays on its rppd and MIM time constant (72, 92, 98 and 56 ns, hold
   bench), which follows the resistor corners like the networks it waits for, until the delay
   tracks (delay_tracking).

Code off the path after a step at ss_cold (open)
   On the step from 63 to 33.25 at ss_cold, D shows 32 for 29.7 ns before 33 (trimmed bench of
   the CI run of commit 4350b72, and the same steps rerun on the sources of commit 74e2da1). Bit 0
   falls at once as the input steps down, then has to rise again after bits 4 to 1 have fallen:
   network 0 swings about 30 LSB and ends 0.25 LSB past the transition midpoint, about 0.14 LSB
   past the trip once half the hysteresis is taken off, and the comparator decides that small
   overdrive after an overload. That last stage took about 40 ns after the last upper edge, longer
   than the cleanup delay (17.6 ns) and the quiet time (11.6 ns) together, so the hold opened on
   agreement about 10 ns before bit 0 rose. It is not the release limit, which fires only after
   98 ns there. A quiet time long enough to cover it would add about 11 ns to every step and leave
   the triangle no room (R28); the lever is the last stage itself, a faster network and a
   regenerative decision at small overdrive, which the third attempt at the decision stage did
   not give.

Code 63 missing on the triangle at ff_cold
   The 200 kHz triangle at ff_cold never shows code 63 (trimmed bench in the whole CI runs of
   commits 49e3cfe and 2d7f79a). In the first, bit 1 rose at 63.1 LSB, bit 0 then fell to give
   62, and the input turned at 64 LSB before bit 0 rose again. On the ramp bench of the run of 2d7f79a (transitions
   read on the ramp at 50 ns a code, the threshold-setting part's latency included) the last
   transition reads 63.79 LSB at ff_cold, 62.64 at tt, 61.40 at ss_hot and 61.85 at ss_cold, and the
   span from the first transition to the last is 1.8 % longer at ff_cold and 1.7 % shorter at
   ss_hot than at tt. The networks load the pin through the 1 kOhm source, and their input
   resistance, an rppd value against a fixed source, follows the 10 % resistor corners; the
   comparators' systematic offset (-3.2 mV at ss_hot to +0.6 mV at ff_cold at their inputs, 0.2 LSB
   a millivolt) moves every transition on top of that.

   Attempt 1, failed (commit b44cd99, reverted in 2d7f79a): every input leg 1.5 % shorter
   (123.719 um) to raise the gain from the pin and bring the top of the range in at every corner,
   with the balance legs 0.83 % shorter so that the pin still moves by at most 0.013 mV after a
   code change (operating points of the network alone at tt; 0.175 mV for bit 5 without it). The
   whole CI run of that commit, stopped after its ramp and staircase benches: last transition 62.09
   LSB at tt, 60.84 at ss_hot, 61.29 at ss_cold and 63.21 at ff_cold (0.56 LSB lower than the run of
   2d7f79a at every corner; the first transitions 0.29 LSB higher); DNL 0.36, 0.45, 0.47 and 0.32
   LSB. The trimmed bench at ff_cold (`signoff sim`) kept trim 9, and its triangle showed every code,
   63 first at 63.56 LSB of the rising input. But the staircase read 6 of 16 code centres one code
   high at tt (function_tt fails) and one centre two codes high at ss_hot (function fails). The
   change moves every corner alike, so it cannot serve both rows: ff_cold needs its top about 0.5
   LSB lower, which already moves the centres at tt by more than their margin. What the spread needs
   is a smaller one: a pin-load share that follows the source over corners, or a smaller share
   (longer input legs, which the network's time constant does not allow at present), and a
   comparator offset held within 0.3 mV.

   Attempt 2 (commit 7118cd7): the comparator's systematic offset now stays within 0.18 to 0.26 mV
   at every corner (see the comparator entry above), which takes about 0.3 LSB out of the spread
   between tt and ff_cold, and each threshold divider's lower half is 156.44 um, which lowers VF by
   1.42 mV (operating points of the network alone, tt) and puts the tt transitions back where they
   were. Ramp bench, one corner at a time with `signoff sim`: first and last transitions 1.00 and
   62.56 LSB at tt, 0.76 and 63.39 at ff_cold; staircase 0 codes off at tt. The trimmed bench at
   ff_cold kept trim 9 and showed every code on its triangle, and met every row there.
   In the whole CI run of commit e31fd6c every code shows on the triangle at every corner, and the
   ramp's first and last transitions read 1.00 and 62.56 LSB at tt, 1.20 and 61.77 at ss_hot, 1.21
   and 61.94 at ss_cold, 0.76 and 63.39 at ff_cold. The span over corners still follows the rppd
   corners against the fixed source (end_transitions).

Bit slice layout
----------------

The slice is drawn by ``layout/slice.py`` (``make layout``). Figures in this section are Magic's
wiring capacitance of the extracted slice (``signoff extract``), summed over each net's coupling.

The layout script stopped without a word
   The first run wrote no GDS and still returned 0: KLayout ends a script that raises SystemExit
   silently and with exit code 0. The script now raises its own error, which KLayout reports
   with exit code 1, and ``make gds`` fails when the GDS is missing or empty.

The kit's well tie broke the buried-layer rules
   Each ntap1 cell draws its own nBuLay, and the DRC deck derives a buried layer from every NWell
   wider than 3 um. Their union left 14 pieces narrower than 1 um (NBL.a) and one gap under
   1.5 um (NBL.b). The well ties are now drawn as N+ active with contacts and no buried layer.

P+ active more than 20 um from a well tie
   The input pair's rows had a tie only at their left end, and the far ends of the neutralising
   devices lay more than 20 um away (LU.a, two places). Each of these rows now has a tie at both
   ends.

A notch between two pads on one track
   Two drops of one net landed 0.46 um apart on the same Metal3 track, and their pads left a
   0.08 um notch (M3.b). Pads closer than 0.63 um on a track are now joined.

Port columns coupled the switching ports
   The first layout ran every port column the full height of the slice, side by side. B and G
   coupled by 18.6 fF, G and GD by 13.1 fF, and G carried 62 fF of wiring against the 10 fF
   that the schematic estimated. Each column now spans only its own tracks, the switching ports
   stand between quiet ones (trim bits, bias lines) and nearest the rows, and the supplies stand
   outside. G fell to 20 fF and GD to 26 fF.

The extracted slice had 274 transistors against 94
   Magic writes every finger as its own transistor, which would have nearly tripled the slice's
   share of device evaluations in every converter run. ``rotac/fingers.py`` joins fingers that
   share every terminal, the length and the finger width into one device with ``ng`` fingers,
   the form the schematic uses, with the areas and perimeters summed. Both configurations
   simulate that netlist (``extracted`` in the ``[[cell]]`` entry), and the sign-off matches it
   against the schematic before every run.

A gate's two halves met in different channels
   With every row drawn the same way up, the gates and drains of a p row and an n row rose into
   two different channels, so each logic net crossed a row in a column. The p rows are now
   turned over to face the n row below them. The delay's set and reset nodes fell from 12.0 and
   11.5 fF to 6.9 and 6.3 fF and the cleanup's latch node from 9.5 to 6.1 fF. Moving the
   comparator's mirror pair, its power-down switches and the buffer into a row just above the
   decision pair took its full node from 13.1 to 8.2 fF and its mirror node from 15.4 to 11.0 fF.
   The preamplifier outputs still carry 20.6 and 23.6 fF, because the input quad, the decision
   pair, the diodes and the sinks stand in four rows.

Port columns still carried most of the port wiring
   Even spanning only their own tracks, the port columns on the left added the length of every
   port's tracks out to the spine: VP and VF carried 14 and 18 fF, C 22 fF. The ports are now
   labelled on their own tracks inside the slice, next to their devices, and only the supplies
   run in wide columns. VP and VF fell to 9.1 and 9.6 fF, C to 9.9 fF, G and GD to 17.1 and
   17.9 fF, and the slice from 14,685 to 12,122 um2.

The comparator's output chain beside the decision pair
   Moving the buffer, the NAND and the output inverter into the decision pair's rows, so that the
   whole chain from the full node to B met in one channel, made the decision row 60 um long. The
   preamplifier outputs rose from 25.1 and 22.8 fF to 32.8 and 28.6 fF and the buffer output from
   16.9 to 20.2 fF, so the change was dropped.

Code 8 shorter than code 7 on the drawn slice (open)
   The 131 fF trim 3 capacitors were sized against the schematic ramp's own 11 fF. The drawn ramps
   carry 11 fF (rising) and 16 fF (falling) of wiring besides, so adding the capacitor at code 8
   multiplies the code 0 delay only about four times, while codes 0 to 7 scale the current up to
   about eight times. On the slice_trim bench (extracted slice, trim condition of each process)
   code 8 reads 13.46 and 14.98 ns against 28.03 and 34.30 ns at code 7 at tt (rise, fall), 0.44 of
   code 7 on the falling edge at tt, 0.46 at the ss process and 0.41 at the ff process. A part whose
   first clean code is 7 is kept at a code shorter than code 5. No corner without mismatch reaches
   it: their first clean codes are 3 and 4.

   Attempt 1, left out: capacitors of 30 x 10.5 um (476 fF) on the rising ramp and 30 x 12.1 um
   (548 fF) on the falling one, sized on the drawn slice for a step of 1.37 at tt by resizing them
   in the extracted netlist (scratch runs, not committed), in the same row (slice 162.93 um high
   against 160.18). On that layout (``make trim-curve`` on the sources of f9bc75e) every step over
   all codes lay between 1.23 (ff, code 8) and 1.55 (ss, code 4) on both edges. But with trim 3
   low the bottom plate floats, and the larger plates made a delay line's first edge after a rest
   much longer: on the step from 0 to 21.25 at ss_cold bit 4's rising delay read 35.0 ns against
   20.7 ns (scratch step runs at trim 4 on both layouts, each with the present hold). The CI run of
   a06d400 then read step_settle 94.3 ns at ss_cold and 88.0 ns at ss_hot (80.9 and 80.7 before),
   ramp_1us_update 113.5 ns at ss_cold against 100 (a scratch ramp on the 131 fF layout with the
   same hold read 72.6 ns), and the staircase at ff_cold stopped with a time step too small. The
   search at the ff process kept code 4 in place of 5. Its staircase also missed at ss_hot (5 LSB)
   and ss_cold (7 LSB), found later by reading that run's staircase logs.

   Attempt 2, left out (commit 7169b6e, reverted in the next): 30 x 10.5 um (476 fF) on both
   ramps, a 0.5 um p switch gated by trim3 that ties each lower plate to its ramp while trim 3 is
   low, both plates taken out at the capacitor's end nearest its ramp's devices, and the falling
   ramp's p devices moved over its sink. The ramps then carry 22 and 21 fF of wiring, plate
   included, and the slice is 162.63 um high. On slice_trim every step over all codes and both
   edges is at least 1.30 at tt, 1.31 at the ss process and 1.25 at the ff process, and a scratch
   step from 0 to 21.25 at ss_cold, trim 4, settled in 72.8 ns against 76.7 ns on the present
   layout. The CI run of 7169b6e, stopped after its spec stage, read:

   * step_settle 90.5 ns at ss_hot and 92.0 ns at ss_cold, more than a tenth over 80.7 and 80.9.
     With less wiring the falling delay at code 4 fell from 13.7 to 11.8 ns at tt, code 3 no
     longer hid the widest low pulses (a false code of 8.4 ns at tt), and every corner kept code
     5, where tt and ss kept 4.
   * function 2 LSB at ss_hot and 5 LSB at ss_cold, against 1. The staircase runs at trim code 8,
     which now reads 53 to 55 ns at the ss trim condition against 17 to 19 ns, and a step no longer
     settles within its 100 ns plateau.
   * step_out_of_path 0 at tt, ss_hot and ss_cold and 2.9 ns at ff_cold, against 12.0, 15.5, 0
     and 1.6 ns; inl as before.

   A trim in which code 8 is at least code 7 puts at least 34 ns at code 8 at the ss trim
   condition (code 7 on the present slice), twice the present code 8. Both attempts, at about 45
   to 55 ns, missed the staircase at the slow corners. The staircase, pd and network benches run
   at code 8, which no corner's search keeps; the fast bench runs at code 4, the code that tt
   trims to.

   Attempt 3, left out (commits 58931fd and bd370c5, reverted in the next): a step just over 1.
   On the present layout a scratch staircase at trim 7 (34.1 ns rising and 41.7 ns falling at the
   ss trim condition) still read every plateau within 1 LSB at ss_cold and ss_hot; its latest
   code change came 91.8 ns into a 100 ns plateau at ss_cold, 2.7 ns before the bench reads it,
   against 62.3 ns at code 8. So code 8 was sized just over code 7 at the ff process, where the
   step is smallest:

   * capacitors of 20 x 11.7 um (352 fF, rising) and 20 x 17.3 um (521 fF, falling), each lower
     plate tied to its ramp by a 0.5 um p switch while trim 3 is low, in the same row, the layout
     generator otherwise unchanged (slice 78.44 by 169.43 um);
   * the larger plates cover the Metal4 columns that cross their row, and with both sinks at 11
     units the falling delays of codes 2 to 5 were 12 to 20 % longer than on the present layout
     (two scratch layouts), so the falling sink went to 13.5 units. That put them 0.6 to 4.7 %
     longer and the rising ones 0.5 to 9.6 % shorter (slice_trim at tt, ss_hot and ff_cold,
     ``signoff sim`` on the sources of 3466efc and 58931fd);
   * slice_trim ran at 8,000 points, as code 15 at the ss process stopped with a time step too
     small at 4,000, and the trimmed bench's runs at ff_cold at 0.05 ns, as the first piece of
     that corner's period stopped at 0.82 us at 0.1 ns (trim 4, CI run of 58931fd, stopped there).

   The CI run of bd370c5, stopped after its spec stage (86 minutes), read:

   * trim_monotonic met: 1.097 at tt, 1.179 at ss_hot and ss_cold, 1.013 at ff_cold, each the
     step from code 7 to 8; function within 1 LSB at every corner, as before, the staircase's
     latest change at ss_cold 89.6 ns into a plateau;
   * every corner's search kept code 4 (first clean code 3), where ff_cold kept 5;
   * cleanup_delay 1.12 at tt, 1.00 at ss_hot, 1.38 at ss_cold and 1.05 at ff_cold, against at
     least 1.2 and 1.43, 1.23, 1.75 and 1.89 before. At tt every bit's rising delay read 10.6 ns
     and its falling delay 13.9 ns; a bit's median over its edges lands on one or the other, or
     between, by how many of each its pieces hold (bit 1 of the first piece: nine rising, eight
     falling), and the smallest median over the bits was a rising one. Before, it read 13.6 ns,
     a falling one (see The cleanup delay reads one edge);
   * step_settle 81.8 ns at ss_hot and 86.1 ns at ss_cold (80.7 and 80.9), step_out_of_path 12.0,
     15.4, 0 and 11.9 ns (12.0, 15.5, 0 and 1.6: ff_cold now keeps the shorter code 4),
     ramp_1us_update 35.9, 59.2, 72.5 and 34.5 ns (48.5, 64.6, 72.6 and 47.3); inl, dnl and
     missing_codes as before.

   cleanup_delay, a row that held, was missed at three corners, so the change was left out. A
   trim 3 step just over 1 holds the staircase, so the bound that the staircase puts on code 8
   is not what stops the fix; the rows that the first clean code and the edge that each bit's
   median reads move are. Three attempts are recorded; trim_monotonic stays pending.

The cleanup delay reads one edge (open)
   cleanup_delay takes each bit's median G to GD delay over the edges of a triangle period and
   the smallest of these over the six bits. The rising and falling delays of a bit differ by about
   a quarter (10.9 and 13.7 ns at code 4 and tt on the present slice, slice_trim), and a Gray bit's
   edges alternate, so its median lands on its rising delay, its falling delay or their mean by
   whether its pieces hold one edge more of one kind. On the present design it reads 13.6 ns at tt
   (CI run of bbfd5b0), the falling delay; with the rising delay, 10.9 ns, the row would read about
   1.15 there. The other corners were not taken apart by edge. In attempt 3 above, which moved
   each edge by a few percent, it read a rising delay. The row is met as measured, and the
   measurement is not changed here.

Steps slower with the extracted slice (open)
   With the slice extracted in all six positions, the worst step of the step set takes 83.9 ns at
   ss_hot and 83.5 ns at ss_cold against 80 (trimmed bench, ``signoff sim`` at each corner on the
   layout of commit ef33dbb), where the schematic took 75.8 and 77.9 ns (CI run of 49fec08). At
   tt it takes 69.4 ns against 64. The first extracted layout gave 88.8 ns at ss_hot and 90.6 ns
   at ss_cold. The slice's wiring loads every stage of the six-stage ripple: the largest inter-bit
   delay at tt went from 8.0 ns on the schematic to 9.5 ns, and at the trim condition of the ss
   process (27 C, 1.2 V) it read 12.1 ns on the first layout and 11.0 ns on the present one. Three layout attempts are recorded above
   (faced rows, the mirror pair beside the decision pair, ports on their own tracks), and a fourth
   was dropped. What is left is in the comparator itself, whose delay is over its budget on the
   schematic already (comparator speed, pending).

   The same wiring moved the trim. Every corner's search now keeps code 4 (first clean code 3), or
   5 at the ff process, where the schematic kept 8 and 9: the ramp nodes carry 11.1 and 15.7 fF of wiring where
   the schematic estimated 1 fF, beside about 11 fF of their own, so the codes without the trim
   capacitor got slower. The delay at the kept code falls to 0.92 of its trim-condition value at ss_hot while the
   largest inter-bit delay rises 1.09 times, so cleanup_delay at ss_hot reads 1.23 against 1.2, and
   it read 1.16 on the first layout, whose search landed on a code with less margin (delay
   tracking, pending).

   Codes off the path on the steps that end 0.25 LSB past a carry then showed at tt and ss_hot too,
   13.5 to 19.8 ns long (0 to 30.75 shows 31, 63 to 33.25 shows 32, 63 to 21.25 shows 20, and 0
   to 42.75 shows 43 at ss_hot), and none at ss_cold: the last stage outlasted the cleanup delay
   and the quiet time at more corners. Since the quiet time was removed they show at every corner
   (Common hold, The hold hid glitches from the trim search).

Block benches at the crossings of the ranges
--------------------------------------------

The block benches and the hysteresis bench were run once at the four crossings that the main
corners do not reach, with `make crossings` on the circuits of commit 4350b72 (schematic). Each
corner takes the process and resistor corner shown, and the figures beside them are those of `make
blocks` at the main corners on the same circuits (the hysteresis bench's from the whole CI run of
commit 4350b72).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - ss, wcs, 1.32 V, -40 C
     - ff, bcs, 1.08 V, 125 C
     - ss, bcs, 1.08 V, 125 C
     - ff, wcs, 1.32 V, -40 C
     - main corners
   * - comparator delay at 1 LSB (ns)
     - 5.9
     - 5.6
     - 6.0
     - 5.6
     - 5.1 to 6.4
   * - comparator delay at 0.25 LSB (ns)
     - 11.8
     - 11.0
     - 13.1
     - 11.1
     - 9.9 to 14.7
   * - comparator delay after overload (ns)
     - 11.1
     - 10.2
     - 10.6
     - 10.2
     - 9.1 to 11.6
   * - comparator hysteresis at VIN (mV)
     - 2.62
     - 2.09
     - 1.67
     - 2.84
     - 2.03 to 2.43
   * - comparator systematic offset (mV)
     - 0.12
     - 0.05
     - 0.00
     - 0.17
     - 0.00 to 0.16
   * - hysteresis bench, six comparators (mV)
     - 2.97 to 3.20
     - 2.36 to 2.65
     - 2.05 to 2.29
     - 3.10 to 3.32
     - 2.50 to 2.94
   * - delay adjacent ratio, codes 2 to 13
     - 1.32 to 1.45
     - 1.22 to 1.55
     - 1.23 to 1.38
     - 1.28 to 1.46
     - 1.26 to 1.44
   * - delay at code 8, rise (ns)
     - 15.3
     - 7.1
     - 11.2
     - 10.0
     - 8.4 to 17.3
   * - hold quiet time (ns)
     - 10.3
     - 6.7
     - 8.0
     - 9.0
     - 6.4 to 11.6
   * - hold release limit (ns)
     - 91
     - 56
     - 63
     - 81
     - 55 to 97
   * - network time constant, largest (ns)
     - 2.28
     - 1.70
     - 1.67
     - 2.26
     - 1.76 to 2.27
   * - network overshoot after a carry (mV)
     - 20.7
     - 1.4
     - 1.4
     - 15.4
     - 2.2 to 19.7

Every block worked at every crossing. Two cases are listed here and not mended. At fast
transistors, 125 C and 1.08 V the delay's adjacent ratios spread to 1.22 to 1.55 and its code 8
shrinks to 7.1 ns while the comparator takes 5.6 ns at 1 LSB, so that is where the cleanup delay
has the least margin over the inter-bit delay (see "The delay shrinks when the comparators slow
down"). At slow transistors with fast passives, 125 C, the comparator bench reads a hysteresis of
1.67 mV at VIN, against the specification's 2 mV, and the hysteresis bench of the row reads 2.05
to 2.29 mV over the six comparators: the row holds there by 0.05 mV. The hold bench counts two or
three triangle codes after which the hold stays asserted at three of the crossings, as it does at
tt, because its stimulus follows each code with its delayed copy 24 ns later, the longest trimmed
delay that the timing budget allows, and 24 ns plus the quiet time exceeded the 31 ns code. The converter has not been run at the
crossings.

Simulation set-up
-----------------

Transients that stop with "timestep too small"
   The kit's PSP models are compiled (OSDI), and ngspice evaluates them at the last Newton iterate
   with none of the state prediction that its own devices make on a retried step, while the
   transient loop cuts the step without restoring the last accepted solution. Once the first
   attempt at a step diverges, every retry starts from the diverged point. The first attempt
   diverges where a long step lands at the start of a comparator flip. On the rising half of the
   200 kHz triangle at tt (1.6 us, design of commit 0985cb5) the old setting (gear, reltol 1e-4,
   0.5 ns) stopped at 1.50 us; a 1 ns or a 0.5 ns maximum step with reltol 1e-3, abstol 1e-10 and
   vntol 1e-5 stopped at 0.37 and 1.27 us; 0.3 ns and 0.2 ns ran through, as did 0.1 ns with reltol
   1e-3 (`make settings`, which prints where each setting stops). The whole converter now runs with
   gear, reltol 1e-3, abstol 1e-10, vntol 1e-5 and a 0.2 ns maximum step, the cheapest setting that
   ran through (270 CPU s for 1.6 us). The threshold-setting part runs with 0.5 ns.

The operating point fails away from the low end
   It is NaN with the input held mid-range and also at the top end. Every run starts at the low
   end, and the falling half of the triangle first steps to the top and settles there.

The benches did not fit CI
   The whole converter costs about 170 CPU s per simulated microsecond with the setting above. The
   ramp, the hysteresis sweeps and the mismatch samples run on the threshold-setting part alone
   (network, bias tree, comparators, cleanup gates as loads), at about 50 CPU s per microsecond.
   The kit flip-flops on D were replaced by the eight devices of their D-pin input stage. The
   trim search runs one code at a time away from the trim condition and times the kept code on a
   600 ns window there.

CI ran past its two hours
   With every trimmed run at a 0.1 ns step (about 330 to 410 CPU s per microsecond with the KLU
   solver, 450 s without), the CI of commit 20bc99f did not finish within the 7,200 s that a
   landing allows. Each slow and fast corner ran its trim search, then its whole 5.3 us period,
   then the step set, one after the other. The trimmed bench now runs each period and the step
   set as two pieces side by side (``rotac/converter.py``), and in the search the second piece
   starts only once the first has passed the carry to 32. Away from the trim condition the
   corner's runs of the next code start as soon as a search code passes that carry, because a
   code that passes it is nearly always the first clean code.
   The staircase, pd and fast decks run with KLU too. On ``signoff sim`` of those benches at every
   corner they read the same codes, wake-up times and currents as with the default solver to four
   digits or better. The model bench keeps the default solver, because KLU does not run .noise.
   The first pieces did not read the whole period's cleanup delay. A delay line's first edge after
   the operating point takes about 15 ns at code 4 and tt, against 10.9 (rising) and 13.6 ns
   (falling) later, and the falling delays after it come back over some 300 ns. A piece that
   started settled at the top end took such edges into its window, and because each bit's median
   sits between the rising and the falling population, bit 4 read 15.07 ns against 13.66 ns. A
   later piece now first steps to code 42, where every Gray bit is high, and back to its own start.
   With 200 ns from that step to the piece's start, four pieces at tt and trim 4 read 13.596 ns
   against 13.598 ns over the whole period of the CI run of ed36ef3, a largest inter-bit delay of
   9.501 against 9.497 ns, a longest false code of 0.120 against 0.117 ns and every transition
   within 18 uV. With 170 ns (``signoff sim`` of commit fd8e809) the first falling delays of bit 0
   in each later piece read 13.48 to 13.55 ns, and the period's cleanup delay 13.48 ns, so the
   piece now waits 250 ns. The two pieces of the present bench read 13.594 ns, 9.495 ns and
   0.112 ns at tt and trim 4, with every transition within 3 uV (a scratch run of the period
   alone on the sources of the commit that made them two), in 1,230 s wall.

Step levels placed by a false code
   The step levels came from the first time the raw code reached each code, and the period starts
   with a step to code 30, so every transition below 31 was read at that step, and the lower bit
   that answers late read each transition a code early. The raw code's false codes are now taken
   out first, and transitions are read only where the source moves the same way.

Transition 31 passed while the converter settled
   With the transfer moved by the second attempt on code 63 (Common hold), the falling half of the
   ss_hot triangle left code 31 at 30.06 LSB, so its rising transition sits just below the start at
   30.5 LSB: the raw code reached 31 while the converter settled, and the period's last rise, which
   ended at 30.5 LSB, never crossed it again. The trimmed bench could then not place its steps
   beside transition 31 and printed no figure at ss_hot (trimmed bench at commit 7118cd7,
   `signoff sim`). The period now runs on to the centre of code 31.

A run stopped by "timestep too small" at ff_cold
   The corner's triangle period at ff_cold stopped at 2.6 us even with the setting above. Every
   whole-converter run of the trimmed bench and of the main job is now repeated at a 0.1 ns and
   then a 0.05 ns maximum step where it stops this way, which ran it through. The repeat costs
   CPU time, so the trimmed bench is given 90 minutes. The sign-off still counts a bench that
   printed a stop as a run that gave no value (whole CI run at commit 49e3cfe), so a repeat only
   gives figures to read. The runs at the fast corner itself now start at a 0.1 ns maximum step,
   at which that period ran through; the trim search there, at 1.2 V and 27 C, kept 0.2 ns until the
   stop described under "A refused halt hid a time step too small".
   With the comparator of commit 7118cd7 the ss_cold period stopped the same way at 1.26 us
   (trim 8, "trouble with node vref") and ran through at 0.1 ns, and the sign-off gave no value at
   ss_cold (trimmed bench at commit 8a4818b, `signoff sim`), so the runs of both cold corners now
   start at 0.1 ns.
   With the period in two pieces and the KLU solver, the later piece of the ff_cold period (trim 5)
   stopped at 1.70 us at 0.1 ns, again with trouble at node vref (whole CI run of commit 97c3cc3),
   while every other trimmed run of that CI ran through. That piece now starts at 0.05 ns, the
   deck of the repeat.

The pd bench stopped at ff_cold
   With the comparator's power-down clamps, the pd bench at ff_cold stopped with a time step too
   small at 30 ns, where the converter first settles on code 21 (``signoff sim signoff/rotac.toml
   pd`` on the sources of commit 67c59d9). The deck now reads the temperature from an operating
   point and runs the cold corners at a 0.1 ns maximum step, as the trimmed bench does; ff_cold then
   ran through (about 290 CPU s a run against 210 s at 0.2 ns).

A refused halt hid a time step too small
   In the whole CI run of commit 0d36ecd the trim search at the ff process stopped the bench: trim 7
   stopped with a time step too small at 0.82 us, and in the same poll the early stop saw the
   diverged end of the run as a false code and asked ngspice to halt, which it refused with
   "Couldn't stop ngspice" because the run had already ended. That line came first in the log, so
   the bench did not repeat the run at a shorter step and printed no figure at ff_cold. The runner
   now drops the refusal after a halt it asked for and reports a time step too small first
   (tests/test_ngspice.py). In the next whole CI run (commit 49fec08) the ff search's trim 8 stopped
   with a time step too small at 3.45 us and ran through at 0.1 ns, but the sign-off counts a bench
   that printed a stop as one without figures, so ff_cold again had no value. The trim search at
   the ff process now starts at 0.1 ns, as the cold corners' own runs do; that change has not been
   through a whole CI run.

CI ran past its two hours again
   The CI of commit 0496fa5 did not finish within the 7,200 s that a landing allows. The runs that
   had stopped with a time step too small at 0.1 ns ran at 0.05 ns, which costs 2.4 times the CPU
   time (a scratch run of the tt step set at both steps). The runs at 0.05 ns (the tt search's later pieces, the whole ff search and the
   ff_cold period's later piece) now run at 0.1 ns with trtol=3 in place of 7. Their eleven decks,
   taken from the CI run of d14e7b3, ran through that way in scratch runs, where the same decks at
   0.1 ns with a 10 GOhm shunt from every node stopped twice (ff search trim 4 at 1.02 us, tt search
   trim 4 at 2.82 us), and gmin=1e-10 or itl4=30 still stopped the tt search at 185 ns. Each corner
   still runs its own trim search, so that no bench reads another's files. The corner's ramp and
   the kept code's run at the trim condition no longer start during the search, so a code that fails late wastes
   only its period. These changes have not been through a whole CI run.

The hysteresis sweeps missed transitions that moved
   At the slow corners the transitions near mid-scale move by up to 14 mV and at ff_cold by 8 mV,
   out of a window of 8 mV either side. The window is now 20 mV below to 14 mV above, and the trip
   is read where the code crosses the transition, with the carry's false codes taken out, because
   a bit's own edge could not be told from the neighbouring transitions' edges in a wider window.

DC sweeps failed at the comparator's fold
   A hysteresis sweep that started on the high side of a transition found no operating point,
   and a single DC sweep up and back down failed to converge where the comparator's positive
   feedback folds its transfer. The hysteresis bench is a transient that sweeps each transition
   up and down at 80 and 160 uV/ns and takes the trip points back to zero rate.

Measurement code
----------------

Nine planted bugs against the tests
   Each patch under tests/mutations is applied to a copy of the measurement code and the tests are
   run there, by `make mutations` and by the test suite itself. Six of them are changes that passed
   every test of the first version (the last two because the tests matched the printed line as a
   substring); the other three are the weak spots fixed here. The longest within-bit delay still
   passed until its own test was added. Every one is caught now (`make mutations`):

   .. list-table::
      :header-rows: 1

      * - Planted bug
        - First test that fails on it
      * - DNL as the largest narrowing only
        - test_linearity.py::test_a_wide_code_sets_the_dnl_when_it_is_the_worst
      * - INL without its absolute value
        - test_linearity.py::test_endpoint_inl_of_a_negative_bow
      * - smallest inter-bit delay in place of the largest
        - test_converter.py::test_measured_triangle_takes_the_largest_interbit_and_the_shortest_cleanup
      * - longest G-to-GD delay of a bit in place of its median
        - test_timing.py::test_cleanup_delay_of_a_bit_is_its_median
      * - wake-up time ten times too long
        - test_post.py::test_power_down_current_and_wake_up
      * - 0.4 ns added to the false code of the fast triangle
        - test_post.py::test_fast_triangle_counts_missing_codes
      * - longest bit's cleanup delay in place of the shortest
        - test_converter.py::test_measured_triangle_takes_the_largest_interbit_and_the_shortest_cleanup
      * - a lower bit that moves first gives no inter-bit delay
        - test_timing.py::test_interbit_delay_where_the_lower_bit_moves_first
      * - the split at a turn always after the first extreme code
        - test_timing.py::test_a_short_false_top_code_before_the_true_one_is_found

Model
-----

The noise term set the worst inter-bit delay
   At ss_hot the model's worst inter-bit delay on the triangle read 11.71 ns against the
   transistors' 9.36 ns, 25.03 % apart, where the other bit 1 edges of the model lay at 9.7 to
   10.3 ns. The worst of some sixty edges was a falling edge of bit 0 whose small overdrive met a
   noise excursion. ngspice runs the transistors without noise in a transient, so the two were not
   compared on the same terms. The model bench now compares the model with its noise term off
   (8.97 ns at ss_hot, 4.2 % from the transistors) and prints the figure with noise beside it as
   interbit_noise_ns.

The noise deck's operating point failed at ss_cold
   benches/noise.sp found the comparator's threshold by sweeping the source up and then down. At
   ss_cold the down sweep's operating point at the top of the range (0.5177 V) failed in gmin and
   source stepping, and the model bench stopped. The model bench now passes the trip midpoint that
   its own comparator run measured, and the deck searches only where no threshold is given.

A comparator fault that the model could not fit
   The first circuit fault for the model drew the comparator's two source resistors 14 um long
   instead of 1.4 um. The hysteresis bench caught it (about 24 mV at tt), but the model bench
   stopped: with a hysteresis over half an LSB the steps to 0.25 LSB past the trip centre never
   trip, so the comparator's dynamics could not be fitted. A fault that only crashes the model moves
   none of its figures, so it was replaced by the swapped digits of a threshold divider resistor
   (tests/faults/network2_threshold_resistor.patch). Under it the ramp bench reads a DNL of
   1.32 LSB at tt. On the model bench at tt the model's own DNL on its slow ramp reads 1.15 LSB
   (0.09 to 0.12 LSB without the fault at ss_hot and ff_cold), the transistors' worst inter-bit
   delay moves from 7.79 to 10.35 ns and the model's to 10.80 ns, 4.4 % apart, and then the
   model's trim search finds no clean code and the bench stops.

The delay bench stops at ff_cold
   `signoff sim signoff/rotac.toml delay --corner ff_cold` on the sources of 07213b6 stopped with a
   time step too small in its glitch test at code 15, after all sixteen code sweeps had finished,
   and a repeat stopped at the same point. The model's slimmer delay deck (model/decks/delay_codes.sp)
   has no glitch test and runs through. Not mended; the delay bench is in `make blocks` only.

Code 7's rise and fall split depends on the time step
   In model/decks/delay_codes.sp the rise and fall delay of trim code 7 read 6.74/8.12, 6.96/8.21 and
   7.01/8.01 ns at a maximum step of 1/40, 1/200 and 1/1000 of the nominal delay, where the delay
   bench, whose glitch source adds breakpoints, reads 7.16/7.66 ns. Every other code agrees within
   0.1 %, and the model takes the mean of rise and fall, which scatters by about 2 %.
