"""Verilog-A model of the power-clock generator (views/pcgen.va): fit to transistor-level runs, compile, compare.

    python -m odp.views.pcgen_model --kit sky130 [--out views/sky130/pcgen_params.json] [--reuse]

The transistor side is `odp.bench.pcgen_bench.simulate` on the design the layout is drawn from
(`odp.blocks.pcgen_layout.small_design`: 13.56 MHz, Q = 100, its trim bank), on the layout's EXTRACTED
netlist (DRC-clean, LVS-matched, R+C; run as the sign-off runs it, odp.signoff.flow.generator_extracted:
wire R below the via level shorted, the gate probe read at the timebase). `--netlist schematic` fits the
schematic instead (for comparison only: the layout's wiring roughly triples the gate drive, so a schematic
fit misses the extracted efficiency by more than the 5 points held).
A small sweep around that design (L, Q, C load, generator and driver supply, trim code, clock F) gives per
run: the tank resonance of PC1 (`pcgen_bench.tank_resonance`: small-signal |Z| peak with the switches off, on
the schematic), the peak and lag of each clock, and the power from each source. The large-signal
"ring frequency" of the transient (`fit_ring_freq`) is NOT used: it moves with F and rises with C load
(clamp and RC load distort the off window), so it is no measure of L and C. The coefficients are fitted in
four linear least-squares steps (views/pcgen.va documents the equations):
  1. frequency: 1/(w0^2 L) = C_tank = (C_load + C_pad + c_cell + c_lsb*code) / f_scale^2
     (f_scale > 1: the logic C sits behind its R, w*R*C ~ 0.3, so the tank sees only part of it)
  2. amplitude: ln(peak / (Vdc (1 + sqrt(1 + th^2)))) on 1, r_s w C, R w C_load^2/C, dVdd, d, d^2
  3. phase:     measured lag - lag of the model's own waveform shape, on 1 and C_k/mean(C) - 1
  4. power:     P_vdc on the five loss terms; P_vdd (gate drive + timebase inputs) = b_dd f Vdd^2
`compare` holds a model run against a transistor run: the model's tank resonance of PC1 (its operating-
point output f0_1, read from the compiled model in ngspice) against the transistor tank's within 1 %,
peak and fundamental amplitude of each clock within 5 %, efficiency within 5 points (TOL).
"""
from __future__ import annotations

import sys

import json
import math
import os
import shutil
import subprocess
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from odp.bench import ngspice as ng
from odp.bench import pcgen_bench as pb
from odp.blocks import pcgen as pg
from odp.errors import ArgumentParser, OdpInputError, Range, require

ROOT = Path(__file__).resolve().parents[2]
VA = ROOT / "views" / "pcgen.va"
SCHEMA = "odp-pcgen-va/1"
PERIODS = 18          # transistor transient (the bench starts at the ZVS state: 18 periods settle, tests/test_pcgen.py)
MODEL_PERIODS = 8     # the model is steady state from t = 0
TOL = {"f0": 0.01, "peak": 0.05, "eff_points": 0.05}
COMMAND = "make views-va KIT={kit}"
_BUILD_DIR = ng.build_dir      # the runner's own, before a pool worker re-points it per run
FITTED_ON = {"extracted": "extracted netlist of odp.blocks.pcgen_layout.small_design's layout (DRC clean, LVS match)",
             "schematic": "schematic of odp.blocks.pcgen_layout.small_design (the design the layout is drawn from)"}


@dataclass(frozen=True)
class Op:
    """One operating point: everything the model takes as instance parameters (+ the two supplies)."""
    f_hz: float
    l_h: float
    q: float
    cload: tuple          # per-phase logic C (F), each behind rload
    rload: float
    cpad: float
    code: tuple           # per-phase trim code
    vdc: float
    vdd: float

    def rs(self, kappa: float) -> float:
        """Inductor series R: Q is taken at the design's tank frequency kappa*F (both sides use this)."""
        return 2 * math.pi * kappa * self.f_hz * self.l_h / self.q


def base_op(d: pg.Design) -> Op:
    return Op(d.f_hz, d.l_h, d.q, (d.c_core,) * 4, d.r_core, d.c_pad, tuple(d.code), d.vdc, d.vdd)


def vary(op: Op, **kw) -> Op:
    """`op` with fields replaced; cload_x / vdc_x / vdd_x / l_x / f_x scale the base value."""
    for key, fld in (("cload_x", "cload"), ("vdc_x", "vdc"), ("vdd_x", "vdd"), ("l_x", "l_h"), ("f_x", "f_hz")):
        if key in kw:
            x = kw.pop(key)
            v = getattr(op, fld)
            kw[fld] = tuple(c * s for c, s in zip(v, x if isinstance(x, tuple) else (x,) * 4)) \
                if isinstance(v, tuple) else v * x
    return replace(op, **kw)


def fit_ops(op: Op) -> list[Op]:
    """The sweep the coefficients are fitted on (test points must not be among these)."""
    return [op, vary(op, l_x=0.83), vary(op, l_h=100e-6), vary(op, q=40.0), vary(op, q=250.0),
            vary(op, cload_x=0.5), vary(op, cload_x=2.0), vary(op, vdc_x=0.8), vary(op, vdc_x=1.15),
            vary(op, vdd_x=0.85), vary(op, code=(0, 0, 0, 0)), vary(op, code=(7, 7, 7, 7)),
            vary(op, code=(1, 4, 7, 4)), vary(op, cload_x=(1.25, 1.0, 0.75, 1.0)),
            vary(op, f_x=0.93), vary(op, f_x=1.07)]


def validation_ops(op: Op) -> list[Op]:
    """Two operating points NOT in the fit (tests/test_views_veriloga.py), both inside the model's range:
    tank detuned by less than 5 % from zero-voltage switching (beyond it the clamped ring of the
    transistor node departs from the model's shape: fit residuals in the params JSON)."""
    return [vary(op, l_x=1.05, q=70.0, cload_x=1.3, code=(3, 3, 3, 3), vdc_x=0.9),
            vary(op, l_x=0.96, q=150.0, cload_x=(0.9, 0.8, 0.85, 0.8), code=(5, 4, 6, 4), vdd_x=0.92, vdc_x=1.08)]


def check_op(d: pg.Design, op: Op) -> None:
    require(op.f_hz > 0, "F", op.f_hz, "> 0 Hz")
    require(op.q > 0, "Q", op.q, "> 0")
    require(all(c >= 0 for c in op.cload), "cload", op.cload, ">= 0 F per phase")
    require(all(isinstance(c, int) and 0 <= c < 2 ** d.trim_bits for c in op.code), "code", op.code,
            f"0..{2 ** d.trim_bits - 1} per phase")
    require(op.vdc > 0, "vdc", op.vdc, "> 0 V")
    require(op.vdd > 0, "vdd", op.vdd, "> 0 V")


# ------------------------------------------------------------------------------------- transistor side
def transistor(k, d: pg.Design, op: Op, name: str, periods: int = PERIODS, netlist: Path | None = None) -> dict:
    """`pcgen_bench.simulate` at `op`: the design's L, Q, supplies, code replaced; per-phase load as delta_c.
    netlist: the generator's extracted netlist (None: its schematic)."""
    from contextlib import nullcontext

    from odp.signoff.flow import generator_extracted
    check_op(d, op)
    dd = d.with_(f_hz=op.f_hz, l_h=op.l_h, q=op.q, r_s=op.rs(d.kappa), r_core=op.rload, c_core=op.cload[0],
                 c_pad=op.cpad, code=tuple(op.code), vdc=op.vdc, vdd=op.vdd)
    delta = {p: op.cload[i] - op.cload[0] for i, p in enumerate(pg.PHASES)}
    with generator_extracted(k, netlist, dd) if netlist else nullcontext():
        r = pb.simulate(k, dd, name, periods=periods, delta_c=delta)
        f_ac = pb.tank_resonance(k, dd, phase=0)      # PC1's node: c_core = cload[0], code[0]
    return {**r, "f_ac_hz": f_ac, "op": asdict(op)}


def extracted_netlist(k, out: Path) -> Path:
    """Lay out small_design, check it (full-deck DRC clean, LVS match with pins and sizes: else a one-line
    error) and extract R+C: the netlist the model is fitted on and held against."""
    from odp.blocks import pcgen_layout as pl
    r = pl.signoff(k, pl.layout(k, pl.small_design(k.name)), out, pex=True)
    require(r["signoff"].clean, "layout", str(out), "a DRC-clean, LVS-matched generator (see its reports)")
    return Path(r["pex"].netlist)


def _transistor_job(a) -> dict:
    """One transistor run in a pool worker: a build folder of its own (the tank AC runs are named by corner
    only, so parallel runs must not share one; ngspice wants plain characters in the path)."""
    kit_name, d, op, name, netlist = a
    from odp.kit.base import kit
    own = _BUILD_DIR(kit_name) / "views" / "runs" / name
    ng.build_dir = lambda _kn: own
    return transistor(kit(kit_name), d, op, name, netlist=netlist)


def transistor_runs(k, d: pg.Design, ops: list[Op], prefix: str, netlist: Path | None, jobs: int) -> list[dict]:
    """transistor() at every op, `jobs` at a time, in op order; a progress line per run."""
    from concurrent.futures import ProcessPoolExecutor
    args = [(k.name, d, op, f"{prefix}{i}", netlist) for i, op in enumerate(ops)]
    out = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        for i, r in enumerate(pool.map(_transistor_job, args)):
            print(f"{prefix} {i + 1}/{len(ops)}: f0 {r['f_ac_hz']:.5g} Hz, peak {np.mean(r['peak_v']):.4g} V, "
                  f"eff {r['eff']:.4f} ({r['seconds']:.1f} s)", flush=True)
            out.append(r)
    return out


# ------------------------------------------------------------------------------------- model side
def tank_c(p: dict, op: Op) -> np.ndarray:
    return np.array(op.cload) + op.cpad + p["c_cell"] + p["c_lsb"] * np.array(op.code, float)


def predict(p: dict, op: Op, pts: int = 4000) -> dict:
    """The equations of views/pcgen.va in numpy (one period): per-phase w, peak, waveform, P_vdc, P_vdd."""
    T = 1 / op.f_hz
    ck = tank_c(p, op)
    cl = np.array(op.cload)
    w = p["f_scale"] / np.sqrt(op.l_h * ck)
    th = w * T / 4
    dk = w / (2 * math.pi * p["kappa"] * op.f_hz) - 1
    rs = op.rs(p["kappa"])
    g = np.exp(p["g0"] + p["g1"] * rs * w * ck + p["g2"] * op.rload * w * cl ** 2 / ck
               + p["g3"] * (op.vdd - p["vdd_nom"]) + p["g4"] * dk + p["g5"] * dk ** 2)
    vp = g * op.vdc * (1 + np.sqrt(1 + th ** 2))
    t = np.arange(pts) * T / pts
    v = np.zeros((pts, 4))
    for i in range(4):
        ph = t * op.f_hz - i / 4 - (p["phi0"] + p["s_phi"] * (ck[i] / ck.mean() - 1)) / 360
        u = ph - np.floor(ph)
        tau = np.where(u < 0.5, u * T, T / 2)
        x = g[i] * op.vdc * (1 - np.cos(w[i] * tau) + th[i] * np.sin(w[i] * tau))
        v[:, i] = np.maximum(np.where(u < 0.5, x, x * np.exp(-(u - 0.5) * 200)), 0)
    terms = loss_terms(op, rs, w, ck, cl, vp, dk)
    coef = np.array([p["a1"], p["a2"], p["a3"], p["a4"], p["a5"]])
    return {"w": w, "ck": ck, "th": th, "d": dk, "g": g, "peak": vp, "t": t, "v": v,
            "p_vdc": float(terms @ coef), "p_vdd": p["b_dd"] * op.f_hz * op.vdd ** 2}


def loss_terms(op: Op, rs, w, ck, cl, vp, dk) -> np.ndarray:
    """The five P_vdc features summed over phases: tank R, load R, CV^2f, CV^2f * detuning^2 and * detuning."""
    return np.array([np.sum(rs * (w * ck * vp) ** 2), np.sum(op.rload * (w * cl * vp) ** 2),
                     np.sum(op.f_hz * ck * vp ** 2), np.sum(op.f_hz * ck * vp ** 2 * dk ** 2),
                     np.sum(op.f_hz * ck * vp ** 2 * dk)])


def shape_lag(pr: dict, f_hz: float) -> np.ndarray:
    """Lag (deg, beyond k*90) of the fundamental of a predicted waveform, measured as the bench does."""
    t, v = pr["t"], pr["v"]
    _, lag = pb.fundamental(t, v, f_hz, 0.0, t[-1] + 1e-30)
    return (lag - np.arange(4) * 90.0 + 180) % 360 - 180


def fit(k, d: pg.Design, runs: list[dict]) -> dict:
    """Model coefficients from transistor runs (module doc: four least-squares steps)."""
    ops = [Op(**{**r["op"], "cload": tuple(r["op"]["cload"]), "code": tuple(r["op"]["code"])}) for r in runs]
    p = {"kappa": d.kappa, "vdd_nom": d.vdd, "f_scale": 1.0, "c_cell": 0.0, "c_lsb": 0.0,
         **{f"g{i}": 0.0 for i in range(6)}, "phi0": 0.0, "s_phi": 0.0, "a1": 0.0, "a2": 0.0, "a3": 0.0,
         "a4": 0.0, "a5": 0.0, "b_dd": 0.0}
    # 1. frequency: C_tank = (mean C_load + C_pad)*alpha + beta + gamma*mean code, alpha = 1/f_scale^2
    A = np.array([[o.cload[0] + o.cpad, 1.0, o.code[0]] for o in ops])
    y = np.array([1 / ((2 * math.pi * r["f_ac_hz"]) ** 2 * o.l_h) for r, o in zip(runs, ops)])
    al, be, ga = np.linalg.lstsq(A, y, rcond=None)[0]
    p.update(f_scale=float(1 / math.sqrt(al)), c_cell=float(be / al), c_lsb=float(ga / al))
    # 2. amplitude
    rows, ys = [], []
    for r, o in zip(runs, ops):
        pr = predict(p, o)
        rs, w, ck, cl = o.rs(p["kappa"]), pr["w"], pr["ck"], np.array(o.cload)
        for i in range(4):
            rows.append([1, rs * w[i] * ck[i], o.rload * w[i] * cl[i] ** 2 / ck[i], o.vdd - p["vdd_nom"],
                         pr["d"][i], pr["d"][i] ** 2])
            ys.append(math.log(r["peak_v"][i] / (o.vdc * (1 + math.sqrt(1 + pr["th"][i] ** 2)))))
    p.update({f"g{i}": float(c) for i, c in enumerate(np.linalg.lstsq(np.array(rows), np.array(ys), rcond=None)[0])})
    # 3. phase: what the waveform shape does not explain
    rows, ys = [], []
    for r, o in zip(runs, ops):
        pr = predict(p, o)
        lag0 = shape_lag(pr, o.f_hz)
        for i in range(4):
            rows.append([1, pr["ck"][i] / pr["ck"].mean() - 1])
            ys.append(r["lag_deg"][i] - lag0[i])
    p["phi0"], p["s_phi"] = (float(c) for c in np.linalg.lstsq(np.array(rows), np.array(ys), rcond=None)[0])
    # 4. power
    X, yd, Xd, ydd = [], [], [], []
    for r, o in zip(runs, ops):
        pr = predict(p, o)
        X.append(loss_terms(o, o.rs(p["kappa"]), pr["w"], pr["ck"], np.array(o.cload), pr["peak"], pr["d"]))
        yd.append(r["p_dc_w"])
        Xd.append([o.f_hz * o.vdd ** 2])
        ydd.append(r["p_gd_w"] + r["p_tb_w"])
    p.update({f"a{i + 1}": float(c) for i, c in enumerate(np.linalg.lstsq(np.array(X), np.array(yd), rcond=None)[0])})
    p["b_dd"] = float(np.linalg.lstsq(np.array(Xd), np.array(ydd), rcond=None)[0][0])
    return p


def compile_va(out: Path) -> Path:
    """views/pcgen.va -> out (OSDI) with OpenVAF; raises with OpenVAF's message on failure."""
    exe = shutil.which("openvaf")
    if not exe:
        raise OdpInputError("openvaf", "not on PATH", "OpenVAF installed and on PATH")
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run([exe, str(VA), "-o", str(out)], capture_output=True, text=True, cwd=out.parent)
    if p.returncode != 0 or not out.exists():
        raise RuntimeError(f"openvaf {VA}: {(p.stdout + p.stderr).strip()[-400:]}")
    return out


def model_card(p: dict, name: str = "pcg") -> str:
    keys = ["kappa", "c_cell", "c_lsb", "f_scale", "vdd_nom", *(f"g{i}" for i in range(6)), "phi0", "s_phi",
            "a1", "a2", "a3", "a4", "a5", "b_dd"]
    return f".model {name} pcgen " + " ".join(f"{key}={p[key]:.10g}" for key in keys)


def model_deck(osdi: Path, p: dict, op: Op, wave: Path, periods: int = MODEL_PERIODS) -> str:
    T = 1 / op.f_hz
    inst = (f"f={op.f_hz:g} l={op.l_h:.6g} q={op.q:g} cpad={op.cpad:.6g} rload={op.rload:.6g} "
            + " ".join(f"cload{i + 1}={c:.6g}" for i, c in enumerate(op.cload)) + " "
            + " ".join(f"code{i + 1}={c}" for i, c in enumerate(op.code)))
    L = ["* pcgen Verilog-A model", model_card(p), f"N1 pc1 pc2 pc3 pc4 vdc vdd 0 pcg {inst}",
         f"Vdc vdc 0 {op.vdc:.6g}", f"Vdd vdd 0 {op.vdd:.6g}"]
    for i, c in enumerate(op.cload):
        L += [f"Rc{i + 1} pc{i + 1} c{i + 1} {op.rload:.6g}", f"Cc{i + 1} c{i + 1} 0 {c:.6g}"]
    t1, t2 = (periods - pb.MEAS) * T, periods * T
    core = " + ".join(f"(v(pc{i})-v(c{i}))^2/{op.rload:.6g}" for i in range(1, 5))
    vecs = " ".join(f"v(pc{i})" for i in range(1, 5))
    L += [".control", f"pre_osdi {osdi}", f"tran {T / pb.PTS:.4g} {t2:.6g}",
          f"meas tran ivdc avg i(Vdc) from={t1:.6g} to={t2:.6g}",
          f"meas tran ivdd avg i(Vdd) from={t1:.6g} to={t2:.6g}",
          f"let pcore = {core}", f"meas tran pcore avg pcore from={t1:.6g} to={t2:.6g}",
          *(f"let f0v{i} = @n1[f0_{i}]" for i in range(1, 5)),
          *(f'echo "ODP f0_{i} $&f0v{i}"' for i in range(1, 5)),
          f"linearize {vecs}", f"wrdata {wave} {vecs}", ".endc", ".end"]
    return "\n".join(L)


def run_model(k, osdi: Path, p: dict, op: Op, name: str, periods: int = MODEL_PERIODS) -> dict:
    """The compiled model in ngspice at `op`, measured like the transistor bench (same functions)."""
    outdir = ng.build_dir(k.name) / "bench" / name
    outdir.mkdir(parents=True, exist_ok=True)
    wave = outdir / "wave.txt"
    sim = ng.run(k, name, model_deck(osdi, p, op, wave, periods), require=("ivdc", "ivdd", "pcore", "f0_1"), outdir=outdir)
    a = np.loadtxt(wave)
    t, v = a[:, 0], a[:, 1::2]
    T = 1 / op.f_hz
    t1, t2 = (periods - pb.MEAS) * T, periods * T
    amp, lag = pb.fundamental(t, v, op.f_hz, t1, t2)
    m = (t >= t1) & (t < t2)
    p_in = -op.vdc * sim["ivdc"] - op.vdd * sim["ivdd"]
    return {"p_dc_w": -op.vdc * sim["ivdc"], "p_vdd_w": -op.vdd * sim["ivdd"], "p_in_w": p_in,
            "p_core_w": sim["pcore"], "eff": sim["pcore"] / p_in,
            "lag_deg": ((lag - np.arange(4) * 90.0 + 180) % 360 - 180).tolist(), "amp_v": amp.tolist(),
            "peak_v": v[m].max(axis=0).tolist(),
            "f0_hz": [sim[f"f0_{i}"] for i in range(1, 5)]}


def compare(tr: dict, mo: dict) -> dict:
    """Model vs transistor: relative errors, efficiency difference in points, verdict per quantity."""
    f_err = mo["f0_hz"][0] / tr["f_ac_hz"] - 1      # both PC1's tank
    pk_err = float(np.max(np.abs(np.array(mo["peak_v"]) / np.array(tr["peak_v"]) - 1)))
    amp_err = float(np.max(np.abs(np.array(mo["amp_v"]) / np.array(tr["amp_v"]) - 1)))
    e_err = mo["eff"] - tr["eff"]
    lag_err = float(np.max(np.abs(np.array(mo["lag_deg"]) - np.array(tr["lag_deg"]))))
    ok = {"f0": abs(f_err) <= TOL["f0"], "peak": pk_err <= TOL["peak"] and amp_err <= TOL["peak"],
          "eff": abs(e_err) <= TOL["eff_points"]}
    return {"f0_err": f_err, "peak_err": pk_err, "amp_err": amp_err, "eff_err_points": e_err,
            "lag_err_deg": lag_err, "ok": ok, "all_ok": all(ok.values())}


# ------------------------------------------------------------------------------------- files
def params_path(kit_name: str) -> Path:
    return ROOT / "views" / kit_name / "pcgen_params.json"


def load_params(kit_name: str) -> dict:
    doc = json.loads(params_path(kit_name).read_text())
    if doc.get("schema") != SCHEMA:
        raise OdpInputError("params", str(params_path(kit_name)), f"a file with schema {SCHEMA}")
    return doc


def main(argv=None) -> int:
    ap = ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--out", default=None, help="params JSON (default views/<kit>/pcgen_params.json)")
    ap.add_argument("--osdi", default=None, help="compiled model (default build/<kit>/views/pcgen.osdi)")
    ap.add_argument("--reuse", action="store_true", help="refit on the transistor runs of the last sweep")
    ap.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted",
                    help="transistor side: the layout's extracted netlist (default) or the schematic")
    ap.add_argument("--jobs", type=int, allowed=Range(1), default=None, help="transistor runs at a time (default: the cores)")
    a = ap.parse_args(argv)
    import odp.kit  # noqa: F401  (registers the kits)
    from odp.blocks.pcgen_layout import small_design
    from odp.kit.base import kit
    k = kit(a.kit)
    d = small_design(k.name)
    jobs = a.jobs or len(os.sched_getaffinity(0))
    require(jobs >= 1, "jobs", jobs, ">= 1")
    netlist = extracted_netlist(k, ng.build_dir(k.name) / "views" / "pcgen_layout") \
        if a.netlist == "extracted" else None
    osdi = compile_va(Path(a.osdi) if a.osdi else ng.build_dir(k.name) / "views" / "pcgen.osdi")
    print(f"compiled {VA} -> {osdi}")
    ops = fit_ops(base_op(d))
    cache = ng.build_dir(k.name) / "views" / "pcgen_fit_runs.json"
    if a.reuse:     # refit only: the transistor runs of the last sweep (same points, same netlist)
        old = json.loads(cache.read_text())
        require(old["ops"] == json.loads(json.dumps([asdict(o) for o in ops])) and old.get("netlist") == a.netlist,
                "reuse", str(cache), f"runs of the same sweep on the {a.netlist} netlist (run once without --reuse)")
        runs = old["runs"]
    else:
        runs = transistor_runs(k, d, ops, "pcgen_va_fit", netlist, jobs)
        cache.write_text(json.dumps({"ops": [asdict(o) for o in ops], "netlist": a.netlist, "runs": runs},
                                    default=float))
    p = fit(k, d, runs)
    resid = []
    for i, (r, op) in enumerate(zip(runs, ops)):
        c = compare(r, run_model(k, osdi, p, op, f"pcgen_va_check{i}"))
        resid.append({key: c[key] for key in ("f0_err", "peak_err", "amp_err", "eff_err_points", "lag_err_deg")})
        print(f"fit point {i}: model vs transistor " + ", ".join(f"{key} {v:+.4f}" for key, v in resid[-1].items()))
    val = []
    vops = validation_ops(base_op(d))       # the two points tests/test_views_veriloga.py holds
    for i, (op, tr) in enumerate(zip(vops, transistor_runs(k, d, vops, "pcgen_va_val", netlist, jobs))):
        c = compare(tr, run_model(k, osdi, p, op, f"pcgen_va_val_m{i}"))
        val.append({"op": asdict(op), **{key: c[key] for key in ("f0_err", "peak_err", "amp_err", "eff_err_points",
                                                                  "lag_err_deg", "all_ok")}})
        print(f"validation point {i} (not fitted): " + ", ".join(f"{key} {v:+.4f}" for key, v in val[-1].items()
                                                                  if key not in ("op", "all_ok")) + f" -> {'OK' if c['all_ok'] else 'FAIL'}")
    src = FITTED_ON[a.netlist]
    doc = {"schema": SCHEMA, "kit": k.name, "command": COMMAND.format(kit=k.name), "fitted_on": src,
           "periods": PERIODS, "model": p, "card": model_card(p),
           "fit_points": [r["op"] for r in runs],
           "fit_residuals": resid, "validation": val, "tolerance": TOL}
    out = Path(a.out) if a.out else params_path(k.name)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(doc, indent=1, default=float) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.views.pcgen_model"))
