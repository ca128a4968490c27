"""Shared test plumbing: a per-test wall-time log (build/test-times.tsv), so that the slow tests of a CI run
can be read while it is still running (pytest's --durations prints only at the end)."""
from __future__ import annotations

import os
import time
from pathlib import Path

LOG = Path(__file__).resolve().parents[1] / "build" / "test-times.tsv"


def pytest_runtest_logreport(report):
    if report.when != "call" and not (report.when == "setup" and report.duration > 1):
        return
    if hasattr(report, "node"):  # the xdist controller's copy of a worker's report: the worker wrote it
        return
    LOG.parent.mkdir(parents=True, exist_ok=True)
    with LOG.open("a") as f:     # one short line per write: appends from xdist workers do not interleave
        f.write(f"{time.strftime('%H:%M:%S')}\t{os.environ.get('PYTEST_XDIST_WORKER', '-')}\t{report.when}\t"
                f"{report.duration:.1f}\t{report.outcome}\t{report.nodeid}\n")
