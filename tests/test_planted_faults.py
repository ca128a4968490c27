"""Planted faults on the REAL blocks (issue 7), each on a copy of the adder tile (odp.blocks.adder4) or of the
generator (odp.blocks.pcgen_layout), each failing unless the named check catches it. One block built per
kit per module (module fixtures). Every fault is a deliberate test bug applied to a copy, never a switch in the
product: a patch (tests/cases/faults/*.patch) applied to a copy of the package, or an edit of a copy of the
block's layout or netlist (helpers: tests/planted.py).

Where the rest of the fault matrix lives (not repeated here):
  (a) quarter-width driver switches (a_quarter_width_switches.patch) -> S5 below its limit and the spec checker
      says FAIL: tests/test_pcgen.py::test_efficiency_and_planted_fault_a (netlist half of (e) too: the same
      mis-sized switch)
  (b) cell level: tests/test_ecrl_cells.py::test_open_cross_coupled_pmos_gate_fails_lvs,
      tests/test_ecrl_bench.py::test_buffer_with_broken_cross_coupled_pmos_fails; adder level: below (layout
      half: one buffer of the tile drawn by a copy of the package patched with b_open_pmos_gate_riser.patch)
  (c), (f) on device harnesses: tests/test_*_signoff_faults.py; on the adder tile: below
  (d) on a primitive: tests/test_primitives.py; on the generator: below
  (g) adder tile, both kits: below
  (h) density on the adder tile: SG13G2 loses one layer's fill (below its minimum), sky130 gets met1 over its
      free area (above its maximum): below
  (i) antenna on the generator, its trim-gate diodes removed: the complete DRC names the antenna rule,
      tests/test_pcgen_layout.py::test_antenna_clean_and_the_complete_drc_sees_missing_diodes; the ratio just past
      and just inside the kit's limit on a lone gate: tests/test_gates_boundary.py (item 7)
"""
from __future__ import annotations

import importlib
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

import odp
import planted
from odp.bench import adder_bench as ab
from odp.bench import ngspice as ng
from odp.blocks import pcgen_layout as pl
from odp.primitives import ring_is_continuous

A = importlib.import_module("odp.blocks.adder4")
BUILD = Path(__file__).resolve().parents[1] / "build"
KITS = ["sky130", "ihp-sg13g2"]
BUF_INSTANCE = "Xbuf_A0_s0"      # stage-0 buffer of A0: S0 depends on it in every pattern


@pytest.fixture(scope="module", params=KITS)
def adder(request):
    k = odp.kit(request.param)
    r = A.adder4(k, log=lambda *a: None)
    out = BUILD / k.name / "tests" / "faults" / "adder4"
    gds, sp = r.write(out)
    return k, r, gds, sp, out


@pytest.fixture(scope="module", params=KITS)
def pcgen(request):
    k = odp.kit(request.param)
    b = pl.layout(k, pl.small_design(k.name))
    out = BUILD / k.name / "tests" / "faults" / "pcgen"
    gds, sp = b.write(out)
    return k, b, gds, sp, out


def _write(ly, cell, d: Path) -> Path:
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{cell}.gds"
    ly.write(str(p))
    return p


# ------------------------------------------------------------------------------------------ adder
def test_b_open_pmos_gate_in_one_adder_buffer_fails_lvs(adder, tmp_path):
    k, r, gds, sp, out = adder
    ly = r.layout.dup()
    gate = odp.ecrl.gate(k, "buf")          # keep the Gate: it owns the layout its cell lives in
    buf = gate.cell.name
    tree = planted.patched_tree("b_open_pmos_gate_riser", tmp_path / "src")
    with planted.patched_odp(tree) as bug:
        from odp.cells import ecrl as bug_ecrl
        opened = bug_ecrl.draw(bug.kit(k.name), "buf", cell_name=f"{buf}_open")   # keep the Gate: it owns the layout
    inst = planted.swap_one_instance(ly, ly.cell(r.name), buf, opened.cell)
    bad = _write(ly, r.name, out / "b_open_gate")
    res = k.signoff.lvs(bad, r.name, sp, out / "b_open_gate" / "lvs")
    print(f"{k.name}: P1's gate open in the buffer at {inst}: match={res.match}; {res.messages[:3]}")
    assert not res.match, f"LVS matched with P1's gate open in the buffer at {inst}"


def test_b_open_pmos_gate_in_one_adder_buffer_fails_patterns(adder):
    k, r, gds, sp, out = adder
    text, pins = ab.dut_text(k, out, extracted=False)
    gate = odp.ecrl.gate(k, "buf")
    buf = gate.cell.name
    bad = planted.open_gate_in_instance(text, buf, "XP1", BUF_INSTANCE)
    assert bad != text and f"{BUF_INSTANCE} " in bad and f"{buf}_open" in bad
    v = ab.S1[k.name][0]
    deck, seq = ab.deck(k, bad, pins, v, npat=8)
    sim = ng.run(k, "fault_b_adder_open_gate", deck, timeout=1200)
    errs, margin, first = ab.judge(np.loadtxt(Path(sim.deck).parent / "outs.txt"), seq, v, ab.F_HZ)
    print(f"{k.name}: {BUF_INSTANCE}.P1's gate open: {errs} of 8 patterns wrong, margin {margin:.3f} V")
    # the clean adder at the same supply and patterns has 0 wrong (tests/test_mc.py, 3 mismatch seeds)
    assert errs > 0, f"adder bench sees no wrong pattern with {BUF_INSTANCE}.P1's gate open (margin {margin:.3f} V)"


def test_c_cut_metal_spacing_in_adder_fails_drc(adder):
    k, r, gds, sp, out = adder
    ly = r.layout.dup()
    top = ly.cell(r.name)
    wires = [b for net in sorted(r.wires) for lay, b in r.wires[net] if lay == "met2"]
    gap = k.snap(k.rule("met2.space") - 2 * k.grid_um)
    t, nb = planted.tongue(k, ly, top, "met2", wires, gap)
    bad = _write(ly, r.name, out / "c_spacing")
    res = k.signoff.drc(bad, r.name, out / "c_spacing" / "drc")
    rule = k.rule_id("met2.space")           # sky130 m2.2 (KLayout) / met2.2 (Magic), SG13G2 M2.b
    hits = {d.deck: n for d in res for rid, n in d.errors_by_rule.items()
            if rid == rule or rid == rule.replace("m2.", "met2.")}
    print(f"{k.name}: met2 tongue {t} stops {gap} um from {nb}: {hits}")
    assert hits and all(n >= 1 for n in hits.values()), {d.deck: d.errors_by_rule for d in res}
    assert not any(d.clean for d in res if d.deck in hits)


def test_f_short_in_adder_fails_lvs(adder):
    k, r, gds, sp, out = adder
    ly = r.layout.dup()
    top = ly.cell(r.name)
    wires = [b for net in sorted(r.wires) for lay, b in r.wires[net] if lay == "met2"]
    t, nb = planted.tongue(k, ly, top, "met2", wires, -k.rule("met2.width"))   # runs into the neighbour
    bad = _write(ly, r.name, out / "f_short")
    res = k.signoff.lvs(bad, r.name, sp, out / "f_short" / "lvs")
    assert not res.match, f"LVS matched with met2 {t} shorting into {nb}"


def test_g_open_in_adder_fails_lvs(adder):
    k, r, gds, sp, out = adder
    ly = r.layout.dup()
    lay, box = max(r.wires["C1_s0"], key=lambda w: w[1].area())
    planted.cut_wire(ly, ly.cell(r.name), k.layer(ly, lay), box)
    bad = _write(ly, r.name, out / "g_open")
    res = k.signoff.lvs(bad, r.name, sp, out / "g_open" / "lvs")
    assert not res.match, f"LVS matched with the {lay} wire {box} of C1_s0 removed"


def test_h_density_fault_in_adder_fails_drc(adder):
    """The finished tile with one layer's density pushed past the kit's limit must fail the complete DRC on that
    layer's density rule. SG13G2 (global minima, met by odp.route.fill): the Metal1 filler removed. sky130 (its
    density rules are maxima of metal, minima of the uncovered share): met1 drawn over the free area."""
    k, r, gds, sp, out = adder
    ly = r.layout.dup()
    top = ly.cell(r.name)
    table = k.extra.get("fill")
    if table:
        fc = ly.cell(f"{r.name}_FILL")
        assert fc is not None, f"{r.name} has no fill cell"
        li = k.layer(ly, table["met1"]["fill"])
        assert not fc.shapes(li).is_empty(), "the tile's Metal1 fill is empty before the fault"
        fc.shapes(li).clear()
        rule = k.rule_id("met1.density_min")                 # M1.j
    else:
        m1 = k.layer(ly, "met1")
        tile = kdb.Region(top.begin_shapes_rec(k.layer(ly, "prbound")))
        drawn = kdb.Region(top.begin_shapes_rec(m1)).merged()
        free = tile.sized(-1000) - drawn.sized(round(k.rule("met1.space") / ly.dbu) + 5)
        top.shapes(m1).insert(free)
        rule = "m1.pd.1d"                                    # met_min_ca_density.lydrc: uncovered >= 0.4
    bad = _write(ly, r.name, out / "h_density")
    res = k.signoff.drc(bad, r.name, out / "h_density" / "drc", density=True)
    hits = {d.deck: d.errors_by_rule for d in res if k.signoff.is_density_rule(rule) and rule in d.errors_by_rule}
    print(f"{k.name}: density fault -> {hits}")
    assert hits, f"{rule} not reported: {[(d.deck, d.errors_by_rule) for d in res]}"


# ------------------------------------------------------------------------------------------ generator
def test_d_deleted_ring_segment_in_generator(pcgen):
    k, b, gds, sp, out = pcgen
    ly = b.layout.dup()
    name = f"{b.cell.name}_ph"
    part = pl.switch_pair(k, b.design, name)             # same call the generator made: same ring geometry
    cell = ly.cell(part.cell.name)
    assert cell is not None, f"{part.cell.name} is not in the generator's layout"
    ring = part.rings[0]
    assert ring_is_continuous(ly, cell, ring), "the ring of the real generator must be closed before the cut"
    cut = planted.cut_ring(k, ly, cell, ring, "left")
    chk = ring_is_continuous(ly, cell, ring)
    assert not chk, f"ring still reported closed with {cut} removed"
    assert any(k.extra["tap_stack"][0] in g for g in chk.gaps), chk.gaps


def test_e_quarter_width_switch_in_generator_layout_fails_lvs(pcgen):
    """The generator drawn with its driver switch at a quarter of its width (1 unit instead of 4), held against
    the schematic of the intended design: LVS must not match (netlist half: tests/test_pcgen.py, the same
    quarter-width switch gives S5 below its limit and a FAIL from the spec checker). Netgen merges the
    parallel units, so sky130 reports a W property error. SG13G2 (KLayout run_lvs.py) fails on nets and devices
    first, so odp.signoff.sg13g2.read_lvsdb counts no property error here (it does on a single device:
    tests/test_sg13g2_signoff_faults.py::test_lvs_sees_three_quarter_w); asserted there as a mismatch only."""
    k, b, gds, sp, out = pcgen
    d = b.design
    bad = pl.layout(k, d.with_(w_sw_um=k.snap(d.w_sw_um / 4)))
    assert bad.design.nf_sw < d.nf_sw and bad.design.w_sw_um < d.w_sw_um
    g, _ = bad.write(out / "e_quarter")
    res = k.signoff.lvs(g, b.cell.name, sp, out / "e_quarter" / "lvs")
    print(f"{k.name}: switch {d.w_sw_um} um drawn {bad.design.w_sw_um} um: match={res.match}, "
          f"property errors {res.property_errors}; {res.messages[:3]}")
    assert not res.match
    if k.name == "sky130":
        assert res.property_errors >= 1, res.messages

