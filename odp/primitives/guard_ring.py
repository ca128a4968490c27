"""Guard rings (p-tap in substrate, n-tap in nwell) and the proof that a ring is closed.

The ring itself is drawn by the kit's device module (`k.devices.tap_ring`), because a tap's layer recipe is
kit-specific; what a ring *is* — one unbroken loop of tap, contacts and metal around the devices — is generic
and checked here on the drawn geometry, not on the generator's intent.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from odp.errors import OdpInputError
from odp.kit.base import Kit
from odp.primitives.circuit import Circuit

RING_KINDS = ("p", "n")


@dataclass
class GuardRing:
    kit: str
    kind: str
    outer: kdb.DBox     # outside edge of the tap loop (µm, coordinates of the cell it was checked in)
    hole: kdb.DBox      # inside edge
    net: str


def check_ring_kind(kind: str) -> None:
    if kind not in RING_KINDS:
        raise OdpInputError("ring", kind, "p (p-tap ring in substrate, around NMOS), n (n-tap ring in nwell, around PMOS)")


def draw_ring(k: Kit, parent: kdb.Cell, kind: str, inner: kdb.DBox, net: str = "B") -> tuple[GuardRing, list, list[str]]:
    """Draw a closed ring around `inner` (µm) as a child cell of `parent`. Returns record, ports, spice lines."""
    check_ring_kind(kind)
    ly = parent.layout()
    rc = ly.create_cell(f"{parent.name}_ring{kind}")
    ports, lines = k.devices.tap_ring(k, kind, inner, cell=rc)
    parent.insert(kdb.DCellInstArray(rc.cell_index(), kdb.DTrans()))
    tap = kdb.Region(rc.begin_shapes_rec(k.layer(ly, k.extra["tap_stack"][0]))).merged()
    outer, hole = _loop_extent(tap, ly.dbu)
    if outer is None:
        raise RuntimeError(f"kit {k.name}: tap_ring drew no closed {k.extra['tap_stack'][0]} loop")
    return GuardRing(k.name, kind, outer, hole, net), ports, lines


def _loop_extent(region: kdb.Region, dbu: float):
    """Outer bbox and the bbox of the single hole of a merged one-polygon loop, or (None, None)."""
    polys = list(region.each())
    if len(polys) != 1 or polys[0].holes() != 1:
        return None, None
    p = polys[0]
    hole = kdb.Polygon(list(p.each_point_hole(0))).bbox()
    return p.bbox().to_dtype(dbu), hole.to_dtype(dbu)


@dataclass
class RingCheck:
    closed: bool
    gaps: list[str]

    def __bool__(self) -> bool:
        return self.closed

    def __str__(self) -> str:
        return "ring closed" if self.closed else "ring open: " + "; ".join(self.gaps)


def ring_is_continuous(layout: kdb.Layout, cell: kdb.Cell, ring: GuardRing) -> RingCheck:
    """Prove that tap, contacts and metal of `ring` each form one unbroken loop around the enclosed devices.

    Reads the drawn shapes of `cell` (hierarchy flattened) inside the ring's band only. A layer is closed when its
    shapes in the band merge to exactly one polygon with exactly one hole that contains the ring's hole; contacts
    must run along every side with no gap longer than two contact pitches. Each gap is named with its layer and
    its box in µm.
    """
    from odp.kit import kit as get_kit
    k = get_kit(ring.kit)
    dbu = layout.dbu
    band_outer = kdb.Region(ring.outer.to_itype(dbu))
    band = band_outer - kdb.Region(ring.hole.to_itype(dbu))
    gaps: list[str] = []
    for name in k.extra["tap_stack"]:
        shapes = kdb.Region(cell.begin_shapes_rec(k.layer(layout, name))).merged() & band
        outer, hole = _loop_extent(shapes.merged(), dbu)
        if outer is None or not hole.contains(ring.hole.center()):
            missing = (band - shapes).merged()
            # report the largest missing piece that cuts the band from outer to inner edge
            cuts = [p.bbox().to_dtype(dbu) for p in missing.each()]
            cuts.sort(key=lambda b: -b.area())
            where = ", ".join(_fmt(b) for b in cuts[:3]) or "band empty"
            gaps.append(f"{name} broken at {where}")
    cut = k.extra["tap_contact"]
    pitch = k.rule(f"{cut}.size") + k.rule(f"{cut}.space")
    cuts = kdb.Region(cell.begin_shapes_rec(k.layer(layout, cut))) & band
    # centres and the limit in dbu (integers and halves, exact in floats): a gap exactly at the limit must not
    # pass or fail by the rounding of µm figures (tests/test_gates_boundary.py::
    # test_ring_contact_gap_at_limit_passes_one_pitch_over_fails holds it at the limit and one pitch over)
    centres = [((p.bbox().left + p.bbox().right) / 2, (p.bbox().bottom + p.bbox().top) / 2) for p in cuts.each()]
    gaps += _contact_gaps(cut, centres, ring, round((2 * pitch + k.rule(f"{cut}.size")) / dbu), dbu)
    return RingCheck(not gaps, gaps)


def _contact_gaps(cut: str, centres, ring: GuardRing, max_gap: int, dbu: float) -> list[str]:
    """Contact gaps longer than `max_gap` along each side; `centres` ((x, y)) and `max_gap` in dbu."""
    o, h = ring.outer.to_itype(dbu), ring.hole.to_itype(dbu)
    sides = {
        "bottom": ([x for x, y in centres if y < h.bottom], o.left, o.right, lambda a, b: kdb.DBox(a, o.bottom, b, h.bottom)),
        "top": ([x for x, y in centres if y > h.top], o.left, o.right, lambda a, b: kdb.DBox(a, h.top, b, o.top)),
        "left": ([y for x, y in centres if x < h.left], o.bottom, o.top, lambda a, b: kdb.DBox(o.left, a, h.left, b)),
        "right": ([y for x, y in centres if x > h.right], o.bottom, o.top, lambda a, b: kdb.DBox(h.right, a, o.right, b)),
    }
    out = []
    for side, (pos, lo, hi, box) in sides.items():
        pts = sorted([lo + max_gap / 2] + pos + [hi - max_gap / 2]) if pos else [lo, hi]
        for a, b in zip(pts, pts[1:]):
            if b - a > max_gap:
                out.append(f"{cut} missing on {side} side at {_fmt(box(a, b) * dbu)}")
    return out


def _fmt(b: kdb.DBox) -> str:
    return f"({b.left:.3f},{b.bottom:.3f})-({b.right:.3f},{b.top:.3f}) µm"


def guard_ring(k: Kit, kind: str, inner_w_um: float, inner_h_um: float, name: str | None = None) -> Circuit:
    """A stand-alone ring around an empty inner area (the `odp ring` command)."""
    check_ring_kind(kind)
    for p, v in (("w", inner_w_um), ("h", inner_h_um)):
        if not (v > 0):
            raise OdpInputError(p, v, "> 0 µm")
    ly = k.new_layout()
    top = ly.create_cell(name or f"ring{kind}_{inner_w_um:g}x{inner_h_um:g}".replace(".", "p"))
    ring, ports, lines = draw_ring(k, top, kind, kdb.DBox(0, 0, k.snap(inner_w_um), k.snap(inner_h_um)))
    from odp.devices.pins import add_pin
    add_pin(k, top, "B", ports["b"][0].layer, ports["b"][0].box)
    body = [ln.format(b="B") for ln in lines]
    return Circuit(top, ["B"], body, {"b": ports["b"]}, {"kind": kind, "w": inner_w_um, "h": inner_h_um}, [ring])
