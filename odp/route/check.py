"""Our own connectivity check of a routed block: every net's terminals on one piece of metal (no open),
and no piece of metal carrying terminals of two nets (no short). Independent of the router's bookkeeping:
it reads the drawn layout back (flattened metals and cuts) with KLayout's net extraction."""
from __future__ import annotations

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
