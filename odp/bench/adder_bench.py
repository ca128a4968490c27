"""Benches of the 4-bit ECRL adder (issue 5) in ngspice, figures as odp-figure/1 JSON for odp.spec.

    python -m odp.bench.adder_bench --kit sky130 --short [--extracted]     # CI form
    python -m odp.bench.adder_bench --kit sky130 --full --extracted        # every bench, full grids
    python -m odp.bench.adder_bench --kit sky130 --bench phase --full      # one bench

Benches (issue 5 numbering): 1 exhaustive add (row S1), 2 phase sweep (S2, power per clock, PNG),
6 energy against the extracted-RC model (S3 as written at 13.56 MHz, and
the two-term model of the added row S3P at 30 MHz), 7 supply sweep (lowest passing peak), 8 temperature.

Set-up: PC1..PC4 = V/2 - V/2·cos(ωt - φ_k), φ_k = (k-1)·90° (+ an offset on one clock for the phase
sweep), 13.56 MHz. Pattern n (A, B, Cin; 512 of them, one per power-clock cycle, streamed through the
pipeline) enters as an ideal PC4 stage: each input rail is PC4's waveform gated by its bit (a B source),
bits change while PC4 is at zero. Stage 0 evaluates on PC1, stage 4 (S[3:0], Cout) one cycle later on
PC1 again: pattern n is read in a window of ±T/16 around PC1's peak at (n + 1.5)·T (PC1's own peak when the
phase sweep moves PC1). Each output rail pair is loaded by an ECRL buffer on PC2 (the next stage a real design would have). A result is correct
when the rail that should be high is >= 0.8·V and the other <= 0.2·V over the whole window.
Energy per cycle: ∫ v·i of each power clock over n whole cycles from 2T (the first cycle is left out: its
energy depends on the state the start leaves the latches in, not on the patterns) / n.
The device under test is the adder's schematic (cells' simulation subcircuits wired as the routed
block's LVS reference) or the R+C netlist extracted from the finished tile (`--extracted`).

Simulation settings (compared by `make adder4-speed KIT=..` on 8 patterns; rules tested in
tests/test_adder_bench_speed.py):
REFERENCE keeps the earlier settings: the netlist as extracted, ngspice defaults (Sparse 1.3
solver), DC operating point, max step T/100. FAST shorts the wire resistors below R_MAX_OHM (per kit)
and eliminates the fill's floating nodes exactly (odp.bench.rc_reduce: a few ohms beside kilo-ohm channels, RC corners at THz), uses the KLU solver
(ngspice 45 is built with it but starts with Sparse) and starts the transient from 0 V (`uic`: no DC
operating point, which on the 40k-node netlist costs time and, with KLU, ends in gmin/source-stepping
failures before the transient op rescues it; the first cycle is outside the energy window anyway);
same max step T/100 (T/50 moved the energy by 2.5 %).
"""
from __future__ import annotations

import sys

import json
import math
import re
import time
from pathlib import Path

import numpy as np

from odp.bench import ngspice as ng
from odp.bench import rc_reduce
from odp.errors import ArgumentParser, Range, require

F_HZ = 13.56e6
HI, LO = 0.8, 0.2
# Wire-resistor threshold of the FAST setting, per kit. sky130: 10 ohm (vias 9.3 ohm; energy -0.013 %).
# SG13G2: 20 ohm. Its 624 contact resistors of 10-20 ohm (17 ohm Cont) kept the PSP Newton iteration at
# ~23 iterations per time point (3 with them shorted): 2 patterns did not finish in 35 min. Shorted, 8 patterns
# run in 17 s. On the extracted sum gate (1.2 V, tt), shorting below 10 / 50 ohm moved the energy by -0.06 % /
# -0.11 % and the margin by < 0.1 mV (tests/test_adder_bench_speed.py holds 20 ohm to 0.5 % and 5 mV); every adder net's total series R is < 160 ohm beside kilo-ohm channels.
R_MAX_OHM = {"sky130": 10.0, "ihp-sg13g2": 20.0}
REFERENCE = {"name": "reference", "r_max_ohm": 0.0, "floating": False, "options": (), "steps": 100, "uic": False}
FAST = {"name": "fast", "r_max_ohm": None, "floating": True, "options": (".options klu noinit",), "steps": 100,
        "uic": True}
S1 = {"sky130": (1.4, 1.8), "ihp-sg13g2": (0.9, 1.2)}
BITS = 4
ROOT = Path(__file__).resolve().parents[2]
IMG = ROOT / "docs" / "img"


def patterns(n: int | None = None) -> list[tuple[int, int, int]]:
    """All 512 (a, b, cin), ordered so that every bit toggles often (a fixed stride through the set)."""
    allp = [(i & 15, (i >> 4) & 15, (i >> 8) & 1) for i in range(512)]
    order = [(i * 167) % 512 for i in range(512)]          # 167 is odd: a permutation of 0..511
    seq = [allp[j] for j in order]
    return seq[:n] if n else seq


def flipping(n: int | None = None) -> list[tuple[int, int, int]]:
    """The phase sweep's pattern order (row S2): each pattern of `patterns()` followed by its complement
    (~A, ~B, ~Cin). A full adder is self-dual, so the complement flips every carry and every sum: between the two,
    every gate of the adder changes its output. A gate whose clock is off reads its inputs early or late, and a
    latch that does not resolve keeps the previous pattern's value (docs/adder4.md, "S2 at the slow cold corner");
    only a sequence in which that value is wrong shows the miss, and this one makes it wrong at every gate on every
    second pattern, for both directions of each signal (512 patterns: each pattern appears twice)."""
    out = []
    for a, b, c in patterns():
        out += [(a, b, c), (15 - a, 15 - b, 1 - c)]
    return out[:n] if n else out


ORDERS = {"stride": patterns, "flipping": flipping}
_DUT_CACHE: dict = {}


def dut_text(k, kit_dir: Path, extracted: bool, r_max_ohm: float | None = 0.0,
             floating: bool = True) -> tuple[str, list[str]]:
    """The adder as a subcircuit 'adder4' and its pin order: schematic or extracted (with the resistors
    below r_max_ohm shorted and, with `floating`, the fill's capacitor-only nodes eliminated exactly,
    odp.bench.rc_reduce; r_max_ohm = 0 and floating=False = the netlist as extracted; None = the kit's
    R_MAX_OHM)."""
    import odp
    r_max_ohm = R_MAX_OHM[k.name] if r_max_ohm is None else r_max_ohm
    if extracted:
        p = Path((kit_dir / "pex_netlist.txt").read_text().strip())
        key = (str(p), p.stat().st_mtime, r_max_ohm, floating)
        if key not in _DUT_CACHE:
            text = p.read_text()
            if r_max_ohm > 0 or floating:
                text, _ = rc_reduce.reduce_netlist(text, r_max_ohm, floating=floating)
            _DUT_CACHE[key] = text
        text = _DUT_CACHE[key]
    else:
        ref = (kit_dir / "adder4.spice").read_text()
        top = re.search(r"^\.subckt adder4 .*?^\.ends adder4", ref, re.M | re.S).group(0)
        from odp.blocks.adder4 import cells_of
        subs = [c.sim_spice(k) for c in cells_of(k).values()]       # the sizes the adder is drawn with
        text = "\n".join(subs) + "\n" + top + "\n"
    heads = list(re.finditer(r"^\s*\.subckt\s+adder4\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I))
    require(bool(heads), "netlist", str(kit_dir), "a netlist with .subckt adder4")
    pins = [p for p in heads[-1].group(1).replace("\n+", " ").split() if "=" not in p]
    text = "\n".join(l for l in text.splitlines() if l.strip().lower() != ".end")
    return text, pins


def clock_lines(v_peak: float, f_hz: float, shift: tuple[int, float] | None = None) -> list[str]:
    """PC1..PC4, 90° apart; shift=(clock 1..4, degrees) delays one clock by that many degrees."""
    out = []
    for i in range(4):
        ph = -90.0 - 90.0 * i - (shift[1] if shift and shift[0] == i + 1 else 0.0)
        out.append(f"Vpc{i + 1} pc{i + 1} 0 SIN({v_peak / 2:g} {v_peak / 2:g} {f_hz:g} 0 0 {ph:g})")
    return out


def body(k, text: str, pins: list[str], seq, f_hz: float, clocks: list[str] = ()) -> list[str]:
    """DUT, `clocks`, the ideal PC4-stage input drivers for `seq` and the ECRL buffer loads (no models).
    The order (subcircuits, clock sources, then the stimulus and instances) is what odp.bench.pcgen_bench
    reads to put the adder behind its generator: keep it."""
    from odp.cells import ecrl
    T = 1.0 / f_hz
    lines = [text, ecrl.subckt_text(k, ecrl.topology("buf"), ecrl.size_for(k), "ld_buf"), *clocks]
    bits: dict = {}
    for a, b, c in seq:
        for i in range(BITS):
            bits.setdefault(f"A{i}", []).append((a >> i) & 1)
            bits.setdefault(f"B{i}", []).append((b >> i) & 1)
        bits.setdefault("CIN", []).append(c)
    for name, vals in bits.items():
        pts = ["0 0"]
        for j, v in enumerate(vals):
            t0 = max(j * T - T / 4, 0.0)
            pts += [f"{t0 + 1e-12:.9g} {v}", f"{(j + 1) * T - T / 4:.9g} {v}"]
        lines += [f"Vd_{name} d_{name} 0 PWL({' '.join(pts)})",
                  f"B_{name} {name} 0 V=v(pc4)*v(d_{name})", f"B_{name}_b {name}_b 0 V=v(pc4)*(1-v(d_{name}))"]
    nodes = {"VSS": "0"}
    lines.append("Xdut " + " ".join(nodes.get(p.upper(), p) for p in pins) + " adder4")
    for o in OUTS:
        lines.append(f"Xld_{o} pc2 0 {o} {o}_b ld_{o} ld_{o}b ld_buf")
    return lines


OUTS = [f"S{i}" for i in range(BITS)] + ["COUT"]


def deck(k, text: str, pins: list[str], v_peak: float, *, corner="tt", temp_c=27.0, f_hz=F_HZ,
         npat: int | None = None, shift: tuple[int, float] | None = None,
         settings: dict | None = None, order: str = "stride") -> tuple[str, list]:
    """The bench deck and the patterns it applies. shift=(clock 1..4, degrees) offsets one clock's phase;
    order: "stride" (patterns(), rows S1 and S3) or "flipping" (flipping(), row S2)."""
    T = 1.0 / f_hz
    require(order in ORDERS, "order", order, " or ".join(ORDERS))
    seq = patterns(npat) if order == "stride" else ORDERS[order](npat)     # the module's name: a caller may swap it
    n = len(seq)
    st = settings or REFERENCE
    lines = [f"* adder4 bench on {k.name} {corner} {temp_c:g} C {v_peak} V", *ng.model_lines(k, corner),
             f".temp {temp_c:g}", *body(k, text, pins, seq, f_hz, clock_lines(v_peak, f_hz, shift)),
             *st["options"]]
    step = T / st["steps"]
    lines += [f".tran {step:g} {(n + 2) * T:g} 0 {step:g}{' uic' if st['uic'] else ''}", ".control", "run"]
    for i in range(4):
        lines += [f"let p{i + 1} = -v(pc{i + 1})*i(Vpc{i + 1})",
                  f"meas tran e_pc{i + 1} integ p{i + 1} from={2 * T:g} to={(n + 2) * T:g}"]
    lines += ["linearize " + " ".join(f"v({o}) v({o}_b)" for o in OUTS),
              "wrdata outs.txt " + " ".join(f"v({o}) v({o}_b)" for o in OUTS), ".endc", ".end"]
    return "\n".join(lines), seq


# The clock of the stage that drives S[3:0] and Cout (stage 4 of odp.blocks.adder4: PC1)
OUT_CLOCK = 1


def judge(data: np.ndarray, seq, v_peak: float, f_hz: float,
          shift: tuple[int, float] | None = None) -> tuple[int, float, list]:
    """Count patterns whose outputs are wrong or not at valid levels; worst margin (V). The window is centred on
    the output clock's own peak: with shift=(OUT_CLOCK, d) it moves by d/360 of a period with that clock (a later
    clock delivers its outputs later; the buffers loading them read at their own clock, not at the ideal one)."""
    T = 1.0 / f_hz
    dt = shift[1] / 360.0 * T if shift and int(shift[0]) == OUT_CLOCK else 0.0
    t = data[:, 0]
    cols = data[:, 1::2]            # wrdata: time, value, time, value, ...
    errs, margin, bad = 0, float("inf"), []
    for n, (a, b, c) in enumerate(seq):
        tc = (n + 1.5) * T + dt
        w = (t >= tc - T / 16) & (t <= tc + T / 16)
        s = a + b + c
        want = [(s >> i) & 1 for i in range(BITS)] + [(s >> BITS) & 1]
        wrong = False
        for o, bit in enumerate(want):
            hi = cols[w, 2 * o + (0 if bit else 1)]
            lo = cols[w, 2 * o + (1 if bit else 0)]
            margin = min(margin, hi.min() - lo.max())
            if hi.min() < HI * v_peak or lo.max() > LO * v_peak:
                wrong = True
        if wrong:
            errs += 1
            if len(bad) < 10:
                bad.append((a, b, c))
    return errs, margin, bad


def run(k, v_peak: float, *, extracted=False, corner="tt", temp_c=27.0, f_hz=F_HZ, npat=None, shift=None,
        kit_dir: Path | None = None, tag="", settings: dict | None = None, order: str = "stride") -> dict:
    """One bench run; `settings` FAST (default) or REFERENCE (module doc); `order` the pattern order (deck)."""
    st = settings or FAST
    kit_dir = kit_dir or ng.build_dir(k.name) / "adder4"
    text, pins = dut_text(k, kit_dir, extracted, st["r_max_ohm"] if extracted else 0.0, st["floating"])
    d, seq = deck(k, text, pins, v_peak, corner=corner, temp_c=temp_c, f_hz=f_hz, npat=npat, shift=shift,
                  settings=st, order=order)
    src = "extracted" if extracted else "schematic"
    sh = f"_pc{shift[0]}{shift[1]:+g}" if shift else ""
    o = "" if order == "stride" else f"_{order}"
    name = f"adder4_{src}_{corner}_{temp_c:g}C_{v_peak:g}V_{f_hz / 1e6:g}MHz_{len(seq)}p{o}{sh}{tag}_{st['name']}"
    t0 = time.monotonic()
    sim = ng.run(k, name, d, require=("e_pc1", "e_pc2", "e_pc3", "e_pc4"), timeout=7200)
    data = np.loadtxt(Path(sim.deck).parent / "outs.txt")
    errs, margin, bad = judge(data, seq, v_peak, f_hz, shift)
    n = len(seq)
    e = {f"pc{i}": sim[f"e_pc{i}"] / n for i in range(1, 5)}
    return {"kit": k.name, "netlist": src, "corner": corner, "temp_c": temp_c, "supply_v": v_peak, "f_hz": f_hz,
            "patterns": n, "errors": errs, "margin_v": margin, "first_bad": bad, "e_cycle_j": e,
            "e_total_j": sum(e.values()), "shift": shift, "settings": st["name"], "order": order,
            "seconds": time.monotonic() - t0}


# ---- figures -------------------------------------------------------------------------------------------

def _cond(r: dict) -> dict:
    c = {"corner": r["corner"], "temp_c": r["temp_c"], "supply_v": r["supply_v"], "f_hz": r["f_hz"],
         "netlist": r["netlist"], "patterns": r["patterns"], "settings": r["settings"],
         "order": r.get("order", "stride")}
    if r.get("shift"):
        c |= {"clock": f"pc{r['shift'][0]}", "phase_offset_deg": r["shift"][1], "phase_deg": 90 + r["shift"][1]}
    return c


def error_row(r: dict) -> dict:
    """Row S1 counts only a run over all 512 patterns; a shorter run is reported as ADDER_ERRORS."""
    return {"row": spec_row("S1" if r["patterns"] == 512 else "ADDER_ERRORS", r), "value": r["errors"], "unit": "count",
            "conditions": _cond(r)}


def energy_rows(r: dict) -> list[dict]:
    """Energy per cycle (total and per clock) and mean power per clock of one run (not spec rows)."""
    c = _cond(r)
    out = [{"row": "ADDER_E", "value": r["e_total_j"], "unit": "J", "conditions": c}]
    for pc, e in r["e_cycle_j"].items():
        out += [{"row": f"ADDER_E_{pc.upper()}", "value": e, "unit": "J", "conditions": c},
                {"row": f"ADDER_P_{pc.upper()}", "value": e * r["f_hz"], "unit": "W", "conditions": c}]
    return out


def spec_row(row: str, r: dict) -> str:
    """A figure counts for a spec row only from the extracted netlist (a block meets its figures after
    extraction); from the schematic it is written as SCHEMATIC_<row>."""
    return row if r["netlist"] == "extracted" else f"SCHEMATIC_{row}"


def write_figures(k, figs: list[dict], bench: str, results: list[dict], detail: dict | None = None) -> Path:
    """build/<kit>/figures/adder4/<bench>_<netlist>.json (a schematic run never overwrites extracted figures)."""
    d = ng.build_dir(k.name) / "figures" / "adder4"
    d.mkdir(parents=True, exist_ok=True)
    src = results[0]["netlist"] if results else "none"
    p = d / f"{bench}_{src}.json"
    doc = {"schema": "odp-figure/1", "kit": k.name, "bench": bench, "figures": figs, "results": results}
    if detail:
        doc["detail"] = detail
    p.write_text(json.dumps(doc, indent=1, default=str))
    return p


def _print(r: dict, limit: str = "limit 0") -> None:
    sh = f" pc{r['shift'][0]} {90 + r['shift'][1]:g} deg" if r["shift"] else ""
    print(f"  {r['netlist']:9s} {r['corner']} {r['temp_c']:6.1f} C {r['supply_v']:.3f} V {r['f_hz'] / 1e6:g} MHz"
          f"{sh}: {r['errors']} wrong of {r['patterns']} patterns ({limit}), margin {r['margin_v']:.3f} V, "
          f"E/cycle {r['e_total_j'] * 1e15:.1f} fJ (" + ", ".join(f"{p} {e * 1e15:.1f}" for p, e in
                                                         r["e_cycle_j"].items()) + f") ({r['seconds']:.0f} s)",
          flush=True)


def _runs(k, label: str, jobs: list[dict], **common) -> list[dict]:
    """Run each job (kwargs of run()) with a progress line."""
    out = []
    print(f"[adder4 {k.name}] {label}: {len(jobs)} runs", flush=True)
    for i, j in enumerate(jobs, 1):
        kw = common | j
        v = kw.pop("v_peak")
        print(f"[{label} {i}/{len(jobs)}]", end="", flush=True)
        out.append(run(k, v, **kw))
        _print(out[-1])
    return out


# ---- 1: exhaustive add ---------------------------------------------------------------------------------

def exhaustive(k, full: bool, **kw) -> Path:
    lo, hi = S1[k.name]
    if full:
        conds = [(c, t, v) for c in ("tt", "ss", "ff") for t in (-40.0, 27.0, 125.0) for v in (lo, hi)]
    else:
        conds = [("tt", 27.0, lo), ("tt", 27.0, hi)]
    res = _runs(k, "exhaustive add", [dict(corner=c, temp_c=t, v_peak=v) for c, t, v in conds], **kw)
    figs = []
    for r in res:
        figs += [error_row(r), *energy_rows(r)]
    return write_figures(k, figs, "adder4_exhaustive", res)


# ---- 2: phase sweep ------------------------------------------------------------------------------------

def phase_sweep(k, full: bool, **kw) -> Path:
    """One clock at a time moved from 40° to 140° after its predecessor (the others ideal, 90°), at tt 27 C and the
    high supply end; with `full`, also +-30° on each clock at every other point of row S2's grid."""
    degs = list(range(40, 145, 5)) if full else [60, 90, 120]
    hi = S1[k.name][1]
    kw.setdefault("npat", 64 if full else 16)
    kw.setdefault("order", "flipping")          # row S2's order (flipping(): every gate changes at every other pattern)
    base = _runs(k, "phase sweep 90 deg", [dict(v_peak=hi)], **kw)[0]      # 90°: the same run for every clock
    jobs = [dict(v_peak=hi, shift=(c, d - 90)) for c in (1, 2, 3, 4) for d in degs if d != 90]
    res = _runs(k, "phase sweep", jobs, **kw)
    res += [base | {"shift": (c, 0)} for c in (1, 2, 3, 4)]
    res.sort(key=lambda r: (r["shift"][0], r["shift"][1]))
    corners = []
    if full:        # row S2's whole grid at +-30 deg: every corner, temperature and supply end of row S1
        lo = S1[k.name][0]
        grid = [(c, t, v) for c in ("tt", "ss", "ff") for t in (-40.0, 27.0, 125.0) for v in (lo, hi)
                if (c, t, v) != ("tt", 27.0, hi)]
        corners = _runs(k, "phase offset at the corners", [dict(v_peak=v, corner=c, temp_c=t, shift=(ck, d))
                                                          for c, t, v in grid for ck in (1, 2, 3, 4)
                                                          for d in (-30.0, 30.0)], **kw)
    figs = []
    for r in res + corners:
        figs += [{"row": spec_row("S2", r), "value": r["errors"], "unit": "count", "conditions": _cond(r)}, *energy_rows(r)]
    png = IMG / f"adder4-phase-{k.name}{'' if full else '-short'}{'' if base['netlist'] == 'extracted' else '-schematic'}.png"
    series = {}
    for c in (1, 2, 3, 4):
        rr = [r for r in res if r["shift"][0] == c]
        series[c] = (np.array([90 + r["shift"][1] for r in rr]),
                     {pc: np.array([r["e_cycle_j"][pc] * r["f_hz"] for r in rr]) for pc in rr[0]["e_cycle_j"]})
    png_power_vs_phase(png, series)
    return write_figures(k, figs, "adder4_phase", res + corners, {"png": str(png)})


def png_power_vs_phase(path: Path, series: dict) -> None:
    """Four panels (clock 1..4 swept), each with the power of PC1..PC4 (µW) against that clock's phase (deg),
    written with numpy + zlib like odp.bench.pcgen_bench.png_hist; axis ranges and the data in <png>.txt."""
    import struct
    import zlib
    colours = {"pc1": (200, 40, 40), "pc2": (40, 140, 40), "pc3": (40, 70, 200), "pc4": (200, 140, 0)}
    PW, PH, pad = 300, 200, 24
    W, H = 2 * PW, 2 * PH
    img = np.full((H, W, 3), 255, np.uint8)
    pmax = max(float(v.max()) for _, ps in series.values() for v in ps.values()) * 1.05 or 1.0
    x0, x1 = 40.0, 140.0
    txt = [f"power (uW, y axis 0..{pmax * 1e6:.3f}) against phase (deg, x axis {x0:g}..{x1:g}) of the swept clock;"
           " panels: pc1 top-left, pc2 top-right, pc3 bottom-left, pc4 bottom-right;"
           " lines: pc1 red, pc2 green, pc3 blue, pc4 orange"]
    for c, (ph, ps) in series.items():
        ox, oy = ((c - 1) % 2) * PW, ((c - 1) // 2) * PH
        img[oy + PH - pad, ox + pad:ox + PW - 4] = 0
        img[oy + 4:oy + PH - pad, ox + pad] = 0
        for tick in (60, 90, 120):
            xt = ox + pad + int((tick - x0) / (x1 - x0) * (PW - pad - 4))
            img[oy + PH - pad:oy + PH - pad + 5, xt] = 0
        txt.append(f"swept pc{c}: phase " + " ".join(f"{p:g}" for p in ph))
        for pc, p in ps.items():
            txt.append(f"  P_{pc} (uW): " + " ".join(f"{v * 1e6:.4f}" for v in p))
            xs = ox + pad + ((ph - x0) / (x1 - x0) * (PW - pad - 4)).astype(int)
            ys = oy + PH - pad - (p / pmax * (PH - pad - 4)).astype(int)
            for i in range(len(xs)):
                img[max(ys[i] - 2, 0):ys[i] + 3, max(xs[i] - 2, 0):xs[i] + 3] = colours[pc]
                if i:
                    n = max(abs(xs[i] - xs[i - 1]), abs(ys[i] - ys[i - 1]), 1)
                    for s in np.linspace(0, 1, n + 1):
                        img[int(round(ys[i - 1] + s * (ys[i] - ys[i - 1]))),
                            int(round(xs[i - 1] + s * (xs[i] - xs[i - 1])))] = colours[pc]
    raw = b"".join(b"\x00" + img[y].tobytes() for y in range(H))

    def chunk(t, data):
        return struct.pack(">I", len(data)) + t + data + struct.pack(">I", zlib.crc32(t + data) & 0xFFFFFFFF)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", W, H, 8, 2, 0, 0, 0))
                     + chunk(b"IDAT", zlib.compress(raw)) + chunk(b"IEND", b""))
    path.with_suffix(".txt").write_text("\n".join(txt) + "\n")


# ---- 6: energy against the extracted-RC model (rows S3 and S3P) ---------------------------------------
# S3, the row as written: E = 2(RC/T)CV^2 (thesis, section 2.1.2, eq. 2.9) summed over the four phases, R and C of
# each phase from odp.sizing.extract_rc at the operating frequency, T = 1/(4f) (odp.sizing.ramp_time: the ramp of a
# four-interval clock), against the energy the clocks delivered in that same sinusoidal run (extraction_energy).
# S3P, a row added beside it: the two-term model fitted from extractions at F_FIT, predicted at another frequency.

F_FIT = (13.56e6, 27.12e6)           # extraction points of the two-term model (docs/hand-analysis.md S3)


def energy_rc(k, v_peak: float, f_hz: float, *, corner="tt", temp_c=27.0, npat: int = 8, extracted=False,
              kit_dir: Path | None = None, settings: dict | None = None) -> dict:
    """R and C per phase (phase -> odp.sizing.RC) by odp.sizing.extract_rc at f_hz: the adder running the first
    `npat` patterns under the bench's sine clocks at this corner, temperature and peak, measured over the
    bench's energy window (cycles 2 .. npat + 2), so that both see the same activity."""
    from odp import sizing
    require(npat >= 4, "npat", npat, ">= 4 patterns")
    st = settings or FAST
    kit_dir = kit_dir or ng.build_dir(k.name) / "adder4"
    text, pins = dut_text(k, kit_dir, extracted, st["r_max_ohm"] if extracted else 0.0, st["floating"])
    print(f"[adder4 {k.name}] extract_rc at {f_hz / 1e6:g} MHz, {corner} {temp_c:g} C {v_peak} V, {npat} patterns",
          flush=True)
    b = "\n".join([*st["options"], *body(k, text, pins, patterns(npat), f_hz)])
    return sizing.extract_rc(k, b, ["pc1", "pc2", "pc3", "pc4"], v_peak, f_hz, corner=corner, temp_c=temp_c,
                             settle_cycles=2, cycles=npat, uic=st["uic"],
                             name=f"adder4_rc_{'ext' if extracted else 'sch'}_{corner}_{temp_c:g}C_"
                                  f"{v_peak:g}V_{f_hz / 1e6:g}MHz_{npat}p")


def fit_energy_model(k, v_peak: float, *, corner="tt", temp_c=27.0, npat: int = 8, extracted=False,
                     kit_dir: Path | None = None, settings: dict | None = None) -> tuple[dict, dict]:
    """R and C per phase by energy_rc at each of F_FIT and the two-term model of each phase fitted from them
    (row S3P): (model, {f: rc})."""
    from odp import sizing
    rcs = {f: energy_rc(k, v_peak, f, corner=corner, temp_c=temp_c, npat=npat, extracted=extracted,
                        kit_dir=kit_dir, settings=settings) for f in F_FIT}
    model = {pc: sizing.fit_two_term(rcs[F_FIT[0]][pc], rcs[F_FIT[1]][pc]) for pc in rcs[F_FIT[0]]}
    return model, rcs


def extraction_energy(rcs: dict, f_hz: float) -> float:
    """Energy per cycle (J) the four clocks delivered in the sinusoidal extraction itself (sum of each phase's mean
    power over the window, divided by f): the adder's measured energy under the sine clocks whose R and C the
    model of row S3 uses, so the row is measured on the run it is modelled from."""
    return sum(rc.p_l_w for rc in rcs.values()) / f_hz


def s3_error(e_meas_j: float, rcs: dict, f_hz: float) -> dict:
    """Row S3 as written: E_meas (energy per cycle at f_hz: extraction_energy of the same run) against E = Σ 2(RC/T)CV^2 with R, C and
    V of each phase from `rcs` (energy_rc at the same f_hz) and T = 1/(4 f_hz). Returns value
    (E_meas - E_model)/E_model and the figure's record: E_meas, E_model, T, R and C per phase."""
    from odp import sizing
    bad = {pc: rc.f_hz for pc, rc in rcs.items() if not math.isclose(rc.f_hz, f_hz, rel_tol=1e-9)}
    require(not bad, "rcs", bad, f"an extraction at the operating frequency {f_hz:g} Hz")
    e_model = sizing.rc_model_energy(rcs, f_hz)
    out = {"value": e_meas_j / e_model - 1, "e_meas_j": e_meas_j, "e_model_j": e_model,
           "t_ramp_s": sizing.ramp_time(f_hz), "f_hz": f_hz,
           "rc": {pc: {"r_ohm": rc.r_ohm, "c_f": rc.c_f, "v_peak": rc.v_peak} for pc, rc in rcs.items()}}
    print(f"  S3 {f_hz / 1e6:g} MHz: E_meas {e_meas_j * 1e15:.2f} fJ, E_model 2(RC/T)CV^2 (T = 1/(4f) = "
          f"{out['t_ramp_s'] * 1e9:.3f} ns) {e_model * 1e15:.2f} fJ, error {out['value'] * 100:+.1f} % "
          f"(limit |x| <= 30 %; a sine gives pi^2/16 - 1 = -38.3 %)", flush=True)
    return out


def s3p_error(r: dict, model: dict) -> float:
    """Row S3P (the two-term model, added beside S3) of one bench run `r` against the fitted model:
    E_meas/E_model - 1 (the model's energy is stored in r as e_model_j, the error as s3p)."""
    e_model = sum(m.energy(r["f_hz"]) for m in model.values())
    r["e_model_j"], r["s3p"] = e_model, r["e_total_j"] / e_model - 1
    print(f"  S3P {r['f_hz'] / 1e6:g} MHz: E_meas {r['e_total_j'] * 1e15:.1f} fJ, E_model {e_model * 1e15:.1f} fJ,"
          f" error {r['s3p'] * 100:+.1f} % (limit |x| <= 30 %), {r['corner']} {r['temp_c']:g} C {r['supply_v']} V",
          flush=True)
    return r["s3p"]


def s3_figure(r: dict, s3: dict) -> dict:
    """The S3 figure of a bench run `r` at the operating frequency and its s3_error record."""
    return {"row": spec_row("S3", r), "value": s3["value"], "unit": "ratio",
            "conditions": _cond(r) | {"waveform": "sine", "e_meas_j": s3["e_meas_j"], "e_model_j": s3["e_model_j"],
                                      "t_ramp_s": s3["t_ramp_s"], "model": "sum over pc1..pc4 of 2(RC/T)CV^2, T = 1/(4f)"},
            "detail": {a: [s3["rc"][pc][a] for pc in sorted(s3["rc"])] for a in ("r_ohm", "c_f", "v_peak")}}


def energy_model(k, full: bool, npat: int = 8, **kw) -> Path:
    """Row S3 at the operating frequency F_HZ (short: tt, 27 C; full: the row's corners, temperatures and both S1
    supply ends): the extraction at F_HZ and its own delivered energy (the bench run at F_HZ gives the energy rows). Row S3P: the two-term model fitted at
    13.56 and 27.12 MHz (fit_energy_model, tt), energy predicted at 10/30/50 MHz (short: 30) and measured by the
    bench at the same supply; S3P = E_meas/E_model - 1."""
    hi = S1[k.name][1]
    common = {"npat": npat, "extracted": kw.get("extracted", False), "kit_dir": kw.get("kit_dir"),
              "settings": kw.get("settings")}
    model, rcs = fit_energy_model(k, hi, **common)
    points = [(c, t, v) for c in ("tt", "ss", "ff") for t in (-40.0, 27.0, 125.0) for v in S1[k.name]] if full \
        else [("tt", 27.0, hi)]
    figs, res = [], []
    for c, t, v in points:
        rc = rcs[F_HZ] if (c, t, v) == ("tt", 27.0, hi) else energy_rc(k, v, F_HZ, corner=c, temp_c=t, **common)
        r = _runs(k, f"energy at {F_HZ / 1e6:g} MHz (S3)", [dict(v_peak=v, f_hz=F_HZ, npat=npat, corner=c,
                                                                    temp_c=t)], **kw)[0]
        s3 = s3_error(extraction_energy(rc, F_HZ), rc, F_HZ)
        r["e_model_j"], r["s3"] = s3["e_model_j"], s3["value"]
        figs += [s3_figure(r, s3), *energy_rows(r)]
        res.append(r)
    freqs = [10e6, 30e6, 50e6] if full else [30e6]
    for r in _runs(k, "energy vs two-term model (S3P)", [dict(v_peak=hi, f_hz=f, npat=npat) for f in freqs], **kw):
        err = s3p_error(r, model)
        figs += [{"row": spec_row("S3P", r), "value": err, "unit": "ratio",
                  "conditions": _cond(r) | {"waveform": "sine", "e_meas_j": r["e_total_j"],
                                            "e_model_j": r["e_model_j"]}},
                 *energy_rows(r)]
        res.append(r)
    detail = {"fit_points_hz": list(F_FIT),
              "rc": {f"{f:g}": {pc: vars(rc) for pc, rc in d.items()} for f, d in rcs.items()},
              "model": {pc: vars(m) for pc, m in model.items()}}
    return write_figures(k, figs, "adder4_energy", res, detail)


# ---- 7: supply sweep, 8: temperature -------------------------------------------------------------------

def lowest_passing(runs) -> float | None:
    """The lowest peak (V) at which every pattern passed and passed at every tested peak above it; None when the
    highest tested peak fails. `runs`: (peak, passed) pairs in any order."""
    fails = [v for v, ok in runs if not ok]
    return min((v for v, ok in runs if ok and all(v > f for f in fails)), default=None)


def supply_sweep(k, full: bool, corner="tt", temp_c=27.0, step: float = 0.1, **kw) -> Path:
    """From above S1's top down in `step`: the lowest peak at which all patterns pass (and every peak above)."""
    lo, hi = S1[k.name]
    floor = 0.4 * hi
    vs = [round(hi + 0.2 - i * step, 4) for i in range(int((hi + 0.2 - floor) / step) + 1)]
    if not full:
        vs = [v for v in vs if v >= lo - 2 * step - 1e-9]
        kw.setdefault("npat", 16)
    res = []
    print(f"[adder4 {k.name}] supply sweep {corner} {temp_c:g} C: {vs[0]}..{vs[-1]} V", flush=True)
    for i, v in enumerate(vs, 1):
        print(f"[supply {i}/{len(vs)}]", end="", flush=True)
        res.append(run(k, v, corner=corner, temp_c=temp_c, **kw))
        _print(res[-1])
        if res[-1]["errors"]:
            break
    vmin = lowest_passing([(r["supply_v"], not r["errors"]) for r in res])
    c = {"corner": corner, "temp_c": temp_c, "netlist": res[0]["netlist"], "patterns": res[0]["patterns"],
         "step_v": step, "settings": res[0]["settings"]}
    print(f"  lowest passing peak {vmin} V ({corner}, {temp_c:g} C; S1 low end {lo} V)", flush=True)
    figs = [{"row": "ADDER_VMIN", "value": vmin, "unit": "V",
             "conditions": c}]
    for r in res:
        figs += energy_rows(r)
    return write_figures(k, figs, f"adder4_supply_{corner}_{temp_c:g}C", res)


def temperature(k, full: bool, **kw) -> Path:
    lo, hi = S1[k.name]
    temps = [-40.0, 0.0, 27.0, 85.0, 125.0] if full else [-40.0, 125.0]
    if not full:
        kw.setdefault("npat", 16)
    res = _runs(k, "temperature", [dict(temp_c=t, v_peak=v) for t in temps for v in (lo, hi)], **kw)
    figs = []
    for r in res:
        figs += [error_row(r), *energy_rows(r)]
    return write_figures(k, figs, "adder4_temperature", res)


def compare_settings(k, npat: int = 8, v_peak: float | None = None) -> dict:
    """FAST against REFERENCE on the extracted netlist, same patterns: energy per clock, margin, verdict, time."""
    v = v_peak or S1[k.name][1]
    p = Path((ng.build_dir(k.name) / "adder4" / "pex_netlist.txt").read_text().strip())
    r_max = R_MAX_OHM[k.name]          # FAST's threshold (its r_max_ohm None = the kit's)
    _, stats = rc_reduce.reduce_netlist(p.read_text(), r_max, floating=FAST["floating"])
    print(f"[adder4 {k.name}] reduction at {r_max:g} ohm: {stats}", flush=True)
    out = {"kit": k.name, "r_max_ohm": r_max, "reduction": vars(stats), "patterns": npat, "runs": {}}
    for st in (FAST, REFERENCE):
        r = run(k, v, extracted=True, npat=npat, settings=st)
        _print(r)
        out["runs"][st["name"]] = r
    f, ref = out["runs"]["fast"], out["runs"]["reference"]
    out["energy_rel"] = f["e_total_j"] / ref["e_total_j"] - 1
    out["energy_rel_per_clock"] = {pc: f["e_cycle_j"][pc] / ref["e_cycle_j"][pc] - 1 for pc in f["e_cycle_j"]}
    out["margin_diff_v"] = f["margin_v"] - ref["margin_v"]
    out["speedup"] = ref["seconds"] / f["seconds"]
    out["agree"] = (abs(out["energy_rel"]) <= 0.01 and f["errors"] == ref["errors"]
                    and abs(out["margin_diff_v"]) <= 0.010)
    print(f"  fast vs reference: energy {out['energy_rel'] * 100:+.3f} % (limit 1 %), margin "
          f"{out['margin_diff_v'] * 1e3:+.2f} mV (limit 10 mV), errors {f['errors']} / {ref['errors']}, "
          f"{f['seconds']:.0f} s vs {ref['seconds']:.0f} s ({out['speedup']:.1f}x): "
          f"{'AGREE' if out['agree'] else 'DISAGREE'}", flush=True)
    path = ng.build_dir(k.name) / "adder4" / "speed.json"
    path.write_text(json.dumps(out, indent=1, default=str))
    return out


BENCHES = {"exhaustive": exhaustive, "phase": phase_sweep, "energy": energy_model, "supply": supply_sweep,
           "temperature": temperature}


def main(argv=None) -> int:
    import odp
    ap = ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--kit", required=True)
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--short", action="store_true")
    g.add_argument("--full", action="store_true")
    ap.add_argument("--extracted", action="store_true")
    ap.add_argument("--reference", action="store_true", help="REFERENCE simulation settings (slow)")
    ap.add_argument("--bench", action="append", choices=sorted(BENCHES), help="default: all")
    ap.add_argument("--patterns", type=int, allowed=Range(1, 512), default=None, help="first N of the 512 (default all; phase 64, short forms of phase/supply/temperature 16)")
    ap.add_argument("--compare-settings", type=int, allowed=Range(1, 512), metavar="N", default=None,
                    help="only compare FAST with REFERENCE settings on N patterns of the extracted netlist")
    a = ap.parse_args(argv)
    k = odp.kit(a.kit)
    from odp.blocks import adder4
    if not adder4.ensure_built(k.name):     # the adder and its extraction, built when absent (make adder4)
        return 1
    if a.compare_settings:
        return 0 if compare_settings(k, a.compare_settings)["agree"] else 1
    kw = {"extracted": a.extracted, "settings": REFERENCE if a.reference else FAST}
    if a.patterns:
        kw["npat"] = a.patterns
    files, ok = [], True
    for b in a.bench or list(BENCHES):
        bkw = dict(kw)
        if b == "energy":
            bkw["npat"] = max(bkw.get("npat", 8), 8)
        p = BENCHES[b](k, a.full, **bkw)
        files.append(p)
        doc = json.loads(p.read_text())
        ok &= all(r["errors"] == 0 for r in doc["results"]) if b != "supply" else True
    print("figures: " + ", ".join(map(str, files)))
    return 0 if ok else 1


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.bench.adder_bench"))
