"""Spec checker: hold the figures that benches write against spec/spec.json.

    python -m odp.spec --kit sky130 --figures build/sky130/figures [--profile full|short] [--spec spec/spec.json]

Figure files (one per bench, corner and temperature; any *.json under --figures, recursively):

    {"schema": "odp-figure/1", "kit": "sky130", "bench": "pcgen_eff",
     "figures": [{"row": "S5", "value": 0.55, "unit": "ratio",
                  "conditions": {"f_hz": 13.56e6, "q": 100, "corner": "tt", "temp_c": 27, "supply_v": 1.8},
                  "seeds": [1, 2, ...]}]}              # "seeds" only for Monte Carlo rows (S6)

A row's `conditions` grid (or `short`) lists every combination that must have a figure: a figure
matches a combination when each key of the combination is in its `conditions` with the same value
(numbers compared to 1e-6 relative); extra keys are allowed. Several matching figures: the worst
counts. No figure (MISSING), or any matching figure with a wrong unit, a non-number, or MC seeds
other than the table's (BAD): a miss.
Profile "signoff" (odp.signoff.flow): each row lists, per kit, the corner points of the sign-off under
"signoff": {"judged": [point, ...], "info": [point, ...]}; a point is a condition dict whose list values
expand as a grid. Judged points are held against the row's limit like any other; info points (a row the
spec holds at tt only, measured at an extreme corner) must have a figure but give INFO, not PASS/FAIL.
Exit status: 0 when every required figure is present and within its limit, 1 otherwise.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from odp.errors import OdpInputError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "spec.json"
FIGURE_SCHEMA = "odp-figure/1"
KIT_ALIASES = {"sg13g2": "ihp-sg13g2"}


@dataclass
class Verdict:
    row: str
    conditions: dict
    value: float | None
    limit: float
    test: str
    unit: str
    brief: str
    status: str          # PASS, FAIL, MISSING, BAD (a matching figure is broken), INFO (not judged)
    note: str = ""
    judged: bool = True  # False: an information point of the signoff profile

    @property
    def margin(self) -> float | None:
        if self.value is None:
            return None
        return _margin(self.test, self.value, self.limit)


def _margin(test: str, value: float, limit: float) -> float:
    if test == "max":
        return limit - value
    if test == "min":
        return value - limit
    if test == "absmax":
        return limit - abs(value)
    raise OdpInputError("test", test, "max, min, absmax")


def load_spec(path: Path = SPEC) -> dict:
    spec = json.loads(Path(path).read_text())
    if spec.get("schema") != "odp-spec/1":
        raise OdpInputError("spec", str(path), "a file with schema odp-spec/1")
    return spec


def _seeds(s) -> list[int]:
    if isinstance(s, str) and ".." in s:
        a, b = s.split("..")
        return list(range(int(a), int(b) + 1))
    return [int(x) for x in s]


def load_figures(folder: Path, kit: str) -> tuple[list[dict], list[str]]:
    """All figures for `kit` under `folder`, and the problems met while reading (each one a miss)."""
    figs, problems = [], []
    folder = Path(folder)
    if not folder.is_dir():
        return figs, [f"figure folder {folder} does not exist"]
    for p in sorted(folder.rglob("*.json")):
        try:
            d = json.loads(p.read_text())
        except (OSError, json.JSONDecodeError) as e:
            problems.append(f"{p}: unreadable ({e})")
            continue
        if d.get("schema") != FIGURE_SCHEMA:
            problems.append(f"{p}: schema is {d.get('schema')!r}, not {FIGURE_SCHEMA}")
            continue
        if KIT_ALIASES.get(d.get("kit"), d.get("kit")) != kit:
            continue
        for f in d.get("figures", []):
            f = dict(f, _file=str(p), bench=d.get("bench", ""))
            figs.append(f)
    return figs, problems


def _same(a, b) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
        return math.isclose(float(a), float(b), rel_tol=1e-6, abs_tol=1e-12)
    return str(a) == str(b)


def _grid(cond: dict) -> list[dict]:
    keys = list(cond)
    return [dict(zip(keys, vals)) for vals in itertools.product(*(cond[k] for k in keys))]


PROFILES = ("full", "short", "signoff")
OK = ("PASS", "INFO")     # verdicts that are not a miss


def signoff_points(spec: dict, row: dict, kit: str) -> list[tuple[bool, dict]]:
    """(judged, condition) of every sign-off point of `row` on `kit`, grids expanded."""
    ks = row["kits"].get(kit)
    if ks is None:
        raise OdpInputError("kit", kit, ", ".join(row["kits"]))
    so = ks.get("signoff")
    if not isinstance(so, dict) or not so.get("judged"):
        raise OdpInputError("spec", f"row {row['id']} kit {kit}", "a 'signoff' entry with a 'judged' point list")
    out = []
    for judged, pts in ((True, so["judged"]), (False, so.get("info", []))):
        for p in pts:
            out += [(judged, c) for c in _grid({a: v if isinstance(v, list) else [v] for a, v in p.items()})]
    return out


def check(spec: dict, kit: str, figures: list[dict], profile: str = "full") -> list[Verdict]:
    if profile not in PROFILES:
        raise OdpInputError("profile", profile, ", ".join(PROFILES))
    out = []
    for row in spec["rows"]:
        ks = row["kits"].get(kit)
        if ks is None:
            raise OdpInputError("kit", kit, ", ".join(row["kits"]))
        if profile == "signoff":
            wants = signoff_points(spec, row, kit)
        else:
            grid = ks["short"] if profile == "short" and "short" in ks else ks["conditions"]
            wants = [(True, c) for c in _grid(grid)]
        seeds = _seeds(ks["mc"]["seeds"]) if "mc" in ks else None
        for judged, want in wants:
            cands = [f for f in figures if f.get("row") == row["id"]
                     and all(k in f.get("conditions", {}) and _same(f["conditions"][k], v) for k, v in want.items())]
            v = Verdict(row["id"], want, None, ks["limit"], row["test"], row["unit"], ks["brief"], "MISSING",
                        judged=judged)
            good, notes = [], []
            for f in cands:
                val = f.get("value")
                if not isinstance(val, (int, float)) or isinstance(val, bool) or not math.isfinite(val):
                    notes.append(f"{f['_file']}: value {val!r} is not a finite number")
                elif f.get("unit") != row["unit"]:
                    notes.append(f"{f['_file']}: unit {f.get('unit')!r}, table says {row['unit']!r}")
                elif seeds is not None and sorted(f.get("seeds") or []) != seeds:
                    notes.append(f"{f['_file']}: MC seeds {f.get('seeds')!r}, table says {ks['mc']['seeds']}")
                else:
                    good.append(float(val))
            if good:
                v.value = min(good, key=lambda x: _margin(row["test"], x, ks["limit"]))
                v.status = ("PASS" if v.margin >= 0 else "FAIL") if judged else "INFO"
            if notes:   # a broken figure is a defect of its bench: a miss even beside a good one
                v.status = "BAD"
            v.note = "; ".join(notes) if notes else ("" if good else "no figure")
            out.append(v)
    return out


def _fmt(x) -> str:
    return "-" if x is None else f"{x:.4g}"


def report(verdicts: list[Verdict], kit: str, problems: list[str] = ()) -> str:
    sym = {"max": "<=", "min": ">=", "absmax": "|x| <="}
    lines = [f"spec check, kit {kit}",
             f"{'row':4s} {'measured':>10s} {'limit':>12s} {'margin':>10s} {'verdict':8s} conditions | brief's figure"]
    for v in verdicts:
        cond = ",".join(f"{k}={c}" for k, c in v.conditions.items())
        lim = f"{sym[v.test]}{v.limit:g}"
        lines.append(f"{v.row:4s} {_fmt(v.value):>10s} {lim:>12s} {_fmt(v.margin):>10s} {v.status:8s} "
                     f"{cond} [{v.unit}] | {v.brief}" + (f"  ({v.note})" if v.note else ""))
    for p in problems:
        lines.append(f"problem: {p}")
    n_bad = sum(v.status not in OK for v in verdicts)
    lines.append(f"{len(verdicts) - n_bad} of {len(verdicts)} pass; {n_bad} miss"
                 + (f"; {len(problems)} unreadable figure files" if problems else ""))
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Hold bench figures against the specification table.")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--figures", required=True)
    ap.add_argument("--spec", default=str(SPEC))
    ap.add_argument("--profile", default="full", choices=PROFILES)
    a = ap.parse_args(argv)
    kit = KIT_ALIASES.get(a.kit, a.kit)
    spec = load_spec(Path(a.spec))
    if kit not in spec["rows"][0]["kits"]:
        raise OdpInputError("kit", a.kit, ", ".join(spec["rows"][0]["kits"]))
    figs, problems = load_figures(Path(a.figures), kit)
    verdicts = check(spec, kit, figs, a.profile)
    print(report(verdicts, kit, problems))
    return 0 if all(v.status in OK for v in verdicts) and not problems else 1


if __name__ == "__main__":
    sys.exit(main())
