"""Edges of checks and inputs (issue 33, part): the worst of several figures is judged whichever order they come in
(a min/max or first/last swap fails here), and bad-input bounds hold exactly at the bound on both sides."""
from __future__ import annotations

import math

import re

import pytest

import odp
from odp import spec
from odp.bench import mc
from odp.errors import OdpInputError
from odp.route.rails import Rail, size_rail

TABLE = spec.load_spec()
KIT = "ihp-sg13g2"


def _worst(row: str, values: list[float], cond: dict) -> spec.Verdict:
    figs = [{"row": row, "value": v, "unit": next(r["unit"] for r in TABLE["rows"] if r["id"] == row),
             "conditions": dict(cond), "_file": f"f{i}.json"} for i, v in enumerate(values)]
    if row == "S6":
        for f in figs:
            f["seeds"] = list(range(1, 31))
    return next(v for v in spec.check(TABLE, KIT, figs, "short", []) if v.row == row)


S5_POINT = {"corner": "tt", "temp_c": 27, "supply_v": 1.2, "f_hz": 13.56e6, "q": 100}
S6_POINT = {"corner": "tt", "temp_c": 27, "supply_v": 1.2}
S4_POINT = {"corner": "tt", "temp_c": 27, "supply_v": 1.2}


@pytest.mark.parametrize("row,cond,values,worst,status", [
    ("S5", S5_POINT, [0.62, 0.49], 0.49, "FAIL"),        # min test: the least counts
    ("S5", S5_POINT, [0.62, 0.55], 0.55, "PASS"),
    ("S6", S6_POINT, [1.5, 5.2], 5.2, "FAIL"),            # absmax: the greatest magnitude counts
    ("S6", S6_POINT, [4.9, 1.0], 4.9, "PASS"),
    ("S4", S4_POINT, [0.01, -0.06], -0.06, "FAIL"),       # absmax on a signed figure: the sign does not hide it
    ("S4", S4_POINT, [-0.01, 0.04], 0.04, "PASS"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_several_figures_in_both_orders(row, cond, values, worst, status, order):
    v = _worst(row, values[::order], cond)
    assert v.value == worst and v.status == status


@pytest.mark.parametrize("param", ["c_f", "v_peak", "f_hz"])
def test_rail_refuses_zero_and_accepts_the_least_positive(param):
    k = odp.kit("sky130")
    good = {"c_f": 1e-12, "v_peak": 1.8, "f_hz": 13.56e6}
    with pytest.raises(OdpInputError, match=param):
        Rail(**(good | {param: 0.0})).current_ma()
    with pytest.raises(OdpInputError, match=param):
        Rail(**(good | {param: -good[param]})).current_ma()
    tiny = Rail(**(good | {param: good[param] * 1e-9})).current_ma()[0]
    assert tiny > 0
    assert size_rail(k, "pc1", "met2", Rail(**good), 0.14).width_um >= 0.14


def test_rail_refuses_a_zero_given_current():
    with pytest.raises(OdpInputError, match="i_rms_ma"):
        Rail(i_rms_ma=0.0).current_ma()
    assert Rail(i_rms_ma=1e-9).current_ma()[0] == 1e-9


@pytest.mark.parametrize("min_w,amps", [(0.14, 0.01), (0.14, 50.0), (5.0, 0.01)])
def test_rail_width_is_the_greatest_of_its_three_needs(min_w, amps):
    """width = max(minimum wire, current / density, via landing): a min() in its place gives a narrower rail."""
    k = odp.kit("sky130")
    r = size_rail(k, "pc1", "met2", Rail(i_rms_ma=amps), min_w, cuts=("via1",))
    need = amps / k.current_density["met2"].rms_ma
    assert r.width_um >= max(min_w, need) - 1e-9
    assert r.cut_counts["via1"] >= math.ceil(amps / k.current_density["via1"].rms_ma - 1e-12)


@pytest.mark.parametrize("n,ok", [(0, False), (-1, False), (1, True)])
def test_mc_seed_count_bound(monkeypatch, n, ok):
    """make mc N=1 runs one seed; N=0 is a one-line error, refused before the adder is built (issue 46) (the run and
    the build are stubbed: only the bound and the order are tested)."""
    from odp.blocks import adder4
    ran, built = [], []

    class Stub(Exception):
        pass

    def stub(kn, seeds, *a, **kw):
        ran.append(list(seeds))
        raise Stub

    monkeypatch.setattr(mc, "run", stub)
    monkeypatch.setattr(adder4, "ensure_built", lambda kn, pex=True: built.append(kn) or True)
    if ok:
        with pytest.raises(Stub):
            mc.main(["--kit", "sky130", "--n", str(n)])
        assert ran == [[1]] and built == ["sky130"]
    else:
        with pytest.raises(OdpInputError, match="N"):
            mc.main(["--kit", "sky130", "--n", str(n)])
        assert ran == [] and built == []


@pytest.mark.parametrize("line,name", [("x = nan", "x"), ("ODP eff -nan", "eff"), ("ODP eff nan(ind)", "eff"),
                                       ("v(a) = inf", "v(a)"), ("e_tot = -Infinity", "e_tot")])
def test_ngspice_value_that_is_not_a_number_is_an_error(line, name):
    """A nan or inf in the log is an error of the run, never a dropped value (issue 33)."""
    from odp.bench import ngspice as ng
    values, _, errors = ng.parse(f"header\n{line}\nother = 1.5\n")
    assert name.lower() not in values and values == {"other": 1.5}
    assert len(errors) == 1 and "not a finite number" in errors[0] and name in errors[0]


def test_ngspice_words_that_start_like_inf_are_not_errors():
    from odp.bench import ngspice as ng
    assert ng.parse("mode = information\nx = 2")[2] == []


# --- a check that cannot run fails (issue 33, part): garbled, truncated or foreign reports ----------------------
def test_magic_drc_report_is_read_only_when_complete():
    from odp.signoff.sky130 import magic_drc_counts
    st = "STYLE drc(full)\n"
    ok = st + "ERR Metal1 spacing < 0.14um (met1.2)\nERR Metal1 spacing < 0.14um (met1.2)\nERR Poly width (poly.1a)\nDONE 3\n"
    assert magic_drc_counts(ok) == {"met1.2": 2, "poly.1a": 1}
    assert magic_drc_counts(st + "DONE 0\n") == {}
    for bad, why in [("", "did not finish"), (st + "ERR x (a.1)\n", "did not finish"),        # missing / truncated
                     (st + "ERR x (a.1)\nDONE 2\n", "DONE 2 but 1"), (st + "ERR x (a.1)\nDONE 0\n", "DONE 0 but 1"),
                     (st + "Error: x (a.1)\nDONE 1\n", "unparsed line"), (st + "DONE 0\nERR x (a.1)\n", "did not finish"),
                     # the style Magic reports it ran: the complete one only (issue 40)
                     ("STYLE drc(fast)\nDONE 0\n", "ran style 'drc\\(fast\\)'"),
                     ("STYLE drc(routing)\nDONE 0\n", "ran style 'drc\\(routing\\)'"),
                     ("DONE 0\n", "not reported"), ("ERR x (a.1)\nDONE 1\n", "not reported"),
                     ("STYLE drc(full) \nDONE 0\n", "ran style"), ("STYLE\nDONE 0\n", "not reported")]:
        with pytest.raises(RuntimeError, match=why):
            magic_drc_counts(bad)


def test_magic_antenna_log_every_violation_parsed():
    from odp.signoff.sky130 import antenna_counts
    one = "Antenna violation detected at plane metal3\nEffective antenna ratio 511.2 > limit 400\n"
    assert antenna_counts("antennacheck finished\n") == {}
    assert antenna_counts(one * 2) == {"antenna metal3 (ratio > 400)": 2}
    other = "Antenna violation detected at plane metal2 (ratio 420 above 400)\n"        # another format
    with pytest.raises(RuntimeError, match="2 violations printed, 1 parsed"):
        antenna_counts(one + other)


def _lyrdb(path, cell: str, items: int):
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("t")
    db.top_cell_name = cell
    c = db.create_cell(cell)
    cat = db.create_category("M1.b")
    for _ in range(items):
        db.create_item(c.rdb_id(), cat.rdb_id())
    db.save(str(path))
    return path


def test_klayout_report_of_another_cell_or_garbled_is_an_error(tmp_path):
    from odp.signoff.result import count_lyrdb
    assert count_lyrdb(_lyrdb(tmp_path / "a.lyrdb", "adder4", 2), "adder4") == {"M1.b": 2}
    assert count_lyrdb(_lyrdb(tmp_path / "b.lyrdb", "adder4", 0), "adder4") == {}
    with pytest.raises(RuntimeError, match="not 'pcgen'"):
        count_lyrdb(tmp_path / "b.lyrdb", "pcgen")                   # a clean report of another cell
    with pytest.raises(RuntimeError, match="missing or empty"):
        count_lyrdb(tmp_path / "none.lyrdb", "adder4")
    (tmp_path / "e.lyrdb").write_text("")
    with pytest.raises(RuntimeError, match="missing or empty"):
        count_lyrdb(tmp_path / "e.lyrdb", "adder4")
    text = (tmp_path / "a.lyrdb").read_text()
    (tmp_path / "t.lyrdb").write_text(text[: len(text) // 2])      # truncated
    with pytest.raises(RuntimeError):
        count_lyrdb(tmp_path / "t.lyrdb", "adder4")


def test_no_deck_run_is_never_clean():
    from odp.signoff import SignoffResult
    from odp.signoff.flow import _drc_dict
    from odp.signoff.result import DrcResult
    assert _drc_dict([])["clean"] is False and SignoffResult([], None).clean is False
    assert _drc_dict([DrcResult("d", True)])["clean"] is True and SignoffResult([DrcResult("d", True)], None).clean
    # one deck dirty among clean ones, in each place
    for i in range(3):
        ds = [DrcResult(f"d{j}", j != i, {} if j != i else {"r": 1}) for j in range(3)]
        assert _drc_dict(ds)["clean"] is False and SignoffResult(ds, None).clean is False


@pytest.mark.parametrize("n_res,n_cap,ok", [(10, 10, True), (10, 0, False), (0, 10, False), (0, 0, False)])
def test_pex_needs_both_r_and_c(n_res, n_cap, ok):
    from odp.signoff.flow import pex_ok, signoff_rows
    assert pex_ok({"n_res": n_res, "n_cap": n_cap}) is ok
    rows = signoff_rows(odp.kit("sky130"), {"adder4_pex": {"tool": "magic", "n_res": n_res, "n_cap": n_cap}})
    assert next(r for r in rows if r[0] == "PEX adder4")[-1] == ("PASS" if ok else "FAIL")


def complete_deck_log() -> list[str]:
    """The lines of a run_drc.py log that show the complete main deck and the extra rules deck (issue 47), in the
    runner's and the deck's own forms, without the antenna and density closing lines."""
    from odp.signoff import sg13g2
    t = "2026-12-18 04:10:38 +0000: Memory Usage (383840K) : "
    return [t + "tables selected: main",
            *(t + f"{g} enabled: true" + ("." if g == "CONNECTIVITY_RULES" else "") for g in sg13g2.DECK_GROUPS_ON),
            t + "PreCheck DRC enabled: false", t + "Density sanity checks enabled: false",
            "18-Dec-2026 04:10:35 | INFO    | Using DRC JSON file: "
            + str((sg13g2.TECH / "../python/sg13g2_pycell_lib/sg13g2_tech_mod.json").resolve()),
            "18-Dec-2026 04:10:57 | INFO    | Completed running Sg13g2_maximal checks."]


@pytest.mark.parametrize("drop", ["none", "antenna", "density_line", "density_table", "report"])
def test_sg13g2_drc_proves_each_deck_ran(monkeypatch, tmp_path, drop):
    """run_drc.py's log must show the antenna deck and, with density, the density deck and its table; a run that
    wrote no report or skipped a deck is an error, never a clean result (the runner itself is stubbed here)."""
    import subprocess

    from odp.signoff import sg13g2
    log = ["Completed running Main checks.", "Completed running Antenna checks.",
           "Completed running Density checks.", "Memory Usage (1K) : Metal1     Density % = 40.00%  [Min = 35.00%]"]
    keep = {"antenna": [0, 2, 3], "density_line": [0, 1, 3], "density_table": [0, 1, 2]}.get(drop, [0, 1, 2, 3])

    def fake(cmd, outdir, name):
        if drop != "report":
            _lyrdb(outdir / "cellx_cellx_full.lyrdb", "cellx", 0)
        return subprocess.CompletedProcess(cmd, 0, "\n".join([*(log[i] for i in keep), *complete_deck_log()]), "")
    monkeypatch.setattr(sg13g2, "_run", fake)
    if drop == "none":
        assert sg13g2.drc(tmp_path / "x.gds", "cellx", tmp_path / "drc", density=True)[0].clean
    else:
        with pytest.raises(RuntimeError):
            sg13g2.drc(tmp_path / "x.gds", "cellx", tmp_path / "drc", density=True)


def test_diode_spacers_need_both_the_layer_and_its_rule():
    """A mutation survivor of issue 33 ('and' -> 'or' in the filter): a kit with a layer but no rule for it, and a
    rule for a layer it does not draw, keeps neither; both real kits keep diff and met1."""
    from types import SimpleNamespace

    from odp.primitives.diode_row import spacing_rules
    fake = SimpleNamespace(layers={"diff": 1, "met1": 2, "nsd": 3}, rules={"diff.space": 1, "met1.space": 1,
                                                                          "li.space": 1})
    assert spacing_rules(fake) == [("diff", "diff.space"), ("met1", "met1.space")]
    for kn in ("sky130", "ihp-sg13g2"):
        got = dict(spacing_rules(odp.kit(kn)))
        assert {"diff", "met1"} <= set(got)


@pytest.mark.parametrize("what,no_pex,ok", [
    ("clean", False, True), ("clean", True, True), ("no_pex_result", False, False), ("no_pex_result", True, True),
    ("r_only", False, False), ("c_only", False, False), ("drc_dirty", True, False), ("no_deck", True, False),
    ("lvs_mismatch", True, False), ("ports_unchecked", True, False)])
def test_make_adder4_exit_status(monkeypatch, tmp_path, what, no_pex, ok):
    """`make adder4` (odp.blocks.adder4 main) exits 0 only on a clean tile: every term of the verdict alone fails it
    (a mutation survivor of issue 33: the verdict's 'or' turned into 'and'). The sign-off run itself is stubbed."""
    from odp.blocks import adder4 as a4
    from odp.blocks import tile_signoff as ts
    from odp.signoff.result import DrcResult, LvsResult, PexResult
    drc = [] if what == "no_deck" else [DrcResult("d1", True), DrcResult("d2", what != "drc_dirty",
                                                                          {"r": 1} if what == "drc_dirty" else {})]
    lvs = LvsResult("t", what != "lvs_mismatch", ports_in_order=None if what == "ports_unchecked" else True)
    pex = None if what == "no_pex_result" else PexResult("p", tmp_path / "n.spice", 0 if what == "c_only" else 5,
                                                        0 if what == "r_only" else 5)
    monkeypatch.setattr(ts, "signoff", lambda *a, **kw: ts.TileSignoff(drc, lvs, pex, {}))
    monkeypatch.setattr(a4, "adder4", lambda k: type("R", (), {
        "write": lambda self, out: (tmp_path / "a.gds", tmp_path / "a.spice"), "name": "adder4",
        "params": {"gates": 1, "buffers": 0}})())
    (tmp_path / "out").mkdir()
    argv = ["--kit", "sky130", "--out", str(tmp_path / "out")] + (["--no-pex"] if no_pex else [])
    assert a4.main(argv) == (0 if ok else 1)


def test_sg13g2_density_rules_include_lbe():
    """density.drc's LBE maximum (LBE.i) is counted as a density error, as every other rule of that deck."""
    from odp.signoff import sg13g2
    assert sg13g2.is_density_rule("LBE.i") and sg13g2.is_density_rule("M1.j") and sg13g2.is_density_rule("TM2.d")
    assert not sg13g2.is_density_rule("M1.b") and not sg13g2.is_density_rule("LBE.a")


@pytest.mark.parametrize("content", ["", "garbage that is no lvsdb\n"])
def test_sg13g2_lvsdb_empty_or_garbled_is_a_one_line_error(tmp_path, content):
    from odp.signoff.sg13g2 import read_lvsdb
    p = tmp_path / "x.lvsdb"
    p.write_text(content)
    with pytest.raises(RuntimeError) as e:
        read_lvsdb(p)
    assert "KLayout LVS" in str(e.value) and str(p) in str(e.value) and "\n" not in str(e.value)


@pytest.mark.parametrize("garble", [
    "tables", "user_json", "other_json", "no_json", "precheck_on", "precheck_missing", "unknown_switch",
    "maximal_missing", "antenna_missing", "empty",
    *(f"off:{g}" for g in ("FEOL", "BEOL", "OFFGRID", "ANGLE", "PIN", "FORBIDDEN", "RECOMMENDED",
                           "CONNECTIVITY_RULES")),
    *(f"missing:{g}" for g in ("FEOL", "BEOL", "OFFGRID", "ANGLE", "PIN", "FORBIDDEN", "RECOMMENDED",
                               "CONNECTIVITY_RULES"))])
def test_sg13g2_deck_shortfalls_each_term_alone(garble):
    """Issue 47: the SG13G2 DRC log is held to the complete deck term by term; each term changed alone, the rest as
    in a complete run, is a shortfall (and the complete log is none)."""
    from odp.signoff import sg13g2
    full = complete_deck_log() + ["18-Dec-2026 04:10:50 | INFO    | Completed running Antenna checks."]
    assert sg13g2.deck_shortfalls("\n".join(full)) == []
    kind, _, g = garble.partition(":")
    log = list(full)
    if kind == "off":
        log = [ln.replace(f": {g} enabled: true", f": {g} enabled: false") for ln in log]
    elif kind == "missing":
        log = [ln for ln in log if f": {g} enabled:" not in ln]
    elif kind == "tables":
        log = [ln.replace("tables selected: main", "tables selected: main activ") for ln in log]
    elif kind == "user_json":
        log.append("18-Dec-2026 04:10:35 | INFO    | User-provided DRC rules JSON: /tmp/mine.json")
    elif kind == "other_json":
        log = [re.sub(r"Using DRC JSON file: \S+", "Using DRC JSON file: /tmp/mine.json", ln) for ln in log]
    elif kind == "no_json":
        log = [ln for ln in log if "Using DRC JSON file" not in ln]
    elif kind == "precheck_on":
        log = [ln.replace("PreCheck DRC enabled: false", "PreCheck DRC enabled: true") for ln in log]
    elif kind == "precheck_missing":
        log = [ln for ln in log if "PreCheck DRC" not in ln]
    elif kind == "unknown_switch":
        log.append("2026-12-18 04:10:38 +0000: Memory Usage (1K) : SRAM enabled: false")
    elif kind == "maximal_missing":
        log = [ln for ln in log if "Sg13g2_maximal" not in ln]
    elif kind == "antenna_missing":
        log = [ln for ln in log if "Antenna checks" not in ln]
    else:
        log = []
    assert log != full
    assert sg13g2.deck_shortfalls("\n".join(log)), garble
