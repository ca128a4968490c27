"""Fixed-seed Monte Carlo of the generator's phase error (S6) and of the adder's function at the S1 supply ends.

    python -m odp.bench.mc --kit sky130|ihp-sg13g2|both --n 200 [--variation mismatch|process|both]
                           [--patterns 16] [--what pcgen,adder] [--periods 24] [--workers W]

Seeds 1..N, one ngspice run per (seed, bench) with `.option seed=<seed>`: the same seed gives the same
devices, so the same numbers (tests/test_mc.py checks it). Variations, each from the kit's own model files:
  mismatch  sky130 `tt_mm` (MC_MM_SWITCH=1), SG13G2 `mos_tt_mismatch` (per-instance agauss on vth/u0/W/L);
  process   sky130 `mc` (MC_PR_SWITCH=1: global process spread), SG13G2 `mos_tt_stat` (global gauss).
Neither kit has a section that turns both on at once, so they are run as two populations.

(a) Generator: odp.bench.pcgen_bench.simulate per seed on the design of `make pcgen` when its figures exist
    (build/<kit>/figures/pcgen_eff.json + pcgen_mc.json: design, trim code, imbalance), else on
    odp.blocks.pcgen_layout.small_design (the design the layout is drawn from; no imbalance, mid code).
(b) Adder: odp.bench.adder_bench.deck on the schematic adder (build/<kit>/adder4/adder4.spice, `make adder4`),
    the first `patterns` of its pattern sequence, at both S1 supply ends; wrong patterns counted by its judge.

Output: build/<kit>/mc/mc_<variation>.json (every seed's numbers), histogram PNGs (+ .txt bins) beside it,
and for the spec checker build/<kit>/figures/mc/: S6 over the seeds the table names (mismatch, needs N >= its
count) and S1 (wrong patterns, worst seed, mismatch at tt) with the seeds recorded.
Runs in parallel over all cores this process may use (os.sched_getaffinity), progress on stderr.
"""
from __future__ import annotations

import copy
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict
from pathlib import Path

import numpy as np

from odp import spec
from odp.bench import ngspice as ng
from odp.errors import ArgumentParser, OneOf, Range, require

VARIATIONS = ("mismatch", "process")
KITS = ("sky130", "ihp-sg13g2")
BENCHES = ("pcgen", "adder")


# ------------------------------------------------------------------------------------------------
def variation_lines(k, variation: str) -> list[str]:
    """Model lines of the kit's statistical section for `variation` (typical corner)."""
    require(variation in VARIATIONS, "variation", variation, ", ".join(VARIATIONS))
    if variation == "mismatch":
        return ng.model_lines(k, "tt" if "tt" in k.mismatch_corners else "tt_mm", mismatch=True)
    if k.name == "sky130":      # same combined library the corners come from, its `mc` section
        lib = k.corners["tt"][0].split()[1]
        return [f".lib {lib} mc"]
    lines = list(k.mismatch_corners["tt"])
    return [l.replace("mos_tt_mismatch", "mos_tt_stat") for l in lines]


def mc_kit(k):
    """A copy of the kit whose corner tables also know 'mc_mismatch' / 'mc_process', so the benches'
    own deck builders (which take a corner name) load the statistical sections unchanged."""
    kc = copy.copy(k)
    extra = {f"mc_{v}": variation_lines(k, v) for v in VARIATIONS}
    kc.corners = {**k.corners, **extra}
    kc.mismatch_corners = {**k.mismatch_corners, **extra}
    return kc


def _kit(name):
    import odp
    return mc_kit(odp.kit(name))


# ------------------------------------------------------------------------------------------------
def pcgen_design(k) -> tuple[object, dict | None, str]:
    """(design, per-phase imbalance C or None, where it came from)."""
    from odp.blocks import pcgen as pg
    from odp.blocks import pcgen_layout as pl
    figs = ng.build_dir(k.name) / "figures"
    eff, mcf = figs / "pcgen_eff.json", figs / "pcgen_mc.json"
    if eff.exists() and mcf.exists():
        saved = json.loads(eff.read_text())["detail"]["design"]
        det = json.loads(mcf.read_text())["detail"]
        d = pg.Design(**{**saved, "drv": tuple(saved["drv"]), "code": tuple(det["code"])})
        return d, det["imbalance_f"], f"{eff} + trim code of {mcf}"
    return pl.small_design(k.name), None, "odp.blocks.pcgen_layout.small_design (no make pcgen figures)"


def pcgen_job(kit_name: str, variation: str, seed: int, design, delta_c, periods: int, tag: str) -> dict:
    from odp.bench import pcgen_bench as pb
    k = _kit(kit_name)
    r = pb.simulate(k, design, f"mc{tag}_{variation}_pcgen_{seed}", corner=f"mc_{variation}", seed=seed,
                    delta_c=delta_c, periods=periods)
    return {"bench": "pcgen", "seed": seed, "phase_err_deg": r["phase_err_deg"], "eff": r["eff"],
            "peak_v": r["peak_v"], "worst_deg": float(max(map(abs, r["phase_err_deg"])))}


def adder_job(kit_name: str, variation: str, seed: int, v_peak: float, npat: int, tag: str, adder_dir: Path) -> dict:
    from odp.bench import adder_bench as ab
    k = _kit(kit_name)
    text, pins = ab.dut_text(k, adder_dir, extracted=False)
    deck, seq = ab.deck(k, text, pins, v_peak, corner=f"mc_{variation}", npat=npat)
    # the seed goes in front of the analysis: every agauss of the model cards is drawn from it
    deck, n = re.subn(r"^\.tran ", f".option seed={seed}\n.tran ", deck, count=1, flags=re.M)
    if n != 1:      # without the seed every run would draw the same devices
        raise ng.SimError("adder deck has no .tran line to put the MC seed before")
    name = f"mc{tag}_{variation}_adder_{v_peak:g}V_{seed}"
    sim_dir = Path(ng.run(k, name, deck, timeout=7200).deck).parent
    data = np.loadtxt(sim_dir / "outs.txt")
    errs, margin, bad = ab.judge(data, seq, v_peak, ab.F_HZ)
    return {"bench": "adder", "seed": seed, "supply_v": v_peak, "patterns": len(seq), "errors": errs,
            "margin_v": float(margin), "first_bad": bad}


# ------------------------------------------------------------------------------------------------
class Progress:
    """One plain-text line on stderr, rewritten in place: done/total, percent, elapsed, remaining."""

    def __init__(self, label: str, total: int, stream=sys.stderr):
        self.label, self.total, self.done, self.t0, self.stream = label, total, 0, time.monotonic(), stream

    def step(self, n: int = 1) -> None:
        self.done += n
        el = time.monotonic() - self.t0
        eta = el / self.done * (self.total - self.done) if self.done else 0
        w = 30
        bar = "#" * int(w * self.done / max(self.total, 1))
        end = "\n" if self.done >= self.total else ""
        self.stream.write(f"\r[{self.label}] [{bar:<{w}s}] {self.done}/{self.total} {100*self.done/max(self.total,1):3.0f} % "
                          f"{el:6.0f} s elapsed, ~{eta:5.0f} s left{end}")
        self.stream.flush()


def workers() -> int:
    return len(os.sched_getaffinity(0))


def run(kit_name: str, seeds, variation: str = "mismatch", what=BENCHES, patterns: int = 16,
        periods: int | None = None, jobs: int | None = None, tag: str = "", progress: bool = True,
        supplies=None, adder_dir: Path | None = None, design=None) -> dict:
    """All runs of one kit and one variation, in parallel; returns the result document (not written).
    `supplies`: adder supply ends to run (default both S1 ends); `adder_dir`: folder of adder4.spice (default
    build/<kit>/adder4); `design`: (Design, imbalance or None, source) instead of `pcgen_design(k)`."""
    from odp.bench import adder_bench as ab
    from odp.bench import pcgen_bench as pb
    import odp
    k = odp.kit(kit_name)
    seeds = [int(s) for s in seeds]
    require(len(seeds) > 0 and all(s >= 1 for s in seeds) and len(set(seeds)) == len(seeds),
            "seeds", seeds, "distinct integers >= 1")
    require(variation in VARIATIONS, "variation", variation, ", ".join(VARIATIONS))
    require(bool(what) and set(what) <= set(BENCHES), "what", what, ", ".join(BENCHES))
    require(1 <= patterns <= 512, "patterns", patterns, "1..512")
    periods = periods or pb.PERIODS
    require(pb.MEAS + 4 <= periods <= 200, "periods", periods, f"{pb.MEAS + 4}..200")
    doc = {"schema": "odp-mc/1", "kit": k.name, "variation": variation, "model_lines": variation_lines(k, variation),
           "seeds": seeds, "temp_c": 27.0}
    tasks = []
    if "pcgen" in what:
        d, dc, src = design or pcgen_design(k)
        doc["pcgen"] = {"seeds": seeds, "design_source": src, "design": asdict(d), "imbalance_f": dc, "periods": periods,
                        "temp_c": k.temp_c[1], "supply_v": d.v_peak}
        tasks += [(pcgen_job, (k.name, variation, s, d, dc, periods, tag)) for s in seeds]
    if "adder" in what:
        adder_dir = Path(adder_dir or ng.build_dir(k.name) / "adder4")
        sp = adder_dir / "adder4.spice"
        require(sp.exists(), "adder netlist", str(sp), "an existing file (run `make adder4 KIT=...` first)")
        ends = list(ab.S1[k.name]) if supplies is None else [float(v) for v in supplies]
        require(set(ends) <= set(ab.S1[k.name]) and ends, "supplies", supplies, f"S1 ends {ab.S1[k.name]}")
        doc["adder"] = {"seeds": seeds, "netlist": str(sp), "patterns": patterns, "supplies_v": ends, "corner": "tt"}
        tasks += [(adder_job, (k.name, variation, s, v, patterns, tag, adder_dir)) for v in ends for s in seeds]
    n = jobs or workers()
    bar = Progress(f"mc {k.name} {variation}", len(tasks)) if progress else None
    out = []
    t0 = time.monotonic()
    failed = []
    with ProcessPoolExecutor(max_workers=min(n, len(tasks))) as ex:
        futs = {ex.submit(f, *a): (f, a) for f, a in tasks}
        for fu in as_completed(futs):
            try:
                out.append(fu.result())
            except ng.SimError as e:
                # a seed the models cannot simulate (seen: sky130 process seed 99, BSIM4 fatal check Pclm < 0 in
                # the 1 um switch's bin) is recorded and counted, not a reason to lose the other seeds
                f, a = futs[fu]
                failed.append({"bench": "pcgen" if f is pcgen_job else "adder", "seed": a[2],
                               **({"supply_v": a[3]} if f is adder_job else {}), "error": str(e)[:300]})
            if bar:
                bar.step()
    doc["failed"] = sorted(failed, key=lambda r: (r["bench"], r.get("supply_v", 0.0), r["seed"]))
    doc["seconds"], doc["workers"] = time.monotonic() - t0, n
    # results in a fixed order (seed, supply), whatever order the workers finished in
    key = lambda r: (r.get("supply_v", 0.0), r["seed"])
    if "pcgen" in what:
        runs = sorted((r for r in out if r["bench"] == "pcgen"), key=key)
        errs = np.array([r["phase_err_deg"] for r in runs] or [[np.nan]])
        doc["pcgen"] |= {"runs": runs, "worst_deg": float(np.abs(errs).max()), "sigma_deg": float(errs.std()),
                         "failed_seeds": [r["seed"] for r in failed if r["bench"] == "pcgen"]}
    if "adder" in what:
        runs = sorted((r for r in out if r["bench"] == "adder"), key=key)
        # a seed that did not simulate counts as all its patterns wrong: a miss, never a pass
        doc["adder"] |= {"runs": runs, "by_supply": {
            f"{v:g}": {"wrong_patterns_worst": max([r["errors"] for r in runs if r["supply_v"] == v]
                                                   + [patterns for r in failed if r.get("supply_v") == v]),
                       "seeds_with_wrong": sorted([r["seed"] for r in runs if r["supply_v"] == v and r["errors"]]
                                                  + [r["seed"] for r in failed if r.get("supply_v") == v]),
                       "seeds_failed": [r["seed"] for r in failed if r.get("supply_v") == v],
                       "margin_min_v": min([r["margin_v"] for r in runs if r["supply_v"] == v] or [float("nan")])}
            for v in ends}}
    return doc


def spec_figures(doc: dict) -> list[dict]:
    """Figures of profile "mc" for odp.spec, one set per variation (the variation is a condition): S6 over every
    seed run (they must hold the table's seed list) and S1 per supply end, seeds recorded. A seed that did not
    simulate leaves S6 without a number (value null, the seeds named: a miss, never a pass) and counts as all
    its adder patterns wrong."""
    figs = []
    var = doc["variation"]
    if "pcgen" in doc:
        p = doc["pcgen"]
        bad = p.get("failed_seeds") or []
        fig = {"row": "S6", "value": None if bad else p["worst_deg"], "unit": "deg", "seeds": p["seeds"],
               "conditions": {"corner": "tt", "temp_c": p["temp_c"], "supply_v": p["supply_v"], "variation": var,
                              "periods": p["periods"], "netlist": "schematic"}}
        if bad:
            fig["why"] = f"seeds that did not simulate: {bad}"
        figs.append(fig)
    if "adder" in doc:
        a = doc["adder"]
        for v, s in a["by_supply"].items():
            figs.append({"row": "S1", "value": s["wrong_patterns_worst"], "unit": "count", "seeds": a["seeds"],
                         "seeds_failed": s["seeds_failed"],
                         "conditions": {"corner": "tt", "temp_c": 27.0, "supply_v": float(v), "netlist": "schematic",
                                        "patterns": a["patterns"], "variation": var}})
    return figs


def verdicts(docs: list[dict]):
    """The spec checker's profile "mc" on the figures of these runs (one kit), restricted to the variations
    run, with the committed list of unmet figures: (verdicts, report text)."""
    from odp import unmet
    kit = docs[0]["kit"]
    table = spec.load_spec()
    figs = [dict(f, _file=f"mc_{d['variation']}", _profile="mc") for d in docs for f in spec_figures(d)]
    ran = {d["variation"] for d in docs}
    rows = {f["row"] for f in figs}         # the benches run: S6 from the generator, S1 from the adder
    vs = [v for v in spec.check(table, kit, figs, "mc", unmet.load(spec=table))
          if v.conditions.get("variation") in ran and v.row in rows]
    return vs, spec.report(vs, kit)


def write(doc: dict, outdir: Path | None = None, figdir: Path | None = None) -> list[Path]:
    """mc_<variation>.json + histograms in build/<kit>/mc/, spec figures in build/<kit>/figures/mc/."""
    from odp.bench.pcgen_bench import png_hist
    kit, var = doc["kit"], doc["variation"]
    outdir = Path(outdir or ng.build_dir(kit) / "mc")
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    if "pcgen" in doc:
        p = outdir / f"pcgen_phase_err_{var}.png"
        png_hist(p, np.array([r["phase_err_deg"] for r in doc["pcgen"]["runs"]]).ravel())
        doc["pcgen"]["histogram"] = str(p)
        paths.append(p)
    if "adder" in doc:
        for v in doc["adder"]["supplies_v"]:
            p = outdir / f"adder_margin_{var}_{v:g}V.png"
            png_hist(p, [r["margin_v"] for r in doc["adder"]["runs"] if r["supply_v"] == v])
            p.with_suffix(".txt").write_text(p.with_suffix(".txt").read_text().replace("(deg)", "(V, worst rail margin)"))
            doc["adder"].setdefault("histograms", {})[f"{v:g}"] = str(p)
            paths.append(p)
    j = outdir / f"mc_{var}.json"
    j.write_text(json.dumps(doc, indent=1, default=float))
    paths.insert(0, j)
    fig = figure_file(doc, j)
    if fig["figures"]:
        fd = Path(figdir or ng.build_dir(kit) / "figures" / "mc")
        fd.mkdir(parents=True, exist_ok=True)
        f = fd / f"mc_{var}.json"
        f.write_text(json.dumps(fig, indent=1) + "\n")
        paths.append(f)
    return paths


def figure_file(doc: dict, detail: Path) -> dict:
    """The odp-figure/1 document of one run (profile "mc"); `detail` (the run's full JSON) is named relative to
    the project when it lies inside it (the file is committed as docs/figures/mc-<kit>-<variation>.json)."""
    root = Path(__file__).resolve().parents[2]
    detail = Path(detail).resolve()
    seeds = doc["seeds"]
    return {"schema": "odp-figure/1", "kit": doc["kit"], "bench": "mc", "profile": "mc",
            "command": f"make mc N={len(seeds)} KIT={doc['kit']} VAR={doc['variation']}", "figures": spec_figures(doc),
            "detail": str(detail.relative_to(root)) if detail.is_relative_to(root) else detail.name}


def summary(doc: dict) -> str:
    lines = [f"{doc['kit']} {doc['variation']}: seeds {doc['seeds'][0]}..{doc['seeds'][-1]}, {doc['seconds']:.0f} s on {doc['workers']} workers"]
    if "pcgen" in doc:
        p = doc["pcgen"]
        lines.append(f"  S6 generator phase error: worst |err| {p['worst_deg']:.4f} deg, sigma {p['sigma_deg']:.4f} deg "
                     f"({p['periods']} periods; design: {p['design_source']})"
                     + (f"; seeds that did not simulate: {p['failed_seeds']}" if p.get("failed_seeds") else ""))
    if "adder" in doc:
        for v, s in doc["adder"]["by_supply"].items():
            lines.append(f"  S1 adder at {v} V, {doc['adder']['patterns']} patterns: worst {s['wrong_patterns_worst']} wrong, "
                         f"seeds with a wrong pattern {s['seeds_with_wrong'] or 'none'}, min margin {s['margin_min_v']:.3f} V"
                         + (f" (did not simulate, counted wrong: {s['seeds_failed']})" if s.get("seeds_failed") else ""))
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = ArgumentParser(description=__doc__.splitlines()[0])
    from odp.bench import pcgen_bench as pb
    ap.add_argument("--kit", default="sky130", help="sky130, ihp-sg13g2 or both")
    ap.add_argument("--n", type=int, allowed=Range(1), default=200, help="seeds 1..N")
    ap.add_argument("--variation", allowed=OneOf(VARIATIONS + ("both",)), default="mismatch")
    ap.add_argument("--what", allowed=OneOf(BENCHES, sep=","), default="pcgen,adder")
    ap.add_argument("--patterns", type=int, allowed=Range(1, 512), default=16,
                    help="adder patterns per run (first N of the sequence)")
    ap.add_argument("--periods", type=int, allowed=Range(pb.MEAS + 4, 200), default=None,
                    help="generator transient periods (default the bench's)")
    ap.add_argument("--workers", type=int, allowed=Range(1), default=None,
                    help="default: every core this process may use")
    a = ap.parse_args(argv)
    import odp
    kits = list(KITS) if a.kit == "both" else [odp.kit(a.kit).name]
    vars_ = list(VARIATIONS) if a.variation == "both" else [a.variation]
    what = tuple(w.strip() for w in a.what.split(",") if w.strip())
    if "adder" in what:               # the adder each kit runs on, built (and signed off) when absent
        from odp.blocks import adder4
        if not all(adder4.ensure_built(kn, pex=False) for kn in kits):
            return 1
    fail = False
    for kn in kits:
        docs = []
        for v in vars_:
            doc = run(kn, range(1, a.n + 1), v, what, a.patterns, a.periods, a.workers)
            paths = write(doc)
            print(summary(doc))
            print("  wrote " + ", ".join(map(str, paths)), flush=True)
            docs.append(doc)
        # a wrong pattern or a seed that did not simulate fails the target unless spec/unmet.json lists it
        vs, text = verdicts(docs)
        print(text, flush=True)
        fail |= any(x.status not in spec.OK for x in vs)
    from odp import unmet
    print(unmet.report(unmet.load()))
    return 1 if fail else 0


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.bench.mc"))
