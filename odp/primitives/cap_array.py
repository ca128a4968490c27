"""Array of unit MIM capacitors forming two matched capacitors A and B with a common bottom plate.

Placement is common-centroid (checkerboard: A and B share the centre and each row is balanced) or
interdigitated (alternating columns). Each row carries two lines on the metal above the top plate:
the A line runs to a collecting bar on the left, the B line to one on the right, so the two top-plate
nets never cross. Bottom plates are strapped on their own metal between neighbours.
"""
from __future__ import annotations

import klayout.db as kdb

from odp.devices.base import Port
from odp.devices.pins import add_pin
from odp.devices.via import via_stack
from odp.errors import OdpInputError
from odp.kit.base import Kit
from odp.primitives.circuit import Circuit

PLACEMENTS = ("centroid", "interdigitated")
EPS_UM = 1e-6           # lengths compared in µm after the database grid: equal within a nanometre is equal


def plate_height(k: Kit, w_um: float, l_um: float) -> float | None:
    """Height of the unit's top-plate port at w x l as the kit's device draws it (SG13G2's PCell draws TopMetal1 in
    steps of its via pitch, not at l), or None where the device refuses that size."""
    try:
        return _pb(k.devices.mim(k, w_um, l_um).ports["top"][0]).height()
    except OdpInputError:
        return None


def least_l(k: Kit, w_um: float, l_um: float, need_um: float) -> float:
    """The least unit length (on the kit's grid) at width w whose top plate is at least need_um tall. The plate does
    not shrink as l grows, so every length from the one returned up is accepted; l_um (refused) is below it.
    Raises OdpInputError when no length the device accepts is long enough."""
    g = k.grid_um
    lo = round(l_um / g)                         # refused
    step, hi = 1, None
    while hi is None:                           # grow the step until a length is tall enough
        n = lo + step
        h = plate_height(k, w_um, n * g)
        if h is None:
            raise OdpInputError("l", l_um, f"a length whose top plate is {need_um:g} µm tall; none at w = {w_um:g} "
                                           f"µm on {k.name} up to {n * g:g} µm")
        if h >= need_um - EPS_UM:
            hi = n
        else:
            lo, step = n, step * 2
    while hi - lo > 1:                           # then halve: lo refused, hi accepted
        mid = (lo + hi) // 2
        h = plate_height(k, w_um, mid * g)
        if h is not None and h >= need_um - EPS_UM:
            hi = mid
        else:
            lo = mid
    return round(hi * g, 6)


def assignment(rows: int, cols: int, placement: str) -> list[str]:
    """Letter per unit, row-major from the bottom left."""
    if placement == "centroid":
        return ["AB"[(r + c) % 2] for r in range(rows) for c in range(cols)]
    return ["AB"[c % 2] for r in range(rows) for c in range(cols)]


def cap_array(k: Kit, w_um: float, l_um: float, rows: int, cols: int, placement: str = "centroid",
              name: str | None = None) -> Circuit:
    """rows x cols units of w_um x l_um; pins CA CB BOT."""
    if placement not in PLACEMENTS:
        raise OdpInputError("placement", placement, ", ".join(PLACEMENTS))
    for p, v in (("rows", rows), ("cols", cols)):
        if not isinstance(v, int) or v < 1 or v > 32:
            raise OdpInputError(p, v, "integer 1..32")
    if (rows * cols) % 2:
        raise OdpInputError("rows*cols", rows * cols, "even (as many A units as B units)")
    if placement == "centroid" and cols % 2:
        raise OdpInputError("cols", cols, "even for centroid placement (each row balanced)")
    ly = k.new_layout()
    name = name or f"caparray_{placement}_{rows}x{cols}_w{w_um:g}_l{l_um:g}".replace(".", "p")
    top = ly.create_cell(name)
    unit = k.devices.mim(k, w_um, l_um, name=f"{name}_unit", layout=ly)
    t_layer = unit.ports["top"][0].layer
    b_layer = unit.ports["bot"][0].layer
    above = k.metal_stack[k.metal_stack.index(t_layer) + 1]
    bb = unit.cell.dbbox()
    top_box, bot_box = _pb(unit.ports["top"][0]), _pb(unit.ports["bot"][0])
    lw = k.snap_up(max(k.rule(f"{above}.width"), _via_need(k, t_layer, above)))
    ls = k.rule(f"{above}.space")
    need = 2 * lw + ls
    if top_box.height() < need - EPS_UM:
        raise OdpInputError("l", l_um, f">= {least_l(k, w_um, l_um, need):g} µm on {k.name} (two {above} lines of "
                            f"{lw:g} µm at {ls:g} µm spacing must land on each unit's top plate, "
                            f"{top_box.height():g} µm tall at l = {l_um:g})")
    # neighbours' bottom metal must stay clear of each cap plate (sky130 capm.2b / capm.11), plates apart (MIM.b)
    gap = k.snap_up(max([k.rule(f"{b_layer}.space"), k.rule(f"{t_layer}.space")]
                        + [k.rule(r) for r in ("mim.space", "mim.bot_space") if r in k.rules]))
    plate_clear = k.rules["mim.space_met3"].value if "mim.space_met3" in k.rules else k.rule(f"{b_layer}.space")
    px, py = k.snap_up(bb.width() + gap), k.snap_up(bb.height() + gap)
    letters = assignment(rows, cols, placement)
    la, lb = k.layer(ly, above), k.layer(ly, b_layer)
    # the bottom-plate bus of a row runs along the unit's bottom-plate port (a tab below the plate on
    # sky130; a band through the plate where the plate itself is the port), into a bar left of the array
    bus_h = min(bot_box.height(), max(k.rule(f"{b_layer}.width"), 1.0))
    bus_y0 = k.snap(bot_box.center().y - bus_h / 2)
    bus_x0 = k.snap(bb.left - plate_clear - k.rule(f"{b_layer}.width") - (top_box.left - bb.left))
    bar_l = k.snap(bus_x0 - ls - lw)
    bar_r = k.snap_up((cols - 1) * px + bb.right + ls)
    body, lines, landing = [], [], []
    for r in range(rows):
        y0 = r * py
        tb = top_box.moved(0, y0)
        ya, yb = k.snap(tb.bottom), k.snap(tb.top - lw)   # A line low, B line high, both on the plate
        xs = {"A": [], "B": []}
        for c in range(cols):
            x0 = c * px
            L = letters[r * cols + c]
            top.insert(kdb.DCellInstArray(unit.cell.cell_index(), kdb.DTrans(x0, y0)))
            body += unit.spice_lines({"top": f"C{L}", "bot": "BOT"}, prefix=f"r{r}c{c}")
            cx = k.snap(tb.center().x + x0 - lw / 2)
            y = ya if L == "A" else yb
            landing.append(kdb.DBox(cx, y, cx + lw, y + lw))
            via_stack(k, top, landing[-1], t_layer, above)
            xs[L].append(cx)
        top.shapes(lb).insert(kdb.DBox(bus_x0, y0 + bus_y0, (cols - 1) * px + bot_box.right, y0 + bus_y0 + bus_h))
        if xs["A"]:
            lines.append(kdb.DBox(bar_l, ya, max(xs["A"]) + lw, ya + lw))
        if xs["B"]:
            lines.append(kdb.DBox(min(xs["B"]), yb, bar_r + lw, yb + lw))
    for b in lines:
        top.shapes(la).insert(b)
    plate_cut = k.extra.get("mim_plate_cut")
    ybot, ytop = top_box.bottom, (rows - 1) * py + top_box.top
    bar_a = kdb.DBox(bar_l, ybot, bar_l + lw, ytop)
    bar_b = kdb.DBox(bar_r, ybot, bar_r + lw, ytop)
    bar_bot = kdb.DBox(bus_x0, bus_y0, k.snap_up(bus_x0 + k.rule(f"{b_layer}.width")), (rows - 1) * py + bus_y0 + bus_h)
    for li, b in ((la, bar_a), (la, bar_b), (lb, bar_bot)):
        top.shapes(li).insert(b)
    # one flat cell: Magic forbids a plate layer partly overlapping across the hierarchy
    top.flatten(True)
    if plate_cut:       # no plate contact cut under a line's via landing (the kit's note on mim_plate_cut)
        landings = kdb.Region([b.to_itype(ly.dbu) for b in landing])
        cuts = top.shapes(k.layer(ly, plate_cut))
        for s in [s for s in cuts.each() if not (kdb.Region(s.bbox()) & landings).is_empty()]:
            cuts.erase(s)
    ports = {"CA": [Port("CA", above, bar_a)], "CB": [Port("CB", above, bar_b)], "BOT": [Port("BOT", b_layer, bar_bot)]}
    for n, pl in ports.items():
        add_pin(k, top, n, pl[0].layer, pl[0].box)
    return Circuit(top, ["CA", "CB", "BOT"], body, ports,
                   dict(kit=k.name, w_um=w_um, l_um=l_um, rows=rows, cols=cols, placement=placement))


def _via_need(k: Kit, lower: str, upper: str) -> float:
    cut = k.via_between[(lower, upper)]
    return k.rule(f"{cut}.size") + 2 * k.rule(f"{cut}.enc_above")


def _pb(p) -> kdb.DBox:
    return p.box if isinstance(p, Port) else p


