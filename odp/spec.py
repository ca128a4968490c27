"""Spec checker: hold the figures that benches write against spec/spec.json.

    python -m odp.spec --kit sky130 --figures build/sky130/figures [--profile full|short|signoff|mc]
                       [--spec spec/spec.json] [--unmet spec/unmet.json]

Figure files (one per bench, corner and temperature; any *.json under --figures, recursively):

    {"schema": "odp-figure/1", "kit": "sky130", "bench": "pcgen_eff",
     "figures": [{"row": "S5", "value": 0.55, "unit": "ratio",
                  "conditions": {"f_hz": 13.56e6, "q": 100, "corner": "tt", "temp_c": 27, "supply_v": 1.8},
                  "seeds": [1, 2, ...]}]}              # "seeds" only for Monte Carlo rows (S6)

A row's `conditions` grid (or `short`) lists every combination that must have a figure: a figure
matches a combination when each key of the combination is in its `conditions` with the same value
(numbers compared to 1e-6 relative); extra keys are allowed. Several matching figures: the worst
counts. No figure (MISSING), or any matching figure with a wrong unit, a non-number, MC seeds that do not
hold the table's seed list, or fewer adder patterns than the row's "patterns" entry asks in this profile
(BAD): a miss, unless spec/unmet.json lists that figure with its value (odp.unmet: UNMET); a listed
figure that passes is STALE, a miss until its row is removed.
A figure file may say which profile it was made for ("profile": "signoff" from odp.signoff.flow, "mc" from
odp.bench.mc); such figures count in that profile only. Profile "mc" (make mc): the rows with an "mc_grid"
(S1 over mismatch and process seeds at the supply ends, S6 per variation).
Profile "signoff" (odp.signoff.flow): each row lists, per kit, the corner points of the sign-off under
"signoff": {"judged": [point, ...], "info": [point, ...]}; a point is a condition dict whose list values
expand as a grid. Judged points are held against the row's limit like any other; info points (a row the
spec holds at tt only, measured at an extreme corner) must have a figure but give INFO, not PASS/FAIL.
Exit status: 0 when every required figure is present and within its limit, 1 otherwise.
"""
from __future__ import annotations

import itertools
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from odp.errors import ArgumentParser, OdpInputError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "spec.json"
FIGURE_SCHEMA = "odp-figure/1"
KIT_ALIASES = {"sg13g2": "ihp-sg13g2"}
# the keys of a row's kit entry (load_spec refuses any other)
KIT_KEYS = frozenset({"limit", "reason", "added", "conditions", "signoff", "short", "patterns", "mc", "mc_grid"})


@dataclass
class Verdict:
    row: str
    conditions: dict
    value: float | None
    limit: float
    test: str
    unit: str
    status: str          # PASS, FAIL, MISSING, BAD (a matching figure is broken), INFO (not judged),
                         # UNMET (a miss listed in spec/unmet.json with this value), STALE (listed, but passes)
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
    # a limit is the specification's: no row carries a limit of its own making (the former "revised" flag); a
    # stricter row stands beside it under its own id ("added": the row it stands beside). The limit is stated
    # once: a kit entry holds only the keys below, so no second figure (a text restating the limit) rides beside it
    for r in spec["rows"]:
        for kit, ks in r["kits"].items():
            if "revised" in ks or "limit" not in ks:
                raise OdpInputError("spec", f"{path}: row {r['id']} kit {kit}",
                                    "the specification's limit only (no 'revised' limit)")
            extra = sorted(set(ks) - KIT_KEYS)
            if extra:
                raise OdpInputError("spec", f"{path}: row {r['id']} kit {kit} key {', '.join(extra)}",
                                    "the specification's limit stated once; keys " + ", ".join(sorted(KIT_KEYS)))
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
        figs += file_figures(d, p)
    return figs, problems


def file_figures(doc: dict, path: Path) -> list[dict]:
    """The figures of one odp-figure/1 document, each tagged with its file, bench and profile."""
    return [dict(f, _file=str(path), bench=doc.get("bench", ""), _profile=doc.get("profile"))
            for f in doc.get("figures", [])]


def _same(a, b) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
        return math.isclose(float(a), float(b), rel_tol=1e-6, abs_tol=1e-12)
    return str(a) == str(b)


def _grid(cond: dict) -> list[dict]:
    keys = list(cond)
    return [dict(zip(keys, vals)) for vals in itertools.product(*(cond[k] for k in keys))]


PROFILES = ("full", "short", "signoff", "mc")
OK = ("PASS", "INFO", "UNMET")     # verdicts that are not a miss (UNMET: a miss written in spec/unmet.json)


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


def required_patterns(ks: dict, profile: str) -> int | None:
    """Adder patterns a figure of this row must cover in `profile` (None: the row counts no patterns)."""
    n = (ks.get("patterns") or {}).get(profile)
    return None if n is None else int(n)


def wanted(spec: dict, row: dict, kit: str, profile: str) -> list[tuple[bool, dict]]:
    """(judged, condition) of every combination that must have a figure in `profile`."""
    ks = row["kits"][kit]
    if profile == "signoff":
        return signoff_points(spec, row, kit)
    if profile == "mc":
        return [(True, c) for c in _grid(ks["mc_grid"])] if "mc_grid" in ks else []
    grid = ks["short"] if profile == "short" and "short" in ks else ks["conditions"]
    return [(True, c) for c in _grid(grid)]


def _judge_figure(f: dict, row: dict, ks: dict, seeds, patterns) -> tuple[str, float | None, str]:
    """(PASS | FAIL | BAD, value, note) of one figure against its row."""
    val = f.get("value")
    if not isinstance(val, (int, float)) or isinstance(val, bool) or not math.isfinite(val):
        why = f"; {f['why']}" if f.get("why") else ""
        return "BAD", None, f"{f['_file']}: value {val!r} is not a finite number{why}"
    if f.get("unit") != row["unit"]:
        return "BAD", float(val), f"{f['_file']}: unit {f.get('unit')!r}, table says {row['unit']!r}"
    if seeds is not None and not set(seeds) <= set(f.get("seeds") or []):
        return "BAD", float(val), (f"{f['_file']}: MC seeds {_seed_text(f.get('seeds'))} do not hold the table's "
                                   f"{ks['mc']['seeds']} ({len(set(seeds) - set(f.get('seeds') or []))} missing)")
    if patterns is not None:
        got = f.get("conditions", {}).get("patterns")
        if not isinstance(got, int) or got < patterns:
            return "BAD", float(val), f"{f['_file']}: {got} patterns, the row needs {patterns} in this profile"
    ok = _margin(row["test"], float(val), ks["limit"]) >= 0
    return ("PASS" if ok else "FAIL"), float(val), ""


def _seed_text(s) -> str:
    s = sorted(s or [])
    return f"{s[0]}..{s[-1]} ({len(s)})" if len(s) > 3 and s == list(range(s[0], s[-1] + 1)) else str(s)


def check(spec: dict, kit: str, figures: list[dict], profile: str = "full", unmet=None) -> list[Verdict]:
    """One verdict per required combination of `profile`. A figure file may name the profile it was made for
    ("profile": the sign-off writes "signoff", make mc "mc"); it then counts in that profile only.
    unmet: the rows of spec/unmet.json (odp.unmet.load); None reads the committed list. A figure that misses and
    is listed with its value (same row, kit, profile, conditions) gives UNMET, not FAIL; a listed figure that
    passes gives STALE, a miss until its row is removed."""
    from odp import unmet as unmet_mod
    if profile not in PROFILES:
        raise OdpInputError("profile", profile, ", ".join(PROFILES))
    listed = [u for u in (unmet_mod.load(spec=spec) if unmet is None else unmet)
              if u.is_figure and u.kit == kit and u.profile == profile]
    figures = [f for f in figures if f.get("_profile") in (None, profile)]
    out = []
    for row in spec["rows"]:
        ks = row["kits"].get(kit)
        if ks is None:
            raise OdpInputError("kit", kit, ", ".join(row["kits"]))
        seeds = _seeds(ks["mc"]["seeds"]) if "mc" in ks else None     # an MC row: in every profile
        patterns = required_patterns(ks, profile)
        for judged, want in wanted(spec, row, kit, profile):
            cands = [f for f in figures if f.get("row") == row["id"]
                     and all(k in f.get("conditions", {}) and _same(f["conditions"][k], v) for k, v in want.items())]
            v = Verdict(row["id"], want, None, ks["limit"], row["test"], row["unit"], "MISSING",
                        judged=judged)
            judged_figs = []
            for f in cands:
                st, val, note = _judge_figure(f, row, ks, seeds, patterns)
                u = next((u for u in listed if u.matches(row["id"], kit, f.get("conditions", {}))), None)
                if u is not None:
                    if st == "PASS":
                        st, note = "STALE", (f"{f['_file']}: listed in spec/unmet.json ({u.label()}) but now passes: "
                                             "remove the row")
                    elif u.same_value(val):
                        st, note = "UNMET", f"listed: {u.meets_it}"
                    else:
                        note = (f"{note + '; ' if note else ''}spec/unmet.json lists {u.label()} at {u.value}, "
                                f"measured {val}: a changed miss is a new miss")
                judged_figs.append((st, val, note))
            if judged_figs:
                rank = {"PASS": 0, "UNMET": 1, "FAIL": 2, "STALE": 3, "BAD": 4}
                vals = [x for _, x, _ in judged_figs if x is not None]
                if vals:
                    v.value = min(vals, key=lambda x: _margin(row["test"], x, ks["limit"]))
                v.status = max((s for s, _, _ in judged_figs), key=rank.get)
                notes = [n for s, _, n in judged_figs if n and s != "PASS"]
                v.note = "; ".join(dict.fromkeys(notes))
                if v.status == "PASS" and not judged:
                    v.status = "INFO"
            else:
                u = next((u for u in listed if u.value is None and u.matches(row["id"], kit, want)), None)
                if u is not None:
                    v.status, v.note = "UNMET", f"no figure, listed: {u.meets_it}"
                else:
                    v.note = "no figure"
            if not judged and v.status in ("FAIL", "UNMET"):
                v.status = "INFO"          # an information point is not held against the limit
            out.append(v)
    return out


def _fmt(x) -> str:
    return "-" if x is None else f"{x:.4g}"


def limit_text(v: Verdict) -> str:
    """The specification's limit with its sense and unit."""
    sym = {"max": "<=", "min": ">=", "absmax": "|x|<="}
    return f"{sym[v.test]}{v.limit:g} {v.unit}"


def report(verdicts: list[Verdict], kit: str, problems: list[str] = ()) -> str:
    lines = [f"spec check, kit {kit}",
             f"{'row':4s} {'measured':>10s} {'limit':>22s} {'margin':>10s} {'verdict':8s} conditions"]
    for v in verdicts:
        cond = ",".join(f"{k}={c}" for k, c in v.conditions.items())
        lines.append(f"{v.row:4s} {_fmt(v.value):>10s} {limit_text(v):>22s} {_fmt(v.margin):>10s} {v.status:8s} "
                     f"{cond}" + (f"  ({v.note})" if v.note else ""))
    for p in problems:
        lines.append(f"problem: {p}")
    n_bad = sum(v.status not in OK for v in verdicts)
    n_unmet = sum(v.status == "UNMET" for v in verdicts)
    lines.append(f"{len(verdicts) - n_bad} of {len(verdicts)} pass or are listed unmet ({n_unmet} unmet); {n_bad} miss"
                 + (f"; {len(problems)} unreadable figure files" if problems else ""))
    return "\n".join(lines)


def main(argv=None) -> int:
    from odp import unmet
    ap = ArgumentParser(description="Hold bench figures against the specification table.")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--figures", required=True)
    ap.add_argument("--spec", default=str(SPEC))
    ap.add_argument("--unmet", default=str(unmet.UNMET), help="the list of unmet figures (spec/unmet.json)")
    ap.add_argument("--profile", default="full", choices=PROFILES)
    a = ap.parse_args(argv)
    kit = KIT_ALIASES.get(a.kit, a.kit)
    spec = load_spec(Path(a.spec))
    if kit not in spec["rows"][0]["kits"]:
        raise OdpInputError("kit", a.kit, ", ".join(spec["rows"][0]["kits"]))
    listed = unmet.load(Path(a.unmet), spec)
    figs, problems = load_figures(Path(a.figures), kit)
    verdicts = check(spec, kit, figs, a.profile, listed)
    print(report(verdicts, kit, problems))
    print(unmet.report(listed))
    return 0 if all(v.status in OK for v in verdicts) and not problems else 1


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.spec"))
