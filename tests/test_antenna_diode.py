"""The antenna diode on both kits (issue 16): a row of our diodes in a p-ring is DRC-clean on the full deck(s) and
LVS-matches with area/perimeter; the drawing is the diode the kit's extraction expects (implant and recognition
layers checked geometrically: no deck checks a hand-drawn implant); the simulated junction C at 0 V is the
model's area + perimeter figure; bad sizes are refused in one line; the sky130 PEX netlist is in the model's
units; SG13G2's simulated netlists carry the diode as a comment, because the kit's model stalls a uic transient."""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as kdb
import pytest

import odp
from odp import primitives as P
from odp.bench import ngspice as ng
from odp.blocks import pcgen as pg
from odp.blocks import pcgen_layout as pl
from odp.errors import OdpInputError
from odp.signoff import check
from odp.signoff import sky130 as sky_signoff

KITS = ["sky130", "ihp-sg13g2"]
BUILD = Path(__file__).resolve().parents[1] / "build"


@pytest.mark.parametrize("kit", KITS)
def test_diode_row_drc_lvs_ring(kit):
    k = odp.kit(kit)
    c = P.diode_row(k, "dio_row", ["G0", "G1", "G2"])
    out = BUILD / k.name / "tests" / c.name
    gds, sp = c.write(out)
    res = check(k, gds, sp, c.name, out)
    assert res.clean, res.table()
    assert len(c.body) == 3 and all(k.model("diode") in line for line in c.body)
    for ring in c.rings:
        assert P.ring_is_continuous(c.cell.layout(), c.cell, ring)


@pytest.mark.parametrize("kit", KITS)
def test_diode_lvs_sees_wrong_size(kit):
    """The same row against a schematic whose diodes are 2x the area must not match (A/P are compared)."""
    k = odp.kit(kit)
    c = P.diode_row(k, "dio_bad", ["G0"])
    out = BUILD / k.name / "tests" / c.name
    gds, sp = c.write(out)
    w, l = k.devices.diode_min(k)
    big = k.devices.diode(k, w_um=k.snap_up(2 * w), l_um=l)
    bad = sp.read_text().replace(c.body[0], big.spice_lines({"a": "B", "c": "G0"}, prefix="0")[0])
    assert bad != sp.read_text()
    p = out / "bad.spice"
    p.write_text(bad)
    assert not k.signoff.lvs(gds, c.name, p, out / "bad_lvs").match


@pytest.mark.parametrize("kit", KITS)
def test_diode_layers_are_the_kits_diode(kit):
    """sky130: diff inside nsdm by nsd.5a and inside areaid.diode, no psdm/nwell (Magic's ndiode); SG13G2: Activ
    inside Recog.diode, no pSD/NWell (the LVS deck's dantenna), area above Ant.g."""
    k = odp.kit(kit)
    d = k.devices.diode(k)
    ly = d.cell.layout()

    def reg(name):
        return kdb.Region(d.cell.begin_shapes_rec(k.layer(ly, name))).merged() if name in k.layers else kdb.Region()
    diff = reg("diff")
    assert diff.count() == 1
    area = diff.area() * ly.dbu ** 2
    assert area > k.rule("diode.area_min")
    assert (diff - reg("diode_id")).is_empty()
    assert (diff & reg("psd")).is_empty() and (diff & reg("nwell")).is_empty()
    if k.name == "sky130":
        e = round(k.rule("implant.enc_diff") / ly.dbu)
        assert (diff.sized(e) - reg("nsd")).is_empty()
    assert w_l(k, d) == k.devices.diode_min(k)


def w_l(k, d):
    return d.params["w_um"], d.params["l_um"]


@pytest.mark.parametrize("kit,kw,param", [("sky130", {"w_um": 0.2}, "w_um"), ("sky130", {"l_um": 0.123}, "l_um"),
                                          ("ihp-sg13g2", {"w_um": 0.4, "l_um": 0.4}, "w*l"),
                                          ("ihp-sg13g2", {"w_um": 0.25, "l_um": 1.0}, "w")])
def test_bad_diode_size_is_one_line_error(kit, kw, param):
    k = odp.kit(kit)
    with pytest.raises(OdpInputError) as e:
        k.devices.diode(k, **kw)
    assert e.value.param == param and "\n" not in str(e.value)


def test_bad_diode_row_nets():
    k = odp.kit("sky130")
    for nets in ([], ["A", "A"], ["B"]):
        with pytest.raises(OdpInputError) as e:
            P.diode_row(k, "x", nets)
        assert e.value.param == "nets"


# the model's zero-bias junction C per µm² and per µm of perimeter (read from the kit's model files):
# sky130 models_diodes.spice `ndiode`: cj = sw_nsd_pw_cj*1e-12 (tt 1.35e-3) per µm², cjsw = 3.6001e-11*1e-6 per µm;
# SG13G2 diodes.lib `dantenna`: darea cj0 9.371e-16 per DEV_A (µm²), dperim cj 1.821e-17 per DEV_P = 2(w+l)/1u
CJ_MODEL = {"sky130": (1.35e-15, 3.6001e-17), "ihp-sg13g2": (9.371e-16, 1.821e-17)}


@pytest.mark.parametrize("kit", KITS)
def test_junction_c_at_0v_is_the_models(kit):
    k = odp.kit(kit)
    w, l = k.devices.diode_min(k)
    ca, cp = CJ_MODEL[kit]
    indep = ca * w * l + cp * 2 * (w + l)             # computed independently from the models' cj, cjsw
    deck = "\n".join([f"* diode cj {k.name}", *ng.model_lines(k, "tt"), ng.diode_line(k, "D1", "0", "c", w, l),
                      "Vc c 0 dc 0 ac 1", ".control", "ac lin 1 1e6 1e6",
                      "let cj = -imag(i(Vc))/(2*pi*1e6)", "print cj", ".endc", ".end"])
    sim = ng.run(k, "antenna_diode_cj", deck, require=("cj",))
    assert math.isclose(sim["cj"], indep, rel_tol=0.03), (sim["cj"], indep)
    assert sim["cj"] < 0.3e-15         # a few tenths of a fF on a static trim-bit net


def test_sky130_pex_diode_in_model_units():
    """Magic writes a diode's area/perim x1e12/x1e6; the PEX netlist the benches read is in µm²/µm."""
    k = odp.kit("sky130")
    c = P.diode_row(k, "dio_pex", ["G0"])
    out = BUILD / k.name / "tests" / c.name
    gds, _ = c.write(out)
    px = k.signoff.pex(gds, c.name, out / "pex")
    w, l = k.devices.diode_min(k)
    lines = [ln for ln in px.netlist.read_text().splitlines() if k.model("diode") in ln.split()]
    assert len(lines) == 1
    params = dict(t.split("=") for t in lines[0].split() if "=" in t)
    assert math.isclose(float(params["area"]), w * l, rel_tol=0.02)
    assert math.isclose(float(params["perim"]), 2 * (w + l), rel_tol=0.02)
    raw = sky_signoff.model_units("X0 a b sky130_fd_pr__diode_pw2nd_05v5 perim=1.08e+06 area=7.25e+10")
    assert raw.split()[-2:] == ["perim=1.08", "area=0.0725"]


@pytest.mark.parametrize("kit", KITS)
def test_generator_schematic_has_the_diodes_lvs_always(kit):
    """LVS reference: one diode per trim gate on both kits; simulated form: the same on sky130, comments on SG13G2."""
    k = odp.kit(kit)
    d = pl.legal_design(k, pl.small_design(k.name))
    ref = pl.lvs_reference(k, pg.schematic(k, d, lvs=True)).splitlines()
    sim = pg.schematic(k, d).splitlines()
    n = 4 * d.trim_bits
    assert sum(k.model("diode") in ln.split() and not ln.startswith("*") for ln in ref) == n
    live = sum(k.model("diode") in ln.split() and not ln.startswith("*") for ln in sim)
    assert live == (n if k.extra.get("diode_in_transient", True) else 0)
    assert sum(k.model("diode") in ln.split() for ln in sim) == n


def test_sg13g2_dantenna_stalls_a_uic_transient():
    """Why the SG13G2 diode is not simulated (odp.kit.sg13g2 'diode_in_transient'): one minimum dantenna stepped to
    VDD in a uic transient does not get through 2 ns in 10 s (a run that works takes 0.02 s). When this fails,
    ngspice or the kit model has changed: simulate the diodes again."""
    k = odp.kit("ihp-sg13g2")
    w, l = k.devices.diode_min(k)
    deck = "\n".join(["* dantenna uic", *ng.model_lines(k, "tt"), f"Vdd vdd 0 {k.supply_v[1]:g}",
                      ng.diode_line(k, "D1", "0", "vdd", w, l), ".tran 3.687e-10 2e-9 uic",
                      ".control", "run", ".endc", ".end"])
    with pytest.raises(ng.SimError, match="timed out"):
        ng.run(k, "dantenna_uic", deck, timeout=10)
