"""ROTAC control logic bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = ["rtl/rotac_ctrl.sv", "benches/logic/converter.sv", "benches/logic/rotac_ctrl_tb.sv"]
FIGURES = ("checks", "failures", "unknown_outputs")
DONE = "logic bench done"
RUN_MINUTES = 10


class BenchError(Exception):
    pass


def read(log):
    """The bench's figures from its log, after checking that it ran to the end and agrees with itself."""
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in figures:
            raise BenchError(f"{match[1]} printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise BenchError(f"unreadable figure: {line.strip()!r}")
        figures[match[1]] = int(match[2])

    lines = [line.strip() for line in log.splitlines()]
    if DONE not in lines:
        raise BenchError("the bench did not run to its end")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("the bench printed no " + ", ".join(missing))
    if figures["checks"] == 0:
        raise BenchError("the bench made no check")
    reported = sum(line.startswith("FAIL") for line in lines)
    if reported != figures["failures"]:
        raise BenchError(f"the bench counts {figures['failures']} failures but printed {reported}")
    return figures


def run(command, folder):
    print("logic: " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60 * RUN_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {RUN_MINUTES} minutes") from None
    (folder / f"{Path(command[0]).name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout[-3000:] + result.stderr[-3000:], file=sys.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")

        # Compile and simulate
        image = folder / "logic.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *SOURCES], folder)
        log = run(["vvp", "-n", str(image)], folder)
        figures = read(log)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

    # Report
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
