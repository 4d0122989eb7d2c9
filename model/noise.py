"""Comparator noise for the converter model"""

import os
import re
import subprocess
from pathlib import Path

from benches import noise_post
from rotac import ngspice
from rotac.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise.sp"
PROJECT_CELLS = ("comparator", "network", "bias")
STANDARD_CELLS = ("sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_xor2_1")
STANDARD_LIBRARY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
ESTIMATE = "from .noise at the trip point; ngspice has no transient noise"
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I | re.M)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def defined(path, seen=None):
    """Names of the subcircuits that a netlist and the files it includes define, in lower case."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return set()
    seen.add(path.resolve())
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    names = {name.lower() for name in SUBCIRCUIT.findall(text)}
    for included in INCLUDE.findall(text):
        names |= defined(path.parent / included, seen)
    return names


def cell_includes(netlist):
    """Include lines for the cells that the deck needs and the netlist lacks."""
    have = defined(netlist)
    lines = [f'.include "{ROOT / "analog" / f"{cell}.spice"}"' for cell in PROJECT_CELLS if cell not in have]
    if any(cell not in have for cell in STANDARD_CELLS):
        kit = os.environ.get("PDK_ROOT", "")
        library = Path(kit) / STANDARD_LIBRARY
        if not kit or not library.is_file():
            raise MeasureError(f"no standard-cell netlist at {library}; set PDK_ROOT to the folder that holds ihp-sg13g2")
        lines.append(f'.include "{library}"')
    return lines


def write_deck(condition, folder, threshold=None):
    # ngspice runs in the deck's folder, so every include must be absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "noise.header.spice"
    header.write_text(condition.header_text())
    body = DECK.read_text().splitlines()[1:]
    if threshold is not None:
        body = [f".csparam known={threshold:.9g}" if line.strip() == ".csparam known=0" else line for line in body]
    path = folder / "noise.sp"
    path.write_text("\n".join([
        "* ROTAC comparator noise at its threshold",
        f'.include "{header}"',
        *([f".options {condition.options}"] if condition.options else []),
        f'.include "{condition.netlist}"',
        *cell_includes(condition.netlist),
        *body, ""]))
    return path


def run(path):
    """Run a deck in batch mode in its own folder. The log goes beside it."""
    ngspice.startup_commands()
    log = path.with_suffix(".log")
    try:
        with log.open("w") as output:
            finished = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=output,
                                      stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    lines = log.read_text(errors="replace").splitlines()
    errors = ngspice.reported_errors(lines, False)
    if finished.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {finished.returncode}"
        raise MeasureError(f"{path.name}: ngspice failed ({reason}); see {log.name}")


def estimate(condition, folder, threshold=None):
    """Input-referred noise of comparator 0 at its threshold under a converter condition.

    Returns input_rms (V at the source), density (V/rtHz at noise_post.DENSITY_HZ), bandwidth (Hz),
    rppd_share (fraction of the output noise power from the network's rppd resistors) and estimate,
    which says how the figures were made. A threshold in source volts, where known, replaces the
    deck's own search.
    """
    folder = Path(folder).resolve()
    path = write_deck(condition, folder, threshold)

    # clear the last run's output
    for name in (noise_post.SPECTRA, noise_post.GAIN):
        (folder / name).unlink(missing_ok=True)

    run(path)
    result = noise_post.measure(folder)
    return {**result, "estimate": ESTIMATE}
