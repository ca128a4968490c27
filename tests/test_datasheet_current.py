"""The committed datasheets are true (issue 15): every number in docs/datasheet-<kit>.md is what the generator
makes of the committed sign-off figures (docs/figures/signoff-<kit>.json), spec/spec.json, spec/unmet.json and the
signed-off layouts; the spec table is recomputed here a second way; and the committed figures are those of a fresh
sign-off (`make test` runs the sign-off, profile ci, before pytest: its figures are in build/<kit>/signoff/figures).
A stale datasheet, stale figures or a layout changed since fails."""
from __future__ import annotations

import copy
import difflib
import json
import math
import re
import statistics
from pathlib import Path

import pytest

from odp import spec
from odp.kit.base import kit as get_kit
from odp.views import datasheet as ds

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sky130", "ihp-sg13g2"]
TABLE = spec.load_spec()
# Two sign-offs on this machine give the same figures to 4 significant digits (the flow is deterministic: fixed
# seeds, one ngspice thread, fixed pattern lists); a figure near zero (S3 ~ -0.005) is held to an absolute floor
# per unit that is far below any limit's scale (S3/S4 limits 0.30/0.05, S6 5 deg).
REL_TOL = 1e-3
ABS_TOL = {"count": 0.0, "ratio": 1e-4, "deg": 1e-3, "J": 1e-18, "Hz": 1.0, "H": 1e-10, "V": 1e-4, "F": 1e-18,
           "s": 1e-15, "ohm": 1e-3}


def _need(p: Path, what: str) -> Path:
    assert p.exists(), f"{ds.rel(p)} missing: {what}"
    return p


def committed(kit: str) -> str:
    return _need(ROOT / "docs" / f"datasheet-{kit}.md", f"run `make signoff KIT={kit}` and commit").read_text()


@pytest.mark.parametrize("kit", KITS)
def test_committed_datasheet_is_what_the_committed_figures_give(kit):
    for b in ds.BLOCKS:
        _need(ds.gds_of(kit, b), "the sign-off's layouts (make test runs the sign-off before pytest)")
    md, _, _ = ds.text(kit)
    have = committed(kit)
    diff = list(difflib.unified_diff(have.split("\n"), md.split("\n"), "committed", "regenerated", lineterm="", n=0))
    assert not diff, f"docs/datasheet-{kit}.md is stale (`make views-datasheet KIT={kit}`):\n" + "\n".join(diff[:40])
    for img in re.findall(r"\]\((img/[^)]+)\)", have):
        _need(ROOT / "docs" / img, "a picture the datasheet shows")


def _spec_cells(text: str, rid: str) -> list[str]:
    part = text[text.index("## Specification"):]
    line = next(x for x in part.splitlines() if x.startswith(f"| {rid} |"))
    return [c.strip() for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


@pytest.mark.parametrize("kit", KITS)
def test_spec_table_recomputed_a_second_way(kit):
    """Limit and unit from spec.json; min/typ/max straight from the figure file, over the
    figures at the row's judged sign-off points (the information points are listed apart)."""
    k = get_kit(kit)
    doc = json.loads(_need(ds.published(kit), "run `make signoff` and commit").read_text())
    text = committed(kit)
    sym = {"max": "≤", "min": "≥", "absmax": "abs ≤"}
    for row in TABLE["rows"]:
        ks = row["kits"][kit]
        c = _spec_cells(text, row["id"])
        assert c[2] == f"{sym[row['test']]} {ks['limit']:g} {row['unit']}", c
        pts = [c for j, c in spec.signoff_points(TABLE, row, kit) if j]
        mine = [f for f in doc["figures"] if f["row"] == row["id"] and f.get("value") is not None
                and any(all(f["conditions"].get(a) == b for a, b in p.items()) for p in pts)]
        vals = [f["value"] for f in mine]
        if not vals:
            assert c[3:6] == [ds.NM] * 3
            continue
        nominal = max(ks["conditions"]["supply_v"])
        typ = [f["value"] for f in mine if f["conditions"]["corner"] == "tt" and f["conditions"]["temp_c"] == k.temp_c[1]
               and f["conditions"]["supply_v"] == nominal]
        want = [min(vals), statistics.median(typ) if typ else None, max(vals)]
        got = [None if x == ds.NM else float(x) for x in c[3:6]]
        for g, w in zip(got, want):
            assert (g is None and w is None) or math.isclose(g, w, rel_tol=5e-4, abs_tol=1e-12), (row["id"], got, want)
        assert got[0] <= got[2] and (got[1] is None or got[0] <= got[1] <= got[2])   # min is the smallest


# ---- the committed figures against a fresh sign-off ---------------------------------------------------------------
def _point_keys(row_id: str, kit: str) -> set[str]:
    row = next(r for r in TABLE["rows"] if r["id"] == row_id)
    return {a for _, p in spec.signoff_points(TABLE, row, kit) for a in p} | {"netlist"}


def _numbers(f: dict, keys: set[str]) -> dict[str, float]:
    """Every measured number of a figure: its value, the measured entries of its conditions, its detail."""
    out = {"value": f.get("value")}
    for a, b in f.get("conditions", {}).items():
        if a not in keys and isinstance(b, (int, float)):
            out[f"conditions.{a}"] = b
    for a, b in (f.get("detail") or {}).items():
        if isinstance(b, list):
            out |= {f"detail.{a}[{i}]": x for i, x in enumerate(b)}
        else:
            out[f"detail.{a}"] = b
    return out


def _unit_of(name: str, unit: str) -> str:
    if name == "value":
        return unit
    return {"e_meas_j": "J", "e_model_j": "J", "e_cycle_j": "J", "f_ac_hz": "Hz", "f_lc_hz": "Hz", "l_h": "H",
            "vdc": "V", "margin_v": "V", "patterns_wrong": "count", "patterns": "count",
            # S3 (R, C, V per phase, T) and S4 (running and LC frequency per phase, C_tank) as written (issue 32)
            "t_ramp_s": "s", "r_ohm": "ohm", "c_f": "F", "v_peak": "V", "f_run_hz": "Hz", "f_lc_hz_phase": "Hz",
            "f_run_hz_phase": "Hz", "f_timebase_hz": "Hz", "c_tank_f": "F", "c_tank_f_phase": "F",
            "run_level_v": "V",
            "worst_deg_per_seed": "deg"}.get(re.sub(r"^\w+\.|\[\d+\]$", "", name), unit)


def stale(kit: str, fresh: dict, have: dict) -> list[str]:
    """What differs between a fresh sign-off's figures and the committed ones (every fresh figure must be committed
    with the same numbers; the committed file may hold more points, e.g. information points CI does not run)."""
    out = []
    for f in fresh["figures"]:
        keys = _point_keys(f["row"], kit)
        point = {a: b for a, b in f["conditions"].items() if a in keys}
        same = [g for g in have["figures"] if g["row"] == f["row"]
                and {a: b for a, b in g["conditions"].items() if a in keys} == point]
        if len(same) != 1:
            out.append(f"{f['row']} {point}: {len(same)} committed figures")
            continue
        g = same[0]
        if f.get("seeds") != g.get("seeds"):
            out.append(f"{f['row']} {point}: seeds differ")
        a, b = _numbers(f, keys), _numbers(g, keys)
        for name in sorted(set(a) | set(b)):
            x, y = a.get(name), b.get(name)
            if x is None or y is None:
                if x != y:
                    out.append(f"{f['row']} {point} {name}: fresh {x}, committed {y}")
                continue
            tol = ABS_TOL.get(_unit_of(name, f["unit"]), 0.0)
            if not math.isclose(x, y, rel_tol=REL_TOL, abs_tol=tol):
                out.append(f"{f['row']} {point} {name}: fresh {x:.6g}, committed {y:.6g}")
    return out


def _fresh(kit: str) -> dict:
    p = _need(ds.signoff_figures(kit), "the sign-off's figures (make test runs the sign-off before pytest)")
    return json.loads(p.read_text())


@pytest.mark.parametrize("kit", KITS)
def test_committed_figures_are_a_fresh_signoffs(kit):
    fresh, have = _fresh(kit), json.loads(_need(ds.published(kit), "run `make signoff` and commit").read_text())
    assert fresh["figures"], "the fresh sign-off wrote no figure"
    diff = stale(kit, fresh, have)
    assert not diff, (f"docs/figures/signoff-{kit}.json is not what the sign-off gives now (`make signoff KIT={kit}`, "
                      "then commit):\n" + "\n".join(diff[:20]))


@pytest.mark.parametrize("kit", KITS)
def test_planted_stale_figures_are_caught(kit):
    have = json.loads(_need(ds.published(kit), "run `make signoff` and commit").read_text())
    assert not stale(kit, have, have)
    for i, f in enumerate(have["figures"][:6]):
        bad = copy.deepcopy(have)
        v = bad["figures"][i]["value"]
        bad["figures"][i]["value"] = v + 1 if f["unit"] == "count" else v * 1.01 + ABS_TOL[f["unit"]] * 2
        assert stale(kit, bad, have), f"a changed {f['row']} figure was not seen"
    bad = copy.deepcopy(have)
    bad["figures"][0]["conditions"]["corner"] = "nokit-corner"
    assert stale(kit, bad, have)                         # a point the committed file does not hold


@pytest.mark.parametrize("kit", KITS)
def test_planted_stale_datasheet_is_caught(kit):
    have = committed(kit)
    c = _spec_cells(have, "S5")
    bad = have.replace(f"| {c[3]} |", f"| {float(c[3]) * 1.01:.4g} |", 1)
    assert bad != have
    md, _, _ = ds.text(kit)
    assert md.splitlines() != bad.splitlines()
