"""ROTAC comparator noise post-processing"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotac.codes import CODES  # noqa: E402
from rotac.waves import MeasureError, figure, read_wrdata  # noqa: E402

SPECTRA = "noise_spectra.raw"
GAIN = "noise_gain.txt"
DENSITY_HZ = 1e6  # above most of the flicker noise, below the preamplifier's corner
NETWORK_RESISTOR = re.compile(r"onoise_n\.xnetwork\.[^.\s]+\.nr1")
GAIN_TOLERANCE = 0.01
BAND_FALL = 0.01  # the gain at the band's top must be below this fraction of its low-frequency value
ESTIMATE = ("estimate from .noise at the comparator threshold, as ngspice has no transient noise; "
            "rppd thermal and flicker noise from the kit's model")


def read_raw(path):
    """Read a real-valued binary ngspice raw file. Returns a list of (name, values) in file order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise MeasureError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable header ({error})") from None
    if "complex" in flags:
        raise MeasureError(f"{path}: holds complex data, not noise densities")
    rows = [line.split("\t") for line in lines[start:start + count]]
    if len(rows) != count or any(len(row) < 3 for row in rows):
        raise MeasureError(f"{path}: the variable list does not hold {count} entries")
    if len(body) != count * points * 8 or points < 2:
        raise MeasureError(f"{path}: holds {len(body)} bytes of data, not {count} variables at {points} points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return [(row[2], data[:, k]) for k, row in enumerate(rows)]


def column(entries, name, path):
    found = [values for label, values in entries if label == name]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} vectors named {name}, not one")
    return found[0]


def spectra(folder):
    """Frequency, output density, input density and the network resistors' output power density."""
    path = Path(folder) / SPECTRA
    entries = read_raw(path)
    frequency = column(entries, "frequency", path)
    output = column(entries, "onoise_spectrum", path)
    referred = column(entries, "inoise_spectrum", path)
    network = [(label, values) for label, values in entries if NETWORK_RESISTOR.fullmatch(label)]
    if not network:
        raise MeasureError(f"{path}: no noise from the network's resistors")
    labels = [label for label, _ in network]
    if len(set(labels)) != len(labels):
        raise MeasureError(f"{path}: a network resistor is listed twice")
    power = sum(values ** 2 for _, values in network)
    for name, values in [("frequency", frequency), ("onoise_spectrum", output), ("inoise_spectrum", referred),
                         ("network resistors", power)]:
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasureError(f"{path}: {name} holds a negative or non-finite value")
    return frequency, output, referred, power


def gain(folder, frequency):
    """Gain magnitude from the source to the preamplifier output, on the noise run's frequencies."""
    scale, columns = read_wrdata(Path(folder) / GAIN, ["gain"])
    if len(scale) != len(frequency) or not np.allclose(scale, frequency, rtol=1e-6):
        raise MeasureError(f"{GAIN}: its frequencies differ from those of {SPECTRA}")
    return columns["gain"]


def integrate(frequency, density_squared):
    """Integral over frequency of a density sampled on a logarithmic grid."""
    return float(np.trapezoid(density_squared * frequency, np.log(frequency)))


def analyse(frequency, output, referred, network_power, magnitude):
    """Input-referred rms (V), density at DENSITY_HZ (V/rtHz), noise bandwidth (Hz) and the network's share."""
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the noise frequencies must rise from above zero")
    if not frequency[0] <= DENSITY_HZ <= frequency[-1]:
        raise MeasureError(f"the noise run does not reach {DENSITY_HZ:g} Hz")
    if magnitude[0] <= 0:
        raise MeasureError("no gain from the source to the preamplifier output")

    # cross-check the noise run's own gain
    if np.any(referred <= 0):
        raise MeasureError("the input-referred density is zero at some frequency")
    if np.max(np.abs(output / referred / magnitude - 1)) > GAIN_TOLERANCE:
        raise MeasureError("the noise run's gain differs from the ac run's by more than 1 %")
    if magnitude[-1] > BAND_FALL * magnitude[0]:
        raise MeasureError(f"the gain at {frequency[-1]:g} Hz is still {magnitude[-1] / magnitude[0]:.3g} of its "
                           "low-frequency value, so the band misses part of the bandwidth")

    # refer to the source through the low-frequency gain
    total = integrate(frequency, output ** 2)
    if total <= 0:
        raise MeasureError("the output noise is zero")
    density = np.exp(np.interp(np.log(DENSITY_HZ), np.log(frequency), np.log(output / magnitude)))
    return {
        "input_rms": float(np.sqrt(total) / magnitude[0]),
        "density": float(density),
        "bandwidth": float(integrate(frequency, magnitude ** 2) / magnitude[0] ** 2),
        "rppd_share": integrate(frequency, network_power) / total,
    }


def measure(folder):
    frequency, output, referred, network_power = spectra(folder)
    return analyse(frequency, output, referred, network_power, gain(folder, frequency))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lsb = (float(os.environ["SIGNOFF_VINHI"]) - float(os.environ["SIGNOFF_VINLO"])) / CODES
    result = measure(folder)
    print(f"noise: {ESTIMATE}; referred to the source over the band of the deck, density at {DENSITY_HZ / 1e6:g} MHz",
          flush=True)
    figure("noise_input_uv", result["input_rms"] * 1e6)
    figure("noise_input_lsb", result["input_rms"] / lsb)
    figure("noise_density_nv", result["density"] * 1e9)
    figure("noise_bandwidth_mhz", result["bandwidth"] / 1e6)
    figure("rppd_share_pct", result["rppd_share"] * 100)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
