"""ROTAC measurement code: waveforms to codes, linearity and the timing of the cleanup."""
