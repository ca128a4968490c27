"""Datasheet per kit: docs/datasheet-<kit>.md with PNG plots in docs/img/datasheet-<kit>-*.png.

    python -m odp.views.datasheet --kit sky130 [--figures build/sky130/figures] [--no-sim]

Every number is read from a file that a command wrote, and the datasheet names that command:
  * spec table, energy per add, phase sweep, efficiency vs F and Q, MC histograms: the odp-figure/1
    files under build/<kit>/figures/** and build/<kit>/signoff/figures/** (odp.spec.load_figures);
    the producing command is the file's "command" field where it has one, else the make target of its
    bench (BENCH_TARGET);
  * pins and area: the blocks' GDS (odp.views.lef.layout_view: top-level pin labels, prBoundary);
  * operating conditions: spec/spec.json and the kit object;
  * power-clock waveforms: one transient of the generator at its design point run here (schematic of
    odp.blocks.pcgen_layout.small_design) beside the Verilog-A model (views/<kit>/pcgen_params.json).
A quantity without a file behind it is printed as "not measured"; nothing is estimated here.
"""
from __future__ import annotations

import argparse
import json
import math
import statistics
from pathlib import Path

import numpy as np

from odp import spec as specmod

ROOT = Path(__file__).resolve().parents[2]
NM = "not measured"
# bench name -> make target that writes it (when the figure file does not carry its own "command")
BENCH_TARGET = {
    # the adder files do not record short or full grid: both targets named
    "adder4_exhaustive": "make adder4-bench[-full] KIT={kit}",
    "adder4_phase": "make adder4-bench[-full] KIT={kit}",
    "adder4_energy": "make adder4-bench[-full] KIT={kit}",
    "ecrl_grid": "make ecrl-grid KIT={kit}",
    "pcgen_eff": "make pcgen KIT={kit}",
    "pcgen_freq": "make pcgen KIT={kit}",
    "pcgen_mc": "make pcgen KIT={kit}",
    "pcgen_trim": "make pcgen KIT={kit}",
    "pcgen_fq": "make pcgen-fq KIT={kit}",
    "pcgen_pvt": "make pcgen-pvt KIT={kit}",
    "pcgen_loop": "make pcgen-loop KIT={kit}",
    "mc": "make mc KIT={kit}",
    "signoff": "make signoff KIT={kit}",
}
BLOCK_TARGET = {"adder4": "make adder4 KIT={kit}", "pcgen": "make pcgen-layout KIT={kit}"}
SELF = "make views-datasheet KIT={kit}"


def command_of(fig: dict, kit: str) -> str:
    """The command that produced a figure: its own field, else its bench's make target."""
    if fig.get("command"):
        return str(fig["command"])
    t = BENCH_TARGET.get(fig.get("bench", ""))
    if not t:
        return f"bench {fig.get('bench', '?')} (no make target known)"
    if fig.get("bench", "").startswith("adder4_") and fig.get("conditions", {}).get("netlist") == "extracted":
        t += " EXTRACTED=1"
    return t.format(kit=kit)


def fmt(x, unit: str = "") -> str:
    if x is None or (isinstance(x, float) and not math.isfinite(x)):
        return NM
    s = f"{x:.4g}"
    return f"{s} {unit}".strip()


# ------------------------------------------------------------------------------------- figures
def figure_folders(kit: str, figures: Path | None = None) -> list[Path]:
    b = ROOT / "build" / kit
    return [Path(figures)] if figures else [b / "figures", b / "signoff" / "figures"]


def load_all(kit: str, folders: list[Path]) -> tuple[list[dict], list[str]]:
    figs, problems = [], []
    for f in folders:
        if f.is_dir():
            got, prob = specmod.load_figures(f, kit)
            figs += got
            problems += prob
    # the file's own "command" (if any) travels with each figure
    cache: dict[str, dict] = {}
    for f in figs:
        doc = cache.setdefault(f["_file"], json.loads(Path(f["_file"]).read_text()))
        if "command" not in f and doc.get("command"):
            f["command"] = doc["command"]
    return figs, problems


def figure_docs(kit: str, folders: list[Path]) -> list[tuple[Path, dict]]:
    """Every odp-figure/1 file of `kit` (also those with no spec rows, e.g. sweeps kept in "detail")."""
    out = []
    for f in folders:
        for p in sorted(Path(f).rglob("*.json")) if Path(f).is_dir() else []:
            try:
                doc = json.loads(p.read_text())
            except (OSError, json.JSONDecodeError):
                continue
            if doc.get("schema") == specmod.FIGURE_SCHEMA and \
                    specmod.KIT_ALIASES.get(doc.get("kit"), doc.get("kit")) == kit:
                out.append((p, doc))
    return out


def doc_command(doc: dict, kit: str) -> str:
    return command_of({"bench": doc.get("bench", ""), "command": doc.get("command")}, kit)


def is_typical(cond: dict, k, supply: float) -> bool:
    """tt, nominal temperature and nominal supply (keys absent count as typical)."""
    return (cond.get("corner", "tt") == "tt" and specmod._same(cond.get("temp_c", k.temp_c[1]), k.temp_c[1])
            and specmod._same(cond.get("supply_v", supply), supply))


def spec_rows(spec: dict, k, figs: list[dict]) -> list[dict]:
    """One summary per spec row: min/typ/max over every figure of the row, worst margin, coverage."""
    out = []
    verdicts = specmod.check(spec, k.name, figs, "full")
    for row in spec["rows"]:
        ks = row["kits"].get(k.name)
        if ks is None:
            continue
        mine = [f for f in figs if f.get("row") == row["id"] and isinstance(f.get("value"), (int, float))
                and not isinstance(f.get("value"), bool) and math.isfinite(f["value"]) and f.get("unit") == row["unit"]]
        vs = [float(f["value"]) for f in mine]
        supply = max(ks["conditions"].get("supply_v", [k.supply_v[1]]))
        typ = [float(f["value"]) for f in mine if is_typical(f.get("conditions", {}), k, supply)]
        mv = [v for v in verdicts if v.row == row["id"]]
        r = {"id": row["id"], "quantity": row["quantity"], "unit": row["unit"], "test": row["test"],
             "limit": ks["limit"], "brief": ks["brief"], "revised": ks.get("revised", False),
             "n": len(vs), "min": min(vs) if vs else None, "max": max(vs) if vs else None,
             "typ": statistics.median(typ) if typ else None,
             "margin": min(specmod._margin(row["test"], v, ks["limit"]) for v in vs) if vs else None,
             "required": len(mv), "pass": sum(v.status == "PASS" for v in mv),
             "missing": sum(v.status == "MISSING" for v in mv), "fail": sum(v.status in ("FAIL", "BAD") for v in mv),
             "commands": sorted({command_of(f, k.name) for f in mine}),
             "files": sorted({str(Path(f["_file"]).relative_to(ROOT)) if Path(f["_file"]).is_relative_to(ROOT)
                              else f["_file"] for f in mine})}
        out.append(r)
    return out


# ------------------------------------------------------------------------------------- layout
def block_view(k, block: str):
    """LayoutView of build/<kit>/<block>/<block>.gds, or None when the block was not built."""
    gds = ROOT / "build" / k.name / block / f"{block}.gds"
    if not gds.exists():
        return None
    from odp.views.lef import layout_view
    return layout_view(k, gds, block)


def pin_table(k, block: str, view) -> list[str]:
    from odp.views.lef import pin_role
    if view is None:
        return [f"Pins of `{block}`: {NM} (no build/{k.name}/{block}/{block}.gds; "
                f"`{BLOCK_TARGET[block].format(kit=k.name)}`)", ""]
    lines = [f"Pins of `{block}` (read from build/{k.name}/{block}/{block}.gds, top-level pin labels; "
             f"`{BLOCK_TARGET[block].format(kit=k.name)}`):", "",
             "| pin | direction | use | layer | centre x, y (µm) |", "|---|---|---|---|---|"]
    for name in sorted(view.pins, key=_natural):
        p = view.pins[name]
        d, u = pin_role(block, name)
        c = p.box.center()
        lines.append(f"| {name} | {d} | {u} | {p.layer} | {c.x:.3f}, {c.y:.3f} |")
    return lines + [""]


def _cell(s: str) -> str:
    """Text for a Markdown table cell (a bare | would split it)."""
    return str(s).replace("|", "\\|")


def _natural(s: str):
    import re
    return [int(t) if t.isdigit() else t.lower() for t in re.split(r"(\d+)", s)]


# ------------------------------------------------------------------------------------- plots
def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(fig, path: Path, caption_cmd: str) -> Path:
    fig.text(0.01, 0.005, f"produced by: {caption_cmd}", fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90, metadata={"Software": None})
    _plt().close(fig)
    return path


def plot_phase_sweep(k, figs, img: Path) -> tuple[Path | None, str]:
    pts = [f for f in figs if "phase_offset_deg" in f.get("conditions", {}) and f.get("row") in ("S2", "ADDER_E")]
    if not pts:
        return None, ""
    plt = _plt()
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for j, (row, lab) in enumerate((("S2", "pattern errors"), ("ADDER_E", "energy per cycle (fJ)"))):
        for pc in ("pc1", "pc2", "pc3", "pc4"):
            xs = sorted((f["conditions"]["phase_offset_deg"], f["value"] * (1e15 if row == "ADDER_E" else 1))
                        for f in pts if f["row"] == row and f["conditions"].get("clock") == pc)
            if xs:
                ax[j].plot(*zip(*xs), "o-", label=pc)
        ax[j].set_xlabel("phase offset of one clock (deg)")
        ax[j].set_ylabel(lab)
        ax[j].grid(alpha=0.3)
        ax[j].legend(fontsize=7)
    cmds = sorted({command_of(f, k.name) for f in pts})
    return _save(fig, img / f"datasheet-{k.name}-phase-sweep.png", "; ".join(cmds)), "; ".join(cmds)


def plot_eff(k, docs, img: Path) -> tuple[Path | None, str]:
    """S5 vs F and Q from pcgen_eff (its row and detail.sweep) and pcgen_fq (detail.vs_f / vs_q): RC-model load."""
    pts, used = [], []
    for _, doc in docs:
        if doc.get("bench") not in ("pcgen_eff", "pcgen_fq"):
            continue
        det = doc.get("detail") or {}
        got = [(s["f_hz"], s["q"], s["eff"]) for s in det.get("sweep", []) + det.get("vs_f", []) + det.get("vs_q", [])
               if "eff" in s]
        if doc["bench"] == "pcgen_eff":
            got += [(f["conditions"]["f_hz"], f["conditions"]["q"], f["value"]) for f in doc.get("figures", [])
                    if f.get("row") == "S5" and {"f_hz", "q"} <= set(f.get("conditions", {}))]
        if got:
            pts += got
            used.append(doc)
    if not pts:
        return None, ""
    pts = sorted(set(pts))
    plt = _plt()
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    qs = sorted({q for _, q, _ in pts})
    fs = sorted({f for f, _, _ in pts})
    for q in qs:
        xs = [(f / 1e6, e * 100) for f, qq, e in pts if qq == q]
        if len(xs) > 1 or len(qs) == 1:
            ax[0].plot(*zip(*xs), "o-", label=f"Q = {q:g}")
    for fr in fs:
        xs = [(q, e * 100) for f, q, e in pts if f == fr]
        if len(xs) > 1 or len(fs) == 1:
            ax[1].plot(*zip(*xs), "s-", label=f"F = {fr / 1e6:g} MHz")
    ax[0].set_xlabel("clock frequency F (MHz)")
    ax[1].set_xlabel("inductor Q")
    ax[1].set_xscale("log")
    from matplotlib.ticker import NullFormatter
    ax[1].set_xticks(qs, [f"{q:g}" for q in qs])
    ax[1].xaxis.set_minor_formatter(NullFormatter())
    for a in ax:
        a.set_ylabel("conversion efficiency (%)")
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    cmd = "; ".join(sorted({doc_command(d, k.name) for d in used}))
    return _save(fig, img / f"datasheet-{k.name}-eff.png", cmd), cmd


def mc_samples(docs, kit: str) -> dict[str, tuple[list[float], str]]:
    """Per-seed samples for histograms: generator phase error and efficiency, adder rail margin.
    Value: (samples, producing command)."""
    out: dict[str, tuple[list[float], str]] = {}
    for _, doc in docs:
        if doc.get("bench") not in ("pcgen_mc", "mc"):
            continue
        cmd = doc_command(doc, kit)
        det = doc.get("detail")
        if isinstance(det, str) and Path(det).exists():
            det = json.loads(Path(det).read_text())
        if not isinstance(det, dict):
            continue
        tag = f" ({det.get('variation', 'mismatch')})" if doc["bench"] == "mc" else " (pcgen_mc, trim fixed)"
        if "errors_deg" in det:
            out["generator phase error (deg)" + tag] = (list(np.ravel(det["errors_deg"])), cmd)
        if isinstance(det.get("eff"), list):
            out["generator efficiency" + tag] = (det["eff"], cmd)
        pc = det.get("pcgen") or {}
        if pc.get("runs"):
            out["generator phase error (deg)" + tag] = ([e for r in pc["runs"] for e in r["phase_err_deg"]], cmd)
            out["generator efficiency" + tag] = ([r["eff"] for r in pc["runs"] if "eff" in r], cmd)
        ad = det.get("adder") or {}
        for v in ad.get("supplies_v", []):
            out[f"adder worst rail margin at {v:g} V (V)" + tag] = (
                [r["margin_v"] for r in ad.get("runs", []) if r.get("supply_v") == v], cmd)
    return {key: v for key, v in out.items() if v[0]}


def plot_mc(k, docs, img: Path) -> list[tuple[Path, str, str]]:
    plt = _plt()
    out = []
    for i, (label, (vals, cmd)) in enumerate(sorted(mc_samples(docs, k.name).items())):
        fig, ax = plt.subplots(figsize=(4.6, 3.0))
        ax.hist(vals, bins=min(20, max(5, len(vals) // 4)), color="#3c5ac8")
        ax.set_xlabel(label)
        ax.set_ylabel("count")
        ax.set_title(f"n = {len(vals)}, mean {np.mean(vals):.4g}, sd {np.std(vals):.3g}", fontsize=8)
        out.append((_save(fig, img / f"datasheet-{k.name}-mc-{i}.png", cmd), label, cmd))
    return out


def plot_waveforms(k, img: Path) -> tuple[Path | None, str]:
    """PC1..PC4 at the design point: transistor-level schematic transient and, if fitted, the VA model."""
    from odp.bench import ngspice as ng
    from odp.bench import pcgen_bench as pb
    from odp.blocks.pcgen_layout import small_design
    from odp.views import pcgen_model as pm
    d = small_design(k.name)
    out = ng.build_dir(k.name) / "bench" / "datasheet_wave"
    out.mkdir(parents=True, exist_ok=True)
    wave = out / "wave.txt"
    ng.run(k, "datasheet_wave", pb.deck(k, d, wave=wave, periods=pm.PERIODS), outdir=out)
    a = np.loadtxt(wave)
    T = 1 / d.f_hz
    m = a[:, 0] >= (pm.PERIODS - 2) * T
    t, v = a[m, 0], a[m, 1::2][:, :4]
    plt = _plt()
    fig, ax = plt.subplots(figsize=(9, 3.4))
    for i in range(4):
        ax.plot((t - t[0]) * 1e9, v[:, i], label=f"pc{i + 1} transistor")
    label = "transistor-level schematic transient (pcgen_bench.deck)"
    if pm.params_path(k.name).exists():
        p = pm.load_params(k.name)["model"]
        osdi = pm.compile_va(ng.build_dir(k.name) / "views" / "pcgen.osdi")
        mw = out / "model_wave.txt"
        op = pm.base_op(d)
        ng.run(k, "datasheet_wave_va", pm.model_deck(osdi, p, op, mw), outdir=out)
        b = np.loadtxt(mw)
        mm = b[:, 0] >= (pm.MODEL_PERIODS - 2) * T
        for i in range(4):
            ax.plot((b[mm, 0] - b[mm, 0][0]) * 1e9, b[mm, 1 + 2 * i], "k:", lw=1,
                    label="Verilog-A model" if i == 0 else None)
        label += " and Verilog-A model (views/pcgen.va, make views-va)"
    ax.set_xlabel("time (ns), last two clock periods")
    ax.set_ylabel("V")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=5)
    cmd = SELF.format(kit=k.name)
    return _save(fig, img / f"datasheet-{k.name}-waveforms.png", f"{cmd}: {label}"), label


# ------------------------------------------------------------------------------------- document
def energy_rows(k, figs) -> list[str]:
    e = [f for f in figs if f.get("row") == "ADDER_E" and "phase_offset_deg" not in f.get("conditions", {})]
    if not e:
        return [f"Energy per add: {NM} (no ADDER_E figure; `make adder4-bench KIT={k.name}`).", ""]
    lines = ["Energy per add = row ADDER_E, the energy per power-clock cycle drawn from all four clocks: the adder "
             "bench streams one A,B,Cin pattern per cycle through the pipeline (odp/bench/adder_bench.py), so one "
             "cycle is one add. Clocks are the bench's sources (see the bench), not the generator.", "",
             "| f (MHz) | netlist | min (fJ) | typ (fJ) | max (fJ) | figures | command |", "|---|---|---|---|---|---|---|"]
    groups: dict = {}
    for f in e:
        c = f.get("conditions", {})
        groups.setdefault((c.get("f_hz"), c.get("netlist", "")), []).append(f)
    for (fr, net), fs in sorted(groups.items(), key=lambda x: (x[0][0] or 0, str(x[0][1]))):
        vs = [x["value"] * 1e15 for x in fs]
        typ = [x["value"] * 1e15 for x in fs if is_typical(x.get("conditions", {}), k, k.supply_v[1])]
        lines.append(f"| {fmt(fr / 1e6 if fr else None)} | {net} | {min(vs):.4g} | "
                     f"{statistics.median(typ):.4g} | {max(vs):.4g} | {len(vs)} | "
                     f"`{'; '.join(sorted({command_of(x, k.name) for x in fs}))}` |"
                     if typ else
                     f"| {fmt(fr / 1e6 if fr else None)} | {net} | {min(vs):.4g} | {NM} | {max(vs):.4g} | {len(vs)} | "
                     f"`{'; '.join(sorted({command_of(x, k.name) for x in fs}))}` |")
    return lines + [""]


def build(kit_name: str, figures: Path | None = None, out: Path | None = None, img: Path | None = None,
          sim: bool = True) -> tuple[Path, list[str]]:
    """Write the datasheet; returns its path and the spec rows printed as not measured."""
    import odp.kit  # noqa: F401
    from odp import sizing
    from odp.kit.base import kit
    k = kit(specmod.KIT_ALIASES.get(kit_name, kit_name))
    spec = specmod.load_spec()
    figs, problems = load_all(k.name, figure_folders(k.name, figures))
    docs = figure_docs(k.name, figure_folders(k.name, figures))
    out = Path(out or ROOT / "docs" / f"datasheet-{k.name}.md")
    img = Path(img or ROOT / "docs" / "img")
    rel = Path("img") if img.resolve() == (out.parent / "img").resolve() else img
    me = SELF.format(kit=k.name)
    rows = spec_rows(spec, k, figs)
    nm = [r["id"] for r in rows if r["n"] == 0]
    L = [f"# odd-phase datasheet — {k.name}", "",
         f"Generated by `{me}` (odp/views/datasheet.py) from the files named beside each number; "
         f"a quantity with no file behind it reads \"{NM}\". Figures read: {len(figs)} from "
         + ", ".join(f"`{p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}`" for p in figure_folders(k.name, figures))
         + (f"; {len(problems)} unreadable files" if problems else "") + ".", ""]
    # operating conditions
    s1 = next(r for r in spec["rows"] if r["id"] == "S1")["kits"][k.name]["conditions"]
    L += ["## Operating conditions", "",
          "| quantity | value | source |", "|---|---|---|",
          f"| power-clock peak (logic supply) | {min(s1['supply_v']):g} .. {max(s1['supply_v']):g} V | spec/spec.json S1 |",
          f"| kit supply min / nom / max | {' / '.join(f'{v:g}' for v in k.supply_v)} V | kit object `{k.name}` |",
          f"| temperature | {' / '.join(f'{v:g}' for v in k.temp_c)} °C | kit object |",
          f"| process corners | {', '.join(k.corners)} | kit object |",
          f"| clock frequency F (design) | 13.56 MHz | spec/spec.json S5 |",
          f"| off-chip inductor L | {sizing.L_MIN_H * 1e9:g} nH .. {sizing.L_MAX_H * 1e6:g} µH | odp.sizing.L_MIN_H/L_MAX_H |",
          f"| inductor Q (design) | 100 | spec/spec.json S5 |", ""]
    # pins and area
    L += ["## Pins", ""]
    views = {b: block_view(k, b) for b in ("adder4", "pcgen")}
    for b, v in views.items():
        L += pin_table(k, b, v)
    L += ["## Area", "", "| block | width (µm) | height (µm) | area (µm²) | command |", "|---|---|---|---|---|"]
    for b, v in views.items():
        cmd = BLOCK_TARGET[b].format(kit=k.name)
        if v is None:
            L.append(f"| {b} | {NM} | {NM} | {NM} | `{cmd}` |")
        else:
            bb = v.boundary
            L.append(f"| {b} | {bb.width():.2f} | {bb.height():.2f} | {bb.width() * bb.height():.1f} | `{cmd}` |")
    L.append("")
    # specification table
    L += ["## Specification", "",
          "min / typ / max over every figure of the row (corners, temperatures, supplies, Monte Carlo); "
          "typ = tt, nominal temperature and supply; margin = worst over all figures (positive = inside the "
          "limit); coverage = combinations of the spec grid with a figure / required.", "",
          "| row | quantity | limit | brief's figure | min | typ | max | worst margin | coverage | command |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    sym = {"max": "≤", "min": "≥", "absmax": "abs ≤"}
    for r in rows:
        lim = f"{sym[r['test']]} {r['limit']:g} {r['unit']}" + (" (revised)" if r["revised"] else "")
        r = {**r, "quantity": _cell(r["quantity"]), "brief": _cell(r["brief"])}
        if r["n"] == 0:
            L.append(f"| {r['id']} | {r['quantity']} | {lim} | {r['brief']} | {NM} | {NM} | {NM} | {NM} | "
                     f"0/{r['required']} | — |")
            continue
        cov = f"{r['required'] - r['missing']}/{r['required']}" + (f", {r['fail']} fail" if r["fail"] else "")
        L.append(f"| {r['id']} | {r['quantity']} | {lim} | {r['brief']} | {fmt(r['min'])} | {fmt(r['typ'])} | "
                 f"{fmt(r['max'])} | {fmt(r['margin'])} | {cov} | `{'; '.join(r['commands'])}` |")
    L += ["", "Rows not measured: " + (", ".join(nm) if nm else "none") + ".", ""]
    L += ["## Energy per add", ""] + energy_rows(k, figs)
    # plots
    L += ["## Power-clock waveforms", ""]
    if sim:
        p, label = plot_waveforms(k, img)
        L += [f"![waveforms]({rel / p.name})", "", f"{label}; design point of `make pcgen-layout` "
              f"(small_design: 13.56 MHz, Q = 100); produced by `{me}`.", ""]
    else:
        L += [f"Waveforms: {NM} (datasheet run with --no-sim).", ""]
    for title, fn, src in (("Phase sweep (one clock shifted)", plot_phase_sweep, figs),
                           ("Efficiency vs frequency and Q", plot_eff, docs)):
        L += [f"## {title}", ""]
        p, cmd = fn(k, src, img)
        L += [f"![{title}]({rel / p.name})", "", f"Produced by `{cmd}`.", ""] if p else [f"{NM} (no figure file with these data).", ""]
    L += ["## Monte Carlo histograms", ""]
    hs = plot_mc(k, docs, img)
    for p, label, cmd in hs:
        L += [f"![{label}]({rel / p.name})", "", f"{label}: produced by `{cmd}`.", ""]
    if not hs:
        L += [f"{NM} (no Monte Carlo figure file with per-seed data; `make mc KIT={k.name}` or `make pcgen KIT={k.name}`).", ""]
    # model
    L += ["## Verilog-A model of the generator", ""]
    from odp.views import pcgen_model as pm
    if pm.params_path(k.name).exists():
        doc = pm.load_params(k.name)
        L += [f"`views/pcgen.va` with `views/{k.name}/pcgen_params.json`, fitted by `{doc['command']}` on the "
              f"{doc['fitted_on']}; worst residuals over the {len(doc['fit_points'])} fit points: "
              + ", ".join(f"{key} {max(abs(x[key]) for x in doc['fit_residuals']):.3g}"
                          for key in ("f0_err", "peak_err", "amp_err", "eff_err_points", "lag_err_deg")) + ".", ""]
    else:
        L += [f"{NM} (`make views-va KIT={k.name}`).", ""]
    if problems:
        L += ["## Unreadable figure files", ""] + [f"- {p}" for p in problems] + [""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    return out, nm


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--figures", default=None, help="one figure folder (default build/<kit>/figures and signoff/figures)")
    ap.add_argument("--out", default=None)
    ap.add_argument("--img", default=None)
    ap.add_argument("--no-sim", action="store_true", help="skip the waveform transient")
    a = ap.parse_args(argv)
    out, nm = build(a.kit, Path(a.figures) if a.figures else None, a.out and Path(a.out), a.img and Path(a.img),
                    sim=not a.no_sim)
    print(f"wrote {out}; spec rows not measured: {', '.join(nm) if nm else 'none'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
