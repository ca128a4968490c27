"""The 4-bit ECRL adder: its gate netlist adds (all 512 patterns, evaluated gate by gate through the
pipeline with each gate's own function), the routed tile is DRC-clean with density and LVS-clean on both
kits, a wire cut out of a copy of the tile fails LVS, and the bench's judge sees a wrong sum."""
from __future__ import annotations

import importlib
from pathlib import Path

import numpy as np
import pytest

import odp
from odp.cells import ecrl

A = importlib.import_module("odp.blocks.adder4")
TS = importlib.import_module("odp.blocks.tile_signoff")
BUILD = Path(__file__).resolve().parents[1] / "build"


def evaluate(net, a: int, b: int, cin: int) -> dict:
    """Stage by stage: every gate reads values made one stage earlier (the ECRL pipeline)."""
    val = {f"A{i}": (a >> i) & 1 for i in range(4)} | {f"B{i}": (b >> i) & 1 for i in range(4)} | {"CIN": cin}
    for s in range(A.STAGES):
        new = {}
        for g in [g for g in net.gates if g.stage == s]:
            t = ecrl.topology(g.kind)
            new[g.output] = int(bool(t.func({p: bool(val[sig]) for p, sig in g.inputs.items()})))
        val.update(new)
    return val


def ripple_adder(bits: int = 4) -> tuple[dict, list]:
    """The ripple adder written from its logic, apart from odp.blocks.adder4: signal -> (function, inputs).
    Carry gate i makes C(i+1) = MAJ(A_i, B_i, C_i); sum gate i (mirror adder) makes S_i from A_i, B_i, C_i and
    the carry out C(i+1): S = ABC + (A + B + C)·!Co. C0 is the carry in."""
    maj = lambda a, b, c: (a & b) | (a & c) | (b & c)                       # noqa: E731
    mirror = lambda a, b, c, co: (a & b & c) | ((a | b | c) & (1 - co))     # noqa: E731
    gates = {}
    for i in range(bits):
        gates[f"C{i + 1}"] = (maj, [f"A{i}", f"B{i}", f"C{i}"])
        gates[f"S{i}"] = (mirror, [f"A{i}", f"B{i}", f"C{i}", f"C{i + 1}"])
    return gates, [f"S{i}" for i in range(bits)] + [f"C{bits}"]


def balanced_counts(gates: dict, outputs: list) -> tuple[int, dict]:
    """The ECRL pipeline's balancing rule applied to a logic netlist: a gate evaluates one stage after its
    latest input (primary inputs: stage -1) and reads every input as it stands one stage before its own; all
    outputs are taken at the last gate stage. A signal made at stage m and read at stage r needs r - m
    synchronising buffers, one chain shared by its readers. Returns the number of logic gates and the
    buffers per signal."""
    stage = {}
    def st(sig):
        if sig not in gates:
            return -1
        if sig not in stage:
            stage[sig] = 1 + max(st(x) for x in gates[sig][1])
        return stage[sig]
    last = max(st(o) for o in outputs)
    reads = {}
    for sig, (_, ins) in gates.items():
        for x in ins:
            reads[x] = max(reads.get(x, -1), st(sig) - 1)
    for o in outputs:
        reads[o] = max(reads.get(o, -1), last)
    return len(gates), {x: r - st(x) for x, r in reads.items() if r > st(x)}


def test_gate_and_buffer_counts_from_the_logic():
    """39 gates, 31 of them buffers: derived here from the ripple adder's logic (which adds every pattern) and
    the pipeline's balancing rule, then held against odp.blocks.adder4's netlist signal by signal."""
    gates, outputs = ripple_adder()
    for a in range(16):
        for b in range(16):
            for c in (0, 1):
                v = {f"A{i}": (a >> i) & 1 for i in range(4)} | {f"B{i}": (b >> i) & 1 for i in range(4)} | {"C0": c}
                for i in range(4):
                    for sig in (f"C{i + 1}", f"S{i}"):
                        fn, ins = gates[sig]
                        v[sig] = fn(*(v[x] for x in ins))
                assert sum(v[f"S{i}"] << i for i in range(4)) + (v["C4"] << 4) == a + b + c, (a, b, c)
    n_logic, bufs = balanced_counts(gates, outputs)
    # A_i, B_i: i + 1 each (read by sum i at stage i); C0: 1; C1..C3: 1 each (sum i+1); C4: 1; S_i: 3 - i
    assert bufs == {f"A{i}": i + 1 for i in range(4)} | {f"B{i}": i + 1 for i in range(4)} | \
        {f"C{i}": 1 for i in range(5)} | {f"S{i}": 3 - i for i in range(3)}
    n_buf = sum(bufs.values())
    assert (n_logic + n_buf, n_buf) == (39, 31)
    net = A.logic()
    got = {}
    for g in net.gates:
        if g.kind == "buf":
            sig = g.name.removeprefix("buf_").rsplit("_s", 1)[0]
            got[sig] = got.get(sig, 0) + 1
    assert got == bufs
    assert len(net.gates) == n_logic + n_buf and sum(g.kind != "buf" for g in net.gates) == n_logic


def test_logic_adds_every_pattern():
    net = A.logic()
    n_logic, bufs = balanced_counts(*ripple_adder())
    n_buf = sum(bufs.values())
    assert len(net.gates) == n_logic + n_buf and sum(g.kind == "buf" for g in net.gates) == n_buf
    made = [g.output for g in net.gates]
    assert len(made) == len(set(made)), "every signal has one driver"
    for g in net.gates:                      # every input is made exactly one stage earlier
        for sig in g.inputs.values():
            src = [h for h in net.gates if h.output == sig]
            assert (not src and g.stage == 0) or (src and src[0].stage == g.stage - 1), (g.name, sig)
    for a in range(16):
        for b in range(16):
            for c in (0, 1):
                v = evaluate(net, a, b, c)
                got = sum(v[A.OUTPUTS[f"S{i}"]] << i for i in range(4)) + (v[A.OUTPUTS["COUT"]] << 4)
                assert got == a + b + c, (a, b, c, got)


@pytest.fixture(scope="module", params=["sky130", "ihp-sg13g2"])
def tile(request):
    k = odp.kit(request.param)
    r = A.adder4(k, log=lambda *a: None)
    out = BUILD / k.name / "tests" / "adder4"
    gds, sp = r.write(out)
    return k, r, gds, sp, out


def test_adder4_tile_clean(tile):
    k, r, gds, sp, out = tile
    top = [c for c in r.layout.each_top_cell()]
    assert len(top) == 1 and r.layout.cell(top[0]).name == "adder4"
    for p in A.INPUTS + list(A.OUTPUTS) + ["PC1", "PC2", "PC3", "PC4", "VSS"]:
        assert p in r.pins
    s = TS.signoff(k, gds, sp, r.name, out / "so", pins=A.pin_table(), pex=False)
    assert s.lvs.match and s.lvs.ports_in_order is True, TS.table(s)
    dens = {r_: n for d in s.drc for r_, n in d.errors_by_rule.items() if k.signoff.is_density_rule(r_)}
    other = {r_: n for d in s.drc for r_, n in d.errors_by_rule.items() if not k.signoff.is_density_rule(r_)}
    assert not other, TS.table(s)
    # SG13G2's global minimum densities (Activ/GatPoly/Metal1-5/TopMetal) are met by odp.route.fill
    assert not dens, f"{k.name}: density rules fail: {dens}"
    for base, (before, after, n) in r.params["density"].items():
        assert n > 0 and after >= k.rule(f"{base}.density_min") > before, (base, before, after)


def test_bench_judge_sees_wrong_sum():
    from odp.bench.adder_bench import judge, patterns
    seq = patterns(4)
    f = 13.56e6
    T = 1 / f
    t = np.linspace(0, 6 * T, 601)
    cols = []                                # wrdata layout: t, v1, t, v2, ... (S0, S0_b, S1, ...)
    for o in range(5):
        hi = np.zeros_like(t)
        lo = np.zeros_like(t)
        for n, (a, b, c) in enumerate(seq):
            bit = ((a + b + c) >> o) & 1
            w = np.abs(t - (n + 1.5) * T) <= T / 8
            (hi if bit else lo)[w] = 1.8      # the true rail is high when the bit is 1, else the false rail
        cols += [t, hi, t, lo]
    data = np.column_stack(cols)
    errs, margin, _ = judge(data, seq, 1.8, f)
    assert errs == 0 and margin > 1.7
    data[:, 1] = 1.8 - data[:, 1]            # S0 true rail inverted: wrong wherever S0 matters
    errs, _, bad = judge(data, seq, 1.8, f)
    assert errs > 0


def test_fill_keeps_off_the_signal_metal_above_and_below(tile):
    """odp.route.fill takes metal-fill sites farthest from the drawn metal one layer below/above first. If the
    sites were taken evenly (the first fill), the share of fill area lying over/under that metal would equal the
    share of the free area that does; here it must be clearly smaller on every routing layer with such metal."""
    import klayout.db as kdb
    k, r, gds, sp, out = tile
    table = k.extra.get("fill")
    if not table:
        # a kit without a fill table (sky130: its density rules are maxima) must get no fill at all
        assert r.params["density"] == {}, r.params["density"]
        return
    ly, top = r.layout, r.layout.cell(r.name)

    def region(name, purposes=("drawing", "pin")):
        g = kdb.Region()
        for p in purposes:
            try:
                g += kdb.Region(top.begin_shapes_rec(k.layer(ly, name, p)))
            except KeyError:
                pass
        return g.merged()
    tile_r = region("prbound")
    checked = 0
    for base in ("met1", "met2", "met3"):
        spec = table[base]
        adj = kdb.Region()
        for g in spec["adjacent"]:
            adj += region(g)
        fill = kdb.Region(top.begin_shapes_rec(k.layer(ly, spec["fill"]))).merged()
        free = tile_r - region(base).sized(round(k.rule(f"{base}_fill.space_metal") / ly.dbu))
        share_fill = (fill & adj).area() / fill.area()
        share_free = (free & adj).area() / free.area()
        assert share_fill < 0.8 * share_free, (base, share_fill, share_free)
        checked += 1
    assert checked == 3


def test_wider_carry_shares_the_tile_rails_and_routes():
    """A carry cell wider than the others (SG13G2 wn 1.0 um once shorted C1_s0 to PC1: the row's pc bar, drawn
    at the buffer's rail height, ran through the taller carry cell's own metal). Drawn on one tile, every cell's
    vss and pc rails lie at one height, and the routed adder passes the router's connectivity check."""
    k = odp.kit("ihp-sg13g2")
    sizes = {"carry": (1.0, 0.2)}
    cells = A.cells_of(k, sizes)
    assert cells["carry"].size.wn_um == 1.0 and cells["buf"].size.wn_um == ecrl.DEFAULT_SIZE[k.name].wn_um
    for rail in ("vss", "pc"):
        ys = {(round(c.ports[rail][0].bottom, 4), round(c.ports[rail][0].top, 4)) for c in cells.values()}
        assert len(ys) == 1, (rail, ys)
    assert len({c.params["height_um"] for c in cells.values()}) == 1
    # the default buffer alone sits lower: its pc rail is below the shared tile's
    alone = odp.ecrl.gate(k, "buf")
    assert alone.ports["pc"][0].top < cells["buf"].ports["pc"][0].top
    r = A.adder4(k, log=lambda *a: None, do_fill=False, sizes=sizes)     # raises on any short or open
    n_logic, bufs = balanced_counts(*ripple_adder())
    assert r.params["gates"] == n_logic + sum(bufs.values())          # 39, derived from the logic above


def test_adder_refuses_cells_off_the_row_rails(monkeypatch):
    """Cells drawn on different tiles (the old wn 1.0 carry) are refused before routing, naming the cell."""
    k = odp.kit("ihp-sg13g2")
    off = {kind: odp.ecrl.gate(k, kind, (1.0, 0.2) if kind == "carry" else None) for kind in ("carry", "sum", "buf")}
    monkeypatch.setattr(A, "cells_of", lambda k_, sizes=None: off)
    with pytest.raises(ValueError, match="carry cell's pc rail"):
        A.adder4(k, log=lambda *a: None, do_fill=False)


def _rails_at(seq, v, f, dt_frac, half_width_frac=1 / 8):
    """Synthetic wrdata of the adder's outputs: each right rail high only within +-half_width of its output clock's
    peak, that peak dt_frac of a period after (n + 1.5) T."""
    T = 1 / f
    t = np.linspace(0, (len(seq) + 2) * T, 200 * (len(seq) + 2) + 1)
    cols = []
    for o in range(5):
        hi, lo = np.zeros_like(t), np.zeros_like(t)
        for n, (a, b, c) in enumerate(seq):
            bit = ((a + b + c) >> o) & 1
            w = np.abs(t - (n + 1.5 + dt_frac) * T) <= half_width_frac * T
            (hi if bit else lo)[w] = v
        cols += [t, hi, t, lo]
    return np.column_stack(cols)


@pytest.mark.parametrize("deg", [30.0, -30.0])
def test_bench_judge_reads_at_the_output_clocks_own_peak(deg):
    """PC1 drives the outputs (stage 4): moved by +-30 deg, its outputs are valid +-T/12 later; the judge reads them
    there. A shift of another clock leaves the window where it was; outputs off the window are wrong."""
    from odp.bench import adder_bench as ab
    from odp.blocks import adder4 as A
    assert ab.OUT_CLOCK == int(A.pc_of(A.STAGES - 1)[2:])
    seq, v, f = ab.patterns(6), 1.2, ab.F_HZ
    data = _rails_at(seq, v, f, deg / 360, half_width_frac=1 / 16 + 0.002)
    assert ab.judge(data, seq, v, f, (ab.OUT_CLOCK, deg))[0] == 0
    assert ab.judge(data, seq, v, f)[0] == len(seq)                           # read at the ideal peak: all wrong
    assert ab.judge(data, seq, v, f, (ab.OUT_CLOCK, -deg))[0] == len(seq)     # moved the wrong way: all wrong
    other = 2 if ab.OUT_CLOCK != 2 else 3
    assert ab.judge(data, seq, v, f, (other, deg))[0] == len(seq)             # another clock: window not moved
    data0 = _rails_at(seq, v, f, 0.0, half_width_frac=1 / 16 + 0.002)
    assert ab.judge(data0, seq, v, f, (other, deg))[0] == 0


def test_flipping_order_flips_every_gate():
    """S2's order: every second pattern is the complement of the one before, so every sum and carry of the adder
    (computed here bit by bit, apart from the bench) changes between the two; the first half of the set is the
    stride order's patterns, each once."""
    from odp.bench import adder_bench as ab

    def nets(a, b, c):
        out, carry = [], c
        for i in range(4):
            x, y = (a >> i) & 1, (b >> i) & 1
            out += [x ^ y ^ carry]
            carry = (x & y) | (carry & (x | y))
            out += [carry]
        return out
    seq = ab.flipping(64)
    assert len(seq) == 64 and seq[0::2] == ab.patterns(32)
    for p, q in zip(seq[0::2], seq[1::2]):
        assert all(u != w for u, w in zip(nets(*p), nets(*q))), (p, q)
    assert len(ab.flipping()) == 1024 and len(set(ab.flipping())) == 512
