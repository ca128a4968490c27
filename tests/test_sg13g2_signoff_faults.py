"""Planted faults that the SG13G2 wrappers must see (the kit's runners exit 0 on an LVS mismatch),
and parasitic extraction that ngspice runs. The clean counterparts of these layouts are the
cases of test_sg13g2_devices.py (same harness, DRC clean and LVS match)."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from odp.bench import ngspice as ng
from odp.devices.pins import add_pin

from test_sg13g2_devices import K, OUT, build_grid, drc_markers, write

CASE = dict(kind="nmos", w=2.0, l=0.13, nf=2, gate="top", dummies=0)


def _one(case, name):
    return build_grid([case], name=name)


def test_lvs_sees_three_quarter_w():
    short = dict(CASE, w=K.snap(CASE["w"] * 0.75))           # drawn at 3/4 W
    ly, top, pins, _, placed = _one(short, "FAULT_W")
    _, _, pins_ref, lines_ref, _ = _one(CASE, "FAULT_W")      # schematic of the intended device
    assert pins == pins_ref
    gds, cdl = write(ly, top, pins_ref, lines_ref, OUT / "fault_w")
    r = K.signoff.lvs(gds, top.name, cdl, OUT / "fault_w/lvs")
    assert not r.match and r.property_errors >= 1, r
    # the message names the device and both sizes: layout W (all fingers) 3/4 of the schematic's
    sizes = [re.search(r"layout .*\bW=([\d.]+).* vs schematic .*\bW=([\d.]+)", m) for m in r.messages
             if "size mismatch" in m]
    assert any(g and float(g.group(1)) == pytest.approx(CASE["nf"] * short["w"])
               and float(g.group(2)) == pytest.approx(CASE["nf"] * CASE["w"]) for g in sizes), r.messages


def test_lvs_sees_short():
    ly, top, pins, lines, placed = _one(CASE, "FAULT_SHORT")
    d = placed[0][3]
    # a Metal2 bar down the D stripe from the D rail onto the S rail (rails of the test harness)
    x = d.ports["d"][0].box.center().x
    top.shapes(K.layer(ly, "met2")).insert(kdb.DBox(x - 0.15, -1.2, x + 0.15, -0.3))
    gds, cdl = write(ly, top, pins, lines, OUT / "fault_short")
    r = K.signoff.lvs(gds, top.name, cdl, OUT / "fault_short/lvs")
    assert not r.match, r


def test_drc_sees_met1_space_below_rule():
    ly, top, pins, lines, placed = _one(CASE, "FAULT_M1")
    bb = kdb.Region(top.begin_shapes_rec(K.layer(ly, "met1"))).bbox().to_dtype(ly.dbu)
    cy = K.snap(bb.center().y)
    gap = K.snap(K.rule("met1.space") - K.grid_um)                # one grid step below M1.b
    # a Metal1 square beside the ring's Metal1 (the outermost Metal1 of the case)
    planted = kdb.DBox(bb.right + gap, cy - 0.5, bb.right + gap + 1.0, cy + 0.5)
    top.shapes(K.layer(ly, "met1")).insert(planted)
    gds, _ = write(ly, top, pins, lines, OUT / "fault_m1")
    r = K.signoff.drc(gds, top.name, OUT / "fault_m1/drc")[0]
    assert not r.clean and r.errors_by_rule.get(K.rule_id("met1.space"), 0) >= 1, r.errors_by_rule
    near = planted.enlarged(0.5, 0.5)
    hits = [m for m in drc_markers(r.report) if m[0] == "M1.b" and m[1] == top.name and m[2].overlaps(near)]
    assert hits, "the M1.b marker is not at the planted gap"


def test_pex_rc_runs_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    ly, top, pins, lines, placed = _one(CASE, "PEXNMOS")
    # a sub-cell pin label on the drain (as a routed block's parts carry): kpex would make it a port of
    # its own; the ports must stay the top cell's pins
    d = placed[0][3]
    add_pin(K, ly.cell("CASE0"), "DSUB", "met1", d.ports["d"][0].box)
    gds, cdl = write(ly, top, pins, lines, OUT / "pex")
    r = K.signoff.pex(gds, top.name, OUT / "pex/run", spice=cdl)
    assert r.n_res > 0 and r.n_cap > 0, r
    text = r.netlist.read_text()
    head = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*)$", text, re.M | re.I)
    assert head and head.group(1) == top.name
    ports = head.group(2).split()
    bias = {"G_0": "g", "D_0": "d", "S_0": "0", "VSS": "0", "sub!": "0"}
    assert set(ports) <= set(bias), ports
    assert "D_0" in ports, ports                  # the drain's top pin keeps its name
    (tmp_path / ".spiceinit").write_text(Path(K.extra["spiceinit"]).read_text() + ng.SPICEINIT)  # one thread
    (tmp_path / "tb.sp").write_text("\n".join([
        "* pex bench", *K.corners["tt"], f".include {r.netlist}",
        f"X1 {' '.join(bias[p] for p in ports)} {top.name}",
        "Vg g 0 1.2", "Vd d 0 0.6", ".control", "op", "print -i(Vd)", ".endc", ".end", ""]))
    p = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=tmp_path, capture_output=True, text=True,
                       env={**__import__("os").environ, **K.extra["spice_env"]}, timeout=120)
    m = re.search(r"-i\(vd\)\s*=\s*([-+0-9.eE]+)", p.stdout)
    assert m, p.stdout[-2000:] + p.stderr[-2000:]
    assert 1e-5 < float(m.group(1)) < 1e-2          # an on nmos, W=4 µm: some 100 µA


# ---- issue 47: every rule group of the kit's full deck is checked, and a run without one is refused ----
def _every_group_layout(tmp_path):
    """A planted layout breaking one rule of each rule group of the kit's full deck, drawn from the kit object's
    layers: front end (Activ space 0.10 µm, Act.b; GatPoly 0.08 µm wide, Gat.a), back end (Metal1 space 0.10 µm,
    M1.b), the extra 'maximal' deck (a Metal1 island of 0.06 µm², M1.d), the recommended rules (TopMetal2 lines 6 µm
    wide and 60 µm long 2.5 µm apart, TM2.bR), the off-grid table (a Metal2 edge 1 nm off the 5 nm grid), the angle
    table (a Metal4 triangle with a 30° corner) and the pin table (a Metal1 pin shape outside Metal1, Pin.e)."""
    ly = K.new_layout()
    top = ly.create_cell("planted_groups")

    def box(name, x1, y1, x2, y2, purpose=None):
        top.shapes(K.layer(ly, name, purpose) if purpose else K.layer(ly, name)).insert(kdb.DBox(x1, y1, x2, y2))
    box("diff", 0, 0, 2, 2)
    box("diff", 2.10, 0, 4.10, 2)
    box("poly", 10, 0, 10.08, 3)
    box("met1", 0, 10, 2, 12)
    box("met1", 2.10, 10, 4.10, 12)
    box("met1", 10, 10, 10.2, 10.3)
    box("topmet2", 0, 20, 6, 80)
    box("topmet2", 8.5, 20, 12.5, 80)
    box("met1", 50, 10, 51, 11, "pin")
    top.shapes(K.layer(ly, "met2")).insert(kdb.Box(20000, 10000, 21001, 12000))
    top.shapes(K.layer(ly, "met4")).insert(kdb.Polygon([kdb.Point(40000, 10000), kdb.Point(43464, 10000),
                                                        kdb.Point(40000, 12000)]))
    gds = tmp_path / "planted_groups.gds"
    ly.write(str(gds))
    return gds, top.name


# each group of the deck and a rule of it the planted layout breaks (a predicate on the rule names reported)
GROUP_RULES = {"FEOL Act.b": lambda r: r == "Act.b", "FEOL Gat.a": lambda r: r == "Gat.a",
               "BEOL M1.b": lambda r: r == "M1.b", "extra rules M1.d": lambda r: r == "M1.d",
               "RECOMMENDED TM2.bR": lambda r: r == "TM2.bR", "OFFGRID metal2": lambda r: r == "metal2_drw_Offgrid",
               "ANGLE metal4": lambda r: r.startswith("metal4_drw_A"), "PIN Pin.e": lambda r: r == "Pin.e"}


def test_drc_sees_a_rule_of_every_group(tmp_path):
    """The sign-off's own SG13G2 DRC reports a planted fault of every rule group of the kit's full deck (issue 47:
    the front-end rules went unchecked and no test noticed)."""
    gds, cell = _every_group_layout(tmp_path)
    r = K.signoff.drc(gds, cell, tmp_path / "drc")[0]
    missed = [g for g, hit in GROUP_RULES.items() if not any(hit(rule) for rule in r.errors_by_rule)]
    assert not missed and not r.clean, (missed, r.errors_by_rule)


def test_drc_without_the_front_end_rules_is_refused(tmp_path):
    """Planted: "--no_feol" appended to the runner's command in a copy of the product (the issue's copy). The deck
    logs FEOL off: the run is refused, never a result, let alone a clean one."""
    import planted
    gds, cell = _every_group_layout(tmp_path)
    tree = planted.patched_tree("sg13g2_drc_no_feol", tmp_path / "src")
    with planted.patched_odp(tree) as bug:
        kb = bug.kit("ihp-sg13g2")
        with pytest.raises(RuntimeError, match="rule group FEOL switched off"):
            kb.signoff.drc(gds, cell, tmp_path / "bug")


@pytest.mark.grid
@pytest.mark.parametrize("switch,why", [
    ("--no_feol", "rule group FEOL switched off"), ("--no_beol", "rule group BEOL switched off"),
    ("--disable_extra_rules", "extra deck sg13g2_maximal"), ("--no_recommended", "rule group RECOMMENDED"),
    ("--no_offgrid", "rule group OFFGRID"), ("--no_angle", "rule group ANGLE"), ("--precheck_drc", "PreCheck DRC"),
    ("--table=activ", "main deck tables|wrote no"), ("--drc_json=KIT_DEFAULT", "user-provided JSON")])
def test_each_runner_switch_that_drops_rules_is_refused(tmp_path, monkeypatch, switch, why):
    """make test-grid: each switch of the kit's runner that drops a part of the deck, added to the sign-off's own
    command (the run itself is real), is refused (one run each, about 20 s)."""
    from odp.signoff import sg13g2
    real = sg13g2._run
    sw = switch.replace("KIT_DEFAULT", str(sg13g2.RUN_DRC.parent / "rule_decks/sg13g2_tech_default.json"))
    monkeypatch.setattr(sg13g2, "_run", lambda cmd, outdir, log: real([*cmd, sw], outdir, log))
    gds, cell = _every_group_layout(tmp_path)
    with pytest.raises(RuntimeError, match=why):
        K.signoff.drc(gds, cell, tmp_path / "drc")
