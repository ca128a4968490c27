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
