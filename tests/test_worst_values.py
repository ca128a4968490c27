"""Worst, least and greatest values that are judged, reported or written to a view (issue 33, part): each is taken
from unequal inputs given once in each order, so a min/max swap, or the first or last item taken in place of the
worst, fails here. No simulator runs: where the selection sits behind a simulation, the simulation is stood in for
by a small synthetic result (a stub of that one call) or the selection is a pure function of its module.
Also the bound of odp.bench.pcgen_bench.size's trim_fraction, exactly at 0 and 1 and just inside each.
(odp.spec.check's worst figure and the rail width's three needs are in tests/test_edges.py.)"""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

import odp
from odp import sizing
from odp import spec as specmod
from odp.bench import adder_bench as ab
from odp.bench import ecrl_bench as eb
from odp.bench import mc
from odp.bench import pcgen_bench as pb
from odp.blocks import pcgen_layout as pl
from odp.errors import OdpInputError
from odp.route.check import rail_capacity
from odp.route.layers import even
from odp.route.rails import Rail, cuts_side, size_rail
from odp.route.router import Routed
from odp.signoff import flow
from odp.views import datasheet as ds
from odp.views.verilog import rail_code

ORDERS = pytest.mark.parametrize("order", [1, -1], ids=["as-given", "reversed"])
CASE = Path(__file__).parent / "cases" / "datasheet" / "signoff-sky130.json"
TABLE = specmod.load_spec()


# ------------------------------------------------------------------------------------------------ views/datasheet
@pytest.mark.parametrize("bad", [0, 2], ids=["first-point-bad", "last-point-bad"])
@ORDERS
def test_datasheet_min_max_and_worst_margin_over_judged_figures(order, bad):
    """S1 at three judged points holds 0, 0 and 2 wrong patterns, the 2 on the first or the last point (so at the
    first or the last verdict): min 0, max 2, worst margin -2 (limit 0)."""
    k = odp.kit("sky130")
    _, figs = ds.load("sky130", CASE)
    s1 = [f for f in figs if f["row"] == "S1"]
    assert len(s1) == 3
    for i, f in enumerate(s1):
        f["value"] = 2 if i == bad else 0
    row = next(r for r in ds.spec_rows(TABLE, k, figs[::order], []) if r["id"] == "S1")
    assert (row["min"], row["max"], row["margin"]) == (0, 2, -2)


@ORDERS
def test_datasheet_nominal_supply_is_the_top_of_the_range(order):
    k = odp.kit("sky130")
    assert ds.nominal_supply({"conditions": {"supply_v": [1.4, 1.8][::order]}}, k) == 1.8
    assert ds.nominal_supply({"conditions": {"supply_v": [0.9, 1.2][::order]}}, k) == 1.2


@ORDERS
def test_datasheet_s6_max_over_seeds(order, tmp_path):
    """The per-seed worsts 0.5, 3.25 and 1.5 deg: the text says max 3.25, whichever seed holds it."""
    doc = json.loads(CASE.read_text())
    s6 = next(f for f in doc["figures"] if f["row"] == "S6")
    per = [3.25, 0.5, 1.5] + [1.0] * (len(s6["seeds"]) - 3)
    s6["detail"]["worst_deg_per_seed"] = per[::order]
    p = tmp_path / "signoff-sky130.json"
    p.write_text(json.dumps(doc))
    text, _, _ = ds.text("sky130", p, gds_dir=tmp_path / "no-layout", img=tmp_path / "img", out=tmp_path / "d.md")
    assert f"max 3.25 deg, mean {np.mean(per):.4g} deg" in text


@ORDERS
def test_datasheet_worst_fit_residuals_are_the_largest_magnitudes(order):
    pts = [{"f0_err": 0.01, "peak_err": -0.04, "amp_err": 0.002, "eff_err_points": 0.5, "lag_err_deg": -6.0},
           {"f0_err": -0.03, "peak_err": 0.02, "amp_err": 0.001, "eff_err_points": -0.1, "lag_err_deg": 2.0},
           {"f0_err": 0.02, "peak_err": 0.0, "amp_err": -0.005, "eff_err_points": 0.2, "lag_err_deg": 5.0}]
    assert ds.worst_residuals(pts[::order]) == {"f0_err": 0.03, "peak_err": 0.04, "amp_err": 0.005,
                                                "eff_err_points": 0.5, "lag_err_deg": 6.0}


# ------------------------------------------------------------------------------------------------ signoff/flow
S6_POINT = {"corner": "tt", "temp_c": 27, "supply_v": 1.8}
S6_RUNS = {1: [-3.5, 0.3, 0.1, 1.2], 2: [0.5, -0.2, 0.1, -0.4], 3: [0.3, 2.75, -1.0, 0.2], 4: [0.2, 0.1, -0.3, 0.6]}


@ORDERS
def test_signoff_s6_worst_over_seeds_and_clocks_and_per_seed(order, tmp_path):
    """Seeds 1..4, their clocks in both orders: the figure is the greatest |error| of any seed and clock (3.5,
    negative, on seed 1's first clock), the detail each seed's own greatest |error|, listed by seed."""
    k = odp.kit("sky130")
    seeds = list(S6_RUNS)[::order]
    tasks = [{"kind": "pcgen_mc", "row": "S6", "seed": s, "point": S6_POINT} for s in seeds]
    results = [{"phase_err_deg": S6_RUNS[s][::order]} for s in seeds]
    p = flow.figures_from(k, tasks, results, tmp_path / "figures")
    (f,) = json.loads(p.read_text())["figures"]
    assert f["row"] == "S6" and f["value"] == 3.5 and f["seeds"] == [1, 2, 3, 4]
    assert f["detail"]["worst_deg_per_seed"] == [3.5, 0.5, 2.75, 0.6]


# ------------------------------------------------------------------------------------------------ bench/mc
@ORDERS
def test_mc_per_seed_worst_is_the_greatest_magnitude(order, monkeypatch):
    errs = [-2.5, 0.4, 1.0, 0.3][::order]
    monkeypatch.setattr(pb, "simulate", lambda *a, **kw: {"phase_err_deg": errs, "eff": 0.5, "peak_v": [1.8] * 4})
    r = mc.pcgen_job("sky130", "mismatch", 1, pl.small_design("sky130"), None, 12, "")
    assert r["worst_deg"] == 2.5


def _order(tag: str) -> int:
    return -1 if tag.endswith("rev") else 1


def _fake_pcgen(kit_name, variation, seed, design, delta_c, periods, tag):
    """Seed s of 1..3: its errors, the greatest magnitude (-2.25 deg) on seed 1 or seed 3 by the order."""
    e = {1: [0.1, -2.25, 0.3, 0.0], 2: [1.5, -0.5, 0.2, 0.1], 3: [0.25, 0.5, -1.0, 2.0]}
    s = seed if _order(tag) == 1 else 4 - seed
    return {"bench": "pcgen", "seed": seed, "phase_err_deg": e[s], "eff": 0.5, "peak_v": [1.8] * 4,
            "worst_deg": max(map(abs, e[s]))}


def _fake_adder(kit_name, variation, seed, v_peak, npat, tag, adder_dir):
    """Seeds 1..3: wrong patterns 3, 0, 1 and margins -0.2, 0.5, 0.3 x V_peak (in reverse seed order for 'rev')."""
    s = seed if _order(tag) == 1 else 4 - seed
    return {"bench": "adder", "seed": seed, "supply_v": v_peak, "patterns": npat, "errors": {1: 3, 2: 0, 3: 1}[s],
            "margin_v": {1: -0.2, 2: 0.5, 3: 0.3}[s] * v_peak, "first_bad": []}


@pytest.mark.parametrize("tag", ["_fwd", "_rev"])
def test_mc_worst_over_seeds_wrong_patterns_worst_and_least_margin(tag, monkeypatch, tmp_path):
    """mc.run with its two jobs stood in for: worst_deg over seeds x clocks, and per S1 end the most wrong
    patterns of any seed and the least margin."""
    monkeypatch.setattr(mc, "pcgen_job", _fake_pcgen)
    monkeypatch.setattr(mc, "adder_job", _fake_adder)
    (tmp_path / "adder4.spice").write_text("* stand-in\n")
    doc = mc.run("sky130", [1, 2, 3], "mismatch", ("pcgen", "adder"), patterns=4, periods=12, jobs=1, tag=tag,
                 progress=False, adder_dir=tmp_path, design=(pl.small_design("sky130"), None, "small_design"))
    assert doc["pcgen"]["worst_deg"] == 2.25
    for v in ab.S1["sky130"]:
        s = doc["adder"]["by_supply"][f"{v:g}"]
        assert s["wrong_patterns_worst"] == 3
        assert s["margin_min_v"] == pytest.approx(-0.2 * v)


# ------------------------------------------------------------------------------------------------ bench/pcgen_bench
@ORDERS
def test_pcgen_s6_worst_over_seeds_and_clocks(order):
    errs = np.array([[-3.0, 0.5, 1.0, 0.0], [2.0, 0.1, -0.2, 0.3], [0.4, 0.4, -0.4, 0.4]])[::order, ::order]
    assert pb.worst_phase_err(errs) == 3.0


@ORDERS
def test_pcgen_s5_worst_over_pvt_is_the_least_efficiency(order):
    rows = [{"row": "S5", "value": v} for v in (0.48, 0.61, 0.55)][::order]
    assert pb.worst_efficiency(rows) == 0.48


@ORDERS
def test_core_rc_takes_the_phase_that_dissipates_most(order, monkeypatch):
    rc = {p: sizing.RC(r, c, c, pw, 1e-4, 1.8, 13.56e6)
          for p, r, c, pw in (("pc1", 2e3, 3e-15, 9e-6), ("pc2", 1e3, 1e-15, 2e-6), ("pc3", 1.5e3, 2e-15, 4e-6),
                              ("pc4", 1e3, 1e-15, 1e-6))}
    items = list(rc.items())[::order]
    monkeypatch.setattr(sizing, "extract_rc", lambda *a, **kw: dict(items))
    got = pb.core_rc(odp.kit("sky130"), 13.56e6, 1.8, gates=7)
    assert (got.r_ohm, got.c_f, got.p_l_w) == pytest.approx((2e3 / 7, 3e-15 * 7, 9e-6 * 7))


@ORDERS
def test_zvs_residue_is_the_greatest_magnitude_at_switch_on(order):
    """Three turn-on instants on two clocks, node voltages 0.05, -0.3 and 0.1 V there: the residue is 0.3 V."""
    vdd = 1.8
    g = np.zeros((12, 2))
    g[3:6, 0] = g[9:, 0] = vdd            # clock 0 turns on after rows 2 and 8
    g[6:9, 1] = vdd                       # clock 1 after row 5
    v = np.full((12, 2), 0.9)
    v[2, 0], v[8, 0], v[5, 1] = 0.05, 0.1, -0.3
    assert pb.zvs_residue(v[:, ::order], g[:, ::order], vdd) == 0.3


_CORE = sizing.RC(1e3, 2e-12, 2e-12, 1e-5, 1e-4, 1.8, 13.56e6)     # a logic RC inside the inductor's range


@pytest.mark.parametrize("bad", [0.0, 1.0, -0.1, 1.5])
def test_trim_fraction_refused_at_and_past_its_bounds(bad):
    with pytest.raises(OdpInputError) as e:
        pb.size(odp.kit("sky130"), 13.56e6, 100, core=_CORE, trim_fraction=bad)
    assert e.value.param == "trim_fraction" and "\n" not in str(e.value)


@pytest.mark.parametrize("good", [1e-6, 1 - 1e-6])
def test_trim_fraction_accepted_just_inside_its_bounds(good, monkeypatch):
    """Just inside 0 and 1 the sizing goes on to its first measurement (stood in for: no simulator here)."""
    class Reached(Exception):
        pass

    def stop(k):
        raise Reached

    monkeypatch.setattr(pb, "mim_density", stop)
    with pytest.raises(Reached):
        pb.size(odp.kit("sky130"), 13.56e6, 100, core=_CORE, trim_fraction=good)



# ------------------------------------------------------------------------------------------------ bench/adder_bench
def _adder_data(seq, v_peak, f_hz, bad: dict) -> np.ndarray:
    """wrdata columns (time, value pairs) of S0, S0_b, .., COUT, COUT_b: every rail right at 0.95 / 0.02 V_peak,
    except bad[n] = (output, 'hi' or 'lo', level/V_peak) at one sample in pattern n's read window."""
    T = 1 / f_hz
    t = np.linspace(0, (len(seq) + 2) * T, 64 * (len(seq) + 2) + 1)
    cols = np.zeros((len(t), 2 * (ab.BITS + 1)))
    for n, (a, b, c) in enumerate(seq):
        w = np.flatnonzero((t >= (n + 1.5) * T - T / 16) & (t <= (n + 1.5) * T + T / 16))
        s = a + b + c
        for o in range(ab.BITS + 1):
            bit = (s >> o) & 1
            hi, lo = 2 * o + (0 if bit else 1), 2 * o + (1 if bit else 0)
            cols[w, hi], cols[w, lo] = 0.95 * v_peak, 0.02 * v_peak
            if n in bad and bad[n][0] == o:
                cols[w[len(w) // 2], hi if bad[n][1] == "hi" else lo] = bad[n][2] * v_peak
    return np.column_stack([x for j in range(cols.shape[1]) for x in (t, cols[:, j])])


@pytest.mark.parametrize("bad,worst", [({0: (1, "hi", 0.85), 1: (3, "lo", 0.10)}, 0.83),    # a high rail sags
                                       ({0: (1, "hi", 0.90), 2: (3, "lo", 0.12)}, 0.83)])   # a low rail rises
@ORDERS
def test_adder_judge_worst_margin(bad, worst, order):
    seq = [(1, 2, 0), (7, 9, 1), (3, 4, 1)]
    v, f = 1.8, ab.F_HZ
    if order == -1:
        seq, bad = seq[::-1], {len(seq) - 1 - n: x for n, x in bad.items()}
    errs, margin, _ = ab.judge(_adder_data(seq, v, f, bad), seq, v, f)
    assert errs == 0 and margin == pytest.approx(worst * v)


@pytest.mark.parametrize("runs,low", [([(2.0, True), (1.9, True), (1.8, True), (1.7, False)], 1.8),
                                      ([(1.8, True), (1.7, False), (1.6, True)], 1.8),     # a pass below a fail
                                      ([(2.0, False), (1.9, True)], None),
                                      ([(1.6, True), (1.5, True)], 1.5)])
@ORDERS
def test_lowest_passing_peak(runs, low, order):
    assert ab.lowest_passing(runs[::order]) == low
    assert eb.lowest_passing(runs[::order]) == low


# ------------------------------------------------------------------------------------------------ bench/ecrl_bench
def _stub_ecrl_sim(margins: dict):
    """ng.run stand-in for an ECRL deck: every checked cycle at 0.95 / 0.02 V_peak except margins[j] = (high,
    low) / V_peak on cycle j."""
    def run(k, name, text, require=(), outdir=None):
        supplies = [float(x) for x in re.findall(r"(?:\.param vpk=|alterparam vpk=)(\S+)", text)]
        out = {}
        for i, j in re.findall(r"meas tran h_(\d+)_(\d+) ", text):
            i, j = int(i), int(j)
            h, l = margins.get(j, (0.95, 0.02))
            out |= {f"h_{i}_{j}": h * supplies[i], f"l_{i}_{j}": l * supplies[i]}
        for i in range(len(supplies)):
            out |= {f"e_{i}": 1e-15, f"epc_{i}": 1e-15}
        return out
    return run


@ORDERS
def test_ecrl_margin_is_the_least_over_cycles(order, monkeypatch):
    k = odp.kit("sky130")
    _, checks = eb.deck(k, "and", [1.8])
    first, last = checks[0][0], checks[-1][0]
    margins = {first: (0.85, 0.05), last: (0.9, 0.05)} if order == 1 else {first: (0.9, 0.05), last: (0.85, 0.05)}
    monkeypatch.setattr(eb.ng, "run", _stub_ecrl_sim(margins))
    (r,) = eb.run(k, "and", [1.8])
    assert r.ok and r.margin_v == pytest.approx(0.8 * 1.8)


def test_ecrl_deck_reads_the_least_of_the_high_rail_and_the_greatest_of_the_low():
    text, checks = eb.deck(odp.kit("sky130"), "and", [1.8])
    hs = re.findall(r"meas tran h_\d+_\d+ (\w+) v\((\w+)\)", text)
    ls = re.findall(r"meas tran l_\d+_\d+ (\w+) v\((\w+)\)", text)
    assert len(hs) == len(ls) == len(checks)
    for (hf, hn), (lf, ln), (_, _, exp) in zip(hs, ls, checks):
        assert (hf, lf) == ("min", "max") and (hn, ln) == (("out", "outb") if exp else ("outb", "out"))


def test_ecrl_min_peak_is_the_lowest_peak_passing_with_all_above(monkeypatch):
    """min_peak on a stand-in bench that passes at 1.1 V and above, fails at 1.0 V and passes again below."""
    k = odp.kit("sky130")

    def run(k_, gate, supplies, **kw):
        return [eb.Result(k.name, gate, "tt", 27.0, v, eb.F_HZ, "schematic", v >= 1.1 - 1e-9 or v < 0.95, 0.1,
                          0.0, 0.0) for v in supplies]
    monkeypatch.setattr(eb, "run", run)
    for jobs in (1, 2):
        best, res = eb.min_peak(k, "buf", corner="tt", temp_c=27.0, jobs=jobs)
        assert best == 1.1, (jobs, [(r.v_peak, r.ok) for r in res])


# ------------------------------------------------------------------------------------------------ views/verilog
@pytest.mark.parametrize("window,code", [([1.75, 1.2, 1.75], "x"),     # a high rail sagging once is not a 1
                                         ([0.1, 0.6, 0.1], "x"),       # a low rail rising once is not a 0
                                         ([1.5, 1.75], "1"), ([0.3, 0.1], "0"), ([1.75, 0.1], "x")])
@ORDERS
def test_rail_code_holds_the_whole_window(window, code, order):
    assert rail_code(np.array(window[::order]), 1.8) == code


# ------------------------------------------------------------------------------------------------ route
def _routed(k, wires, cuts=()) -> Routed:
    ly = kdb.Layout()
    ly.dbu = k.dbu
    top = ly.create_cell("t")
    for lay, box in list(wires) + list(cuts):
        top.shapes(k.layer(ly, lay)).insert(box)
    return Routed(top, ly, [], [], [], wires={"pc": list(wires)})


@pytest.mark.parametrize("flip", [False, True], ids=["narrow-above", "narrow-below"])
@ORDERS
def test_rail_capacity_narrowest_metal(order, flip):
    """Two separate met2 runs, 1.0 and 0.4 µm wide: the rail is as strong as the 0.4 µm one."""
    k = odp.kit("sky130")
    y_wide, y_narrow = (0.0, 5.0) if not flip else (5.0, 0.0)
    wires = [("met2", kdb.DBox(0, y_wide, 10, y_wide + 1.0)), ("met2", kdb.DBox(0, y_narrow, 10, y_narrow + 0.4))]
    (p,) = rail_capacity(k, _routed(k, wires[::order]), "pc")
    assert p.per == "um" and p.amount == 0.4 and p.where.bottom >= y_narrow - 1e-9 and p.where.top <= y_narrow + 0.4 + 1e-9
    assert p.carries_ma == pytest.approx(0.4 * k.current_density["met2"].rms_ma)


def _cuts(x0: float, n: int) -> list:
    return [("via1", kdb.DBox(x0 + 0.2 + 0.4 * (i % 2), 0.2 + 0.4 * (i // 2), x0 + 0.35 + 0.4 * (i % 2),
                              0.35 + 0.4 * (i // 2))) for i in range(n)]


@pytest.mark.parametrize("weak_x", [2.0, 15.0], ids=["weak-left", "weak-right"])
@ORDERS
def test_rail_capacity_weakest_via(order, weak_x):
    """A met2 bar over two met1 stubs: one via of 2 cuts, one of 4; the rail is as strong as the 2-cut via."""
    k = odp.kit("sky130")
    strong_x = 17.0 - weak_x
    wires = [("met2", kdb.DBox(0, 0, 20, 1)), ("met1", kdb.DBox(weak_x, 0, weak_x + 1, 1)),
             ("met1", kdb.DBox(strong_x, 0, strong_x + 1, 1))]
    cuts = _cuts(weak_x, 2) + _cuts(strong_x, 4)
    vias = [p for p in rail_capacity(k, _routed(k, wires[::order], cuts[::order]), "pc") if p.per == "cut"]
    assert len(vias) == 1 and vias[0].amount == 2 and vias[0].where.left == weak_x
    assert vias[0].carries_ma == pytest.approx(2 * k.current_density["via1"].rms_ma)


@ORDERS
def test_rail_width_holds_the_largest_via_landing(order):
    """3 mA on met1 with via1 (11 cuts, 1.28 µm landing) and via2 (7 cuts, 1.17 µm): the widest landing sets the
    width, whichever via comes first (the current alone needs 0.49 µm)."""
    k = odp.kit("sky130")
    r = size_rail(k, "pc", "met1", Rail(i_rms_ma=3.0), 0.14, cuts=("via1", "via2")[::order])
    n1, n2 = r.cut_counts["via1"], r.cut_counts["via2"]
    s1, s2 = cuts_side(k, "via1", n1), cuts_side(k, "via2", n2)
    assert (n1, n2) == (11, 7) and s1 != s2 and min(s1, s2) > 3.0 / k.current_density["met1"].rms_ma
    assert r.width_um == even(k, max(s1, s2)) and r.width_rule == "via array"


@pytest.mark.parametrize("amps,min_cuts,want", [(0.01, 4, 4), (3.0, 2, 11)])
def test_rail_cuts_are_the_greater_of_the_floor_and_the_current(amps, min_cuts, want):
    r = size_rail(odp.kit("sky130"), "pc", "met1", Rail(i_rms_ma=amps, min_cuts=min_cuts), 0.14, cuts=("via1",))
    assert r.cut_counts["via1"] == want
