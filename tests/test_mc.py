"""Monte Carlo (odp.bench.mc), CI short form: S6 over the table's 30 seeds on the generator's short transient
(12 periods from the ideal ZVS state, the last 6 measured: seed 1's worst phase error is 0.8119 / 0.8652 deg
against 0.8117 / 0.8643 deg at 18 periods on sky130 / SG13G2, 2e-4 of the 5 deg limit; `make mc` uses 24) and the adder at both S1 supply ends on
8 patterns with 3 seeds, on both kits; the same seeds give exactly the same numbers; the spec checker reads
the figures. `make mc N=200` is the full form."""
from __future__ import annotations

import importlib
import json
from pathlib import Path

import pytest

import odp
from odp import spec
from odp.bench import mc
from odp.bench.adder_bench import S1
from odp.blocks import pcgen_layout as pl
from odp.errors import OdpInputError

A = importlib.import_module("odp.blocks.adder4")
BUILD = Path(__file__).resolve().parents[1] / "build"
KITS = ["sky130", "ihp-sg13g2"]
PERIODS = 12
N_S6, N_ADDER, PATTERNS = 30, 3, 8


def _design(kn):
    return pl.small_design(kn), None, "small_design"


@pytest.fixture(scope="module", params=KITS)
def short(request):
    """One MC run per kit: generator seeds 1..30 and adder seeds 1..3 at both S1 ends, in one worker pool."""
    k = odp.kit(request.param)
    out = BUILD / k.name / "tests" / "mc"
    r = A.adder4(k, log=lambda *a: None, do_fill=False)      # fill is floating metal: the schematic is the same
    r.write(out / "adder4")
    doc = mc.run(k.name, range(1, N_S6 + 1), "mismatch", ("pcgen",), periods=PERIODS, tag="_ci",
                 design=_design(k.name), progress=False)
    add = mc.run(k.name, range(1, N_ADDER + 1), "mismatch", ("adder",), patterns=PATTERNS, tag="_ci",
                 adder_dir=out / "adder4", progress=False)
    doc["adder"] = add["adder"]
    paths = mc.write(doc, out / "mc", out / "figures")
    return k, doc, paths, out


def test_s6_short_form_meets_spec(short):
    k, doc, paths, out = short
    runs = doc["pcgen"]["runs"]
    assert [r["seed"] for r in runs] == list(range(1, N_S6 + 1))
    worst = [r["worst_deg"] for r in runs]
    assert len(set(worst)) == N_S6, "every seed must draw different devices"
    figs, problems = spec.load_figures(out / "figures", k.name)
    # make mc's figures are held in the checker's profile "mc", per variation (this run: mismatch only)
    v = [x for x in spec.check(spec.load_spec(), k.name, figs, "mc") if x.row == "S6"
         and x.conditions["variation"] == "mismatch"]
    assert not problems and len(v) == 1 and v[0].status == "PASS", spec.report(v, k.name)
    assert v[0].value == pytest.approx(max(worst))
    saved = json.loads(paths[0].read_text())
    assert saved["seeds"] == list(range(1, N_S6 + 1)) and Path(saved["pcgen"]["histogram"]).stat().st_size > 100


def test_adder_short_form_at_both_supply_ends(short):
    k, doc, paths, out = short
    a = doc["adder"]
    assert sorted(a["by_supply"]) == sorted(f"{v:g}" for v in S1[k.name])
    assert len(a["runs"]) == 2 * N_ADDER and all(r["patterns"] == PATTERNS for r in a["runs"])
    for r in a["runs"]:
        assert r["errors"] == 0, r
        assert r["margin_v"] > 0.6 * r["supply_v"], r     # both rails well apart in every window
    lo = [r["margin_v"] for r in a["runs"] if r["supply_v"] == S1[k.name][0]]
    assert len(set(lo)) == N_ADDER, "the seeds must move the adder's levels"
    figs, _ = spec.load_figures(out / "figures", k.name)
    s1 = [f for f in figs if f["row"] == "S1"]
    assert len(s1) == 2 and all(f["value"] == 0 and f["seeds"] == [1, 2, 3] for f in s1)


def test_same_seeds_same_numbers(short):
    """Two seeds again (new processes, new decks): the numbers must be identical, not just close."""
    k, doc, paths, out = short
    again = mc.run(k.name, [1, 2], "mismatch", ("pcgen",), periods=PERIODS, tag="_ci_again",
                   design=_design(k.name), progress=False)
    assert again["pcgen"]["runs"] == doc["pcgen"]["runs"][:2]
    lo = S1[k.name][0]
    add = mc.run(k.name, [2], "mismatch", ("adder",), patterns=PATTERNS, tag="_ci_again",
                 adder_dir=out / "adder4", supplies=[lo], progress=False)
    assert add["adder"]["runs"] == [r for r in doc["adder"]["runs"] if r["supply_v"] == lo and r["seed"] == 2]


@pytest.mark.parametrize("kn", KITS)
def test_variations_load_the_kits_statistical_sections(kn):
    k = odp.kit(kn)
    mm, pr = mc.variation_lines(k, "mismatch"), mc.variation_lines(k, "process")
    assert mm != pr
    text = "\n".join(pr)
    if kn == "sky130":
        assert mm == k.mismatch_corners["tt_mm"] and text.endswith(" mc")
        lib = Path(text.split()[1]).read_text()
        assert ".lib mc" in lib and "MC_PR_SWITCH=1" in lib.split(".lib mc")[1].split(".endl")[0]
    else:
        assert "mos_tt_mismatch" in "\n".join(mm) and "mos_tt_stat" in text


@pytest.mark.parametrize("kw,param", [({"seeds": []}, "seeds"), ({"seeds": [0, 1]}, "seeds"),
                                      ({"variation": "corner"}, "variation"), ({"what": ("dac",)}, "what"),
                                      ({"patterns": 513}, "patterns"), ({"periods": 3}, "periods")])
def test_bad_input_is_one_line(kw, param):
    args = {"kit_name": "sky130", "seeds": [1], "what": ("pcgen",)} | kw
    with pytest.raises(OdpInputError) as e:
        mc.run(**args, progress=False)
    assert e.value.param == param and "\n" not in str(e.value)


def test_recovered_operating_point_is_not_an_error_but_a_failed_one_is():
    from odp.bench import ngspice as ng
    ok = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
    bad = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\n"
    assert ng.op_recovered(ok, ["Warning: Dynamic gmin stepping failed"])
    assert not ng.op_recovered(bad, ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"])
    assert not ng.op_recovered(ok, ["Error: singular matrix"])


def _fake_pcgen_job(kit_name, variation, seed, design, delta_c, periods, tag):
    """Stands in for mc.pcgen_job: seed 2 is a sample the models refuse (as sky130 process seed 99 did)."""
    from odp.bench import ngspice as ng
    if seed == 2:
        raise ng.SimError("deck.sp: Fatal: Pclm = -0.0035 is not positive")
    return {"bench": "pcgen", "seed": seed, "phase_err_deg": [0.1 * seed, 0, 0, 0], "eff": 0.5,
            "peak_v": [1.8] * 4, "worst_deg": 0.1 * seed}


def test_a_seed_that_does_not_simulate_is_recorded_and_leaves_s6_without_a_figure(monkeypatch):
    monkeypatch.setattr(mc, "pcgen_job", _fake_pcgen_job)
    doc = mc.run("sky130", range(1, 31), "mismatch", ("pcgen",), periods=PERIODS, design=_design("sky130"),
                 progress=False, jobs=1)
    assert [r["seed"] for r in doc["failed"]] == [2] and doc["pcgen"]["failed_seeds"] == [2]
    assert len(doc["pcgen"]["runs"]) == 29
    # seed 2 is one of the table's 30: the S6 figure has no number, so the checker says BAD, never PASS, unless
    # spec/unmet.json lists exactly that figure (value null)
    s6 = [f for f in mc.spec_figures(doc) if f["row"] == "S6"]
    assert len(s6) == 1 and s6[0]["value"] is None and "[2]" in s6[0]["why"]
    vs, text = mc.verdicts([doc])
    v = next(x for x in vs if x.row == "S6" and x.conditions["variation"] == "mismatch")
    assert v.status == "BAD" and "did not simulate" in v.note, text
    assert "did not simulate: [2]" in mc.summary(doc)
