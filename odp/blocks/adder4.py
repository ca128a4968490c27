"""The 4-bit ECRL ripple-carry adder from mirror-adder carry and sum gates (Panda, *Investigating the Tolerance
of Wirelessly Powered Charge-Recycling Logic to Power-Clock Phase Difference Deviations*, §3.1.2.2, Fig. 3.20;
Appendix A, Fig. 14).

Pipeline: one row of cells per stage, stage s clocked by PC((s mod 4) + 1), so neighbouring rows are 90°
apart. Bit i's carry gate evaluates at stage i from A_i, B_i, C_i; its sum gate at stage i+1 from A_i,
B_i, C_i (each delayed one stage more) and C_{i+1}. Every signal a gate needs one stage later than it
is made passes through ECRL buffers ("synchronising buffers", not drawn in Fig. 3.20), and the sums
and the carry out are buffered up to stage 4, so that S[3:0] and Cout emerge on the same phase (PC1,
one cycle after A, B, Cin are taken in at stage 0). All signals are dual-rail: net `x` and `x_b`.
"""
from __future__ import annotations

import sys

from dataclasses import dataclass, field

import klayout.db as kdb

import odp
from odp.errors import ArgumentParser
from odp.kit.base import Kit
from odp.route import Place, Rail, pin_port, route
from odp.route.fill import finish_block
from odp.route.layers import route_layers

STAGES = 5
BITS = 4
F_HZ = 13.56e6


@dataclass
class GateUse:
    name: str                 # instance name
    kind: str                 # 'carry' | 'sum' | 'buf'
    stage: int
    inputs: dict              # gate input -> signal
    output: str               # signal made
    key: tuple = ()           # ordering in the row


@dataclass
class Netlist:
    gates: list = field(default_factory=list)
    made: dict = field(default_factory=dict)      # (signal, stage) -> signal net name

    def need(self, sig: str, stage: int, bit: float) -> str:
        """Signal `sig` as available at the output of `stage` (-1: primary input), buffering as needed."""
        if (sig, stage) in self.made:
            return self.made[(sig, stage)]
        if stage < 0:
            raise KeyError(f"{sig} is not a primary input")
        src = self.need(sig, stage - 1, bit)
        out = f"{sig}_s{stage}"
        self.gates.append(GateUse(f"buf_{sig}_s{stage}", "buf", stage, {"a": src}, out, (bit, 2, sig)))
        self.made[(sig, stage)] = out
        return out


def logic() -> Netlist:
    """The adder as gates per stage (no geometry)."""
    n = Netlist()
    for i in range(BITS):
        n.made[(f"A{i}", -1)] = f"A{i}"
        n.made[(f"B{i}", -1)] = f"B{i}"
    n.made[("C0", -1)] = "CIN"
    for i in range(BITS):
        s = i                                   # carry_i evaluates at stage i
        ins = {"a": n.need(f"A{i}", s - 1, i), "b": n.need(f"B{i}", s - 1, i), "c": n.need(f"C{i}", s - 1, i)}
        out = f"C{i + 1}_s{s}"
        n.gates.append(GateUse(f"carry{i}", "carry", s, ins, out, (i, 0, "")))
        n.made[(f"C{i + 1}", s)] = out
        s = i + 1                               # sum_i one stage later
        ins = {"a": n.need(f"A{i}", s - 1, i), "b": n.need(f"B{i}", s - 1, i), "c": n.need(f"C{i}", s - 1, i),
               "co": n.need(f"C{i + 1}", s - 1, i + 0.5)}
        out = f"S{i}_s{s}"
        n.gates.append(GateUse(f"sum{i}", "sum", s, ins, out, (i, 1, "")))
        n.made[(f"S{i}", s)] = out
    for i in range(BITS):
        n.need(f"S{i}", STAGES - 1, i)
    n.need("C4", STAGES - 1, BITS)
    return n


OUTPUTS = {f"S{i}": f"S{i}_s{STAGES - 1}" for i in range(BITS)} | {"COUT": f"C4_s{STAGES - 1}"}
INPUTS = [f"A{i}" for i in range(BITS)] + [f"B{i}" for i in range(BITS)] + ["CIN"]


SUPPLIES = ["VSS", "PC1", "PC2", "PC3", "PC4"]


def pin_table() -> list[str]:
    """The adder's ports in the order of its `.subckt adder4` line: each input and its complement (A0 A0_b ..
    B3_b CIN CIN_b), each output and its complement (S0 S0_b .. COUT COUT_b), then VSS PC1..PC4. adder4() draws
    its pins and writes its schematic in this order; LVS holds the netlist's line against it (a parent that
    instantiates the adder by position relies on it)."""
    return ([s + suf for s in INPUTS for suf in ("", "_b")] + [o + suf for o in OUTPUTS for suf in ("", "_b")]
            + SUPPLIES)


def pc_of(stage: int) -> str:
    return f"PC{stage % 4 + 1}"


# Capacitance per µm of device width a power clock charges (gate + drain, fF/µm): the Cgg and Cdd rows of
# docs/hand-analysis.md §0 (measured by odp.bench.kitfacts), NMOS and PMOS summed as an upper bound.
C_PER_UM_FF = {"sky130": 1.52 + 0.93 + 1.36 + 0.68, "ihp-sg13g2": 2.00 + 1.02 + 1.64 + 0.87}


# Gate sizes of the adder where they differ from the kit's default cell size (odp.cells.ecrl.DEFAULT_SIZE).
# SG13G2: every gate wn 4.0 / wp 0.5 um (cell default 0.5 / 0.2). On the extracted tile at ss/-40 C/0.9 V a gate
# output that fell low floats below ground (C1_s0_b at -0.39 V: ~28 fF of routed wire against ~3 fF of gates,
# 9.7 fF of it to its complement, pulled down as the complement returns to 0), so at the next evaluation the PMOS
# whose gate it is lifts the side the NMOS tree must hold low while the tree's inputs (one phase earlier) are
# already falling: the latch keeps its old value (docs/adder4.md, "Diagnosis"). wn 1.0 um held it with the clocks
# 90 deg apart but not with one clock 30 deg off (row S2): the tree must win against that residue within a third
# less overlap. The wiring is the load, so a wider tree costs little C. Measured on the extracted tile at
# ss/-40 C/0.9 V, 8 offsets x 32 patterns (benchmarks/s2_sizing.py; docs/adder4.md, "S2 at the slow cold
# corner"): wn/wp 1.0/0.2 132 wrong of 256, 2.0/0.5 34, 3.0/1.0 17 of 224, 4.0/0.5 none; a wider PMOS makes it
# worse (2.0/1.0: 66), as it strengthens the latch that holds the old value. sky130: every gate wn 3.36 / wp 0.42
# um (cell default 0.84 / 0.84); at 0.84 / 0.84 the extracted tile failed row S2 at ss/-40 C/1.4 V at all 8 offsets
# (2..4 of 8 flipping patterns wrong); 2.52 / 0.84, 3.36 / 0.84 and 3.36 / 0.42 all passed there, the last with the
# least energy per cycle (about 1550 fJ against 1660 and 1700 fJ).
BLOCK_SIZES = {"ihp-sg13g2": {"carry": (4.0, 0.5), "sum": (4.0, 0.5), "buf": (4.0, 0.5)},
               "sky130": {"carry": (3.36, 0.42), "sum": (3.36, 0.42), "buf": (3.36, 0.42)}}


def sizes_of(k: Kit, sizes: dict | None = None) -> dict:
    """Gate kind -> size used in the adder (`sizes` overrides BLOCK_SIZES; a kind named in neither gets None,
    the kit's default)."""
    return {kind: (sizes or BLOCK_SIZES.get(k.name, {})).get(kind) for kind in ("carry", "sum", "buf")}


def cells_of(k: Kit, sizes: dict | None = None) -> dict:
    """The adder's three cells, drawn on one tile (rails at one height for every size used)."""
    from odp.cells.ecrl import size_for
    sz = sizes_of(k, sizes)
    used = [size_for(k, s) for s in sz.values()]
    return {kind: odp.ecrl.gate(k, kind, s, tile_sizes=used) for kind, s in sz.items()}


def row_cap_f(k: Kit, kinds, sizes: dict | None = None) -> float:
    """Capacitance one power clock charges through the gates `kinds` (for rail sizing only; the benches
    extract the real figure): every device width of every gate times C_PER_UM_FF."""
    from odp.cells.ecrl import devices, size_for, topology
    sz = sizes_of(k, sizes)
    w = sum(d.w_um for kind in kinds for d in devices(topology(kind), size_for(k, sz[kind])))
    return w * C_PER_UM_FF[k.name] * 1e-15


def adder4(k: Kit, name: str = "adder4", channel_tracks: int = 14, gap_um: float = 1.0, log=print,
           f_hz: float = F_HZ, v_peak: float | None = None, do_fill: bool = True, sizes: dict | None = None):
    """Place and route the adder; returns odp.route.Routed (one top cell, hierarchical LVS reference).
    sizes: gate kind -> size (odp.ecrl.gate's `size`); None = BLOCK_SIZES (a kind not named: the kit's default)."""
    net = logic()
    cells = cells_of(k, sizes)
    _, pitch = route_layers(k, ("M1", "M2", "M3"))
    H = max(c.params["height_um"] for c in cells.values())
    row_h = k.snap_up(H + channel_tracks * pitch)
    left = 12 * pitch                         # room for the power-clock and ground trunks
    places, rails_x = [], {}
    rows = {s: sorted([g for g in net.gates if g.stage == s], key=lambda g: g.key) for s in range(STAGES)}
    for s, gs in rows.items():
        x = left
        y = s * row_h
        for g in gs:
            places.append(Place(cells[g.kind], k.snap(x), k.snap(y), g.name))
            x += cells[g.kind].params["width_um"] + gap_um
        rails_x[s] = (left, x - gap_um)
    nets: dict = {}

    def add(netname, term):
        nets.setdefault(netname, []).append(term)
    for g in net.gates:
        for pin, sig in g.inputs.items():
            add(sig, (g.name, pin))
            add(sig + "_b", (g.name, pin + "b"))
        add(g.output, (g.name, "out"))
        add(g.output + "_b", (g.name, "outb"))
    # row rails: one met1 bar per rail over the whole row (the cells' own rails lie inside it)
    c0 = cells["buf"]
    vss_box, pc_box = c0.ports["vss"][0], c0.ports["pc"][0]
    for kind, c in cells.items():
        # a row rail is one bar at the buffer's rail height: a cell whose rail lies elsewhere would have the bar
        # run through its own metal (a short the router's connectivity check reports, not a design)
        for rail, box in (("vss", vss_box), ("pc", pc_box)):
            b = c.ports[rail][0]
            if abs(b.bottom - box.bottom) > 1e-6 or abs(b.top - box.top) > 1e-6:
                raise ValueError(f"adder4: the {kind} cell's {rail} rail ({b.bottom:g}..{b.top:g} um) is not at the "
                                 f"row's rail height ({box.bottom:g}..{box.top:g} um): draw the cells on one tile")
    from odp.devices.base import Port
    for s in range(STAGES):
        x0, x1 = rails_x[s]
        y = s * row_h
        add("VSS", Port("VSS", "met1", kdb.DBox(x0, y + vss_box.bottom, x1, y + vss_box.top)))
        add(pc_of(s), Port(pc_of(s), "met1", kdb.DBox(x0, y + pc_box.bottom, x1, y + pc_box.top)))
        for g in rows[s]:
            add("VSS", (g.name, "vss"))
            add(pc_of(s), (g.name, "pc"))
    # block pins on met3: inputs below row 0, outputs above the last row, supplies at the left
    pins = {}
    cons = {}
    for p in places:
        cons[p.name] = p
    y_in = -4 * pitch
    y_out = (STAGES - 1) * row_h + H + 4 * pitch
    used = []

    def slot(x):
        x = k.snap(round(x / pitch) * pitch)
        while any(abs(x - u) < 2.9 * pitch for u in used):
            x = k.snap(x + pitch)
        used.append(x)
        return x
    for sig in INPUTS:
        for suf in ("", "_b"):
            netname = sig + suf
            xs = [cons[i].x + 1.5 for i, _ in nets.get(netname, []) if isinstance(i, str)]
            pins[netname] = pin_port(k, netname, "M3", slot(min(xs) if xs else left), y_in)
    used.clear()
    for o, sig in OUTPUTS.items():
        for suf in ("", "_b"):
            src = [p for p in places if any(g.name == p.name and g.output == sig for g in net.gates)][0]
            x = src.x + src.circuit.params["width_um"]
            pins[o + suf] = pin_port(k, o + suf, "M3", slot(x), y_out)
            nets[o + suf] = nets.pop(sig + suf)
    for i, n in enumerate(SUPPLIES):
        pins[n] = pin_port(k, n, "M3", 2 * pitch, k.snap(-8 * pitch - i * 3 * pitch))
    if sorted(pins) != sorted(pin_table()):
        raise RuntimeError(f"adder4: drawn pins differ from pin_table(): {sorted(set(pins) ^ set(pin_table()))}")
    pins = {n: pins[n] for n in pin_table()}          # the schematic's .subckt line follows this order
    # rails: each power clock charges its rows' gates; VSS returns the sum
    vp = v_peak or k.supply_v[2]
    rails = {}
    for pcn in ("PC1", "PC2", "PC3", "PC4"):
        kinds = [g.kind for s in range(STAGES) if pc_of(s) == pcn for g in rows[s]]
        rails[pcn] = Rail(c_f=row_cap_f(k, kinds, sizes), v_peak=vp, f_hz=f_hz)
    rails["VSS"] = Rail(c_f=row_cap_f(k, [g.kind for g in net.gates], sizes), v_peak=vp, f_hz=f_hz)
    r = route(k, places, nets, pins=pins, rails=rails, name=name, log=log)
    if r.pins != pin_table():
        raise RuntimeError(f"adder4: the routed block's ports {r.pins[:4]}.. are not in pin_table() order")
    # boundary and density fill on the kit's filler purposes (SG13G2 AFil.g, GFil.g, Mn.j, TMn.c minima);
    # the fill floats, so LVS is unchanged; a kit without a fill table gets none
    dens = finish_block(k, r.layout, r.cell, do_fill, log=log)
    r.params = {"stages": STAGES, "gates": len(net.gates), "buffers": sum(g.kind == "buf" for g in net.gates),
                "f_hz": f_hz, "v_peak": vp, "outputs": OUTPUTS, "inputs": INPUTS, "density": dens}
    return r


def ensure_built(kit_name: str, pex: bool = True) -> bool:
    """Build and sign off the adder of a kit into build/<kit>/adder4 when its netlist (with `pex`, its extracted
    netlist too) is absent, as `make adder4` does; a bench calls it only after its own parameters are accepted, so
    bad input builds nothing. False when the build is not clean."""
    from odp.bench import ngspice as ng
    out = ng.build_dir(kit_name) / "adder4"
    if (out / "adder4.spice").exists() and (not pex or (out / "pex_netlist.txt").exists()):
        return True
    return main(["--kit", kit_name, "--out", str(out)]) == 0


def main(argv=None) -> int:
    """`python -m odp.blocks.adder4 --kit sky130 [--no-signoff]`: generate, then DRC (with density), LVS
    and R+C extraction of the finished tile, each timed; exit 1 unless all are clean."""
    import json
    import time
    from pathlib import Path

    from odp.blocks.tile_signoff import signoff, table
    ap = ArgumentParser(prog="adder4")
    ap.add_argument("--kit", default="sky130")
    ap.add_argument("--out", default=None)
    ap.add_argument("--no-signoff", action="store_true")
    ap.add_argument("--no-pex", action="store_true")
    a = ap.parse_args(argv)
    k = odp.kit(a.kit)
    out = Path(a.out or f"build/{k.name}/adder4")
    t0 = time.perf_counter()
    print(f"[adder4 {k.name}] generating and routing ...", flush=True)
    r = adder4(k)
    gds, sp = r.write(out)
    times = {"generate": time.perf_counter() - t0}
    print(f"[adder4 {k.name}] {r.params['gates']} gates ({r.params['buffers']} buffers) routed in "
          f"{times['generate']:.1f} s -> {gds}", flush=True)
    ok = True
    if not a.no_signoff:
        s = signoff(k, gds, sp, r.name, out / "signoff", pins=pin_table(), pex=not a.no_pex)
        times.update(s.seconds)
        print(table(s))
        ok = s.verdict(need_pex=not a.no_pex)
        if s.pex:
            (out / "pex_netlist.txt").write_text(str(s.pex.netlist) + "\n")
    (out / "timing.json").write_text(json.dumps({"kit": k.name, "seconds": times, "clean": ok}, indent=1))
    print(f"[adder4 {k.name}] times (s): " + ", ".join(f"{n} {v:.1f}" for n, v in times.items())
          + f"; {'CLEAN' if ok else 'NOT CLEAN'}")
    return 0 if ok else 1


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.blocks.adder4"))
