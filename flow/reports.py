"""Flow report reading"""

import json
import math
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"
# A slack this large means the timer found no path to check.
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def count(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"the route metrics give no count for {key} (read {value!r})")
    return value


def route_violations(metrics_text, drc_report_text):
    """Detailed-route violations: the router's DRC markers and the nets that break the antenna rule."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("the route metrics are not a table")
    drc = count(metrics, DRC_METRIC)
    antenna = count(metrics, ANTENNA_METRIC)

    # Check the router's own report against its metric
    markers = 0
    for line in drc_report_text.splitlines():
        if re.match(r"\s*violation type:", line):
            markers += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"unexpected line in the DRC report: {line!r}")
    if markers != drc:
        raise ReportError(f"the DRC report lists {markers} violations and the metrics {drc}")
    return {"drc": drc, "antenna": antenna, "total": drc + antenna}


def slacks(timing_log):
    """Worst setup and hold slack at each corner, in ns, from the timing run's log."""
    found = {}
    for line in timing_log.splitlines():
        if re.match(r"Warning: There (are|is) \d+ ", line):
            raise ReportError(f"the constraints leave paths out: {line!r}")
        if not line.startswith("worst_slack"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in CORNERS or fields[2] not in CHECKS:
            raise ReportError(f"unreadable slack line: {line!r}")
        key = (fields[1], fields[2])
        if key in found:
            raise ReportError(f"slack of {key[1]} at {key[0]} given twice")
        try:
            value = float(fields[3])
        except ValueError:
            raise ReportError(f"unreadable slack line: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"no path timed for {key[1]} at {key[0]}: {line!r}")
        found[key] = value

    if "timing done" not in timing_log.splitlines():
        raise ReportError("the timing run did not finish")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise ReportError("the timing run gave no slack for " + ", ".join(missing))
    return found


def worst(found, corner):
    return min(found[(corner, check)] for check in CHECKS)
