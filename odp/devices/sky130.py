"""SKY130 devices drawn by us in klayout.db: nfet_01v8, pfet_01v8, cap_mim_m3_1 and tap guard rings.

Every dimension comes from `k.rule(...)`; comments name the rule that sets it. Coordinates in µm;
a MOS cell has its origin at the lower-left corner of the diffusion.

MOS stack per S/D column: diff -> licon (contact) -> li stripe -> mcon -> met1 stripe.
Gate: poly fingers joined by a poly bar above (and/or below) the diffusion -> licon inside npc -> li bar
-> mcon -> met1 bar. Dummy fingers (tied to bulk) get their own poly/li/met1 bar, always on top, joined
in met1 to the bulk diffusion columns outside them.
"""
from __future__ import annotations

import itertools

import klayout.db as kdb

from odp.devices.base import Device, Port
from odp.devices.via import cut_array
from odp.errors import require
from odp.kit.base import Kit

_ids = itertools.count(1)


def _uniq(layout: kdb.Layout, base: str) -> str:
    name = base
    while layout.has_cell(name):
        name = f"{base}_{next(_ids)}"
    return name


def _box(cell: kdb.Cell, k: Kit, layer: str, b: kdb.DBox) -> kdb.DBox:
    cell.shapes(k.layer(cell.layout(), layer)).insert(b)
    return b



def _fmt(x: float) -> str:
    return f"{round(x, 6):g}"


# ------------------------------------------------------------------------------------------- MOS
def _check_mos(k: Kit, kind, w_um, l_um, nf, gate, sd_metal, dummies, sd_extend_um):
    require(kind in ("nmos", "pmos"), "kind", kind, "nmos, pmos")
    wmin, lmin = k.rule("mos.w_min"), k.rule("mos.l_min")
    # difftap.2: transistor width >= 0.42; poly.1a: gate length >= 0.15
    require(isinstance(w_um, (int, float)) and w_um >= wmin - 1e-9 and w_um <= 100,
            "w_um", w_um, f"{wmin} .. 100 µm per finger ({k.rule_id('mos.w_min')})")
    require(isinstance(l_um, (int, float)) and l_um >= lmin - 1e-9 and l_um <= 20,
            "l_um", l_um, f"{lmin} .. 20 µm ({k.rule_id('poly.width')})")
    for p, v in (("w_um", w_um), ("l_um", l_um)):
        require(abs(v / k.grid_um - round(v / k.grid_um)) < 1e-6, p, v, f"a multiple of the {k.grid_um} µm grid")
    require(isinstance(nf, int) and 1 <= nf <= 64, "nf", nf, "integer 1 .. 64")
    require(gate in ("top", "bottom", "both"), "gate", gate, "top, bottom, both")
    require(sd_metal == "met1", "sd_metal", sd_metal, "met1")
    require(isinstance(dummies, int) and 0 <= dummies <= 4, "dummies", dummies, "integer 0 .. 4")
    require(sd_extend_um >= 0 and (sd_extend_um == 0 or gate == "top"), "sd_extend_um", sd_extend_um,
            ">= 0, and 0 unless gate='top' (a bottom gate strap would cross the extended S/D stripes)")


def mos(k: Kit, kind: str, w_um: float, l_um: float, nf: int = 1, gate: str = "top", sd_metal: str = "met1",
        dummies: int = 0, sd_extend_um: float = 0.0, name: str | None = None,
        layout: kdb.Layout | None = None) -> Device:
    """A sky130_fd_pr__{n,p}fet_01v8 with `nf` fingers of width `w_um` (see module doc and odp/devices contract)."""
    _check_mos(k, kind, w_um, l_um, nf, gate, sd_metal, dummies, sd_extend_um)
    ly = layout or k.new_layout()
    cell = ly.create_cell(_uniq(ly, name or f"{kind}_w{_fmt(w_um)}_l{_fmt(l_um)}_nf{nf}_d{dummies}".replace(".", "p")))
    W, L, n = w_um, l_um, nf + 2 * dummies
    cs, gsp = k.rule("contact.size"), k.rule("contact.space_gate")
    e_end = k.rule("contact.enc_diff_end")           # licon.5c: diff beyond contact in one direction
    mc_enc = k.rule("mcon.enc_above")                # met1.5 (vertical), met1.4 0.03 sideways
    m1_side = k.rule("met1.enc_mcon")                # met1.4: met1 around mcon on every side
    s_in = cs + 2 * gsp                              # licon.11 on both sides of the contact
    s_out = max(gsp + cs + e_end, k.rule("diff.ext_poly"))   # poly.7 and licon.5c at the outer ends

    # how far a gate bar's poly / li / met1 reach beyond a finger edge, so two bars (dummy vs. real)
    # keep poly.2 / li.3 / met1.2 spacing across the column between them
    ov_poly = max(0.0, cs / 2 + k.rule("contact.enc_poly") - L / 2)
    ov_li = max(0.0, cs / 2 + k.rule("li.enc_contact_end") - L / 2)
    ov_m1 = ov_li                                    # the met1 bar has the li bar's length
    s_sep = k.snap_up(max(s_in, k.rule("poly.space") + 2 * ov_poly, k.rule("li.space") + 2 * ov_li,
                          k.rule("met1.space") + 2 * ov_m1))

    # x of each finger's left edge and each column's [x0, x1]
    cols, fx = [], []
    x = 0.0
    for j in range(n + 1):
        if j == 0 or j == n:
            wcol = s_out
        elif dummies and (j == dummies or j == n - dummies):
            wcol = s_sep
        else:
            wcol = s_in
        cols.append((x, x + wcol))
        x += wcol
        if j < n:
            fx.append(x)
            x += L
    x_end = cols[-1][1]
    dif = _box(cell, k, "diff", kdb.DBox(0, 0, x_end, W))

    # contact column per S/D column: licon.11 from the gate(s), licon.5c top/bottom
    def col_contact_x(j):
        a, b = cols[j]
        if j == 0:
            return b - gsp - cs
        if j == n:
            return a + gsp
        return k.snap((a + b - cs) / 2)

    m1_cols = []
    for j in range(n + 1):
        cx = col_contact_x(j)
        cut_array(k, cell, "contact", kdb.DBox(cx, e_end, cx + cs, W - e_end))
        # li.5: li beyond the contact by 0.08 in one direction (vertical); li.6 area via full height
        _box(cell, k, "li", kdb.DBox(cx, min(0.0, e_end - k.rule("li.enc_contact_end")),
                                          cx + cs, max(W, W - e_end + k.rule("li.enc_contact_end"))))
        cut_array(k, cell, "mcon", kdb.DBox(cx, mc_enc, cx + cs, W - mc_enc))
        real_col = dummies <= j <= dummies + nf
        m1 = kdb.DBox(cx - m1_side, -sd_extend_um if real_col else 0.0, cx + cs + m1_side, W)
        m1_cols.append(m1)

    # poly fingers and bars
    pe = k.rule("poly.ext_diff")                        # poly.8 end cap
    by = k.rule("contact.poly_space_pdiff")             # licon.9+psdm.5a (>= licon.14 for nmos)
    pc_enc, pc_end = k.rule("contact.enc_poly"), k.rule("contact.enc_poly_end")
    bar_h = cs + 2 * pc_end                             # licon.8a 0.08 vertically, licon.8 0.05 along the bar

    def outward(b: kdb.DBox, area: float, top: bool) -> kdb.DBox:
        """Grow a bar away from the diffusion until it meets a minimum-area rule."""
        h = k.snap_up(max(b.height(), area / b.width()))
        return kdb.DBox(b.left, b.bottom, b.right, b.bottom + h) if top else kdb.DBox(b.left, b.top - h, b.right, b.top)

    def bar(fingers: list[int], top: bool):
        """Poly bar over fingers + contacts + npc + li + mcon + met1; returns the met1 box."""
        c_y0 = W + by if top else -by - cs              # contact row y
        py0, py1 = c_y0 - pc_end, c_y0 + cs + pc_end
        cxs = [k.snap(fx[i] + L / 2 - cs / 2) for i in fingers]
        px0 = min(fx[fingers[0]], cxs[0] - pc_enc)
        px1 = max(fx[fingers[-1]] + L, cxs[-1] + cs + pc_enc)
        _box(cell, k, "poly", kdb.DBox(px0, py0, px1, py1))
        for i in fingers:                               # finger runs from the end cap into the bar
            y0, y1 = (-pe, py1) if top else (py0, W + pe)
            _box(cell, k, "poly", kdb.DBox(fx[i], y0, fx[i] + L, y1))
        for cx in cxs:
            _box(cell, k, "contact", kdb.DBox(cx, c_y0, cx + cs, c_y0 + cs))
        npc_e = k.rule("npc.enc_contact")
        # one npc per bar row (main and dummy bars share it): separate npc boxes would need npc.2
        row = npc_rows.setdefault(top, kdb.DBox())
        npc_rows[top] = row + kdb.DBox(cxs[0] - npc_e, c_y0 - npc_e, cxs[-1] + cs + npc_e, c_y0 + cs + npc_e)
        lx0, lx1 = cxs[0] - k.rule("li.enc_contact_end"), cxs[-1] + cs + k.rule("li.enc_contact_end")
        _box(cell, k, "li", outward(kdb.DBox(lx0, c_y0, lx1, c_y0 + cs), k.rule("li.area") + 1e-3, top))  # li.6
        mx0, mx1 = lx0, lx1
        cut_array(k, cell, "mcon", kdb.DBox(mx0 + mc_enc, c_y0, mx1 - mc_enc, c_y0 + cs))
        m1 = kdb.DBox(mx0, c_y0 - m1_side, mx1, c_y0 + cs + m1_side)
        return outward(m1, k.rule("met1.area") + 1e-3, top)    # met1.6

    npc_rows: dict[bool, kdb.DBox] = {}
    real = list(range(dummies, dummies + nf))
    g_ports = []
    for top in ((True,) if gate == "top" else (False,) if gate == "bottom" else (True, False)):
        g_ports.append(bar(real, top))
    dummy_m1 = []
    if dummies:
        for side in (range(0, dummies), range(n - dummies, n)):
            side = list(side)
            gm = bar(side, True)
            # join the dummy gate met1 bar with the bulk columns outside the real device (met1)
            bulk_cols = list(range(0, dummies)) if side[0] == 0 else list(range(n - dummies + 1, n + 1))
            x0 = min(gm.left, *(m1_cols[j].left for j in bulk_cols))
            x1 = max(gm.right, *(m1_cols[j].right for j in bulk_cols))
            gm = kdb.DBox(x0, gm.bottom, x1, gm.top)
            for j in bulk_cols:
                m1_cols[j] = kdb.DBox(m1_cols[j].left, m1_cols[j].bottom, m1_cols[j].right, gm.bottom)
            dummy_m1.append(gm)
    for b in npc_rows.values():
        _box(cell, k, "npc", b)
    for b in m1_cols + g_ports + dummy_m1:
        _box(cell, k, "met1", b)

    # implant (nsd.5a/psd.5a) around the diffusion; pmos nwell (difftap.8) at least nwell.1 wide
    ie = k.rule("implant.enc_diff")
    _box(cell, k, "nsd" if kind == "nmos" else "psd", dif.enlarged(ie, ie))
    if kind == "pmos":
        ne = k.rule("nwell.enc_pdiff")
        nw = dif.enlarged(ne, ne)
        grow = max(0.0, (k.rule("nwell.width") - nw.height()) / 2)
        _box(cell, k, "nwell", kdb.DBox(nw.left, k.snap(nw.bottom - grow) if grow else nw.bottom, nw.right,
                                        k.snap_up(nw.top + grow) if grow else nw.top))

    ports = {"s": [], "d": [], "g": [Port("g", "met1", b) for b in g_ports], "dummy": []}
    for j in range(dummies, dummies + nf + 1):
        t = "s" if (j - dummies) % 2 == 0 else "d"
        ports[t].append(Port(t, "met1", m1_cols[j]))
    for b in dummy_m1:
        ports["dummy"].append(Port("b", "met1", b))
    model = k.model(kind)
    spice = [f"XM1 {{d}} {{g}} {{s}} {{b}} {model} W={_fmt(W * nf)} L={_fmt(L)} nf={nf}"]
    # dummy fingers: gate and outer side on bulk; the inner-most one touches the device's end column
    for i in range(dummies):
        for side in ("l", "r"):
            if i == dummies - 1:
                inner = "{s}" if side == "l" or nf % 2 == 0 else "{d}"
            else:
                inner = "{b}"
            spice.append(f"XMD{side}{i} {inner} {{b}} {{b}} {{b}} {model} W={_fmt(W)} L={_fmt(L)} nf=1")
    bb = cell.dbbox()
    params = {"kind": kind, "w_um": W, "l_um": L, "nf": nf, "dummies": dummies, "gate": gate,
              "bbox": (bb.left, bb.bottom, bb.right, bb.top)}
    return Device(cell, ports, spice, params)


# ------------------------------------------------------------------------------------------- MIM
def mim(k: Kit, w_um: float, l_um: float, name: str | None = None, layout: kdb.Layout | None = None) -> Device:
    """sky130_fd_pr__cap_mim_m3_1: capm W x L on a met3 bottom plate; via3 array to a met4 top plate.

    Ports: 'top' = the met4 plate, 'bot' = a met3 tab below the plate, clear of capm by capm.8 so a
    caller can drop a via2 there.
    """
    wmin = k.rule("mim.width")
    for p, v in (("w_um", w_um), ("l_um", l_um)):
        require(isinstance(v, (int, float)) and wmin - 1e-9 <= v <= 100, p, v, f"{wmin} .. 100 µm (capm.1)")
        require(abs(v / k.grid_um - round(v / k.grid_um)) < 1e-6, p, v, f"a multiple of the {k.grid_um} µm grid")
    ly = layout or k.new_layout()
    cell = ly.create_cell(_uniq(ly, name or f"mim_w{_fmt(w_um)}_l{_fmt(l_um)}".replace(".", "p")))
    cap = _box(cell, k, "mim", kdb.DBox(0, 0, w_um, l_um))
    e3 = k.rule("mim.enc_by_met3")                              # capm.3
    tab = k.rule("via2.size") + 2 * max(k.rule("via2.enc_below"), k.rule("via2.enc_above"))
    gap = k.snap_up(max(e3, 0.14))                              # capm.8: via2 to capm 0.14
    m3 = kdb.DBox(-e3, -e3 - gap - tab, w_um + e3, l_um + e3)
    _box(cell, k, "met3", m3)
    bot = kdb.DBox(m3.left, m3.bottom, m3.right, m3.bottom + tab)
    m4 = _box(cell, k, "met4", cap)                              # m4.3: covers every via3 by >= 0.065
    cut_array(k, cell, "via3", cap.enlarged(-k.rule("mim.enc_via3"), -k.rule("mim.enc_via3")))  # capm.4
    spice = [f"XC1 {{top}} {{bot}} {k.model('mim')} W={_fmt(w_um)} L={_fmt(l_um)}"]
    bb = cell.dbbox()
    return Device(cell, {"top": [Port("top", "met4", m4)], "bot": [Port("bot", "met3", bot)]}, spice,
                        {"w_um": w_um, "l_um": l_um, "bbox": (bb.left, bb.bottom, bb.right, bb.top)})


# -------------------------------------------------------------------------------------- tap ring
def ring_clearance(k: Kit) -> float:
    """Gap between the enclosed devices' bbox and the ring's tap.

    The bbox already holds each device's implant (0.125 around its diff), so the tap needs:
    difftap.3 to that diff, li.3 / met1.2 to the device's li and met1, and room for the ring's own
    implant (nsd.5a/psd.5a) without overlapping the device's opposite implant.
    """
    return k.snap_up(max(k.rule("diff.space") - k.rule("implant.enc_diff"), k.rule("li.space"),
                         k.rule("met1.space"), k.rule("implant.enc_diff"), k.rule("poly.space_tap")))


def tap_ring(k: Kit, kind: str, inner: kdb.DBox, width_um: float | None = None,
             cell: kdb.Cell | None = None) -> tuple[dict, list[str]]:
    """A closed p-tap ('p', substrate) or n-tap ('n', with nwell over ring and interior) guard ring around `inner`."""
    require(kind in ("p", "n"), "ring", kind, "p, n")
    require(cell is not None, "cell", cell, "a klayout Cell to draw into")
    cs = k.rule("contact.size")
    tw_min = cs + 2 * k.rule("contact.enc_tap_end")              # licon.7 across the ring
    tw = k.snap_up(width_um if width_um is not None else tw_min)
    require(tw >= tw_min - 1e-9, "width_um", width_um, f">= {tw_min} µm (licon.1 + 2 x licon.7)")
    g = ring_clearance(k)
    ib = kdb.DBox(k.snap(inner.left - g), k.snap(inner.bottom - g), k.snap_up(inner.right + g), k.snap_up(inner.top + g))
    ob = ib.enlarged(tw, tw)
    ly = cell.layout()
    dbu = ly.dbu

    def ring(layer, o: kdb.DBox, i: kdb.DBox):
        r = kdb.Region(o.to_itype(dbu)) - kdb.Region(i.to_itype(dbu))
        cell.shapes(k.layer(ly, layer)).insert(r)

    for lay in ("tap", "li", "met1"):
        ring(lay, ob, ib)
    ie = k.rule("implant.enc_diff")
    ring("psd" if kind == "p" else "nsd", ob.enlarged(ie, ie), ib.enlarged(-ie, -ie))
    if kind == "n":
        ne = k.rule("nwell.enc_ntap")                           # difftap.10
        cell.shapes(k.layer(ly, "nwell")).insert(ob.enlarged(ne, ne))
    # contacts: full rows on bottom/top, columns on the sides between the corner squares
    e = (tw - cs) / 2
    for cut, sp in (("contact", k.rule("contact.space")), ("mcon", k.rule("mcon.space"))):
        me = k.rule("mcon.enc_above") if cut == "mcon" else k.rule("contact.enc_tap_end")
        for y in (ob.bottom, ib.top):
            cut_array(k, cell, cut, kdb.DBox(ob.left + me, y + e, ob.right - me, y + e + cs))
        for x in (ob.left, ib.right):
            cut_array(k, cell, cut, kdb.DBox(x + e, ib.bottom + sp, x + e + cs, ib.top - sp))
    sides = [kdb.DBox(ob.left, ob.bottom, ob.right, ib.bottom), kdb.DBox(ob.left, ib.top, ob.right, ob.top),
             kdb.DBox(ob.left, ob.bottom, ib.left, ob.top), kdb.DBox(ib.right, ob.bottom, ob.right, ob.top)]
    ports = {"b": [Port("b", "met1", s) for s in sides]}
    return ports, []


# ----------------------------------------------------------------------------------------- diode
def diode_min(k: Kit) -> tuple[float, float]:
    """Smallest diffusion (w along x, l along y, µm) of an antenna diode: one licon with licon.5a beside it
    and licon.5c above and below, at least difftap.1 wide, and at least diode.area_min of area."""
    cs = k.rule("contact.size")
    w = max(cs + 2 * k.rule("contact.enc_diff"), k.rule("diff.width"))
    l = max(cs + 2 * k.rule("contact.enc_diff_end"), k.rule("diff.width"))
    if w * l <= k.rule("diode.area_min"):
        l = k.snap_up(k.rule("diode.area_min") / w + k.grid_um)
    return k.snap_up(w), k.snap_up(l)


def diode(k: Kit, w_um: float | None = None, l_um: float | None = None, name: str | None = None,
          layout: kdb.Layout | None = None) -> Device:
    """sky130_fd_pr__diode_pw2nd_05v5: n+ diffusion (nsdm) in the p-substrate under areaid.diode, for antenna
    protection. Anode = substrate (no port: the caller's p-tap ring ties it), cathode 'c' = a met1 pad over one
    licon/li/mcon stack. Default w x l: `diode_min`. The caller keeps it out of any nwell (difftap.9)."""
    wmin, lmin = diode_min(k)
    w_um = wmin if w_um is None else w_um
    l_um = lmin if l_um is None else l_um
    for p, v, lo in (("w_um", w_um, wmin), ("l_um", l_um, lmin)):
        require(isinstance(v, (int, float)) and lo - 1e-9 <= v <= 100, p, v,
                f"{lo} .. 100 µm (one licon with licon.5a/5c; area > {k.rule('diode.area_min')} µm²)")
        require(abs(v / k.grid_um - round(v / k.grid_um)) < 1e-6, p, v, f"a multiple of the {k.grid_um} µm grid")
    ly = layout or k.new_layout()
    cell = ly.create_cell(_uniq(ly, name or f"diode_w{_fmt(w_um)}_l{_fmt(l_um)}".replace(".", "p")))
    dif = _box(cell, k, "diff", kdb.DBox(0, 0, w_um, l_um))
    ie = k.rule("implant.enc_diff")                                     # nsd.5a
    imp = dif.enlarged(ie, ie)
    grow = max(0.0, (k.rule("implant.width") - min(imp.width(), imp.height())) / 2)   # nsdm.2
    imp = kdb.DBox(k.snap(imp.left - grow), k.snap(imp.bottom - grow), k.snap_up(imp.right + grow), k.snap_up(imp.top + grow))
    _box(cell, k, "nsd", imp)
    _box(cell, k, "diode_id", imp)                                      # Magic: ndiode = diff & nsdm & areaid.diode
    cs = k.rule("contact.size")
    c = dif.center()
    cut = kdb.DBox(k.snap(c.x - cs / 2), k.snap(c.y - cs / 2), k.snap(c.x - cs / 2) + cs, k.snap(c.y - cs / 2) + cs)
    cut_array(k, cell, "contact", cut)
    le = k.rule("li.enc_contact_end")                                  # li.5, vertically
    li = cut.enlarged(0, le)
    li = kdb.DBox(li.left, li.bottom, li.right, k.snap_up(max(li.top, li.bottom + (k.rule("li.area") + 1e-3) / li.width())))  # li.6
    _box(cell, k, "li", li)
    cut_array(k, cell, "mcon", cut)
    m1 = cut.enlarged(k.rule("met1.enc_mcon"), k.rule("mcon.enc_above"))   # met1.4 sideways, met1.5 vertically
    m1 = kdb.DBox(m1.left, m1.bottom, m1.right,
                  k.snap_up(max(m1.top, m1.bottom + (k.rule("met1.area") + 1e-3) / m1.width())))  # met1.6
    _box(cell, k, "met1", m1)
    spice = [f"XD1 {{a}} {{c}} {k.model('diode')} {_diode_params(k, w_um, l_um)}"]
    bb = cell.dbbox()
    return Device(cell, {"c": [Port("c", "met1", m1)]}, spice,
                  {"w_um": w_um, "l_um": l_um, "bbox": (bb.left, bb.bottom, bb.right, bb.top)})


def _diode_params(k: Kit, w_um: float, l_um: float) -> str:
    """area/perim in the units Magic's extraction writes them (k.extra['diode_lvs_units']: µm² x 1e12 and
    µm x 1e6; the kit's xschem symbol has area=1e12 perim=4e6 for 1 x 1 µm); Netgen compares both with 2 %
    tolerance (sky130A_setup.tcl)."""
    u = k.extra["diode_lvs_units"]
    return f"area={w_um * l_um * u['area']:.6g} perim={2 * (w_um + l_um) * u['perim']:.6g}"
