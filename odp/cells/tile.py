"""The ECRL cell architecture: a fixed-height tile with rails, two device rows and a met2/met3 routing grid.

Bottom to top (docs/cells.md has the picture):
  * vss rail: met1 along the bottom edge, the bottom side of the NMOS row's p-tap ring widened to the
    cell's full width, so cells abut in x and rows mirrored about y=0 share it;
  * NMOS row inside its p-tap ring: one nf=1 device per transistor, each S/D stripe extended down to its
    net's met2 track (out, vss, outb nearest, then the stack nodes), gate straps up to one met2 track per
    gate net (the dual-rail inputs); tracks span only their connections (plus the way to pin or vertical);
  * PMOS row inside its n-tap ring (the ring's nwell covers the row), right-aligned with the NMOS row next
    to the verticals: the cross-coupled pair, S/D tracks below (out, pc, outb), gate tracks above (outb, out);
  * pc rail: met1, the top side of the n-tap ring widened to the full width, at a fixed height; above it a
    margin of half the nwell space, so rows of different phases may abut pc side to pc side.
Nets present in several channels (out, outb) are joined by met3 verticals right of the rings, on a met3
grid; those verticals carry the out/outb pins. Input pins sit on their met2 tracks at the left end.
Every conductor, well and implant keeps half of its spacing rule from the left/right cell edge (except
the rails, which run to the edge), so any two tiles abut DRC-clean.
One row = one power clock: the pc rails of abutting cells merge.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from odp.devices.via import via_stack
from odp.kit.base import Kit
from odp.primitives.guard_ring import GuardRing, draw_ring

SPACERS = ("diff", "poly", "li", "met1")
RIGHT_NETS = ("out", "outb")      # joined right of the rings by met3 verticals (odp.cells.ecrl.draw)


def _pad(k: Kit, cut: str) -> float:
    """Width of the metal square odp.devices.via.via_stack draws around one `cut` (largest enclosure all round)."""
    enc = [k.rule(f"{cut}.enc_below"), k.rule(f"{cut}.enc_above")]
    enc += [k.rule(f"{cut}.{r}") for r in ("enc_below_side", "enc_above_side") if f"{cut}.{r}" in k.rules]
    return k.rule(f"{cut}.size") + 2 * max(enc)


def track_width(k: Kit) -> float:
    """met2 track: as wide as a via1 or via2 landing, so landings never stick out of the track."""
    return k.snap_up(max(k.rule("met2.width"), _pad(k, "via1"), _pad(k, "via2")))


def track_pitch(k: Kit) -> float:
    return k.snap_up(track_width(k) + k.rule("met2.space"))


def vert_width(k: Kit) -> float:
    """met3 vertical: holds a via2 with its met3 enclosure."""
    return k.snap_up(max(k.rule("met3.width"), _pad(k, "via2")))


def vert_pitch(k: Kit) -> float:
    return k.snap_up(vert_width(k) + k.rule("met3.space"))


def edge_margin(k: Kit) -> float:
    """Half the largest spacing rule of any layer that must not cross the cell edge (nwell dominates)."""
    names = ("nwell", "diff", "poly", "met1", "met2", "met3", "nsd", "psd", "li", "npc")
    sp = [k.rule(f"{n}.space") for n in names if f"{n}.space" in k.rules]
    if "implant.space" in k.rules:
        sp.append(k.rule("implant.space"))
    return k.snap_up(max(sp) / 2)


@dataclass
class Row:
    cell: kdb.Cell
    ring: GuardRing
    bottom: dict[str, kdb.DBox]            # S/D tracks, row-cell coordinates
    top: dict[str, kdb.DBox]               # gate tracks
    spice: list[str] = field(default_factory=list)
    devices: list = field(default_factory=list)   # (x shift, Device, Mos)


def bottom_nets(mos: list, body: str) -> list[str]:
    """S/D track order, nearest the diffusion first: out, the body, outb (the rails swing fully: short
    stripes, and the body track between them shields the latch's two rails from each other), then the
    internal nodes of the series stacks."""
    nets = list(dict.fromkeys(n for m in mos for n in (m.d, m.s)))
    nets = nets if body in nets else nets + [body]
    rank = {n: i for i, n in enumerate((RIGHT_NETS[0], body, RIGHT_NETS[1]))}
    return sorted(nets, key=lambda n: rank.get(n, len(rank)))


def draw_row(k: Kit, ly: kdb.Layout, name: str, kind: str, mos: list, body: str,
             slots: int = 0) -> Row:
    """One row of `mos` (odp.cells.ecrl.Mos, all of one kind) with its tracks and tap ring, in a new cell.

    slots: room for this many S/D tracks under the row (at least the row's own), so rows of different
    gates have the same height and their gate tracks (the input pins) the same y.
    """
    cell = ly.create_cell(name)
    tw, pitch = track_width(k), track_pitch(k)
    bottom_nets_ = bottom_nets(mos, body)
    slots = max(slots, len(bottom_nets_))
    top_nets = list(dict.fromkeys(m.g for m in mos))
    prev: dict[str, float] = {}
    placed = []
    x = 0.0
    for m in mos:
        # S/D stripes end at the diffusion; each is extended below only as far as its own track
        d = k.devices.mos(k, kind, m.w_um, m.l_um, nf=1, gate="top", sd_extend_um=0.0,
                          name=f"{name}_{m.name}", layout=ly)
        shift = x
        for lay in SPACERS:          # each conductor keeps its spacing rule from the previous device
            if lay not in k.layers:
                continue
            bb = d.cell.dbbox_per_layer(k.layer(ly, lay))
            if not bb.empty() and lay in prev:
                shift = max(shift, prev[lay] + k.rule(f"{lay}.space") - bb.left)
        shift = k.snap_up(shift)
        cell.insert(kdb.DCellInstArray(d.cell.cell_index(), kdb.DTrans(shift, 0)))
        for lay in SPACERS:
            if lay in k.layers:
                bb = d.cell.dbbox_per_layer(k.layer(ly, lay))
                if not bb.empty():
                    prev[lay] = shift + bb.right
        placed.append((shift, d, m))
        x = shift
    _bridge(k, cell, placed)
    gate_top = max(p.box.top for _, d, _ in placed for p in d.ports["g"])
    left = min(sh + d.cell.dbbox().left for sh, d, _ in placed)
    right = max(sh + d.cell.dbbox().right for sh, d, _ in placed)
    sp1 = k.rule("met1.space")
    x0, x1 = k.snap(left - 2 * pitch), k.snap_up(right + 2 * pitch)
    # each track spans only its own connections (the wire C of a full-width track on out/outb was what
    # broke the extracted SG13G2 gates at ss/-40 C, docs/cells.md "Extracted failure"), stretched to the
    # left end for input pins (gate tracks) and to the right end for the nets joined by met3 verticals
    span: dict[tuple[str, str], list[float]] = {}
    for sh, d, m in placed:
        for term, net in (("s", m.s), ("d", m.d)):
            for p in d.ports[term]:
                span.setdefault(("b", net), []).extend((sh + p.box.left, sh + p.box.right))
        cx = sh + d.ports["g"][0].box.center().x
        span.setdefault(("t", m.g), []).extend((k.snap(cx - tw / 2), k.snap(cx - tw / 2) + tw))

    def extent(side: str, net: str) -> tuple[float, float]:
        xs = span.get((side, net), [x0, x1])
        lo, hi = min(xs), max(xs)
        if net in RIGHT_NETS:
            hi = x1
        elif side == "t":
            lo = x0
        return lo, hi

    bottom = {n: kdb.DBox(*_x(extent("b", n), k.snap(-sp1 - tw - i * pitch), tw)) for i, n in enumerate(bottom_nets_)}
    top = {n: kdb.DBox(*_x(extent("t", n), k.snap_up(gate_top + sp1 + i * pitch), tw)) for i, n in enumerate(top_nets)}
    m1 = k.layer(ly, "met1")
    spice = []
    for sh, d, m in placed:
        for term, net in (("s", m.s), ("d", m.d)):
            for p in d.ports[term]:
                b, t = p.box.moved(sh, 0), bottom[net]
                cell.shapes(m1).insert(kdb.DBox(b.left, t.bottom, b.right, b.bottom))
                via_stack(k, cell, kdb.DBox(b.left, t.bottom, b.right, t.top), "met1", "met2")
        g, t = d.ports["g"][0].box.moved(sh, 0), top[m.g]
        cx = g.center().x
        riser = kdb.DBox(k.snap(cx - tw / 2), g.bottom, k.snap(cx - tw / 2) + tw, t.top)
        cell.shapes(m1).insert(riser)
        via_stack(k, cell, kdb.DBox(riser.left, t.bottom, riser.right, t.top), "met1", "met2")
        spice += d.spice_lines({"d": m.d, "g": m.g, "s": m.s, "b": m.b}, prefix=m.name)
    m2 = k.layer(ly, "met2")
    for b in list(bottom.values()) + list(top.values()):
        cell.shapes(m2).insert(b)
    # reserve down to where a full row's S/D stripes end (one met1 space + all slots below the diffusion)
    inner = cell.dbbox() + kdb.DBox(x0, -k.snap_up(sp1 + slots * pitch), x1, 0)
    ring, rports, rlines = draw_ring(k, cell, "p" if kind == "nmos" else "n", inner, body)
    spice += [ln.format(b=body) for ln in rlines]
    # the body track lands on the ring's left and right sides
    t = bottom[body]
    bottom[body] = kdb.DBox(ring.outer.left, t.bottom, ring.outer.right, t.top)
    cell.shapes(m2).insert(bottom[body])
    for a, b in ((ring.outer.left, ring.hole.left), (ring.hole.right, ring.outer.right)):
        via_stack(k, cell, kdb.DBox(a, t.bottom, b, t.top), "met1", "met2")
    return Row(cell, ring, bottom, top, spice, placed)


def _x(lohi: tuple[float, float], y: float, tw: float) -> tuple[float, float, float, float]:
    return lohi[0], y, lohi[1], y + tw


def _bridge(k: Kit, cell: kdb.Cell, placed) -> None:
    """One rectangle per implant/well over the row: separate devices' implants would leave slivers."""
    ly = cell.layout()
    for name in ("nsd", "psd", "nwell", "npc"):
        if name not in k.layers:
            continue
        li = k.layer(ly, name)
        boxes = [d.cell.dbbox_per_layer(li).moved(sh, 0) for sh, d, _ in placed]
        boxes = [b for b in boxes if not b.empty()]
        if len(boxes) > 1:
            cell.shapes(li).insert(kdb.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes),
                                            max(b.right for b in boxes), max(b.top for b in boxes)))


def abut(k: Kit, gates: list, name: str = "ecrl_abut", mirror_row: bool = True):
    """A test block: `gates` (odp.cells.ecrl.Gate) side by side on one row, and (mirror_row) the same row
    mirrored about y=0 below it, sharing the vss rail — the two abutments a placer makes."""
    ly = k.new_layout()
    top = ly.create_cell(name)
    x = 0.0
    for g in gates:
        c = ly.create_cell(g.cell.name)
        c.copy_tree(g.cell)
        top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(x, 0)))
        if mirror_row:
            top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(kdb.DTrans.M0, x, 0)))
        x += g.params["width_um"]
    return ly, top
