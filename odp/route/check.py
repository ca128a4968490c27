"""Our own read-back checks of a routed block, made on what was drawn, not on what the router meant to draw.

- connectivity(): every net's terminals on one piece of metal (no open), and no piece of metal carrying
  terminals of two nets (no short). Independent of the router's bookkeeping: it reads the drawn layout back
  (flattened metals and cuts) with KLayout's net extraction.
- rail_capacity() / rail_width_problems(): the rms current each drawn rail can carry by the kit's
  electromigration table, held against the current it was sized for (odp.route.rails sizes; this reads back).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from odp.kit.base import Kit


def connectivity(k: Kit, cell: kdb.Cell, terminals: dict) -> list[str]:
    """terminals: net -> [(generic metal, kdb.DBox)]. Returns problems (empty = every net whole, no shorts)."""
    src = cell.layout()
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(cell.name)
    names = [m for m in k.metal_stack] + [c for c in k.via_between.values() if c in k.layers]
    names = [n for n in names if n in k.layers and not n.startswith("mcon")]
    for n in names:
        li_s = k.layer(src, n)
        li_d = k.layer(ly, n)
        top.shapes(li_d).insert(kdb.Region(cell.begin_shapes_rec(li_s)))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    # A cut the kit says the MIM encloses (sky130 via3: rule mim.enc_via3) lands on the MIM top plate where
    # the two overlap, not on the bottom-plate metal below: there the plate is a conductor of its own.
    on_mim = [c for c in set(k.via_between.values()) if f"mim.enc_{c}" in k.rules and c in names]
    if on_mim and "mim" in k.layers:
        li_s, li_d = k.layer(src, "mim"), k.layer(ly, "mim")
        top.shapes(li_d).insert(kdb.Region(cell.begin_shapes_rec(li_s)))
    regs = {n: l2n.make_layer(k.layer(ly, n), n) for n in names}
    landed = {}
    if on_mim and "mim" in k.layers:
        regs["mim"] = l2n.make_layer(k.layer(ly, "mim"), "mim")
        for c in on_mim:
            cut = regs[c]
            landed[c] = cut & regs["mim"]
            regs[c] = cut - regs["mim"]
            l2n.register(landed[c], f"{c}_on_mim")
            l2n.register(regs[c], f"{c}_off_mim")
    for n in regs:
        l2n.connect(regs[n])
    for (a, b), c in k.via_between.items():
        if a in regs and b in regs and c in regs:
            l2n.connect(regs[a], regs[c])
            l2n.connect(regs[c], regs[b])
            if c in landed:
                l2n.connect(regs["mim"], landed[c])
                l2n.connect(landed[c], regs[b])
    l2n.extract_netlist()
    problems = []
    owner = {}
    for net, terms in terminals.items():
        ids = set()
        for lay, box in terms:
            hit = l2n.probe_net(regs[lay], box.center())
            if hit is None:
                problems.append(f"net {net}: no {lay} metal at terminal {box}")
                continue
            ids.add(hit.cluster_id)
            other = owner.setdefault(hit.cluster_id, net)
            if other != net:
                problems.append(f"short: nets {other!r} and {net!r} are one piece of metal (at {box})")
        if len(ids) > 1:
            problems.append(f"open: net {net!r} is in {len(ids)} pieces")
    return problems


@dataclass(frozen=True)
class RailPiece:
    """The weakest element of one rail on one layer and the rms current it carries by the kit's table."""
    net: str
    layer: str          # generic metal or cut layer
    per: str            # 'um': `amount` is the narrowest width (µm); 'cut': the cuts of the smallest via
    amount: float
    carries_ma: float   # amount x k.current_density[layer].rms_ma
    where: kdb.DBox     # the narrowest place, or the smallest via's cut island (µm)


def _narrowest(region: kdb.Region) -> tuple[int, kdb.Box]:
    """Smallest inside distance between facing edges of the merged metal (dbu) and where it is.

    The metal is merged first, so a notch or hole fill beside a wire widens it and a via landing pad or a
    short stub of rail width does not count as narrow; what remains narrowest is the neck the current must
    pass. Each polygon is probed up to its bbox's short side, which always holds at least one facing pair."""
    best, where = None, None
    for poly in region.merged().each():
        bb = poly.bbox()
        probe = min(bb.width(), bb.height()) + 1
        for ep in kdb.Region(poly).width_check(probe, False, kdb.Metrics.Projection).each():
            d = ep.distance()
            if best is None or d < best:
                best, where = d, ep.bbox()
    return best, where


def rail_capacity(k: Kit, routed, net: str) -> list[RailPiece]:
    """The weakest drawn element of `net` on each layer of a routed block (odp.route.Routed).

    Metal: the narrowest place of the router's wires of the net, merged per metal (`routed.wires`). Vias: cuts
    of the top cell (where the router draws them; cells' own cuts are below) lying inside the net's metal on
    both sides; the cuts in one island of overlap of the two metals are one via (in parallel), and the via with
    the fewest cuts is the weakest. Terminals (cells' rails, block pins) are not the router's drawing and are
    not looked at. The whole rail is held to its full current, as odp.route.rails sizes it (a branch of a tree
    carries less: conservative)."""
    if net not in routed.wires:
        raise KeyError(f"net {net!r} was not routed (routed nets: {', '.join(routed.wires)})")
    ly, cell, dbu = routed.layout, routed.cell, routed.layout.dbu
    metal: dict[str, kdb.Region] = {}
    for lay, box in routed.wires[net]:
        metal.setdefault(lay, kdb.Region()).insert(box.to_itype(dbu))
    out = []
    for lay, reg in metal.items():
        cd = k.current_density.get(lay)
        if cd is None or cd.per != "um":
            raise KeyError(f"kit {k.name} has no per-µm current density for {lay}")
        w, where = _narrowest(reg)
        w_um = round(w * dbu, 6)            # whole dbu: drop the float tail of w x 0.001
        out.append(RailPiece(net, lay, "um", w_um, w_um * cd.rms_ma, where.to_dtype(dbu)))
    for (lo, hi), cut in k.via_between.items():
        if lo not in metal or hi not in metal or cut not in k.layers:
            continue
        cd = k.current_density.get(cut)
        if cd is None or cd.per != "cut":
            raise KeyError(f"kit {k.name} has no per-cut current density for {cut}")
        overlap = (metal[lo] & metal[hi]).merged()
        cuts = kdb.Region(cell.shapes(k.layer(ly, cut))).inside(overlap)
        vias = [(cuts.inside(kdb.Region(island)).count(), island.bbox()) for island in overlap.each()]
        vias = [v for v in vias if v[0]]          # an island with no cut is a crossing, not a via
        if vias:
            n, where = min(vias, key=lambda v: v[0])
            out.append(RailPiece(net, cut, "cut", n, n * cd.rms_ma, where.to_dtype(dbu)))
    return out


def rail_width_problems(k: Kit, routed, i_rms_ma: dict | None = None) -> list[str]:
    """Rails whose drawn metal or vias carry less than their rms current (mA): one line per weak element.

    i_rms_ma: net -> rms current; by default the currents the router sized the rails for (`routed.rails`)."""
    if i_rms_ma is None:
        i_rms_ma = {rs.net: rs.i_rms_ma for rs in routed.rails}
    problems = []
    for net, i in i_rms_ma.items():
        for p in rail_capacity(k, routed, net):
            if p.carries_ma < i:
                cd = k.current_density[p.layer]
                what = (f"{p.amount:.3f} um wide" if p.per == "um" else f"{p.amount:g} cut(s) in its smallest via")
                b = p.where
                problems.append(f"rail {net}: {p.layer} {what} at ({b.left:.3f},{b.bottom:.3f})-({b.right:.3f},"
                                f"{b.top:.3f}) carries {p.carries_ma:.4g} mA rms < {i:.4g} mA "
                                f"({cd.rms_ma} mA/{cd.per}, {cd.source})")
    return problems
