"""Test outcomes for the planted-bug runner"""

import json
import os
from pathlib import Path

import pytest

OUTCOMES = {}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    report = (yield).get_result()
    if report.failed:
        kind = call.excinfo.typename if call.excinfo else "unknown"
        OUTCOMES[item.nodeid] = f"{report.when}: {kind}"
    elif report.when == "call":
        OUTCOMES.setdefault(item.nodeid, "passed")


def pytest_sessionfinish(session, exitstatus):
    Path(os.environ["ROTAC_OUTCOMES"]).write_text(json.dumps(OUTCOMES))
