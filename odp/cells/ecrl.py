"""ECRL gates as data: dual-rail pull-down networks, and the schematic generated from them.

An ECRL gate (Panda, *Investigating the Tolerance of Wirelessly Powered Charge-Recycling Logic to
Power-Clock Phase Difference Deviations*, §2.2.1 and Fig. 2.3; §3.1.2.1, Figs 3.8-3.16) is two cross-coupled
PMOS from the power clock `pc` to `out` / `outb`, and two NMOS pull-down networks to `vss`:
`pd_outb` conducts when the function F is true (pulls `outb` low, so `out` follows the clock) and
`pd_out` conducts when F is false. A network is a series/parallel tree over dual-rail literals
(`a` and its complement `ab`). `func` is the function written independently of the networks, so a
test can prove each pair of networks complementary for every input combination.

Nets of a gate: pc (power clock; also the PMOS body), vss (ground; NMOS body), inputs x/xb for each
input x in `inputs`, and out/outb.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

from odp.errors import OdpInputError

# A network: a literal 'a' / 'ab', or ('s', net, net, ...) for series, ('p', net, ...) for parallel.


@dataclass(frozen=True)
class Topology:
    name: str
    inputs: tuple[str, ...]
    func: object                 # callable(dict[str, bool]) -> bool, written independently of the networks
    pd_outb: object              # conducts when func is true
    pd_out: object               # conducts when func is false
    note: str = ""


def _s(*a):
    return ("s", *a)


def _p(*a):
    return ("p", *a)


GATES: dict[str, Topology] = {t.name: t for t in (
    Topology("buf", ("a",), lambda v: v["a"], "a", "ab", "Fig. 2.3 (buffer = inverter with rails swapped)"),
    Topology("and", ("a", "b"), lambda v: v["a"] and v["b"], _s("a", "b"), _p("ab", "bb"), "Fig. 3.9"),
    Topology("nand", ("a", "b"), lambda v: not (v["a"] and v["b"]), _p("ab", "bb"), _s("a", "b"),
             "AND with the output rails swapped"),
    Topology("xor", ("a", "b"), lambda v: v["a"] != v["b"],
             _p(_s("a", "bb"), _s("ab", "b")), _p(_s("a", "b"), _s("ab", "bb")), "Fig. 3.11"),
    # out = b when s else a
    Topology("mux", ("s", "a", "b"), lambda v: v["b"] if v["s"] else v["a"],
             _p(_s("sb", "a"), _s("s", "b")), _p(_s("sb", "ab"), _s("s", "bb")), "Fig. 3.12"),
    # mirror-adder carry: co = ab + c(a + b); majority is self-dual, so both sides share one topology
    Topology("carry", ("a", "b", "c"), lambda v: (v["a"] + v["b"] + v["c"]) >= 2,
             _p(_s("a", "b"), _s("c", _p("a", "b"))), _p(_s("ab", "bb"), _s("cb", _p("ab", "bb"))),
             "Fig. 3.15 (28-transistor mirror adder, carry half)"),
    # mirror-adder sum: s = abc + !co(a + b + c), co from the carry gate one phase earlier
    Topology("sum", ("a", "b", "c", "co"),
             lambda v: (v["a"] and v["b"] and v["c"]) or (not v["co"] and (v["a"] or v["b"] or v["c"])),
             _p(_s("a", "b", "c"), _s("cob", _p("a", "b", "c"))),
             _p(_s("ab", "bb", "cb"), _s("co", _p("ab", "bb", "cb"))),
             "Fig. 3.16 (mirror adder, sum half)"),
)}

NAMES = tuple(GATES)


def topology(name: str) -> Topology:
    if name not in GATES:
        raise OdpInputError("gate", name, ", ".join(NAMES))
    return GATES[name]


@dataclass(frozen=True)
class Size:
    """Finger widths (µm): wn every pull-down NMOS, wp each cross-coupled PMOS; l_um None = kit minimum."""
    wn_um: float
    wp_um: float
    l_um: float | None = None


# Defaults chosen by simulation (docs/cells.md, "Sizing"): sky130 0.84/0.84 had the least energy of the
# swept sizes at the same minimum clock peak. SG13G2, swept on the compact tile (sum, the three-high stack):
# 0.5/0.2 works down to 0.8 V at ss/-40 C (0.5/0.3: 0.9 V, no margin below S1) with the least schematic
# energy (2.04 fJ vs 3.52 fJ at 0.9 V) and extracted energy within 0.5 fJ of the best swept size.
DEFAULT_SIZE = {"sky130": Size(0.84, 0.84), "ihp-sg13g2": Size(0.5, 0.2)}


def size_for(k, size=None) -> Size:
    """Normalise `size` (None, a Size, a dict with wn_um/wp_um/l_um, or a (wn, wp) pair)."""
    d = DEFAULT_SIZE[k.name]
    if size is None:
        s = d
    elif isinstance(size, Size):
        s = size
    elif isinstance(size, dict):
        bad = set(size) - {"wn_um", "wp_um", "l_um"}
        if bad:
            raise OdpInputError("size", size, "keys wn_um, wp_um, l_um")
        s = Size(size.get("wn_um", d.wn_um), size.get("wp_um", d.wp_um), size.get("l_um"))
    elif isinstance(size, (tuple, list)) and len(size) == 2:
        s = Size(float(size[0]), float(size[1]))
    else:
        raise OdpInputError("size", size, "None, Size, {'wn_um','wp_um','l_um'} or (wn_um, wp_um)")
    lmin = k.rule("mos.l_min")
    wmin = k.rule("mos.w_min")
    l = lmin if s.l_um is None else s.l_um
    for p, v, lo in (("wn_um", s.wn_um, wmin), ("wp_um", s.wp_um, wmin), ("l_um", l, lmin)):
        if not isinstance(v, (int, float)) or v < lo - 1e-9 or v > 20 or abs(v / k.grid_um - round(v / k.grid_um)) > 1e-6:
            raise OdpInputError(p, v, f"{lo} .. 20 µm on the {k.grid_um} µm grid")
    return Size(s.wn_um, s.wp_um, l)


def pins(t: Topology) -> list[str]:
    return ["pc", "vss", *(n for x in t.inputs for n in (x, x + "b")), "out", "outb"]


# ----------------------------------------------------------------------------- networks
def conducts(net, v: dict[str, bool]) -> bool:
    """Does network `net` conduct for input values `v` (true rail of each input)?"""
    if isinstance(net, str):
        return (not v[net[:-1]]) if net.endswith("b") and net[:-1] in v else v[net]
    op, *kids = net
    r = [conducts(c, v) for c in kids]
    return all(r) if op == "s" else any(r)


def combos(t: Topology) -> list[dict[str, bool]]:
    return [dict(zip(t.inputs, bits)) for bits in itertools.product((False, True), repeat=len(t.inputs))]


@dataclass
class Mos:
    """One transistor of a gate: name, kind, drain, gate, source, bulk, width per finger (µm)."""
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    side: str = ""               # 'out' / 'outb' pull-down, or 'p' for the cross-coupled pair


def _expand(net, top: str, bot: str, side: str, size: Size, out: list[Mos], counter) -> None:
    if isinstance(net, str):
        out.append(Mos(f"N{next(counter)}", "nmos", top, net, bot, "vss", size.wn_um, size.l_um, side))
        return
    op, *kids = net
    if op == "p":
        for c in kids:
            _expand(c, top, bot, side, size, out, counter)
        return
    nodes = [top] + [f"{side}_x{next(counter)}" for _ in kids[:-1]] + [bot]
    for c, a, b in zip(kids, nodes, nodes[1:]):
        _expand(c, a, b, side, size, out, counter)


def devices(t: Topology, size: Size) -> list[Mos]:
    """Every transistor of gate `t`: the cross-coupled PMOS pair, then each pull-down network top-down."""
    out = [Mos("P1", "pmos", "out", "outb", "pc", "pc", size.wp_um, size.l_um, "p"),
           Mos("P2", "pmos", "outb", "out", "pc", "pc", size.wp_um, size.l_um, "p")]
    counter = itertools.count(1)
    _expand(t.pd_out, "out", "vss", "out", size, out, counter)
    _expand(t.pd_outb, "outb", "vss", "outb", size, out, counter)
    for i, d in enumerate(out[2:], 1):          # number the NMOS N1, N2, ... in drawing order
        d.name = f"N{i}"
    return out


def sim_lines(k, devs: list[Mos], nets: dict[str, str] | None = None) -> list[str]:
    """ngspice instance lines (kit model subcircuits) for `devs`, nets renamed by `nets`."""
    from odp.bench.ngspice import mos_line
    m = nets or {}
    return [mos_line(k, d.name, d.kind, m.get(d.d, d.d), m.get(d.g, d.g), m.get(d.s, d.s),
                     m.get(d.b, d.b), d.w_um, d.l_um) for d in devs]


def subckt_text(k, t: Topology, size: Size, name: str | None = None) -> str:
    """The gate as an ngspice subcircuit (simulation form) named ecrl_<gate>."""
    name = name or f"ecrl_{t.name}"
    return "\n".join([f".subckt {name} {' '.join(pins(t))}", *sim_lines(k, devices(t, size)), f".ends {name}", ""])


# ----------------------------------------------------------------------------- layout
@dataclass
class Gate:
    """A drawn gate: layout cell (with its layout), pins, LVS reference body, schematic for simulation."""
    name: str
    kit: str
    topology: Topology
    size: Size
    cell: object
    layout: object
    pins: list[str]
    lvs_body: list[str]
    ports: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)
    rings: list = field(default_factory=list)

    def lvs_spice(self) -> str:
        from odp.devices.base import subckt
        return subckt(self.cell.name, self.pins, self.lvs_body)

    def sim_spice(self, k) -> str:
        return subckt_text(k, self.topology, self.size, self.cell.name)

    def write(self, outdir) -> tuple:
        """<cell>.gds and <cell>.spice (LVS reference) into outdir."""
        from pathlib import Path
        outdir = Path(outdir)
        outdir.mkdir(parents=True, exist_ok=True)
        gds, sp = outdir / f"{self.cell.name}.gds", outdir / f"{self.cell.name}.spice"
        self.layout.write(str(gds))
        sp.write_text(f"* {self.cell.name}: odp ECRL {self.topology.name}, {self.size}\n" + self.lvs_spice())
        return gds, sp


_HEIGHT: dict = {}


def _rows(k, t: Topology, s: Size, ly, name: str):
    from odp.cells import tile
    devs = devices(t, s)
    # the NMOS row of every gate reserves as many S/D tracks as the gate that needs most
    slots = max(len(tile.bottom_nets([d for d in devices(g, s) if d.kind == "nmos"], "vss")) for g in GATES.values())
    n = tile.draw_row(k, ly, f"{name}_nrow", "nmos", [d for d in devs if d.kind == "nmos"], "vss",
                      slots=slots)
    p = tile.draw_row(k, ly, f"{name}_prow", "pmos", [d for d in devs if d.kind == "pmos"], "pc")
    return n, p


def tile_height(k, s: Size, tile_sizes=()) -> tuple[float, float]:
    """(NMOS ring height, PMOS ring height) of the tile: the tallest of every gate of this kit at size `s`
    and at each of `tile_sizes` (the other sizes drawn in the same block), so that all of them share one
    vss and one pc rail height."""
    key = (k.name, s, tuple(sorted(set(tile_sizes) - {s}, key=repr)))
    if key not in _HEIGHT:
        import klayout.db as kdb
        hn = hp = 0.0
        for size in (s, *key[2]):
            for t in GATES.values():
                ly = kdb.Layout()
                ly.dbu = k.dbu
                n, p = _rows(k, t, size, ly, "probe")
                hn = max(hn, n.ring.outer.height())
                hp = max(hp, p.ring.outer.height())
        _HEIGHT[key] = (hn, hp)
    return _HEIGHT[key]


def draw(k, name: str, size=None, cell_name: str | None = None,
         tile_sizes=()) -> Gate:
    """Layout + LVS reference of gate `name` on the fixed-height tile (see odp.cells.tile).

    tile_sizes: the other sizes a block places beside this gate in one row; the tile is made tall enough
    for all of them, so every gate's vss and pc rails lie at the same height (a gate of a larger size
    would otherwise put its rails, and its own metal, where a row rail drawn for the others runs)."""
    import klayout.db as kdb
    from odp.cells import tile
    from odp.devices.pins import add_pin
    from odp.devices.via import via_stack

    t = topology(name)
    s = size_for(k, size)
    ly = k.new_layout()
    cname = cell_name or f"ecrl_{name}"
    top = ly.create_cell(cname)
    nrow, prow = _rows(k, t, s, ly, cname)
    hn, hp = tile_height(k, s, tuple(size_for(k, z) for z in tile_sizes))
    m = tile.edge_margin(k)
    # vertical placement: the p-ring's bottom side (the vss rail) is centred on y=0, so a row mirrored
    # about y=0 lays its ring exactly onto this one (contacts coincide instead of violating their spacing);
    # the n-ring sits a fixed gap above the tallest NMOS ring of the kit
    gap = k.snap_up(2 * m)                              # >= nwell space to the p-ring (nwell.2a / NW.b)
    yb = -k.snap((nrow.ring.hole.bottom - nrow.ring.outer.bottom) / 2)
    y_n = yb - nrow.ring.outer.bottom
    pc_top = yb + hn + gap + hp
    y_p = pc_top - prow.ring.outer.top      # the PMOS ring's top side is the pc rail: at the tile's height
    # horizontal: the NMOS row starts at the left margin (input pins); the PMOS row is right-aligned with it,
    # next to the out/outb verticals, so its out/outb tracks stay short
    x_n = m - nrow.cell.dbbox().left
    x_p = k.snap(max(m - prow.cell.dbbox().left, x_n + nrow.cell.dbbox().right - prow.cell.dbbox().right))
    top.insert(kdb.DCellInstArray(nrow.cell.cell_index(), kdb.DTrans(x_n, y_n)))
    top.insert(kdb.DCellInstArray(prow.cell.cell_index(), kdb.DTrans(x_p, y_p)))
    chans = {}
    for row, dx, dy, tag in ((nrow, x_n, y_n, "n"), (prow, x_p, y_p, "p")):
        for side, tracks in (("bot", row.bottom), ("top", row.top)):
            for net, b in tracks.items():
                chans.setdefault(net, []).append(b.moved(dx, dy))
    right = max(x_n + nrow.cell.dbbox().right, x_p + prow.cell.dbbox().right)
    vw, vp = tile.vert_width(k), tile.vert_pitch(k)
    xv = k.snap_up(right + k.rule("met3.space"))
    m2, m3 = k.layer(ly, "met2"), k.layer(ly, "met3")
    ports: dict = {}
    joined = [n for n in ("out", "outb") if len(chans.get(n, [])) > 1]
    y_lo, y_hi = 0.0, pc_top
    # out and outb verticals two pitches apart: coupling between the two rails of the latch is the costliest C
    for i, net in enumerate(joined):
        x0 = xv + 2 * i * vp
        bs = chans[net]
        for b in bs:
            top.shapes(m2).insert(kdb.DBox(b.left, b.bottom, x0 + vw, b.top))
            via_stack(k, top, kdb.DBox(x0, b.bottom, x0 + vw, b.top), "met2", "met3")
        v = kdb.DBox(x0, min(b.bottom for b in bs), x0 + vw, max(b.top for b in bs))
        top.shapes(m3).insert(v)
        ports[net] = [v]
    # cell width: on a grid of one met2 track pitch, so cells placed side by side keep the pin grid
    xp = tile.track_pitch(k)
    width = round(xp * math.ceil((xv + (2 * len(joined) - 1) * vp - k.rule("met3.space") + m) / xp - 1e-9), 6)
    # rails: the rings' bottom (vss) and top (pc) sides widened to the cell width
    rn = nrow.ring.outer.moved(x_n, y_n)
    hn_ = nrow.ring.hole.moved(x_n, y_n)
    rp = prow.ring.outer.moved(x_p, y_p)
    hp_ = prow.ring.hole.moved(x_p, y_p)
    m1 = k.layer(ly, "met1")
    vss = kdb.DBox(0, rn.bottom, width, hn_.bottom)
    pc = kdb.DBox(0, hp_.top, width, rp.top)
    top.shapes(m1).insert(vss)
    top.shapes(m1).insert(pc)
    ports["vss"], ports["pc"] = [vss], [pc]
    pin_w = tile.track_width(k)
    for x in t.inputs:
        for net in (x, x + "b"):
            b = chans[net][0]
            ports[net] = [kdb.DBox(b.left, b.bottom, b.left + pin_w, b.top)]
    layer_of = {"vss": "met1", "pc": "met1", "out": "met3", "outb": "met3"}
    for net, bs in ports.items():
        b = bs[0]
        if net in ("out", "outb"):
            b = kdb.DBox(b.left, b.center().y - vw / 2, b.right, b.center().y + vw / 2)
        elif net in ("vss", "pc"):
            b = kdb.DBox(m, b.bottom, m + b.height(), b.top)
        add_pin(k, top, net, layer_of.get(net, "met2"), b)
    height = k.snap_up(pc_top + k.rule("nwell.enc_ntap") + k.rule("nwell.space") / 2)
    top.shapes(k.layer(ly, "prbound")).insert(kdb.DBox(0, 0, width, height))
    from odp.primitives.guard_ring import GuardRing
    rings = [GuardRing(k.name, "p", rn, hn_, "vss"), GuardRing(k.name, "n", rp, hp_, "pc")]
    return Gate(name, k.name, t, s, top, ly, pins(t), nrow.spice + prow.spice, ports,
                {"width_um": width, "height_um": height, "size": s}, rings)
