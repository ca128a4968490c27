"""Planted faults the SKY130 wrappers must see, bad input, and a PEX netlist that ngspice runs.

The clean twin of every faulty cell below is a case of tests/test_sky130_devices.py (same wrap_mos call).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from odp.bench import ngspice as ng
from odp.errors import OdpInputError
from odp.kit.base import kit
from test_sky130_devices import wrap_mos, write



@pytest.fixture(autouse=True, scope="module")
def _tools():
    """A missing tool is a failure, never a skip."""
    missing = [t for t in ("magic", "netgen", "klayout") if shutil.which(t) is None]
    assert not missing, f"not on PATH: {', '.join(missing)}"


@pytest.fixture(scope="module")
def k():
    return kit("sky130")


def test_lvs_sees_three_quarter_width(k):
    # drawn at 3/4 of W=2 (1.5 µm per finger), schematic says W=2: a property (size) error, not a match
    ly, top, dev, sp = wrap_mos(k, "nmos", 2.0, 0.15, nf=2, name="w34", w_draw=1.5)
    gds, spf, d = write(ly, top, sp, "fault_w34")
    lv = k.signoff.lvs(gds, top.name, spf, d)
    assert not lv.match and lv.property_errors >= 1, lv.messages
    assert any("circuit1: 3" in m and "circuit2: 4" in m for m in lv.messages), lv.messages


def test_lvs_sees_short(k):
    ly, top, dev, sp = wrap_mos(k, "nmos", 1.0, 0.15, nf=1, name="short")
    s, dr = dev.port("s").box, dev.port("d").box
    top.shapes(k.layer(ly, "met1")).insert(kdb.DBox(s.left, s.bottom, dr.right, s.bottom + 0.3))  # S-D bridge
    gds, spf, d = write(ly, top, sp, "fault_short")
    lv = k.signoff.lvs(gds, top.name, spf, d)
    assert not lv.match, lv.messages


def test_lvs_sees_missing_pin(k):
    ly, top, dev, sp = wrap_mos(k, "nmos", 1.0, 0.15, nf=1, name="nopin")
    top.shapes(k.layer(ly, "met1", "label")).clear()           # drop every met1 text: no ports extracted
    top.shapes(k.layer(ly, "met1", "pin")).clear()
    gds, spf, d = write(ly, top, sp, "fault_nopin")
    lv = k.signoff.lvs(gds, top.name, spf, d)
    assert not lv.match, lv.messages


def test_drc_sees_met1_spacing(k):
    ly, top, dev, sp = wrap_mos(k, "nmos", 0.42, 0.15, nf=1, name="m1sp")
    ring = top.dbbox()
    s = dev.port("s").box
    gap = k.rule("met1.space") - 0.04                           # 0.10 µm: below met1.2 / m1.2 (0.14)
    # a met1 tongue from the ring's left side (so it is not floating) to `gap` left of the S stripe
    top.shapes(k.layer(ly, "met1")).insert(kdb.DBox(ring.left + 0.1, s.bottom, s.left - gap, s.bottom + 0.3))
    gds, spf, d = write(ly, top, sp, "fault_m1sp")
    res = {r.deck: r for r in k.signoff.drc(gds, top.name, d)}
    assert res["magic drc(full)"].errors_by_rule.get("met1.2", 0) >= 1, res["magic drc(full)"].errors_by_rule
    assert res["klayout sky130A_mr.drc"].errors_by_rule.get("m1.2", 0) >= 1, res["klayout sky130A_mr.drc"].errors_by_rule
    assert not res["magic drc(full)"].clean and not res["klayout sky130A_mr.drc"].clean


# ---- the complete Magic style (issue 40): rules only drc(full) checks are seen, and a fast style is not a pass ----
def _full_only_layout(k, tmp_path):
    """A planted layout breaking two rules of the kit's Magic tech file that only its drc(full) style checks: an N+
    diffusion 40 x 40 µm with no P-tap anywhere (LU.2: N-diff to P-tap < 15 µm) and an n-well 10 x 10 µm with no
    tap (nwell.4). Drawn here from the kit object's layers."""
    ly = k.new_layout()
    top = ly.create_cell("planted_full_rules")
    top.shapes(k.layer(ly, "diff")).insert(kdb.DBox(0, 0, 40, 40))
    top.shapes(k.layer(ly, "nsd")).insert(kdb.DBox(-0.2, -0.2, 40.2, 40.2))
    top.shapes(k.layer(ly, "nwell")).insert(kdb.DBox(60, 0, 70, 10))
    gds = tmp_path / "planted_full_rules.gds"
    ly.write(str(gds))
    return gds, top.name


def full_rules_seen(k, gds, cell, outdir) -> dict:
    """Errors of the sign-off's Magic deck on the planted layout for the two full-style rules."""
    res = {r.deck: r for r in k.signoff.drc(gds, cell, outdir)}
    magic = res["magic drc(full)"].errors_by_rule
    return {r: magic.get(r, 0) for r in ("LU.2", "nwell.4")}


def test_magic_full_style_rules_are_seen(k, tmp_path):
    gds, cell = _full_only_layout(k, tmp_path)
    seen = full_rules_seen(k, gds, cell, tmp_path / "drc")
    assert seen["LU.2"] >= 1 and seen["nwell.4"] >= 1, seen


def test_magic_fast_style_is_refused(k, tmp_path):
    """Planted: the script's style line set to drc(fast). Magic's own STYLE line says so and the deck refuses the
    run (a check that did not run the complete deck is never clean), on a clean cell too."""
    import planted
    ly, top, dev, sp = wrap_mos(k, "nmos", 1.0, 0.15, nf=2, name="fast_style")
    gds, spf, d = write(ly, top, sp, "fault_fast_style")
    tree = planted.patched_tree("magic_drc_fast_style_line", tmp_path / "src")
    with planted.patched_odp(tree) as bug:
        kb = bug.kit("sky130")
        with pytest.raises(RuntimeError, match=r"ran style 'drc\(fast\)'"):
            kb.signoff.drc(gds, top.name, d / "bug")


def test_magic_fast_style_misses_the_full_rules(k, tmp_path):
    """Planted: the style constant itself set to drc(fast) (script and report agree): then the planted layout's LU.2
    and nwell.4 go unseen, so test_magic_full_style_rules_are_seen fails in CI on such a change."""
    import planted
    gds, cell = _full_only_layout(k, tmp_path)
    tree = planted.patched_tree("magic_drc_fast_style", tmp_path / "src")
    with planted.patched_odp(tree) as bug:
        kb = bug.kit("sky130")
        res = {r.deck: r for r in kb.signoff.drc(gds, cell, tmp_path / "bug")}
    magic = next(r for name, r in res.items() if name.startswith("magic drc"))
    assert magic.errors_by_rule.get("LU.2", 0) == 0 and magic.errors_by_rule.get("nwell.4", 0) == 0, magic


# ---- issue 47 (the same cause on sky130): each rule group of sky130A_mr.drc that the sign-off switches on ----
@pytest.mark.parametrize("off", [None, "feol", "beol", "offgrid", "floating_met"])
def test_klayout_deck_with_a_rule_group_off_is_refused(k, tmp_path, monkeypatch, off):
    """The KLayout deck run for real on a small cell, with one of its rule-group switches turned to 0 in the
    sign-off's own command: refused, naming the group; with none turned off, the run is read (a floating met1 box:
    m1.x)."""
    from odp.signoff import sky130 as s
    ly = k.new_layout()
    top = ly.create_cell("groups")
    top.shapes(k.layer(ly, "met1")).insert(kdb.DBox(0, 0, 1, 1))
    gds = tmp_path / "groups.gds"
    ly.write(str(gds))
    real = subprocess.run

    def run(cmd, *a, **kw):
        if off and cmd and cmd[0] == "klayout":
            cmd = [f"{off}=0" if c == f"{off}=1" else c for c in cmd]
        return real(cmd, *a, **kw)
    monkeypatch.setattr(s.subprocess, "run", run)
    if off is None:
        assert s._klayout_drc(gds, top.name, tmp_path / "drc").errors_by_rule == {"m1.x": 1}
    else:
        with pytest.raises(RuntimeError, match=f"rule group {off.upper()}"):
            s._klayout_drc(gds, top.name, tmp_path / "drc")


@pytest.mark.parametrize("drop", ["FEOL section", "BEOL section", "OFFGRID-ANGLES section", "m1.x", "all"])
def test_klayout_shortfalls_each_term_alone(drop):
    from odp.signoff import sky130 as s
    log = "DRC section\nFEOL section\nBEOL section\nFEOL section\nOFFGRID-ANGLES section\n"
    cats = {"m1.1", "m1.x", "poly.1a"}
    assert s.klayout_shortfalls(log, cats) == []
    if drop == "all":
        log, cats = "", set()
    elif drop == "m1.x":
        cats = cats - {"m1.x"}
    else:
        log = log.replace(drop, "")
    assert s.klayout_shortfalls(log, cats)


@pytest.mark.parametrize("call,param", [
    (lambda k: k.devices.mos(k, "nmos", 0.30, 0.15), "w_um"),
    (lambda k: k.devices.mos(k, "nmos", 1.0, 0.10), "l_um"),
    (lambda k: k.devices.mos(k, "nmos", 1.0, 0.151), "l_um"),
    (lambda k: k.devices.mos(k, "nmos", 1.0, 0.15, nf=0), "nf"),
    (lambda k: k.devices.mos(k, "xmos", 1.0, 0.15), "kind"),
    (lambda k: k.devices.mos(k, "pmos", 1.0, 0.15, gate="left"), "gate"),
    (lambda k: k.devices.mos(k, "pmos", 1.0, 0.15, dummies=-1), "dummies"),
    (lambda k: k.devices.mos(k, "pmos", 1.0, 0.15, gate="both", sd_extend_um=1.0), "sd_extend_um"),
    (lambda k: k.devices.mim(k, 0.5, 5.0), "w_um"),
    (lambda k: k.devices.tap_ring(k, "q", kdb.DBox(0, 0, 1, 1), cell=k.new_layout().create_cell("x")), "ring"),
])
def test_bad_input(k, call, param):
    with pytest.raises(OdpInputError) as e:
        call(k)
    msg = str(e.value)
    assert e.value.param == param and msg.startswith(param + ":") and "allowed" in msg and "\n" not in msg


def test_pex_runs_in_ngspice(k, tmp_path):
    ly, top, dev, sp = wrap_mos(k, "nmos", 1.0, 0.15, nf=2, name="pexdut")
    gds, spf, d = write(ly, top, sp, "pex")
    px = k.signoff.pex(gds, top.name, d)
    assert px.n_res > 0 and px.n_cap > 0
    text = px.netlist.read_text()
    pins = re.search(rf"^\.subckt {top.name} (.*)$", text, re.M).group(1).split()
    assert set(pins) >= {"D", "G", "S", "B"}
    bias = {"D": "nd", "G": "ng", "S": "0", "B": "0"}
    deck = tmp_path / "tb.spice"
    # the library's section alone and one load thread, as odp.bench.ngspice.run does (its comments: why)
    deck.write_text(ng.flatten_libs("\n".join([
        "* pex netlist in ngspice", *k.corners["tt"], f".include {px.netlist}",
        f"X1 {' '.join(bias.get(p, '0') for p in pins)} {top.name}",
        "Vd nd 0 1.8", "Vg ng 0 1.8", ".control", "op", "print -i(Vd)", ".endc", ".end", ""])) + "\n")
    (tmp_path / ".spiceinit").write_text(ng.SPICEINIT)
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    m = re.search(r"-i\(vd\) = ([-+0-9.eE]+)", out)
    assert m, out[-2000:]
    assert "singular" not in out.lower()
    # two 1 µm fingers at Vgs=Vds=1.8 V: a few hundred µA (one 1 µm finger gives ~0.48 mA in tt)
    assert 0.5e-3 < float(m.group(1)) < 1.5e-3, m.group(1)


def test_wrong_cell_name_is_refused(k):
    # Magic would silently create an empty (clean) cell: the wrapper must refuse instead
    ly, top, dev, sp = wrap_mos(k, "nmos", 0.42, 0.15, name="named")
    gds, spf, d = write(ly, top, sp, "wrongcell")
    with pytest.raises(ValueError):
        k.signoff.drc(gds, "no_such_cell", d)
    with pytest.raises(ValueError):
        k.signoff.lvs(gds, "no_such_cell", spf, d)
    with pytest.raises(ValueError):
        k.signoff.antenna(gds, "no_such_cell", d)


def test_density_deck_refuses_a_layout_without_boundary(k):
    """The kit's density deck divides by the prBoundary area: without one it reports nothing (-Infinity / NaN
    shares), which must be an error, not a clean result; with a boundary it measures."""
    ly, top, dev, sp = wrap_mos(k, "nmos", 0.42, 0.15, name="noboundary")
    gds, spf, d = write(ly, top, sp, "noboundary")
    with pytest.raises(RuntimeError, match="prBoundary"):
        k.signoff.drc(gds, top.name, d, density=True)
    top.shapes(k.layer(ly, "prbound")).insert(top.dbbox())
    gds, spf, d = write(ly, top, sp, "withboundary")
    res = {r.deck: r for r in k.signoff.drc(gds, top.name, d, density=True)}
    assert "klayout met_min_ca_density.lydrc" in res, sorted(res)
