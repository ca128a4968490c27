"""Layout of the LC power-clock generator (issue 6) from a `pcgen.Design`, on either kit.

One phase = parts from our primitives, placed in rows and wired by odp.route on M1..M3:
  * the main switch SW and its cross-coupled 2N partner XC as ONE matched row of equal NMOS units
    (SW = n units, XC = 1 unit, XC in the middle: common centroid) in a p-tap guard ring;
  * the odd inverter chain: each stage an NMOS row in a p-ring and a PMOS row in an n-ring;
  * the binary trim switches as one row of equal units (bit b = 2^b units, MSB on every other unit,
    ruler order, so every bit is centred on the row) in a p-ring, and beside it one antenna diode per trim
    gate in a p-ring of its own (the gates are driven only from block pins: docs/pcgen.md, "Antenna
    protection of the trim gates");
  * the fixed balance MIM and the trim MIMs (bit b = one square MIM of 2^b unit C), each brought
    down to M3 beside the plate.
The four phases are the same routed cell placed 2 x 2 and joined by a second routing pass (pins
pc1..pc4, tb1..tb4, vdd, vss, dN_b = `pcgen.subckt_lines` pin names).

Design numbers that layout must honour are made legal in ONE place, `legal_design` (see its doc).
"""
from __future__ import annotations

import sys

from dataclasses import dataclass, field

import klayout.db as kdb

from odp.blocks import pcgen as pg
from odp.devices.base import Port, scale_params
from odp.devices.pins import add_pin
from odp.devices.via import via_stack
from odp.errors import ArgumentParser, require
from odp.kit.base import Kit
from odp.primitives.circuit import Circuit
from odp.primitives.device_row import UnitNets, build_row
from odp.primitives.diode_row import diode_row
from odp.route import Place, Rail, pin_port, route
from odp.route.fill import finish_block

LAYERS = ("M1", "M2", "M3")
GAP = 3.0           # µm of routing channel between parts (several M1..M3 pitches on both kits)
# Cuts per via on the power-clock nets and their ground return. Their rms current (tank C at f0, below) needs one
# cut on either kit, but with single cuts and minimum wires the layout added 212/269 ohm to PC3/PC4 on SG13G2
# (extracted minus schematic on-R, `pc_series_r`) against a 589 ohm switch: that resistance, not
# electromigration, sets the array (2 x 2; the landing also widens the wires to the array's side).
PC_CUTS = 4


def pc_rail(d: pg.Design, cuts: int = PC_CUTS) -> Rail:
    """What a PC net carries: the tank's sine, C_tank swung to v_peak at the tank frequency f0 (the node rings
    at f0 while the switch is off), with at least `cuts` cuts per via."""
    return Rail(c_f=d.c_tank, v_peak=d.v_peak, f_hz=d.f0_hz, min_cuts=cuts)


def vss_rail(d: pg.Design, cuts: int = PC_CUTS) -> Rail:
    """The ground return of the switches: it closes every phase's switch current, so it carries (at most)
    all four PC currents; the same cut floor as the PC nets (it is in series with them)."""
    return Rail(c_f=4 * d.c_tank, v_peak=d.v_peak, f_hz=d.f0_hz, min_cuts=cuts)


# ------------------------------------------------------------------------------------- design
def legal_design(k: Kit, d: pg.Design) -> pg.Design:
    """The one place where Design numbers are snapped to what the layout can draw exactly:

    * XC is one unit of the matched SW/XC row, so SW must be a whole number of XC units: w_sw_um is
      rounded to the nearest multiple of w_xc_um (at least 1 unit); nf_sw is then that unit count.
    * the trim switch of bit b is 2^b units of w_trim_um: w_trim_um is snapped to the grid.
    * every MIM side is at least the kit's minimum MIM width (and on grid): c_unit and c_fix are
      raised to the C of the smallest legal square if below it.
    The schematic (`pcgen.schematic`) of the returned Design is what LVS compares against."""
    require(d.w_xc_um > 0, "w_xc_um", d.w_xc_um, "> 0 (the 2N partner is one unit of the matched row)")
    n = max(1, round(d.w_sw_um / d.w_xc_um))
    wmin = k.rule("mim.width")
    cmin = d.mim_density * wmin ** 2
    c_fix = d.c_fix if d.c_fix <= 0 else max(d.c_fix, cmin)
    return d.with_(w_sw_um=k.snap(n * d.w_xc_um), nf_sw=n, w_trim_um=k.snap(d.w_trim_um),
                   c_unit=max(d.c_unit, cmin), c_fix=c_fix)


def mim_sides(k: Kit, d: pg.Design) -> dict[str, float]:
    """Square side (µm) of each MIM, exactly as `pcgen.subckt_lines` writes it."""
    out = {f"t{b}": k.snap(d.mim_side(d.c_unit * 2 ** b)) for b in range(d.trim_bits)}
    if d.c_fix > 0:
        out["fix"] = k.snap(d.mim_side(d.c_fix))
    return out


def ruler_order(bits: int) -> str:
    """Letters of the trim row: unit i (1-based) belongs to bit  bits-1 - trailing_zeros(i), so the MSB
    takes every other unit and each bit is symmetric about the row centre ('A' = bit 0)."""
    n = 2 ** bits - 1
    return "".join(chr(ord("A") + bits - 1 - ((i & -i).bit_length() - 1)) for i in range(1, n + 1))


# ------------------------------------------------------------------------------------- parts
def _row(k, name, kind, w, l, letters, nets, ring, pins) -> Circuit:
    return m3_access(k, build_row(k, name, kind, w, l, 1, letters, nets, 0, ring, pins))


def m3_access(k: Kit, c: Circuit) -> Circuit:
    """Give every met2 track port of a device row a met3 pad OUTSIDE its ring, so a router reaches it.

    The rows' met2 tracks sit at the minimum met2 pitch inside a closed met1 ring, and a via2 landing is
    wider than a track (it would break met2.space to the next track). So each track is extended on met2
    over the ring, alternately to the right and to the left (neighbours never run side by side there),
    further out by one pad length + met3.space every second track, and ends in a via2 + met3 pad."""
    ly = c.cell.layout()
    m2, m3 = k.layer(ly, "met2"), k.layer(ly, "met3")
    cut = k.via_between[("met2", "met3")]
    s = k.rule(f"{cut}.size")
    end = max(k.rule(f"{cut}.enc_below"), k.rule(f"{cut}.enc_above"))
    pw = k.snap_up(max(k.rule("met3.width"), s + 2 * end))
    plen = k.snap_up(max(pw, k.rule("met3.area") / pw + k.grid_um))
    step = k.snap_up(plen + k.rule("met3.space"))
    bb = c.cell.dbbox()
    tracks = []
    for name, plist in c.ports.items():
        if plist[0].layer != "met2":
            continue
        pb = plist[0].box
        tr = next(sh.dbbox() for sh in c.cell.each_shape(m2) if sh.dbbox().contains(pb.center()))
        tracks.append((tr.bottom, name, tr))
    tracks.sort()
    pitch = k.snap_up(k.rule("met2.space")) + (tracks[0][2].height() if tracks else 0)
    rank, prev_y = 0, None
    for y, name, tr in tracks:
        rank = rank + 1 if prev_y is not None and y - prev_y <= pitch + 1e-6 else 0
        prev_y = y
        out = (rank // 2) * step
        if rank % 2 == 0:
            pad_x0 = k.snap_up(bb.right + out)
            ext = kdb.DBox(tr.right, tr.bottom, pad_x0 + plen, tr.top)
        else:
            pad_x0 = k.snap(bb.left - out - plen)
            ext = kdb.DBox(pad_x0, tr.bottom, tr.left, tr.top)
        c.cell.shapes(m2).insert(ext)
        yc = tr.center().y
        got = via_stack(k, c.cell, kdb.DBox(pad_x0, tr.bottom, pad_x0 + plen, tr.top), "met2", "met3")
        pad = kdb.DBox(pad_x0, k.snap(yc - pw / 2), pad_x0 + plen, k.snap(yc - pw / 2) + pw) + got
        c.cell.shapes(m3).insert(pad)
        c.ports[name] = [Port(name, "met3", pad)]
    return c


def switch_pair(k: Kit, d: pg.Design, tag: str) -> Circuit:
    """SW (A) and XC (B) as equal units; pins D (the phase node), GA (switch gate), GB (partner node), S, B."""
    n = d.nf_sw
    letters = "A" * (n // 2) + "B" + "A" * (n - n // 2)
    nets = {"A": UnitNets("D", "GA", "S"), "B": UnitNets("D", "GB", "S")}
    return _row(k, f"{tag}_pair", "nmos", d.w_xc_um, d.l_um, letters, nets, "p", ["D", "GA", "GB", "S", "B"])


def trim_switches(k: Kit, d: pg.Design, tag: str) -> Circuit:
    """Bit b: 2^b units of w_trim_um, drain T<b>, gate G<b>; sources S, ring B."""
    nets = {chr(ord("A") + b): UnitNets(f"T{b}", f"G{b}", "S") for b in range(d.trim_bits)}
    pins = [f"T{b}" for b in range(d.trim_bits)] + [f"G{b}" for b in range(d.trim_bits)] + ["S", "B"]
    return _row(k, f"{tag}_trimsw", "nmos", d.w_trim_um, d.l_um, ruler_order(d.trim_bits), nets, "p", pins)


def trim_diodes(k: Kit, d: pg.Design, tag: str) -> Circuit:
    """One antenna diode per trim gate G<b> (the trim row's gate nets), anode on the ring B (vss)."""
    return m3_access(k, diode_row(k, f"{tag}_trimdio", [f"G{b}" for b in range(d.trim_bits)]))


def inverter_half(k: Kit, d: pg.Design, tag: str, i: int, kind: str) -> Circuit:
    wn = d.drv[i]
    w = wn if kind == "nmos" else k.snap(wn * d.pn_ratio)
    return _row(k, f"{tag}_{'dn' if kind == 'nmos' else 'dp'}{i}", kind, w, d.l_um, "A",
                {"A": UnitNets("Y", "A", "S")}, "p" if kind == "nmos" else "n", ["Y", "A", "S", "B"])


def mim_part(k: Kit, side: float, name: str) -> Circuit:
    """One square MIM with both plates brought down to M3 beside the plate: pins TOP, BOT (on met3)."""
    ly = k.new_layout()
    top = ly.create_cell(name)
    dev = k.devices.mim(k, side, side, name=f"{name}_c", layout=ly)
    top.insert(kdb.DCellInstArray(dev.cell.cell_index(), kdb.DTrans()))
    tport, bport = dev.ports["top"][0], dev.ports["bot"][0]
    tl, bl = tport.layer, bport.layer
    mim_bb = dev.cell.dbbox_per_layer(k.layer(ly, "mim"))
    bot_bb = dev.cell.dbbox_per_layer(k.layer(ly, bl))
    stack = k.metal_stack
    # clearance of anything unrelated from the plates: the largest plate/metal spacing the kit states
    # (sky130 capm.11 capm to unrelated met3; SG13G2 MIM.e TopMetal1 to MIM); at least the metals' own space
    clear = k.snap_up(max([k.rule(f"{m}.space") for m in stack[:stack.index(tl) + 1]]
                          + [k.rule(r) for r in ("mim.space_met3", "mim.topmet1_space", "mim.space") if r in k.rules]))
    if bl == "met3":
        # sky130: bottom plate is met3 itself. Widen it so that router met3 wires (met3.space away from it)
        # stay capm.11 away from capm; its tab is the BOT port.
        grow = k.snap_up(max(0.0, clear - k.rule("met3.space") - (mim_bb.left - bot_bb.left)))
        plate = bot_bb.enlarged(grow, grow)
        top.shapes(k.layer(ly, "met3")).insert(plate)
        bot = kdb.DBox(plate.left, plate.bottom, plate.right, bport.box.top)
    else:
        # bottom plate above M3: a tab of the plate metal below it, stacked down to met3
        w = k.snap_up(max(2 * k.rule(f"{bl}.width"), 2.0))
        tab = kdb.DBox(bot_bb.left, bot_bb.bottom - clear - w, bot_bb.left + w, bot_bb.bottom)
        top.shapes(k.layer(ly, bl)).insert(tab)
        bot = via_stack(k, top, kdb.DBox(tab.left, tab.bottom, tab.right, tab.bottom + w), "met3", bl)
        plate = bot_bb
    # top plate: a strap of its metal to the right, off every plate, stacked down to met3
    w = k.snap_up(max(k.rule(f"{tl}.width"), 2.0 if bl != "met3" else 1.0))
    x0 = k.snap_up(max(plate.right, bot_bb.right) + clear)
    tb = tport.box
    yc = k.snap(tb.center().y - w / 2)
    top.shapes(k.layer(ly, tl)).insert(kdb.DBox(tb.right - w, yc, x0 + w, yc + w))
    tbox = via_stack(k, top, kdb.DBox(x0, yc, x0 + w, yc + w), "met3", tl)
    ports = {"TOP": [Port("TOP", "met3", _m3(top, k, tbox))], "BOT": [Port("BOT", "met3", _m3(top, k, bot))]}
    body = dev.spice_lines({"top": "TOP", "bot": "BOT"})
    top.flatten(True)   # Magic wants a plate layer whole in one cell
    for n, pl in ports.items():
        add_pin(k, top, n, "met3", pl[0].box)
    return Circuit(top, ["TOP", "BOT"], body, ports, {"side": side})


def _m3(cell, k, box) -> kdb.DBox:
    """The met3 shape that holds `box`' centre (a via_stack may have grown its landing)."""
    c = box.center()
    for s in cell.each_shape(k.layer(cell.layout(), "met3")):
        b = s.dbbox()
        if b.contains(c):
            return b
    return box


# ------------------------------------------------------------------------------------- one phase
@dataclass
class Block:
    """A routed cell usable as a part of a further routing pass (odp.route reads these fields)."""
    cell: kdb.Cell
    pins: list
    ports: dict
    text: str

    def __post_init__(self):
        self.layout = self.cell.layout()

    def lvs_spice(self) -> str:
        return self.text


def phase(k: Kit, d: pg.Design, tag: str = "pcg", log=None, pc_cuts: int = PC_CUTS) -> Block:
    """One phase, routed. Pins: pc (own node), pp (partner node), tb, vdd, vss, d0.. (trim bits)."""
    log = log or (lambda *a: None)
    nb = d.trim_bits
    parts: list[tuple[str, Circuit]] = []
    for i in range(len(d.drv)):
        parts.append((f"dn{i}", inverter_half(k, d, tag, i, "nmos")))
        parts.append((f"dp{i}", inverter_half(k, d, tag, i, "pmos")))
    row1 = parts
    pair, trim = switch_pair(k, d, tag), trim_switches(k, d, tag)
    row2 = [("pair", pair), ("trim", trim), ("dio", trim_diodes(k, d, tag))]
    sides = mim_sides(k, d)
    row3 = [(f"c{key}", mim_part(k, s, f"{tag}_mim_{key}")) for key, s in sides.items()]
    places, y = [], 0.0
    for row in (row1, row2, row3):
        x, h = 0.0, 0.0
        for nm, c in row:
            bb = c.cell.dbbox()
            places.append(Place(c, k.snap(x - bb.left), k.snap(y - bb.bottom), nm))
            x += bb.width() + GAP
            h = max(h, bb.height())
        y += h + GAP
    nets: dict[str, list] = {"vss": [("pair", "S"), ("pair", "B"), ("trim", "S"), ("trim", "B"), ("dio", "B")],
                             "vdd": []}
    nets["pc"] = [("pair", "D")] + [(f"ct{b}", "TOP") for b in range(nb)] + ([("cfix", "TOP")] if "fix" in sides else [])
    if "fix" in sides:
        nets["vss"].append(("cfix", "BOT"))
    nets["pp"] = [("pair", "GB")]
    prev = "tb"
    nets["tb"] = []
    last = len(d.drv) - 1
    for i in range(len(d.drv)):
        out = "g" if i == last else f"i{i}"
        nets.setdefault(prev, [])
        nets[prev] += [(f"dn{i}", "A"), (f"dp{i}", "A")]
        nets[out] = [(f"dn{i}", "Y"), (f"dp{i}", "Y")]
        nets["vss"] += [(f"dn{i}", "S"), (f"dn{i}", "B")]
        nets["vdd"] += [(f"dp{i}", "S"), (f"dp{i}", "B")]
        prev = out
    nets["g"].append(("pair", "GA"))
    for b in range(nb):
        nets[f"t{b}"] = [(f"ct{b}", "BOT"), ("trim", f"T{b}")]
        nets[f"d{b}"] = [("trim", f"G{b}"), ("dio", f"G{b}")]
    # block pins on M3 along the left edge, outside the parts
    pin_nets = ["pc", "pp", "tb", "vdd", "vss"] + [f"d{b}" for b in range(nb)]
    top_y = y
    pins = {n: pin_port(k, n, "M3", -2 * GAP, k.snap(top_y * (i + 0.5) / len(pin_nets)))
            for i, n in enumerate(pin_nets)}
    r = route(k, places, nets, LAYERS, pins=pins, name=f"{tag}_phase", log=log,
              rails={"pc": pc_rail(d, pc_cuts), "vss": vss_rail(d, pc_cuts)})
    log(f"phase {tag}: routed in {r.seconds:.1f} s")
    return Block(r.cell, list(r.pins), r.ports, r.spice())


# ------------------------------------------------------------------------------------- four phases
@dataclass
class Built:
    cell: kdb.Cell
    layout: kdb.Layout
    design: pg.Design
    spice_ref: str          # pcgen.schematic of the (legal) design: the LVS reference
    spice_hier: str         # the router's hierarchical netlist of what it drew (for reading)
    seconds: float
    rails: list = field(default_factory=list)   # odp.route.RailSize of the top routing pass (PC nets, vss)
    wires: dict = field(default_factory=dict)   # net -> [(metal, DBox)] the top routing pass drew
    density: dict = field(default_factory=dict)  # odp.route.fill stats: {layer: (density before, after, pieces)}

    def write(self, outdir) -> tuple:
        from pathlib import Path
        outdir = Path(outdir)
        outdir.mkdir(parents=True, exist_ok=True)
        gds, sp = outdir / "pcgen.gds", outdir / "pcgen.spice"
        self.layout.write(str(gds))
        sp.write_text(f"* pcgen {self.design.kit}: schematic of the drawn design (odp.blocks.pcgen)\n" + self.spice_ref)
        (outdir / "pcgen.routed.spice").write_text(self.spice_hier)
        return gds, sp


def layout(k: Kit, d: pg.Design, name: str = "pcgen", log=None, pc_cuts: int = PC_CUTS,
           do_fill: bool = True) -> Built:
    """The four-phase generator `name` with pins = pcgen.subckt_lines pins, closed as a finished block: boundary
    and the kit's density fill (`do_fill`; floating, so LVS is unchanged)."""
    import time
    t0 = time.perf_counter()
    log = log or (lambda *a: None)
    d = legal_design(k, d)
    require(1 <= pc_cuts <= 16, "pc_cuts", pc_cuts, "1..16 cuts per via on the PC nets")
    ph = phase(k, d, tag=f"{name}_ph", log=log, pc_cuts=pc_cuts)
    bb = ph.cell.dbbox()
    px, py = k.snap_up(bb.width() + 4 * GAP), k.snap_up(bb.height() + 4 * GAP)
    places = [Place(ph, k.snap(px * (i % 2) - bb.left), k.snap(py * (i // 2) - bb.bottom), f"P{p[-1]}")
              for i, p in enumerate(pg.PHASES)]
    nets: dict[str, list] = {"vdd": [], "vss": []}
    for p in pg.PHASES:
        n, inst = p[-1], f"P{p[-1]}"
        nets.setdefault(p, []).append((inst, "pc"))
        nets.setdefault(pg.PARTNER[p], []).append((inst, "pp"))
        nets[f"tb{n}"] = [(inst, "tb")]
        nets["vdd"].append((inst, "vdd"))
        nets["vss"].append((inst, "vss"))
        for b in range(d.trim_bits):
            nets[f"d{n}_{b}"] = [(inst, f"d{b}")]
    pins_order, _ = pg.subckt_lines(k, d)
    h = 2 * py
    pins = {n: pin_port(k, n, "M3", -3 * GAP, k.snap(h * (i + 0.5) / len(pins_order)) - GAP)
            for i, n in enumerate(pins_order)}
    r = route(k, places, nets, LAYERS, pins=pins, name=name, log=log,
              rails={**{p: pc_rail(d, pc_cuts) for p in pg.PHASES}, "vss": vss_rail(d, pc_cuts)})
    log(f"pcgen top: routed in {r.seconds:.1f} s")
    dens = finish_block(k, r.layout, r.cell, do_fill, log=log)
    return Built(r.cell, r.layout, d, lvs_reference(k, pg.schematic(k, d, name, lvs=True)), r.spice(),
                 time.perf_counter() - t0, list(r.rails), dict(r.wires), dens)


def lvs_reference(k: Kit, text: str) -> str:
    """`pcgen.schematic` in the form the kit's LVS reads. sky130 (Netgen): as is, but for the diode's area and
    perim, which Magic's extraction writes in other units than the model reads (k.extra['diode_lvs_units']).
    SG13G2 (KLayout run_lvs.py): the simulation form calls the PSP models and the diode as subcircuits (X...);
    the LVS reference wants them as devices: M for the MOS models, C for cap_cmim, D for dantenna (same
    terminals, same w/l; the deck derives the diode's A and P from w and l)."""
    if k.name == "sky130":
        units = k.extra["diode_lvs_units"]
        return "\n".join(scale_params(line, units) if k.model("diode") in line.split() else line
                         for line in text.splitlines()) + "\n"
    prefix = {k.model("nmos"): "M", k.model("pmos"): "M", k.model("mim"): "C", k.model("diode"): "D"}
    out = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx":
            model = next((t for t in f[1:] if t in prefix), None)
            if model:
                line = prefix[model] + line[1:]
        out.append(line)
    return "\n".join(out) + "\n"


def small_design(kit_name: str) -> pg.Design:
    """The generator the layout draws, the sign-off checks and the views describe: sized on the extracted adder
    and tuned in the closed loop on it (`make pcgen-loop KIT=sky130 NPAT=8 WIDTHS=4 JOBS=1 PEAK_OVER=0.04`,
    `make pcgen-loop KIT=ihp-sg13g2 NPAT=8 WIDTHS=2,4 JOBS=2 PEAK_OVER=0.04`, 2026-12-16; the "design" of
    build/<kit>/figures/pcgen_loop.json, 4 significant digits): the adder's heaviest phase as the RC load, L at
    90 uH with the fixed MIM making up C_tank, a 4 um switch (the loop's best width on both kits), one driver
    inverter, the trim code the loop chose. Its extracted netlist drove the extracted adder at S5 0.516 (sky130)
    and 0.539 (SG13G2) in that run (docs/pcgen.md)."""
    from odp.kit.base import kit
    k = kit(kit_name)
    if k.name == "sky130":
        dev = dict(v_peak=1.8, vdd=1.8, vdc=0.5575, r_s=87.75, r_core=9675, c_core=4.180e-13, c_other=1.341e-13,
                   c_fix=1.220e-13, l_um=0.15, mim_density=2.06045e-15, c_unit=1.562e-14, w_trim_um=0.42,
                   code=(5, 7, 9, 10))
    else:
        dev = dict(v_peak=1.2, vdd=1.2, vdc=0.3662, r_s=91.15, r_core=9552, c_core=3.905e-13, c_other=1.270e-13,
                   c_fix=9.389e-14, l_um=0.13, mim_density=1.516e-15, c_unit=1.444e-14, w_trim_um=0.15,
                   code=(5, 8, 8, 11))
    c_pad = 5e-13
    return pg.Design(kit=k.name, f_hz=13.56e6, q=100, l_h=90e-6, kappa=pg.zvs_ratio(0.5), c_pad=c_pad,
                     c_tank=dev["c_core"] + c_pad + dev["c_other"] + dev["c_fix"], w_sw_um=4.0, nf_sw=4, w_xc_um=1.0,
                     drv=(1.335,), pn_ratio=2.0, trim_bits=4, **dev)


def signoff(k: Kit, b: Built, outdir, pex: bool = True) -> dict:
    """The complete DRC of a finished block (every deck, antenna and density, as the sign-off's), LVS against
    `pcgen.schematic` (flat, pins and W/L), R+C extraction; each timed."""
    import time
    from pathlib import Path

    from odp.signoff import check
    outdir = Path(outdir).resolve()
    gds, sp = b.write(outdir)
    t = time.perf_counter()
    so = check(k, gds, sp, b.cell.name, outdir / "signoff", density=True, pins=pg.pin_table(b.design))
    res = {"gds": gds, "spice": sp, "signoff": so, "check_s": time.perf_counter() - t, "pex": None}
    if pex:
        t = time.perf_counter()
        px = k.signoff.pex(gds, b.cell.name, outdir / "pex", sp) if k.name != "sky130" else \
            k.signoff.pex(gds, b.cell.name, outdir / "pex")
        res["pex"], res["pex_s"] = px, time.perf_counter() - t
    return res


def main(argv=None) -> int:
    from pathlib import Path

    from odp.kit.base import kit
    ap = ArgumentParser(description="pcgen layout + sign-off (issue 6)")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--out", default=None)
    ap.add_argument("--no-pex", action="store_true")
    a = ap.parse_args(argv)
    import odp  # noqa: F401  (registers the kits)
    k = kit(a.kit)
    out = Path(a.out or Path(__file__).resolve().parents[2] / "build" / k.name / "pcgen")
    b = layout(k, small_design(k.name), log=print)
    bb = b.cell.dbbox()
    print(f"pcgen {k.name}: {bb.width():.1f} x {bb.height():.1f} µm, built in {b.seconds:.1f} s")
    r = signoff(k, b, out, pex=not a.no_pex)
    print(r["signoff"].table())
    px = r["pex"]
    ok_pex = False
    if px:
        print(f"PEX {px.tool}: {px.n_res} R, {px.n_cap} C -> {px.netlist} ({px.seconds:.1f} s)")
        try:
            sim = pex_op(k, px.netlist, b.design)
            print("ngspice op on the extracted netlist:", {n: round(v, 4) for n, v in sim.values.items()},
                  f"({sim.seconds:.1f} s)")
        except Exception as e:      # reported, and the target fails: the extracted netlist must run
            print(f"ngspice op on the extracted netlist FAILED: {e}")
            ok_pex = False
        else:
            ok_pex = True
            dr = pc_series_r(k, px.netlist, b.design, out)
            print("series R added by the layout on the switched PC nets (extracted - schematic, ohm):",
                  {n: round(v, 1) for n, v in dr.items()})
    ok = r["signoff"].clean and (a.no_pex or (px is not None and ok_pex))
    print("PCGEN LAYOUT", "OK" if ok else "FAILED")
    return 0 if ok else 1


def on_resistance(k: Kit, netlist, d: pg.Design, name: str = "pcgen_ron") -> dict[str, float]:
    """R (ohm) from each phase node whose switch is on in `pex_op` (PC3, PC4) to ground, read from the operating
    point: the node divides Vdc between the bench's R_s and it, so R = R_s·V/(Vdc − V). `netlist` holds
    `.subckt pcgen` (schematic or extracted)."""
    sim = pex_op(k, netlist, d, name)
    return {p: d.r_s * sim.values[f"v({p})"] / (d.vdc - sim.values[f"v({p})"]) for p in ("pc3", "pc4")}


def pc_series_r(k: Kit, netlist, d: pg.Design, outdir) -> dict[str, float]:
    """Series R the layout adds on each switched PC net: extracted minus schematic on-resistance (ohm)."""
    from pathlib import Path
    sch = Path(outdir) / "pcgen.sim.spice"          # simulation form (SG13G2 PSP models as X subcircuits)
    sch.write_text(pg.schematic(k, d))
    ext, ref = on_resistance(k, netlist, d, "pcgen_ron_ext"), on_resistance(k, sch, d, "pcgen_ron_sch")
    return {p: ext[p] - ref[p] for p in ext} | {f"ron_{p}": ref[p] for p in ref}


def pex_op(k: Kit, netlist, d: pg.Design, name: str = "pcgen_pex_op"):
    """Run the extracted netlist in ngspice: supplies on, code bits at mid code, each phase node fed from
    Vdc through its series R (no L: an operating point), timebase held at the levels of t = 0.
    Returns the ngspice Sim (values v_pc1..v_pc4, i_vdd); raises SimError if ngspice fails.
    Ports of the extracted subcircuit are bound by name; a port that is not a pcgen pin fails here."""
    import re
    from pathlib import Path

    from odp.bench import ngspice as ng
    from odp.bench import rc_reduce
    # the density fill's capacitor-only nodes (SG13G2) have no DC path: eliminated exactly (r_max 0 shorts nothing)
    text, _ = rc_reduce.reduce_netlist(Path(netlist).read_text(), 0.0, floating=True)
    m = re.search(r"^\.subckt\s+pcgen\s+(.*?)\n(?!\+)", text, re.M | re.I | re.S)
    if not m:
        raise RuntimeError(f"{netlist}: no .subckt pcgen")
    ports = m.group(1).replace("\n+", " ").split()
    pins, _ = pg.subckt_lines(k, d)
    bad = [p for p in ports if p not in pins and p.lower() not in pins]
    if bad:
        raise RuntimeError(f"{netlist}: extracted ports not pcgen pins: {bad[:8]}")
    conn = {p: p for p in pins}
    conn["vss"] = "0"
    for i, p in enumerate(pg.PHASES):
        for b in range(d.trim_bits):
            conn[f"d{p[-1]}_{b}"] = "vdd" if (d.code[i] >> b) & 1 else "0"
    L = [f"* {name}", *ng.model_lines(k, "tt"), text,
         f"Xgen {' '.join(conn[p.lower()] if p.lower() in conn else conn[p] for p in ports)} pcgen",
         f"Vdc vdc 0 {d.vdc:.6g}", f"Vdd vdd 0 {d.vdd:g}"]
    for i, p in enumerate(pg.PHASES):
        n = p[-1]
        L += [f"Rs{n} vdc {p} {d.r_s:.6g}", f"Vtb{n} tb{n} 0 {d.vdd if i in (0, 1) else 0:g}"]
    L += [".control", "op"] + [f"print v({p})" for p in pg.PHASES] + ["print i(Vdd)", ".endc", ".end"]
    return ng.run(k, name, "\n".join(L))


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.blocks.pcgen_layout"))
