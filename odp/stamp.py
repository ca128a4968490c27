"""The stamp a run writes beside its figures, so that a table or plot names the tree that made it: the commit
(short hash, "+changes" when the working tree differs from it) and the UTC date. Outside a git clone the
commit reads "not a git clone"."""
from __future__ import annotations

import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def commit(root: Path = ROOT) -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              timeout=30)
        if head.returncode != 0:
            return "not a git clone"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        return "not a git clone"
    return head.stdout.strip() + ("+changes" if dirty else "")


def run_stamp(root: Path = ROOT) -> dict:
    """{"commit": ..., "date": "YYYY-MM-DD"} of a run made now."""
    return {"commit": commit(root), "date": time.strftime("%Y-%m-%d", time.gmtime())}


def text(stamp: dict | None) -> str:
    """"commit abc1234, 2026-12-17" for a stamp; what is missing is said."""
    if not stamp or not stamp.get("commit"):
        return "commit not recorded"
    return f"commit {stamp['commit']}" + (f", {stamp['date']}" if stamp.get("date") else "")
