"""Planted faults for the sign-off tests: each helper changes a COPY of a real block's layout or netlist
(the caller passes `layout.dup()` or the netlist text) in one named place and says where.

Layout: cut a wire (open), a metal tongue from a wire towards the nearest other shape of the same layer
stopping below the spacing rule (DRC) or running into it (short), a guard-ring segment removed, one
instance swapped for a variant cell. Netlist: one instance's device with its gate opened.
"""
from __future__ import annotations

import re

import klayout.db as kdb

from odp.errors import require


def _ibox(layout: kdb.Layout, b: kdb.DBox) -> kdb.Box:
    return b.to_itype(layout.dbu)


def cut_wire(layout: kdb.Layout, cell: kdb.Cell, layer: int, box: kdb.DBox) -> int:
    """Erase the shapes of `layer` in `cell` that overlap `box`; returns how many (0 is an error)."""
    shapes = cell.shapes(layer)
    hit = list(shapes.each_overlapping(_ibox(layout, box)))
    require(bool(hit), "box", str(box), f"a box overlapping a shape of layer {layer} in {cell.name}")
    for s in hit:
        shapes.erase(s)
    return len(hit)


def tongue(k, layout: kdb.Layout, cell: kdb.Cell, metal: str, wires, gap_um: float,
           reach_um: float = 3.0) -> tuple[kdb.DBox, kdb.DBox]:
    """Insert a metal tongue of minimum width from one of `wires` (DBoxes of `metal`, tried in order)
    straight towards the nearest shape of another net on the same layer, ending `gap_um` before it
    (gap_um < 0: overlapping it by -gap_um, a short). Returns (tongue, the neighbour's box), both in µm.
    The tongue is only placed where its rule-spacing halo touches that one neighbour and nothing else."""
    li = k.layer(layout, metal)
    dbu = layout.dbu
    space, width = k.rule(f"{metal}.space"), k.rule(f"{metal}.width")
    allm = kdb.Region(cell.begin_shapes_rec(li)).merged()
    for w in wires:
        wi = kdb.Region(_ibox(layout, w))
        own = allm.interacting(wi)
        others = allm - own
        for d in ("up", "down", "right", "left"):
            if d in ("up", "down"):
                lo_, hi_ = w.left, w.right
                win = kdb.DBox(w.left, w.top, w.right, w.top + reach_um) if d == "up" else \
                    kdb.DBox(w.left, w.bottom - reach_um, w.right, w.bottom)
            else:
                lo_, hi_ = w.bottom, w.top
                win = kdb.DBox(w.right, w.bottom, w.right + reach_um, w.top) if d == "right" else \
                    kdb.DBox(w.left - reach_um, w.bottom, w.left, w.top)
            if hi_ - lo_ < 3 * width:
                continue
            near = others & kdb.Region(_ibox(layout, win))
            for p in sorted(near.each(), key=lambda p: _dist(d, w, p.bbox().to_dtype(dbu))):
                nb = p.bbox().to_dtype(dbu)
                a, b = max(lo_, (nb.left if d in ("up", "down") else nb.bottom)), \
                    min(hi_, (nb.right if d in ("up", "down") else nb.top))
                if b - a < 3 * width:
                    continue
                c = k.snap((a + b) / 2)
                dist = _dist(d, w, nb)
                if dist - gap_um < width:          # the tongue would be shorter than it is wide
                    continue
                t = _box(k, d, w, c, width, dist - gap_um)
                halo = kdb.Region(_ibox(layout, t.enlarged(space, space))) - kdb.Region(_ibox(layout, w))
                touched = [q for q in others.interacting(halo).each()]
                if len(touched) == 1 and not kdb.Region(touched[0]).interacting(kdb.Region(p)).is_empty():
                    cell.shapes(li).insert(t)
                    return t, (kdb.Region(touched[0]).bbox().to_dtype(dbu))
    raise ValueError(f"no place for a {metal} tongue next to the given wires")


def _dist(d: str, w: kdb.DBox, nb: kdb.DBox) -> float:
    return {"up": nb.bottom - w.top, "down": w.bottom - nb.top, "right": nb.left - w.right,
            "left": w.left - nb.right}[d]


def _box(k, d: str, w: kdb.DBox, c: float, width: float, length: float) -> kdb.DBox:
    h = width / 2
    c0, c1 = k.snap(c - h), k.snap(c - h) + width
    length = k.snap(length)
    if d == "up":
        return kdb.DBox(c0, w.top, c1, w.top + length)
    if d == "down":
        return kdb.DBox(c0, w.bottom - length, c1, w.bottom)
    if d == "right":
        return kdb.DBox(w.right, c0, w.right + length, c1)
    return kdb.DBox(w.left - length, c0, w.left, c1)


def cut_ring(k, layout: kdb.Layout, cell: kdb.Cell, ring, side: str = "left", length_um: float = 1.0) -> kdb.DBox:
    """Remove a `length_um` piece of the guard ring band on `side` (centre of the side) from every layer of
    the kit's tap stack and its contacts; `cell` is flattened first (the ring may sit in a child cell)."""
    require(side in ("left", "right", "top", "bottom"), "side", side, "left, right, top, bottom")
    o, h = ring.outer, ring.hole
    if side in ("left", "right"):
        cy = k.snap(o.center().y)
        x0, x1 = (o.left, h.left) if side == "left" else (h.right, o.right)
        cut = kdb.DBox(x0, cy - length_um / 2, x1, cy + length_um / 2)
    else:
        cx = k.snap(o.center().x)
        y0, y1 = (o.bottom, h.bottom) if side == "bottom" else (h.top, o.top)
        cut = kdb.DBox(cx - length_um / 2, y0, cx + length_um / 2, y1)
    cell.flatten(True)
    hole = kdb.Region(_ibox(layout, cut))
    for name in (*k.extra["tap_stack"], k.extra["tap_contact"]):
        li = k.layer(layout, name)
        r = kdb.Region(cell.shapes(li))
        if r.is_empty():
            continue
        cell.shapes(li).clear()
        cell.shapes(li).insert(r - hole)
    return cut


def swap_one_instance(layout: kdb.Layout, top: kdb.Cell, cell_name: str, variant: kdb.Cell) -> kdb.DCellInstArray:
    """Point ONE instance of `cell_name` in `top` (the lowest-leftmost) to a copy of `variant` (a cell of
    any layout, same footprint and pins). Returns the instance changed."""
    src = layout.cell(cell_name)
    require(src is not None, "cell_name", cell_name, f"a cell of {top.name}'s layout")
    insts = [i for i in top.each_inst() if i.cell_index == src.cell_index()]
    require(bool(insts), "cell_name", cell_name, f"a cell placed in {top.name}")
    inst = min(insts, key=lambda i: (i.dcplx_trans.disp.y, i.dcplx_trans.disp.x))
    new = layout.create_cell(variant.name)
    new.copy_tree(variant)
    inst.cell_index = new.cell_index()
    return inst.dcell_inst


def open_gate_in_instance(text: str, subckt: str, device: str, instance: str, leak_to: str = "vss") -> str:
    """SPICE: instance `instance` (an X line calling `subckt`) gets a copy `<subckt>_open` whose `device`
    (X/M line, gate = 3rd token) has its gate on a floating node (1 TΩ to `leak_to` keeps the matrix regular)."""
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s[^\n]*\n.*?^\.ends\s*{re.escape(subckt)}?\s*$", text,
                  re.M | re.S | re.I)
    require(m is not None, "subckt", subckt, "a subcircuit of the netlist")
    body = m.group(0)
    lines = body.splitlines()
    dev = [i for i, l in enumerate(lines) if l.split() and l.split()[0].lower() == device.lower()]
    require(len(dev) == 1, "device", device, f"one device line of {subckt}")
    tok = lines[dev[0]].split()
    tok[2] = "gate_open"
    lines[dev[0]] = " ".join(tok)
    lines[0] = re.sub(rf"^(\.subckt\s+){re.escape(subckt)}\b", rf"\g<1>{subckt}_open", lines[0], flags=re.I)
    lines[-1] = f".ends {subckt}_open"
    lines.insert(-1, f"Rgate_open gate_open {leak_to} 1e12")
    inst = re.compile(rf"^({re.escape(instance)}\s.*\s){re.escape(subckt)}\s*$", re.M | re.I)
    require(len(inst.findall(text)) == 1, "instance", instance, f"one X line calling {subckt}")
    text = inst.sub(rf"\g<1>{subckt}_open", text)
    return text.replace(body, body + "\n" + "\n".join(lines), 1)
