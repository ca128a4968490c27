"""Benchmarks (not timed tests): generation time of an nf=16 pair per kit, and the overhead of our
DRC/LVS wrappers against calling the kit's deck directly on the same GDS.

Targets (issue 2): generation under 1 s; wrapper overhead under 20 %.
Run: make bench   (prints one line per figure)
"""
from __future__ import annotations

import os
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

import odp
from odp import primitives as P
from odp.signoff import sg13g2 as s_ihp
from odp.signoff import sky130 as s_sky

BUILD = Path(__file__).resolve().parents[1] / "build"


def timed(f, n=3):
    ts = []
    for _ in range(n):
        t0 = time.perf_counter()
        f()
        ts.append(time.perf_counter() - t0)
    return statistics.median(ts)


SKY = Path(os.environ["PDK_ROOT"]) / "sky130A"


def direct_sky130(gds: Path, cell: str, run: Path) -> None:
    """The kit's KLayout deck as TOOLCHAIN.md gives it, with the same switches and one thread as the wrapper."""
    run.mkdir(parents=True, exist_ok=True)
    subprocess.run(["klayout", "-b", "-r", str(SKY / "libs.tech/klayout/drc/sky130A_mr.drc"), "-rd", f"input={gds}",
                    "-rd", f"report={run}/d.lyrdb", "-rd", f"top_cell={cell}", "-rd", "feol=1", "-rd", "beol=1",
                    "-rd", "offgrid=1", "-rd", "floating_met=1", "-rd", "thr=1"], cwd=run, capture_output=True, check=True)


def direct_magic_drc(gds: Path, cell: str, run: Path) -> None:
    run.mkdir(parents=True, exist_ok=True)
    (run / "d.tcl").write_text(f"gds read {gds}\nload {cell}\nselect top cell\ndrc style drc(full)\ndrc check\n"
                               "drc catchup\ndrc count total\ndrc listall why\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(SKY / "libs.tech/magic/sky130A.magicrc"),
                    str(run / "d.tcl")], cwd=run, capture_output=True)


def direct_sg13g2_drc(gds: Path, cell: str, run: Path) -> None:
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    subprocess.run([sys.executable, str(s_ihp.RUN_DRC), f"--path={gds}", f"--topcell={cell}", f"--run_dir={run}",
                    "--mp=1", "--run_mode=flat", "--no_density"], cwd=run, env=s_ihp._env(), capture_output=True)


def direct_sg13g2_lvs(gds: Path, spice: Path, run: Path) -> None:
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    subprocess.run([sys.executable, str(s_ihp.RUN_LVS), f"--layout={gds}", f"--netlist={spice}", f"--run_dir={run}",
                    "--run_mode=deep"], cwd=run, env=s_ihp._env(), capture_output=True)


def main() -> None:
    for kn in ("sky130", "ihp-sg13g2"):
        k = odp.kit(kn)
        P.diff_pair(k, 1.0, 0.15, 2, "ABBA", 0, "p")  # warm-up: imports, PCell library load
        t_gen = timed(lambda: P.diff_pair(k, 4.0, 0.15, 16, "ABBA", 2, "p"))
        print(f"{kn}: generate nf=16 ABBA pair with 2 dummies and ring: {t_gen:.3f} s (target < 1 s)")
        c = P.diff_pair(k, 4.0, 0.15, 16, "ABBA", 2, "p", name="bench_pair16")
        out = BUILD / kn / "bench"
        gds, sp = (p.resolve() for p in c.write(out))
        if kn == "sky130":
            t_w = timed(lambda: s_sky._klayout_drc(gds, c.name, out / "w"))
            t_d = timed(lambda: direct_sky130(gds, c.name, out / "d"))
            print(f"{kn}: KLayout DRC wrapper {t_w:.2f} s vs deck direct {t_d:.2f} s: overhead {100 * (t_w / t_d - 1):+.1f} % (target < 20 %)")
            t_w = timed(lambda: s_sky._magic_drc(gds, c.name, out / "mw"))
            t_d = timed(lambda: direct_magic_drc(gds, c.name, out / "md"))
            print(f"{kn}: Magic DRC wrapper {t_w:.2f} s vs magic direct {t_d:.2f} s: overhead {100 * (t_w / t_d - 1):+.1f} % (target < 20 %)")
        else:
            t_w = timed(lambda: s_ihp.drc(gds, c.name, out / "w"))
            t_d = timed(lambda: direct_sg13g2_drc(gds, c.name, out / "d"))
            print(f"{kn}: DRC wrapper {t_w:.2f} s vs run_drc.py direct {t_d:.2f} s: overhead {100 * (t_w / t_d - 1):+.1f} % (target < 20 %)")
            t_w = timed(lambda: s_ihp.lvs(gds, c.name, sp, out / "lw"))
            t_d = timed(lambda: direct_sg13g2_lvs(gds, sp, out / "ld"))
            print(f"{kn}: LVS wrapper {t_w:.2f} s vs run_lvs.py direct {t_d:.2f} s: overhead {100 * (t_w / t_d - 1):+.1f} % (target < 20 %)")


if __name__ == "__main__":
    main()
