"""Wall time of `make adder4` per kit — generation (place + route), DRC (with density), LVS and PEX
separately — and of one exhaustive add bench (tt 27 C, high supply, FAST settings of odp.bench.adder_bench).

    python benchmarks/bench_adder4.py [--kits sky130,ihp-sg13g2] [--no-pex] [--bench extracted|schematic|none]
                                      [--patterns 512] [--no-build]

Prints a table (with the number of cores the process may use) and writes build/bench_adder4.json. Target
(issue 5): full adder sign-off under 5 min per kit on 2 cores; run it under `taskset -c 0,1` to measure that.
`--no-build` reads the stage times of the last `make adder4` (build/<kit>/adder4/timing.json) instead.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--kits", default="sky130,ihp-sg13g2")
    ap.add_argument("--no-pex", action="store_true")
    ap.add_argument("--bench", choices=("extracted", "schematic", "none"), default="extracted")
    ap.add_argument("--patterns", type=int, default=512)
    ap.add_argument("--no-build", action="store_true")
    a = ap.parse_args()
    cores = len(os.sched_getaffinity(0))
    env = dict(os.environ)
    rows = {}
    for kit in a.kits.split(","):
        out = ROOT / "build" / kit / "adder4"
        cmd = [sys.executable, "-m", "odp.blocks.adder4", "--kit", kit, "--out", str(out)] + (["--no-pex"] if a.no_pex else [])
        wall, code = float("nan"), None
        if not a.no_build:
            t0 = time.perf_counter()
            p = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
            wall, code = time.perf_counter() - t0, p.returncode
        tj = json.loads((out / "timing.json").read_text())
        rows[kit] = {"wall_s": wall, **{f"{k}_s": v for k, v in tj["seconds"].items()}, "clean": tj["clean"],
                     "exit": code}
        if a.bench != "none":
            t0 = time.perf_counter()
            b = subprocess.run([sys.executable, "-c", "import odp; from odp.bench import adder_bench as B; "
                                f"r = B.run(odp.kit('{kit}'), B.S1['{kit}'][1], npat={a.patterns}, "
                                f"extracted={a.bench == 'extracted'}); print(r['errors'], r['seconds'])"],
                               cwd=ROOT, env=env, capture_output=True, text=True)
            rows[kit]["exhaustive_bench_s"] = time.perf_counter() - t0
            rows[kit]["exhaustive_errors"] = b.stdout.split()[0] if b.returncode == 0 else f"failed: {b.stderr[-200:]}"
            rows[kit]["bench"] = f"{a.bench}, {a.patterns} patterns"
    cols = ["wall_s", "generate_s", "drc_s", "lvs_s", "pex_s", "exhaustive_bench_s", "clean", "exhaustive_errors"]
    print(f"cores available to this process: {cores}")
    print(f"{'kit':12s} " + " ".join(f"{c:>18s}" for c in cols))
    for kit, r in rows.items():
        print(f"{kit:12s} " + " ".join(f"{r.get(c, '-'):>18.1f}" if isinstance(r.get(c), float) else f"{str(r.get(c, '-')):>18s}"
                                        for c in cols))
    (ROOT / "build" / "bench_adder4.json").write_text(json.dumps({"nproc": os.cpu_count(), "cores": cores, "rows": rows}, indent=1))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
