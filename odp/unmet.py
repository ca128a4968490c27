"""The one list of unmet figures: spec/unmet.json.

A figure that misses its limit is either a defect (the checker fails) or a known shortfall written down here
with its measured value, the reason it misses and the issue that will meet it. The spec checker (odp.spec)
accepts a miss only when this list holds that exact row, kit and condition with the same value (within
VALUE_TOL relative; a figure with no number, e.g. a run in which a seed did not simulate, is listed with
value null). The list can neither hide a new miss (another condition or another value fails) nor keep a
stale row (a listed figure that now passes fails until its row is removed). No release is tagged while
the list holds a row (`make release`).

    {"schema": "odp-unmet/1",
     "rows": [{"row": "S1", "kit": "ihp-sg13g2", "profile": "mc",
               "conditions": {"corner": "tt", "temp_c": 27, "supply_v": 0.9, "variation": "mismatch"},
               "value": 16, "limit": 0, "unit": "count",
               "measured_by": "make mc N=200 KIT=ihp-sg13g2 VAR=mismatch", "measured_on": "2026-12-16",
               "reason": "...", "meets_it": "issue 26"}]}

A row's `conditions` must all be in the figure's conditions with the same value; the figure may carry more.
`profile` names the spec checker profile (odp.spec.PROFILES) of the command that measures it.

    python -m odp.unmet            print the list (CI prints it at the end of every run)
    python -m odp.unmet --release  exit 1 while the list holds a row
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from odp.errors import OdpInputError

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "spec" / "unmet.json"
SCHEMA = "odp-unmet/1"
VALUE_TOL = 0.01            # a listed value is the measured one within 1 % (simulator noise, not a redesign)
FIELDS = ("row", "kit", "profile", "conditions", "value", "limit", "unit", "measured_by", "measured_on", "reason",
          "meets_it")


@dataclass
class Unmet:
    row: str
    kit: str
    profile: str
    conditions: dict
    value: float | None
    limit: float
    unit: str
    measured_by: str
    measured_on: str
    reason: str
    meets_it: str

    def matches(self, row: str, kit: str, cond: dict) -> bool:
        """Same row and kit, and every listed condition in `cond` with the same value."""
        from odp.spec import _same
        return (self.row == row and self.kit == kit
                and all(a in cond and _same(cond[a], b) for a, b in self.conditions.items()))

    def same_value(self, value) -> bool:
        if self.value is None or value is None:
            return self.value is None and value is None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            return False
        return abs(float(value) - self.value) <= VALUE_TOL * abs(self.value) + 1e-15

    def label(self) -> str:
        cond = ",".join(f"{a}={b}" for a, b in self.conditions.items())
        return f"{self.row} {self.kit} [{self.profile}] {cond}"

    def line(self) -> str:
        v = "no figure" if self.value is None else f"{self.value:.4g} {self.unit}"
        return (f"{self.label()}: measured {v}, limit {self.limit:g} {self.unit}; {self.reason} "
                f"-> {self.meets_it} (measured by `{self.measured_by}`, {self.measured_on})")


def validate(doc: dict, spec: dict) -> list[str]:
    """Problems of the list against the specification: unknown row or kit, a limit other than the one in force,
    a value that would pass (a stale row), a missing field, a row listed twice."""
    from odp.spec import PROFILES, _margin
    probs = []
    if doc.get("schema") != SCHEMA:
        return [f"schema is {doc.get('schema')!r}, not {SCHEMA}"]
    rows = {r["id"]: r for r in spec["rows"]}
    seen = set()
    for i, u in enumerate(doc.get("rows", [])):
        where = f"unmet row {i + 1}"
        miss = [f for f in FIELDS if f not in u]
        if miss:
            probs.append(f"{where}: missing {', '.join(miss)}")
            continue
        r = rows.get(u["row"])
        if r is None or u["kit"] not in r["kits"]:
            probs.append(f"{where}: no spec row {u['row']} for kit {u['kit']}")
            continue
        ks = r["kits"][u["kit"]]
        if u["profile"] not in PROFILES:
            probs.append(f"{where}: profile {u['profile']!r} not one of {', '.join(PROFILES)}")
        if not isinstance(u["conditions"], dict) or not u["conditions"]:
            probs.append(f"{where}: conditions must be a non-empty object")
        if u["limit"] != ks["limit"] or u["unit"] != r["unit"]:
            probs.append(f"{where}: limit {u['limit']} {u['unit']}, spec holds {ks['limit']} {r['unit']}")
        v = u["value"]
        if v is not None and _margin(r["test"], float(v), ks["limit"]) >= 0:
            probs.append(f"{where}: value {v} meets the limit: a met figure is not listed")
        if not re.search(r"\bissue \d+\b", u["meets_it"]):
            probs.append(f"{where}: meets_it {u['meets_it']!r} names no issue ('issue N')")
        if not str(u["reason"]).strip() or not str(u["measured_by"]).strip():
            probs.append(f"{where}: reason and measured_by must say something")
        key = (u["row"], u["kit"], u["profile"], json.dumps(u["conditions"], sort_keys=True))
        if key in seen:
            probs.append(f"{where}: listed twice")
        seen.add(key)
    return probs


def load(path: Path = UNMET, spec: dict | None = None) -> list[Unmet]:
    """The list, checked against the specification; a broken list is an input error, never an empty list."""
    from odp.spec import load_spec
    path = Path(path)
    if not path.exists():
        raise OdpInputError("unmet", str(path), "an existing spec/unmet.json (an empty list is {'rows': []})")
    return from_doc(json.loads(path.read_text()), spec if spec is not None else load_spec(), str(path))


def from_doc(doc: dict, spec: dict, where: str = "unmet list") -> list[Unmet]:
    probs = validate(doc, spec)
    if probs:
        raise OdpInputError("unmet", f"{where}: {probs[0]}" + (f" (+{len(probs) - 1} more)" if len(probs) > 1 else ""),
                            "rows that name a spec row, its limit, a missing value and the issue that meets it")
    return [Unmet(**{f: u[f] for f in FIELDS}) for u in doc["rows"]]


def report(rows: list[Unmet]) -> str:
    head = f"unmet figures (spec/unmet.json): {len(rows)} row{'s' if len(rows) != 1 else ''}"
    return "\n".join([head] + [f"  {u.line()}" for u in rows])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Print the list of unmet figures; --release fails while it holds a row.")
    ap.add_argument("--unmet", default=str(UNMET))
    ap.add_argument("--release", action="store_true", help="exit 1 while the list holds a row (make release)")
    a = ap.parse_args(argv)
    rows = load(Path(a.unmet))
    print(report(rows))
    if a.release and rows:
        print(f"release refused: {len(rows)} unmet figure(s) in {a.unmet}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OdpInputError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
