Design review
=============

The plan was reviewed before design work by reading and arithmetic (R1 to R10), read again
after the first circuit (R11 to R20), checked against the first circuit in simulation (R21), and
reviewed again from the landed circuits before the slice is drawn (R22 to R32).
Each row gives the failing case, its severity, the fix that the design carries and the test or
run that covers it, with that run's result. Figures are from the schematic. "CI" is the whole
`signoff run signoff/rotac.toml` recorded in the README; a bench named alone was run with
`signoff sim` at the corners given (`make blocks` for the block benches).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Binary-weighted legs make the network nodes hundreds of times too slow, so codes go missing on the slow ramp.
     - Serious
     - R-2R ladder in every network, Thevenin 14.2 kOhm, rppd 0.5 and 1 um wide.
     - network bench (`make blocks` on the sources of 4350b72): the largest time constant is 1.82 ns at tt, 2.05 at ss_hot, 2.27 at ss_cold and 1.76 at ff_cold, against 1.5 ns at ss_hot, and the six spread by 7 to 25 % (open). missing_codes on the ramp: 0 at every corner.
   * - R2
     - The step ripple is a chain of six network crossings and decisions, so a step takes too long.
     - Serious
     - Fast networks and comparators, the whole step set in the trimmed bench.
     - step_settle on the schematic in the CI run of 49fec08: 75.8 ns at ss_hot and 77.9 ns at ss_cold, met after the third attempt (a shorter quiet time, R24); 64 ns at tt. With the extracted slice and the hold released on agreement (R33), CI run of 3a6f895: 80.04 ns at ss_hot, not met (pending), 79.2 ns at ss_cold and 66.6 ns at tt; the slice's wiring slows every ripple stage. With the present hold (R34), CI run of bbfd5b0: 80.7 ns at ss_hot and 80.9 ns at ss_cold, not met (pending), 67.2 ns at tt. The comparator is slower than its budget (R20).
   * - R3
     - First clean code plus one with a DAC that is linear in current gives too little margin over the largest inter-bit delay.
     - Serious
     - A multiplicative trim DAC: three bits scale the ramp current and one adds a capacitor.
     - slice_trim on the drawn slice: code 8 falls to 0.41 to 0.46 of code 7 at the tt, ss and ff processes, against 1.35 to 1.4 (R35, open). cleanup_delay in the CI run of 4350b72: 1.44 at tt, 1.42 at ss_hot, 1.89 at ss_cold, 1.66 at ff_cold, met. The model's landing-code prediction (``make model-yield`` on the parameters fitted on the sources of 3a6f895): the part without mismatch first runs clean at code 7 at the tt and ss processes and 8 at ff, and over 1,000 mismatched parts the first clean codes land from 5 to 10, with most parts at 8 and 9 (``doc/model.rst``).
   * - R4
     - A starved delay does not track the comparators' inter-bit delay over temperature.
     - Serious
     - None that works yet: the ramp current comes from the bias tree, the trip is a PMOS threshold.
     - delay bench: at a fixed code the delay at ss_hot is 0.80 to 1.03 of its trim-condition value, the wrong way. cleanup_delay at every corner in the CI run of 4350b72: 1.44 at tt, 1.42 at ss_hot, 1.89 at ss_cold, 1.66 at ff_cold, met; the ratio still falls from the trim condition to ss_hot, from 1.67 to 1.42 (delay_tracking pending). With the extracted slice (CI run of 3a6f895) it falls from 1.45 to 1.22 at ss_hot, 0.02 above the limit. Open.
   * - R5
     - Hysteresis set by the thermal voltage falls under 2 mV cold.
     - Serious
     - Hysteresis is a steered 2 uA times a 220 Ohm rppd source resistor; balance legs hold the pin.
     - hysteresis in the CI run of 4350b72, through the 1 kOhm source, two sweep rates taken to zero rate: 2.5 to 2.9 mV over the six comparators at every corner, met.
   * - R6
     - A C-element fed by a plain delayed copy is not an inertial filter; a glitch one delay after an edge passes.
     - Serious
     - Inertial delay with two ramps that restart on every edge and a latch.
     - delay bench: glitches of 0.5 and 0.9 of the delay, alone and 1.0 and 1.1 delays after an edge, are rejected at codes 8 and 15 at every corner; at code 0 two to four pass. triangle_codes and false_codes in the CI run of 4350b72: no missing code at any corner, false codes of at most 0.16 ns.
   * - R7
     - Independent delays release Gray bits in a mismatched order on a step, showing codes outside the input's path.
     - Serious
     - A common hold freezes every cleaned bit while any Gray bit differs from its delayed copy.
     - project row step_out_of_path in the CI run of 4350b72: 0 at tt, ss_hot and ff_cold, 29.8 ns at ss_cold (pending). With the extracted slice and no quiet time (CI run of 3a6f895): 15.1 ns at tt, 19.8 at ss_hot, 17.1 at ss_cold, 12.9 at ff_cold. With the present hold (R34, CI run of bbfd5b0): 12.0 ns at tt, 15.5 at ss_hot, 0 at ss_cold, 1.6 at ff_cold (pending).
   * - R8
     - VF of 0.35 V needs a negative offset leg for bit 0.
     - Minor
     - VF = 0.360 V (0.45 VREF).
     - hysteresis bench prints tail_headroom_mv: 243 mV at ss_cold, 352 at ss_hot, 443 at tt, 571 at ff_cold.
   * - R9
     - The verification plan does not fit CI at the estimated simulation rate.
     - Serious
     - Ramp, hysteresis and mismatch on the threshold-setting part; trim search one code at a time away from the trim condition; D-pin input stages as the output loads.
     - As R19. Open (ci_time pending).
   * - R10
     - The networks load the 1 kOhm source by about 12 % of gain, and rppd spreads over corners, so the transitions move.
     - Margin
     - Load folded into the weights at typical, pivoted near mid-scale. Re-centring the gain (input legs 1.5 % shorter) was tried and reverted: it moved the tt and ss_hot staircase out of the function rows (design notes, attempt 1). The comparator's systematic offset now holds within 0.2 mV over corners (0.00 to 0.16 mV, `make blocks` on the sources of 4350b72), and VF is 1.42 mV lower to keep the tt transitions in place (attempt 2, commit 7118cd7).
     - Ramp bench in the CI run of 4350b72: last transition 62.55 LSB at tt, 61.75 at ss_hot, 61.97 at ss_cold, 63.37 at ff_cold, a spread of 1.6 LSB against the 0.5 LSB that the accuracy budget allows (2.4 LSB before the comparator's offset held over corners); every code shows on the triangle at every corner (triangle_codes met). Open (end_transitions pending).
   * - R11
     - A change of input while the hold is released mixes old and new Gray bits (a step to just below 48 that keeps rising shows 63).
     - Serious
     - Each cleaned bit is a transparent latch of its delayed copy, open while the hold is low.
     - trimmed bench: the step to 47.75 LSB that keeps rising at the triangle's slope, rising_step_ahead_ns 0 ns at tt, ss_hot and ss_cold.
   * - R12
     - The common hold freezes the output through a fast ramp.
     - Serious
     - A release limit: past it the hold drops whenever a bit differs, until all agree.
     - hold bench: the limit is 71 ns at tt, 91 at ss_hot, 97 at ss_cold, 55 at ff_cold. Project rows ramp_1us_update and ramp_1us_path in the CI run of 4350b72: longest code 63.6 to 69.6 ns and codes off the path of at most 0.14 ns at every corner, met.
   * - R13
     - After a step the last decision can outlast the cleanup delay, and a code outside the path is shown.
     - Serious
     - A quiet time after agreement (R17), armed after a rest and started once per hold (R34).
     - As R7. Not met.
   * - R14
     - With the budgeted offsets many parts lose a narrow code on the 200 kHz triangle.
     - Serious
     - None yet. The trim-yield sweep on the model measures it (``doc/model.rst``).
     - Not met. The model's trim-yield sweep over 1,000 fixed-seed parts on the parameters fitted on the sources of c941e16 (``make model-yield``): 28.8 % of parts clean after trim at tt, 30.7 % at ss_hot, 5.8 % at ss_cold and 29.4 % at ff_cold, with the comparator_dc offset sigma of 1.44 mV; 57.8, 55.3, 15.9 and 60.2 % with the Monte Carlo sigma of 0.96 mV. Narrow codes from the comparator offsets are the cause (R20, R23), and they must outlast the hold's quiet time too (R34), and ss_cold loses most because the delay grows more than the codes from the trim condition (delay_tracking).
   * - R15
     - A binary current DAC cannot give delay steps of 1.4 at the landing codes.
     - Serious
     - The multiplicative DAC of R3.
     - As R3.
   * - R16
     - A ratio of 1.3 a code with 10 % tracking gives 1.17, not 1.2.
     - Serious
     - Ratio 1.35 to 1.4 a code.
     - As R3. The tracking part of this finding is open (R4).
   * - R17
     - The hold opens inside a step's last stage: 0 to 30.75 shows 31.
     - Serious
     - A quiet time after agreement covers the late edge: 3.8 to 5.5 ns at tt, ss_hot and ss_cold, 2.7 ns at ff_cold (hold bench on the sources of bbfd5b0), armed after a rest and started once per hold (R34). A quiet time from every G edge would need an edge detector on every Gray bit, and has no room on the triangle (R28).
     - hold bench on the sources of bbfd5b0: the step case, whose bits agree for 0.2 ns between its first ripple stages, does not release before its late G0 edge, and releases 0.39 to 0.95 ns after that edge's copy, at every corner. step_out_of_path as R7.
   * - R18
     - A 70 ns release limit has about 6 % margin over ripple plus delay.
     - Serious
     - The limit is an rppd and MIM ramp that tracks the networks, set between the slowest step at tt and a 100 ns update at ss_cold; it does not follow the trim code.
     - hold bench as R12; step_out_of_path and ramp_1us_update in the CI run of 4350b72: 0 at tt, ss_hot and ff_cold, 29.8 ns at ss_cold (pending); longest code 63.6 to 69.6 ns and codes off the path of at most 0.14 ns at every corner, met.
   * - R19
     - CI exceeds 4 CPU hours.
     - Serious
     - Staircase centres of 100 ns, two trim codes at a time only at the trim condition, each period and the step set in two pieces side by side, the corner's runs started during the search, the KLU solver, D-pin loads, a 30-transistor delay. Each corner runs its own trim search; the runs that stopped at 0.1 ns use trtol=3 in place of a 0.05 ns step.
     - CI time in the README: 30742 CPU s and 4813 s wall on 8 cores for the run of 870d8a5 (24971 s and 3778 s for the same circuits in the run of bbfd5b0), which ended with SIGNOFF OPEN. Open (ci_time pending).
   * - R20
     - The offset and delay budgets of the comparator cannot both be met at 60 uA.
     - Serious
     - Offset sigma held at 0.2 LSB, delay worked on (preamplifier gain near 4).
     - comparator bench (`make blocks` on the sources of 4350b72): 6.4 ns at 1 LSB and 11.3 ns after overload at ss_hot against 5 and 6.5 ns, hysteresis 2.0 to 2.4 mV at VIN, systematic offset 0.00 to 0.16 mV at every corner; offset sigma 0.96 mV over ten fixed-seed samples at tt (`make comparator-samples`), within 1 mV, while the devices' shares add to 1.44 mV (open, comparator_speed pending). inl in the CI run of 4350b72: 0.47 to 0.90 LSB in four samples, 1.76 LSB in the fifth (pending, three attempts in the design notes). Inter-bit delay in the same run: 7.9 ns at tt, 9.5 at ss_hot and 9.3 at ss_cold, against 11 ns at ss_hot. Trim yield on the model (``make model-yield``, parameters fitted on the sources of 3a6f895): 46.0 % of parts clean after trim at tt, 49.3 % at ss_hot, 12.7 % at ss_cold and 38.4 % at ff_cold, in the datasheet (see R14).
   * - R21
     - After a carry the network node overshoots and the shared threshold sags, so bit 0 flips falsely and code 32 narrows.
     - Serious
     - A threshold divider for every comparator.
     - network bench (`make blocks` on the sources of 4350b72): the nodes pass their settled value by 2.2 to 19.7 mV and the thresholds move by 2.6 to 6.8 mV over the corners (open); with capacitors in place of the comparators 0.09 and 0.11 mV at tt (network_bare). dnl in the CI run of 4350b72: 0.32 to 0.40 LSB at every corner, met.
   * - R22
     - The specified decision stage cannot work behind one preamplifier of gain 3.9: the hysteresis window at the decision pair is 3 to 9 mV, so the cross-coupled ratio must sit within 5 % of unity, where it buys no speed and its mismatch spreads the hysteresis.
     - Serious
     - Two diode-loaded preamplifiers ahead of a decision stage with hysteresis steered under an rppd resistor, or the present comparator kept with three recorded attempts and the arithmetic.
     - Three attempts with the comparator bench at ss_hot, the third at every corner and over nine samples (``make comparator-candidate``, analog/comparator_decision.spice): at best 7.4 ns at 1 LSB and 15.0 ns after overload at ss_hot, and 3.1 mV of offset sigma at tt, because pure diode loads cap each preamplifier at a gain near 2.4. The present comparator is kept; comparator_topology stays pending with the arithmetic in the design notes.
   * - R23
     - Endpoint INL over five samples needs the comparator's offset sigma within 0.8 mV at its inputs; the fifth sample reads 1.76 LSB.
     - Serious
     - Offset sigma within 0.8 mV, the input pair grown first.
     - Not met. The present comparator reads 0.96 mV over ten fixed-seed samples at tt (``make comparator-samples`` on the sources of 4350b72) and its devices' shares add to 1.42 to 1.46 mV (comparator_dc on the sources of 74e2da1); the third decision-stage attempt with a 20 um2 pair reads 3.1 mV. inl stays pending with its best figure.
   * - R24
     - The quiet time is counted after agreement, so every step pays the cleanup delay and then the quiet time; the steps took 82.2 and 84.6 ns at ss_hot and ss_cold.
     - Serious
     - A shorter last stage, so the quiet time after agreement shrinks to a margin.
     - The last stage was not shortened (R22); the quiet time was cut from 10.9 to 4.6 ns at ss_hot (26 kOhm) as the third attempt on the steps. step_settle in the CI run of 49fec08: 75.8 ns at ss_hot and 77.9 ns at ss_cold, met (82.2 and 84.6 before); 64 ns at tt. With the extracted slice and no quiet time (R33, CI run of 3a6f895): 80.04 ns at ss_hot, not met (pending), and 79.2 ns at ss_cold; 80.7 and 80.9 ns on the present hold (R34, CI run of bbfd5b0).
   * - R25
     - After power-down, D showed code 63 for 28 to 74 ns before the input's code, and the pd bench dropped the codes off the path.
     - Serious
     - Every cleanup output held at 0 from power-down until a wake-up timer has run and the hold has opened, with the release limit masked.
     - pd bench at every corner, releases at codes 2 and 21 (``signoff sim signoff/rotac.toml pd``): D goes from 000000 to the input's code 194 to 231 ns after release; the project row pd_release_path holds the codes off the path to 0.5 ns and reads at most 0.004 ns (decoder skew as all six bits leave 0).
   * - R26
     - The comparator's mirror gate line floats in power-down, and the power-down current at 125 C is 3.8 uA at tt and 15.2 uA at ff_cold.
     - Margin
     - Every comparator node at a rail in power-down.
     - The mirror line is held at vdd, the full node high, fullb, the tail and the decision tail low. pd bench, current over the last 45 ns of a 1 us power-down entered from a running converter: 0.31 uA at tt, 0.11 uA at ss_cold, 2.8 uA at tt and 125 C, 0.84 uA at ss_hot, 9.8 uA at ff and 125 C. power_down is a stretch row and stays unmet at tt and ff at 125 C.
   * - R27
     - The decision pair's tail sits in triode at every corner while the notes recorded its headroom as fixed.
     - Minor
     - Headroom for the tail, or the comment and the notes made true.
     - The comment and the design notes now say that the tail works in triode at 80 to 175 mV (comparator_dc on the sources of 74e2da1); the 100 mV of headroom at ss_cold is not reached (comparator_speed pending).
   * - R28
     - A quiet time restarted by every G edge has almost no room on the triangle at ss_hot.
     - Serious
     - The quiet time stays after agreement and shrinks to a margin.
     - Kept after agreement (2.7 to 5.5 ns, hold bench on the sources of bbfd5b0) and skipped where the hold was released less than the rest time before (R34). After the triangle codes of the hold bench's stimulus the hold releases at every corner. triangle_codes in the CI run of bbfd5b0: 0 at every corner, false codes at most 0.16 ns.
   * - R29
     - Agreement plus a quiet time hides only codes shorter than about 24 ns, and the release limit then lets the wrong code through.
     - Serious
     - Latches held at 0 after release, release limit masked, until the wake-up timer has run and every G agrees with its GD.
     - As R25. The timer runs 1.66 to 1.82 times the comparators' settling at every corner (clear_margin_ns, 91 to 103 ns, pd bench).
   * - R30
     - A ratio-set hysteresis moves 1.5 to 1.7 times over temperature, beyond the 2.5 to 3.5 mV window.
     - Serious
     - Hysteresis from a current steered under an rppd resistance, with the cross-coupled pair for regeneration.
     - The present comparator steers 2 uA under an rppd source resistor of its input pair: hysteresis 2.03 to 2.43 mV at VIN on the comparator bench and 2.50 to 2.94 mV on the hysteresis bench of the CI run of 4350b72 (the row holds 2 to 6 mV). The decision-stage attempt steered its current inside the decision stage and read 2.61 to 3.43 mV.
   * - R31
     - A release limit that scales with the trimmed delay cannot meet both ends at ss_hot.
     - Medium
     - The limit timed by a copy of the delay cell at a fixed code, about 85 ns at ss_hot.
     - Not adopted. The delay cell spans 1.53 times between ss_hot and ss_cold at a fixed code (code 14: 80.4 and 126.9 ns, code 13: 59.1 and 90.4 ns, 39.8 ns at ff_cold; delay bench on the sources of 9781535), so no code meets the 100 ns update at ss_cold and the steps at ff_cold. The rppd and MIM limit stays: 72, 92, 98 and 56 ns (hold bench).
   * - R32
     - The supply table showed 550 uA; 90 uA comparators with the other blocks add to 730 uA.
     - Medium
     - Supply table from the measured figures.
     - supply_current in the CI run of 49fec08: 599 uA at tt, met; each comparator draws 83 uA at tt (comparator bench).
   * - R33
     - Trimmed on D alone, code 3 was kept (1.03 at tt, 0.91 at ss_hot): the quiet time hid glitches that passed the delay.
     - Serious
     - Quiet time removed; R34 restored it with a glitch that turns back opening the latches.
     - trimmed bench judging D, CI run of c941e16: codes 0 to 2 (tt and ss processes) and 0 to 3 (ff) stop on D with false codes of 2.8 to 6.9 ns, and 4, 4 and 5 are kept as before; cleanup_delay 1.43 at tt.
   * - R34
     - Released on agreement, a step's late decision showed 31 for 14.3 ns at ss_hot.
     - Serious
     - Quiet time after rests, once per hold; a returning glitch opens the latches.
     - step_out_of_path in the CI run of bbfd5b0: 12.0 ns at tt, 15.5 at ss_hot, 0 at ss_cold, 1.6 at ff_cold, each on a step that the 26 kOhm quiet time showed off its path too; the step to the centre of code 30 shows no code off its path at any corner.
   * - R35
     - Drawn, code 8 is shorter than code 7: trim 3 capacitor sized without ramp wiring.
     - Medium
     - Open: two larger-capacitor attempts slowed steps, and code 8 outlasted the staircase's plateaus; a third, with a step just over 1, held the staircase but cost cleanup_delay at tt, ss_hot and ff_cold.
     - trim_monotonic: code 8 at 0.41 to 0.46 of code 7 (pending).
   * - R36
     - The quiet time held code-centre steps past 80 ns at both slow corners.
     - Medium
     - Quiet time skipped where bit 0 alone differed last.
     - centre_step_settle, trimmed bench, CI run of d14e7b3: 78.2 ns (ss_hot), 77.6 (ss_cold).