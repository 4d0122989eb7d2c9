"""Synthetic logic waveforms for the measurement tests"""

import numpy as np

VDD = 1.2


def bit_waves(changes, start_code, end, bits=6, step=0.05e-9, edge=0.1e-9):
    """Waveforms of bits (most significant first) that show start_code, then each (time, bit, state) change.

    Each edge is a linear ramp of width edge centred on its time.
    """
    time = np.arange(0, end, step)
    waves = []
    for position in range(bits):
        bit = bits - 1 - position
        level = VDD * ((start_code >> bit) & 1)
        knots = [(0.0, level)]
        for moment, which, state in sorted(changes):
            if which == bit:
                knots += [(moment - edge / 2, level), (moment + edge / 2, VDD * state)]
                level = VDD * state
        knots.append((end, level))
        moments, levels = zip(*knots)
        waves.append(np.interp(time, moments, levels))
    return time, waves


def code_waves(sequence, end, bits=6):
    """Waveforms for a list of (time, code) changes starting from the first code at time 0."""
    changes, code = [], sequence[0][1]
    for moment, new in sequence[1:]:
        for bit in range(bits):
            if (code ^ new) >> bit & 1:
                changes.append((moment, bit, new >> bit & 1))
        code = new
    return bit_waves(changes, sequence[0][1], end, bits)
