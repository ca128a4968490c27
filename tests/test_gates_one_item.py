"""One item failing while the rest pass (issue 33): every check over several items, with a single item OTHER than
the first just past its limit (it must fail, and only it) and the same item at the limit (all pass), on each side of
the limit and each term of the verdict. tests/test_gates_boundary.py holds each limit on one item (its `one()`
changes the first figure); this file holds the same limits on each item of a list in turn. The other items sit AT
their limit (not well inside), so the one that moved is the only thing that decides the verdict.

1. Spec rows through the sign-off's own path (odp.signoff.flow bench_tasks -> synthetic bench results ->
   figures_from -> odp.spec check and the sign-off table, profile ci): S1 at each judged corner and supply end,
   S2 on each clock and each sign of the offset, S3, S3P, S4 and S5 at each judged point (both signs where the
   test is |x|), S6 with one seed (not the first) and one clock past 5 deg; S4 with one phase of the closed loop
   past its f_LC (s4_record).
2. The layout rows of the sign-off table and the tile verdict (signoff_rows, _drc_dict, TileSignoff.verdict,
   SignoffResult.clean) on synthetic results: each DRC deck failing alone in each position of the deck list
   (SKY130: Magic drc, KLayout sky130A_mr, Magic antenna, density deck); on SG13G2's one deck, each kind of rule
   category alone (main, antenna, each layer's density minimum and maximum); each of the six layout rows
   (DRC/LVS/PEX of adder4 and pcgen) failing alone; the PEX term with R and no C, C and no R.
3. Density on each checked layer, the kit's own deck on one 20 um tile per run: SKY130 li1..met5 (uncovered share,
   2 runs), SG13G2 Activ, GatPoly, Metal1..5, TopMetal1/2 on both sides, minimum and MAXIMUM (4 runs of the kit's
   run_drc.py --density_only). In each run some layers sit 0.5 % past their limit and the others exactly at it;
   over the runs every layer takes every state once.
4. Guard-ring continuity (odp.primitives.ring_is_continuous) on each side: every layer cut (tests/planted.py
   cut_ring), one tap-stack layer cut alone by one grid step (fails, naming that layer only) or notched to one grid
   step short of cutting it (passes), and a contact gap one pitch over the allowed maximum (fails) or at it (passes).
5. Rail current (odp.route.check): the `vss` rail routed and sized beside `pc`; each rail 1 % over what it carries
   while the other is at its own capacity.
Cost: everything synthetic except the 6 density runs (about 4 s each on one core).
"""
from __future__ import annotations

import json
import re
import shutil
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import odp
from odp import primitives as P
from odp import spec
from odp.blocks.tile_signoff import TileSignoff
from odp.signoff import SignoffResult
from odp.signoff import flow
from odp.signoff.result import DrcResult, LvsResult, PexResult, count_lyrdb

KITS = ["sky130", "ihp-sg13g2"]
TABLE = spec.load_spec()
ROWS = {r["id"]: r for r in TABLE["rows"]}
BUILD = Path(__file__).resolve().parents[1] / "build"

_CHECK = spec.check


def _check_without_list(s, kit, figs, profile="full", unmet=None):
    return _CHECK(s, kit, figs, profile, [])      # the committed list must not excuse a planted case


@pytest.fixture
def no_unmet_list(monkeypatch):
    """The sign-off table judged without spec/unmet.json (a listed miss would read UNMET or STALE here)."""
    monkeypatch.setattr(spec, "check", _check_without_list)


# ==============================================================================================================
# 1. Spec rows, as the sign-off writes and judges them
# ==============================================================================================================
# what the layout steps hand the bench tasks: only the keys bench_tasks reads (no file is opened)
CHAIN = {"adder4_pex": {"netlist": "adder4.spice"}, "pcgen_pex": {"netlist": "pcgen.spice"},
         "pcgen_layout": {"design": {}}}
CLEAN_CHAIN = {
    "adder4_drc": {"decks": [{"deck": "d", "clean": True, "errors": {}, "seconds": 0}], "clean": True},
    "adder4_lvs": {"tool": "t", "match": True, "pins_ok": True, "property_errors": 0, "ports_in_order": True},
    "adder4_pex": {"tool": "t", "n_res": 1, "n_cap": 1},
}
CLEAN_CHAIN |= {k.replace("adder4", "pcgen"): v for k, v in CLEAN_CHAIN.items()}


def _lim(row: str, kit: str) -> float:
    return ROWS[row]["kits"][kit]["limit"]


def judged_points(row: str, kit: str) -> list[dict]:
    return [c for j, c in spec.signoff_points(TABLE, ROWS[row], kit) if j]


def at_limit(row: str, kit: str, i: int) -> float:
    """The value of item i of a row's list when it is not the one moved: AT the limit (signs alternate on |x|)."""
    lim, test = _lim(row, kit), ROWS[row]["test"]
    return {"max": lim, "min": lim, "absmax": lim if i % 2 == 0 else -lim}[test]


def past_values(row: str, kit: str, sign: int) -> list[float]:
    """Just past the row's limit, of each kind test_gates_boundary uses."""
    lim, test = _lim(row, kit), ROWS[row]["test"]
    if test == "max":                                  # S1, S2: one pattern wrong
        return [lim + 1]
    if test == "min":                                  # S5: 0.005 under
        return [lim - 0.005]
    if row == "S6":
        return [sign * (lim + 0.05)]
    return [sign * lim * 1.01, sign * (lim + 0.01)]    # S3, S3P, S4: 1 % of the limit, 1 % of the ratio


def _s3_record(v: float) -> dict:
    rc = {f"pc{j}": {"r_ohm": 100.0 + j, "c_f": 1e-13 * j, "v_peak": 1.0} for j in range(1, 5)}
    return {"value": v, "e_meas_j": 1e-13, "e_model_j": 1e-13, "t_ramp_s": 1.8e-8, "errors": 0, "patterns": 8,
            "rc": rc}


def _s4_record(v: float) -> dict:
    f = 13.56e6
    return {"value": v, "phase": "pc2", "f_run_hz": f * (1 + v), "f_lc_hz": f, "c_tank_f": 1e-10, "l_h": 1e-6,
            "f_timebase_hz": f, "f_ac_hz": f, "f_run_hz_phase": [f] * 4, "f_lc_hz_phase": [f] * 4,
            "c_tank_f_phase": [1e-10] * 4, "run_level_v": 0.5, "patterns_wrong": 0}


def synthetic_results(tasks: list[dict], value) -> list[dict]:
    """A bench result for each sign-off task, as sim_task returns it; `value(row, point)` gives each figure,
    `value("S6", (seed, clock))` each MC seed's phase error on each clock."""
    out = []
    for t in tasks:
        kind, p = t["kind"], t["point"]
        if kind == "adder":
            out.append({"errors": value(t["row"], p), "patterns": t["npat"], "margin_v": 0.1, "e_total_j": 1e-13,
                        "first_bad": None, "seconds": 0})
        elif kind == "adder_energy":
            r = {"value": value("S3P", p), "e_total_j": 1e-13, "e_model_j": 1e-13, "errors": 0, "patterns": t["npat"]}
            if "s3" in t:
                r["s3"] = _s3_record(value("S3", t["s3"]["point"]))
            out.append(r)
        elif kind == "adder_rc":
            out.append(_s3_record(value("S3", p)))
        elif kind == "pcgen_loop_freq":
            out.append({"s4": _s4_record(value("S4", p))})
        elif kind in ("pcgen_loop", "pcgen_eff"):
            r = {"eff": value("S5", p), "patterns": t.get("npat", 0), "l_h": 1e-6, "vdc": 1.0}
            if "s4" in t:
                r["s4"] = _s4_record(value("S4", t["s4"]["point"]))
            out.append(r)
        elif kind == "pcgen_mc":
            out.append({"phase_err_deg": [value("S6", (t["seed"], c)) for c in range(4)]})
        else:
            raise AssertionError(f"a sign-off task of a kind this test does not know: {kind}")
    return out


def signoff_verdicts(kit: str, folder: Path, value) -> tuple[list[spec.Verdict], bool, dict]:
    """The judged verdicts of profile ci on the synthetic results, whether the sign-off table passes, the figures."""
    k = odp.kit(kit)
    tasks = flow.bench_tasks(k, "ci", CHAIN)
    path = flow.figures_from(k, tasks, synthetic_results(tasks, value), folder, "ci")
    figs, problems = spec.load_figures(folder, kit)
    assert not problems, problems
    vs = [v for v in _CHECK(TABLE, kit, figs, "signoff", []) if v.judged]
    _, ok = flow.verdict_table(kit, CLEAN_CHAIN, folder, judged_only=True)
    return vs, ok, json.loads(path.read_text())


def _is(v: spec.Verdict, row: str, point: dict) -> bool:
    return v.row == row and v.conditions == point


def _one_moved(kit: str, row: str, point: dict, moved: float):
    pts = {r: judged_points(r, kit) for r in ROWS}

    def value(r, p):
        if r == "S6":
            return at_limit("S6", kit, p[0] + p[1])
        if r == row and p == point:
            return moved
        return at_limit(r, kit, pts[r].index(p))
    return value


# S6 has one judged point whose items are the seeds and clocks: test_s6_one_seed_one_clock_past
ROW_ITEMS = [(kit, row, i) for kit in KITS for row in ROWS if row != "S6" for i in range(len(judged_points(row, kit)))]


def _item_id(c) -> str:
    kit, row, i = c
    p = judged_points(row, kit)[i]
    return f"{kit}-{row}-" + ",".join(f"{b}" for a, b in p.items() if a in ("corner", "supply_v", "clock",
                                                                            "phase_offset_deg", "f_hz", "temp_c"))


@pytest.mark.parametrize("kit,row,i", ROW_ITEMS, ids=[_item_id(c) for c in ROW_ITEMS])
def test_spec_row_one_point_past_the_rest_at_the_limit(tmp_path, no_unmet_list, kit, row, i):
    """Row `row`, judged point i: past the limit (each sign on |x| rows) only that point fails and the sign-off
    table fails; at the limit every point passes and so does the table."""
    point = judged_points(row, kit)[i]
    n = len(judged_points(row, kit))
    signs = (+1, -1) if ROWS[row]["test"] == "absmax" else (+1,)
    for sign in signs:
        at = sign * abs(at_limit(row, kit, 0))
        vs, ok, _ = signoff_verdicts(kit, tmp_path / f"at{sign}", _one_moved(kit, row, point, at))
        bad = [f"{v.row} {v.conditions} {v.status} {v.value}" for v in vs if v.status != "PASS"]
        assert not bad and ok, f"{row} point {i} at its limit {at}: {bad}"
        assert len([v for v in vs if v.row == row]) == n
        for past in past_values(row, kit, sign):
            vs, ok, _ = signoff_verdicts(kit, tmp_path / f"past{sign}{past}", _one_moved(kit, row, point, past))
            failed = [v for v in vs if v.status != "PASS"]
            assert [(v.row, v.conditions) for v in failed] == [(row, point)], \
                f"{row} point {i} {point} at {past}: failed {[(v.row, v.conditions, v.status) for v in failed]}"
            assert failed[0].status == "FAIL" and failed[0].value == pytest.approx(past)
            assert not ok, f"the sign-off table passes with {row} {point} at {past}"


S6_SEEDS = ("second", "middle", "last")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("which", S6_SEEDS)
@pytest.mark.parametrize("clock", [1, 2, 3, 0])
def test_s6_one_seed_one_clock_past(tmp_path, no_unmet_list, kit, which, clock):
    """S6: 30 seeds x 4 clocks of the extracted generator, every phase error at +-5 deg but one seed (not the
    first) on one clock at +-5.05 deg: the figure is that one, and S6 fails (the sign-off table with it)."""
    seeds = spec._seeds(ROWS["S6"]["kits"][kit]["mc"]["seeds"])
    s = {"second": seeds[1], "middle": seeds[len(seeds) // 2], "last": seeds[-1]}[which]
    lim = _lim("S6", kit)
    for sign in (+1, -1):
        for moved, fails in ((sign * (lim + 0.05), True), (sign * lim, False)):
            def value(r, p):
                if r == "S6" and p == (s, clock):
                    return moved
                return at_limit(r, kit, p[0] + p[1] if r == "S6" else 0)
            vs, ok, doc = signoff_verdicts(kit, tmp_path / f"{sign}{fails}", value)
            s6 = [v for v in vs if v.row == "S6"]
            assert len(s6) == 1 and s6[0].value == pytest.approx(abs(moved))
            fig = next(f for f in doc["figures"] if f["row"] == "S6")
            assert fig["seeds"] == seeds
            per_seed = fig["detail"]["worst_deg_per_seed"]
            assert per_seed[seeds.index(s)] == pytest.approx(abs(moved))
            assert all(x == pytest.approx(lim) for j, x in enumerate(per_seed) if seeds[j] != s)
            others = [v for v in vs if v.row != "S6" and v.status != "PASS"]
            assert not others, others
            assert (s6[0].status == "FAIL") is fails and ok is not fails, (s, clock, moved, s6[0].status, ok)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("phase", [1, 2, 3])
def test_s4_one_phase_of_the_loop_past(monkeypatch, kit, phase):
    """S4 of one closed-loop run (s4_record): the running frequency of each phase against its own f_LC, the other
    phases at +-5 %; one phase (not the first) at +-(1.01 x 5 %) is the figure, named, and fails the row."""
    import math
    from types import SimpleNamespace

    from odp.bench import pcgen_bench as pb
    k = odp.kit(kit)
    lim = _lim("S4", kit)
    c = [1.0e-10, 1.1e-10, 0.9e-10, 1.05e-10]
    dx = SimpleNamespace(l_h=1e-6, f_hz=13.56e6, v_peak=1.0)
    monkeypatch.setattr(pb, "loop_tank_cap", lambda *a, **kw: {"c_f": c, "f_ac_hz": 13.56e6})
    f_lc = [1 / (2 * math.pi * math.sqrt(dx.l_h * x)) for x in c]
    point = judged_points("S4", kit)[0]
    t = {"kit_dir": "x", "corner": point["corner"], "temp_c": point["temp_c"]}
    at = lim * (1 - 1e-9)         # the limit, less the float rounding of f_run / f_LC - 1 (1e-16 relative)
    for sign in (+1, -1):
        for err, fails in ((sign * lim * 1.01, True), (sign * at, False)):
            e = [at * (-1) ** j for j in range(4)]
            e[phase] = err
            r = {"f_run_hz_phase": [f * (1 + x) for f, x in zip(f_lc, e)], "errors": 0}
            s4 = flow.s4_record(k, t, dx, r, Path("gen.spice"))
            if fails:
                assert s4["phase"] == f"pc{phase + 1}" and s4["value"] == pytest.approx(err, rel=1e-9), s4
            fig = flow.s4_figure(point, s4) | {"_file": "s4.json"}
            v = next(v for v in _CHECK(TABLE, kit, [fig], "signoff", []) if v.row == "S4" and v.conditions == point)
            assert (v.status == "FAIL") is fails, (phase, err, v.status, v.value)
            if not fails:
                assert v.status == "PASS" and abs(v.value) == pytest.approx(lim, rel=1e-8)


# ==============================================================================================================
# 2. Layout rows of the sign-off table and the tile verdict
# ==============================================================================================================
# the decks each kit's k.signoff.drc(density=True) returns, in its order, with one rule of each deck's own kind
DECKS = {
    "sky130": [("magic drc(full)", "met1.2"), ("klayout sky130A_mr.drc", "m1.2"),
               ("magic antennacheck (flattened)", "antenna metal2 (ratio > 400)"),
               ("klayout met_min_ca_density.lydrc", "m3.pd.1d")],
}
SG_DECK = "klayout run_drc.py (full deck + antenna + density)"
GOOD_LVS = LvsResult("t", True, ports_in_order=True)


def _good_pex() -> PexResult:
    return PexResult("p", Path("x.spice"), 5, 5)


def _drc_chain(blk: str, ds: list[DrcResult]) -> dict:
    return {**CLEAN_CHAIN, f"{blk}_drc": flow._drc_dict(ds)}


def _row(k, chain: dict, name: str) -> tuple:
    return next(r for r in flow.signoff_rows(k, chain) if r[0] == name)


def _drc_verdicts(k, ds: list[DrcResult]) -> dict:
    """Every verdict that holds a DRC result list: flow's step and table row (both blocks), the tile's verdict
    with and without PEX, the primitive sign-off."""
    out = {"step": flow._drc_dict(ds)["clean"], "tile": TileSignoff(ds, GOOD_LVS, _good_pex()).verdict(True),
           "tile_no_pex": TileSignoff(ds, GOOD_LVS, None).verdict(False), "tile.clean": TileSignoff(ds, GOOD_LVS,
                                                                                                   _good_pex()).clean,
           "signoff": SignoffResult(ds, GOOD_LVS).clean}
    for blk in ("adder4", "pcgen"):
        out[f"row {blk}"] = _row(k, _drc_chain(blk, ds), f"DRC {blk}")[-1] == "PASS"
    return out


SKY_DECK_CASES = [(d, pos) for d in range(4) for pos in range(4)]


@pytest.mark.parametrize("deck,pos", SKY_DECK_CASES,
                         ids=[f"{DECKS['sky130'][d][0].split()[0]}_{DECKS['sky130'][d][0].split()[1]}_at_{p}"
                              for d, p in SKY_DECK_CASES])
def test_sky130_one_deck_failing_in_each_position(deck, pos):
    """One deck with one error, the other three clean, the failing one at each position of the list: every verdict
    fails, the table row counts it (antenna and density apart); all four clean: every verdict passes."""
    k = odp.kit("sky130")
    clean = [DrcResult(n, True) for n, _ in DECKS["sky130"]]
    assert all(_drc_verdicts(k, clean).values()), _drc_verdicts(k, clean)
    name, rule = DECKS["sky130"][deck]
    others = [d for i, d in enumerate(clean) if i != deck]
    ds = others[:pos] + [DrcResult(name, False, {rule: 1})] + others[pos:]
    got = _drc_verdicts(k, ds)
    assert not any(got.values()), f"{name} failing at position {pos}: {got}"
    measured = _row(k, _drc_chain("adder4", ds), "DRC adder4")[2]
    n_ant, n_den = int(deck == 2), int(deck == 3)
    assert measured == f"1 errors ({n_ant} antenna, {n_den} density)", measured
    assert k.signoff.is_antenna_rule(rule) is bool(n_ant) and k.signoff.is_density_rule(rule) is bool(n_den)


def _sg13g2_categories(k) -> list[tuple[str, str]]:
    """(kind, rule id) of one rule of each kind of the kit's one DRC report: a main rule, an antenna rule, and each
    checked layer's density minimum and maximum (the kit's rule ids, as the deck names them)."""
    out = [("main", k.rule_id("met1.space")), ("antenna", "Ant.b_Metal2")]
    for lay in density_layers(k):
        for side in ("min", "max"):
            if f"{lay}.density_{side}" in k.rules:
                out.append((f"density {side}", k.rule_id(f"{lay}.density_{side}")))
    return out


def density_layers(k) -> list[str]:
    """The layers whose density the kit's deck checks and the kit draws (a density rule in the kit object)."""
    return [lay for lay in k.layers if f"{lay}.density_min" in k.rules or f"{lay}.density_max" in k.rules]


SG_CATS = _sg13g2_categories(odp.kit("ihp-sg13g2"))


@pytest.mark.parametrize("kind,rule", SG_CATS, ids=[f"{k.replace(' ', '_')}-{r}" for k, r in SG_CATS])
def test_sg13g2_one_rule_category_failing(kind, rule):
    """SG13G2's one deck (run_drc.py: main, antenna and density in one report): one category with one error fails
    every verdict and is counted in its own column; the same deck clean passes."""
    k = odp.kit("ihp-sg13g2")
    assert all(_drc_verdicts(k, [DrcResult(SG_DECK, True)]).values())
    ds = [DrcResult(SG_DECK, False, {rule: 1})]
    got = _drc_verdicts(k, ds)
    assert not any(got.values()), f"{rule} ({kind}) alone: {got}"
    measured = _row(k, _drc_chain("pcgen", ds), "DRC pcgen")[2]
    n_ant, n_den = int(kind == "antenna"), int(kind.startswith("density"))
    assert measured == f"1 errors ({n_ant} antenna, {n_den} density)", f"{rule} ({kind}): {measured}"


def test_sg13g2_categories_cover_every_density_layer_and_side():
    k = odp.kit("ihp-sg13g2")
    sides = {(r.split(".")[0], kind) for kind, r in SG_CATS if kind.startswith("density")}
    assert {lay for lay, _ in sides} >= {"AFil", "GFil", "M1", "M2", "M3", "M4", "M5", "TM1", "TM2"}, sides
    assert sum(kind == "density max" for kind, _ in SG_CATS) == 8, SG_CATS      # every layer but GatPoly


LAYOUT_ROWS = [f"{what.upper()} {blk}" for blk, what in flow.SIGNOFF_CHECKS]
BROKEN = {"drc": {"decks": [{"deck": "d1", "clean": True, "errors": {}, "seconds": 0},
                            {"deck": "d2", "clean": False, "errors": {"r": 1}, "seconds": 0}], "clean": False},
          "lvs": {"tool": "t", "match": True, "pins_ok": True, "property_errors": 1, "ports_in_order": True},
          "pex": {"tool": "t", "n_res": 1, "n_cap": 0}}


@pytest.fixture(scope="module")
def passing_figures(tmp_path_factory):
    """A figure folder on which every judged spec row passes (the synthetic sign-off above, all at the limit)."""
    folder = tmp_path_factory.mktemp("figs")
    kit_figs = {}
    for kit in KITS:
        vs, _, doc = signoff_verdicts(kit, folder / kit, _one_moved(kit, "-", {}, 0.0))
        assert all(v.status == "PASS" for v in vs)
        kit_figs[kit] = folder / kit
    return kit_figs


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("item", range(len(flow.SIGNOFF_CHECKS)), ids=LAYOUT_ROWS)
def test_one_layout_row_failing(passing_figures, no_unmet_list, kit, item):
    """The six layout rows (DRC, LVS, PEX of adder4 and pcgen): one just failing (one DRC error in the second deck,
    one size error, an R without C), the five others clean: that row alone FAILs and the table fails."""
    k = odp.kit(kit)
    _, ok = flow.verdict_table(kit, CLEAN_CHAIN, passing_figures[kit], judged_only=True)
    assert ok and all(r[-1] == "PASS" for r in flow.signoff_rows(k, CLEAN_CHAIN))
    blk, what = flow.SIGNOFF_CHECKS[item]
    chain = {**CLEAN_CHAIN, f"{blk}_{what}": BROKEN[what]}
    rows = flow.signoff_rows(k, chain)
    assert [r[0] for r in rows if r[-1] != "PASS"] == [LAYOUT_ROWS[item]], rows
    _, ok = flow.verdict_table(kit, chain, passing_figures[kit], judged_only=True)
    assert not ok


PEX_CASES = [(1, 0, False), (0, 1, False), (1, 1, True), (0, 0, False)]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("n_res,n_cap,ok", PEX_CASES, ids=["R_without_C", "C_without_R", "one_R_one_C", "none"])
def test_pex_term_r_and_c(passing_figures, no_unmet_list, kit, n_res, n_cap, ok):
    """The PEX term just at its edge (one R and one C passes; no C, or no R, fails) in every verdict that holds it:
    the table rows of both blocks, the whole sign-off table, the tile verdict (TileSignoff, need_pex); a run asked
    not to extract is judged on DRC and LVS alone."""
    k = odp.kit(kit)
    for blk in ("adder4", "pcgen"):
        chain = {**CLEAN_CHAIN, f"{blk}_pex": {"tool": "t", "n_res": n_res, "n_cap": n_cap}}
        assert _row(k, chain, f"PEX {blk}")[-1] == ("PASS" if ok else "FAIL")
        assert _row(k, chain, f"PEX {blk}")[2] == f"{n_res} R, {n_cap} C"
        assert flow.verdict_table(kit, chain, passing_figures[kit], judged_only=True)[1] is ok
    px = PexResult("p", Path("x.spice"), n_res, n_cap)
    ts = TileSignoff([DrcResult("d", True)], GOOD_LVS, px)
    assert ts.verdict(need_pex=True) is ok and ts.clean is ok
    assert ts.verdict(need_pex=False) is True
    assert TileSignoff([DrcResult("d", True)], GOOD_LVS, None).verdict(need_pex=True) is False


# ==============================================================================================================
# 3. Density on each checked layer, the kit's own deck
# ==============================================================================================================
TILE_UM = 20.0          # below every density window of both kits: a window rule sees the global figure
OVER_DENSITY = 0.005    # 0.5 % of the tile area, absolute (test_gates_boundary's step)


def _density_tile(k, name: str, densities: dict[str, float]) -> tuple[kdb.Layout, kdb.Cell]:
    """A TILE_UM square tile with its prBoundary and, per layer, one band across its width holding `density` of
    the tile area (each layer alone on its own band: the bands overlap, the deck measures each layer by itself)."""
    ly = k.new_layout()
    top = ly.create_cell(name)
    top.shapes(k.layer(ly, "prbound")).insert(kdb.DBox(0, 0, TILE_UM, TILE_UM))
    for lay, d in densities.items():
        h = k.snap(d * TILE_UM)
        assert abs(h / TILE_UM - d) < 1e-9, f"{lay}: {d} of a {TILE_UM} um tile is off the {k.grid_um} um grid"
        top.shapes(k.layer(ly, lay)).insert(kdb.DBox(0, 0, TILE_UM, h))
    return ly, top


def _write_tile(ly, top, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{top.name}.gds"
    ly.write(str(gds))
    return gds


SKY_DENSITY_LAYERS = ("li", "met1", "met2", "met3", "met4", "met5")


@pytest.mark.parametrize("run", [0, 1])
def test_sky130_density_each_layer(run):
    """The kit's density deck as the tile sign-off runs it (odp.signoff.sky130.density_deck): li1..met5 each hold a
    minimum of the UNCOVERED share. Run 0: li1, met2, met4 0.5 % under their minimum, met1, met3, met5 exactly at
    it; run 1 the other way round. The deck names exactly the layers past, once each, and nothing for the others;
    its log's share of every layer is the one drawn."""
    from test_gates_boundary import _sky130_deck_limit

    from odp.signoff.sky130 import density_deck
    k = odp.kit("sky130")
    assert shutil.which("klayout"), "klayout not on PATH: the sky130 density deck cannot run"
    lim = {lay: _sky130_deck_limit(k, lay) for lay in SKY_DENSITY_LAYERS}
    past = {lay for i, lay in enumerate(SKY_DENSITY_LAYERS) if (i + run) % 2 == 0}
    share = {lay: lim[lay][0] - (OVER_DENSITY if lay in past else 0.0) for lay in SKY_DENSITY_LAYERS}
    ly, top = _density_tile(k, f"dens1_{run}", {lay: 1 - s for lay, s in share.items()})
    out = BUILD / k.name / "tests" / "one_item" / f"density_{run}"
    res = density_deck(_write_tile(ly, top, out), top.name, out / "deck")
    want = {lim[lay][1]: 1 for lay in past}
    assert res.errors_by_rule == want, (f"uncovered shares {share} (minima {lim}): deck reported "
                                        f"{res.errors_by_rule}, expected {want} ({res.report})")
    assert all(k.signoff.is_density_rule(r) for r in res.errors_by_rule)
    log = (Path(res.report).parent / "density.log").read_text()
    seen = {m.group(1): float(m.group(2)) for m in re.finditer(r"(\w+)_ca_density is (\S+)", log)}
    for lay in SKY_DENSITY_LAYERS:
        prefix = lim[lay][1].split(".")[0]
        assert seen.get(prefix) == pytest.approx(share[lay], abs=1e-9), (lay, prefix, seen)
    # the sign-off's table row over the four decks, this one among three clean ones
    ds = [DrcResult(n, True) for n, _ in DECKS["sky130"][:3]] + [res]
    measured = _row(k, _drc_chain("adder4", ds), "DRC adder4")
    assert measured[-1] == "FAIL" and measured[2] == f"{len(past)} errors (0 antenna, {len(past)} density)", measured


SG_STATES = ("min_past", "min_at", "max_past", "max_at")


def _sg13g2_density_only(k, gds: Path, cell: str, out: Path) -> tuple[dict[str, int], str]:
    """The kit's run_drc.py with the flags odp.signoff.sg13g2.drc gives it (--mp=1, flat, --density_thr=1), density
    deck only (the tile sign-off runs it inside the full deck, 21 s a run here; the density deck and its rule file
    are the same). Returns (errors per rule of its report, log)."""
    from odp.signoff import sg13g2 as sg
    run = sg._fresh(out)
    cmd = [sys.executable, str(sg.RUN_DRC), f"--path={gds.resolve()}", f"--topcell={cell}", f"--run_dir={run}",
           "--mp=1", "--run_mode=flat", "--density_only", "--density_thr=1"]
    p = sg._run(cmd, run, "drc.log")
    log = p.stdout + p.stderr
    assert "Completed running Density checks" in log and re.search(r"Metal1\s+Density % =", log), \
        f"run_drc.py --density_only did not run the density deck (exit {p.returncode}); see {run / 'drc.log'}"
    reports = sorted(run.glob("*density*.lyrdb"))
    assert len(reports) == 1, f"run_drc.py --density_only wrote {reports} in {run}"
    return count_lyrdb(reports[0], cell), log


@pytest.mark.parametrize("run", range(4))
def test_sg13g2_density_each_layer_both_sides(run):
    """Activ, GatPoly, Metal1..5, TopMetal1/2, each with its global minimum and (all but GatPoly) MAXIMUM in the kit
    object, as the deck reads them (sg13g2_tech_mod.json). In run r layer i is in state (i + r) mod 4 of: 0.5 %
    under its minimum, at its minimum, 0.5 % over its maximum, at its maximum (GatPoly, with no maximum, at its
    minimum instead): over the four runs every layer takes every state once, and each run mixes layers past and
    layers at their limit. The deck names exactly the (layer, side) past, once each; its table shows each layer's
    drawn density."""
    k = odp.kit("ihp-sg13g2")
    assert shutil.which("klayout"), "klayout not on PATH"
    deck_rules = json.loads((k.extra["kit_dir"] / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
                            .read_text())["drc_rules"]
    layers = density_layers(k)
    assert len(layers) == 9, layers
    dens, want = {}, {}
    for i, lay in enumerate(layers):
        state = SG_STATES[(i + run) % 4]
        side = state.split("_")[0]
        if f"{lay}.density_{side}" not in k.rules:           # GatPoly: no maximum
            side, state = "min", "min_at"
        name = f"{lay}.density_{side}"
        key = re.search(r"\[(\w+)\]", k.rules[name].source).group(1)
        assert deck_rules[key] == k.rule(name), f"{key}: deck {deck_rules[key]}, kit {k.rule(name)}"
        step = OVER_DENSITY if state.endswith("past") else 0.0
        dens[lay] = k.rule(name) + (step if side == "max" else -step)
        if state.endswith("past"):
            want[k.rule_id(name)] = 1
    assert want, "a run with nothing past"
    ly, top = _density_tile(k, f"DENS{run}", dens)
    out = BUILD / k.name / "tests" / "one_item" / f"density_{run}"
    errs, log = _sg13g2_density_only(k, _write_tile(ly, top, out), top.name, out / "drc")
    assert errs == want, f"densities {dens}: deck reported {errs}, expected {want} (see {out / 'drc'})"
    table = {m.group(1): float(m.group(2)) / 100 for m in re.finditer(r"(\w+)\s+Density % =\s*([\d.]+)%", log)}
    for lay in layers:
        rid = k.rule_id(f"{lay}.density_min").split(".")[0]
        deck_name = {"AFil": "Activ", "GFil": "GatPoly", "TM1": "TopMetal1", "TM2": "TopMetal2"}.get(
            rid, f"Metal{rid[1:]}")
        assert table.get(deck_name) == pytest.approx(dens[lay], abs=1e-4), (lay, deck_name, table)
    # the sign-off's view of the same report: one deck, every error a density error
    ds = [DrcResult(SG_DECK, not errs, errs)]
    n = sum(want.values())
    measured = _row(k, _drc_chain("pcgen", ds), "DRC pcgen")
    assert measured[-1] == "FAIL" and measured[2] == f"{n} errors (0 antenna, {n} density)", measured


# ==============================================================================================================
# 4. Guard-ring continuity on each side
# ==============================================================================================================
SIDES = ("left", "right", "top", "bottom")


def _ring(k):
    """A p-tap ring drawn by the library (flattened), its record, and whether it starts closed."""
    circ = P.guard_ring(k, "p", 6.0, 4.0)
    ly, cell, ring = circ.cell.layout(), circ.cell, circ.rings[0]
    cell.flatten(True)
    assert P.ring_is_continuous(ly, cell, ring), "the ring must be closed before it is cut"
    return ly, cell, ring


def _across(ring, side: str, lo: float, hi: float, at: float, length: float) -> kdb.DBox:
    """A box across the band of `side` from `lo` to `hi` (µm, measured from the outside edge inwards), `length`
    along the side at `at`."""
    o = ring.outer
    if side == "left":
        return kdb.DBox(o.left + lo, at, o.left + hi, at + length)
    if side == "right":
        return kdb.DBox(o.right - hi, at, o.right - lo, at + length)
    if side == "bottom":
        return kdb.DBox(at, o.bottom + lo, at + length, o.bottom + hi)
    return kdb.DBox(at, o.top - hi, at + length, o.top - lo)


def _band_width(ring, side: str) -> float:
    o, h = ring.outer, ring.hole
    return {"left": h.left - o.left, "right": o.right - h.right, "bottom": h.bottom - o.bottom,
            "top": o.top - h.top}[side]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", SIDES)
def test_ring_cut_on_each_side(kit, side):
    """tests/planted.py cut_ring on `side` (every tap-stack layer and the contacts, 1 um at the side's centre): the
    check fails and names each layer of the stack and the contact gap, on that side only."""
    from planted import cut_ring
    k = odp.kit(kit)
    ly, cell, ring = _ring(k)
    cut_ring(k, ly, cell, ring, side, 1.0)
    r = P.ring_is_continuous(ly, cell, ring)
    assert not r, f"{kit}: a ring cut on its {side} side passed"
    broken = [g.split(" broken at ")[0] for g in r.gaps if " broken at " in g]
    assert broken == list(k.extra["tap_stack"]), r.gaps
    contact = [g for g in r.gaps if " missing on " in g]
    assert contact and all(g.startswith(f"{k.extra['tap_contact']} missing on {side} side") for g in contact), r.gaps


RING_LAYERS = [(kit, lay) for kit in KITS for lay in odp.kit(kit).extra["tap_stack"]]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kit,layer", RING_LAYERS, ids=[f"{a}-{b}" for a, b in RING_LAYERS])
def test_ring_one_tap_layer_cut_alone(kit, layer, side):
    """One layer of the tap stack cut alone, one grid step wide, across the whole band at the centre of `side`:
    the check fails and names that layer only. The same cut one grid step short of the band's far edge (a sliver
    of one grid step left) keeps the layer one loop: it passes."""
    k = odp.kit(kit)
    g = k.grid_um
    for through in (True, False):
        ly, cell, ring = _ring(k)
        c = ring.outer.center()
        at = k.snap((c.y if side in ("left", "right") else c.x))
        w = _band_width(ring, side)
        li = k.layer(ly, layer)
        metal = kdb.Region(cell.shapes(li)).merged()
        # the layer's own extent across the band here (it may stop short of the band's edges)
        probe = kdb.Region(_across(ring, side, 0, w, at, g).to_itype(ly.dbu))
        span = (metal & probe).bbox().to_dtype(ly.dbu)
        assert not span.empty(), f"{kit}: no {layer} on the {side} side at {at}"
        lo = {"left": span.left - ring.outer.left, "right": ring.outer.right - span.right,
              "bottom": span.bottom - ring.outer.bottom, "top": ring.outer.top - span.top}[side]
        hi = lo + (span.width() if side in ("left", "right") else span.height())
        # through: past both edges of the layer; notch: from one grid step inside its outer edge to past its inner
        box = _across(ring, side, lo - 1.0, hi + 1.0, at, g) if through else _across(ring, side, lo + g, hi + 1.0, at, g)
        cell.shapes(li).clear()
        cell.shapes(li).insert(metal - kdb.Region(box.to_itype(ly.dbu)))
        r = P.ring_is_continuous(ly, cell, ring)
        if through:
            assert not r and len(r.gaps) == 1 and r.gaps[0].startswith(f"{layer} broken at "), \
                f"{kit}: {layer} cut alone on the {side} side: {r.gaps}"
        else:
            assert r, f"{kit}: {layer} notched to a {g} um sliver on the {side} side refused: {r.gaps}"


def _ring_contact_gap(k, side: str, gap_um: float):
    """A ring with the contacts of `side` after one near its middle removed and one put back `gap_um` (centre to
    centre) after it (test_gates_boundary's construction, on any of the four sides). Returns the check."""
    ly, cell, ring = _ring(k)
    dbu = ly.dbu
    cut = k.extra["tap_contact"]
    pitch = round((k.rule(f"{cut}.size") + k.rule(f"{cut}.space")) / dbu)
    gap = round(gap_um / dbu)
    assert abs(gap * dbu - gap_um) < 1e-9
    shapes = cell.shapes(k.layer(ly, cut))
    h = ring.hole.to_itype(dbu)
    on_side = {"bottom": lambda b: b.center().y < h.bottom, "top": lambda b: b.center().y > h.top,
               "left": lambda b: b.center().x < h.left, "right": lambda b: b.center().x > h.right}[side]
    along = (lambda b: b.center().x) if side in ("bottom", "top") else (lambda b: b.center().y)
    mine = sorted((s for s in shapes.each() if on_side(s.bbox())), key=lambda s: along(s.bbox()))
    mid = (along(mine[0].bbox()) + along(mine[-1].bbox())) / 2
    anchor = min(mine, key=lambda s: abs(along(s.bbox()) - mid)).bbox()
    a = along(anchor)
    assert along(mine[-1].bbox()) >= a + gap + pitch, f"{side} side too short for a {gap_um} um gap"
    for s in [s for s in mine if a < along(s.bbox()) < a + gap + pitch]:
        shapes.erase(s)
    shapes.insert(anchor.moved(gap, 0) if side in ("bottom", "top") else anchor.moved(0, gap))
    pos = sorted(along(s.bbox()) for s in shapes.each() if on_side(s.bbox()))
    assert max(b - a_ for a_, b in zip(pos, pos[1:])) == gap
    return P.ring_is_continuous(ly, cell, ring)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", SIDES)
def test_ring_contact_gap_each_side(kit, side):
    """The contact gap on each side, the three others whole: at the largest gap the check allows it passes, one
    contact pitch over it fails, named on that side."""
    k = odp.kit(kit)
    cut = k.extra["tap_contact"]
    pitch = k.rule(f"{cut}.size") + k.rule(f"{cut}.space")
    max_gap = 2 * pitch + k.rule(f"{cut}.size")
    at = _ring_contact_gap(k, side, max_gap)
    assert at, f"{kit}: a {max_gap:.3f} um contact gap on the {side} side (the allowed maximum) refused: {at.gaps}"
    over = _ring_contact_gap(k, side, max_gap + pitch)
    assert not over and len(over.gaps) == 1 and over.gaps[0].startswith(f"{cut} missing on {side} side at "), \
        f"{kit}: {max_gap + pitch:.3f} um on the {side} side: {over.gaps}"


# ==============================================================================================================
# 5. Rail current: vss beside pc
# ==============================================================================================================
OVER_CURRENT = 1.01


def _two_rails(k, i_pc: float, i_vss: float):
    """test_gates_boundary's two ECRL buffers with both 'pc' and 'vss' routed as sized rails (M1..M3)."""
    from odp.route import Place, Rail, pin_port
    from odp.route import route as do_route
    b = odp.ecrl.gate(k, "buf")
    places = [Place(b, 0, 0, "u1"), Place(b, k.snap(b.params["width_um"] + 4), 0, "u2")]
    nets = {"x": [("u1", "out"), ("u2", "a")], "xb": [("u1", "outb"), ("u2", "ab")],
            "vss": [("u1", "vss"), ("u2", "vss")], "pc": [("u1", "pc"), ("u2", "pc")]}
    pins = {"pc": pin_port(k, "pc", "M3", -4.0, -4.0), "vss": pin_port(k, "vss", "M3", -6.0, -4.0)}
    return do_route(k, places, nets, pins=pins, rails={"pc": Rail(i_rms_ma=i_pc), "vss": Rail(i_rms_ma=i_vss)},
                    name="rail_one_item", log=lambda *a: None)


def _named(problems: list[str]) -> set[tuple[str, str]]:
    """(net, layer) of each line of rail_width_problems."""
    out = set()
    for p in problems:
        m = re.match(r"rail (\S+): (\S+) ", p)
        assert m, p
        out.add(m.groups())
    return out


@pytest.mark.parametrize("kit", KITS)
def test_rail_current_vss_beside_pc(kit):
    """Both rails at what their drawn metal and vias carry: no problem. Each rail alone 1 % over its own capacity,
    the other at its capacity, in either order of the current table: that rail alone is named, at its weakest
    layer(s); the sizing currents themselves pass."""
    from odp.route import rail_capacity, rail_width_problems
    k = odp.kit(kit)
    base = k.current_density["met2"].rms_ma
    r = _two_rails(k, round(0.6 * base, 3), round(0.4 * base, 3))
    assert {rs.net for rs in r.rails} == {"pc", "vss"}, r.rails
    assert rail_width_problems(k, r) == [], "the rails fail the currents they were sized for"
    cap, weakest = {}, {}
    for net in ("pc", "vss"):
        pieces = rail_capacity(k, r, net)
        assert any(p.per == "um" for p in pieces) and any(p.per == "cut" for p in pieces), (net, pieces)
        cap[net] = min(p.carries_ma for p in pieces)
        weakest[net] = {(net, p.layer) for p in pieces if p.carries_ma == cap[net]}
    for order in (("pc", "vss"), ("vss", "pc")):
        assert rail_width_problems(k, r, {n: cap[n] for n in order}) == [], f"{order} at their capacity"
        for over in order:
            cur = {n: cap[n] * (OVER_CURRENT if n == over else 1.0) for n in order}
            got = _named(rail_width_problems(k, r, cur))
            assert got == weakest[over], f"{kit}: {over} 1 % over ({cur}), order {order}: named {got}"
