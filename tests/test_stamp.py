"""odp.stamp: the commit and date a run writes beside its figures (datasheet, sign-off figure file, ECRL grid)."""
from __future__ import annotations

import re
import subprocess

from odp import stamp


def _git(d, *a):
    subprocess.run(["git", *a], cwd=d, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t", "PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(d)})


def test_commit_clean_changed_and_outside_a_clone(tmp_path):
    assert stamp.commit(tmp_path) == "not a git clone"
    _git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("1\n")
    _git(tmp_path, "add", "a.txt")
    _git(tmp_path, "commit", "-q", "-m", "a")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    assert stamp.commit(tmp_path) == head
    (tmp_path / "b.txt").write_text("untracked\n")          # untracked files (build outputs) do not count
    assert stamp.commit(tmp_path) == head
    (tmp_path / "a.txt").write_text("2\n")
    assert stamp.commit(tmp_path) == head + "+changes"


def test_run_stamp_and_its_text():
    s = stamp.run_stamp()
    assert re.fullmatch(r"\d{4}-\d{2}-\d{2}", s["date"]) and s["commit"]
    assert stamp.text({"commit": "abc1234", "date": "2026-12-17"}) == "commit abc1234, 2026-12-17"
    assert stamp.text(None) == stamp.text({}) == "commit not recorded"
