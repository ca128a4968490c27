"""Density fill of a finished tile, driven by the kit's fill table (`k.extra['fill']`).

The density rules (SG13G2 AFil.g, GFil.g, Mn.j, TMn.c: minimum global coverage of the prBoundary) can only
be met by floating shapes on the kit's filler purposes. For every fill layer the table names the filler
layer, the drawn layers it must keep clear of (each with the rule that sets the distance) and, for GatPoly,
the layer it is drawn over. Rules used per fill layer `f`: f.width (min), f.width_max, f.space; and the
target `<base>.density_min` .. `<base>.density_max` (fill aims at the middle, so both hold).

    from odp.route.fill import fill
    stats = fill(k, layout, cell)        # {base: (density before, after, pieces)}

Signal-aware metal fill: a floating fill piece over or under a signal wire adds coupling C to it (the first
SG13G2 adder tile, filled on the whole free area to the middle of the density window, carried up to 26 fF
of fill coupling on one dual-rail output, against ~4 fF of its own wiring). For a layer with 'adjacent'
layers the fill therefore (1) takes its pieces in tiers by distance from the drawn metal one layer below and
above (ADJACENT_HALO_UM: all pieces >= 2 um away first, then >= 1 um, ...; only the last tier needed is
thinned), and (2) aims at density_min + FILL_MARGIN (not the middle of the window), the least fill that holds
the rule with a margin.

A kit without a fill table (sky130: its density rules are maxima) gets no fill.
"""
from __future__ import annotations

import math

import klayout.db as kdb

from odp.kit.base import Kit

ADJACENT_HALO_UM = (2.0, 1.0, 0.5, 0.0)   # tried in order; 0 = only the kit's own spacing rules
FILL_MARGIN = 0.05                        # density target above the rule's minimum (absolute)


def _um(k: Kit, x: float) -> int:
    """µm -> dbu, rounded UP to the kit grid (a spacing or margin is never made smaller than its rule)."""
    g = round(k.grid_um / k.dbu)
    return int(math.ceil(round(x / k.dbu, 3) / g) * g)


def _region(k: Kit, layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    """Every shape of generic layer `name` (drawing and pin purposes) in `cell` and below."""
    r = kdb.Region()
    for purpose in ("drawing", "pin"):
        try:
            li = k.layer(layout, name, purpose)
        except KeyError:
            continue
        r += kdb.Region(cell.begin_shapes_rec(li))
    return r.merged()


def _geometry(k: Kit, table: dict, base: str) -> tuple[int, int, int]:
    """(min width, max width, space) of `base`'s fill pieces in dbu. If another fill layer is drawn over
    this one extended by e, the pieces shrink and spread so that the layer above keeps its own max width
    and spacing (GFil.a, GFil.c over AFil pieces with GFil.j)."""
    f = table[base]["fill"]
    w, wmax, sp = _um(k, k.rule(f"{f}.width")), k.rule(f"{f}.width_max"), k.rule(f"{f}.space")
    for spec in table.values():
        if spec.get("over", (None,))[0] == base:
            e, g = k.rule(spec["over"][1]), spec["fill"]
            wmax = min(wmax, k.rule(f"{g}.width_max") - 2 * e)
            sp = max(sp, k.rule(f"{g}.space") + 2 * e)
    wmax_d = int(math.floor(round(wmax / k.dbu, 3) / round(k.grid_um / k.dbu))) * round(k.grid_um / k.dbu)
    return w, wmax_d, _um(k, sp)


def _thin(pieces: kdb.Region, have: float, want: float) -> kdb.Region:
    """Keep an evenly spread share of `pieces` so that `have` + their area is about `want` (dbu²)."""
    total = pieces.area()
    if total <= 0 or have + total <= want:
        return pieces
    share = max(0.0, (want - have) / total)
    out, acc = kdb.Region(), 0.0
    for p in sorted(pieces.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        acc += share
        if acc >= 1.0:
            acc -= 1.0
            out.insert(p)
    return out


def _clean(pieces: kdb.Region, w: int, sp: int) -> kdb.Region:
    """Drop pieces narrower than the min width or closer than the fill space to another piece or itself."""
    bad = kdb.Region()
    for ep in (pieces.width_check(w), pieces.space_check(sp)):
        bad += ep.polygons(1)
    return pieces - pieces.interacting(bad) if not bad.is_empty() else pieces


def _pieces(k: Kit, free: kdb.Region, spec: dict, drawn: dict, w: int, wmax: int, sp: int) -> kdb.Region:
    """Fill pieces inside `free`: over the pieces of the layer named by spec['over'] (extended), else a grid
    of max-width squares cut by the free area, opened so that nothing is thinner than the min width."""
    if "over" in spec:
        below, ext = spec["over"]
        return drawn.get(below, kdb.Region()).sized(_um(k, k.rule(ext))).inside(free)
    bb, pitch = free.bbox(), wmax + sp
    boxes = kdb.Region()
    for x in range(bb.left, bb.right, pitch):
        for y in range(bb.bottom, bb.top, pitch):
            boxes.insert(kdb.Box(x, y, x + wmax, y + wmax))
    h = (w + 1) // 2
    pieces = (free & boxes).merged().sized(-h).sized(h)
    return _clean(pieces & boxes, w, sp)


def fill(k: Kit, layout: kdb.Layout, cell: kdb.Cell, log=None) -> dict:
    """Draw fill into a child cell `<cell>_FILL` of `cell` inside its prBoundary; returns
    {base layer: (density before, density after, pieces)}."""
    table = k.extra.get("fill")
    if not table:
        return {}
    tile = _region(k, layout, cell, "prbound")
    if tile.is_empty():
        raise ValueError(f"cell {cell.name} has no prbound shape: the density rules measure against it")
    area = tile.area()
    fc = layout.create_cell(f"{cell.name}_FILL")
    stats, drawn = {}, {}
    for base, spec in table.items():
        f = spec["fill"]
        w, wmax, sp = _geometry(k, table, base)
        # half the fill space from the boundary: a neighbouring tile's fill then keeps the full space
        free = tile.sized(-((sp + 1) // 2))
        for g, rule in spec["keep"].items():
            if g in k.layers:
                free -= _region(k, layout, cell, g).sized(_um(k, k.rule(rule)))
        have = (_region(k, layout, cell, base) + _region(k, layout, cell, f)).merged().area()
        lo_d = k.rule(f"{base}.density_min")
        hi_d = k.rule(f"{base}.density_max") if f"{base}.density_max" in k.rules else None
        mid = (lo_d + hi_d) / 2 if hi_d is not None else lo_d
        want = area * (min(mid, lo_d + FILL_MARGIN) if spec.get("adjacent") else mid)
        pieces = _pieces(k, free, spec, drawn, w, wmax, sp)
        if "over" in spec and have + pieces.area() < area * lo_d:
            # too few sites over the lower layer's pieces (the SG13G2 adder with wn 1.0 um gates: GatPoly
            # 14.3 % < GFil.g 15 %): add pieces of their own on the free area left, kept from the lower layer's
            # pieces as from its drawn shapes (the same 'keep' rule) and from the pieces over them by the space
            below = spec["over"][0]
            rest = free - drawn.get(below, kdb.Region()).sized(_um(k, k.rule(spec["keep"][below]))) - pieces.sized(sp)
            own = _pieces(k, rest, {}, drawn, w, wmax, sp)
            pieces += _thin(own, have + pieces.area(), area * (lo_d + FILL_MARGIN))
        adj = kdb.Region()
        for g in spec.get("adjacent", ()):
            if g in k.layers:
                adj += _region(k, layout, cell, g)
        # farthest pieces first: whole tiers by distance to the metal above/below, the last tier thinned
        chosen, halo, rest = kdb.Region(), None, pieces
        for h_um in ADJACENT_HALO_UM if not adj.is_empty() else (0.0,):
            tier = rest - rest.interacting(adj.sized(_um(k, h_um))) if h_um else rest.dup()
            rest = rest - tier
            halo = h_um
            if have + chosen.area() + tier.area() >= want:
                chosen += _thin(tier, have + chosen.area(), want) if hi_d is not None else tier
                break
            chosen += tier
        pieces = chosen
        drawn[base] = pieces
        fc.shapes(k.layer(layout, f)).insert(pieces)
        after = (have + pieces.area()) / area
        stats[base] = (have / area, after, pieces.count())
        if log:
            log(f"fill {f}: {100 * have / area:.1f} % -> {100 * after:.1f} % ({pieces.count()} pieces, "
                + (f"last tier {halo:g} um from the metal above/below; " if spec.get("adjacent") and not adj.is_empty()
                   else "")
                + f"min {100 * k.rule(f'{base}.density_min'):.0f} % {k.rule_id(f'{base}.density_min')})")
    cell.insert(kdb.CellInstArray(fc.cell_index(), kdb.Trans()))
    return stats


def finish_block(k: Kit, layout: kdb.Layout, cell: kdb.Cell, do_fill: bool = True, log=None) -> dict:
    """Close a routed block: its boundary (prBoundary over everything drawn; the density decks measure against
    it) and, with `do_fill`, the kit's density fill. Returns fill's stats ({} without fill or fill table)."""
    cell.shapes(k.layer(layout, "prbound")).insert(cell.dbbox())
    return fill(k, layout, cell, log=log) if do_fill else {}

