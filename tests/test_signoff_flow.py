"""odp.signoff.flow: the closing table fails on a FAIL or a MISSING figure and on a dirty layout check; a step
whose inputs are unchanged is reused, a changed input or a failed run is run again. (The whole flow is
`make signoff`, a CI stage of its own, not a test.)"""
import json
import math

import pytest

from odp import spec, unmet
from odp.signoff import flow


@pytest.fixture(autouse=True)
def _an_empty_unmet_list(monkeypatch):
    """The synthetic figures here are judged against an empty unmet list: the committed list's rows (the S3 and S4
    misses of the sign-off) would make a synthetic pass STALE and a synthetic miss UNMET."""
    monkeypatch.setattr(unmet, "load", lambda *a, **kw: [])

KIT = "sky130"


def clean_chain() -> dict:
    drc = {"decks": [{"deck": "magic drc(full)", "clean": True, "errors": {}, "seconds": 1.0}], "clean": True}
    lvs = {"tool": "magic+netgen", "match": True, "pins_ok": True, "property_errors": 0, "ports_in_order": True,
           "messages": [], "seconds": 1}
    pex = {"tool": "magic extresist", "netlist": "x.spice", "n_res": 10, "n_cap": 20, "seconds": 1}
    return {f"{b}_{w}": dict(v) for b in ("adder4", "pcgen") for w, v in (("drc", drc), ("lvs", lvs), ("pex", pex))}


def in_limit(row: dict, ks: dict) -> float:
    """A value inside the row's limit (half way for a maximum, above for a minimum)."""
    return {"max": 0.0, "absmax": ks["limit"] / 2, "min": ks["limit"] + 0.1}[row["test"]]


def write_figures(folder, skip=None, fail=None):
    """One figure per sign-off point of every row; `skip` leaves a row out, `fail` puts it over its limit."""
    t = spec.load_spec()
    figs = []
    for row in t["rows"]:
        ks = row["kits"][KIT]
        for judged, cond in spec.signoff_points(t, row, KIT):
            if row["id"] == skip:
                continue
            v = in_limit(row, ks)
            if row["id"] == fail and judged:
                v = {"max": ks["limit"] + 1, "absmax": ks["limit"] * 2, "min": ks["limit"] / 2}[row["test"]]
            f = {"row": row["id"], "value": v, "unit": row["unit"], "conditions": dict(cond, netlist="extracted")}
            if spec.required_patterns(ks, "signoff") is not None:
                f["conditions"]["patterns"] = spec.required_patterns(ks, "signoff")
            if "mc" in ks:
                f["seeds"] = spec._seeds(ks["mc"]["seeds"])
            figs.append(f)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.json").write_text(json.dumps({"schema": "odp-figure/1", "kit": KIT, "bench": "signoff",
                                                     "figures": figs}))
    return folder


def test_every_row_has_signoff_points_at_three_corners_on_both_kits():
    t = spec.load_spec()
    for row in t["rows"]:
        for kit in ("sky130", "ihp-sg13g2"):
            pts = spec.signoff_points(t, row, kit)
            corners = {(c["corner"], c["temp_c"]) for _, c in pts}
            # every row at 3 corners (S2 too: its phase offsets at tt 27 C, ss -40 C and ff 125 C)
            assert corners == {("tt", 27), ("ss", -40), ("ff", 125)}, (row["id"], kit)
            judged = {(c["corner"], c["temp_c"]) for j, c in pts if j}
            if row["id"] in ("S1", "S2", "S3", "S4"):
                assert judged == corners, (row["id"], kit)
            # judged points lie inside the row's full grid: the signoff profile adds no limit of its own
            grid = row["kits"][kit]["conditions"]
            for judged, c in pts:
                if judged:
                    assert all(any(spec._same(c[a], g) for g in grid[a]) for a in grid if a in c), (row["id"], c)


def test_all_in_limit_passes(tmp_path):
    text, ok = flow.verdict_table(KIT, clean_chain(), write_figures(tmp_path / "f"))
    assert ok, text
    verdicts = [line.split()[-1] for line in text.splitlines()[2:-1]]
    assert "INFO" in verdicts and set(verdicts) <= {"PASS", "INFO"}


@pytest.mark.parametrize("row", ["S1", "S5", "S6"])
def test_a_fail_fails(tmp_path, row):
    text, ok = flow.verdict_table(KIT, clean_chain(), write_figures(tmp_path / "f", fail=row))
    assert not ok
    assert any(line.startswith(row) and "FAIL" in line for line in text.splitlines())


def test_a_missing_row_fails(tmp_path):
    text, ok = flow.verdict_table(KIT, clean_chain(), write_figures(tmp_path / "f", skip="S3"))
    assert not ok
    assert any(line.startswith("S3") and "MISSING" in line for line in text.splitlines())


def test_info_row_out_of_the_tt_limit_is_not_judged(tmp_path):
    d = write_figures(tmp_path / "f")
    doc = json.loads((d / "signoff.json").read_text())
    for f in doc["figures"]:
        if f["row"] == "S5" and f["conditions"]["corner"] != "tt":
            f["value"] = 0.01           # far below the tt limit, at an extreme corner the spec does not hold
    (d / "signoff.json").write_text(json.dumps(doc))
    text, ok = flow.verdict_table(KIT, clean_chain(), d)
    assert ok, text
    assert any(line.startswith("S5") and "corner=ss" in line and "INFO" in line for line in text.splitlines())


@pytest.mark.parametrize("check", ["adder4_drc", "pcgen_lvs"])
def test_dirty_layout_check_fails(tmp_path, check):
    chain = clean_chain()
    if check.endswith("drc"):
        chain[check] = {"decks": [{"deck": "d", "clean": False, "errors": {"m1.1": 2}, "seconds": 1}], "clean": False}
    else:
        chain[check] = dict(chain[check], property_errors=1)
    text, ok = flow.verdict_table(KIT, chain, write_figures(tmp_path / "f"))
    assert not ok and "FAIL" in text


@pytest.mark.parametrize("order", [False, None, "absent"], ids=["out_of_order", "not_checked", "absent"])
def test_lvs_row_fails_unless_the_port_order_was_checked_and_held(tmp_path, order):
    """An LVS step that matched by names but whose .subckt line is out of the pin table's order, or whose order was
    not checked (no pin table, or a result without the field), is a FAIL row."""
    chain = clean_chain()
    text, _ = flow.verdict_table(KIT, chain, write_figures(tmp_path / "f"))
    row = next(line for line in text.splitlines() if line.startswith("LVS adder4"))
    assert row.rstrip().endswith("PASS") and "ports in order" in row, row
    if order == "absent":
        del chain["adder4_lvs"]["ports_in_order"]
    else:
        chain["adder4_lvs"]["ports_in_order"] = order
    text, ok = flow.verdict_table(KIT, chain, write_figures(tmp_path / "f"))
    row = next(line for line in text.splitlines() if line.startswith("LVS adder4"))
    assert not ok and row.rstrip().endswith("FAIL"), row
    assert ("OUT OF ORDER" if order is False else "NOT CHECKED") in row, row


def test_second_call_is_reused_and_a_changed_input_reruns(tmp_path):
    st = flow.Stamps(tmp_path / "stamps")
    gds = tmp_path / "a.gds"
    gds.write_bytes(b"one")
    calls, lines = [], []

    def fn():
        calls.append(1)
        return {"n": len(calls)}, True
    key = lambda: flow.inputs_hash({"blk": "adder4"}, [gds])          # noqa: E731
    r1 = flow.step(st, "[1/2] x", "x", key(), fn, lines.append)
    r2 = flow.step(st, "[1/2] x", "x", key(), fn, lines.append)
    assert r1 == r2 == {"n": 1} and len(calls) == 1 and lines[-1].endswith("reused")
    gds.write_bytes(b"two")                                                 # the GDS changed: run again
    assert flow.step(st, "[1/2] x", "x", key(), fn, lines.append) == {"n": 2} and not lines[-1].endswith("reused")


def test_failed_step_is_not_reused(tmp_path):
    st = flow.Stamps(tmp_path / "stamps")
    calls = []

    def fn():
        calls.append(1)
        raise RuntimeError("tool crashed")
    r = flow.step(st, "s", "s", "k", fn, lambda m: None)
    assert "error" in r and "tool crashed" in r["error"]
    flow.step(st, "s", "s", "k", fn, lambda m: None)
    assert len(calls) == 2


def test_source_change_changes_the_key():
    assert flow.inputs_hash({"a": 1}, src="x") != flow.inputs_hash({"a": 1}, src="y")
    assert flow.inputs_hash({"a": 1}, src="x") != flow.inputs_hash({"a": 2}, src="x")


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_every_signoff_point_has_a_bench_task(kit):
    """No row is left MISSING by the flow itself: every judged and information point of every row gets a
    simulation (S3 was once left out: the table showed MISSING on both kits)."""
    import odp
    chain = clean_chain() | {"pcgen_layout": {"design": {}}}
    for prof in ("short", "ci"):
        tasks = flow.bench_tasks(odp.kit(kit), prof, chain)
        t = spec.load_spec()
        for row in t["rows"]:
            for judged, cond in spec.signoff_points(t, row, kit):
                if judged or prof == "short":
                    assert any((row["id"], cond) in flow.task_points(x) for x in tasks), (prof, row["id"], cond)
        kinds = lambda r: {x["kind"] for x in tasks if any(y == r for y, _ in flow.task_points(x))}  # noqa: E731
        # S3 as written: its own extraction at 13.56 MHz, or riding on the S3P run at the same corner (whose fit
        # extracts there); S3P the two-term fit; S4 the running frequency of a closed loop (S5's at tt)
        assert kinds("S3") <= {"adder_rc", "adder_energy"} and kinds("S3P") == {"adder_energy"}
        assert kinds("S4") == {"pcgen_loop", "pcgen_loop_freq"}
        s4_tt = [x for x in tasks if x.get("s4", {}).get("point", {}).get("corner") == "tt"]
        assert len(s4_tt) == 1 and s4_tt[0]["kind"] == "pcgen_loop" and s4_tt[0]["row"] == "S5"


S3_REC = {"e_meas_j": 0.617e-13, "e_model_j": 1e-13, "t_ramp_s": 1 / (4 * 13.56e6), "errors": 0,
          "rc": {f"pc{i}": {"r_ohm": 1e4, "c_f": 3e-13, "v_peak": 1.8} for i in range(1, 5)}}


def _s3_tasks(k, prof="short"):
    return [x for x in flow.bench_tasks(k, prof, clean_chain()) if any(r == "S3" for r, _ in flow.task_points(x))]


def test_energy_results_become_s3_and_s3p_figures(tmp_path):
    """S3 (the row as written) and S3P (the two-term row beside it) each get their figure, with E_meas, E_model and
    (S3) T and R, C per phase recorded; S3 at -38.3 % fails its 30 % limit, S3P at +42 % fails its own."""
    import odp
    k = odp.kit(KIT)
    tasks = _s3_tasks(k)
    res = []
    for x in tasks:
        s3 = S3_REC | {"value": math.pi ** 2 / 16 - 1}
        res.append(s3 if x["kind"] == "adder_rc" else
                   {"value": 0.42, "e_total_j": 1.42e-13, "e_model_j": 1e-13, "errors": 0, "s3": s3})
    path = flow.figures_from(k, tasks, res, tmp_path / "f")
    figs = json.loads(path.read_text())["figures"]
    s3 = [f for f in figs if f["row"] == "S3"]
    assert len(s3) == 3 and all(f["conditions"]["f_hz"] == 13.56e6 and "e_model_j" in f["conditions"]
                                and f["conditions"]["t_ramp_s"] == pytest.approx(1 / (4 * 13.56e6))
                                and len(f["detail"]["r_ohm"]) == len(f["detail"]["c_f"]) == 4 for f in s3)
    verdicts = [v for v in spec.check(spec.load_spec(), KIT, spec.load_figures(path.parent, KIT)[0], "signoff")
                if v.row in ("S3", "S3P") and v.judged]
    assert sorted((v.row, v.status) for v in verdicts) == [("S3", "FAIL")] * 3 + [("S3P", "FAIL")]
    assert {round(v.value, 4) for v in verdicts} == {round(math.pi ** 2 / 16 - 1, 4), 0.42}


def test_s3_run_that_failed_leaves_s3_missing(tmp_path):
    """The S3P run at tt carries S3's point: if its S3 part is absent, S3 at tt is MISSING (a miss), not PASS."""
    import odp
    k = odp.kit(KIT)
    tasks = _s3_tasks(k, "ci")
    res = [S3_REC | {"value": -0.1} if x["kind"] == "adder_rc" else
           {"value": 0.1, "e_total_j": 1e-13, "e_model_j": 1e-13, "errors": 0} for x in tasks]
    path = flow.figures_from(k, tasks, res, tmp_path / "f")
    v = [x for x in spec.check(spec.load_spec(), KIT, spec.load_figures(path.parent, KIT)[0], "signoff")
         if x.row == "S3" and x.judged]
    assert sorted(x.status for x in v) == ["MISSING", "PASS", "PASS"]


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_loop_results_become_s4_figures(tmp_path, kit):
    """S4 as written: the closed loop's running frequency against 1/(2 pi sqrt(L C_tank)); at tt from the S5
    loop run, at the extreme corners from their own loops. The figure records f_run, f_LC, C_tank and L."""
    import odp
    k = odp.kit(kit)
    tasks = [x for x in flow.bench_tasks(k, "ci", clean_chain() | {"pcgen_layout": {"design": {}}})
             if x["kind"] in ("pcgen_loop", "pcgen_loop_freq")]
    f_lc = 19.2e6
    s4 = {"value": 13.56e6 / f_lc - 1, "phase": "pc2", "f_run_hz": 13.56e6, "f_lc_hz": f_lc, "c_tank_f": 7.6e-13,
          "l_h": 9e-5, "f_timebase_hz": 13.56e6, "f_ac_hz": 17.5e6, "f_run_hz_phase": [13.56e6] * 4,
          "f_lc_hz_phase": [f_lc] * 4, "c_tank_f_phase": [7.6e-13] * 4, "run_level_v": 0.18, "patterns_wrong": 0}
    res = [{"eff": 0.52, "patterns": 8, "l_h": 9e-5, "vdc": 0.58, "s4": s4} if x["kind"] == "pcgen_loop" else
           {"s4": s4, "errors": 0, "patterns": 4, "vdc": 0.58} for x in tasks]
    path = flow.figures_from(k, tasks, res, tmp_path / "f")
    figs = [f for f in json.loads(path.read_text())["figures"] if f["row"] == "S4"]
    assert sorted(f["conditions"]["corner"] for f in figs) == ["ff", "ss", "tt"]
    assert all({"f_run_hz", "f_lc_hz", "c_tank_f", "l_h"} <= set(f["conditions"]) for f in figs)
    v = [x for x in spec.check(spec.load_spec(), kit, spec.load_figures(path.parent, kit)[0], "signoff")
         if x.row == "S4" and x.judged]
    assert [x.status for x in v] == ["FAIL"] * 3 and v[0].value == pytest.approx(-0.29375, abs=1e-4)


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_s5_is_judged_on_the_closed_loop_with_the_extracted_adder(kit):
    """Issue 6 defines S5 on the extracted generator driving the extracted adder: the judged point is that
    loop; the RC-model load only informs (it read 0.414 where the loop reads about 0.5 on sky130)."""
    import odp
    chain = clean_chain() | {"pcgen_layout": {"design": {}}}
    s5 = [x for x in flow.bench_tasks(odp.kit(kit), "short", chain) if x["row"] == "S5"]
    assert {x["kind"] for x in s5 if x["judged"]} == {"pcgen_loop"}
    assert {x["kind"] for x in s5 if not x["judged"]} == {"pcgen_eff"}
    loop = next(x for x in s5 if x["judged"])
    assert loop["npat"] >= 4 and loop["kit_dir"].endswith("adder4") and len(loop["inputs"]) == 2


def test_loop_result_is_the_judged_s5_figure_and_the_rc_model_is_not(tmp_path):
    import odp
    k = odp.kit(KIT)
    s5 = [x for x in flow.bench_tasks(k, "short", clean_chain() | {"pcgen_layout": {"design": {}}}) if x["row"] == "S5"]
    res = [{"eff": 0.45, "patterns": 8, "l_h": 9e-5, "vdc": 0.58} if x["kind"] == "pcgen_loop" else {"eff": 0.9}
           for x in s5]
    path = flow.figures_from(k, s5, res, tmp_path / "f")
    v = spec.check(spec.load_spec(), KIT, spec.load_figures(path.parent, KIT)[0], "signoff")
    judged = [x for x in v if x.row == "S5" and x.judged]
    # the good RC-model figure at the same corner does not hide the failing loop
    assert [x.status for x in judged] == ["FAIL"] and judged[0].value == pytest.approx(0.45)


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_ci_profile_runs_every_judged_point_and_no_information_point(kit):
    """`make test` signs off in profile "ci": every judged point of every row still gets its run (so a miss
    is a FAIL or MISSING in CI), the information points at the extreme corners are left out."""
    import odp
    chain = clean_chain() | {"pcgen_layout": {"design": {}}}
    ci = flow.bench_tasks(odp.kit(kit), "ci", chain)
    short = flow.bench_tasks(odp.kit(kit), "short", chain)
    assert all(t["judged"] for t in ci)
    t = spec.load_spec()
    pts = lambda ts: sorted(json.dumps([r, p], sort_keys=True) for x in ts for r, p in flow.task_points(x))  # noqa: E731
    judged = sorted(json.dumps([row["id"], c], sort_keys=True) for row in t["rows"]
                    for j, c in spec.signoff_points(t, row, kit) if j)
    assert set(pts(ci)) == set(judged) and set(judged) < set(pts(short))
    s6 = [t for t in ci if t["row"] == "S6"]
    assert len(s6) == 30                            # the table's seed count at the judged point


def test_ci_table_leaves_out_information_rows_but_fails_on_a_missing_judged_one(tmp_path):
    text, ok = flow.verdict_table(KIT, clean_chain(), write_figures(tmp_path / "a"), judged_only=True)
    verdicts = [line.split()[-1] for line in text.splitlines()[2:-1]]
    assert ok and set(verdicts) == {"PASS"}
    text, ok = flow.verdict_table(KIT, clean_chain(), write_figures(tmp_path / "b", skip="S6"), judged_only=True)
    assert not ok and any(line.startswith("S6") and "MISSING" in line for line in text.splitlines())


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_block_drc_is_the_complete_deck(kit, monkeypatch, tmp_path):
    """A signed-off block is checked with density on (antenna is always on in the kit's drc: the planted antenna
    fault in tests/test_planted_faults.py fails without it), and the DRC row counts antenna and density errors
    apart: one antenna error fails the row and is shown as such."""
    import odp
    k = odp.kit(kit)
    seen = {}
    monkeypatch.setattr(k.signoff, "drc", lambda gds, cell, outdir, density=False: seen.update(density=density) or [])
    flow.tile_drc(k, tmp_path / "x.gds", "x", tmp_path)
    assert seen == {"density": True}
    rule = {"sky130": "antenna metal3 (ratio > 400)", "ihp-sg13g2": "Ant.b_Metal2"}[kit]
    assert k.signoff.is_antenna_rule(rule) and not k.signoff.is_density_rule(rule)
    chain = clean_chain()
    chain["pcgen_drc"] = {"decks": [{"deck": "d", "clean": False, "errors": {rule: 1}, "seconds": 1.0}], "clean": False}
    row = next(r for r in flow.signoff_rows(k, chain) if r[0] == "DRC pcgen")
    assert row[2] == "1 errors (1 antenna, 0 density)" and row[-1] == "FAIL", row
