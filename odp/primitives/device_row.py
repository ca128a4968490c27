"""One row of matched MOS units with met2 tracks above (gates) and below (drains, sources), inside a guard ring.

The differential pair and the current mirror are both this row with a different letter pattern and net map.
Units are whole devices from the kit's device module; each letter's units share a drain and a gate track, all
units share the source track, end dummies tie every terminal to the body track, and the body tracks land on
the guard ring's metal. Track widths hold one via with enclosure; spacing is the kit's met2 rule.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from odp.devices.base import Port
from odp.devices.pins import add_pin
from odp.devices.via import via_stack
from odp.errors import OdpInputError
from odp.kit.base import Kit
from odp.primitives.circuit import Circuit
from odp.primitives.guard_ring import check_ring_kind, draw_ring

BODY = "B"


@dataclass
class UnitNets:
    d: str
    g: str
    s: str


def _layer_box(cell: kdb.Cell, li: int) -> kdb.DBox:
    return cell.dbbox_per_layer(li)


def track_width(k: Kit) -> float:
    """Width of a met2 track: one via1 with its met2 enclosure on both sides, at least met2.width."""
    need = k.rule("via1.size") + 2 * k.rule("via1.enc_above")
    return k.snap_up(max(k.rule("met2.width"), need))


def build_row(k: Kit, name: str, kind: str, w_um: float, l_um: float, nf_unit: int, letters: str,
              nets: dict[str, UnitNets], dummies: int, ring: str, pins: list[str]) -> Circuit:
    """Place units for `letters` (e.g. 'ABBA') left to right, route them, ring them. The guard ring is the row's
    only tap: where the kit has a latch-up reach (latchup.tap_reach: diffusion within that distance of a tap
    contact) and some of the diffusion lies beyond it, the row is refused, naming the widest finger that is drawn
    with the other parameters as given."""
    c = _draw_row(k, name, kind, w_um, l_um, nf_unit, letters, nets, dummies, ring, pins)
    if not beyond_tap_reach(k, c):
        return c
    g = k.grid_um
    lo, hi = round(k.rule("mos.w_min") / g), round(w_um / g)          # lo drawn within reach (checked), hi not
    if beyond_tap_reach(k, _draw_row(k, name, kind, lo * g, l_um, nf_unit, letters, nets, dummies, ring, pins)):
        raise OdpInputError("l_um", l_um, f"a shorter gate: at {l_um:g} µm even the narrowest finger leaves "
                                          f"diffusion beyond the ring's tap reach on {k.name}")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if beyond_tap_reach(k, _draw_row(k, name, kind, mid * g, l_um, nf_unit, letters, nets, dummies, ring, pins)):
            hi = mid
        else:
            lo = mid
    reach = k.rules["latchup.tap_reach"]
    raise OdpInputError("w_um", w_um, f"{k.rule('mos.w_min'):g} .. {round(lo * g, 6):g} µm per finger with l_um "
                                      f"{l_um:g}, pattern {letters} of {nf_unit}-finger units and {dummies} dummy "
                                      f"fingers at each end on {k.name} (the guard ring is the row's only tap: every "
                                      f"diffusion within {reach.value:g} µm of its contacts, {reach.rule_id})")


def beyond_tap_reach(k: Kit, c: Circuit) -> bool:
    """Is any diffusion inside the row's guard ring farther from the ring's tap contacts than the kit's latch-up
    reach (square growth of the contacts, as Magic checks LU.2/LU.3)? False where the kit has no such rule."""
    if "latchup.tap_reach" not in k.rules:
        return False
    ly, top = c.cell.layout(), c.cell
    ring = c.rings[0]
    band = kdb.Region(ring.outer.to_itype(ly.dbu)) - kdb.Region(ring.hole.to_itype(ly.dbu))
    cuts = kdb.Region(top.begin_shapes_rec(k.layer(ly, k.extra["tap_contact"]))) & band
    reach = int(round(k.rule("latchup.tap_reach") / ly.dbu))
    diff = kdb.Region(top.begin_shapes_rec(k.layer(ly, "diff"))) & kdb.Region(ring.hole.to_itype(ly.dbu))
    return not (diff - cuts.sized(reach, reach, 2)).is_empty()


def _draw_row(k: Kit, name: str, kind: str, w_um: float, l_um: float, nf_unit: int, letters: str,
              nets: dict[str, UnitNets], dummies: int, ring: str, pins: list[str]) -> Circuit:
    check_ring_kind(ring)
    ly = k.new_layout()
    top = ly.create_cell(name)
    dev = k.devices
    bottom_nets = list(dict.fromkeys(n for L in letters for n in (nets[L].s, nets[L].d)))
    top_nets = list(dict.fromkeys(nets[L].g for L in letters))
    if dummies:
        bottom_nets.append(BODY)
        top_nets.append(BODY)
    tw = track_width(k)
    pitch = k.snap_up(tw + k.rule("met2.space"))
    # stripes reach the lowest track plus a via landing below the diffusion
    extend = k.snap_up(k.rule("met1.space") + len(bottom_nets) * pitch)

    # --- units: dummies at both array ends, then the pattern
    seq: list[tuple[str, int]] = []
    if dummies:
        seq.append(("dummy", dummies))
    seq += [(L, nf_unit) for L in letters]
    if dummies:
        seq.append(("dummy", dummies))

    m1 = k.layer(ly, "met1")
    spacers = [n for n in ("diff", "poly", "li", "met1") if n in k.layers]
    x = 0.0
    prev_right: dict[str, float] = {}
    placed = []
    body: list[str] = []
    for i, (what, nf) in enumerate(seq):
        d = dev.mos(k, kind, w_um, l_um, nf=nf, gate="top", sd_extend_um=extend, name=f"{name}_u{i}", layout=ly)
        # leftmost legal x: every conductor layer keeps its spacing rule from the previous unit
        shift = x
        for lay in spacers:
            bb = _layer_box(d.cell, k.layer(ly, lay))
            if bb.empty() or lay not in prev_right:
                continue
            shift = max(shift, prev_right[lay] + k.rule(f"{lay}.space") - bb.left)
        shift = k.snap_up(shift)
        top.insert(kdb.DCellInstArray(d.cell.cell_index(), kdb.DTrans(shift, 0)))
        for lay in spacers:
            bb = _layer_box(d.cell, k.layer(ly, lay))
            if not bb.empty():
                prev_right[lay] = shift + bb.right
        un = UnitNets(BODY, BODY, BODY) if what == "dummy" else nets[what]
        body += d.spice_lines({"d": un.d, "g": un.g, "s": un.s, "b": BODY}, prefix=f"u{i}")
        placed.append((shift, d, un))
        x = shift

    _bridge_implants(k, top, [(sh, d) for sh, d, _ in placed])
    gate_top = max(_port_box(pp).top for _, d, _ in placed for pp in d.ports["g"])
    left = min(sh + d.cell.dbbox().left for sh, d, _ in placed)
    right = max(sh + d.cell.dbbox().right for sh, d, _ in placed)

    # --- tracks: bottom ones under the diffusion (stripes reach them), top ones above the gate straps
    m1sp = k.rule("met1.space")
    ybot = {n: k.snap(-m1sp - tw - i * pitch) for i, n in enumerate(bottom_nets)}
    ytop = {n: k.snap_up(gate_top + m1sp + i * pitch) for i, n in enumerate(top_nets)}
    track_left = k.snap(left - 2 * pitch)
    track_right = k.snap_up(right + 2 * pitch)
    m2 = k.layer(ly, "met2")
    tracks: dict[tuple[str, str], kdb.DBox] = {}
    for side, ys in (("bot", ybot), ("top", ytop)):
        for n, y in ys.items():
            tracks[(side, n)] = kdb.DBox(track_left, y, track_right, y + tw)

    for sh, d, un in placed:
        for term, net in (("s", un.s), ("d", un.d)):
            for p in d.ports.get(term, []):
                b = _port_box(p).moved(sh, 0)
                t = tracks[("bot", net)]
                via_stack(k, top, kdb.DBox(b.left, t.bottom, b.right, t.top), "met1", "met2")
        for p in d.ports["g"][:1]:
            b = _port_box(p).moved(sh, 0)
            t = tracks[("top", un.g)]
            cx = b.center().x
            riser = kdb.DBox(k.snap(cx - tw / 2), b.bottom, k.snap(cx - tw / 2) + tw, t.top)
            top.shapes(m1).insert(riser)
            via_stack(k, top, kdb.DBox(riser.left, t.bottom, riser.right, t.top), "met1", "met2")
    for box in tracks.values():
        top.shapes(m2).insert(box)

    # --- ring around everything; body tracks land on its left and right sides
    inner = top.dbbox()  # everything drawn so far: units, stripes, tracks
    rec, rports, rlines = draw_ring(k, top, ring, inner, BODY)
    body += [ln.format(b=BODY) for ln in rlines]
    for (side, n), t in list(tracks.items()):
        if n != BODY:
            continue
        ext = kdb.DBox(rec.outer.left, t.bottom, rec.outer.right, t.top)
        top.shapes(m2).insert(ext)
        for x0, x1 in ((rec.outer.left, rec.hole.left), (rec.hole.right, rec.outer.right)):
            via_stack(k, top, kdb.DBox(x0, t.bottom, x1, t.top), "met1", "met2")
        tracks[(side, n)] = ext

    # nets present both above and below (mirror diode: gate = reference drain) are joined at the left end
    ports: dict[str, list[Port]] = {}
    for n in set(ybot) & set(ytop):
        if n == BODY:
            continue
        tb, tt = tracks[("bot", n)], tracks[("top", n)]
        bar = kdb.DBox(track_left, tb.bottom, track_left + tw, tt.top)
        top.shapes(m1).insert(bar)
        for t in (tb, tt):
            via_stack(k, top, kdb.DBox(bar.left, t.bottom, bar.right, t.top), "met1", "met2")

    for (side, n), t in tracks.items():
        if n == BODY:
            continue
        pin = kdb.DBox(t.right - tw, t.bottom, t.right, t.top)
        ports.setdefault(n, []).append(Port(n, "met2", pin))
    rb = _port_box(rports["b"][0])
    ports[BODY] = [Port(BODY, "met1", rb)]
    for n, plist in ports.items():
        add_pin(k, top, n, plist[0].layer, plist[0].box)
    return Circuit(top, pins, body, ports, rings=[rec])


def _bridge_implants(k: Kit, top: kdb.Cell, placed) -> None:
    """One rectangle of each implant/well layer over the whole row: neighbouring units' implants would
    otherwise leave slivers narrower than the implant width and spacing rules (e.g. sky130 nsdm.1/nsdm.2)."""
    ly = top.layout()
    for name in ("nsd", "psd", "nwell", "npc"):
        if name not in k.layers:
            continue
        li = k.layer(ly, name)
        boxes = [d.cell.dbbox_per_layer(li).moved(sh, 0) for sh, d in placed]
        boxes = [b for b in boxes if not b.empty()]
        if len(boxes) > 1:
            top.shapes(li).insert(kdb.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes),
                                           max(b.right for b in boxes), max(b.top for b in boxes)))


def _port_box(p) -> kdb.DBox:
    return p.box if isinstance(p, Port) else p
