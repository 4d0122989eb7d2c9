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

RESULTS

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
