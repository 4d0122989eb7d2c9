# ROTAC

ROTAC is a 6-bit clockless converter macro on IHP SG13G2 for a motor-control microcontroller.
It tracks a current-sense voltage and presents a glitch-free binary code at any instant, so a
timer or a protection path can latch D[5:0] whenever it likes. Six continuous-time comparators
resolve the bits in parallel (asynchronous parallel successive approximation), each behind its
own R-2R weighting network. False codes are eliminated by post-processing: the raw bits are
Gray-coded, each Gray bit passes a trimmed inertial delay that releases it only once the slowest
bit below has settled, a common hold releases all bits together after a step, and an
equal-depth decoder turns the cleaned Gray code back into binary.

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
                                          G[5:0], GD[5:0] ─► common hold ─ hold ─────┘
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
project's sign-off command `signoff`, which judges every figure against the specification. Only
a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason.

Two commands do all the set-up they need on a fresh machine:

| Command | What it does |
|---|---|
| `make triangle` | the main job: a 200 kHz full-scale triangle through the whole converter at typical, trim code 8; prints the codes shown and writes `build/triangle/triangle.png` |
| `make test` | the tests, as CI runs them (`.ci/run` calls it): the measurement code's pytest suite, then `signoff run signoff/rotac.toml`, whole |

While you work on one bench, `make bench BENCH=staircase CORNER=tt` runs it at one corner.

## Results

Every figure below is from the schematic (no layout is drawn yet), in one whole `signoff run
signoff/rotac.toml` on this machine (8 cores). The last line of that run is `SIGNOFF OPEN` at best
until the rows in `signoff/pending` are met; it is not a sign-off.

| Row | Limit | Figure | Corner | Bench | Status |
|---|---|---|---|---|---|
| function_tt | 0 codes wrong | 0 of 16 | tt | staircase | met |
| function | at most 1 LSB | 0 (tt), 1 (ss_hot, ss_cold, ff_cold) | all | staircase | met |
| missing_codes | 0 | 0 | ss_hot | ramp | no figure at tt, ss_cold, ff_cold (ngspice stops) |
| dnl | at most 0.5 LSB | 0.61 | ss_hot | ramp | not met; no figure elsewhere |
| inl | at most 1 LSB, 5 samples | 0.64 and 0.59 (samples 2, 3) | tt | ramp | 3 samples stop in ngspice |
| hysteresis | 2 to 6 mV | 3.9 to 4.4 (reads about 0.8 mV high) | tt | hysteresis | no figure at the other corners |
| triangle_codes, false_codes, cleanup_delay | 0, 0.5 ns, 1.2 | none | all | trimmed | trim search unfinished |
| step_settle | at most 80 ns | none | ss_hot, ss_cold | trimmed | 45-minute limit reached |
| supply_current | at most 750 uA | none | tt | trimmed | ngspice stops |
| power_down (stretch) | below 1 uA | 1.36 (tt), 0.38 (ss), 5.3 (ff_cold) | 125 C | pd | printed only |
| triangle_500k (stretch) | 0 | none | tt | fast | ngspice stops |
| model_delay, logic and flow rows | | | | | not built |

Project figures from the same run: tail headroom 441 mV at tt (hysteresis bench), wake-up from
power-down 336 ns at tt (pd bench). From `signoff sim` runs at tt: network time constants 1.46 to
2.07 ns with comparator loads (network bench). On a 200 kHz triangle at tt every trim code up to
12 shows a false code of about 8.6 ns, so the largest inter-bit delay is about 9 ns and the first
clean code is 13 or above.

Many whole-converter transients stop with ngspice's "timestep too small" at a comparator
decision; `doc/design_notes.rst` lists what was tried. Each row that this leaves without a figure
stands in `signoff/pending` with its reason.

At tt ngspice takes about 300 CPU seconds per simulated microsecond of the whole converter with
every core busy (a 400 ns triangle run took 130 s), about 1,200 transistors with the flip-flop
loads. The whole CI run took 55 minutes on 8 cores.

## Benches

| Bench | Kind | What it does |
|---|---|---|
| staircase | deck | 16 code centres, 200 ns each; codes read at the end of each step |
| ramp | deck | 0.1 to 0.9 V at 50 ns a code; code density gives DNL, endpoint INL and missing codes |
| hysteresis | deck | slow sweeps (40 uV a nanosecond) up and down across the transitions that bits 0 to 5 decide, through the 1 kOhm source; also the comparators' tail headroom |
| trimmed | command | trim search at the corner's process, 27 C and 1.2 V, then one 200 kHz triangle period and the step set at the corner |
| network | deck | one leg switched and an input step; the VP time constant of every network |
| fast | deck | 500 kHz triangle at trim code 8 |
| pd | deck | power-down held, then released; current, code and wake-up time |

Every bench drives VIN through `{rsrc}` with 1 ns edges, VREF through 10 Ohm, IBIAS from a
current source with 10 MOhm across it, and loads each D with the D pin of a kit `sg13g2_dfrbp_1`.
The measurement code is in `rotac/`, with its tests in `tests/`.

## Files

| Path | Contents |
|---|---|
| `analog/` | one block a file; `rotac.spice` is the top wiring, `blocks.spice` includes every block for runs outside the sign-off |
| `benches/` | the decks, their post-processing and the trimmed bench |
| `rotac/` | measurement code: codes from waveforms, linearity, false codes, inter-bit delays, steps |
| `trim/trim.py` | the trim procedure |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |
| `tests/` | tests of the measurement code; `cases/` holds their inputs, `faults/` the planted faults |

`analog/network.spice` was first typed out by a sizing script and has been edited by hand since;
the other netlists are hand-written.
