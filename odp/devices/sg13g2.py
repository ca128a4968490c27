"""SG13G2 devices: the kit's SG13_dev PCells (nmos, pmos, cmim) completed with our own straps.

The MOS PCell draws diffusion, gate fingers, S/D contacts and 0.16 µm Metal1 fingers only. We add:
- S/D Metal1 stripes wide enough for one Via1 with endcap enclosure on every side (V1.a + 2*V1.c1),
  extended below the diffusion by `sd_extend_um` (contract: callers drop vias there);
- the gate strap: GatPoly strap + Cont + Metal1 above ('top'), below ('bottom') or both;
- dummy gates tied to the bulk net through their own poly strap and the outer (dummy) columns.
Everything is placed from the PCell's own geometry (finger and gate positions are read, not assumed).
"""
from __future__ import annotations

import itertools
import math

import klayout.db as kdb

from odp.devices.base import Device, Port
from odp.devices.sg13g2_pcell import pcell
from odp.devices.via import cut_array, via_stack
from odp.errors import require
from odp.kit.base import Kit

_ids = itertools.count(1)


def _name(prefix: str, name: str | None, layout: kdb.Layout) -> str:
    if name:
        require(layout.cell(name) is None, "name", name, "a cell name not yet in the layout")
        return name
    while True:
        n = f"{prefix}_{next(_ids)}"
        if layout.cell(n) is None:
            return n


def _boxes(cell: kdb.Cell, li: int) -> list[kdb.DBox]:
    """Merged drawing boxes of one layer in `cell` (PCells draw some shapes twice), sorted by x."""
    reg = kdb.Region(cell.begin_shapes_rec(li)).merged()
    dbu = cell.layout().dbu
    return sorted((p.bbox().to_dtype(dbu) for p in reg.each()), key=lambda b: (b.left, b.bottom))


def _on_grid(k: Kit, v: float) -> bool:
    return abs(v / k.grid_um - round(v / k.grid_um)) < 1e-6


def _check_mos(k: Kit, kind, w_um, l_um, nf, gate, sd_metal, dummies, sd_extend_um):
    require(kind in ("nmos", "pmos"), "kind", kind, "nmos, pmos")
    wmin, wmax, lmin, lmax = (k.rule(r) for r in ("mos.w_min", "mos.w_max", "mos.l_min", "mos.l_max"))
    require(isinstance(w_um, (int, float)) and wmin <= w_um <= wmax and _on_grid(k, w_um),
            "w", w_um, f"{wmin}..{wmax} µm per finger on the {k.grid_um} µm grid")
    require(isinstance(l_um, (int, float)) and lmin <= l_um <= lmax and _on_grid(k, l_um),
            "l", l_um, f"{lmin}..{lmax} µm on the {k.grid_um} µm grid")
    ngmax = int(k.rule("mos.max_ng"))
    require(isinstance(dummies, int) and 0 <= dummies <= 4, "dummies", dummies, "0..4")
    require(isinstance(nf, int) and 1 <= nf <= ngmax - 2 * dummies, "nf", nf, f"1..{ngmax - 2 * dummies}")
    require(gate in ("top", "bottom", "both"), "gate", gate, "top, bottom, both")
    require(sd_metal in k.metal_stack[:5], "sd_metal", sd_metal, ", ".join(k.metal_stack[:5]))
    require(isinstance(sd_extend_um, (int, float)) and 0 <= sd_extend_um <= 100 and _on_grid(k, sd_extend_um),
            "sd_extend_um", sd_extend_um, f"0..100 µm on the {k.grid_um} µm grid")


def _strap(k: Kit, cell: kdb.Cell, xs: list[tuple[float, float]], edge: float, out: int,
           clear: float, grow_to: list[tuple[float, float]] = ()) -> kdb.DBox:
    """Poly strap + Cont row + Metal1 strap over the gates `xs` (x ranges), on one side of the diffusion.

    edge: y of the diffusion edge; out: +1 above, -1 below; clear: how far Metal1 already reaches
    beyond the edge on that side (S/D stripes). grow_to: extra x ranges the Metal1 strap must cover
    (dummy columns). Returns the Metal1 strap box.
    """
    ly = cell.layout()
    cs, ce = k.rule("contact.size"), k.rule("contact.enc_poly")
    hm = max(cs + 2 * k.rule("met1.enc_contact_end"),              # M1.c1 endcap on every side
             k.rule("via1.size") + 2 * k.rule("via1.enc_below"))    # a caller's Via1 fits on it
    pad = (hm - cs) / 2
    # distance of the Metal1 strap from the diffusion edge: M1.b to the stripes, Cnt.e (Cont on
    # GatPoly to Activ) and Gat.d (GatPoly strap to Activ)
    d0 = k.snap_up(max(clear + k.rule("met1.space"), k.rule("contact.poly_space_diff") - pad,
                       k.rule("poly.space_diff") + ce - pad))
    dc0, dc1 = d0 + pad, d0 + pad + cs                      # contact row
    dp0, dp1 = dc0 - ce, dc1 + ce                           # poly strap (Cnt.d enclosure)

    def y(a: float, b: float) -> tuple[float, float]:
        return (edge + a, edge + b) if out > 0 else (edge - b, edge - a)

    x0, x1 = min(a for a, _ in xs), max(b for _, b in xs)
    wmin = cs + 2 * ce
    if x1 - x0 < wmin:                                      # one narrow gate: widen for one Cont
        c = (x0 + x1) / 2
        x0, x1 = k.snap(c - wmin / 2), k.snap_up(c + wmin / 2)
    poly = k.layer(ly, "poly")
    ya, yb = y(0, dp1)
    for a, b in xs:                                         # gate fingers run into the strap
        cell.shapes(poly).insert(kdb.DBox(a, ya, b, yb))
    pa, pb = y(dp0, dp1)
    cell.shapes(poly).insert(kdb.DBox(x0, pa, x1, pb))
    cy0, cy1 = y(dc0, dc1)
    n = cut_array(k, cell, "contact", kdb.DBox(x0 + ce, cy0, x1 - ce, cy1))
    assert n >= 1
    mx0, mx1 = x0 + ce - k.rule("met1.enc_contact_end"), x1 - ce + k.rule("met1.enc_contact_end")
    for a, b in grow_to:
        mx0, mx1 = min(mx0, a), max(mx1, b)
    need = k.rule("met1.area") / hm                         # M1.d minimum area
    if mx1 - mx0 < need:
        c = (mx0 + mx1) / 2
        mx0, mx1 = k.snap(c - need / 2), k.snap_up(c + need / 2)
    my0, my1 = y(d0, d0 + hm)
    box = kdb.DBox(mx0, my0, mx1, my1)
    cell.shapes(k.layer(ly, "met1")).insert(box)
    return box


def mos(k: Kit, kind: str, w_um: float, l_um: float, nf: int = 1, gate: str = "top",
        sd_metal: str = "met1", dummies: int = 0, sd_extend_um: float = 0.0,
        name: str | None = None, layout: kdb.Layout | None = None) -> Device:
    """An sg13_lv_nmos / sg13_lv_pmos from the SG13_dev PCell with straps (see module doc)."""
    _check_mos(k, kind, w_um, l_um, nf, gate, sd_metal, dummies, sd_extend_um)
    ly = layout if layout is not None else k.new_layout()
    ng = nf + 2 * dummies
    pc = pcell(ly, kind, {"w": round(w_um * ng, 6), "l": l_um, "ng": ng})
    top = ly.create_cell(_name(kind, name, ly))
    top.insert(kdb.DCellInstArray(pc.cell_index(), kdb.DTrans()))

    cols = _boxes(pc, k.layer(ly, "met1"))                  # ng+1 S/D fingers
    gates = _boxes(pc, k.layer(ly, "poly"))                 # ng gate fingers
    diff = kdb.Region(pc.begin_shapes_rec(k.layer(ly, "diff"))).bbox().to_dtype(ly.dbu)
    assert len(cols) == ng + 1 and len(gates) == ng, (len(cols), len(gates), ng)
    w_top = diff.top

    # S/D stripes: one Via1 with endcap enclosure fits across (V1.a + 2*V1.c1)
    sw = max(cols[0].width(), k.rule("via1.size") + 2 * k.rule("via1.enc_below"))
    met1 = k.layer(ly, "met1")
    stripes = []
    for c in cols:
        cx = c.center().x
        b = kdb.DBox(k.snap(cx - sw / 2), -sd_extend_um, k.snap(cx - sw / 2) + sw, w_top)
        if sd_metal != "met1":
            b = via_stack(k, top, b, "met1", sd_metal)
        else:
            top.shapes(met1).insert(b)
        stripes.append(b)
    reach_top = max(s.top for s in stripes) - w_top
    reach_bot = -min(s.bottom for s in stripes)

    real = [(g.left, g.right) for g in gates[dummies:ng - dummies]]
    ports: dict[str, list[Port]] = {"s": [], "d": [], "g": [], "dummy": []}
    for i, s in enumerate(stripes[dummies:ng - dummies + 1]):
        ports["sd"[i % 2]].append(Port("s" if i % 2 == 0 else "d", sd_metal, s))
    sides = {"top": [(w_top, +1, reach_top)], "bottom": [(0.0, -1, reach_bot)],
             "both": [(w_top, +1, reach_top), (0.0, -1, reach_bot)]}[gate]
    for edge, out, clear in sides:
        ports["g"].append(Port("g", "met1", _strap(k, top, real, edge, out, clear)))

    spice = [f"M1 {{d}} {{g}} {{s}} {{b}} {k.model(kind)} w={_u(w_um * nf)} l={_u(l_um)} ng={nf} m=1"]
    if dummies:
        edge, out, clear = sides[0]
        groups = [(gates[:dummies], stripes[:dummies]), (gates[ng - dummies:], stripes[ng - dummies + 1:])]
        for gs, ss in groups:
            # the dummy columns' stripes reach out to the dummy gates' own strap
            m = _strap(k, top, [(g.left, g.right) for g in gs], edge, out, clear,
                       grow_to=[(s.left, s.right) for s in ss])
            for s in ss:
                ext = kdb.DBox(s.left, min(s.bottom, m.bottom), s.right, max(s.top, m.top))
                top.shapes(met1).insert(ext)
                ports["dummy"].append(Port("b", "met1", ext))
        # one line per dummy finger: its inner diffusion is the end S/D net, the rest is bulk
        end_r = "s" if nf % 2 == 0 else "d"
        n = 1
        for side, inner in (("l", "s"), ("r", end_r)):
            for j in range(dummies):
                a = f"{{{inner}}}" if j == dummies - 1 else "{b}"
                spice.append(f"MD{n} {a} {{b}} {{b}} {{b}} {k.model(kind)} w={_u(w_um)} l={_u(l_um)} ng=1 m=1")
                n += 1
    bbox = top.dbbox()
    return Device(top, ports, spice, dict(kind=kind, w_um=w_um, l_um=l_um, nf=nf, dummies=dummies,
                                          gate=gate, sd_extend_um=sd_extend_um,
                                          bbox=(bbox.left, bbox.bottom, bbox.right, bbox.top)))


def _u(v: float) -> str:
    return f"{round(v, 6):g}u"


def mim(k: Kit, w_um: float, l_um: float, name: str | None = None, layout: kdb.Layout | None = None) -> Device:
    """cap_cmim from the SG13_dev PCell: MIM on Metal5 (bottom plate), TopMetal1 top plate via Vmim."""
    wmin = k.rule("mim.width")
    amin, amax = k.rule("mim.area_min"), k.rule("mim.area_max")
    for p, v in (("w", w_um), ("l", l_um)):
        require(isinstance(v, (int, float)) and wmin <= v <= amax / wmin and _on_grid(k, v),
                p, v, f"{wmin}..{amax / wmin:g} µm on the {k.grid_um} µm grid (MIM.a)")
    require(amin <= w_um * l_um <= amax, "w*l", round(w_um * l_um, 4), f"{amin}..{amax} µm² (MIM.f/MIM.g)")
    ly = layout if layout is not None else k.new_layout()
    pc = pcell(ly, "cmim", {"w": w_um, "l": l_um})
    top = ly.create_cell(_name("cmim", name, ly))
    top.insert(kdb.DCellInstArray(pc.cell_index(), kdb.DTrans()))
    tm1 = _boxes(pc, k.layer(ly, "topmet1"))
    m5 = _boxes(pc, k.layer(ly, "met5"))
    assert len(tm1) == 1 and len(m5) == 1
    ports = {"top": [Port("top", "topmet1", tm1[0])], "bot": [Port("bot", "met5", m5[0])]}
    spice = [f"C1 {{top}} {{bot}} {k.model('mim')} w={_u(w_um)} l={_u(l_um)} m=1"]
    bb = top.dbbox()
    return Device(top, ports, spice, dict(w_um=w_um, l_um=l_um, bbox=(bb.left, bb.bottom, bb.right, bb.top)))


def ring_clearance(k: Kit, width_um: float) -> float:
    """Gap between the devices' bbox and the ring's diffusion.

    Act.b (diffusion), M1.b / M1.e (a ring Metal1 wider than M1.e's width needs the wide space),
    pSD.j + pSD.c1 (the p-ring's pSD, which overhangs its diffusion, to an NFET gate), Cnt.g1.
    """
    m1 = k.rule("met1.wide_space") if width_um > k.rule("met1.wide_width") else k.rule("met1.space")
    return k.snap_up(max(k.rule("diff.space"), m1,
                         k.rule("psd.space_ngate") + k.rule("psd.enc_pdiff_pwell"),
                         k.rule("contact.psd_space")))


def tap_ring(k: Kit, kind: str, inner: kdb.DBox, width_um: float | None = None,
             cell: kdb.Cell | None = None) -> tuple[dict[str, list[Port]], list[str]]:
    """A closed tap ring around `inner` (the devices' bbox, µm): Activ + implant + Cont + Metal1.

    kind 'p': p+ (pSD) substrate tie for nmos bodies; 'n': n+ tie whose NWell covers the ring and
    the whole interior (pmos bodies). A plain ring is a 'short' tie for the kit's LVS (it extracts
    ptap1/ntap1 devices only where the Substrate layer and a 'sub!'/'well' TEXT mark them), so the
    schematic gets no line for it: spice_lines is empty.
    """
    require(kind in ("p", "n"), "ring", kind, "p, n")
    require(cell is not None, "cell", cell, "a klayout Cell to draw into")
    cs, ce = k.rule("contact.size"), k.rule("contact.enc_diff")
    wmin = cs + 2 * ce                                     # one Cont with Cnt.c on both sides
    w = wmin if width_um is None else width_um
    require(isinstance(w, (int, float)) and wmin <= w <= 20 and _on_grid(k, w),
            "width", w, f"{wmin:g}..20 µm on the {k.grid_um} µm grid")
    ly = cell.layout()
    g = ring_clearance(k, w)
    ib = kdb.DBox(k.snap(inner.left - g), k.snap(inner.bottom - g), k.snap_up(inner.right + g), k.snap_up(inner.top + g))
    ob = ib.enlarged(w, w)
    ring = kdb.Region(ob.to_itype(ly.dbu)) - kdb.Region(ib.to_itype(ly.dbu))
    cell.shapes(k.layer(ly, "diff")).insert(ring)
    cell.shapes(k.layer(ly, "met1")).insert(ring)
    if kind == "p":
        e = k.rule("psd.enc_pdiff_pwell")                  # pSD.c1
        cell.shapes(k.layer(ly, "psd")).insert(
            kdb.Region(ob.enlarged(e, e).to_itype(ly.dbu)) - kdb.Region(ib.enlarged(-e, -e).to_itype(ly.dbu)))
    else:
        e = k.rule("nwell.enc_ntap")                       # NW.e
        cell.shapes(k.layer(ly, "nwell")).insert(ob.enlarged(e, e))
    # one Cont row per side; the side rows stop a Cont space short of the corner rows
    sp = k.rule("contact.space")
    rows = [kdb.DBox(ob.left + ce, ob.bottom + ce, ob.right - ce, ib.bottom - ce),
            kdb.DBox(ob.left + ce, ib.top + ce, ob.right - ce, ob.top - ce),
            kdb.DBox(ob.left + ce, ib.bottom - ce + sp, ib.left - ce, ib.top + ce - sp),
            kdb.DBox(ib.right + ce, ib.bottom - ce + sp, ob.right - ce, ib.top + ce - sp)]
    for r in rows:
        if r.height() >= cs - 1e-6 and r.width() >= cs - 1e-6:
            _cut_rows(k, cell, r)
    b = "b"
    ports = {"b": [Port(b, "met1", kdb.DBox(ob.left, ob.bottom, ob.right, ib.bottom)),
                   Port(b, "met1", kdb.DBox(ob.left, ib.top, ob.right, ob.top)),
                   Port(b, "met1", kdb.DBox(ob.left, ib.bottom, ib.left, ib.top)),
                   Port(b, "met1", kdb.DBox(ib.right, ib.bottom, ob.right, ib.top))]}
    return ports, []


def _cut_rows(k: Kit, cell: kdb.Cell, box: kdb.DBox) -> None:
    """Cont array in `box`; wide rings would form > 4x4 arrays, which need Cnt.b1 in one direction,
    so rows are drawn one by one at the Cnt.b1 pitch when more than 4 fit."""
    cs, sp, sp1 = k.rule("contact.size"), k.rule("contact.space"), k.rule("contact.space_array")
    nx = math.floor((box.width() + sp + 1e-9) / (cs + sp))
    ny = math.floor((box.height() + sp + 1e-9) / (cs + sp))
    if nx <= 4 or ny <= 4:
        cut_array(k, cell, "contact", box)
        return
    horiz = box.width() >= box.height()
    n = math.floor(((box.height() if horiz else box.width()) + sp1 + 1e-9) / (cs + sp1))
    span = n * cs + (n - 1) * sp1
    c0 = (box.center().y if horiz else box.center().x) - span / 2
    for i in range(n):
        a = k.snap(c0 + i * (cs + sp1))
        sub = kdb.DBox(box.left, a, box.right, a + cs) if horiz else kdb.DBox(a, box.bottom, a + cs, box.top)
        cut_array(k, cell, "contact", sub)


def diode_min(k: Kit) -> tuple[float, float]:
    """(w, l) in µm of the smallest antenna diode, a square: one Cont with Cnt.c inside the Activ, Act.a and
    Act.d, and an area strictly above Ant.g (the antenna deck counts a net as protected only when its
    contacted diffusion is more than Ant.g). The kit's dantenna PCell clamps at 0.48 µm (dantenna_minW), a
    PCell default that no DRC or LVS rule holds; the model scales with area and perimeter."""
    s = k.snap_up(max(k.rule("contact.size") + 2 * k.rule("contact.enc_diff"), k.rule("diff.width"),
                      k.rule("diff.area") ** 0.5, k.rule("diode.area_min") ** 0.5))
    while round(s / k.dbu) ** 2 <= round(k.rule("diode.area_min") / k.dbu ** 2):   # dbu, as the deck measures
        s = round(s + k.grid_um, 6)
    return s, s


def diode(k: Kit, w_um: float | None = None, l_um: float | None = None, name: str | None = None,
          layout: kdb.Layout | None = None) -> Device:
    """dantenna drawn from layers: n+ Activ (no pSD, no NWell) under Recog.diode in the p-substrate, for antenna
    protection. Anode = substrate (no port: the caller's p-tap ring ties it), cathode 'c' = Metal1 over the Cont
    array. Default size: the `diode_min` square. The caller keeps pSD (pSD.d) and NWell (NW.d) away."""
    wmin, lmin = diode_min(k)
    w_um = wmin if w_um is None else w_um
    l_um = lmin if l_um is None else l_um
    # in database units, as the deck measures it (0.4 x 0.4 is 0.16000000000000003 in floats, exactly 0.16 there)
    dbu = k.dbu
    require(isinstance(w_um, (int, float)) and isinstance(l_um, (int, float))
            and round(w_um / dbu) * round(l_um / dbu) > round(k.rule("diode.area_min") / dbu ** 2),
            "w*l", (w_um, l_um), f"> {k.rule('diode.area_min')} µm² ({k.rule_id('diode.area_min')})")
    for p, v in (("w", w_um), ("l", l_um)):
        require(k.rule("contact.size") + 2 * k.rule("contact.enc_diff") - 1e-9 <= v <= 100 and _on_grid(k, v), p, v,
                f"{k.rule('contact.size') + 2 * k.rule('contact.enc_diff'):g}..100 µm on the {k.grid_um} µm grid (Cnt.a + 2 x Cnt.c)")
    ly = layout if layout is not None else k.new_layout()
    top = ly.create_cell(_name("dantenna", name, ly))
    act = kdb.DBox(0, 0, w_um, l_um)
    top.shapes(k.layer(ly, "diff")).insert(act)
    e = k.rule("diode.id_enc_diff")
    top.shapes(k.layer(ly, "diode_id")).insert(act.enlarged(e, e))
    ce = k.rule("contact.enc_diff")                              # Cnt.c
    inner = act.enlarged(-ce, -ce)
    cut_array(k, top, "contact", inner)
    cuts = kdb.Region(top.begin_shapes_rec(k.layer(ly, "contact"))).bbox().to_dtype(ly.dbu)
    m1 = cuts.enlarged(k.rule("met1.enc_contact"), k.rule("met1.enc_contact_end"))   # M1.c sideways, M1.c1 ends
    need = k.rule("met1.area") / m1.width()                      # M1.d
    if m1.height() < need:
        c = m1.center().y
        m1 = kdb.DBox(m1.left, k.snap(c - need / 2), m1.right, k.snap_up(c + need / 2))
    top.shapes(k.layer(ly, "met1")).insert(m1)
    spice = [f"D1 {{a}} {{c}} {k.model('diode')} {_diode_params(w_um, l_um)} m=1"]
    bb = top.dbbox()
    return Device(top, {"c": [Port("c", "met1", m1)]}, spice,
                  dict(w_um=w_um, l_um=l_um, bbox=(bb.left, bb.bottom, bb.right, bb.top)))


def _diode_params(w_um: float, l_um: float) -> str:
    """The kit's CDL form (libs.ref/sg13g2_io/cdl: `dantenna m=1 w=480n l=480n a=230.4f p=1.92u`); run_lvs.py
    compares A and P (1 %)."""
    return f"w={_u(w_um)} l={_u(l_um)} a={round(w_um * l_um, 6):g}p p={_u(2 * (w_um + l_um))}"
