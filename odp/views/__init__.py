"""Hand-over views of the signed-off blocks (issue 8): LEF (odp.views.lef), Verilog model of the adder
(odp.views.verilog). `make views KIT=...` writes them to views/<kit>/ and views/."""
from __future__ import annotations

from pathlib import Path


# the packages a block's layout is generated from: a built GDS older than any of them is stale
LAYOUT_SOURCES = ("kit", "devices", "primitives", "cells", "ecrl.py", "route", "blocks")


def _layout_sources_mtime() -> float:
    root = Path(__file__).resolve().parents[1]
    files = [f for s in LAYOUT_SOURCES for f in ([root / s] if s.endswith(".py") else (root / s).rglob("*.py"))]
    return max(f.stat().st_mtime for f in files)


def _fresh(gds: Path) -> bool:
    return gds.exists() and gds.with_suffix(".spice").exists() and gds.stat().st_mtime >= _layout_sources_mtime()


def built_block(k, block: str, build: Path, fallback: Path | None = None) -> Path:
    """GDS of a block as `make adder4` / `make pcgen-layout` leaves it (build/<kit>/<block>/<block>.gds,
    with its schematic .spice beside it, not older than the layout sources); else the layout generated
    without sign-off into `fallback` (default build/<kit>/tests/views/<block>/), reused there while it is
    not older than the sources. A lock file serialises parallel test workers. Returns the GDS path."""
    import fcntl
    gds = Path(build) / k.name / block / f"{block}.gds"
    if _fresh(gds):
        return gds
    out = Path(fallback or Path(build) / k.name / "tests" / "views" / block)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not _fresh(out / f"{block}.gds"):
            if block == "adder4":
                from odp.blocks.adder4 import adder4
                adder4(k, log=lambda *a: None).write(out)
            else:
                from odp.blocks import pcgen_layout as pl
                pl.layout(k, pl.small_design(k.name)).write(out)
    return out / f"{block}.gds"
