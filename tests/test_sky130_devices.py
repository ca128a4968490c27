"""SKY130 devices alone: zero errors on BOTH DRC decks, LVS match with W/L, implants checked geometrically.

A MOS is signed off inside a tap ring (Magic's full deck flags a lone device: LU.2/LU.3, nwell.4);
multi-finger S/D stripes are joined on two met2 tracks under the device (the contract's sd_extend_um),
dummy gate bars are tied to the ring in met1. These harness pieces are the minimum a caller adds.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from odp.devices.base import subckt
from odp.devices.pins import add_pin
from odp.devices.via import via_stack
from odp.kit.base import kit



@pytest.fixture(autouse=True, scope="module")
def _tools():
    """A missing tool is a failure, never a skip."""
    missing = [t for t in ("magic", "netgen", "klayout") if shutil.which(t) is None]
    assert not missing, f"not on PATH: {', '.join(missing)}"

BUILD = Path(__file__).resolve().parents[1] / "build" / "sky130" / "tests"


@pytest.fixture(scope="module")
def k():
    return kit("sky130")


def tracks(k):
    """y centres of the d and s met2 tracks below the device and the S/D extension they need."""
    h = k.rule("via1.size") + 2 * k.rule("via1.enc_below")      # via1 pad with via.5a/m2.5 enclosure
    first = k.rule("met1.space") + h / 2 + 0.06                 # clear of the diffusion's contacts
    yd = -k.snap_up(first)
    ys = yd - k.snap_up(h + k.rule("met2.space"))
    return yd, ys, k.snap_up(-ys + h / 2)


def wrap_mos(k, kind, w, l, nf=1, gate="top", dummies=0, name="dut", w_draw=None, layout=None):
    """Device in a ring with pins D G S B; returns (layout, top cell, device, spice text)."""
    ly = layout or k.new_layout()
    join = nf > 1 and gate == "top"     # a bottom gate bar blocks the tracks (LVS cases keep nf=1 there)
    yd, ys, ext = tracks(k)
    dev = k.devices.mos(k, kind, w_draw or w, l, nf=nf, gate=gate, dummies=dummies,
                        sd_extend_um=ext if join else 0.0, layout=ly)
    top = ly.create_cell(name)
    top.insert(kdb.DCellInstArray(dev.cell.cell_index(), kdb.DTrans()))
    pin_boxes = {}
    for t, y in (("d", yd), ("s", ys)):
        stripes = [p.box for p in dev.ports[t]]
        if not join:
            pin_boxes[t] = ("met1", stripes[0])
            continue
        pads = [via_stack(k, top, kdb.DBox(b.center().x - 0.01, y - 0.01, b.center().x + 0.01, y + 0.01),
                          "met1", "met2") for b in stripes]
        trk = kdb.DBox(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
        top.shapes(k.layer(ly, "met2")).insert(trk)
        pin_boxes[t] = ("met2", trk)
    inner = top.dbbox()
    ports, _ = k.devices.tap_ring(k, "p" if kind == "nmos" else "n", inner, cell=top)
    ring_top = ports["b"][1].box
    for p in dev.ports["dummy"]:                                 # dummy gates + outer diffusion -> bulk
        top.shapes(k.layer(ly, "met1")).insert(kdb.DBox(p.box.left, p.box.bottom, p.box.right, ring_top.top))
    for t in ("d", "s"):
        add_pin(k, top, t.upper(), *pin_boxes[t])
    add_pin(k, top, "G", "met1", dev.ports["g"][0].box)
    add_pin(k, top, "B", "met1", ports["b"][0].box)
    # schematic from the INTENDED size (w), layout may be drawn at w_draw (fault test)
    ref = k.devices.mos(k, kind, w, l, nf=nf, gate=gate, dummies=dummies, layout=kdb.Layout()) if w_draw else dev
    sp = subckt(name, ["D", "G", "S", "B"], ref.spice_lines({"d": "D", "g": "G", "s": "S", "b": "B"}))
    return ly, top, dev, sp


def write(ly, top, sp, tag) -> tuple[Path, Path, Path]:
    d = BUILD / tag
    d.mkdir(parents=True, exist_ok=True)
    gds, spf = d / f"{top.name}.gds", d / f"{top.name}.spice"
    ly.write(str(gds))
    spf.write_text(sp)
    return gds, spf, d


def assert_clean(k, gds, spf, cell, d):
    drcs = k.signoff.drc(gds, cell, d)
    assert {r.deck for r in drcs} == {"magic drc(full)", "klayout sky130A_mr.drc", "magic antennacheck (flattened)"}
    for r in drcs:
        assert r.clean and r.total == 0, f"{r.deck}: {r.errors_by_rule} ({r.report})"
    lv = k.signoff.lvs(gds, cell, spf, d)
    assert lv.match and lv.pins_ok and lv.property_errors == 0, f"{lv.messages} ({lv.report})"


MOS_CASES = [
    (0.42, 0.15, 1, "top", 0), (2.0, 0.5, 2, "top", 2), (0.42, 0.15, 4, "top", 2),
    (2.0, 0.15, 4, "top", 0), (0.42, 0.5, 1, "both", 2), (2.0, 0.15, 1, "both", 0), (1.0, 0.15, 1, "bottom", 2),
]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("w,l,nf,gate,dummies", MOS_CASES)
def test_mos_drc_lvs(k, kind, w, l, nf, gate, dummies):
    tag = f"{kind}_w{w}_l{l}_nf{nf}_{gate}_d{dummies}".replace(".", "p")
    ly, top, dev, sp = wrap_mos(k, kind, w, l, nf, gate, dummies, name=tag)
    assert dev.params["nf"] == nf and dev.params["w_um"] == w and len(dev.ports["s"]) + len(dev.ports["d"]) == nf + 1
    assert len(dev.ports["g"]) == (2 if gate == "both" else 1)
    assert f"W={w * nf:g} L={l:g}" in dev.spice[0] and len(dev.spice) == 1 + 2 * dummies
    gds, spf, d = write(ly, top, sp, tag)
    assert_clean(k, gds, spf, top.name, d)


@pytest.mark.parametrize("w,l", [(5.0, 5.0), (10.0, 4.0)])
def test_mim_drc_lvs(k, w, l):
    ly = k.new_layout()
    dev = k.devices.mim(k, w, l, layout=ly)
    top = ly.create_cell(f"mim_{w:g}x{l:g}".replace(".", "p"))
    top.insert(kdb.DCellInstArray(dev.cell.cell_index(), kdb.DTrans()))
    add_pin(k, top, "TOP", "met4", dev.port("top").box)
    add_pin(k, top, "BOT", "met3", dev.port("bot").box)
    sp = subckt(top.name, ["TOP", "BOT"], dev.spice_lines({"top": "TOP", "bot": "BOT"}))
    assert f"W={w:g} L={l:g}" in sp
    gds, spf, d = write(ly, top, sp, top.name)
    assert_clean(k, gds, spf, top.name, d)


# ---------------------------------------------------------------- implants (neither deck checks them)
def _reg(k, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(k.layer(cell.layout(), layer))).merged()


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("w,l,nf,gate,dummies", [(0.42, 0.15, 1, "top", 0), (2.0, 0.5, 4, "both", 2)])
def test_implant_enclosure(k, kind, w, l, nf, gate, dummies):
    ly, top, dev, _ = wrap_mos(k, kind, w, l, nf, gate, dummies)
    dbu = ly.dbu
    enc = round(k.rule("implant.enc_diff") / dbu)
    diff, tap = _reg(k, top, "diff"), _reg(k, top, "tap")
    own, other = ("nsd", "psd") if kind == "nmos" else ("psd", "nsd")
    imp_own, imp_other = _reg(k, top, own), _reg(k, top, other)
    assert not diff.is_empty()
    # nsd.5a/psd.5a: the device implant encloses every diffusion by 0.125 on all sides
    assert (diff.sized(enc) - imp_own).is_empty()
    assert (diff & imp_other).is_empty()
    # the ring's tap carries the opposite implant, also enclosing by 0.125, and never the device implant
    assert not tap.is_empty() and (tap.sized(enc) - imp_other).is_empty() and (tap & imp_own).is_empty()
    # npc (grown 0.1) over every poly contact, none over a diffusion contact (licon.4)
    npc, poly, lic = _reg(k, top, "npc"), _reg(k, top, "poly"), _reg(k, top, "contact")
    poly_lic = lic.interacting(poly) - lic.interacting(diff + tap)
    assert poly_lic.count() >= nf
    assert (poly_lic.sized(round(k.rule("npc.enc_contact") / dbu)) - npc).is_empty()
    assert (lic.interacting(diff + tap) & npc.sized(round(k.rule("contact.diff_space_npc") / dbu))).is_empty()
    if kind == "pmos":
        nw = _reg(k, top, "nwell")
        assert (diff.sized(round(k.rule("nwell.enc_pdiff") / dbu)) - nw).is_empty()   # difftap.8
    else:
        assert _reg(k, top, "nwell").is_empty()


def test_cell_names_unique_and_params(k):
    ly = k.new_layout()
    a = k.devices.mos(k, "nmos", 1.0, 0.15, layout=ly)
    b = k.devices.mos(k, "nmos", 1.0, 0.15, layout=ly)
    assert a.cell.name != b.cell.name
    x0, y0, x1, y1 = a.params["bbox"]
    assert x0 < 0 < 1.0 < y1 and x1 > 0.15
    assert a.ports["s"][0].box.left < a.ports["d"][0].box.left


def test_sd_extend(k):
    dev = k.devices.mos(k, "nmos", 1.0, 0.15, nf=2, sd_extend_um=1.0)
    for t in ("s", "d"):
        for p in dev.ports[t]:
            assert p.box.bottom == pytest.approx(-1.0) and p.box.top == pytest.approx(1.0)
