"""Edges of checks and inputs (issue 33, part): the worst of several figures is judged whichever order they come in
(a min/max or first/last swap fails here), and bad-input bounds hold exactly at the bound on both sides."""
from __future__ import annotations

import math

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
    """make mc N=1 runs one seed; N=0 is a one-line error (the run itself is stubbed: only the bound is tested)."""
    ran = []

    class Stub(Exception):
        pass

    def stub(kn, seeds, *a, **kw):
        ran.append(list(seeds))
        raise Stub

    monkeypatch.setattr(mc, "run", stub)
    if ok:
        with pytest.raises(Stub):
            mc.main(["--kit", "sky130", "--n", str(n)])
        assert ran == [[1]]
    else:
        with pytest.raises(OdpInputError, match="N"):
            mc.main(["--kit", "sky130", "--n", str(n)])
        assert ran == []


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
