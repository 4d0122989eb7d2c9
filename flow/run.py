"""ROTAC control logic flow"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow.reports import CHECKS, CORNERS, ReportError, route_violations, slacks, worst  # noqa: E402

DESIGN = "rotac_ctrl"
PLATFORM = "ihp-sg13g2"
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"
FLOW_MINUTES = 30
TIMING_MINUTES = 10


def fail(message, log=None):
    if log is not None and log.is_file():
        print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:]), file=sys.stderr)
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, environment, minutes, cwd):
    print(f"flow: running {' '.join(str(part) for part in command)} (log {log})", flush=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            fail(f"{command[0]} ran past {minutes} minutes", log)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}", log)
    print(f"flow: done in {time.monotonic() - start:.0f} s", flush=True)


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        fail(f"no OpenROAD flow scripts at {flow_home}")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start from an empty work area
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Run the stock flow through detailed route
    # Yosys's abc can hang under a long TMPDIR, so the flow gets /tmp.
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}", "route"], work / "flow.log", environment, FLOW_MINUTES, work)

    # Time the routed layout at both corners
    platform = flow_home / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / DESIGN / "base"
    environment.update(ROUTED_ODB=str(results / "5_route.odb"), SLOW_LIB=str(platform / "lib" / SLOW_LIB),
                       FAST_LIB=str(platform / "lib" / FAST_LIB), CONSTRAINTS=str(ROOT / "flow" / f"{DESIGN}.sdc"),
                       PLATFORM_DIR=str(platform), RCX_RULES=str(platform / "rcx_patterns.rules"),
                       SPEF=str(work / f"{DESIGN}.spef"))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
        work / "timing.log", environment, TIMING_MINUTES, work)

    # Read the figures
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    try:
        violations = route_violations((logs / "5_2_route.json").read_text(), (reports / "5_route_drc.rpt").read_text())
        found = slacks((work / "timing.log").read_text())
    except (OSError, ReportError) as error:
        fail(str(error))

    print(f"drc_violations = {violations['drc']}")
    print(f"antenna_nets = {violations['antenna']}")
    print(f"route_violations = {violations['total']}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_{corner}_ns = {found[(corner, check)]:.4f}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst(found, corner):.4f}")


if __name__ == "__main__":
    main()
