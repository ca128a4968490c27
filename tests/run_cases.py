"""Runs every case of tests/fixtures/cases (each copied unchanged from the issue that names it) from the project's
root, one after another, each with a build folder of its own and one thread per ngspice run:

    .venv/bin/python tests/run_cases.py [NAME ...]        (make cases; make test runs it after pytest)

A case is a folder c-<name> holding run.py (run with this Python) or run.sh (bash). Its verdict:
  PASS         it exits 0 and no row of spec/unmet.json names it;
  listed miss  it exits non-zero, prints at least one FAIL line of its own, and a row of spec/unmet.json names it in
               `cases` (the miss that row records: printed, not a failure of the run);
  FAIL         it exits non-zero and no row names it; or it exits non-zero without a FAIL line of its own (a crash,
               a missing tool or file: a case that could not run is never a listed miss); or it runs past
               TIMEOUT_S; or a listed row names a case that is not in the tree;
  STALE        it exits 0 while a row names it (the row must go).
Exit 1 on any FAIL or STALE.
"""
from __future__ import annotations

import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "fixtures" / "cases"
TIMEOUT_S = 3600            # a case that has not ended by then is a failure, never a pass


def found(folder: Path | None = None) -> dict[str, Path]:
    """Case name -> its entry (run.py or run.sh); a case folder with neither or both is an error."""
    out = {}
    for d in sorted((folder or CASES).glob("c-*")):
        entries = [d / n for n in ("run.py", "run.sh") if (d / n).is_file()]
        if len(entries) != 1:
            raise SystemExit(f"cases: {d} holds {len(entries)} of run.py / run.sh, exactly one needed")
        out[d.name] = entries[0]
    return out


def verdict(rc: int | None, output: str, listed: bool) -> str:
    """PASS, listed miss, FAIL or STALE for one case (rc None: it timed out)."""
    if rc is None:
        return "FAIL"
    if rc == 0:
        return "STALE" if listed else "PASS"
    own_fail = any(line.startswith("FAIL") for line in output.splitlines())
    return "listed miss" if listed and own_fail else "FAIL"


def run_case(entry: Path) -> tuple[int | None, str, float]:
    """Run one case from the project's root; (exit code or None on time-out, output, seconds)."""
    env = dict(os.environ, OMP_NUM_THREADS="1", ODP_PY=sys.executable,
               ODP_BUILD=tempfile.mkdtemp(prefix=f"odp-{entry.parent.name}-"))
    cmd = [sys.executable, str(entry)] if entry.suffix == ".py" else ["bash", str(entry)]
    t0 = time.monotonic()
    try:
        p = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
        return p.returncode, p.stdout + p.stderr, time.monotonic() - t0
    except subprocess.TimeoutExpired as e:
        out = (e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        return None, out + f"\n(timed out after {TIMEOUT_S} s)", time.monotonic() - t0


def main(argv=None) -> int:
    sys.path.insert(0, str(ROOT))
    from odp import unmet
    names = list(argv if argv is not None else sys.argv[1:])
    cases = found()
    listed = unmet.listed_cases(unmet.load())
    bad = ran = 0
    for name in sorted(set(listed) - set(cases)):
        print(f"FAIL {name}: named by spec/unmet.json ({'; '.join(listed[name])}) but not in {CASES.relative_to(ROOT)}")
        bad += 1
    for name in names:
        if name not in cases:
            print(f"FAIL {name}: no such case in {CASES.relative_to(ROOT)} ({', '.join(cases) or 'none'})")
            bad += 1
    for name, entry in cases.items():
        if names and name not in names:
            continue
        rc, out, secs = run_case(entry)
        ran += 1
        v = verdict(rc, out, name in listed)
        print(f"case {name}: {v} (exit {rc}, {secs:.0f} s)" + (f": the miss of {'; '.join(listed[name])}"
                                                              if v == "listed miss" else ""), flush=True)
        print("\n".join(f"    {line}" for line in out.rstrip().splitlines()[-20:]), flush=True)
        if v == "STALE":
            print(f"    {name} passes: remove its row from spec/unmet.json")
        bad += v in ("FAIL", "STALE")
    print(f"cases: {ran} of {len(cases)} run, {bad} failed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
