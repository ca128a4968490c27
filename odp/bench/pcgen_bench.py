"""Benches of the power-clock generator (odp.blocks.pcgen) on ngspice, and the sizing that needs them.

    python -m odp.bench.pcgen_bench --kit ihp-sg13g2 --f 13.56e6 --q 100 [--mc 30] [--quick]

Load: until the extracted adder exists, each phase carries the RC model of `odp.sizing.extract_rc`
run on the ECRL ring (tests/cases/sizing/ecrl_ring_<kit>.sp, one buffer per phase) scaled to
GATES_PER_PHASE gates (docs/hand-analysis.md S5: the 4-bit adder is ~26 gates, ~7 per phase):
R/n, C*n. Figures (odp-figure/1 JSON) go to build/<kit>/figures/pcgen_*.json.
"""
from __future__ import annotations

import sys

import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from odp import sizing
from odp.bench import ngspice as ng
from odp.blocks import pcgen as pg
from odp.errors import ArgumentParser, OdpInputError, Range, require

ROOT = Path(__file__).resolve().parents[2]
GATES_PER_PHASE = 7
C_PAD_F = 0.5e-12        # pad + ESD per phase node: the inductor is off-chip, so every PC has a pad
RING = {"sky130": "ecrl_ring_sky130.sp", "ihp-sg13g2": "ecrl_ring_sg13g2.sp"}
PERIODS, MEAS = 24, 6     # simulated periods; the last MEAS are measured (started at the ideal ZVS state)
PTS = 200                 # points per period
LOOP_WIDTHS = (1, 2, 4)   # switch widths (um) searched in the closed loop on the adder


def mm_corner(k, corner: str) -> str:
    return corner if corner in k.mismatch_corners else f"{corner}_mm"


# ------------------------------------------------------------------------------------------------
# small measurements used by the sizing
def mim_density(k) -> float:
    """MIM capacitance per area (F/um^2) of a 10 x 10 um cap at 1 MHz, from the kit's model."""
    deck = "\n".join(["* mim density", *ng.model_lines(k, "tt"), ng.mim_line(k, "C1", "a", "0", 10, 10),
                      "Va a 0 DC 0 AC 1", ".ac lin 1 1e6 1e6", ".control", "run",
                      "let c = -imag(i(Va))/(2*pi*1e6)", "print c", ".endc", ".end"])
    return ng.run(k, "pcgen_mimdens", deck, require=("c",))["c"] / 100.0


def core_rc(k, f_hz: float, v_peak: float, corner: str = "tt", temp_c: float | None = None,
            gates: int = GATES_PER_PHASE) -> sizing.RC:
    """Per-phase RC of the logic: extract_rc on the ECRL ring at f_hz, worst phase, scaled to `gates`."""
    body = (ROOT / "tests/cases/sizing" / RING[k.name]).read_text()
    rc = sizing.extract_rc(k, body, list(pg.PHASES), v_peak, f_hz, corner=corner, temp_c=temp_c,
                           name="pcgen_core_rc")
    worst = max(rc.values(), key=lambda r: r.p_l_w)
    return sizing.RC(worst.r_ohm / gates, worst.c_f * gates, worst.c_paper_f * gates, worst.p_l_w * gates,
                     worst.i_l_a * gates, worst.v_peak, worst.f_hz)


def node_cap(k, d: pg.Design, f_hz: float | None = None, corner: str = "tt", temp_c: float | None = None,
             phase: int = 0) -> float:
    """C the tank sees from the generator cell at one phase node (switch off, partner low, code as set),
    by AC at the node biased to v_peak/2: switch and cross-couple drains, trim bank, fixed MIM.
    `phase`: 0..3 (pc1..pc4)."""
    require(phase in range(4), "phase", phase, "0..3 (pc1..pc4)")
    p = pg.PHASES[phase]
    pins, _ = pg.subckt_lines(k, d)
    conn = {q: "0" for q in pins}
    conn.update({p: "n", "vdd": "vdd", f"tb{p[-1]}": "vdd", "vss": "0"})
    for b in range(d.trim_bits):
        conn[f"d{p[-1]}_{b}"] = "vdd" if (d.code[phase] >> b) & 1 else "0"
    f = f_hz or d.kappa * d.f_hz
    temp = k.temp_c[1] if temp_c is None else temp_c
    # klu: an extracted cell is thousands of elements (the schematic runs the same)
    deck = "\n".join(["* node cap", FAST_SOLVER, *ng.model_lines(k, corner), f".temp {temp:g}", pg.schematic(k, d),
                      f"X1 {' '.join(conn[q] for q in pins)} pcgen", f"Vdd vdd 0 {d.vdd:g}",
                      f"Vn n 0 DC {d.v_peak/2:g} AC 1", f".ac lin 1 {f:g} {f:g}", ".control", "run",
                      f"let c = -imag(i(Vn))/(2*pi*{f:g})", "print c", ".endc", ".end"])
    return ng.run(k, "pcgen_nodecap", deck, require=("c",))["c"]


# ------------------------------------------------------------------------------------------------
# An upper bound of the logic's C per phase for the checks before any simulation (size): core_rc gave 0.08..0.19 pF on
# both kits at tt from 0.1 to 1000 MHz (0.1, 1, 3, 30, 100, 300, 1000 MHz, 2026-12-17); five times the largest
C_CORE_BOUND_F = 1e-12


def size(k, f_hz: float, q: float, v_peak: float | None = None, *, core: sizing.RC | None = None,
         c_pad_f: float = C_PAD_F, w_sw_um: float = 8.0, w_xc_fraction: float = 0.25,
         trim_bits: int = 4, trim_fraction: float = 0.16, duty_off: float = 0.5,
         l_margin: float = 0.9, c_fix_max_f: float = 10e-12) -> pg.Design:
    """Size the generator for F and Q: logic RC -> C_tank -> L (f0 = kappa*F, ZVS) -> Rs -> Vdc.
    `trim_fraction`: bank range as a fraction of C_tank (code at mid scale in the design).
    `l_margin`: L is kept at or below l_margin * L_MAX, padding C with a fixed MIM where needed, up to
    `c_fix_max_f` per phase (10 pF ~ 5000-7000 um^2 of MIM); a lower F is refused as an impractical L."""
    pg.check_inputs(f_hz, q)
    require(trim_bits in range(1, 9), "trim_bits", trim_bits, "1..8")
    require(0 < trim_fraction < 1, "trim_fraction", trim_fraction, "0..1 (bank range / C_tank)")
    require(w_sw_um > 0, "w_sw_um", w_sw_um, "> 0 um")
    v_peak = v_peak or k.supply_v[1]
    kappa = pg.zvs_ratio(duty_off)
    f0 = kappa * f_hz
    # L range first, so an impossible F is refused before any simulation
    c_min = 1 / ((2 * math.pi * f0) ** 2 * sizing.L_MAX_H * l_margin)
    c_max = 1 / ((2 * math.pi * f0) ** 2 * sizing.L_MIN_H)
    l_range = f"{sizing.L_MIN_H:g}..{sizing.L_MAX_H * l_margin:g} H (practical off-chip inductor)"
    if core is None:
        # bounds that need no simulation: C_tank is at least the pad's and at most C_CORE_BOUND_F of logic, the pad
        # and the whole balance MIM (an F far outside the range never reaches the logic's extraction, which has no
        # RC at such frequencies: at 1 kHz its loss is leakage, R = P/I^2 > |Z|)
        c_hi = C_CORE_BOUND_F + c_pad_f + c_fix_max_f
        if c_min > c_hi:
            raise OdpInputError("L", f"{1 / ((2 * math.pi * f0) ** 2 * c_hi):.3g} H or more (F={f_hz:.4g} Hz, "
                                     f"C_tank <= {c_hi * 1e12:.3g} pF with {c_fix_max_f * 1e12:g} pF of balance MIM)",
                                l_range)
        if c_pad_f > c_max:
            raise OdpInputError("L", f"{1 / ((2 * math.pi * f0) ** 2 * c_pad_f):.3g} H or less (F={f_hz:.4g} Hz, "
                                     f"C_tank >= the pad's {c_pad_f * 1e12:.3g} pF)", l_range)
        core = core_rc(k, f_hz, v_peak)
    if core.c_f + c_pad_f > c_max:      # even without added C the inductor would be below the range
        l_need = 1 / ((2 * math.pi * f0) ** 2 * (core.c_f + c_pad_f))
        raise OdpInputError("L", f"{l_need:.3g} H (F={f_hz:.4g} Hz, C_tank >= {(core.c_f+c_pad_f)*1e12:.3g} pF)",
                            l_range)
    if c_min - core.c_f - c_pad_f > c_fix_max_f:   # more on-chip MIM than is sensible: L would have to grow
        l_need = 1 / ((2 * math.pi * f0) ** 2 * (core.c_f + c_pad_f + c_fix_max_f))
        raise OdpInputError("L", f"{l_need:.3g} H (F={f_hz:.4g} Hz with <= {c_fix_max_f*1e12:g} pF of balance MIM)",
                            l_range)
    lmin = pg.l_min(k)
    dens = mim_density(k)
    nf = max(1, round(w_sw_um / 2))                 # ~2 um fingers
    d = pg.Design(kit=k.name, f_hz=f_hz, q=q, v_peak=v_peak, vdd=k.supply_v[1], vdc=v_peak / pg.peak_ratio(duty_off),
                  l_h=0, r_s=0, kappa=kappa, r_core=core.r_ohm, c_core=core.c_f, c_pad=c_pad_f, c_other=0,
                  c_fix=0, c_tank=0, w_sw_um=k.snap(w_sw_um), l_um=lmin, nf_sw=nf,
                  w_xc_um=k.snap(max(w_sw_um * w_xc_fraction, pg.w_min(k))) if w_xc_fraction > 0 else 0.0,
                  drv=pg.driver_chain(k, w_sw_um), pn_ratio=2.0, trim_bits=trim_bits, c_unit=0.0,
                  mim_density=dens, w_trim_um=pg.w_min(k),
                  code=(2 ** (trim_bits - 1),) * 4)
    # trim unit from a first C_tank guess; MIM side must meet the kit's minimum width
    c_guess = max(core.c_f + c_pad_f, c_min)
    unit = max(trim_fraction * c_guess / (2 ** trim_bits - 1), dens * k.rule("mim.width") ** 2)
    d = d.with_(c_unit=unit)
    c_other = node_cap(k, d)
    c_fix = max(0.0, c_min - (core.c_f + c_pad_f + c_other))
    if c_fix > 0:   # the fixed MIM adds its own C; measure again with it in place
        d = d.with_(c_fix=c_fix)
        c_other = node_cap(k, d) - c_fix
        c_fix = max(0.0, c_min - (core.c_f + c_pad_f + c_other))
    d = d.with_(c_fix=c_fix)
    c_tank = core.c_f + c_pad_f + c_other + c_fix
    l_h = sizing.choose_inductor(c_tank, f0)
    return d.with_(c_other=c_other, c_tank=c_tank, l_h=l_h, r_s=sizing.series_loss(l_h, f0, q),
                   notes={"core_rc": asdict(core), "c_min": c_min})


# ------------------------------------------------------------------------------------------------
def deck(k, d: pg.Design, *, corner: str = "tt", temp_c: float | None = None, seed: int | None = None,
         delta_c: dict | None = None, periods: int = PERIODS, wave: Path | None = None,
         netlist: Path | None = None, load: tuple | None = None, meas: int = MEAS) -> str:
    """Transient deck: generator + off-chip L/Rs + pad C + RC core per phase + timebase + code.
    `delta_c`: per-phase extra load C (F) standing for layout/placement imbalance.
    `netlist`: an extracted `pcgen` subcircuit (ports bound by name) in place of the schematic of `d`.
    `load`: (netlist lines, control lines, core power expression) in place of the RC core (`loop`); `meas`:
    the last periods measured."""
    T = 1 / d.f_hz
    tr = T / 200
    temp = k.temp_c[1] if temp_c is None else temp_c
    models = ng.model_lines(k, mm_corner(k, corner), mismatch=True) if seed is not None else ng.model_lines(k, corner)
    pins, _ = pg.subckt_lines(k, d)
    conn = {p: p for p in pins}
    conn["vss"] = "0"
    for i, p in enumerate(pg.PHASES):
        for b in range(d.trim_bits):
            conn[f"d{p[-1]}_{b}"] = "vdd" if (d.code[i] >> b) & 1 else "0"
    gen, ports = pg.schematic(k, d), pins
    if netlist is not None:
        gen, ports = f".include {Path(netlist).resolve()}", [p.lower() for p in extracted_ports(netlist)]
    L = [f"* pcgen bench {d.kit} F={d.f_hz:g} Q={d.q:g}", *models, gen,
         f"Xgen {' '.join(conn[p] for p in ports)} pcgen", f"Vdc vdc 0 {d.vdc:.6g}", f"Vdd vdd 0 {d.vdd:g}"]
    # (node la<n>: off-chip L to R_s; not a<n>, which a driven load (the adder, inputs A0..A3) may use)
    # start at the ideal lossless ZVS state (pcgen module doc): PC1 leaving 0 with +Ia, PC3 arriving at 0
    # with -Ia, PC2 mid-clamp (0 A), PC4 at its peak (0 A); the tank then settles within a few periods
    ia = d.vdc * T / (4 * d.l_h)
    i_start = (ia, 0.0, -ia, 0.0)
    ics = [f"v(pc4)={d.v_peak:g}"] + ([] if load else [f"v(c4)={d.v_peak:g}"])
    for i, p in enumerate(pg.PHASES):
        n = p[-1]
        dc = (delta_c or {}).get(p, 0.0)
        L += [f"L{n} vdc la{n} {d.l_h:.6g} ic={i_start[i]:.6g}", f"Rs{n} la{n} {p} {d.r_s:.6g}",
              f"Cpad{n} {p} 0 {d.c_pad:.6g}",
              *([] if load else [f"Rc{n} {p} c{n} {d.r_core:.6g}", f"Cc{n} c{n} 0 {d.c_core + dc:.6g}"]),
              # tbk high while PCk is high: PCk's window starts (k-1)*T/4 after PC1's
              f"Vtb{n} tb{n} 0 PULSE(0 {d.vdd:g} {i*T/4:.6g} {tr:.4g} {tr:.4g} {T/2-tr:.6g} {T:.6g})"]
    if load:
        L += list(load[0])
    t2, t1 = periods * T, (periods - meas) * T
    step = T / PTS
    if seed is not None:
        L.append(f".option seed={seed}")
    L += [".ic " + " ".join(ics), f".temp {temp:g}", f".tran {step:.4g} {t2:.6g} uic", ".control", "run",
          f"meas tran ivdc avg i(Vdc) from={t1:.6g} to={t2:.6g}",
          f"meas tran ivdd avg i(Vdd) from={t1:.6g} to={t2:.6g}"]
    core = load[2] if load else " + ".join(f"(v({p})-v(c{p[-1]}))^2/{d.r_core:.6g}" for p in pg.PHASES)
    tb = " + ".join(f"v(tb{p[-1]})*i(Vtb{p[-1]})" for p in pg.PHASES)
    rs = " + ".join(f"i(L{p[-1]})^2" for p in pg.PHASES)
    L += [f"let pcore = {core}", f"let ptb = -({tb})", f"let prs = ({rs})*{d.r_s:.6g}",
          f"meas tran prs avg prs from={t1:.6g} to={t2:.6g}",
          f"meas tran pcore avg pcore from={t1:.6g} to={t2:.6g}",
          f"meas tran ptb avg ptb from={t1:.6g} to={t2:.6g}"]
    if load:
        L += list(load[1])
    if wave:
        # the switch gates: named nodes of the schematic; an extracted cell's internal nets have no names, so
        # there the timebase stands for them (gate = NOT tb, the chain's ~0.1 ns delay is 0.1 % of T/2)
        gates = [f"v(xgen.g{p[-1]})" if netlist is None else f"v(tb{p[-1]})" for p in pg.PHASES]
        vecs = " ".join([f"v({p})" for p in pg.PHASES] + gates)
        L += [f"linearize {vecs}", f"wrdata {wave} {vecs}"]
    L += [".endc", ".end"]
    return "\n".join(L)


def extracted_ports(netlist: Path) -> list[str]:
    """Port names of `.subckt pcgen` in an extracted netlist (their order differs between extractors)."""
    import re
    m = re.search(r"^\.subckt\s+pcgen\s+(.*?)\n(?!\+)", Path(netlist).read_text(), re.M | re.I | re.S)
    if not m:
        raise OdpInputError("netlist", str(netlist), "a netlist with .subckt pcgen")
    return m.group(1).replace("\n+", " ").split()


def _wave(path: Path, f_hz: float, vdd: float | None = None):
    """(t, PC nodes, switch gates) of a `deck(wave=...)` file; `vdd`: the gate columns are the timebase
    (extracted cell, see deck) and are turned into gates as vdd - tb."""
    a = np.loadtxt(path)
    t = a[:, 0]
    v = a[:, 1::2]          # wrdata writes (t, value) pairs per vector
    return t, v[:, :4], (v[:, 4:8] if vdd is None else vdd - v[:, 4:8])


def fundamental(t, v, f_hz, t1, t2):
    """Amplitude and phase LAG (deg, 0..360) of the first harmonic of each column over [t1, t2)."""
    m = (t >= t1) & (t < t2)
    w = 2 * math.pi * f_hz
    e = np.exp(-1j * w * t[m])
    z = (v[m] * e[:, None]).mean(axis=0) * 2
    return np.abs(z), (-np.degrees(np.angle(z))) % 360.0


def fit_ring_freq(t, v, g, vdd, f_guess):
    """Frequency of the node's free ring while its switch is off: least-squares fit of a + b cos + c sin
    over each off window (edges trimmed 10 %), scanning w; returns the median over windows and phases."""
    out = []
    for j in range(v.shape[1]):
        off = g[:, j] < vdd / 2
        edges = np.flatnonzero(np.diff(off.astype(int)))
        for s, e in zip(edges[:-1], edges[1:]):
            if not off[s + 1] or e - s < 40:
                continue
            n = e - s
            sl = slice(s + 1 + n // 10, e - n // 10)
            tt, vv = t[sl] - t[sl].mean(), v[sl, j]
            best = None
            for f in np.linspace(0.5 * f_guess, 1.6 * f_guess, 221):
                A = np.column_stack([np.ones_like(tt), np.cos(2 * np.pi * f * tt), np.sin(2 * np.pi * f * tt)])
                r = np.linalg.lstsq(A, vv, rcond=None)[1]
                r = float(r[0]) if len(r) else 0.0
                if best is None or r < best[0]:
                    best = (r, f)
            f0 = best[1]   # refine around the grid point
            for f in np.linspace(f0 * 0.995, f0 * 1.005, 41):
                A = np.column_stack([np.ones_like(tt), np.cos(2 * np.pi * f * tt), np.sin(2 * np.pi * f * tt)])
                r = np.linalg.lstsq(A, vv, rcond=None)[1]
                r = float(r[0]) if len(r) else 0.0
                if r < best[0]:
                    best = (r, f)
            out.append(best[1])
    return float(np.median(out)) if out else float("nan")


def zvs_residue(v, g, vdd: float) -> float:
    """Worst node voltage at the instant its switch turns on (gate crossing vdd/2 upward): what the switch
    dumps as C*V^2/2 each cycle (0 = zero-voltage switching)."""
    zv = []
    for j in range(v.shape[1]):
        on = np.flatnonzero((g[:-1, j] < vdd / 2) & (g[1:, j] >= vdd / 2))
        zv += [abs(v[i, j]) for i in on]
    return max(zv) if zv else float("nan")


def ring_ratio(t, v, g, vdd: float, T: float, per_phase: bool = False):
    """Mean over phases and cycles of (T/2) / (time from switch-off until the node's free ring is back at 0).
    > 1: the ring is too fast (the node swings below 0 into the switch's junction before it closes), < 1: too
    slow (the switch closes on a charged node). The ring time scales with sqrt(L C), so L*ratio^2 (or
    C*ratio^2) brings the node to 0 exactly as the switch closes. A ring still above 0 when the switch
    closes is extrapolated with its slope there. `per_phase`: one mean per column."""
    out, cols = [], []
    for j in range(v.shape[1]):
        cols.append(len(out))
        gj, vj = g[:, j], v[:, j]
        offs = np.flatnonzero((gj[:-1] >= vdd / 2) & (gj[1:] < vdd / 2))
        ons = np.flatnonzero((gj[:-1] < vdd / 2) & (gj[1:] >= vdd / 2))
        for i0 in offs:
            nxt = ons[ons > i0]
            if not len(nxt):
                continue
            i1 = nxt[0]
            seg = vj[i0:i1 + 1]
            top = i0 + int(np.argmax(seg))
            down = np.flatnonzero((vj[top:i1] > 0) & (vj[top + 1:i1 + 1] <= 0))
            if len(down):
                a = top + down[0]
                tz = t[a] + (t[a + 1] - t[a]) * vj[a] / (vj[a] - vj[a + 1])
            else:
                slope = (vj[i1] - vj[i1 - 1]) / (t[i1] - t[i1 - 1])
                tz = t[i1] + (vj[i1] / -slope if slope < 0 else 0.0)
            out.append((T / 2) / (tz - t[i0]))
    if per_phase:
        ends = cols[1:] + [len(out)]
        return [float(np.mean(out[a:b])) if b > a else float("nan") for a, b in zip(cols, ends)]
    return float(np.mean(out)) if out else float("nan")


def simulate(k, d: pg.Design, name: str = "pcgen_run", *, freq: bool = False, **kw) -> dict:
    """One transient: power figures, efficiency, per-phase lag/amplitude/peak, ZVS residue, (ring f)."""
    outdir = ng.build_dir(k.name) / "bench" / name
    outdir.mkdir(parents=True, exist_ok=True)
    wave = outdir / "wave.txt"
    sim = ng.run(k, name, deck(k, d, wave=wave, **kw), require=("ivdc", "ivdd", "pcore", "ptb", "prs"), outdir=outdir)
    T = 1 / d.f_hz
    periods = kw.get("periods", PERIODS)
    t1, t2 = (periods - MEAS) * T, periods * T
    p_dc, p_gd, p_tb = -d.vdc * sim["ivdc"], -d.vdd * sim["ivdd"], sim["ptb"]
    p_in = p_dc + p_gd + p_tb
    t, v, g = _wave(wave, d.f_hz, d.vdd if kw.get("netlist") is not None else None)
    amp, lag = fundamental(t, v, d.f_hz, t1, t2)
    rel = (lag - np.arange(4) * 90.0 + 180) % 360 - 180          # lag beyond the ideal k*90 deg
    err = rel - rel.mean()
    m = (t >= t1) & (t < t2)
    peak = v[m].max(axis=0)
    zv = zvs_residue(v[m], g[m], d.vdd)
    res = {"p_dc_w": p_dc, "p_gd_w": p_gd, "p_tb_w": p_tb, "p_in_w": p_in, "p_core_w": sim["pcore"],
           "p_rs_w": sim["prs"],
           "eff": sim["pcore"] / p_in, "lag_deg": rel.tolist(), "phase_err_deg": err.tolist(),
           "amp_v": amp.tolist(), "peak_v": peak.tolist(), "zvs_v": zv,
           "seconds": sim.seconds}
    if freq:
        res["f_ring_hz"] = fit_ring_freq(t[m], v[m], g[m], d.vdd, d.f0_hz)
    os.remove(wave)     # 10 MB per run: keep only the numbers
    return res


def tune_vdc(k, d: pg.Design, iters: int = 2, **kw) -> tuple[pg.Design, dict]:
    """Scale Vdc so the mean peak meets v_peak (peak ~ proportional to Vdc)."""
    r = simulate(k, d, "pcgen_tune", **kw)
    for _ in range(iters):
        d = d.with_(vdc=d.vdc * d.v_peak / float(np.mean(r["peak_v"])))
        r = simulate(k, d, "pcgen_tune", **kw)
    return d, r


def with_switch(k, d: pg.Design, w: float) -> pg.Design:
    """d with a main switch of total width w (um): fingers, driver chain and 2N partner scaled with it."""
    return d.with_(w_sw_um=k.snap(w), nf_sw=max(1, round(w / 2)), drv=pg.driver_chain(k, w),
                   w_xc_um=k.snap(max(w * d.w_xc_um / d.w_sw_um, pg.w_min(k))) if d.w_xc_um else 0.0)


def size_switch(k, d: pg.Design, widths=(2, 4, 8, 16), **kw) -> tuple[pg.Design, list]:
    """Switch width by search: efficiency at each width (Vdc re-tuned once), best kept."""
    table = []
    for w in widths:
        dw, r = tune_vdc(k, with_switch(k, d, w), iters=1, **kw)
        table.append((w, r["eff"], dw))
    best = max(table, key=lambda x: x[1])
    return best[2], [(w, e) for w, e, _ in table]


# ------------------------------------------------------------------------------------------------
def trim_search(k, d: pg.Design, delta_c: dict, tol_deg: float | None = None, **kw) -> tuple[pg.Design, list]:
    """Per-phase trim codes by simultaneous binary search on each phase's lag against the mean lag at
    mid code (more C = more lag), then a +-1 LSB polish. Raises OdpInputError if a phase's best code
    sits on a rail of the bank and is still off by more than tol_deg (default: half the LSB's effect)."""
    pg.check_trim_reach(d, delta_c)      # refuse before simulating when the C spread exceeds the bank
    n = d.trim_bits
    mid = d.with_(code=(2 ** (n - 1),) * 4)
    r0 = simulate(k, mid, "pcgen_trim", delta_c=delta_c, **kw)
    target = float(np.mean(r0["lag_deg"]))
    log = [(mid.code, r0["lag_deg"])]
    code = [0, 0, 0, 0]
    for b in reversed(range(n)):
        trial = [c | (1 << b) for c in code]
        r = simulate(k, d.with_(code=tuple(trial)), "pcgen_trim", delta_c=delta_c, **kw)
        log.append((tuple(trial), r["lag_deg"]))
        code = [t if lag <= target else c for t, c, lag in zip(trial, code, r["lag_deg"])]
    # polish: evaluate code-1, code, code+1 for every phase (three runs), keep the closest to target
    cands = {}
    for s in (-1, 0, 1):
        c = tuple(min(max(x + s, 0), 2 ** n - 1) for x in code)
        r = simulate(k, d.with_(code=c), "pcgen_trim", delta_c=delta_c, **kw)
        log.append((c, r["lag_deg"]))
        for i in range(4):
            e = abs(r["lag_deg"][i] - target)
            if i not in cands or e < cands[i][0]:
                cands[i] = (e, c[i])
    best = tuple(cands[i][1] for i in range(4))
    lsb = abs(np.mean(np.array(log[1][1]) - np.array(log[0][1]))) / 2 ** (n - 1) if n > 1 else 1.0
    tol = tol_deg if tol_deg is not None else max(lsb, 0.05)
    for i in range(4):
        if cands[i][0] > tol and best[i] in (0, 2 ** n - 1):
            raise OdpInputError("trim", f"phase {pg.PHASES[i]} still {cands[i][0]:.2f} deg off at code {best[i]}",
                                f"a phase C spread the {n}-bit bank of {d.c_unit*1e15:.2f} fF LSB can absorb")
    return d.with_(code=best), log


# ------------------------------------------------------------------------------------------------
def figure(k, bench: str, rows: list[dict]) -> dict:
    return {"schema": "odp-figure/1", "kit": k.name, "bench": bench, "figures": rows}


def write_figure(k, bench: str, rows: list[dict], extra: dict | None = None) -> Path:
    out = ng.build_dir(k.name) / "figures" / f"{bench}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    doc = figure(k, bench, rows)
    if extra:
        doc["detail"] = extra
    out.write_text(json.dumps(doc, indent=1, default=float))
    return out


def mc(k, d: pg.Design, seeds, delta_c=None, jobs: int = 2, **kw) -> list[dict]:
    """Mismatch runs, one per seed (`.option seed`), trim code held fixed; parallel in `jobs` threads."""
    def one(s):
        return simulate(k, d, f"pcgen_mc_{s}", seed=s, delta_c=delta_c, **kw)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(one, seeds))


def png_hist(path: Path, values, bins: int = 12, title_px: int = 0) -> None:
    """A bar-chart PNG of a histogram, written with numpy + zlib (no plotting package in the venv)."""
    import struct
    import zlib
    h, edges = np.histogram(values, bins=bins)
    W, H, pad = 480, 240, 20
    img = np.full((H, W, 3), 255, np.uint8)
    bw = (W - 2 * pad) // bins
    top = max(h.max(), 1)
    for i, c in enumerate(h):
        bh = int((H - 2 * pad) * c / top)
        img[H - pad - bh:H - pad, pad + i * bw + 1:pad + (i + 1) * bw - 1] = (60, 90, 200)
    img[H - pad, pad:W - pad] = 0
    img[pad:H - pad, pad] = 0
    raw = b"".join(b"\x00" + img[y].tobytes() for y in range(H))

    def chunk(t, data):
        return struct.pack(">I", len(data)) + t + data + struct.pack(">I", zlib.crc32(t + data) & 0xFFFFFFFF)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", W, H, 8, 2, 0, 0, 0))
                     + chunk(b"IDAT", zlib.compress(raw)) + chunk(b"IEND", b""))
    path.with_suffix(".txt").write_text(
        "bin edges (deg): " + " ".join(f"{e:.3f}" for e in edges) + "\ncounts: " + " ".join(map(str, h)) + "\n")


def tank_resonance(k, d: pg.Design, corner: str = "tt", temp_c: float | None = None, phase: int = 0) -> float:
    """Small-signal resonance (Hz) at one phase node of the whole bench with the switches off (tb = VDD):
    off-chip L + Rs, pad C, logic RC, and the generator cell biased at its DC point. Peak of |Z|."""
    temp = k.temp_c[1] if temp_c is None else temp_c
    pins, _ = pg.subckt_lines(k, d)
    conn = {p: p for p in pins}
    conn.update({"vss": "0", **{f"tb{i}": "vdd" for i in range(1, 5)}})
    # operating state while this node rings: its switch off, its 2N partner clamped to 0 (partner tb low),
    # so the cross-coupled device on this node is off as in the transient
    conn[f"tb{pg.PHASES.index(pg.PARTNER[pg.PHASES[phase]]) + 1}"] = "0"
    for i, p in enumerate(pg.PHASES):
        for b in range(d.trim_bits):
            conn[f"d{p[-1]}_{b}"] = "vdd" if (d.code[i] >> b) & 1 else "0"
    L = ["* tank resonance", *ng.model_lines(k, corner), pg.schematic(k, d),
         f"Xgen {' '.join(conn[p] for p in pins)} pcgen", f"Vdc vdc 0 {d.vdc:.6g}", f"Vdd vdd 0 {d.vdd:g}"]
    for p in pg.PHASES:
        n = p[-1]
        L += [f"L{n} vdc a{n} {d.l_h:.6g}", f"Rs{n} a{n} {p} {d.r_s:.6g}", f"Cpad{n} {p} 0 {d.c_pad:.6g}",
              f"Rc{n} {p} c{n} {d.r_core:.6g}", f"Cc{n} c{n} 0 {d.c_core:.6g}"]
    f0 = d.f0_hz
    out = ng.build_dir(k.name) / "bench" / f"pcgen_ac_{corner}_{temp:g}"
    out.mkdir(parents=True, exist_ok=True)
    L += [f"Iin 0 {pg.PHASES[phase]} DC 0 AC 1", f".temp {temp:g}",
          f".ac lin 801 {0.6*f0:.6g} {1.6*f0:.6g}", ".control", "run",
          f"let zm = mag(v({pg.PHASES[phase]}))", f"wrdata {out / 'z.txt'} zm", ".endc", ".end"]
    ng.run(k, f"pcgen_ac_{corner}_{temp:g}", "\n".join(L), outdir=out)
    a = np.loadtxt(out / "z.txt")
    i = int(np.argmax(a[:, 1]))
    if i in (0, len(a) - 1):
        raise ng.SimError(f"tank resonance outside 0.6..1.6 x {f0:.4g} Hz")
    # parabolic refinement around the grid maximum
    y0, y1, y2 = a[i - 1, 1], a[i, 1], a[i + 1, 1]
    df = a[1, 0] - a[0, 0]
    return float(a[i, 0] + 0.5 * df * (y0 - y2) / (y0 - 2 * y1 + y2))


# ------------------------------------------------------------------------------------------------
def design(k, f_hz: float, q: float, widths=(1, 2, 4, 8), **kw) -> tuple[pg.Design, list]:
    """Full sizing: size() then the switch width by search (and Vdc tuned to the target peak)."""
    d = size(k, f_hz, q, **kw)
    return size_switch(k, d, widths=widths)


def imbalance(d: pg.Design, scale: float = 1.0) -> dict:
    """The systematic phase imbalance the trim bench corrects: PC3 carries 3 % more C_tank and PC2 1.5 %
    less (x scale), standing for the output-load asymmetry the paper names
    (Mahmoodi-Meimand and Afzali-Kusha, *Efficient Power Clock Generation for Adiabatic Logic*, §3.3: /PC heavier)."""
    return {"pc1": 0.0, "pc2": -0.015 * scale * d.c_tank, "pc3": 0.03 * scale * d.c_tank, "pc4": 0.0}


# ------------------------------------------------------------------------------------------------
def _shift_pwl(line: str, dt: float) -> str:
    """A PWL source with its times moved by dt (s); what falls before 0 sets the value at 0."""
    import re
    m = re.search(r"PWL\((.*)\)", line)
    v = m.group(1).split()
    pts = [(float(v[i]) + dt, v[i + 1]) for i in range(0, len(v), 2)]
    at0 = [p for p in pts if p[0] <= 0]
    keep = [(0.0, at0[-1][1] if at0 else pts[0][1])] + [p for p in pts if p[0] > 0]
    return line[:m.start()] + "PWL(" + " ".join(f"{t:.9g} {x}" for t, x in keep) + ")" + line[m.end():]


# sparse solver for the extracted adder (tens of thousands of R): the adder bench's own speed runs use it
FAST_SOLVER = ".options klu noinit"


def adder_load(k, f_hz: float, v_peak: float, *, npat: int = 16, extracted: bool = True,
               adder_dir: Path | None = None, r_max_ohm: float | None = None, corner: str = "tt") -> dict:
    """Per-phase R and C (odp.sizing.extract_rc) of the 4-bit adder with its output loads, run by the adder
    bench's patterns under ideal sine clocks: the logic the generator really drives (issue 6 'closes the loop')."""
    from odp.bench import adder_bench as ab
    adder_dir = adder_dir or ng.build_dir(k.name) / "adder4"
    text, pins = ab.dut_text(k, adder_dir, extracted, r_max_ohm)     # None: the kit's adder_bench.R_MAX_OHM
    adeck, _ = ab.deck(k, text, pins, v_peak, f_hz=f_hz, npat=npat + 4)
    lines = adeck.splitlines()
    i0 = next(i for i, l in enumerate(lines) if l.startswith("Vpc1 "))
    i1 = next(i for i, l in enumerate(lines) if l.startswith(".tran"))
    it = lines.index(next(l for l in lines if l.startswith(".temp")))
    body = [FAST_SOLVER] + lines[it + 1:i0] + [l for l in lines[i0:i1] if not l.startswith(("Vpc", ".option"))]
    return sizing.extract_rc(k, "\n".join(body), list(pg.PHASES), v_peak, f_hz, corner=corner,
                             settle_cycles=2, cycles=npat, name=f"pcgen_adder_rc_{'ext' if extracted else 'sch'}")


def design_for_adder(k, f_hz: float, q: float, *, extracted: bool = True, npat: int = 16, widths=(4,),
                     adder_dir: Path | None = None) -> tuple[pg.Design, dict]:
    """The generator sized on the adder itself: its heaviest phase's R and C (`adder_load`) as the logic of
    `size`, the trim bank wide enough for the phases' C spread, the switch by search over `widths`, and the
    lighter phases' C deficit balanced by the trim search. Returns the design and the per-phase load."""
    rc = adder_load(k, f_hz, k.supply_v[1], npat=npat, extracted=extracted, adder_dir=adder_dir)
    worst = max(rc.values(), key=lambda r: r.c_f)
    spread = {p: rc[p].c_f - worst.c_f for p in pg.PHASES}
    d = size(k, f_hz, q, core=worst)
    # the trim range is sized too: the bank must span the phases' C spread with 25 % to spare
    need = 1.25 * -min(spread.values())
    c_guess = max(worst.c_f + d.c_pad, d.notes["c_min"])
    if need > d.c_unit * (2 ** d.trim_bits - 1):
        d = size(k, f_hz, q, core=worst, trim_fraction=min(0.9, need / c_guess))
    d, _ = size_switch(k, d, widths=widths)
    d, _ = trim_search(k, d, spread)
    return d, {p: {"r_ohm": rc[p].r_ohm, "c_f": rc[p].c_f} for p in pg.PHASES}


def loop(k, d: pg.Design, npat: int = 8, *, netlist: Path | None = None, adder_dir: Path | None = None,
         extracted: bool = True, settle: int = 6, r_max_ohm: float | None = None, name: str = "pcgen_loop",
         corner: str = "tt", temp_c: float | None = None, keep_wave: bool = False) -> dict:
    """The loop closed on the adder: generator (schematic of `d`, or the extracted `netlist`) + off-chip L/R_s
    + pads driving the 4-bit ECRL adder (extracted from its tile, or its schematic) with the adder bench's
    patterns and output loads (odp.bench.adder_bench). The first `settle` patterns let the tank settle and
    are not judged; `npat` patterns after them are judged and measured.
    Efficiency = power into the adder's and its load buffers' PC pins / (Vdc + gate-drive supply + timebase
    + the ideal pattern sources feeding the adder's inputs). Timing: our PCk peaks T/4 earlier in the
    period than the adder bench's sines, so its pattern sources and read windows are moved by T/4."""
    import re

    from odp.bench import adder_bench as ab
    T = 1 / d.f_hz
    adder_dir = adder_dir or ng.build_dir(k.name) / "adder4"
    text, pins = ab.dut_text(k, adder_dir, extracted, r_max_ohm)     # None: the kit's adder_bench.R_MAX_OHM
    adeck, seq = ab.deck(k, text, pins, d.v_peak, f_hz=d.f_hz, npat=settle + npat, temp_c=temp_c or k.temp_c[1])
    lines = adeck.splitlines()
    i0 = next(i for i, l in enumerate(lines) if l.startswith("Vpc1 "))
    i1 = next(i for i, l in enumerate(lines) if l.startswith(".tran"))
    head = lines[lines.index(next(l for l in lines if l.startswith(".temp"))) + 1:i0]     # adder + ld_buf subckts
    body, srcs = [], []
    for l in lines[i0:i1]:
        f = l.split()
        if not f or f[0].startswith("Vpc") or f[0].startswith(".option"):
            continue
        if f[0].startswith("Vd_"):
            l = _shift_pwl(l, -T / 4)
        elif f[0].startswith("B_"):           # metered: what the ideal input sources deliver is an input
            srcs.append(f[0])
            l = f"{f[0]} {f[1]}_s {' '.join(f[2:])}\nVmi_{f[0]} {f[1]}_s {f[1]} 0"
        elif f[0].startswith("X"):            # adder and load buffers: their PC pins through meters
            l = " ".join([f[0]] + [f"{x}_a" if re.fullmatch(r"pc[1-4]", x, re.I) else x for x in f[1:-1]] + [f[-1]])
        body.append(l)
    meters = [f"Vm{n} pc{n} pc{n}_a 0" for n in range(1, 5)]
    core = " + ".join(f"v(pc{n})*i(Vm{n})" for n in range(1, 5))
    src_p = " + ".join(f"v({s.split('_', 1)[1]})*i(Vmi_{s})" for s in srcs)
    outs = [f"S{i}" for i in range(ab.BITS)] + ["COUT"]
    periods = settle + npat + 2
    t1, t2 = (settle + 1) * T, periods * T
    ctl = [f"let psrc = {src_p}", f"meas tran psrc avg psrc from={t1:.6g} to={t2:.6g}",
           "linearize " + " ".join(f"v({o}) v({o}_b)" for o in outs),
           "wrdata outs.txt " + " ".join(f"v({o}) v({o}_b)" for o in outs),
           "setplot tran1"]     # back to the full transient for the generator's own waveforms
    outdir = ng.build_dir(k.name) / "bench" / name
    # KLU for the extracted adder's size; where it fails to converge (seen on SG13G2: timestep too small at a
    # PC node) the run is repeated with ngspice's default solver
    outdir.mkdir(parents=True, exist_ok=True)
    wave = outdir / "wave.txt"
    for solver in ([FAST_SOLVER, ""] if extracted else [""]):
        dk = deck(k, d, corner=corner, temp_c=temp_c, periods=periods, meas=npat + 1, netlist=netlist,
                  load=([solver] + head + body + meters, ctl, core), wave=wave)
        try:
            sim = ng.run(k, name, dk, require=("ivdc", "ivdd", "pcore", "ptb", "prs", "psrc"), outdir=outdir,
                         timeout=7200)
            break
        except ng.SimError as e:
            if not solver or "too small" not in str(e):
                raise
    p_dc, p_gd, p_tb, p_src = -d.vdc * sim["ivdc"], -d.vdd * sim["ivdd"], sim["ptb"], sim["psrc"]
    p_in = p_dc + p_gd + p_tb + max(p_src, 0.0)
    data = np.loadtxt(outdir / "outs.txt")
    data[:, 0::2] += T / 4 - settle * T           # into the adder bench's time, first judged pattern = 0
    errs, margin, bad = ab.judge(data, seq[settle:], d.v_peak, d.f_hz)
    t, v, g = _wave(wave, d.f_hz, d.vdd if netlist is not None else None)
    m = (t >= t1) & (t < t2)
    amp, lag = fundamental(t, v, d.f_hz, t1, t2)
    rel = (lag - np.arange(4) * 90.0 + 180) % 360 - 180
    zv = zvs_residue(v[m], g[m], d.vdd)
    ring = ring_ratio(t[m], v[m], g[m], d.vdd, T, per_phase=True)
    f_run = running_freq(t[m], v[m], RUN_LEVEL * d.v_peak)
    if not keep_wave:
        os.remove(wave)
    return {"kit": k.name, "generator": "extracted" if netlist else "schematic",
            "adder": "extracted" if extracted else "schematic", "f_hz": d.f_hz, "q": d.q, "corner": corner,
            "patterns": npat, "settle": settle, "errors": errs, "margin_v": margin, "first_bad": bad,
            "p_core_w": sim["pcore"], "p_dc_w": p_dc, "p_gd_w": p_gd, "p_tb_w": p_tb, "p_src_w": p_src,
            "p_in_w": p_in, "eff": sim["pcore"] / p_in, "vdc": d.vdc, "p_rs_w": sim["prs"],
            "peak_v": v[m].max(axis=0).tolist(),
            "amp_v": amp.tolist(), "phase_err_deg": (rel - rel.mean()).tolist(), "zvs_v": zv,
            "ring_ratio": float(np.mean(ring)), "ring_ratio_phase": ring,
            "f_run_hz": float(np.mean(f_run)), "f_run_hz_phase": f_run, "seconds": sim.seconds}


def retune_tank(d: pg.Design, ratio: float, l_margin: float = 0.9, fixed_c: bool = False) -> pg.Design:
    """The tank's L*C scaled by ratio^2 (ring_ratio) with the least C: L at l_margin * L_MAX and the fixed MIM
    making up the rest, or, when no MIM is left to take off, a smaller L. Less C means less circulating
    current (loss in the inductor's R and in the switch). The C the tank really sees is taken as
    c_tank / ratio^2 (the ring time goes with sqrt(L*C) and c_tank is what L was chosen for).
    `fixed_c`: L only (a laid-out cell: its MIM is drawn), up to L_MAX."""
    c_eff = d.c_tank / ratio ** 2
    lc = d.l_h * d.c_tank                      # the product that rings back to 0 at T/2
    if fixed_c:
        l_h, c_fix = lc / c_eff, d.c_fix
    else:
        l_h = l_margin * sizing.L_MAX_H
        c_fix = d.c_fix + lc / l_h - c_eff
        if c_fix < 0:                           # the adder alone is more than enough C: no MIM, smaller L
            c_fix, l_h = 0.0, lc / (c_eff - d.c_fix)
    require(sizing.L_MIN_H <= l_h <= sizing.L_MAX_H, "L", f"{l_h:.3g} H (tuned for ZVS on the adder)",
            f"{sizing.L_MIN_H:g}..{sizing.L_MAX_H:g} H (practical off-chip inductor)")
    dc = c_fix - d.c_fix
    return d.with_(l_h=l_h, r_s=sizing.series_loss(l_h, d.f0_hz, d.q), c_fix=c_fix, c_tank=d.c_tank + dc)


def retrim(d: pg.Design, ratios, gain: float = 1.0) -> pg.Design:
    """Per-phase trim codes from each phase's ring ratio against their mean: a phase ringing faster than the
    others sees less C and gets gain * (ratio_k^2 / mean^2 - 1) * C of bank added (the mean itself is
    retune_tank's; gain < 1 damps a measurement that moves with the data the adder carries).
    Balancing the ring times balances the ZVS instants and so the phases (both follow sqrt(L*C_k))."""
    mean = float(np.mean(ratios))
    c_eff = d.c_tank / mean ** 2
    top = 2 ** d.trim_bits - 1
    code = tuple(int(min(max(c + round(gain * (r ** 2 / mean ** 2 - 1) * c_eff / d.c_unit), 0), top))
                 for c, r in zip(d.code, ratios))
    return d.with_(code=code)


def tune_loop(k, d: pg.Design, iters: int = 6, npat: int = 4, name: str = "pcgen_loop_tune",
              fixed_c: bool = False, peak_tol: float = 0.05, peak_over: float = 0.0, **kw) -> tuple[pg.Design, dict]:
    """The generator tuned in the loop itself, on the real (adder) load: the RC model `size` tuned on differs
    from the adder under the generator's waveform (seen: the SG13G2 ring came back to 0 at 0.79*T/2 and
    swung to -0.45 V into the switch junction; sky130 peaks 2.4 V for 1.8 V). Per iteration one loop run,
    then: trim codes from the phases' ring ratios (`retrim`, half gain), L / fixed MIM for zero-voltage
    switching (`retune_tank`, half step; `fixed_c`: L only), and Vdc for the peak: scaled by v_peak / peak once
    the ring is within 10 % (far from ZVS the node clamps and the peak says little), else the lossless ZVS
    value v_peak / peak_ratio. The ECRL load's C moves with the amplitude, so the steps interact; the
    iteration kept is the most efficient one whose peak is within peak_tol of v_peak and whose patterns
    all pass (else the last). Returns that design and its run, with the whole log.
    npat: patterns judged and measured per run (window npat + 1 periods). Not 1: the input sources hold
    the last pattern, so a 1-pattern window is half a period of repeated data, which ECRL dissipates far
    less on (its outputs keep their charge): sky130 4.0 uW there against 9.3 uW over 8 patterns.
    peak_over: the peak aimed at is v_peak * (1 + peak_over). The generator's pulse is narrower than the
    bench's sine (its ring is at 1.29 F), so ±T/16 around the peak reaches further down its slope.
    Seen on sky130 at v_peak: outputs 1.42 V against the 0.8 * 1.8 = 1.44 V the S1 test asks.
    Aiming a few % high buys that back."""
    log, runs = [], []
    for i in range(iters + 1):
        r = loop(k, d, npat, name=name, **kw)
        runs.append((d, r))
        log.append({"l_h": d.l_h, "c_fix": d.c_fix, "vdc": d.vdc, "code": d.code, "ring_ratio": r["ring_ratio_phase"],
                    "zvs_v": r["zvs_v"], "peak_v": float(np.mean(r["peak_v"])), "eff": r["eff"],
                    "errors": r["errors"]})
        if i == iters:
            break
        peak, ratio = float(np.mean(r["peak_v"])), r["ring_ratio"]
        target = d.v_peak * (1 + peak_over)
        vdc = d.vdc * target / peak if abs(ratio - 1) < 0.1 else target / pg.peak_ratio(0.5)
        d = retrim(d, r["ring_ratio_phase"], gain=0.5)      # the code is a digital input: free on a drawn cell
        # half the L*C step: the full step overshot by about 2x (seen: C_fix 270 -> 67 -> 223 -> 112 fF),
        # the C the tank sees being less than the design's c_tank the step is scaled with
        d = retune_tank(d, ratio ** 0.5, fixed_c=fixed_c).with_(vdc=vdc)
    ok = [dr for dr in runs if dr[1]["errors"] == 0
          and abs(np.mean(dr[1]["peak_v"]) / (d.v_peak * (1 + peak_over)) - 1) <= peak_tol]
    d, r = max(ok, key=lambda dr: dr[1]["eff"]) if ok else runs[-1]
    r["tune_log"] = log
    return d, r


# ------------------------------------------------------------------------------------------------
FQ_F = (10e6, 13.56e6, 30e6)
FQ_Q = (30, 50, 100, 150, 200)


def fq_sweep(k, d: pg.Design, fs=FQ_F, qs=FQ_Q) -> dict:
    """S5 against F (the generator re-sized at each F, switch width kept) and against Q at d's F (only R_s
    changes; Vdc re-tuned to the same peak). RC model of the logic."""
    rows_f, rows_q = [], []
    for f in fs:
        try:
            df, _ = design(k, f, d.q, widths=(d.w_sw_um,))
            rows_f.append({"f_hz": f, "q": d.q, "eff": simulate(k, df, "pcgen_fq")["eff"], "l_h": df.l_h,
                           "c_fix_f": df.c_fix})
        except OdpInputError as e:
            rows_f.append({"f_hz": f, "q": d.q, "error": str(e)})
    for q in qs:
        dq, r = tune_vdc(k, d.with_(q=q, r_s=sizing.series_loss(d.l_h, d.f0_hz, q)), iters=1)
        rows_q.append({"f_hz": d.f_hz, "q": q, "eff": r["eff"], "vdc": dq.vdc})
    return {"vs_f": rows_f, "vs_q": rows_q}


def png_fq(path: Path, sweep: dict, title: str) -> None:
    """Two panels, efficiency vs F (MHz) and vs Q, points joined, axes labelled (Pillow)."""
    from PIL import Image, ImageDraw
    W, H, m = 900, 380, 60
    img = Image.new("RGB", (W, H), "white")
    g = ImageDraw.Draw(img)
    g.text((m, 10), title, fill="black")
    panels = [("F (MHz)", [(r["f_hz"] / 1e6, r["eff"]) for r in sweep["vs_f"] if "eff" in r]),
              ("Q", [(r["q"], r["eff"]) for r in sweep["vs_q"] if "eff" in r])]
    pw = (W - 3 * m) // 2
    ymax = max([e for _, pts in panels for _, e in pts] + [0.1]) * 1.15
    for i, (xl, pts) in enumerate(panels):
        x0, y0, x1, y1 = m + i * (pw + m), 40, m + i * (pw + m) + pw, H - m
        g.rectangle((x0, y0, x1, y1), outline="black")
        if not pts:
            continue
        xs = [x for x, _ in pts]
        lo, hi = min(xs), max(xs)
        lo, hi = (lo - 1, hi + 1) if hi == lo else (lo - 0.05 * (hi - lo), hi + 0.05 * (hi - lo))
        px = [(x0 + (x - lo) / (hi - lo) * pw, y1 - e / ymax * (y1 - y0)) for x, e in pts]
        g.line(px, fill=(60, 90, 200), width=2)
        for (x, e), (u, v) in zip(pts, px):
            g.ellipse((u - 4, v - 4, u + 4, v + 4), fill=(200, 60, 60))
            g.text((u + 6, v - 14), f"{e:.3f}", fill="black")
            g.text((u - 10, y1 + 6), f"{x:g}", fill="black")
        for t in np.linspace(0, ymax, 5):
            yy = y1 - t / ymax * (y1 - y0)
            g.line((x0 - 4, yy, x0, yy), fill="black")
            g.text((x0 - 40, yy - 6), f"{t:.2f}", fill="black")
        g.text(((x0 + x1) // 2 - 20, y1 + 24), xl, fill="black")
        g.text((x0 + 4, y0 + 4), "efficiency (S5)", fill="black")
    path.parent.mkdir(parents=True, exist_ok=True)
    img.save(path)


def worst_phase_err(errs) -> float:
    """S6: the worst |phase error| (deg) over an array of seeds x clocks."""
    return float(np.abs(np.asarray(errs, dtype=float)).max())


def worst_efficiency(rows: list[dict]) -> float:
    """S5 over PVT points: the least efficiency of the figure rows."""
    return min(r["value"] for r in rows)


def pvt(k, d: pg.Design, corners=("tt", "ss", "ff"), temps=None, supplies=None) -> tuple[list, list]:
    """S5 at each corner x temperature x supply (benches 7/8): the design as sized (Vdc scaled with the supply
    so the peak follows it, trim code kept). RC model of the logic. Returns (figure rows, points that failed
    to simulate)."""
    from odp.bench.adder_bench import S1
    temps = temps or tuple(k.temp_c)
    supplies = supplies or S1[k.name]           # the spec's S1 range (low end, nominal)
    rows, failed = [], []
    for v in supplies:
        dv = d.with_(v_peak=v, vdd=v, vdc=d.vdc * v / d.v_peak)
        for c in corners:
            for t in temps:
                try:
                    r = simulate(k, dv, "pcgen_pvt", corner=c, temp_c=t)
                except ng.SimError as e:     # reported, not skipped silently: a point the models refuse
                    failed.append({"corner": c, "temp_c": t, "supply_v": v, "error": str(e)[-300:]})
                    print(f"S5 {c} {t:g} C {v:g} V: simulation FAILED: {str(e)[-200:]}")
                    continue
                rows.append({"row": "S5", "value": r["eff"], "unit": "ratio",
                             "conditions": {"corner": c, "temp_c": t, "supply_v": v, "f_hz": d.f_hz, "q": d.q},
                             "peak_v": r["peak_v"], "phase_err_deg": r["phase_err_deg"], "zvs_v": r["zvs_v"]})
                print(f"S5 {c} {t:g} C {v:g} V: eff {r['eff']:.4f}, peaks {np.round(r['peak_v'], 3)}")
    return rows, failed


def _um_list(text: str) -> list[float]:
    return [float(v) for v in text.split(",")]


def main(argv=None) -> int:
    ap = ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", default="sky130")
    ap.add_argument("--f", type=float, allowed=pg.F_RANGE, default=13.56e6,
                    help="power-clock frequency")
    ap.add_argument("--q", type=float, allowed=pg.Q_RANGE, default=100.0, help="inductor Q")
    ap.add_argument("--mc", type=int, allowed=Range(0), default=30, help="Monte Carlo seeds 1..N (0: skip)")
    ap.add_argument("--quick", action="store_true", help="no F/Q sweep, no corner grid for the tank resonance")
    ap.add_argument("--jobs", type=int, allowed=Range(1), default=2)
    ap.add_argument("--only-freq", action="store_true",
                    help="the tank's small-signal resonance only (design note, docs/pcgen.md), on the design "
                         "saved in build/<kit>/figures/pcgen_eff.json")
    ap.add_argument("--fq", action="store_true", help="efficiency vs F and Q: JSON + docs/img/pcgen-fq-<kit>.png")
    ap.add_argument("--pvt", action="store_true", help="S5 at tt/ss/ff x -40/27/125 C x S1 supplies (benches 7/8)")
    ap.add_argument("--loop", type=int, allowed=Range(0), default=0, metavar="NPAT",
                    help="close the loop on the extracted adder with NPAT judged patterns (0: skip)")
    ap.add_argument("--adder-schematic", action="store_true", help="--loop on the adder's schematic instead")
    ap.add_argument("--resume", action="store_true", help="--loop: reuse the saved width search")
    ap.add_argument("--retune", action="store_true", help="--loop --resume: tune the saved designs again")
    ap.add_argument("--peak-over", type=float, allowed=Range(0, 1, hi_open=True), default=0.0, help="--loop: aim the PC peak this fraction high")
    ap.add_argument("--fill-c", action="store_true",
                    help="C the density fill adds at each phase node of the extracted generator (docs/pcgen.md)")
    ap.add_argument("--widths", type=_um_list, allowed=Range(0, lo_open=True, unit="µm, comma list"), default=None,
                    help="--loop: only these switch widths (um, comma list) in the search, or with --retune in the re-tuning")
    a = ap.parse_args(argv)
    from odp.kit.base import kit
    import odp.kit  # noqa: F401  (registers the kits)
    k = kit(a.kit)
    pg.check_inputs(a.f, a.q)
    supply = k.supply_v[1]
    if a.fill_c:
        fill_effect(k, ng.build_dir(k.name) / "pcgen_fill_c")
        return 0
    if a.fq or a.pvt or a.loop:
        return extra_benches(k, a)
    if a.only_freq:
        saved = json.loads((ng.build_dir(k.name) / "figures" / "pcgen_eff.json").read_text())
        d = design_from(saved["detail"]["design"])
        return _s4(k, d, a.quick, supply, {})
    d, table = design(k, a.f, a.q)
    print(f"switch width search (um, efficiency): {table}")
    # S5: efficiency at F, Q (RC model of the logic)
    r = simulate(k, d, "pcgen_eff", freq=True)
    cond = {"f_hz": a.f, "q": a.q, "corner": "tt", "temp_c": k.temp_c[1], "supply_v": supply}
    sweep = []
    if not a.quick:
        for f, q in [(10e6, a.q), (30e6, a.q), (a.f, 30), (a.f, 50), (a.f, 200)]:
            try:
                ds, _ = design(k, f, q, widths=(d.w_sw_um,))
                sweep.append({"f_hz": f, "q": q, "eff": simulate(k, ds, "pcgen_sweep")["eff"], "l_h": ds.l_h})
            except OdpInputError as e:
                sweep.append({"f_hz": f, "q": q, "error": str(e)})
    write_figure(k, "pcgen_eff", [{"row": "S5", "value": r["eff"], "unit": "ratio", "conditions": cond}],
                 {"design": asdict(d), "run": r, "switch_search": table, "sweep": sweep,
                  "load": f"RC model of the ECRL ring x {GATES_PER_PHASE} gates per phase"})
    print(f"S5 efficiency {r['eff']:.4f}  (core {r['p_core_w']:.4g} W / in {r['p_in_w']:.4g} W: dc {r['p_dc_w']:.4g}, "
          f"gate drive {r['p_gd_w']:.4g}, timebase {r['p_tb_w']:.4g})")
    _s4(k, d, a.quick, supply, r)
    # S6: trim against a systematic imbalance, then MC with the code fixed
    dc = imbalance(d)
    before = simulate(k, d, "pcgen_before", delta_c=dc)
    dt, log = trim_search(k, d, dc)
    after = simulate(k, dt, "pcgen_after", delta_c=dc)
    print(f"trim code {dt.code}: phase error before {np.round(before['phase_err_deg'], 3)} after "
          f"{np.round(after['phase_err_deg'], 3)} deg; peaks before {np.round(before['peak_v'], 4)} after "
          f"{np.round(after['peak_v'], 4)} V")
    detail = {"imbalance_f": dc, "code": dt.code, "before": before, "after": after, "search": log}
    if a.mc:
        seeds = list(range(1, a.mc + 1))
        runs = mc(k, dt, seeds, delta_c=dc, jobs=a.jobs)
        errs = np.array([x["phase_err_deg"] for x in runs])
        worst = worst_phase_err(errs)
        hist = ng.build_dir(k.name) / "figures" / "pcgen_mc_hist.png"
        png_hist(hist, errs.ravel())
        print(f"S6 worst |phase error| over {len(seeds)} seeds x 4 clocks: {worst:.4f} deg (sigma {errs.std():.4f})")
        write_figure(k, "pcgen_mc", [{"row": "S6", "value": worst, "unit": "deg", "seeds": seeds,
                                      "conditions": {"corner": "tt", "temp_c": k.temp_c[1], "supply_v": supply}}],
                     {**detail, "errors_deg": errs.tolist(), "eff": [x["eff"] for x in runs], "histogram": str(hist)})
    else:
        write_figure(k, "pcgen_trim", [], detail)
    return 0


def fill_effect(k, out: Path) -> dict:
    """What the density fill adds at each phase node of the extracted generator (issue 16): `small_design`'s layout
    with and without fill, both extracted as the sign-off extracts them, node_cap at pc1..pc4 on each (tt, 27 C,
    at 1.29·F; the fill's floating nodes eliminated exactly by flow.extracted_generator). Returns
    {phase: (C without fill, C with fill)} in F and prints the table of docs/pcgen.md."""
    from odp.blocks import pcgen_layout as pl
    from odp.signoff.flow import generator_extracted
    c: dict = {p: [0.0, 0.0] for p in pg.PHASES}
    for i, do_fill in enumerate((False, True)):
        b = pl.layout(k, pl.small_design(k.name), do_fill=do_fill)
        tag = "fill" if do_fill else "nofill"
        gds, sp = b.write(out / tag)
        px = k.signoff.pex(gds, b.cell.name, out / tag / "pex", sp)
        with generator_extracted(k, px.netlist, b.design):
            for j, p in enumerate(pg.PHASES):
                c[p][i] = node_cap(k, b.design, phase=j)
    ct = pl.small_design(k.name).c_tank
    print(f"{k.name}: C at each phase node of the extracted generator (fF), tt 27 C, AC at 1.29 F")
    print("phase  no fill  fill  added  of C_tank")
    for p, (a, f) in c.items():
        print(f"{p}  {a * 1e15:.2f}  {f * 1e15:.2f}  {(f - a) * 1e15:+.2f}  {100 * (f - a) / ct:+.2f} %")
    return {p: tuple(v) for p, v in c.items()}


def saved_design(k) -> pg.Design:
    """The design `make pcgen` saved (build/<kit>/figures/pcgen_eff.json), else the same numbers as fixed in
    pcgen_layout.small_design (the layout's design)."""
    p = ng.build_dir(k.name) / "figures" / "pcgen_eff.json"
    if p.exists():
        return design_from(json.loads(p.read_text())["detail"]["design"])
    from odp.blocks import pcgen_layout as pl
    return pl.legal_design(k, pl.small_design(k.name))


def design_from(s: dict) -> pg.Design:
    """A Design back from its asdict() JSON."""
    return pg.Design(**{**s, "drv": tuple(s["drv"]), "code": tuple(s["code"])})


def save_search(path: Path, load: dict, table: list) -> None:
    """The loop's width search (`loop_search`) as JSON, for --resume."""
    path.parent.mkdir(parents=True, exist_ok=True)     # a fresh tree has no figures folder yet
    path.write_text(json.dumps({"adder_load": load, "table": [(w, {"design": asdict(dw), "run": r})
                                                              for w, (dw, r) in table]}, default=float))


def extracted_loop(k, d: pg.Design, npat: int, netlist: Path, *, peak_over: float, name: str, **kw):
    """The extracted generator (`netlist`, in the form odp.signoff.flow.extracted_generator writes) in the loop:
    it rings with its own wiring C, so the off-chip L and Vdc and the trim code are tuned again on the adder,
    the MIM as drawn (`tune_loop(iters=2, fixed_c=True)`), then npat patterns are judged and measured.
    Returns (tuned design, tuning run with its log, measured run). Used by `make pcgen-loop` and the sign-off's S5."""
    dx, tuned = tune_loop(k, d, iters=2, fixed_c=True, peak_over=peak_over, netlist=netlist, name=f"{name}_tune", **kw)
    return dx, tuned, loop(k, dx, npat, netlist=netlist, name=name, **kw)


# Level (fraction of v_peak) whose upward crossings time the running frequency: the node leaving its clamp at 0
# when its switch opens. A crossing at mid-swing moves with the peak, which the adder's data modulates: seen on the
# sky130 loop, periods between mid-swing crossings 0.974..1.032 T, between 10 % crossings 0.999..1.002 T.
RUN_LEVEL = 0.1


def running_freq(t, v, level: float) -> list[float]:
    """The running frequency (Hz) of each column of v (the phase nodes over the settled window): from the upward
    crossings of `level` (linear interpolation between samples), (n - 1) / (t_n - t_1) over its n crossings.
    Fewer than 3 crossings in a column is not a frequency: SimError."""
    out = []
    for j in range(v.shape[1]):
        x = v[:, j] - level
        i = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
        if len(i) < 3:
            raise ng.SimError(f"phase {j + 1}: {len(i)} upward crossings of {level:.4g} V in the window, "
                              "a running frequency needs 3 or more")
        tc = t[i] + (t[i + 1] - t[i]) * -x[i] / (x[i + 1] - x[i])
        out.append(float((len(tc) - 1) / (tc[-1] - tc[0])))
    return out


def loop_tank_cap(k, d: pg.Design, netlist: Path, *, adder_dir: Path | None = None, extracted: bool = True,
                  corner: str = "tt", temp_c: float | None = None, f_hz: float | None = None,
                  r_max_ohm: float | None = None, name: str = "pcgen_loop_ctank") -> dict:
    """C_tank of each phase node of the closed loop (`loop`) by AC: the C the off-chip L sees. The same netlists
    as the loop: the generator cell `netlist` (`.subckt pcgen`, ports bound by name, code as set in d) with the
    measured node's switch off (tb high) and its 2N partner's switch on (partner clamped, so the cross-coupled
    device on the node is off, as while the node rings), the adder (adder_bench.dut_text: the tile's R+C netlist,
    or its schematic) with its output load buffers and input sources (data 0), and the pad C. The node is biased at
    v_peak/2 with 1 V AC at f (default the ring frequency kappa*F, where node_cap measures the cell's C for the
    sizing); the other three phase nodes are held at 0 V by sources (AC ground): C = -Im(I)/(2 pi f). One ngspice
    run takes the four phases in turn (`alter`). Returns {"c_f": [pc1..pc4], "f_ac_hz": f}."""
    from odp.bench import adder_bench as ab
    f = f_hz or d.kappa * d.f_hz
    temp = k.temp_c[1] if temp_c is None else temp_c
    adder_dir = adder_dir or ng.build_dir(k.name) / "adder4"
    text, pins = ab.dut_text(k, adder_dir, extracted, r_max_ohm)     # None: the kit's adder_bench.R_MAX_OHM
    gpins = [p.lower() for p in extracted_ports(netlist)]
    conn = {p: p for p in gpins}
    conn["vss"] = "0"
    for i, p in enumerate(pg.PHASES):
        for b in range(d.trim_bits):
            conn[f"d{p[-1]}_{b}"] = "vdd" if (d.code[i] >> b) & 1 else "0"

    def bias(j: int) -> dict:
        """Source values while phase j is measured: (dc, acmag) of Vn1..4 and dc of Vtb1..4."""
        partner = pg.PHASES.index(pg.PARTNER[pg.PHASES[j]])
        return {**{f"vn{n + 1}": (d.v_peak / 2 if n == j else 0.0, 1 if n == j else 0) for n in range(4)},
                **{f"vtb{n + 1}": 0.0 if n == partner else d.vdd for n in range(4)}}
    b0 = bias(0)
    L = [f"* {name}: C_tank of the closed loop by AC", *ng.model_lines(k, corner), f".temp {temp:g}",
         f".include {Path(netlist).resolve()}", f"Xgen {' '.join(conn[p] for p in gpins)} pcgen",
         f"Vdd vdd 0 {d.vdd:g}",
         *ab.body(k, text, pins, ab.patterns(1), d.f_hz),
         *[f"Cpad{n} pc{n} 0 {d.c_pad:.6g}" for n in range(1, 5)],
         *[f"Vtb{n} tb{n} 0 DC {b0[f'vtb{n}']:g}" for n in range(1, 5)],
         *[f"Vn{n} pc{n} 0 DC {b0[f'vn{n}'][0]:g} AC {b0[f'vn{n}'][1]:g}" for n in range(1, 5)]]
    ctl = [".control"]
    for j in range(4):
        if j:
            for src, val in bias(j).items():
                if src.startswith("vn"):
                    ctl += [f"alter {src} dc = {val[0]:g}", f"alter {src} acmag = {val[1]:g}"]
                else:
                    ctl.append(f"alter {src} dc = {val:g}")
        ctl += [f"ac lin 1 {f:g} {f:g}", f"let ct{j + 1} = -imag(i(vn{j + 1}))/(2*pi*{f:g})", f"print ct{j + 1}"]
    ctl += [".endc", ".end"]
    outdir = ng.build_dir(k.name) / "bench" / name
    outdir.mkdir(parents=True, exist_ok=True)
    want = tuple(f"ct{n}" for n in range(1, 5))
    # KLU for the extracted adder's size; where its operating point fails, ngspice's default solver
    for solver in ([FAST_SOLVER, ""] if extracted else [""]):
        try:
            sim = ng.run(k, name, "\n".join([L[0], solver, *L[1:], *ctl]), require=want, outdir=outdir,
                         timeout=3600)
            break
        except ng.SimError:
            if not solver:
                raise
    c = [sim[w] for w in want]
    bad = [x for x in c if not x > 0]
    if bad:
        raise ng.SimError(f"C_tank by AC not positive: {c}")
    return {"c_f": c, "f_ac_hz": f}


def loop_search(k, a, ext: bool) -> tuple[dict, list]:
    """The generator sized on the adder (`design_for_adder`; the adder's RC from 2 patterns, extract_rc's 600 s
    on a shared core), then on the adder itself, per switch width in LOOP_WIDTHS: trim, L / fixed MIM for
    zero-voltage switching and Vdc for the peak (`tune_loop`; the RC model's tuning misses all three).
    Returns the adder's per-phase load and [(width, (design, last run))]."""
    from odp.blocks import pcgen_layout as pl
    dl, load = design_for_adder(k, a.f, a.q, extracted=ext, npat=2)

    def at_width(w):
        return tune_loop(k, pl.legal_design(k, with_switch(k, dl, w)), extracted=ext, name=f"pcgen_loop_w{w:g}",
                         peak_over=a.peak_over)
    widths = tuple(a.widths) if a.widths else LOOP_WIDTHS
    with ThreadPoolExecutor(a.jobs) as ex:
        return load, list(zip(widths, ex.map(at_width, widths)))


def extra_benches(k, a) -> int:
    """--fq, --pvt, --loop (mk/pcgen.mk targets pcgen-fq, pcgen-pvt, pcgen-loop)."""
    d = saved_design(k).with_(f_hz=a.f, q=a.q) if a.fq or a.pvt else None
    if a.fq:
        sw = fq_sweep(k, d)
        img = ROOT / "docs" / "img" / f"pcgen-fq-{k.name}.png"
        png_fq(img, sw, f"pcgen {k.name}: efficiency vs F (Q={d.q:g}) and vs Q (F={d.f_hz / 1e6:g} MHz), RC model")
        write_figure(k, "pcgen_fq", [], {**sw, "png": str(img), "load": "RC model"})
        print(json.dumps(sw, indent=1, default=float), f"\n-> {img}")
    if a.pvt:
        rows, failed = pvt(k, d)
        write_figure(k, "pcgen_pvt", rows, {"design": asdict(d), "load": "RC model", "failed": failed})
        print(f"S5 worst over {len(rows)} PVT points: {worst_efficiency(rows):.4f}"
              + (f"; {len(failed)} point(s) did not simulate" if failed else ""))
        if failed:
            return 1
    if a.loop:
        ext = not a.adder_schematic
        from odp.blocks import pcgen_layout as pl
        saved = ng.build_dir(k.name) / "figures" / "pcgen_loop_search.json"
        if a.resume and saved.exists():        # the search below is the long part (~15-30 min): reuse it
            doc = json.loads(saved.read_text())
            load, table = doc["adder_load"], [(w, (design_from(x["design"]), x["run"])) for w, x in doc["table"]]
            if a.retune:                       # tune the saved widths' designs again (e.g. after a tuner change)
                keep = [(w, dr) for w, dr in table if not a.widths or w in a.widths]
                with ThreadPoolExecutor(a.jobs) as ex:
                    table = list(zip([w for w, _ in keep], ex.map(
                        lambda wd: tune_loop(k, wd[1][0], iters=3, extracted=ext, name=f"pcgen_loop_w{wd[0]:g}",
                                             peak_over=a.peak_over),
                        keep)))
                save_search(saved, load, table)
        else:
            load, table = loop_search(k, a, ext)
            save_search(saved, load, table)
        for w, (dw, r) in table:
            print(f"loop, switch {w:g} um: S5 {r['eff']:.4f}, errors {r['errors']}, L {dw.l_h*1e6:.2f} uH, "
                  f"C_fix {dw.c_fix*1e15:.1f} fF, Vdc {dw.vdc:.4f} V, ZVS residue {r['zvs_v']:.3f} V", flush=True)
        ok = [(w, dr) for w, dr in table if dr[1]["errors"] == 0]
        require(bool(ok), "switch width", f"{[w for w, _ in table]} um: every width fails patterns in the loop",
                "a width whose tuned loop passes")
        _, (dl, _) = max(ok, key=lambda x: x[1][1]["eff"])
        dl = pl.legal_design(k, dl)             # what the layout draws, so both loops run the same design
        print("generator sized on the adder:", {x: getattr(dl, x) for x in ("c_core", "r_core", "c_fix", "c_tank",
                                                                        "l_h", "vdc", "w_sw_um", "code")})
        res = {"schematic": loop(k, dl, a.loop, extracted=ext, name="pcgen_loop_sch")}
        b = pl.layout(k, dl, log=lambda *x: None)
        so = pl.signoff(k, b, ng.build_dir(k.name) / "pcgen_loop")
        require(so["signoff"].clean, "pcgen layout of the adder-sized design", so["signoff"].table(), "clean DRC/LVS")
        # the sign-off benches' form of the extracted cell (odp.signoff.flow.extracted_generator: wire R below the
        # generator threshold shorted, schematic pin order). The raw SG13G2 netlist stalled KLU at a trim gate's
        # poly node and ran 30+ min per loop on the fallback solver.
        from odp.signoff.flow import extracted_generator
        net = Path(so["pex"].netlist)
        red = net.with_name(net.stem + "_loop.spice")
        red.write_text(extracted_generator(k, net, b.design))
        dx, tx, res["extracted"] = extracted_loop(k, b.design, a.loop, red, peak_over=a.peak_over, name="pcgen_loop_ext",
                                                  extracted=ext)
        res["extracted"]["tune_log"] = tx["tune_log"]
        for g, r in res.items():
            print(f"loop, {g} generator, {r['adder']} adder, {r['patterns']} patterns: errors {r['errors']}, "
                  f"margin {r['margin_v']:.3f} V, S5 {r['eff']:.4f} (core {r['p_core_w']:.4g} W / in {r['p_in_w']:.4g}"
                  f" W: dc {r['p_dc_w']:.4g} of which L's series R {r['p_rs_w']:.4g}, gate drive {r['p_gd_w']:.4g}, "
                  f"timebase {r['p_tb_w']:.4g}, inputs {r['p_src_w']:.4g}; ZVS residue {r['zvs_v']:.3f} V) "
                  f"in {r['seconds']:.0f} s")
        cond = {"f_hz": a.f, "q": a.q, "corner": "tt", "temp_c": k.temp_c[1], "supply_v": dl.v_peak,
                "load": f"{res['extracted']['adder']} adder4", "generator": "extracted"}
        write_figure(k, "pcgen_loop", [{"row": "S5", "value": res["extracted"]["eff"], "unit": "ratio",
                                        "conditions": cond}],
                     {"design": asdict(dl), "design_extracted": asdict(dx), "adder_load": load, "runs": res,
                      "width_search": [{"w_sw_um": w, **{x: r[x] for x in ("eff", "errors", "p_core_w", "p_dc_w",
                                        "p_rs_w", "p_gd_w", "zvs_v")}, "tune_log": r["tune_log"]}
                                       for w, (_, r) in table]})
        bad = [g for g, r in res.items() if r["errors"]]
        return 1 if bad else 0
    return 0


TANK_AC_ROW = "PCGEN_TANK_AC"     # not a spec row: row S4 is the running frequency on the closed loop (sign-off)


def _s4(k, d: pg.Design, quick: bool, supply: float, r: dict) -> int:
    """Design note (docs/pcgen.md, "The tank's small-signal resonance"): the tank's AC resonance (switch off,
    partner clamped, RC model of the logic) against 1/(2 pi sqrt(L C_tank)). Row S4 as the specification writes
    it is the generator's running frequency on the closed loop (odp.signoff.flow, kinds pcgen_loop and
    pcgen_loop_freq); these figures carry their own row name and are not held against it."""
    grid = [("tt", k.temp_c[1])] if quick else [(c, t) for c in ("tt", "ss", "ff") for t in k.temp_c]
    rows = []
    for c, t in grid:
        f_ac = tank_resonance(k, d, c, t)
        # the formula with the C seen at this corner: the cell's C (MIM corner, junctions) measured again;
        # the logic's RC stays the tt extraction (docs/pcgen.md)
        c_t = d.c_tank - d.c_other - d.c_fix + node_cap(k, d, corner=c, temp_c=t)
        f_lc = 1 / (2 * math.pi * math.sqrt(d.l_h * c_t))
        rows.append({"row": TANK_AC_ROW, "value": f_ac / f_lc - 1, "unit": "ratio",
                     "conditions": {"corner": c, "temp_c": t, "supply_v": supply, "f_ac_hz": f_ac, "f_lc_hz": f_lc,
                                    "c_tank_f": c_t, "detune_vs_design": f_ac / d.f0_hz - 1}})
        print(f"tank (design note) {c} {t:g} C: {f_ac:.5g} Hz vs 1/(2 pi sqrt(L*{c_t*1e12:.4g}p)) {f_lc:.5g} Hz: "
              f"{f_ac/f_lc-1:+.4f} (vs design {f_ac/d.f0_hz-1:+.4f})")
    write_figure(k, "pcgen_freq", rows, {"c_tank_f": d.c_tank, "parts": {"core": d.c_core, "pad": d.c_pad,
                 "cell (switch, cross-couple, trim at mid code)": d.c_other, "fixed MIM": d.c_fix},
                 "l_h": d.l_h, "f_clock_hz": d.f_hz, "kappa": d.kappa,
                 "large_signal_fit_hz": r.get("f_ring_hz")})
    return 0


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.bench.pcgen_bench"))
