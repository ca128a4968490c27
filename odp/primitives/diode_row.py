"""A row of antenna diodes, one per net, inside a p-tap guard ring: the protection of gates that no diffusion drives.

A gate net wired only from block pins has no diffusion on it, so while its metal is etched the plasma charge
can only leave through the gate oxide (antenna rules: SG13G2 Ant.b, sky130 met*/ANTENNADIFFSIDEAREARATIO).
A reverse-biased n+/p-substrate diode on the net gives the charge a path. Each diode is the kit's
`k.devices.diode` (its smallest legal size by default); its anode is the substrate, which the ring ties to the
ring's net. Each cathode's met1 pad runs down to a met2 track of its own under the row (as the bottom tracks of
`device_row`), so a caller reaches each net at the track's end.
"""
from __future__ import annotations

import klayout.db as kdb

from odp.devices.base import Port
from odp.devices.pins import add_pin
from odp.devices.via import via_stack
from odp.errors import require
from odp.kit.base import Kit
from odp.primitives.circuit import Circuit
from odp.primitives.device_row import BODY, track_width
from odp.primitives.guard_ring import draw_ring

# layer -> spacing rule kept between neighbouring diodes (each layer the diode cell draws and a rule governs)
_SPACING = {"diff": "diff.space", "li": "li.space", "met1": "met1.space", "nsd": "implant.space"}


def spacing_rules(k: Kit) -> list[tuple[str, str]]:
    """(layer, rule) pairs kept between neighbouring diodes: those whose layer the kit draws AND whose rule it has
    (a layer without its rule, or a rule for a layer the kit lacks, has nothing to keep)."""
    return [(lay, r) for lay, r in _SPACING.items() if lay in k.layers and r in k.rules]


def diode_row(k: Kit, name: str, nets: list[str]) -> Circuit:
    """One antenna diode per net in `nets` (left to right), each cathode on a met2 track; pins: the nets, B (ring)."""
    require(isinstance(nets, (list, tuple)) and 1 <= len(nets) <= 16 and len(set(nets)) == len(nets)
            and BODY not in nets, "nets", nets, f"1..16 distinct net names other than {BODY!r}")
    ly = k.new_layout()
    top = ly.create_cell(name)
    tw = track_width(k)
    pitch = k.snap_up(tw + k.rule("met2.space"))
    spacers = spacing_rules(k)
    x, prev_right, placed = 0.0, {}, []
    body: list[str] = []
    for i, net in enumerate(nets):
        d = k.devices.diode(k, name=f"{name}_d{i}", layout=ly)
        shift = x
        for lay, rule in spacers:
            bb = d.cell.dbbox_per_layer(k.layer(ly, lay))
            if not bb.empty() and lay in prev_right:
                shift = max(shift, prev_right[lay] + k.rule(rule) - bb.left)
        shift = k.snap_up(shift)
        top.insert(kdb.DCellInstArray(d.cell.cell_index(), kdb.DTrans(shift, 0)))
        for lay, _ in spacers:
            bb = d.cell.dbbox_per_layer(k.layer(ly, lay))
            if not bb.empty():
                prev_right[lay] = shift + bb.right
        body += d.spice_lines({"a": BODY, "c": net}, prefix=str(i))
        placed.append((shift, d, net))
        x = shift

    # tracks under the row (met1.space below the lowest drawn shape), nets[0] nearest; each cathode's pad drops a
    # met1 riser of track width to its own track
    low = min(sh + d.cell.dbbox().bottom for sh, d, _ in placed)
    left = min(sh + d.cell.dbbox().left for sh, d, _ in placed)
    right = max(sh + d.cell.dbbox().right for sh, d, _ in placed)
    m1sp = k.rule("met1.space")
    track_left, track_right = k.snap(left - 2 * pitch), k.snap_up(right + 2 * pitch)
    m1, m2 = k.layer(ly, "met1"), k.layer(ly, "met2")
    ports: dict[str, list[Port]] = {}
    for i, (sh, d, net) in enumerate(placed):
        y = k.snap(low - m1sp - tw - i * pitch)
        track = kdb.DBox(track_left, y, track_right, y + tw)
        top.shapes(m2).insert(track)
        pad = d.port("c").box.moved(sh, 0)
        cx = k.snap(pad.center().x - tw / 2)
        riser = kdb.DBox(cx, track.bottom, cx + tw, pad.top)
        top.shapes(m1).insert(riser)
        via_stack(k, top, kdb.DBox(riser.left, track.bottom, riser.right, track.top), "met1", "met2")
        ports[net] = [Port(net, "met2", kdb.DBox(track.right - tw, track.bottom, track.right, track.top))]

    rec, rports, rlines = draw_ring(k, top, "p", top.dbbox(), BODY)
    body += [ln.format(b=BODY) for ln in rlines]
    ports[BODY] = [Port(BODY, "met1", rports["b"][0].box)]
    for n, plist in ports.items():
        add_pin(k, top, n, plist[0].layer, plist[0].box)
    return Circuit(top, [*nets, BODY], body, ports, {"nets": list(nets)}, rings=[rec])
