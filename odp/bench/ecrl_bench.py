"""Truth-table bench of one ECRL gate in ngspice, four-phase sinusoidal power clocks.

    python -m odp.bench.ecrl_bench --kit sky130 --gate xor [--profile short|full] [--minpeak]

Set-up (one deck per gate, kit, corner and temperature; the supplies run in one ngspice call):
  * PC1..PC4 = V/2 - V/2·cos(ωt - (i-1)·90°) (odp.sizing.clock_sources), 13.56 MHz by default.
  * Each dual-rail input is driven by an ECRL buffer on PC1 (not an ideal step). That buffer's own
    input is ideal: PC4's waveform gated by the bit (a B source), i.e. a perfect PC4 stage.
  * The gate under test (DUT) sits on PC2 and is loaded by an ECRL buffer on PC3 on each output rail.
  * Cycle k applies one input combination; every combination appears twice (ascending, then
    descending order, so each follows a different predecessor), after one warm-up cycle.
  * Check: in a window of ±T/16 around PC2's peak (PC2 >= 0.96·V) the rail that should be high stays
    >= 0.8·V and the other stays <= 0.2·V. `margin_v` = worst (min high - max low) over all cycles.
  * Energy per cycle of the DUT = ∫ Σ v(pin)·i(pin) dt over every DUT pin (0 V probes), over all checked
    cycles / their count; the PC2 energy alone (which feeds only the DUT) is kept beside it.
Figures are written as odp-figure/1 JSON (see odp.spec) into build/<kit>/figures/ecrl/.
"""
from __future__ import annotations

import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from odp import stamp
from odp.bench import ngspice as ng
from odp.cells import ecrl
from odp.errors import ArgumentParser, OdpInputError, Range, require
from odp.kit.base import pdk_root
from odp.sizing import clock_sources

F_HZ = 13.56e6
HI, LO = 0.8, 0.2          # valid-level thresholds as a fraction of the power-clock peak
STEPS = 200               # max time step T/STEPS: energy within 1 % of T/400 (docs/cells.md), half the run time
PHASES = ["pc1", "pc2", "pc3", "pc4"]

# S1 supply ends per kit (spec/spec.json row S1) and CI corners: (corner, temp, supply)
S1 = {"sky130": (1.4, 1.8), "ihp-sg13g2": (0.9, 1.2)}


def short_conditions(k) -> list[tuple[str, float, float]]:
    lo, hi = S1[k.name]
    return [("tt", 27.0, hi), ("ss", -40.0, lo), ("ff", 125.0, hi)]


@dataclass
class Result:
    kit: str
    gate: str
    corner: str
    temp_c: float
    v_peak: float
    f_hz: float
    source: str                      # 'schematic', 'extracted', or the caller's name for its netlist
    ok: bool
    margin_v: float
    e_cycle_j: float                 # energy absorbed by the DUT from all its pins, per cycle
    e_pc_j: float                    # energy drawn from the DUT's power clock (PC2) alone, per cycle
    failures: list = field(default_factory=list)   # (cycle, inputs, expected, v_high_min, v_low_max)
    seconds: float = 0.0


def _dut_subckt(k, gate: str, size, netlist: str | None) -> tuple[str, list[str]]:
    """The DUT subcircuit text (named 'dut') and its pin order."""
    t = ecrl.topology(gate)
    if netlist is not None:
        # the top cell is the last subcircuit of an extracted netlist (children come first)
        heads = list(re.finditer(r"^\s*\.subckt\s+(\S+)\s+([^\n]*)$", netlist, re.M | re.I))
        require(bool(heads), "netlist", netlist[:60], "a SPICE text with a .subckt")
        top, pins = heads[-1].group(1), heads[-1].group(2).split()
        pins = [p for p in pins if "=" not in p]
        body = netlist[:heads[-1].start()] + re.sub(r"^(\s*\.subckt\s+)\S+", r"\1dut", netlist[heads[-1].start():],
                                                   count=1, flags=re.M | re.I)
        body = re.sub(rf"^(\s*\.ends)\s+{re.escape(top)}\s*$", r"\1 dut", body, flags=re.M | re.I)
        body = "\n".join(l for l in body.splitlines() if not l.strip().lower().startswith(".end ") and l.strip().lower() != ".end")
        return body + "\n", pins
    devs = ecrl.devices(t, ecrl.size_for(k, size))
    pins = ecrl.pins(t)
    return "\n".join([f".subckt dut {' '.join(pins)}", *ecrl.sim_lines(k, devs), ".ends dut", ""]), pins


def sequence(gate: str) -> list[dict[str, bool]]:
    c = ecrl.combos(ecrl.topology(gate))
    return [c[-1]] + c + c[::-1]     # warm-up, ascending, descending


def deck(k, gate: str, supplies: list[float], *, corner: str = "tt", temp_c: float = 27.0, f_hz: float = F_HZ,
         size=None, netlist: str | None = None) -> tuple[str, list]:
    """The bench deck and the list of (cycle, inputs, expected) it checks."""
    t = ecrl.topology(gate)
    require(len(supplies) >= 1 and all(0.2 <= v <= 3.6 for v in supplies), "supplies", supplies, "0.2 .. 3.6 V each")
    T = 1.0 / f_hz
    seq = sequence(gate)
    n = len(seq)
    dut, dut_pins = _dut_subckt(k, gate, size, netlist)
    drv = ecrl.subckt_text(k, ecrl.topology("buf"), ecrl.size_for(k), "ecrl_drv")
    lines = [f"* ECRL truth-table bench: {gate} on {k.name} {corner} {temp_c:g} C",
             *ng.model_lines(k, corner), f".temp {temp_c:g}", f".param vpk={supplies[0]:g}", drv, dut]
    for src in clock_sources(PHASES, 1.0, f_hz):      # amplitude set by the parameter below
        name, node, gnd, _ = src.split(" ", 3)
        ph = src.rsplit(" ", 1)[1].rstrip(")")
        lines.append(f"{name} {node} {gnd} SIN({{vpk/2}} {{vpk/2}} {f_hz:g} 0 0 {ph})")
    for x in t.inputs:
        # bit for cycle j holds from j·T - T/4 (PC4 at zero) for one period
        pts = ["0 0"]
        for j, v in enumerate(seq):
            t0 = max(j * T - T / 4, 0.0)
            pts += [f"{t0 + 1e-12:.6g} {int(v[x])}", f"{(j + 1) * T - T / 4:.6g} {int(v[x])}"]
        lines += [f"Vd_{x} d_{x} 0 PWL({' '.join(pts)})",
                  f"Bs_{x} s_{x} 0 V=v(pc4)*v(d_{x})", f"Bs_{x}b s_{x}b 0 V=v(pc4)*(1-v(d_{x}))",
                  f"Xdrv_{x} pc1 0 s_{x} s_{x}b {x} {x}b ecrl_drv"]
    # every DUT pin through a 0 V probe, so the energy the DUT absorbs from all its terminals is measured
    # (coupling capacitance between nets of different phases moves energy between clocks: the PC2 supply
    # alone is not the gate's dissipation)
    nets = {"pc": "pc2", "vss": "0"}
    for p in dut_pins:
        lines.append(f"Vm_{p} {nets.get(p, p)} dut_{p} 0")
    lines.append(f"Xdut {' '.join('dut_' + p for p in dut_pins)} dut")
    pdut = " + ".join(f"v(dut_{p})*i(Vm_{p})" for p in dut_pins)
    lines.append("Xld pc3 0 out outb lo lob ecrl_drv")
    step = T / STEPS
    # uic: start from all nodes at 0 V instead of an operating point; the extracted netlists at ss/-40 C
    # needed gmin/source stepping to fail before ngspice found one (the warm-up cycle absorbs the start)
    lines += [f".tran {step:g} {n * T:g} 0 {step:g} uic", ".control"]
    checks = []
    for j, v in enumerate(seq[1:], 1):
        exp = bool(t.func(v))
        checks.append((j, v, exp))
    for i, vp in enumerate(supplies):
        # the netlist is read with vpk = supplies[0]; `reset` re-reads it (the whole model library: seconds
        # on sky130), so only a later supply pays for it
        lines += ([f"alterparam vpk={vp:g}", "reset"] if i else []) + ["run", "let p2 = -v(pc2)*i(Vpc2)", f"let pd = {pdut}",
                  f"meas tran e_{i} integ pd from={T:g} to={n * T:g}",
                  f"meas tran epc_{i} integ p2 from={T:g} to={n * T:g}"]
        for j, v, exp in checks:
            c = j * T + 3 * T / 4
            hi, lo = ("out", "outb") if exp else ("outb", "out")
            lines += [f"meas tran h_{i}_{j} min v({hi}) from={c - T / 16:g} to={c + T / 16:g}",
                      f"meas tran l_{i}_{j} max v({lo}) from={c - T / 16:g} to={c + T / 16:g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines), checks


def run(k, gate: str, supplies: list[float], *, corner: str = "tt", temp_c: float = 27.0, f_hz: float = F_HZ,
        size=None, netlist: str | None = None, source: str | None = None,
        tag: str = "", outdir=None) -> list[Result]:
    """Run the bench at each supply; one Result per supply. `netlist`: SPICE text whose last subcircuit is the
    gate under test, in place of its schematic; `source`: the name its results and run folder carry (default
    'extracted' with a netlist, 'schematic' without)."""
    text, checks = deck(k, gate, supplies, corner=corner, temp_c=temp_c, f_hz=f_hz, size=size,
                        netlist=netlist)
    src = source or ("extracted" if netlist else "schematic")
    name = f"ecrl_{gate}_{src}_{corner}_{temp_c:g}C{tag}"
    req = [f"e_{i}" for i in range(len(supplies))]
    t0 = time.monotonic()
    sim = ng.run(k, name, text, require=tuple(req), outdir=outdir and Path(outdir) / name)
    secs = time.monotonic() - t0
    out = []
    ncyc = len(checks)
    for i, vp in enumerate(supplies):
        fails, margin = [], float("inf")
        for j, v, exp in checks:
            h, l = sim[f"h_{i}_{j}"], sim[f"l_{i}_{j}"]
            margin = min(margin, h - l)
            if h < HI * vp or l > LO * vp:
                fails.append((j, {a: int(b) for a, b in v.items()}, int(exp), round(h, 4), round(l, 4)))
        out.append(Result(k.name, gate, corner, temp_c, vp, f_hz, src, not fails, margin,
                          sim[f"e_{i}"] / ncyc, sim[f"epc_{i}"] / ncyc, fails, secs))
    return out


def lowest_passing(runs) -> float | None:
    """The lowest peak (V) at which the gate passed and passed at every tested peak above it; None when the
    highest tested peak fails. `runs`: (peak, passed) pairs in any order."""
    fails = [v for v, ok in runs if not ok]
    return min((v for v, ok in runs if ok and all(v > f for f in fails)), default=None)


def min_peak(k, gate: str, *, corner: str, temp_c: float, step: float = 0.1, floor: float | None = None,
             jobs: int = 2, **kw) -> tuple[float | None, list[Result]]:
    """Lowest power-clock peak, on a `step` grid below the kit's S1 low end, at which the gate and every
    tested peak above it pass. Tested: S1 high, S1 low, then S1 low - step, ... down to `floor`
    (default 0.4 x S1 high). Decks of at most 3 supplies run in parallel (one long deck timed out)."""
    lo, hi = S1[k.name]
    floor = round(0.4 * hi, 2) if floor is None else floor
    vs = [hi, lo] + [round(lo - i * step, 4) for i in range(1, int((lo - floor) / step + 1e-9) + 1)]
    chunks = [vs[i:i + 3] for i in range(0, len(vs), 3)]
    if jobs > 1:
        with ThreadPoolExecutor(jobs) as ex:
            parts = list(ex.map(lambda c: run(k, gate, c[1], corner=corner, temp_c=temp_c, tag=f"_minpeak{c[0]}",
                                              **kw), enumerate(chunks)))
    else:                             # one at a time: the chunks below a failing one are not needed
        parts = []
        for i, c in enumerate(chunks):
            parts.append(run(k, gate, c, corner=corner, temp_c=temp_c, tag=f"_minpeak{i}", **kw))
            if not all(r.ok for r in parts[-1]):
                break
    res = [r for p in parts for r in p]
    return lowest_passing([(r.v_peak, r.ok) for r in res]), res


def min_peak_bisect(k, gate: str, *, corner: str, temp_c: float, step: float = 0.1, floor: float | None = None,
                    **kw) -> tuple[float | None, list[Result]]:
    """min_peak's answer with fewer runs (for the corner grid): both S1 ends, then a bisection on the same
    `step` grid below the low end. Assumes pass/fail is monotonic in the peak (every linear min_peak search
    in docs/cells.md was: all pass above the minimum, all fail below)."""
    lo, hi = S1[k.name]
    floor = round(0.4 * hi, 2) if floor is None else floor
    res = run(k, gate, [hi, lo], corner=corner, temp_c=temp_c, tag="_ends", **kw)
    if not res[0].ok:
        return None, res
    if not res[1].ok:
        return hi, res
    cand = [round(lo - i * step, 4) for i in range(1, int((lo - floor) / step + 1e-9) + 1)]   # descending
    good, a, b = lo, 0, len(cand) - 1
    while a <= b:
        m = (a + b) // 2
        r = run(k, gate, [cand[m]], corner=corner, temp_c=temp_c, tag=f"_bisect{m}", **kw)[0]
        res.append(r)
        if r.ok:
            good, a = cand[m], m + 1
        else:
            b = m - 1
    return good, res


def figure_file(k, results: list[Result], bench: str, outdir: Path | None = None) -> Path:
    """Write results as odp-figure/1: one figure per result, rows ECRL_E (J/cycle) and ECRL_ERR (count)."""
    d = Path(outdir) if outdir else ng.build_dir(k.name) / "figures" / "ecrl"
    d.mkdir(parents=True, exist_ok=True)
    figs = []
    for r in results:
        cond = {"gate": r.gate, "corner": r.corner, "temp_c": r.temp_c, "supply_v": r.v_peak, "f_hz": r.f_hz,
                "netlist": r.source}
        figs.append({"row": "ECRL_E", "value": r.e_cycle_j, "unit": "J", "conditions": cond})
        figs.append({"row": "ECRL_E_PC", "value": r.e_pc_j, "unit": "J", "conditions": cond})
        figs.append({"row": "ECRL_ERR", "value": len(r.failures), "unit": "count", "conditions": cond})
        figs.append({"row": "ECRL_MARGIN", "value": r.margin_v, "unit": "V", "conditions": cond})
    p = d / f"{bench}.json"
    p.write_text(json.dumps({"schema": "odp-figure/1", "kit": k.name, "bench": bench, "figures": figs,
                             "results": [asdict(r) for r in results]}, indent=1))
    return p


def short(k, gates=ecrl.NAMES, jobs: int = 2, **kw) -> list[Result]:
    """CI profile: every gate at tt/27 C/high supply, ss/-40 C/low supply, ff/125 C/high supply."""
    tasks = [(g, c, t, v) for g in gates for c, t, v in short_conditions(k)]
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda a: run(k, a[0], [a[3]], corner=a[1], temp_c=a[2], **kw)[0], tasks))
    return res


GRID_CORNERS = ("tt", "ss", "ff")
GRID_TEMPS = (-40.0, 27.0, 125.0)
DOCS = Path(__file__).resolve().parents[2] / "docs"


@dataclass
class GridPoint:
    """One gate at one corner and temperature on one netlist: energy per cycle at both S1 ends and the
    lowest power-clock peak (0.1 V grid) at which it and every tested peak above it pass."""
    gate: str
    corner: str
    temp_c: float
    source: str
    e_hi_j: float | None
    e_lo_j: float | None
    ok_hi: bool
    ok_lo: bool
    v_min: float | None


def grid(k, gates=ecrl.NAMES, corners=GRID_CORNERS, temps=GRID_TEMPS, sources=("schematic", "extracted"),
         log=print, only: list[tuple[str, float]] | None = None,
         jobs: int = 1) -> tuple[list[GridPoint], list[Result]]:
    """The gate corner grid: every gate x corner x temperature x netlist, min_peak_bisect at each point
    (which also runs both S1 ends, whose energies are kept). Points run `jobs` at a time (each point is a
    chain of ngspice processes; the bisection inside a point is sequential by nature)."""
    for c in corners:
        require(c in ("tt", "ss", "ff", "sf", "fs"), "corner", c, "tt, ss, ff, sf, fs")
    lo, hi = S1[k.name]
    points, raw = [], []
    for g in gates:
        ecrl.topology(g)
        net = extracted_netlist(k, g) if "extracted" in sources else None
        tasks = [(src, c, t) for src in sources for c, t in only or [(c, t) for c in corners for t in temps]]

        def one(task, g=g, net=net):
            src, c, t = task
            t0 = time.monotonic()
            v, rs = min_peak_bisect(k, g, corner=c, temp_c=t, source=src,
                                    netlist=net if src == "extracted" else None)
            by = {r.v_peak: r for r in rs}
            p = GridPoint(g, c, t, src, by[hi].e_cycle_j if hi in by else None,
                          by[lo].e_cycle_j if lo in by else None, hi in by and by[hi].ok,
                          lo in by and by[lo].ok, v)
            log(f"{g:6s} {src:10s} {c} {t:5.0f} C  E(S1 high) {_fj(p.e_hi_j)}  E(S1 low) {_fj(p.e_lo_j)}"
                f"  min peak {p.v_min if v is not None else 'none'} V  ({time.monotonic() - t0:.0f} s)")
            return p, rs

        with ThreadPoolExecutor(max(1, jobs)) as ex:
            for p, rs in ex.map(one, tasks):
                points.append(p)
                raw += rs
    return points, raw


def _fj(e) -> str:
    return "–" if e is None else f"{e * 1e15:.2f}"


def grid_files(k, points: list[GridPoint], raw: list[Result], outdir: Path | None = None,
               md: Path | None = None) -> tuple[Path, Path]:
    """JSON figures (ECRL_E at both ends, ECRL_VMIN per point) and the markdown table docs/ecrl-corners-<kit>.md."""
    d = Path(outdir) if outdir else ng.build_dir(k.name) / "figures" / "ecrl"
    d.mkdir(parents=True, exist_ok=True)
    lo, hi = S1[k.name]
    figs = []
    for p in points:
        cond = {"gate": p.gate, "corner": p.corner, "temp_c": p.temp_c, "f_hz": F_HZ, "netlist": p.source}
        for v, e, ok in ((hi, p.e_hi_j, p.ok_hi), (lo, p.e_lo_j, p.ok_lo)):
            if e is not None:
                figs.append({"row": "ECRL_E", "value": e, "unit": "J", "conditions": dict(cond, supply_v=v)})
                figs.append({"row": "ECRL_OK", "value": int(ok), "unit": "bool", "conditions": dict(cond, supply_v=v)})
        # no passing peak at all is written as the S1 high end + 1 V: a figure that fails any limit
        figs.append({"row": "ECRL_VMIN", "value": p.v_min if p.v_min is not None else hi + 1.0, "unit": "V",
                     "conditions": cond})
    js = d / "ecrl_grid.json"
    run = stamp.run_stamp()
    js.write_text(json.dumps({"schema": "odp-figure/1", "kit": k.name, "bench": "ecrl_grid", "run": run, "figures": figs,
                              "points": [asdict(p) for p in points], "results": [asdict(r) for r in raw]}, indent=1))
    md = md or DOCS / f"ecrl-corners-{k.name}.md"
    key = {(p.gate, p.corner, p.temp_c, p.source): p for p in points}
    rows = sorted({(p.gate, p.corner, p.temp_c) for p in points},
                  key=lambda r: (ecrl.NAMES.index(r[0]), GRID_CORNERS.index(r[1]) if r[1] in GRID_CORNERS else 9, r[2]))
    sizes = ecrl.size_for(k)
    run_pts = sorted({(p.corner, p.temp_c) for p in points})
    full = len(run_pts) == len(GRID_CORNERS) * len(GRID_TEMPS)
    scope = ("" if full else "**Subset run** (`ONLY=" + ",".join(f"{c}/{t:g}" for c, t in run_pts)
             + "`): the other corner/temperature points of the grid were not run. ")
    lines = [f"# ECRL gate corner grid — {k.name}", "",
             f"Generated by `make ecrl-grid KIT={k.name}` (`python -m odp.bench.ecrl_bench --kit {k.name} --grid`); "
             f"figures: `build/{k.name}/figures/ecrl/ecrl_grid.json`. Default size wn/wp = {sizes.wn_um}/{sizes.wp_um} µm, "
             f"{F_HZ / 1e6:g} MHz four-phase sine clocks, bench of `odp/bench/ecrl_bench.py` (docs/cells.md). Written at "
             f"{stamp.text(run)} (with --resume, points kept from earlier runs of the same grid). " + scope, "",
             f"E = energy per cycle absorbed by the gate (fJ) at the S1 ends {hi} V / {lo} V (FAIL = a truth-table "
             f"error at that peak); Vmin = lowest power-clock peak on a 0.1 V grid below {lo} V at which the gate and "
             "every tested peak above it pass (drivers at the same peak; bisection on the 0.1 V grid, "
             "`min_peak_bisect`). Extracted: "
             + ("Magic extresist R+C." if k.name == "sky130" else "klayout-pex 2.5D R+C."), "",
             f"| gate | corner | T °C | sch E {hi} V | sch E {lo} V | sch Vmin | ext E {hi} V | ext E {lo} V | ext Vmin |",
             "|---|---|---|---|---|---|---|---|---|"]

    def cell(p, which):
        if p is None:
            return "n/a"
        if which == "v":
            return "none" if p.v_min is None else f"{p.v_min:g}"
        e, ok = (p.e_hi_j, p.ok_hi) if which == "hi" else (p.e_lo_j, p.ok_lo)
        return _fj(e) if ok else f"**FAIL** ({_fj(e)})"
    for g, c, t in rows:
        ps, pe = key.get((g, c, t, "schematic")), key.get((g, c, t, "extracted"))
        lines.append(f"| {g} | {c} | {t:g} | " + " | ".join(cell(p, w) for p in (ps, pe) for w in ("hi", "lo", "v")) + " |")
    md.write_text("\n".join(lines) + "\n")
    return js, md


CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "ecrl"


def case_path(k, gate: str) -> Path:
    return CASES / f"{k.name}_{gate}_tt.sp"


def stored_form(text: str) -> str:
    """A deck as stored under tests/cases: the kit root written as {PDK_ROOT} (no machine path in the tree)."""
    return text.replace(str(pdk_root()), "{PDK_ROOT}")


def write_cases(k) -> list[Path]:
    """Store each gate's bench deck (tt, 27 C, S1 high) under tests/cases/ecrl/ (a test keeps them current)."""
    CASES.mkdir(parents=True, exist_ok=True)
    out = []
    for g in ecrl.NAMES:
        text, _ = deck(k, g, [S1[k.name][1]])
        p = case_path(k, g)
        p.write_text(stored_form(text) + "\n")
        out.append(p)
    return out


def extracted_netlist(k, gate: str, size=None) -> str:
    """Draw `gate`, extract R and C with the kit's sign-off PEX, return the netlist text."""
    from odp.cells.ecrl import draw
    g = draw(k, gate, size)
    d = ng.build_dir(k.name) / "ecrl" / gate
    gds, sp = g.write(d)
    kw = {} if k.name == "sky130" else {"spice": sp}   # kpex wants the schematic
    return k.signoff.pex(gds, g.cell.name, d / "pex", **kw).netlist.read_text()


def main(argv=None) -> int:
    from odp import kit
    ap = ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--gate", action="append", help="default: all gates")
    ap.add_argument("--profile", choices=("short", "full"), default="short")
    ap.add_argument("--minpeak", action="store_true", help="also find the minimum power-clock peak")
    ap.add_argument("--extracted", action="store_true",
                    help="bench the R+C extracted netlist of each drawn gate (k.signoff.pex) instead of the schematic")
    ap.add_argument("--jobs", type=int, allowed=Range(1), default=2)
    ap.add_argument("--grid", action="store_true",
                    help="corner grid: tt/ss/ff x -40/27/125 C x schematic/extracted, energy and minimum peak "
                         "per gate; writes build/<kit>/figures/ecrl/ecrl_grid.json and docs/ecrl-corners-<kit>.md")
    ap.add_argument("--only", help="with --grid: a subset of corner/temperature points, e.g. tt/27,ss/-40,ff/125")
    ap.add_argument("--md", help="with --grid: markdown table path (default docs/ecrl-corners-<kit>.md)")
    ap.add_argument("--resume", action="store_true",
                    help="with --grid: keep the gates already complete in build/<kit>/figures/ecrl/ecrl_grid.json")
    ap.add_argument("--write-cases", action="store_true", help="store the tt decks under tests/cases/ecrl and exit")
    a = ap.parse_args(argv)
    k = kit(a.kit)
    if a.write_cases:
        for p in write_cases(k):
            print(p)
        return 0
    gates = a.gate or list(ecrl.NAMES)
    for g in gates:
        ecrl.topology(g)
    if a.grid:
        only = None
        if a.only:
            try:
                only = [(c, float(t)) for c, t in (x.split("/") for x in a.only.split(","))]
            except ValueError:
                raise OdpInputError("only", a.only, "corner/temp_c,... e.g. tt/27,ss/-40") from None
            for c, _ in only:
                require(c in ("tt", "ss", "ff", "sf", "fs"), "only", a.only, "corners tt, ss, ff, sf, fs")
        pts, raw = [], []
        prev = ng.build_dir(k.name) / "figures" / "ecrl" / "ecrl_grid.json"
        if a.resume and prev.exists():
            doc = json.loads(prev.read_text())
            want = only or [(c, t) for c in GRID_CORNERS for t in GRID_TEMPS]
            for g in list(gates):
                mine = [GridPoint(**p) for p in doc["points"] if p["gate"] == g]
                if {(p.corner, p.temp_c, p.source) for p in mine} >= {(c, t, s) for c, t in want
                                                                       for s in ("schematic", "extracted")}:
                    pts += mine
                    raw += [Result(**r) for r in doc["results"] if r["gate"] == g]
                    gates.remove(g)
                    print(f"{g}: complete in {prev}, kept")
        for g in gates:               # files rewritten after each gate: a long grid leaves its finished part
            p_, r_ = grid(k, [g], only=only, jobs=a.jobs)
            pts, raw = pts + p_, raw + r_
            js, md = grid_files(k, pts, raw, md=Path(a.md) if a.md else None)
        print(f"figures: {js}\ntable: {md}")
        return 1 if any(not (p.ok_hi and p.ok_lo) for p in pts) else 0
    lo, hi = S1[k.name]
    if a.profile == "short":
        conds = short_conditions(k)
    else:
        conds = [(c, t, v) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40.0, 27.0, 125.0) for v in (lo, hi)]
    tasks = [(g, c, t, v) for g in gates for c, t, v in conds]
    nets = {g: extracted_netlist(k, g) for g in gates} if a.extracted else {}
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda x: run(k, x[0], [x[3]], corner=x[1], temp_c=x[2], netlist=nets.get(x[0]))[0], tasks))
    p = figure_file(k, res, f"ecrl_truth_{a.profile}" + ("_extracted" if a.extracted else ""))
    bad = 0
    print(f"{'gate':6s} {'corner':6s} {'T':>5s} {'V':>5s} {'ok':3s} {'margin V':>8s} {'E/cycle fJ':>10s} {'E_pc fJ':>8s}")
    for r in res:
        bad += not r.ok
        print(f"{r.gate:6s} {r.corner:6s} {r.temp_c:5.0f} {r.v_peak:5.2f} {'yes' if r.ok else 'NO':3s} "
              f"{r.margin_v:8.3f} {r.e_cycle_j * 1e15:10.3f} {r.e_pc_j * 1e15:8.3f}")
    if a.minpeak:
        mp = []
        mtasks = [(g, c, t) for g in gates for c, t, _ in short_conditions(k)]
        found = [min_peak(k, g, corner=c, temp_c=t, jobs=a.jobs) for g, c, t in mtasks]
        for (g, c, t), (v, rs) in zip(mtasks, found):
            print(f"min peak {g:6s} {c:3s} {t:5.0f} C: {v if v is not None else 'none'} V")
            mp += rs
        figure_file(k, mp, "ecrl_minpeak")
    print(f"figures: {p}")
    return 1 if bad else 0


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.bench.ecrl_bench"))
