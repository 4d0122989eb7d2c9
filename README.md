# ROTAC

ROTAC is a 6-bit clockless converter macro on IHP SG13G2 for a motor-control microcontroller.
It tracks a current-sense voltage and presents a glitch-free binary code at any instant, so a
timer or a protection path can latch D[5:0] whenever it likes. Six continuous-time comparators
resolve the bits in parallel (asynchronous parallel successive approximation), each behind its
own R-2R weighting network. False codes are eliminated by post-processing: the raw bits are
Gray-coded, each Gray bit passes a trimmed inertial delay that releases it only once the slowest
bit below has settled, a common hold releases all bits together after a step, and an
equal-depth decoder turns the cleaned Gray code back into binary.

The datasheet for placing the macro, with its plots, is `doc/datasheet.rst` (`make plots` remakes the plots).
The behavioural model, its fit and its sweeps are described in `doc/model.rst`.

```
            VREF ──┬─────────────────┬──────────────────────────┐
                   │ threshold VF    │ leg drivers, balance legs │
VIN ─1k─ pin ──────┼──► R-2R net k ◄─┘ (supplied from VREF)      │
          ▲        │      │ VP[k]          ▲ B[5..k+1]           │
          └ balance└─► VF ┤                │                     │
                          ▼                │                     │
                  ┌───── slice k (x6) ─────┴─────────────────────────────────┐
 IBIAS ─► bias ──►│ comparator ─B[k]─► XOR(B[k+1]) ─G[k]─► inertial delay(TRIM) ─GD[k]─► latch ─C[k]─┼─► decode ─► D[5:0]
 PD ─────► tree   └──────────────────────────────────────────────────────────┘      ▲
                                   G[5:0], GD[5:0], C[5:0] ─► common hold ─ hold ─────┘
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIN | input | 0.1 to 0.9 V through a 1 kOhm source, 12.5 mV a code |
| VREF | input | 0.8 V reference; feeds the networks, the leg drivers and the threshold divider |
| IBIAS | input | 10 uA into the pin |
| TRIM[3:0] | input | cleanup delay code, 0 is the shortest; set once at 27 C and 1.2 V |
| PD | input | high powers the macro down and drives D to 000000 |
| D[5:0] | output | code, each bit loaded by a standard-cell flip-flop |

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with its shared library, and the
project's sign-off command `signoff`, which judges every figure against the specification and is
installed on the build machine. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

Two commands do all the set-up they need on a fresh machine:

| Command | What it does |
|---|---|
| `make triangle` | the main job: draws and extracts the bit slice (`make layout`), then runs a 200 kHz full-scale triangle through the whole converter with the extracted slice at typical, trim code 4 (the code that the trim search keeps at tt), as four quarters side by side, each starting settled (about 4 to 5 minutes on 4 cores); prints every code that D showed, false codes marked, each with its length, and writes `build/triangle/triangle.png` |
| `make test` | the tests, as CI runs them (`.ci/run` calls it): the measurement code's pytest suite, `make layout`, the layout rule checks (`make rules`), then `signoff run signoff/slice.toml` and `signoff run signoff/rotac.toml`, whole |

While you work on one bench, `make bench BENCH=staircase CORNER=tt` runs it at one corner.
`make blocks` runs the block benches (comparator, comparator_dc, delay, hold, network) at every corner,
`make comparator-samples` the comparator bench over ten fixed-seed mismatch samples at tt,
`make mutations` the planted bugs of the measurement code, `make settings` the simulator
settings trial, and `make crossings` the block benches and the hysteresis bench at the crossings of
the ranges, whose figures are tabled in `doc/design_notes.rst`. `make steps CORNER=ss_hot TRIM=8`
runs a corner's triangle period and its step set at a fixed trim code, without the trim search
(about 20 minutes on two cores). `make comparator-candidate` runs the comparator with a decision
stage (`analog/comparator_decision.spice`, not used in the converter) through its benches at every
corner. `make logic` and `make flow` run the control logic's testbench and its OpenROAD flow, which
`doc/control_logic.rst` describes. `make layout` draws the slice and extracts it, `make slice` runs
`signoff run signoff/slice.toml`, the drawn slice's own sign-off, `make slice-bench CORNER=tt` runs
its bench at one corner on the extracted slice, `make trim-curve` runs the slice_trim bench at tt,
ss_hot and ff_cold and draws the datasheet's trim curve, and `make rules` checks the slice against two of the
kit's layout rules (see Layout rules). `make model CORNER=tt` runs the model bench at one corner,
`make model-corners` at every corner, and `make model-yield` and `make model-ramp` the model's
trim-yield and long-ramp sweeps on its fitted parameters (`doc/model.rst`).

## Results

The converter rows come from the whole `.ci/run` in a clean clone of commit bbfd5b0 (`signoff run
signoff/rotac.toml`, the benches that `make test` runs), recorded under CI time below. Since then
the hold skips its quiet time where bit 0 alone differed last (commit 427035f) and the step set
holds steps to the centres of codes 21 and 42 with the project row centre_step_settle; no whole CI
run of these has ended yet. In the CI run of d14e7b3, stopped before its ff_cold trimmed bench
ended, the trimmed bench at tt, ss_hot and ss_cold kept trim 4 as before and read: the slowest step
to a code centre 65.5, 78.2 and 77.6 ns, the slowest step 67.2, 80.8 and 79.9 ns (step_settle met
at ss_cold, still missed at ss_hot), codes off the path 12.0, 15.5 and 0 ns, cleanup_delay 1.43,
1.23 and 1.72, and the 1 us ramp's longest code 48.4, 64.7 and 72.5 ns. It ended with `SIGNOFF OPEN`: the rows step_settle, inl, step_out_of_path
and trim_monotonic are not met and stand in `signoff/pending`. None of this is a sign-off. The whole-converter benches
(staircase, trimmed, fast, pd) simulate the drawn slice, extracted, in all six positions, with the
networks, bias tree, hold and decoder from their schematics. Each of their runs' `cells.spice`
holds the slice as "extracted by the project", and the sign-off lists every other cell as
simulated from its netlist; its `values.csv` labels these rows "schematic", because the other
cells have no layout. The benches on the threshold-setting part (ramp, hysteresis) hold the
schematic comparators and cleanup gates, which have carried no estimated wire loads since the
slice was drawn.

| Row | Limit | Figure | Bench | Status |
|---|---|---|---|---|
| function_tt | 0 codes wrong | 0 of 16 (tt) | staircase | met |
| function | at most 1 LSB | 0 (tt, ff_cold), 1 (ss_hot, ss_cold) | staircase | met |
| missing_codes | 0 | 0 at every corner | ramp | met |
| dnl | at most 0.5 LSB | 0.33 (tt), 0.39 (ss_hot), 0.34 (ss_cold), 0.31 (ff_cold) | ramp | met |
| inl | at most 1 LSB, 5 samples at tt | 1.13, 0.88, 1.23, 0.98 and 1.05 | ramp | not met (pending) |
| hysteresis | 2 to 6 mV | 2.71 to 2.96 (tt), 2.53 to 2.75 (ss_hot), 2.72 to 2.94 (ss_cold), 2.68 to 2.98 (ff_cold) | hysteresis | met |
| slice_hysteresis | 2 to 6 mV | 4.43 (tt), 4.63 (ss_hot), 2.94 (ss_cold), 4.16 (ff_cold) | slice (`signoff/slice.toml`) | met |
| triangle_codes | 0 | 0 at every corner | trimmed | met |
| false_codes | at most 0.5 ns | 0.11 (tt), 0.16 (ss_hot), 0.15 (ss_cold), 0.07 (ff_cold) | trimmed | met |
| cleanup_delay | at least 1.2 | 1.43 (tt), 1.23 (ss_hot), 1.75 (ss_cold), 1.89 (ff_cold), the trim judged on D alone | trimmed | met at tt, ss_hot, ss_cold and ff_cold; not met at typical transistors, 1.08 V and 125 C |
| step_settle | at most 80 ns | 80.7 (ss_hot), 80.9 (ss_cold); 67.2 (tt), 60.9 (ff_cold) | trimmed | not met (pending) |
| supply_current | at most 750 uA | 578 uA from VDD (VREF and IBIAS under Supply current in the datasheet) (tt) | trimmed | met |
| logic_bench | 0 failures | 0 | logic | met |
| logic_reset | 0 unknown outputs | 0 | logic | met |
| route_violations | 0 | 0 | flow | met |
| slack_slow | at least 0 ns | 0.375 | flow | met |
| slack_fast | at least 0 ns | 0.095 | flow | met |
| power_down (stretch) | below 1 uA at 125 C | 2.89 (tt), 0.90 (ss_hot, ss_cold), 10.04 (ff_cold) | pd | printed only |
| triangle_500k (stretch) | 0 | 0 codes missing at trim 4, the code tt trims to (tt), false codes at most 0.10 ns | fast | met, printed only |
| model_delay | at most 25 % | 5.9 (tt), 4.2 (ss_hot), 4.4 (ss_cold), 7.0 (ff_cold); the model against the threshold-setting part's transistors, schematic blocks | model | met |

Project rows, held in `signoff/rotac.toml` outside the locked limits:

| Row | Limit | Figure | Status |
|---|---|---|---|
| step_out_of_path | at most 0.5 ns | 12.0 (tt), 15.5 (ss_hot), 0 (ss_cold), 1.6 (ff_cold) | not met (pending) |
| centre_step_settle | at most 80 ns at ss_hot and ss_cold | 78.2 (ss_hot), 77.6 (ss_cold); 65.5 (tt): trimmed bench in the CI run of d14e7b3, which did not end (ff_cold 58.7 in a scratch run) | met at ss_hot and ss_cold in that bench; the whole run did not end |
| trim_monotonic | at least 1 | 0.44 (tt), 0.46 (ss_hot, ss_cold), 0.41 (ff_cold): code 8 over code 7, falling edge, drawn slice at the trim condition | not met (pending) |
| ramp_1us_update | at most 100 ns | 48.5 (tt), 64.6 (ss_hot), 72.6 (ss_cold), 47.3 (ff_cold) | met |
| ramp_1us_path | at most 0.5 ns | 0.10 (tt), 0.14 (ss_hot), 0.14 (ss_cold), 0.06 (ff_cold) | met |
| pd_release_path | at most 0.5 ns | 0.001 (tt), 0.005 (ss_hot), 0.001 (ss_cold), 0.0007 (ff_cold) | met |

The rows that the extracted slice moved, in the CI run of commit daf263a against the schematic's
figures of the CI run of commit 49fec08, both with the hold's former quiet time after agreement.
The margin is the distance to the limit on the side that binds, and a negative margin is a row not
met.

| Row | Corner | Schematic | Extracted | Limit | Margin left |
|---|---|---|---|---|---|
| step_settle | ss_hot | 75.8 ns | 83.9 ns | at most 80 | -3.9 ns |
| step_settle | ss_cold | 77.9 ns | 83.5 ns | at most 80 | -3.5 ns |
| cleanup_delay | tt | 1.44 | 1.42 | at least 1.2 | 0.22 |
| cleanup_delay | ss_hot | 1.41 | 1.23 | at least 1.2 | 0.03 |
| cleanup_delay | ss_cold | 1.89 | 1.72 | at least 1.2 | 0.52 |
| cleanup_delay | ff_cold | 1.66 | 1.88 | at least 1.2 | 0.68 |
| false_codes | ss_hot | 0.16 ns | 0.15 ns | at most 0.5 | 0.35 ns |
| supply_current | tt | 599 uA | 567 uA | at most 750 | 183 uA |
| triangle_500k (stretch) | tt | 23 missing (trim 8) | 32 missing (trim 8) | 0 | -32 |
| step_out_of_path | tt | 0 | 15.2 ns | at most 0.5 | -14.7 ns |
| step_out_of_path | ss_hot | 0 | 19.8 ns | at most 0.5 | -19.3 ns |
| step_out_of_path | ss_cold | 29.8 ns | 0 | at most 0.5 | 0.5 ns |
| step_out_of_path | ff_cold | 0 | 1.2 ns | at most 0.5 | -0.7 ns |
| ramp_1us_update | tt | 34.8 ns | 62.7 ns | at most 100 | 37.3 ns |
| ramp_1us_update | ss_cold | 63.0 ns | 68.1 ns | at most 100 | 31.9 ns |
| slice_hysteresis | every corner | 2.55 to 2.73 mV | 2.94 to 4.63 mV | 2 to 6 | 0.94 mV |

The rows on the threshold-setting part (missing_codes, dnl, inl, hysteresis) hold the schematic
comparators, which lost their wire-load elements and whose neutralising devices moved into the
input pair's well. Their figures moved by 0.05 LSB or mV at most, except the first INL sample, which read
1.13 LSB against 0.94. Step settling, codes off the path and the trim are discussed in
`doc/design_notes.rst` (Steps slower with the extracted slice).

Each corner of the trimmed bench runs its own trim search at its process, 27 C and 1.2 V, and
judges each code on D alone, as a part in test is trimmed. With the extracted slice it keeps trim
code 4 at tt, ss_hot and ss_cold (first clean code 3) and trim code 5 (first clean code 4) at
ff_cold, where the schematic kept 8 and 9. At the trim condition the kept code's delay is 1.43
times the largest inter-bit delay at tt, 1.45 at the ss process and 1.76 at the ff process. At the
corners the largest inter-bit delay is 9.5 ns at tt, 12.0 ns at ss_hot, 11.3 ns at ss_cold and
8.0 ns at ff_cold (8.0, 9.6, 9.3 and 6.9 ns on the schematic). VREF draws 207 uA and IBIAS 10.1 uA
beside the supply current at tt. Steps settle in 67.2 ns at tt and 60.9 ns at ff_cold. After
power-down is released, D goes from 000000 to the input's code and shows no other code for longer
than 0.004 ns (pd bench).

Block figures at every corner, from `signoff sim` on the schematic, before the blocks' estimated
wire loads were dropped for the drawn slice (not rerun since): the comparator and
comparator_dc benches on the sources of commit 67c59d9, the delay bench on those of 9781535 (the
delay has not changed since), and the network bench on those of 4350b72 (`make blocks`, not rerun
since). The hold bench (schematic hold) ran on the sources of 427035f (`signoff sim
signoff/rotac.toml hold` at every corner), and the pd bench (whole converter, extracted slice) in the CI run of
c941e16. The offset sigma over samples is from `make
comparator-samples` on the sources of 4350b72; the power-down clamps added since do not act while
the comparator runs.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| comparator delay at 1 LSB, rise / fall (ns) | 5.6 / 5.7 | 6.3 / 6.5 | 6.0 / 6.2 | 5.1 / 5.2 |
| comparator delay at 0.25 LSB (ns) | 11.1 | 14.8 | 14.6 | 9.9 |
| comparator delay after 16 LSB of overload (ns) | 9.6 | 11.3 | 11.6 | 9.1 |
| comparator hysteresis at VIN (mV) | 2.34 | 2.03 | 2.14 | 2.43 |
| comparator systematic offset at its inputs (mV) | 0.11 | 0.00 | 0.08 | 0.16 |
| comparator offset sigma, 10 fixed-seed samples (mV) | 0.96 | not run | not run | not run |
| comparator offset sigma, sum of the devices' shares (mV) | 1.46 | 1.42 | 1.42 | 1.44 |
| comparator decision tail level (mV) | 134 | 175 | 80 | 114 |
| comparator current (uA) | 83 | 79 | 64 | 90 |
| comparator input capacitance (fF) | 61 | 59 | 59 | 65 |
| delay adjacent ratio, codes 2 to 13 | 1.31 to 1.39 | 1.27 to 1.44 | 1.29 to 1.41 | 1.26 to 1.40 |
| delay at code 8, rise (ns) | 11.5 | 13.5 | 17.3 | 8.4 |
| delay at code 14, rise (ns) | 73.9 | 80.4 | 126.9 | 55.7 |
| delay current (uA) | 18.5 | 16.5 | 16.1 | 20.2 |
| hold quiet time after agreement, after a rest, lone G1 edge (ns) | 3.85 | 5.41 | 5.59 | 2.78 |
| hold release after a lone G0 edge's copy, no quiet time (ns) | 1.42 | 2.33 | 2.18 | 0.91 |
| hold agreement that starts the quiet time (ns) | 1.0 | 1.7 | 1.6 | 0.7 |
| hold rest that arms the quiet time (ns) | 9.7 | 12.5 | 13.4 | 7.4 |
| hold release after a late decision's copy (ns) | 0.60 | 0.96 | 0.97 | 0.40 |
| hold release limit (ns) | 72 | 91 | 97 | 56 |
| wake-up, PD falling to the latches' release (ns, hold bench) | 212 | 229 | 226 | 193 |
| first valid code after PD falls, release at code 2 (ns, pd bench) | 214 | 232 | 229 | 194 |
| network time constant, largest (ns) | 1.82 | 2.05 | 2.27 | 1.76 |
| network node overshoot after a carry (mV) | 8.2 | 2.2 | 19.7 | 14.5 |
| threshold excursion after a carry (mV) | 4.9 | 2.6 | 6.2 | 6.8 |

`doc/design_review.rst` maps each finding of the design review to these runs, and
`doc/design_notes.rst` records the design failures met on the way.

### Drawn slice

![Slice layout](doc/layout.png)

The bit slice (comparator, inertial delay and cleanup gate) is drawn by `layout/slice.py` from the
kit's device cells, 75.68 by 160.18 um, 12,122 um2 (`slice.area_um2`). Devices stand in sixteen rows
with a routing channel between each pair of rows. Every p row is turned over so that its gates and
drains meet the n row below in one channel. The comparator's input pair is a 2 by 2
common-centroid quad with a dummy at each row end, in its own well at the tail, and the decision
pair is drawn as ABBA. Wiring runs in Metal2 to Metal4 with one track a net in each channel, and
the supplies run in two 1 um columns on the left edge. The ports are labelled on Metal3 at their
own tracks inside the slice (`slice` top cell). `make layout` writes `build/layout/slice.gds`,
extracts it with `signoff extract` and joins the extracted fingers into `ng` devices
(`rotac/fingers.py`), which is the netlist that both configurations simulate.

`signoff run signoff/slice.toml` in the CI run below ended with `SIGNOFF PASS`: no DRC violation
in the kit's deck, 97 devices and 18 ports matching the schematic, the joined netlist matching too,
slice_hysteresis met at every corner, and the planted layout fault (the upper half of the input
quad with its gates swapped) caught by LVS. The project's own LU.b and wide-metal checks report 0
violations on the slice. The slice bench drives the extracted slice through its schematic
network and the 1 kOhm source, loaded as in the converter, and sweeps bit 5 across code 32:

| Corner | schematic (mV) | extracted (mV) | limit (mV) | margin left (mV) |
|---|---|---|---|---|
| tt | 2.69 | 4.43 | 2 to 6 | 1.57 |
| ss_hot | 2.55 | 4.63 | 2 to 6 | 1.37 |
| ss_cold | 2.73 | 2.94 | 2 to 6 | 0.94 |
| ff_cold | 2.64 | 4.16 | 2 to 6 | 1.84 |

The schematic column is from `signoff sim signoff/slice.toml slice --schematic` on the sources of
67ea915, the extracted one from the CI run below. The extracted trips are taken back to zero rate
from sweeps at 80 and 160 uV/ns, as on the schematic, and the rising trip moves more than the
falling one (1.1 mV below the transition at tt against 2.8 mV on the schematic), so part of the
rise is the slower decision at these rates rather than a wider static window.

Wiring capacitance of the extracted slice on the nets that set its speed, summed over each net's
coupling (Magic, C only), against the estimates that the schematic carried:

| Net | extracted (fF) | schematic estimate (fF) |
|---|---|---|
| VP, VF (comparator inputs) | 9.1, 9.6 | none in the slice (the network carries 3 on each VP for its route) |
| preamplifier outputs | 25.1, 22.8 | 2, 2 |
| full node, mirror node | 7.5, 11.6 | 2, 2 |
| B (comparator output) | 13.0 | none in the slice |
| G, GD | 17.1, 17.9 | 5, 4 |
| delay ramps (rise, fall) | 11.1, 15.7 | 1, 1 |
| delay detector outputs (set, reset) | 7.2, 6.1 | 1, 1 |

### CI time

The whole `.ci/run` in a clean clone of commit 870d8a5 with an empty HOME and a copy of `shared/`
beside it, on 8 cores: 4813 s wall (1 h 20 min 13 s), 30530 s CPU user and 212 s system (30742 s,
8.54 CPU hours). It ended with `SIGNOFF OPEN` (see Results), after `SIGNOFF PASS` for the slice,
with every fault caught (283 s). Its circuits are those of bbfd5b0, whose run took 3778 s wall and
24971 s CPU; the cause of the difference was not looked into. The trimmed bench sets the wall time:
at ff_cold it waits on four codes that stop on D, one after the other, before the period of the
first clean code. A 2-core machine would need about 4.3 hours, against the 4 CPU hours that CI may
take and the 30 minutes it aims at. Earlier whole runs: 97c3cc3 took 7892 s wall and 42806 s CPU
(a repeat at ff_cold, its last 50 minutes shared with other runs), c941e16 6635 s and 36097 s (stopped at the trimmed bench's
90-minute time-out), 3a6f895 4562 s and 20396 s, 819f4a4 4138 s and 18508 s, daf263a 3377 s and
14156 s. The `ci_time` row stays in `signoff/pending`.

## Benches

| Bench | Kind | What it does |
|---|---|---|
| staircase | deck, whole converter, extracted slice | 16 code centres, 100 ns each; codes read at the end of each step |
| ramp | deck, threshold-setting part, schematic comparators | 0.1 to 0.9 V at 50 ns a code, read at B[5:0]; code density gives DNL, endpoint INL, missing codes and the first and last transitions in ideal LSB |
| hysteresis | deck, threshold-setting part, schematic comparators | sweeps from 20 mV below to 14 mV above the transitions that bits 5, 0, 1, 2, 3 and 4 decide (codes 32, 33, 34, 36, 40, 48) at 80 and 160 uV/ns through the 1 kOhm source, trips taken back to zero rate; also the comparators' tail headroom |
| trimmed | command, whole converter, extracted slice | trim search at the corner's process, 27 C and 1.2 V; then at the corner one 200 kHz triangle period from code 30 rising and on to code 31, the step set placed by that period's transitions (levels 0.25 LSB from a transition, and the centres of codes 21, 30 and 42) with a step to 47.75 LSB that keeps rising, and a 1 us full-scale ramp. Each period and the step set run as two pieces side by side. The second piece first steps to code 42, where every Gray bit is high, then to its own start, where it settles for 250 ns, so that each delay line has seen an edge (design notes). Away from the trim condition the corner's period of the next code starts as soon as a search code passes the carry to 32, and stops if that code fails later. The ramp and the kept code's 600 ns run at the trim condition start after the search, beside the step set |
| fast | deck, whole converter, extracted slice | 500 kHz triangle at trim code 4, the code that tt trims to (trim code 8 until commit daf263a) |
| pd | deck, whole converter, extracted slice | runs at code 21, holds power-down for 1 us and releases it at code 2, then again at code 21; every code D shows after each release with its length, the time to the first valid code, and the supply, VREF and IBIAS currents at the end of the held power-down |
| comparator | deck, schematic | one comparator behind its own network: delays, hysteresis, offset, current, input capacitance, kickback |
| comparator_dc | deck, schematic | one comparator alone, swept up and down at DC: offset, hysteresis, decision tail level, and each matched device's share of the offset sigma from a 2 mV threshold shift and the kit's threshold mismatch |
| delay | deck, schematic | every trim code's delay, adjacent ratios, glitch rejection, release from power-down |
| slice_trim | command, one slice, extracted | the extracted slice in the bit 3 position at the trim condition of the corner's process (27 C, 1.2 V), BUP from a standard-cell inverter, G, GD and C loaded as in the top level: every trim code's rising and falling G to GD delay, and the smallest step from a code to the next |
| hold | deck, schematic | assertion, quiet, arm and rest times around lone edges of G0 and G1 (a lone G0 edge released without the quiet time), a step's late last decision, triangle codes, the release limit on a bit held apart from its copy, a fast ramp, power-down and the wake-up timer |
| logic | command | the control logic's self-checking Icarus testbench around a behavioural converter, and its reset test |
| flow | command | the kit's stock OpenROAD flow on the control logic through detailed route, then timing at the slow and fast library corners with a 5 % derate |
| network, network_bare | deck, schematic | time constants and the settling after the carries 16, 32 and 48, with the comparators and with capacitors in their place |
| model | command, schematic blocks and threshold-setting part | block runs at the corner (`model/decks/`), the noise estimate, the fit, then the threshold-setting part's transistors and the model on one 200 kHz triangle period; the worst inter-bit delay of each, the trim procedure and a slow ramp on the model (`doc/model.rst`) |
| noise | deck, schematic | `.noise` of one comparator behind its own network at its threshold, referred to the source; an estimate, as ngspice has no transient noise |
| slice | deck, one slice behind the network | the extracted slice in the bit 5 position, behind the schematic network with bits 4 to 1 held high (`signoff/slice.toml`); sweeps from 20 mV below to 14 mV above the code 32 transition at 80 and 160 uV/ns through the 1 kOhm source, trips taken back to zero rate |

The threshold-setting part (`benches/threshold.spice`) is the networks, the bias tree and the six
comparators with their cleanup gates as loads, wired as in the top; its comparators and cleanup
gates are the schematic's, not the drawn slice's. Every bench drives VIN through `{rsrc}` with 1 ns edges, VREF through 10 Ohm, IBIAS
from a current source with 10 MOhm across it, and loads each D with the D-pin input stage of the
kit's `sg13g2_dfrbp_1` (its eight devices on the D side, with the kit cell's sizes). The
whole-converter runs use gear, reltol 1e-3, abstol 1e-10 and vntol 1e-5 with a 0.2 ns maximum
step, 0.1 ns at the cold corners and in the trimmed bench, whose tt later pieces, ff search and ff_cold later piece use trtol=3. The trimmed bench repeats a run that stops with
"timestep too small" at the next shorter step, down to 0.05 ns, but the sign-off counts a bench
that printed such a stop as a run without figures. The measurement code is in `rotac/`, with its tests in `tests/`.

## Layout rules

Two of the kit's layout rules are checked by the project's own scripts, which you can run on the
drawn bit slice (`build/layout/slice.gds`, top cell `slice`) or on any GDS file:

```
make rules LAYOUT=build/layout/slice.gds TOP=slice
$PYTHON_EXE scripts/latchup.py LAYOUT.gds [TOP]
$PYTHON_EXE scripts/wide_metal.py LAYOUT.gds [TOP]
```

The scripts need the `klayout` Python module, which is found in `$PYTHON_EXE` (`/opt/eda/bin/python3`
on the build machine). Without a top cell name, the file must hold exactly one top cell. Each script
prints its progress, then one line for each violation with the rule and the centre of the
violating area in um, and ends with `violations = N`.

| Exit code | Meaning |
|---|---|
| 0 | no violation |
| 1 | at least one violation |
| 2 | the layout can't be judged: a missing file, a file that is not GDS or can't be read, no such top cell, none of the layers the rule needs, or a crash |

| Rule | Layer | Minimum space | Beside a line wider than | Over a parallel run above |
|---|---|---|---|---|
| LU.b | N+ active outside NWell | 20 um at most to a substrate tie | | |
| M1.e | Metal1 | 0.22 um | 0.3 um | 1 um |
| M1.f | Metal1 | 0.6 um | 10 um | 10 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 um | 0.39 um | 1 um |
| M2.f to M5.f | Metal2 to Metal5 | 0.6 um | 10 um | 10 um |
| TM2.bR | TopMetal2 | 5 um | 5 um | 50 um |

The layers are derived as in the kit's KLayout deck (`libs.tech/klayout/tech/drc`). N+ active is
Activ outside pSD and nSD block (7/21), substrate is the layout's extent outside NWell, PWell block
(46/21) and the 1 nm boundary of digiSub, and a substrate tie is Activ inside pSD on substrate. A
line is wide where it survives shrinking and regrowing by half the width limit, and TopMetal2 under
IND never counts as wide.

Two measures are stricter than the kit's deck. For LU.b, every part of the N+ active must lie
within 20 um of a tie, so a long N+ strip that reaches a tie at one end is still flagged beyond
20 um. The deck only flags N+ shapes that don't touch its grown ties at all. The ties are grown by a
256-sided polygon on the 20 um circle rather than by the deck's 40 octagonal steps, which reach
21.6 um on a slant. For the wide-metal rules, the metal is checked against itself with shielding and
a gap is kept when one of its sides bounds a wide part over more than the run. The deck checks the
metal against its own wide parts with shielding on, so it misses every gap between two wide lines.

The tests in `tests/test_layout_rules.py` build small layouts from the boxes in
`tests/cases/latchup_*.json` and `tests/cases/wide_*.json`, run each one as drawn, mirrored and with
its axes swapped, and compare every violation's rule and place with the case's list.

## Files

| Path | Contents |
|---|---|
| `analog/` | one block a file; `rotac.spice` is the top wiring, `blocks.spice` includes every block's schematic for runs outside the sign-off |
| `layout/` | `slice.py`, the KLayout script that draws the bit slice, and `picture.py`, which draws `doc/layout.png` (`make layout-picture`) |
| `benches/` | the decks, their post-processing, the threshold-setting part, the trimmed bench, the logic testbench (`logic/`), the crossing corners and the comparator candidate's configuration |
| `model/` | the behavioural model (`rotac_model.py`), its block runs and fit (`fit.py`, `decks/`) and the noise estimate (`noise.py`) |
| `rotac/` | measurement code: codes from waveforms, linearity, false codes, inter-bit delays, steps, the ngspice runner; `layout_rules.py` reads layouts for the rule checks, `fingers.py` joins the extracted slice's fingers |
| `trim/trim.py` | the trim procedure |
| `scripts/` | the main job, the step set at one corner, the settings trial, the planted-bug runner, the layout rule checks, the datasheet's plots and the model's sweeps |
| `rtl/` | the control logic |
| `flow/` | the control logic's flow configuration, constraints and report reader |
| `signoff/` | the sign-off configurations of the converter and of the drawn slice, their locked limits and the pending list |
| `doc/` | the datasheet and its plots, the model's guide, the design review, the design notes, the control logic's guide and the slice's picture |
| `tests/` | tests of the measurement code; `cases/` holds their inputs, `faults/` the planted circuit, layout and logic faults, `mutations/` the planted bugs of the measurement code, each naming the test that must fail on it |

`analog/network.spice` was first typed out by a sizing script that is not in the repository and
has been edited by hand since, so its values are kept by hand and nothing regenerates it; the
other netlists are hand-written.
