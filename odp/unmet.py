"""The one list of what the specification asks and the tree does not yet give: spec/unmet.json.

Two kinds of row:

- a **figure** that misses its limit: spec row, kit, checker profile, condition, the measured value (null: the run
  gave no number, e.g. a seed that did not simulate), the limit, why it misses, the command that measured it, and
  the issue that will meet it. The spec checker (odp.spec) accepts a miss only when this list holds that row, kit
  and condition with the same value (within VALUE_TOL relative); a listed figure that now passes is STALE.
- a **deliverable** the specification names that is not built, or not measured as the specification writes it: a
  row, cell, block, bench, view, corner set or planted fault. It names the specification's item (`item`: a row id
  of spec/spec.json "rows" or an id of its "items"), where the specification says it (`spec_ref`), the kits, the
  best figure so far if any, why, and the issue that will meet it ("issue N", or "none filed yet").

Every row may carry `analysis` (a section of a document in this tree, "docs/<file>.md#<heading>"), `attempts`
(each {"command", "date", "figure"}) and `cases`: the cases of tests/fixtures/cases (copied unchanged from the
issues that name them) that fail for the reason this row gives; tests/run_cases.py counts such a case's failure as
this listed miss, and its pass as a stale row. The list is empty only when everything is built and met. No release is
tagged while a row lacks its analysis, three recorded attempts that show it out of reach, and its best figure
(`make release`: `python -m odp.unmet --release`).

    {"schema": "odp-unmet/2",
     "rows": [{"kind": "figure", "row": "S1", "kit": "ihp-sg13g2", "profile": "mc",
               "conditions": {"corner": "tt", "temp_c": 27, "supply_v": 0.9, "variation": "mismatch"},
               "value": 16, "limit": 0, "unit": "count",
               "measured_by": "make mc N=200 KIT=ihp-sg13g2 VAR=mismatch", "measured_on": "2026-12-16",
               "reason": "...", "meets_it": "issue 26"},
              {"kind": "deliverable", "item": "p2_2n2p", "what": "block", "spec_ref": "Phase 2: 2N2P generator",
               "kits": ["sky130", "ihp-sg13g2"], "best": null, "reason": "not drawn", "meets_it": "none filed yet"}]}

    python -m odp.unmet            print the list (CI prints it at the end of every run)
    python -m odp.unmet --release  exit 1 unless every row shows analysis, three attempts and its best figure
"""
from __future__ import annotations

import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from odp.errors import ArgumentParser, OdpInputError

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "spec" / "unmet.json"
SCHEMA = "odp-unmet/2"
VALUE_TOL = 0.01            # a listed value is the measured one within 1 % (simulator noise, not a redesign)
KINDS = ("figure", "deliverable")
COMMON = ("kind", "reason", "meets_it")
FIGURE_FIELDS = ("row", "kit", "profile", "conditions", "value", "limit", "unit", "measured_by", "measured_on")
DELIVERABLE_FIELDS = ("item", "what", "spec_ref", "kits", "best")
OPTIONAL = ("analysis", "attempts", "cases")
CASE = re.compile(r"^c-[a-z0-9-]+$")
WHAT = ("row", "cell", "block", "bench", "view", "corner set", "fault", "check")
ATTEMPTS_FOR_RELEASE = 3
NO_ISSUE = "none filed yet"
DATE = re.compile(r"^\d{4}-\d{2}-\d{2}$")


@dataclass
class Unmet:
    kind: str
    reason: str
    meets_it: str
    # figure rows
    row: str = ""
    kit: str = ""
    profile: str = ""
    conditions: dict = field(default_factory=dict)
    value: float | None = None
    limit: float | None = None
    unit: str = ""
    measured_by: str = ""
    measured_on: str = ""
    # deliverable rows
    item: str = ""
    what: str = ""
    spec_ref: str = ""
    kits: list = field(default_factory=list)
    best: object = None
    # both: what a release needs
    analysis: str = ""
    attempts: list = field(default_factory=list)
    cases: list = field(default_factory=list)

    @property
    def is_figure(self) -> bool:
        return self.kind == "figure"

    def matches(self, row: str, kit: str, cond: dict) -> bool:
        """A figure row of the same spec row and kit with every listed condition in `cond` at the same value."""
        from odp.spec import _same
        return (self.is_figure and self.row == row and self.kit == kit
                and all(a in cond and _same(cond[a], b) for a, b in self.conditions.items()))

    def same_value(self, value) -> bool:
        if self.value is None or value is None:
            return self.value is None and value is None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            return False
        return abs(float(value) - self.value) <= VALUE_TOL * abs(self.value) + 1e-15

    def label(self) -> str:
        if not self.is_figure:
            return f"{self.item} ({self.what}) {'/'.join(self.kits)}"
        cond = ",".join(f"{a}={b}" for a, b in self.conditions.items())
        return f"{self.row} {self.kit} [{self.profile}] {cond}"

    def line(self) -> str:
        if not self.is_figure:
            best = "" if self.best in (None, "") else f" Best so far: {self.best}."
            return f"[not built] {self.label()}: {self.spec_ref}. {self.reason.rstrip('.')}.{best} -> {self.meets_it}"
        v = "no figure" if self.value is None else f"{self.value:.4g} {self.unit}"
        return (f"[figure] {self.label()}: measured {v}, limit {self.limit:g} {self.unit}; {self.reason} "
                f"-> {self.meets_it} (measured by `{self.measured_by}`, {self.measured_on})")


def spec_items(spec: dict) -> dict[str, dict]:
    """Every item of the specification a deliverable row may name: the table's rows and spec.json "items"."""
    out = {r["id"]: {"id": r["id"], "kind": "row", "status": "row"} for r in spec["rows"]}
    out.update({i["id"]: i for i in spec.get("items", [])})
    return out


def _validate_figure(u: dict, rows: dict, where: str) -> list[str]:
    from odp.spec import PROFILES, _margin
    probs = []
    r = rows.get(u["row"])
    if r is None or u["kit"] not in r["kits"]:
        return [f"{where}: no spec row {u['row']} for kit {u['kit']}"]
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
    if not str(u["measured_by"]).strip() or not DATE.match(str(u["measured_on"])):
        probs.append(f"{where}: measured_by must name the command and measured_on a date (YYYY-MM-DD)")
    return probs


def _validate_deliverable(u: dict, items: dict, kits: set, where: str) -> list[str]:
    probs = []
    it = items.get(u["item"])
    if it is None:
        probs.append(f"{where}: item {u['item']!r} is not a row or item of spec/spec.json")
    elif it.get("status") == "built":
        probs.append(f"{where}: item {u['item']!r} is marked built in spec/spec.json")
    if u["what"] not in WHAT:
        probs.append(f"{where}: what {u['what']!r} not one of {', '.join(WHAT)}")
    if not str(u["spec_ref"]).strip():
        probs.append(f"{where}: spec_ref must say where the specification names it")
    if not isinstance(u["kits"], list) or not u["kits"] or not set(u["kits"]) <= kits:
        probs.append(f"{where}: kits {u['kits']!r} must be a non-empty list of {', '.join(sorted(kits))}")
    return probs


def validate(doc: dict, spec: dict) -> list[str]:
    """Problems of the list against the specification: unknown row, item or kit, a limit other than the one in
    force, a value that would pass (a stale row), a missing field, a row listed twice, no issue named."""
    probs = []
    if doc.get("schema") != SCHEMA:
        return [f"schema is {doc.get('schema')!r}, not {SCHEMA}"]
    if not isinstance(doc.get("rows"), list):
        return ["no 'rows' list (an empty list is written \"rows\": [])"]
    rows = {r["id"]: r for r in spec["rows"]}
    items = spec_items(spec)
    kits = {k for r in spec["rows"] for k in r["kits"]}
    seen = set()
    for i, u in enumerate(doc.get("rows", [])):
        where = f"unmet row {i + 1}"
        if u.get("kind") not in KINDS:
            probs.append(f"{where}: kind {u.get('kind')!r} not one of {', '.join(KINDS)}")
            continue
        own = FIGURE_FIELDS if u["kind"] == "figure" else DELIVERABLE_FIELDS
        miss = [f for f in (*COMMON, *own) if f not in u]
        extra = [f for f in u if f not in (*COMMON, *own, *OPTIONAL)]
        if miss or extra:
            probs.append(f"{where}: " + "; ".join(([f"missing {', '.join(miss)}"] if miss else [])
                                                  + ([f"unknown {', '.join(extra)}"] if extra else [])))
            continue
        probs += (_validate_figure(u, rows, where) if u["kind"] == "figure"
                  else _validate_deliverable(u, items, kits, where))
        if not (re.fullmatch(r"issue \d+", u["meets_it"]) or u["meets_it"] == NO_ISSUE):
            probs.append(f"{where}: meets_it {u['meets_it']!r} is neither 'issue N' nor '{NO_ISSUE}'")
        if not str(u["reason"]).strip():
            probs.append(f"{where}: reason must say why")
        if "cases" in u and (not isinstance(u["cases"], list) or not u["cases"]
                             or not all(isinstance(c, str) and CASE.match(c) for c in u["cases"])):
            probs.append(f"{where}: cases {u['cases']!r} must be a non-empty list of case names (c-...)")
        key = json.dumps({k: u[k] for k in ("kind", "row", "kit", "profile", "conditions", "item") if k in u},
                         sort_keys=True)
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
    try:
        doc = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise OdpInputError("unmet", f"{path}: not JSON ({e})", "an odp-unmet/2 document") from None
    if not isinstance(doc, dict):
        raise OdpInputError("unmet", f"{path}: a {type(doc).__name__}", "an odp-unmet/2 document (an object)")
    return from_doc(doc, spec if spec is not None else load_spec(), str(path))


def from_doc(doc: dict, spec: dict, where: str = "unmet list") -> list[Unmet]:
    probs = validate(doc, spec)
    if probs:
        raise OdpInputError("unmet", f"{where}: {probs[0]}" + (f" (+{len(probs) - 1} more)" if len(probs) > 1 else ""),
                            "rows that name a spec row or item, its limit, the value or best figure, and the issue")
    return [Unmet(**u) for u in doc["rows"]]


def _section_exists(ref: str, root: Path) -> bool:
    """'docs/x.md#some-heading': the file exists in the tree and has a heading whose slug is some-heading."""
    m = re.fullmatch(r"([\w./-]+\.md)#([\w-]+)", ref or "")
    if not m or ".." in m.group(1):
        return False
    p = root / m.group(1)
    if not p.is_file():
        return False
    slugs = {re.sub(r"[^\w\s-]", "", h.strip().lower()).replace(" ", "-")
             for h in re.findall(r"^#+\s+(.*)$", p.read_text(), re.M)}
    return m.group(2) in slugs


def release_problems(rows: list[Unmet], root: Path = ROOT) -> list[str]:
    """Why a release is refused: each row left on the list must show an analysis (a section of a document in the
    tree), at least three recorded attempts (command, date, figure each) and its best figure."""
    probs = []
    for u in rows:
        why = []
        if not _section_exists(u.analysis, root):
            why.append(f"no analysis section ({u.analysis or 'none given'})")
        good = [a for a in u.attempts if isinstance(a, dict) and str(a.get("command", "")).strip()
                and DATE.match(str(a.get("date", ""))) and str(a.get("figure", "")).strip()]
        if len(good) < ATTEMPTS_FOR_RELEASE:
            why.append(f"{len(good)} recorded attempts (command, date, figure), {ATTEMPTS_FOR_RELEASE} needed")
        best = u.value if u.is_figure else u.best
        if best in (None, ""):
            why.append("no best figure")
        if why:
            probs.append(f"{u.label()}: " + "; ".join(why))
    return probs


def listed_cases(rows: list[Unmet]) -> dict[str, list[str]]:
    """Case name -> labels of the rows whose miss it shows."""
    out: dict[str, list[str]] = {}
    for u in rows:
        for c in u.cases:
            out.setdefault(c, []).append(u.label())
    return out


def report(rows: list[Unmet]) -> str:
    n_fig = sum(u.is_figure for u in rows)
    head = (f"unmet (spec/unmet.json): {len(rows)} row{'s' if len(rows) != 1 else ''}, {n_fig} figures that miss, "
            f"{len(rows) - n_fig} deliverables not built or not measured as written")
    return "\n".join([head] + [f"  {u.line()}" for u in rows])


def main(argv=None) -> int:
    ap = ArgumentParser(description="Print the unmet list; --release fails unless every row left on it "
                                             "shows analysis, three attempts and its best figure.")
    ap.add_argument("--unmet", default=str(UNMET))
    ap.add_argument("--release", action="store_true", help="make release: refuse while a row is not shown out of reach")
    a = ap.parse_args(argv)
    rows = load(Path(a.unmet))
    print(report(rows))
    if a.release:
        probs = release_problems(rows)
        for p in probs:
            print(f"release refused: {p}", file=sys.stderr)
        if probs:
            print(f"release refused: {len(probs)} of {len(rows)} rows not shown out of reach ({a.unmet})",
                  file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.unmet"))
