"""Structured results of the sign-off wrappers. Exit codes are never trusted: every field is read from a report."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb


@dataclass
class DrcResult:
    deck: str                      # e.g. 'magic drc(full)', 'klayout sky130A_mr.drc', 'klayout run_drc.py'
    clean: bool
    errors_by_rule: dict[str, int] = field(default_factory=dict)
    report: Path | None = None
    seconds: float = 0.0

    @property
    def total(self) -> int:
        return sum(self.errors_by_rule.values())


@dataclass
class LvsResult:
    tool: str
    match: bool
    pins_ok: bool = True
    property_errors: int = 0       # device size mismatches
    messages: list[str] = field(default_factory=list)
    report: Path | None = None
    seconds: float = 0.0


@dataclass
class PexResult:
    tool: str
    netlist: Path
    n_res: int = 0
    n_cap: int = 0
    seconds: float = 0.0


def table(rows: list[tuple[str, str, str]]) -> str:
    """A plain-text table: check, result, details."""
    w0 = max([len(r[0]) for r in rows] + [5])
    w1 = max([len(r[1]) for r in rows] + [6])
    lines = [f"{'check':<{w0}}  {'result':<{w1}}  details"]
    lines += [f"{a:<{w0}}  {b:<{w1}}  {c}" for a, b, c in rows]
    return "\n".join(lines)


def count_lyrdb(path: Path) -> dict[str, int]:
    """Items per category of a KLayout report database (quotes stripped from the names)."""
    db = rdb.ReportDatabase("")
    db.load(str(path))
    out: dict[str, int] = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        name = cat.path().strip("'\"")
        out[name] = out.get(name, 0) + 1
    return out
