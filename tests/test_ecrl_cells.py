"""ECRL gate library: networks, the fixed-height tile, DRC (full decks) + LVS (pins, W/L) on both kits,
abutment, and planted fault (b) layout half: an opened cross-coupled PMOS gate must fail LVS (the buffer drawn by
a copy of the package patched with tests/cases/faults/b_open_pmos_gate_riser.patch)."""
from __future__ import annotations

import math

import pytest

import odp
import planted
from odp.cells import ecrl, tile

KITS = ["sky130", "ihp-sg13g2"]
CI_GATES = ["buf", "sum"]                       # smallest and largest; the rest run with -m slow
SLOW_GATES = [g for g in ecrl.NAMES if g not in CI_GATES]


@pytest.mark.parametrize("name", ecrl.NAMES)
def test_networks_are_complementary(name):
    t = ecrl.topology(name)
    for v in ecrl.combos(t):
        f = bool(t.func(v))
        assert ecrl.conducts(t.pd_outb, v) == f, (name, v)
        assert ecrl.conducts(t.pd_out, v) == (not f), (name, v)


def test_conducts_sees_a_wrong_network():
    # a swapped literal in XOR's network must break the check above
    bad = ("p", ("s", "a", "b"), ("s", "ab", "bb"))
    t = ecrl.topology("xor")
    assert any(ecrl.conducts(bad, v) != bool(t.func(v)) for v in ecrl.combos(t))


def test_unknown_gate_is_one_line_listing_gates():
    with pytest.raises(odp.OdpInputError) as e:
        odp.ecrl.gate(odp.kit("sky130"), "xnor")
    msg = str(e.value)
    assert "\n" not in msg and all(n in msg for n in ecrl.NAMES)


@pytest.mark.parametrize("size", [{"wn_um": 0.1}, (0.84, 0.3), {"w": 1}, "big", (0.841, 0.84)])
def test_bad_size(size):
    with pytest.raises(odp.OdpInputError):
        ecrl.size_for(odp.kit("sky130"), size)


@pytest.mark.parametrize("kit", KITS)
def test_tile_is_fixed_and_pins_on_grid(kit):
    k = odp.kit(kit)
    gates = [odp.ecrl.gate(k, n) for n in ecrl.NAMES]
    pitch = tile.track_pitch(k)
    heights = {g.params["height_um"] for g in gates}
    assert len(heights) == 1
    ys, xs = set(), set()
    for g in gates:
        w = g.params["width_um"]
        assert abs(w / pitch - round(w / pitch)) < 1e-6
        assert set(g.pins) == set(g.ports)
        for x in g.topology.inputs:
            for net in (x, x + "b"):
                b = g.ports[net][0]
                ys.add(round(b.bottom, 4))
                xs.add(round(b.left, 4))
        # rails at fixed places: vss centred on y=0, pc below the top edge
        assert abs(g.ports["vss"][0].center().y) < k.grid_um
    y0 = min(ys)
    assert len(xs) == 1
    assert all(abs((y - y0) / pitch - round((y - y0) / pitch)) < 1e-6 for y in ys)


@pytest.mark.parametrize("kit", KITS)
def test_schematic_sizes_come_from_the_parameters(kit):
    k = odp.kit(kit)
    s = ecrl.Size(1.0, 0.6)
    g = odp.ecrl.gate(k, "and", size=s)
    text = g.lvs_spice().lower()
    unit = "" if kit == "sky130" else "u"
    assert text.count(f"w=1{unit} ") == 4 and text.count(f"w=0.6{unit} ") == 2


def _signoff(k, g, tmp_path):
    gds, sp = g.write(tmp_path)
    return odp.signoff.check(k, gds, sp, g.cell.name, tmp_path / "so")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", CI_GATES + [pytest.param(n, marks=pytest.mark.slow) for n in SLOW_GATES])
def test_drc_clean_and_lvs_match(kit, name, tmp_path):
    k = odp.kit(kit)
    r = _signoff(k, odp.ecrl.gate(k, name), tmp_path)
    assert all(d.clean for d in r.drc), r.table()
    assert r.lvs.match and r.lvs.pins_ok and r.lvs.property_errors == 0, r.table()


@pytest.mark.parametrize("kit", KITS)
def test_open_cross_coupled_pmos_gate_fails_lvs(kit, tmp_path):
    k = odp.kit(kit)
    tree = planted.patched_tree("b_open_pmos_gate_riser", tmp_path / "src")
    with planted.patched_odp(tree) as bug:
        from odp.cells import ecrl as bug_ecrl
        gds, _ = bug_ecrl.draw(bug.kit(kit), "buf", cell_name="ecrl_buf_open").write(tmp_path / "open")
    _, sp = ecrl.draw(k, "buf", cell_name="ecrl_buf_open").write(tmp_path / "ref")    # the product's schematic
    r = k.signoff.lvs(gds, "ecrl_buf_open", sp, tmp_path / "lvs")
    assert not r.match, r.messages


@pytest.mark.parametrize("kit", KITS)
def test_abutted_and_mirrored_rows_are_drc_clean(kit, tmp_path):
    k = odp.kit(kit)
    ly, top = tile.abut(k, [odp.ecrl.gate(k, n) for n in ("buf", "sum", "xor")])
    gds = tmp_path / "abut.gds"
    ly.write(str(gds))
    for d in k.signoff.drc(gds, top.name, tmp_path / "drc"):
        assert d.clean, (d.deck, d.errors_by_rule)
