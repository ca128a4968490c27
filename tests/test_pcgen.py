"""LC power-clock generator (issue 6): sizing errors, ZVS math, schematic, benches on the RC model, fault (a).

Simulation tests run one sized design per kit (module fixture) with a shorter transient (PERIODS_T):
the bench starts at the ideal ZVS state, so 18 periods settle (the make target uses 24).
"""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

import pytest

import odp.kit  # noqa: F401
import planted
from odp import sizing, spec
from odp.bench import ngspice as ng
from odp.bench import pcgen_bench as pb
from odp.blocks import pcgen as pg
from odp.blocks import pcgen_layout as pl
from odp.errors import OdpInputError
from odp.kit.base import kit

KITS = ["sky130", "ihp-sg13g2"]
PERIODS_T = 18
PERIODS_TRIM = 12   # trim search + MC compare phases only: 6 settled periods do (tests/test_mc.py doc: 12 vs 18
                    # periods moved seed 1's worst phase error by < 0.001 deg)
W_SW = {"sky130": 4.0, "ihp-sg13g2": 2.0}   # the widths `make pcgen` found best (docs/pcgen.md)


@pytest.fixture(scope="module", autouse=True)
def own_build(tmp_path_factory):
    """One run folder per worker: the benches name their folders by bench only (pcgen_nodecap, pcgen_core_rc,
    pcgen_ac_<corner>_<temp>, ...) under build/<kit>/bench, so two xdist workers sizing different designs would
    write different decks into one folder at once. Every run of this module goes under a folder of this worker's
    own (ODP_BUILD, read by odp.bench.ngspice.build_dir at each run)."""
    root = tmp_path_factory.mktemp(f"build_{os.environ.get('PYTEST_XDIST_WORKER', 'main')}")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("ODP_BUILD", str(root))
        yield root


def _core(k):   # a fixed RC so the input checks need no simulation
    return sizing.RC(20e3, 0.15e-12, 0.15e-12, 1e-6, 1e-4, k.supply_v[1], 13.56e6)


@pytest.mark.parametrize("kn", KITS)
@pytest.mark.parametrize("f,q,param", [(0, 100, "F"), (-13.56e6, 100, "F"), (13.56e6, 0, "Q"),
                                       (13.56e6, -1, "Q"), (1e5, 100, "L"), (20e9, 100, "L")])
def test_bad_input_is_one_line_error(kn, f, q, param):
    k = kit(kn)
    with pytest.raises(OdpInputError) as e:
        pb.size(k, f, q, core=_core(k))
    assert e.value.param == param and "\n" not in str(e.value) and "allowed" in str(e.value)


def test_zvs_solution():
    th = pg.zvs_theta(0.5)
    assert math.pi / 2 < th < math.pi and abs(-math.tan(th) - th) < 1e-9
    assert abs(pg.zvs_ratio(0.5) - 2 * th / math.pi) < 1e-12
    # a longer clamp (smaller off duty) needs a faster tank, never slower than F
    assert pg.zvs_ratio(0.4) > pg.zvs_ratio(0.5) > 1
    with pytest.raises(OdpInputError):
        pg.zvs_theta(1.0)


def _design(kn, w=None):
    k = kit(kn)
    d = pb.size(k, 13.56e6, 100, w_sw_um=w or W_SW[kn], trim_bits=3)
    d, r = pb.tune_vdc(k, d, iters=1, periods=PERIODS_T)
    return k, d, r


def _sg13g2_design(**kw) -> pg.Design:
    """A hand-written SG13G2 Design (no simulation) for the checks that need only its numbers."""
    return pg.Design(**{"kit": "ihp-sg13g2", "f_hz": 13.56e6, "q": 100, "v_peak": 1.2, "vdd": 1.2, "vdc": 0.37,
                        "kappa": 1.29, "r_core": 2e4, "c_pad": 5e-13, "c_fix": 1e-13, "w_sw_um": 2, "l_um": 0.13,
                        "nf_sw": 1, "w_xc_um": 0.5, "drv": (0.15, 0.3, 0.7), "pn_ratio": 2, "trim_bits": 3,
                        "c_unit": 1e-14, "mim_density": 1.5e-15, "w_trim_um": 0.15, **kw})


def test_unreachable_trim_is_refused_before_simulating():
    k = kit("ihp-sg13g2")
    d = _sg13g2_design(l_h=50e-6, r_s=40, c_core=1.5e-13, c_other=8e-14, c_tank=8.3e-13)
    pg.check_trim_reach(d, {"pc1": 0, "pc2": 6.9e-14, "pc3": 0, "pc4": 0})   # 69 fF <= 7 x 10 fF: fine
    with pytest.raises(OdpInputError) as e:
        pb.trim_search(k, d, {"pc1": 0, "pc2": 7.1e-14, "pc3": 0, "pc4": 0})
    assert e.value.param == "trim"


@pytest.mark.parametrize("kn", KITS)
def test_schematic_from_design(kn):
    k = kit(kn)
    d = pb.size(k, 13.56e6, 100, w_sw_um=W_SW[kn], trim_bits=3)
    pins, body = pg.subckt_lines(k, d)
    assert pins[:4] == list(pg.PHASES) and len(pins) == 10 + 4 * 3
    sw = [b for b in body if b.split()[0].endswith(("SW1", "SW3"))]
    assert len(sw) == 2 and all(("W=" if kn == "sky130" else "w=") + ("4" if kn == "sky130" else "2u") in s for s in sw)
    xc = [b for b in body if "XC1 " in b or "XXC1 " in b]
    assert xc and xc[0].split()[2] == "pc3"           # 2N: PC1's partner switch is gated by PC3
    # one antenna diode per trim gate (issue 16), anode vss, cathode the gate net
    dio = [b.split() for b in body if k.model("diode") in b.split()]
    assert sorted(f[2] for f in dio) == sorted(f"d{p[-1]}_{i}" for p in pg.PHASES for i in range(3))
    assert {f[1] for f in dio} == {"vss"}
    # the C the tank sees is the sum of its parts and L resonates with it at kappa*F
    assert math.isclose(d.c_tank, d.c_core + d.c_pad + d.c_other + d.c_fix, rel_tol=1e-12)
    assert math.isclose(d.f0_hz, d.kappa * 13.56e6, rel_tol=1e-9)
    assert sizing.L_MIN_H <= d.l_h <= sizing.L_MAX_H


@pytest.fixture(scope="module", params=KITS)
def sized(request, own_build):
    return _design(request.param)


def test_sized_design_ran_in_this_workers_folder(sized, own_build):
    k, d, r = sized
    assert ng.build_dir(k.name) == own_build / k.name
    assert (own_build / k.name / "bench" / "pcgen_nodecap" / "deck.sp").is_file()
    assert Path(own_build).resolve() != (Path(pb.ROOT) / "build").resolve()


def _limit(kn, row):
    s = spec.load_spec()
    return next(r for r in s["rows"] if r["id"] == row)["kits"][kn]["limit"]


def test_efficiency_and_planted_fault_a(sized, tmp_path):
    k, d, r = sized
    lim = _limit(k.name, "S5")
    assert abs(max(r["peak_v"]) / d.v_peak - 1) < 0.03       # Vdc tuned to the target peak
    assert r["zvs_v"] < 0.1 * d.v_peak                       # switches close on a discharged node
    assert r["p_gd_w"] > 0 and r["p_dc_w"] > 0 and r["p_core_w"] > 0
    assert r["eff"] >= lim, f"S5 {r['eff']:.3f} < {lim}"
    # planted fault (a): the same bench on a copy of the package whose netlist draws every driver switch at a
    # quarter of the design's width (tests/cases/faults/a_quarter_width_switches.patch)
    tree = planted.patched_tree("a_quarter_width_switches", tmp_path / "src")
    with planted.patched_odp(tree) as bug:
        from odp.bench import pcgen_bench as bug_pb
        from odp.blocks import pcgen as bug_pg
        kb = bug.kit(k.name)
        bad = bug_pb.simulate(kb, d, "pcgen_fault_a", periods=PERIODS_T)
        sw = [ln for ln in bug_pg.subckt_lines(kb, d)[1] if ln.split()[0].upper().endswith("SW1")]
    good_sw = [ln for ln in pg.subckt_lines(k, d)[1] if ln.split()[0].upper().endswith("SW1")]
    assert len(sw) == len(good_sw) == 1 and sw != good_sw, (sw, good_sw)     # the copy's switch is not the design's
    assert bad["eff"] < lim, f"quarter-width switches still give {bad['eff']:.3f}"
    # the checker must say so: write the fault's figure and hold it against the table
    cond = {"f_hz": 13.56e6, "q": 100, "corner": "tt", "temp_c": k.temp_c[1], "supply_v": k.supply_v[1]}
    (tmp_path / "f.json").write_text(json.dumps(pb.figure(k, "pcgen_eff", [
        {"row": "S5", "value": bad["eff"], "unit": "ratio", "conditions": cond}])))
    figs, problems = spec.load_figures(tmp_path, k.name)
    v = [x for x in spec.check(spec.load_spec(), k.name, figs, "short") if x.row == "S5"]
    assert not problems and len(v) == 1 and v[0].status == "FAIL"


# The tank's small-signal resonance against the design's f0 (a design check, docs/pcgen.md "The tank's
# small-signal resonance"; row S4 is the running frequency on the closed loop): within 5 %, i.e. 10 % of C_tank.
TANK_TOL = 0.05


def test_tank_frequency(sized):
    k, d, _ = sized
    f_ac = pb.tank_resonance(k, d)
    assert abs(f_ac / d.f0_hz - 1) <= TANK_TOL
    # a planted C error must show: the same L with 20 % more pad C is off by about 10 % in f
    f_bad = pb.tank_resonance(k, d.with_(c_pad=d.c_pad + 0.2 * d.c_tank))
    assert abs(f_bad / d.f0_hz - 1) > TANK_TOL


def test_trim_search_and_mc(sized):
    k, d, _ = sized
    dc = pb.imbalance(d, scale=2.0)    # the 3-bit test bank's LSB moves a phase ~1.7 deg: use a larger spread
    before = pb.simulate(k, d, "pcgen_t_before", delta_c=dc, periods=PERIODS_TRIM)
    dt, log = pb.trim_search(k, d, dc, periods=PERIODS_TRIM)
    after = pb.simulate(k, dt, "pcgen_t_after", delta_c=dc, periods=PERIODS_TRIM)
    wb, wa = max(map(abs, before["phase_err_deg"])), max(map(abs, after["phase_err_deg"]))
    # the 3-bit LSB moves a phase ~1.7 deg, so what is left is up to half of that
    assert dt.code != d.code and wa < 0.75 * wb, (dt.code, wb, wa)
    runs = pb.mc(k, dt, [1, 2], delta_c=dc, periods=PERIODS_TRIM)
    errs = [e for x in runs for e in x["phase_err_deg"]]
    assert runs[0]["phase_err_deg"] != runs[1]["phase_err_deg"]        # the seeds do vary the devices
    assert max(map(abs, errs)) <= _limit(k.name, "S6")


def test_loop_on_the_adder_adds(tmp_path):
    """The loop closed on the adder (schematic form here; the extracted adder is `make pcgen-loop`): the layout's
    generator design, sized on the RC model, drives the 4-bit ECRL adder through off-chip L and pads and 3 add
    patterns after the tank settles come out right; the power into the adder is what S5 counts."""
    from odp.blocks import adder4 as a4
    k = kit("sky130")
    a4.adder4(k, log=lambda *a: None).write(tmp_path)
    d = pl.legal_design(k, pl.small_design(k.name))
    r = pb.loop(k, d, 3, extracted=False, adder_dir=tmp_path, settle=4, name="pcgen_loop_test")
    assert r["errors"] == 0, r["first_bad"]
    assert r["margin_v"] > 0.6 * d.v_peak
    assert 0 < r["p_core_w"] < r["p_in_w"] and 0 < r["eff"] < 1


def _ring_wave(r: float, n: int = 3):
    """Synthetic node + gate of one phase: switch on for T/2 (node at 0), then the ZVS free ring
    v = Vdc*(1 - cos(w*(t - th/w))/cos(th)) released from 0, with w = r * w0 (w0 = kappa*2*pi*F, th = w0*T/4):
    back at 0 after 2*th/w = (T/2)/r; clipped at -0.45 V (the switch's junction) and held there."""
    import numpy as np
    F = 13.56e6
    T = 1 / F
    w0 = 2 * math.pi * pg.zvs_ratio(0.5) * F
    th, w = w0 * T / 4, r * w0
    t = np.linspace(0, n * T, n * 4000, endpoint=False)
    tt = t % T
    ring = 0.37 * (1 - np.cos(w * tt - th) / math.cos(th))
    ring = np.where(tt > 2 * th / w, np.minimum(ring, 0), ring)        # after its zero: no second hump
    v = np.where(tt < T / 2, np.maximum(ring, -0.45), 0.0)
    g = np.where(tt < T / 2, 0.0, 1.2)
    return t, v[:, None], g[:, None], T


@pytest.mark.parametrize("r", [0.9, 1.0, 1.15])
def test_ring_ratio_reads_the_ring_against_the_switch(r):
    """A node whose free ring is back at 0 early (fast tank) reads > 1, one still charged when the switch
    closes (slow tank) < 1, by as much as the ring is off in frequency (L*ratio^2 is then the correction);
    the ZVS residue is the node's voltage when the switch closes."""
    import numpy as np
    t, v, g, T = _ring_wave(r)
    got = pb.ring_ratio(t, v, g, 1.2, T)
    assert got == pytest.approx(r, rel=0.01 if r >= 1 else 0.03)    # a slow ring is extrapolated
    on = np.flatnonzero((g[:-1, 0] < 0.6) & (g[1:, 0] >= 0.6))[0]
    assert pb.zvs_residue(v, g, 1.2) == pytest.approx(abs(v[on, 0]), abs=1e-9)
    assert (pb.zvs_residue(v, g, 1.2) < 0.01) == (r == 1.0)


def test_retune_tank_uses_the_least_c():
    k = kit("ihp-sg13g2")
    d = _sg13g2_design(l_h=80e-6, r_s=80, c_core=3e-13, c_other=9e-14, c_tank=9.9e-13)
    lc = d.l_h * d.c_tank
    fast = pb.retune_tank(d, 1.2)            # the tank sees less C than designed: L to its cap, MIM added
    assert fast.l_h == pytest.approx(0.9 * sizing.L_MAX_H) and fast.c_fix > d.c_fix
    c_eff = d.c_tank / 1.2 ** 2              # what the tank really sees: L*C must come back to lc
    assert fast.l_h * (c_eff + fast.c_fix - d.c_fix) == pytest.approx(lc)
    slow = pb.retune_tank(d, 0.8)            # more C than designed: the MIM goes first, then L comes down
    assert slow.c_fix == 0 and slow.l_h < d.l_h
    assert slow.l_h * (d.c_tank / 0.8 ** 2 - d.c_fix) == pytest.approx(lc)
    fixed = pb.retune_tank(d, 1.1, fixed_c=True)
    assert fixed.c_fix == d.c_fix and fixed.l_h == pytest.approx(d.l_h * 1.1 ** 2)
    assert math.isclose(slow.c_tank, slow.c_core + slow.c_pad + slow.c_other + slow.c_fix, rel_tol=1e-12)
    with pytest.raises(OdpInputError) as e:
        pb.retune_tank(d, 1.3, fixed_c=True)   # 80 uH * 1.69 is beyond the practical inductor
    assert e.value.param == "L"
    # per-phase trim: the phase that rings fastest sees the least C and gets the most bank; the codes stay
    # inside the bank, and equal ratios leave the codes alone
    d4 = d.with_(code=(4, 4, 4, 4), c_unit=2e-14)
    t = pb.retrim(d4, [1.02, 1.0, 0.98, 1.0])
    assert t.code[0] > 4 > t.code[2] and t.code[1] == t.code[3] == 4
    assert pb.retrim(d4, [1.1, 1.1, 1.1, 1.1]).code == d4.code
    assert pb.retrim(d4, [1.5, 1.0, 0.5, 1.0]).code == (7, 4, 0, 4)    # clamped at the rails


def test_node_cap_per_phase_sees_its_own_trim_code():
    """node_cap at each phase node (used by `make pcgen-fill-c`): the phase with the larger trim code sees the larger
    C (bit b adds a MIM of 2^b unit C in series with its on switch), by at least most of the code difference in
    unit C; a phase outside 0..3 is a one-line error."""
    k = kit("ihp-sg13g2")
    d = pl.small_design(k.name).with_(code=(0, 7, 0, 0))
    c0, c1 = pb.node_cap(k, d, phase=0), pb.node_cap(k, d, phase=1)
    assert c1 - c0 > 0.5 * 7 * d.c_unit, (c0, c1)
    with pytest.raises(OdpInputError) as e:
        pb.node_cap(k, d, phase=4)
    assert e.value.param == "phase"
