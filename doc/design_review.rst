Design review
=============

The plan was reviewed before design work by reading and arithmetic, and a second reading of
the plan later added findings R11 to R15. Each row gives the failing case, its severity, the fix
carried by the design and the test or run that covers it, with that run's result so far.
Figures come from the schematic, at the corner named, in the runs listed in the README's table
of results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Binary-weighted legs make the network nodes hundreds of times too slow, so codes go missing on the slow ramp.
     - Serious
     - R-2R ladder in every network, Thevenin 14.2 kOhm, rppd 0.5 and 1 um wide.
     - network bench: VP time constants at tt 1.46 to 2.07 ns (t63 from the leg edge, comparator loads), spread 26 % against the plan's 20 %, the network bench runs under signoff sim only, because no locked row uses it; missing_codes, dnl and function_tt on the ramp and staircase, function_tt met (0 of 16 wrong) and function within 1 LSB at every corner; on the ramp only ss_hot gave figures (0 missing codes, DNL 0.61 LSB), the other corners stop in ngspice.
   * - R2
     - The step ripple is a chain of six network crossings and decisions; with slow nodes a step from 0 to 42.75 takes over 100 ns at ss_hot.
     - Serious
     - Fast networks and comparators, ripple budget 45 ns, the whole step set in the trimmed bench.
     - trimmed bench, step_settle at ss_hot and ss_cold, no figure yet: the trimmed bench reaches its 45-minute limit at both slow corners. The comparator is slower than its budget (6 ns at 3.5 mV at tt, 7 ns at ss_hot against 2.5 ns), see the design notes.
   * - R3
     - First clean code plus one with a linear current DAC gives too little margin over the largest inter-bit delay.
     - Serious
     - Adjacent delay ratio of 1.4 wanted over the landing codes.
     - The delay's binary DAC gives ratios of 1.16 to 1.45 between codes 9 and 14 at tt, only 13 to 14 reaches 1.4. The trimmed bench prints trim_code and trim_ratio, no figure yet: at tt every code up to 12 shows a false code of about 8.6 ns. Open.
   * - R4
     - A starved delay that scales with VDD does not track the comparators' inter-bit delay over temperature.
     - Serious
     - Delay swing set by an NMOS threshold, current from the comparators' mirror.
     - Delay at code 12 moves by -4 % (ss_hot) to +9 % (ss_cold) against its trim condition (block bench). cleanup_delay at every corner with the code trimmed at 27 C and 1.2 V, no figure yet.
   * - R5
     - Hysteresis set by the thermal voltage falls under 2 mV cold.
     - Serious
     - Hysteresis is a steered 2 uA times a 220 Ohm rppd source resistor; balance legs hold the pin.
     - hysteresis bench through the 1 kOhm source at every corner, 3.9 to 4.4 mV at tt (the sweep overstates it by about 0.8 mV); the other corners stop in ngspice. Comparator alone: 2.94 to 3.47 mV referred to VIN over the corners.
   * - R6
     - A C-element fed by a plain delayed copy is not an inertial filter; a glitch one delay after an edge passes.
     - Serious
     - Inertial delay with two ramps that restart on every edge and a latch.
     - Block bench: 0.5 T and 0.9 T glitches, alone and 1.0 T and 1.1 T after an edge, are rejected at codes 8, 12 and 15; at code 0 a 0.9 T glitch 1.1 T after an edge passes. triangle_codes and false_codes, no figure yet.
   * - R7
     - Independent delays release Gray bits in a mismatched order on a step, showing codes outside the input's path.
     - Serious
     - A common hold freezes every cleaned bit while any Gray bit differs from its delayed copy, and releases them together.
     - trimmed bench: out_of_path_codes and out_of_path_ns on the step set, no figure yet. Not yet a row (see R13).
   * - R8
     - VF of 0.35 V needs a negative offset leg for bit 0.
     - Minor
     - VF = 0.360 V (0.45 VREF).
     - hysteresis bench prints tail_headroom_mv, 441 mV at tt; ss_cold gave no figure (the comparator alone: 241 mV at ss_cold).
   * - R9
     - The verification plan does not fit CI at the estimated simulation rate.
     - Serious
     - Measured rate, trim search on the rising half stopped at the first false code, ramp at 100 ns a code.
     - About 300 CPU s per simulated microsecond at tt under full load; the whole CI run took 55 minutes on 8 cores, with the trimmed bench cut at 45 minutes. Not solved: the trimmed bench needs more.
   * - R10
     - The networks load the 1 kOhm source by about 12 % of gain, and rppd spreads over corners, so the end transitions move.
     - Margin
     - Load folded into the weights at typical, pivoted near mid-scale.
     - Network block bench: the last transition moves by -0.72 LSB (ss_hot), -0.53 (ss_cold) and +0.80 (ff_cold), against 0.5 LSB. triangle_codes and function at every corner, function met at every corner (at most 1 code off at the slow and fast corners); triangle_codes has no figure yet. Open.
   * - R11
     - A change of input while the hold is released mixes old and new Gray bits (a step to just below 48 that keeps rising shows 63).
     - Serious
     - Each cleaned bit is a transparent latch of the delayed copy GD, open while the hold is low; GD cannot change within a delay of a new edge, so a release is consistent.
     - Block chain bench (ramp, ripple and step with an overshoot) shows only codes of the input's path. No converter bench has a step followed by a ramp yet.
   * - R12
     - The common hold freezes the output through a moderately fast ramp (16 ns a code at ss_hot).
     - Serious
     - None yet.
     - Not built: a 1 us full-scale ramp at ss_hot with a lag limit is listed in signoff/pending.
   * - R13
     - After a step the last decision can outlast the cleanup delay, and a code outside the path is shown.
     - Serious
     - None yet.
     - trimmed bench prints out_of_path_ns on the step set; a 0.5 ns row at every corner is listed in signoff/pending.
   * - R14
     - With the budgeted offsets many parts lose a narrow code on the 200 kHz triangle.
     - Serious
     - None yet.
     - Not built: the triangle over fixed-seed mismatch needs the fitted model; listed in signoff/pending.
   * - R15
     - A binary current DAC cannot give delay steps of 1.4 at four or five landing codes.
     - Serious
     - None yet.
     - Confirmed by the block bench (R3). Open.
