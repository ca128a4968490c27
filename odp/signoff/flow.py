"""Sign-off flow of the finished blocks (issue 7): layout, DRC, LVS, R+C extraction, the short benches on the
extracted netlists at the sign-off corners, then the spec checker's "signoff" profile, one table per kit.

    python -m odp.signoff.flow --kit sky130|ihp-sg13g2|both [--profile short|full|ci] [--jobs N]

Per kit: the adder tile (odp.blocks.adder4) and the generator layout (odp.blocks.pcgen_layout), each
generated, checked on the kit's complete DRC (every deck, antenna rules, density: odp.signoff.flow.tile_drc),
LVS with pins and sizes, R+C extraction; then every bench run on the extracted netlists at the corner
points spec/spec.json lists under "signoff" (tt/27 C/nominal, ss/-40 C/low supply end, ff/125 C/high
supply end), the figures written to build/<kit>/signoff/figures/, and odp.spec in profile "signoff".
Exit 1 on any FAIL, MISSING or BAD row, or on a dirty DRC/LVS/PEX.

Resumable: every step keeps a stamp build/<kit>/signoff/stamps/<step>.json holding the hash of its inputs
(the source files of odp/, the step's parameters and the files it reads: GDS, netlists) and its result; a
step whose hash is unchanged is "reused" instead of run again.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from odp import stamp
from odp.errors import ArgumentParser, OneOf, Range, require

ROOT = Path(__file__).resolve().parents[2]
KITS = ("sky130", "ihp-sg13g2")
# Per profile: patterns per extracted adder run (S1, S2), simulated periods of a generator transient (None:
# the bench's own, 24 of which the last 6 are measured) and Monte Carlo seeds of S6 (None: the table's 30).
# Both forms run the table's 30 S6 seeds: with fewer the row is BAD (seeds), not a verdict, and the sign-off
# could never pass (an extracted seed costs ~8 s on SG13G2, ~70 s on sky130). The short form takes 16
# patterns per S1 run: 1 pattern, (0,0,0), passed S1 at SG13G2 ss/-40 C/0.9 V where the first 16 patterns
# show 12 wrong and all 512 show 379 (docs/adder4.md). Since ngspice reads one model section (odp.bench.
# ngspice.flatten_libs) an extracted adder period costs ~10-20 s instead of ~90 s on sky130.
# S3 (R and C extracted at the operating frequency) and S3P (its two-term model fitted at two frequencies) extract
# and measure their energy over npat_s3 patterns (the bench's own default, 8: fewer than 4 hold repeated data and
# under-read the activity); where both rows have a point at the same corner one task runs both (merge_tasks).
# S5's judged point is the closed loop (issue 6): the extracted generator driving the extracted adder, L and
# Vdc (off-chip, bench settings) and the trim code (a digital setting) tuned on it, then npat_s5 judged patterns.
# S4 is the running frequency of that loop: at tt from the S5 run itself, at the other corners from a loop tuned
# there on the design as built (its drawn L, Vdc and trim code: a board is set once, not per corner) over npat_s4
# patterns (loop_task, S4_TUNE_ITERS).
# "ci" is "short" on the judged points only (the information points at the extreme corners of S3P, S4, S5 and S6
# are 60 extracted MC seeds, two S3P fits, two closed loops and two RC-model runs per kit: about half of the
# sign-off's CPU):
# `make test` runs it ahead of pytest, so every landing is signed off (issue 7).
# The S1/S2 pattern counts are the specification's ("patterns" of rows S1 and S2): "patterns" names the
# spec profile whose counts a flow profile runs.
PROFILES = {"short": {"patterns": "signoff", "npat_s3": 8, "npat_s4": 4, "npat_s5": 8, "periods": 12, "mc_seeds": None},
            "full": {"patterns": "full", "npat_s3": 32, "npat_s4": 8, "npat_s5": 16, "periods": None, "mc_seeds": None},
            "ci": {"patterns": "signoff", "npat_s3": 8, "npat_s4": 4, "npat_s5": 8, "periods": 12, "mc_seeds": None,
                   "judged_only": True}}
# Row S2's pattern order in the sign-off (odp.bench.adder_bench.ORDERS)
S2_ORDER = "flipping"
# The loop aims the peak this much above v_peak: the generator's pulse is narrower than the bench's sine, so
# the S1 read window (+-T/16) reaches further down its slope (docs/pcgen.md, "Closing the loop")
LOOP_PEAK_OVER = 0.04


# ------------------------------------------------------------------------------------------- stamps
def source_hash() -> str:
    """Hash of every source file of the odp package: a change in any of them reruns the steps."""
    h = hashlib.sha256()
    for p in sorted((ROOT / "odp").rglob("*.py")):
        h.update(str(p.relative_to(ROOT)).encode())
        h.update(p.read_bytes())
    return h.hexdigest()


def inputs_hash(params: dict, files=(), src: str | None = None) -> str:
    h = hashlib.sha256((src if src is not None else source_hash()).encode())
    h.update(json.dumps(params, sort_keys=True, default=str).encode())
    for f in files:
        f = Path(f)
        h.update(str(f).encode())
        h.update(f.read_bytes() if f.exists() else b"<absent>")
    return h.hexdigest()


class Stamps:
    """Step results keyed by their inputs' hash, one JSON per step in `folder`."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)

    def path(self, step: str) -> Path:
        return self.folder / (re.sub(r"[^\w.+-]", "_", step) + ".json")

    def get(self, step: str, key: str):
        p = self.path(step)
        try:
            d = json.loads(p.read_text())
        except (OSError, json.JSONDecodeError):
            return None
        if d.get("key") != key or not d.get("ok"):
            return None
        r = d["result"]
        # an output that was deleted since is made again
        outs = [r[f] for f in ("gds", "spice", "netlist") if isinstance(r, dict) and f in r]
        return r if all(Path(f).exists() for f in outs) else None

    def put(self, step: str, key: str, result, ok: bool = True) -> None:
        self.folder.mkdir(parents=True, exist_ok=True)
        tmp = self.path(step).with_suffix(".tmp")
        tmp.write_text(json.dumps({"key": key, "ok": ok, "result": result}, indent=1, default=str))
        tmp.replace(self.path(step))      # never a half-written stamp


def _say(msg: str) -> None:
    print(msg, flush=True)


def step(stamps: Stamps, label: str, name: str, key: str, fn, log=_say, run: bool = True):
    """Run fn() unless a successful run with the same key is stamped. fn returns (result, ok).
    run=False (report only): a step that is not stamped up to date is not run but reported as such."""
    t0 = time.monotonic()
    got = stamps.get(name, key)
    if got is not None:
        log(f"{label} ... reused")
        return got
    if not run:
        log(f"{label} ... not up to date (report only)")
        return {"error": "not up to date (report only: no run)"}
    log(f"{label} ...")
    try:
        result, ok = fn()
    except Exception as e:                  # a step that crashes is a failed check, reported in the table
        result, ok = {"error": f"{type(e).__name__}: {e}"}, False
    stamps.put(name, key, result, ok)
    log(f"{label} ... {time.monotonic() - t0:.0f} s" + ("" if ok else "  FAILED"))
    return result


# ------------------------------------------------------------------------------- layout + sign-off
def _drc_dict(ds) -> dict:
    return {"decks": [{"deck": d.deck, "clean": d.clean, "errors": d.errors_by_rule, "seconds": d.seconds}
                      for d in ds], "clean": bool(ds) and all(d.clean for d in ds)}     # no deck run: not clean


def tile_drc(k, gds: Path, cell: str, outdir: Path) -> list:
    """The kit's complete DRC of a finished block: every deck, antenna and density included."""
    return k.signoff.drc(gds, cell, outdir / "drc", density=True)


def run_pex(k, gds: Path, cell: str, spice: Path, outdir: Path):
    # SG13G2 (kpex) reads the schematic, Magic does not (as tile_signoff.signoff)
    return k.signoff.pex(gds, cell, outdir / "pex", spice) if k.name != "sky130" else \
        k.signoff.pex(gds, cell, outdir / "pex")


def build_adder(k, out: Path) -> tuple[dict, bool]:
    from odp.blocks.adder4 import adder4
    r = adder4(k)
    gds, sp = r.write(out)
    return {"gds": str(gds), "spice": str(sp), "cell": r.name}, True


def build_pcgen(k, out: Path) -> tuple[dict, bool]:
    from dataclasses import asdict

    from odp.blocks import pcgen_layout as pl
    b = pl.layout(k, pl.small_design(k.name))
    gds, sp = b.write(out)
    return {"gds": str(gds), "spice": str(sp), "cell": b.cell.name, "design": asdict(b.design)}, True


def block_pins(blk: str, lay: dict) -> list[str]:
    """The pin table of a block as its generator writes it (never read back from the netlist under test)."""
    if blk == "adder4":
        from odp.blocks.adder4 import pin_table
        return pin_table()
    from odp.blocks import pcgen as pg
    return pg.pin_table(design_of(lay["design"]))


def lvs_ok(r: dict) -> bool:
    """An LVS step passes on a unique match with pins, no size error and the ports in the pin table's order (a
    result without the order, or with it unchecked, fails)."""
    return bool(r.get("match") and r.get("pins_ok") and r.get("property_errors") == 0
                and r.get("ports_in_order") is True)


def design_of(d: dict):
    from odp.blocks import pcgen as pg
    return pg.Design(**{**d, "drv": tuple(d["drv"]), "code": tuple(d["code"])})


def layout_chain(kit: str, profile: str, src: str, log=_say, run: bool = True) -> dict:
    """Steps 1..8 of one kit (layout, DRC, LVS, PEX of adder and generator). Returns the step results."""
    import odp
    k = odp.kit(kit)
    base = ROOT / "build" / k.name / "signoff"
    st = Stamps(base / "stamps")
    n = N_STEPS
    res = {}
    for i, blk in enumerate(("adder4", "pcgen")):
        out = base / blk
        j = 4 * i
        lay = step(st, f"[{j + 1}/{n}] {k.name} {blk} layout", f"{blk}_layout", inputs_hash({"blk": blk}, src=src),
                   lambda: (build_adder if blk == "adder4" else build_pcgen)(k, out), log, run)
        res[f"{blk}_layout"] = lay
        if "error" in lay:
            for what in ("drc", "lvs", "pex"):
                res[f"{blk}_{what}"] = {"error": f"no layout ({lay['error']})"}
            continue
        gds, sp, cell = Path(lay["gds"]), Path(lay["spice"]), lay["cell"]

        def drc():
            ds = tile_drc(k, gds, cell, out / "signoff")
            d = _drc_dict(ds)
            return d, d["clean"]

        def lvs():
            # the block's own pin table: LVS holds the schematic's .subckt line to its order
            pins = block_pins(blk, lay)
            lv = k.signoff.lvs(gds, cell, sp, out / "signoff" / "lvs", pins=pins)
            d = {"tool": lv.tool, "match": lv.match, "pins_ok": lv.pins_ok, "property_errors": lv.property_errors,
                 "ports_in_order": lv.ports_in_order, "messages": lv.messages[:5], "seconds": lv.seconds}
            return d, lvs_ok(d)

        def pex():
            px = run_pex(k, gds, cell, sp, out / "signoff")
            d = {"tool": px.tool, "netlist": str(px.netlist), "n_res": px.n_res, "n_cap": px.n_cap,
                 "seconds": px.seconds}
            if blk == "adder4":     # adder_bench.run(kit_dir=out) reads the extracted netlist's path here
                (out / "pex_netlist.txt").write_text(str(px.netlist) + "\n")
            return d, pex_ok(d)
        key = inputs_hash({"blk": blk}, (gds, sp), src=src)
        names = (("DRC (full deck, antenna, density)", "drc", drc),
                 ("LVS (pins, port order, sizes)", "lvs", lvs), ("R+C extraction", "pex", pex))
        for m, (label, what, fn) in enumerate(names, 2):
            res[f"{blk}_{what}"] = step(st, f"[{j + m}/{n}] {k.name} {blk} {label}", f"{blk}_{what}",
                                        key, fn, log, run)
    return res


# ------------------------------------------------------------------------------------------ benches
def extracted_generator(k, netlist: Path, d) -> str:
    """The extracted generator wrapped as subcircuit 'pcgen' with the schematic's pin order, ports bound
    by name (as pcgen_layout.pex_op does), so the pcgen benches run it in place of the schematic."""
    from odp.bench import ngspice as ng
    from odp.blocks import pcgen as pg
    from odp.bench import rc_reduce
    # kpex writes the antenna diodes as the kit's dantenna subcircuit, which the benches' uic transients cannot
    # run on SG13G2 (odp.kit.sg13g2 'diode_in_transient')
    text = ng.unsimulated_diodes(k, Path(netlist).read_text())
    # wire R below _r_max shorted; the density fill's capacitor-only nodes (SG13G2) eliminated exactly: they hold
    # no DC path, so an operating point (the AC of S4) would see a singular matrix
    text, _ = rc_reduce.reduce_netlist(text, _r_max(), floating=True)
    m = re.search(r"^\.subckt\s+pcgen\s+(.*?)\n(?!\+)", text, re.M | re.I | re.S)
    require(m is not None, "netlist", str(netlist), "an extracted netlist with .subckt pcgen")
    ports = m.group(1).replace("\n+", " ").split()
    ports = [p for p in ports if "=" not in p]
    pins, _ = pg.subckt_lines(k, d)
    low = {p.lower(): p for p in pins}
    bad = [p for p in ports if p.lower() not in low]
    require(not bad, "netlist", f"{netlist} ports {bad[:6]}", "ports that are pcgen pins")
    text = re.sub(r"^(\.subckt\s+)pcgen(\s)", r"\1pcgen_pex\2", text, flags=re.M | re.I)
    text = re.sub(r"^(\.ends\s+)pcgen\s*$", r"\1pcgen_pex", text, flags=re.M | re.I)
    text = "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")
    return (f"{text}\n.subckt pcgen {' '.join(pins)}\nXpex {' '.join(low[p.lower()] for p in ports)} pcgen_pex\n"
            f".ends pcgen\n")


def _r_max() -> float:
    """Wire-resistor threshold on the extracted generator (odp.bench.rc_reduce): the adder bench's smallest
    (10 ohm, sky130), not SG13G2's 20 ohm: the generator's switch path is tens of ohms of wiring beside a few
    hundred ohms of switch, so its wire R is kept down to the via level."""
    from odp.bench import adder_bench as ab
    return min(ab.R_MAX_OHM.values())


@contextmanager
def generator_extracted(k, netlist: Path, d):
    """Make odp.bench.pcgen_bench simulate the extracted generator instead of pcgen.schematic. The bench
    also records the switch gates v(xgen.gN) for the ZVS residue; that net is inside the extracted
    hierarchy under a layout name, so the timebase tbN (the driver chain's input) is written in its place
    and the ZVS figure of these runs is not used."""
    from odp.bench import pcgen_bench as pb
    from odp.blocks import pcgen as pg
    wrapped = extracted_generator(k, netlist, d)
    old_schematic, old_deck = pg.schematic, pb.deck

    def schematic(kk, dd, name="pcgen"):
        require(name == "pcgen", "name", name, "pcgen")
        return wrapped

    def deck(*a, **kw):
        return re.sub(r"v\(xgen\.g(\d)\)", r"v(tb\1)", old_deck(*a, **kw))
    pg.schematic, pb.deck = schematic, deck
    try:
        yield
    finally:
        pg.schematic, pb.deck = old_schematic, old_deck


def at_supply(d, v: float):
    """The generator at gate-driver supply v, the tank drive (Vdc) and target peak scaled with it."""
    s = v / d.vdd
    return d.with_(vdd=v, vdc=d.vdc * s, v_peak=d.v_peak * s)


def sim_task(t: dict) -> dict:
    """One bench run (a process-pool task). Kinds: adder (S1/S2); adder_rc (S3 as written: R and C per phase
    extracted at the point's frequency, the bench's energy at that frequency, E = 2(RC/T)CV^2 with T = 1/(4f));
    adder_energy (S3P: the two-term model fitted on the extracted adder at this point, then the energy measured at
    the point's frequency; with t["s3"], the S3 point at the same corner from the same extraction, its bench run
    added); pcgen_loop (S5, closed loop; with t["s4"], also S4: the running frequency of that loop and C_tank by
    AC on its netlists); pcgen_loop_freq (S4 at a corner: a closed loop tuned at the point, running frequency
    and C_tank); pcgen_eff (S5 on the RC model); pcgen_mc (S6, one seed)."""
    import odp
    from odp.bench import ngspice as ng
    k = odp.kit(t["kit"])
    t0 = time.monotonic()
    # the benches name their run folders by corner only (pcgen_nodecap, pcgen_ac_<corner>_<temp>): each task
    # gets a build root of its own, so parallel runs (and other users of build/<kit>/bench) never share one
    # (ngspice reads the folder in wrdata paths: letters, digits, '_', '.', '-' only)
    own = ROOT / "build" / k.name / "signoff" / "sim" / re.sub(r"[^\w.-]", "_", task_name(t))
    ng.build_dir = lambda kit_name: own
    if t["kind"] == "adder":
        from odp.bench import adder_bench as ab
        r = ab.run(k, t["supply_v"], extracted=True, corner=t["corner"], temp_c=t["temp_c"], npat=t["npat"],
                   shift=tuple(t["shift"]) if t["shift"] else None, kit_dir=Path(t["kit_dir"]), tag="_signoff",
                   order=t.get("order", "stride"))
        return {"errors": r["errors"], "patterns": r["patterns"], "order": r["order"], "margin_v": r["margin_v"],
                "e_total_j": r["e_total_j"], "first_bad": r["first_bad"], "seconds": time.monotonic() - t0}
    if t["kind"] == "adder_energy":
        from odp.bench import adder_bench as ab
        require(t["point"].get("waveform", "sine") == "sine", "waveform", t["point"].get("waveform"),
                "sine (the generator waveform is not a sign-off point)")
        kw = {"corner": t["corner"], "temp_c": t["temp_c"], "npat": t["npat"], "extracted": True,
              "kit_dir": Path(t["kit_dir"])}
        model, rcs = ab.fit_energy_model(k, t["supply_v"], **kw)
        r = ab.run(k, t["supply_v"], f_hz=float(t["point"]["f_hz"]), tag="_signoff", **kw)
        out = {"value": ab.s3p_error(r, model), "e_total_j": r["e_total_j"], "e_model_j": r["e_model_j"],
               "errors": r["errors"], "patterns": r["patterns"]}
        if t.get("s3"):                 # S3 at this corner: the extraction at its frequency is one of the fit's
            f3 = float(t["s3"]["point"]["f_hz"])
            rc = next((v for f, v in rcs.items() if math.isclose(f, f3, rel_tol=1e-9)), None)
            rc = rc or ab.energy_rc(k, t["supply_v"], f3, **kw)
            # E_meas: the energy the clocks delivered in that sinusoidal run (no second transient)
            out["s3"] = ab.s3_error(ab.extraction_energy(rc, f3), rc, f3) | {"errors": None, "patterns": t["npat"]}
        return out | {"seconds": time.monotonic() - t0}
    if t["kind"] == "adder_rc":
        from odp.bench import adder_bench as ab
        require(t["point"].get("waveform", "sine") == "sine", "waveform", t["point"].get("waveform"),
                "sine (the generator waveform is not a sign-off point)")
        kw = {"corner": t["corner"], "temp_c": t["temp_c"], "npat": t["npat"], "extracted": True,
              "kit_dir": Path(t["kit_dir"])}
        f3 = float(t["point"]["f_hz"])
        rc = ab.energy_rc(k, t["supply_v"], f3, **kw)
        # E_meas: the energy the clocks delivered in the sinusoidal run R and C come from (no second transient)
        return ab.s3_error(ab.extraction_energy(rc, f3), rc, f3) | {"errors": None, "patterns": t["npat"],
                                                                   "seconds": time.monotonic() - t0}
    from odp.bench import pcgen_bench as pb
    d = at_supply(design_of(t["design"]), t["supply_v"])
    if t["kind"] in ("pcgen_loop", "pcgen_loop_freq"):
        return loop_task(k, t, d, own, t0)
    tag = f"signoff_{t['kind']}_{t['corner']}_{t['temp_c']:g}C_{t['supply_v']:g}V"
    with generator_extracted(k, Path(t["netlist"]), d):
        kw = {"corner": t["corner"], "temp_c": t["temp_c"]}
        if t.get("periods"):
            kw["periods"] = t["periods"]
        if t["kind"] == "pcgen_mc":
            r = pb.simulate(k, d, f"{tag}_s{t['seed']}", seed=t["seed"], **kw)
        else:
            r = pb.simulate(k, d, tag, **kw)
    return {"eff": r["eff"], "phase_err_deg": r["phase_err_deg"], "peak_v": r["peak_v"],
            "seconds": time.monotonic() - t0}


# S4 at a corner (kind pcgen_loop_freq): one closed-loop run of the design as built (tune_loop iters=0: the drawn L,
# Vdc and trim code, not retuned at the corner, as a board is set once), npat_s4 patterns, that run measured. The S5
# loop tunes in two steps and then runs its judged patterns: four long runs where this is one. The running frequency
# is the timebase's whatever the tuning; L sets f_LC.
S4_TUNE_ITERS = 0


def loop_task(k, t: dict, d, own: Path, t0: float) -> dict:
    """S5 as issue 6 defines it (kind pcgen_loop): the extracted generator driving the extracted adder
    (pcgen_bench.extracted_loop: the off-chip L and Vdc and the trim code tuned on this pair first, as a board would
    be set); the figure is measured over npat judged patterns, which must all be right. With t["s4"], S4 from the
    same run (s4_record). Kind pcgen_loop_freq (S4 at a corner): the same loop on the design as built (S4_TUNE_ITERS = 0),
    then s4_record on the kept run."""
    from odp.bench import pcgen_bench as pb
    own.mkdir(parents=True, exist_ok=True)
    gen = own / "pcgen_extracted.spice"
    gen.write_text(extracted_generator(k, Path(t["netlist"]), d))
    kw = {"extracted": True, "adder_dir": Path(t["kit_dir"]), "corner": t["corner"], "temp_c": t["temp_c"]}
    if t["kind"] == "pcgen_loop_freq":
        dx, r = pb.tune_loop(k, d, iters=S4_TUNE_ITERS, npat=t["npat"], fixed_c=True, peak_over=LOOP_PEAK_OVER,
                             netlist=gen, name="signoff_s4_loop", **kw)
        keep = ("errors", "patterns", "peak_v", "phase_err_deg", "zvs_v", "f_run_hz", "f_run_hz_phase")
        return {**{a: r[a] for a in keep}, "l_h": dx.l_h, "vdc": dx.vdc, "code": list(dx.code),
                "tune_log": r.get("tune_log"), "s4": s4_record(k, t, dx, r, gen),
                "seconds": time.monotonic() - t0}
    dx, tuned, r = pb.extracted_loop(k, d, t["npat"], gen, peak_over=LOOP_PEAK_OVER, name="signoff_loop", **kw)
    require(r["errors"] == 0, "S5 loop", f"{r['errors']} of {r['patterns']} adder patterns wrong",
            "every pattern right (an efficiency of a failing adder is not a figure)")
    keep = ("eff", "errors", "patterns", "margin_v", "peak_v", "phase_err_deg", "p_core_w", "p_dc_w", "p_rs_w",
            "p_gd_w", "p_tb_w", "p_src_w", "zvs_v", "f_run_hz", "f_run_hz_phase")
    out = {**{a: r[a] for a in keep if a in r}, "l_h": dx.l_h, "vdc": dx.vdc, "code": list(dx.code),
           "tune_log": tuned.get("tune_log")}
    if t.get("s4"):
        out["s4"] = s4_record(k, t, dx, r, gen)
    return out | {"seconds": time.monotonic() - t0}


def s4_record(k, t: dict, dx, r: dict, gen: Path) -> dict:
    """Row S4 as written, from one settled closed-loop run `r` of the design dx (L, Vdc, code as tuned on the loop):
    the running frequency of each phase node (pcgen_bench.running_freq over the run's measured window) against
    f_LC = 1/(2 pi sqrt(L C_tank)), C_tank of that node by AC on the same netlists (pcgen_bench.loop_tank_cap).
    The value is f_run/f_LC - 1 of the phase farthest from its f_LC; every phase's numbers are recorded."""
    from odp.bench import pcgen_bench as pb
    ct = pb.loop_tank_cap(k, dx, gen, adder_dir=Path(t["kit_dir"]), corner=t["corner"], temp_c=t["temp_c"],
                          name="signoff_ctank")
    f_lc = [1 / (2 * math.pi * math.sqrt(dx.l_h * c)) for c in ct["c_f"]]
    f_run = r["f_run_hz_phase"]
    err = [a / b - 1 for a, b in zip(f_run, f_lc)]
    j = max(range(4), key=lambda i: abs(err[i]))
    return {"value": err[j], "phase": f"pc{j + 1}", "f_run_hz": f_run[j], "f_lc_hz": f_lc[j],
            "c_tank_f": ct["c_f"][j], "l_h": dx.l_h, "f_timebase_hz": dx.f_hz, "f_ac_hz": ct["f_ac_hz"],
            "f_run_hz_phase": f_run, "f_lc_hz_phase": f_lc, "c_tank_f_phase": ct["c_f"],
            "run_level_v": pb.RUN_LEVEL * dx.v_peak, "patterns_wrong": r["errors"]}


def bench_tasks(k, profile: str, chain: dict) -> list[dict]:
    """Every simulation the sign-off needs on kit k, from spec.json's "signoff" points."""
    from odp.spec import load_spec, required_patterns, signoff_points
    prof = PROFILES[profile]
    spec = load_spec()
    base = ROOT / "build" / k.name / "signoff"
    tasks = []
    pex_a, pex_g = chain.get("adder4_pex", {}), chain.get("pcgen_pex", {})
    lay_g = chain.get("pcgen_layout", {})
    for row in spec["rows"]:
        for judged, p in signoff_points(spec, row, k.name):
            if prof.get("judged_only") and not judged:
                continue
            common = {"kit": k.name, "row": row["id"], "judged": judged, "corner": p["corner"],
                      "temp_c": float(p["temp_c"]), "supply_v": float(p["supply_v"]), "point": p}
            if row["id"] in ("S1", "S2"):
                if "netlist" not in pex_a:
                    continue
                shift = [int(p["clock"][2:]), float(p["phase_offset_deg"])] if row["id"] == "S2" else None
                npat = required_patterns(row["kits"][k.name], prof["patterns"])
                # S2 reads its patterns in the flipping order (adder_bench.flipping: every gate changes its output
                # between a pattern and the next, which a late or early clock needs to show a latch that keeps
                # its old value); S1 in the stride order
                tasks.append(common | {"kind": "adder", "shift": shift, "npat": npat, "kit_dir": str(base / "adder4"),
                                       "order": S2_ORDER if row["id"] == "S2" else "stride",
                                       "inputs": [pex_a["netlist"]]})
            elif row["id"] in ("S4", "S5", "S6") and "netlist" in pex_g and "design" in lay_g:
                g = {"netlist": pex_g["netlist"], "design": lay_g["design"], "inputs": [pex_g["netlist"]],
                     "periods": prof["periods"]}
                if row["id"] == "S4":
                    if "netlist" in pex_a:      # the closed loop on the extracted adder, as S5's
                        tasks.append(common | g | {"kind": "pcgen_loop_freq", "npat": prof["npat_s4"],
                                                   "kit_dir": str(base / "adder4"),
                                                   "inputs": [pex_g["netlist"], pex_a["netlist"]]})
                elif row["id"] == "S5" and p.get("load") == "adder4":
                    if "netlist" in pex_a:      # closed loop on the extracted adder
                        tasks.append(common | g | {"kind": "pcgen_loop", "npat": prof["npat_s5"],
                                                   "kit_dir": str(base / "adder4"),
                                                   "inputs": [pex_g["netlist"], pex_a["netlist"]]})
                elif row["id"] == "S5":         # the logic's RC model as the load
                    tasks.append(common | g | {"kind": "pcgen_eff"})
                else:
                    from odp.spec import _seeds
                    for s in _seeds(row["kits"][k.name]["mc"]["seeds"])[:prof["mc_seeds"]]:
                        tasks.append(common | g | {"kind": "pcgen_mc", "seed": s})
            elif row["id"] in ("S3", "S3P") and "netlist" in pex_a:
                tasks.append(common | {"kind": "adder_rc" if row["id"] == "S3" else "adder_energy",
                                       "npat": prof["npat_s3"], "kit_dir": str(base / "adder4"),
                                       "inputs": [pex_a["netlist"]]})
    return merge_tasks(tasks)


def _same_point(a: dict, b: dict) -> bool:
    return a["corner"] == b["corner"] and a["temp_c"] == b["temp_c"] and a["supply_v"] == b["supply_v"]


def merge_tasks(tasks: list[dict]) -> list[dict]:
    """One run where two rows can share it: an S3 point rides on the S3P task at the same corner, temperature and
    supply (S3P's fit extracts at 13.56 MHz with the same patterns, so only S3's bench run is added); an S4 point
    rides on the S5 closed loop at the same corner (one run, two figures: its running frequency and C_tank by
    AC on its netlists)."""
    out = list(tasks)
    for kind, host_kind, key in (("adder_rc", "adder_energy", "s3"), ("pcgen_loop_freq", "pcgen_loop", "s4")):
        for t in [x for x in out if x["kind"] == kind]:
            host = next((h for h in out if h["kind"] == host_kind and _same_point(h, t) and key not in h
                         and (kind != "adder_rc" or h["npat"] == t["npat"])), None)
            if host is not None:
                host[key] = {"row": t["row"], "point": t["point"], "judged": t["judged"]}
                host["judged"] = host["judged"] or t["judged"]
                out.remove(t)
    return out


def task_points(t: dict) -> list[tuple[str, dict]]:
    """(row, point) of every figure a task gives."""
    return [(t["row"], t["point"])] + [(t[x]["row"], t[x]["point"]) for x in ("s3", "s4") if x in t]


def task_name(t: dict) -> str:
    p = ",".join(f"{a}={b}" for a, b in t["point"].items())
    return f"{t['row']}_{t['kind']}_{p}" + (f"_seed{t['seed']}" if "seed" in t else "")


def figures_from(k, tasks: list[dict], results: list[dict | None], folder: Path, profile: str = "short") -> Path:
    """Write the runs as odp-figure/1 files for odp.spec (one file per kit: signoff.json)."""
    figs = []
    mc: dict = {}
    for t, r in zip(tasks, results):
        if r is None or "error" in r:
            continue
        cond = dict(t["point"]) | {"netlist": "extracted"}
        if t["kind"] == "adder":
            cond["patterns"] = r["patterns"]
            cond["order"] = r.get("order", "stride")
            figs.append({"row": t["row"], "value": r["errors"], "unit": "count", "conditions": cond,
                         "detail": {"margin_v": r["margin_v"], "e_cycle_j": r["e_total_j"]}})
        elif t["kind"] == "adder_energy":
            figs.append({"row": "S3P", "value": r["value"], "unit": "ratio",
                         "conditions": cond | {"e_meas_j": r["e_total_j"], "e_model_j": r["e_model_j"],
                                               "patterns_wrong": r["errors"]}})
            if "s3" in t and "s3" in r:
                figs.append(s3_figure(t["s3"]["point"], r["s3"], t["npat"]))
        elif t["kind"] == "adder_rc":
            figs.append(s3_figure(t["point"], r, t["npat"]))
        elif t["kind"] == "pcgen_loop_freq":
            figs.append(s4_figure(t["point"], r["s4"]))
        elif t["kind"] in ("pcgen_eff", "pcgen_loop"):
            extra = {"patterns": r["patterns"], "l_h": r["l_h"], "vdc": r["vdc"]} if t["kind"] == "pcgen_loop" else {}
            figs.append({"row": "S5", "value": r["eff"], "unit": "ratio", "conditions": cond | extra})
            if "s4" in t and "s4" in r:
                figs.append(s4_figure(t["s4"]["point"], r["s4"]))
        else:
            mc.setdefault(json.dumps(t["point"], sort_keys=True), (cond, []))[1].append((t["seed"], r))
    for cond, runs in mc.values():
        worst = max(abs(e) for _, r in runs for e in r["phase_err_deg"])
        runs = sorted(runs, key=lambda x: x[0])
        figs.append({"row": "S6", "value": worst, "unit": "deg", "seeds": [s for s, _ in runs], "conditions": cond,
                     "detail": {"worst_deg_per_seed": [max(abs(e) for e in r["phase_err_deg"]) for _, r in runs]}})
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.json"):
        old.unlink()
    p = folder / "signoff.json"
    p.write_text(json.dumps({"schema": "odp-figure/1", "kit": k.name, "bench": "signoff", "profile": "signoff",
                             "flow_profile": profile, "command": f"make signoff KIT={k.name} PROFILE={profile}",
                             "run": stamp.run_stamp(), "figures": figs}, indent=1))
    return p


def s3_figure(point: dict, s3: dict, npat: int) -> dict:
    """Row S3 as written from an adder_bench.s3_error record (E_meas, E_model, T, R and C per phase)."""
    return {"row": "S3", "value": s3["value"], "unit": "ratio",
            "conditions": dict(point) | {"netlist": "extracted", "patterns": npat, "e_meas_j": s3["e_meas_j"],
                                         "e_model_j": s3["e_model_j"], "t_ramp_s": s3["t_ramp_s"],
                                         "patterns_wrong": s3["errors"], "model": S3_MODEL},
            "detail": s3_detail(s3)}


S3_MODEL = "sum over pc1..pc4 of 2(RC/T)CV^2, T = 1/(4f)"


def s3_detail(s3: dict) -> dict:
    """R, C and V of each phase (pc1..pc4, lists) of an adder_bench.s3_error record."""
    pcs = sorted(s3["rc"])
    return {a: [s3["rc"][pc][a] for pc in pcs] for a in ("r_ohm", "c_f", "v_peak")}


def s4_figure(point: dict, s4: dict) -> dict:
    """Row S4 as written from an s4_record (running frequency, f_LC, C_tank and L of the worst phase; all phases
    in the detail)."""
    return {"row": "S4", "value": s4["value"], "unit": "ratio",
            "conditions": dict(point) | {"netlist": "extracted", "load": "extracted adder4", "phase": s4["phase"],
                                         "f_run_hz": s4["f_run_hz"], "f_lc_hz": s4["f_lc_hz"],
                                         "c_tank_f": s4["c_tank_f"], "l_h": s4["l_h"]},
            "detail": {a: s4[a] for a in ("f_timebase_hz", "f_ac_hz", "f_run_hz_phase", "f_lc_hz_phase",
                                           "c_tank_f_phase", "run_level_v", "patterns_wrong")}}


# -------------------------------------------------------------------------------------------- table
SIGNOFF_CHECKS = (("adder4", "drc"), ("adder4", "lvs"), ("adder4", "pex"), ("pcgen", "drc"), ("pcgen", "lvs"),
                  ("pcgen", "pex"))


def pex_ok(r: dict) -> bool:
    """An R+C extraction holds both: resistors without capacitors (or the reverse) is a failed extraction."""
    return r.get("n_res", 0) > 0 and r.get("n_cap", 0) > 0


def signoff_rows(k, chain: dict) -> list[tuple]:
    """Rows for the layout checks: (row, condition, measured, limit, margin, verdict); a DRC row names
    its decks and counts the antenna and density errors apart."""
    rows = []
    for blk, what in SIGNOFF_CHECKS:
        r = chain.get(f"{blk}_{what}") or {"error": "not run"}
        name = f"{what.upper()} {blk}"
        if "error" in r:
            rows.append((name, "-", r["error"][:60], "clean", "-", "FAIL"))
        elif what == "drc":
            errs = [(rule, n) for d in r["decks"] for rule, n in d["errors"].items()]
            n = sum(c for _, c in errs)
            n_ant = sum(c for rule, c in errs if k.signoff.is_antenna_rule(rule))
            n_den = sum(c for rule, c in errs if k.signoff.is_density_rule(rule))
            cond = " + ".join(d["deck"] for d in r["decks"])
            rows.append((name, cond, f"{n} errors ({n_ant} antenna, {n_den} density)",
                         "0 errors (full deck)", "-", "PASS" if r["clean"] else "FAIL"))
        elif what == "lvs":
            order = {True: "ports in order", False: "ports OUT OF ORDER"}.get(r.get("ports_in_order"),
                                                                                "port order NOT CHECKED")
            rows.append((name, r["tool"], f"{'match' if r['match'] else 'MISMATCH'}, pins {'ok' if r['pins_ok'] else 'BAD'}, "
                         f"{order}, {r['property_errors']} size errors",
                         "match with pins, port order and sizes", "-", "PASS" if lvs_ok(r) else "FAIL"))
        else:
            rows.append((name, r["tool"], f"{r['n_res']} R, {r['n_cap']} C", "R+C netlist", "-",
                         "PASS" if pex_ok(r) else "FAIL"))
    return rows


def spec_rows(verdicts) -> list[tuple]:
    from odp.spec import _fmt, limit_text
    rows = []
    for v in verdicts:
        cond = ",".join(f"{a}={b}" for a, b in v.conditions.items())
        lim = limit_text(v)
        status = v.status
        if not v.judged:
            lim = f"(info; tt limit {lim})"
        rows.append((v.row, cond, _fmt(v.value), lim, _fmt(v.margin) if v.judged else "-",
                     status + (f" ({v.note})" if v.note and status not in ("PASS", "INFO") else "")))
    return rows


TABLE_OK = ("PASS", "INFO", "UNMET")      # UNMET: a miss listed in spec/unmet.json with this value


def render(kit: str, rows: list[tuple]) -> str:
    head = ("row", "condition", "measured", "limit", "margin", "verdict")
    w = [max(len(str(r[i])) for r in [head, *rows]) for i in range(len(head))]
    w[-1] = 0
    lines = [f"=== sign-off {kit} ===", "  ".join(f"{h:<{w[i]}}" for i, h in enumerate(head))]
    lines += ["  ".join(f"{str(c):<{w[i]}}" for i, c in enumerate(r)).rstrip() for r in rows]
    bad = [r for r in rows if not str(r[-1]).startswith(TABLE_OK)]
    n_unmet = sum(str(r[-1]).startswith("UNMET") for r in rows)
    lines.append(f"{kit}: {len(rows) - len(bad)} of {len(rows)} rows pass, inform or are listed unmet ({n_unmet} "
                 f"unmet); {len(bad)} FAIL/MISSING/BAD/STALE. INFO rows: measured at an extreme corner where the spec "
                 "holds the row at tt only; not judged.")
    return "\n".join(lines)


def verdict_table(kit: str, chain: dict, figures: Path, judged_only: bool = False) -> tuple[str, bool]:
    """The closing table of one kit and whether every row passes (or is an information row): the layout
    checks of `chain` (step results) and the spec rows (profile "signoff") from the figure files.
    judged_only (profile "ci"): the information points were not run and are left out of the table."""
    import odp
    from odp.spec import check, load_figures, load_spec
    figs, problems = load_figures(figures, kit)
    verdicts = [v for v in check(load_spec(), kit, figs, "signoff") if v.judged or not judged_only]
    rows = signoff_rows(odp.kit(kit), chain) + spec_rows(verdicts)
    rows += [("file", "-", p, "-", "-", "-", "BAD") for p in problems]
    text = render(kit, rows)
    return text, all(str(r[-1]).startswith(TABLE_OK) for r in rows)


# --------------------------------------------------------------------------------------------- main
N_STEPS = 11      # 8 layout/sign-off steps, benches, figures, spec check


def workers() -> int:
    """os.cpu_count() counts the machine; the pool is sized to the cores taskset leaves us."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def _chain_job(a):
    kit, profile, src, run = a
    return layout_chain(kit, profile, src, run=run)


def run(kits: list[str], profile: str, jobs: int | None = None, report_only: bool = False) -> int:
    """All kits in one process pool: each kit's layout chain (steps 1..8, sequential) is one task; when it
    is done, that kit's simulations (step 9) join the pool, so one kit simulates while the other extracts.
    report_only: run nothing, print the tables from what is stamped up to date (the rest is missing).
    Every run the task list holds is run: the flow is limited by counts (patterns, periods, seeds), never by
    seconds."""
    import odp
    from concurrent.futures import FIRST_COMPLETED, wait
    require(profile in PROFILES, "profile", profile, ", ".join(PROFILES))
    jobs = jobs or workers()
    t_all = time.monotonic()
    src = source_hash()
    print(f"sign-off {', '.join(kits)}, profile {profile}, {jobs} workers", flush=True)
    chains: dict = {}
    tasks: dict = {kit: [] for kit in kits}
    results: dict = {kit: [] for kit in kits}
    counts = {kit: [0, 0] for kit in kits}          # done, to run
    t9 = {}
    queue: list = []                                # (priority, kit, index) of simulations not yet started
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        pending = {ex.submit(_chain_job, (kit, profile, src, not report_only)): ("chain", kit, None) for kit in kits}
        while pending or queue:
            # keep every worker busy; chains count as busy workers
            while queue and len(pending) < jobs:
                _, kit, j = queue.pop(0)
                pending[ex.submit(sim_task, tasks[kit][j])] = ("sim", kit, j)
            if not pending:
                break
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for f in done:
                what, kit, i = pending.pop(f)
                if what == "chain":
                    chains[kit] = f.result()
                    ts = bench_tasks(odp.kit(kit), profile, chains[kit])
                    tasks[kit], results[kit] = ts, [None] * len(ts)
                    st = Stamps(ROOT / "build" / kit / "signoff" / "stamps" / "bench")
                    todo = []
                    for j, t in enumerate(ts):
                        t["key"] = inputs_hash({a: v for a, v in t.items() if a not in ("inputs", "judged")},
                                               t["inputs"], src=src)
                        results[kit][j] = st.get(task_name(t), t["key"])
                        if results[kit][j] is None:
                            todo.append(j)
                    if report_only:
                        todo = []
                    counts[kit] = [0, len(todo)]
                    t9[kit] = time.monotonic()
                    n_reused = sum(r is not None for r in results[kit])
                    print(f"[9/{N_STEPS}] {kit} benches on the extracted netlists: {len(ts)} runs, "
                          f"{n_reused} reused, {len(todo)} to run", flush=True)
                    queue = sorted(queue + [(_priority(ts[j]), kit, j) for j in todo], key=lambda q: q[0])
                    continue
                t = tasks[kit][i]
                try:
                    r, ok = f.result(), True
                except Exception as e:          # a failed run is reported and leaves its figure MISSING
                    r, ok = {"error": f"{type(e).__name__}: {str(e)[:300]}"}, False
                results[kit][i] = r
                Stamps(ROOT / "build" / kit / "signoff" / "stamps" / "bench").put(task_name(t), t["key"], r, ok)
                counts[kit][0] += 1
                print(f"  [{counts[kit][0]}/{counts[kit][1]}] {kit} {task_name(t)}: {_summary(t, r)} "
                      f"({r.get('seconds', 0):.0f} s, {time.monotonic() - t_all:.0f} s since start)", flush=True)
    ok_all = True
    for kit in kits:
        print(f"[9/{N_STEPS}] {kit} benches ... {time.monotonic() - t9[kit]:.0f} s", flush=True)
        folder = ROOT / "build" / kit / "signoff" / "figures"
        p = figures_from(odp.kit(kit), tasks[kit], results[kit], folder, profile)
        print(f"[10/{N_STEPS}] {kit} figures -> {p}", flush=True)
        print(f"[11/{N_STEPS}] {kit} spec check (profile signoff)", flush=True)
        text, ok = verdict_table(kit, chains[kit], folder, PROFILES[profile].get("judged_only", False))
        print(text, flush=True)
        (ROOT / "build" / kit / "signoff" / "table.txt").write_text(text + "\n")
        ok_all &= ok
    from odp import unmet
    print(unmet.report(unmet.load()), flush=True)
    print(f"sign-off {'PASS' if ok_all else 'FAIL'} ({time.monotonic() - t_all:.0f} s wall)", flush=True)
    return 0 if ok_all else 1


def _summary(t: dict, r: dict) -> str:
    if "error" in r:
        return "ERROR " + r["error"]
    if t["kind"] == "adder":
        return f"{r['errors']} wrong of {r['patterns']} patterns, margin {r['margin_v']:.3f} V"
    if t["kind"] == "adder_energy":
        out = f"S3P E_meas/E_model - 1 = {r['value']:+.4f} ({r['e_total_j'] * 1e15:.1f} fJ)"
        return out + (f"; {_s3_text(r['s3'])}" if "s3" in r else "")
    if t["kind"] == "adder_rc":
        return _s3_text(r)
    if t["kind"] == "pcgen_loop_freq":
        return (f"{_s4_text(r['s4'])} (closed loop tuned here: {r['errors']} of {r['patterns']} patterns wrong, "
                f"Vdc {r['vdc']:.4f} V)")
    if t["kind"] == "pcgen_eff":
        return f"efficiency {r['eff']:.4f} (RC-model load)"
    if t["kind"] == "pcgen_loop":
        return (f"efficiency {r['eff']:.4f} (closed loop on the extracted adder, {r['errors']} of {r['patterns']} "
                f"patterns wrong, L {r['l_h'] * 1e6:.2f} uH, Vdc {r['vdc']:.4f} V)"
                + (f"; {_s4_text(r['s4'])}" if "s4" in r else ""))
    return f"max |phase error| {max(abs(x) for x in r['phase_err_deg']):.3f} deg"


def _s3_text(r: dict) -> str:
    return (f"S3 E_meas/E_model - 1 = {r['value']:+.4f} (E_meas {r['e_meas_j'] * 1e15:.1f} fJ, 2(RC/T)CV^2 "
            f"{r['e_model_j'] * 1e15:.1f} fJ, T {r['t_ramp_s'] * 1e9:.2f} ns)")


def _s4_text(s4: dict) -> str:
    return (f"S4 f_run/f_LC - 1 = {s4['value']:+.4f} ({s4['phase']}: f_run {s4['f_run_hz'] / 1e6:.4f} MHz, f_LC "
            f"{s4['f_lc_hz'] / 1e6:.4f} MHz, C_tank {s4['c_tank_f'] * 1e12:.4f} pF, L {s4['l_h'] * 1e6:.2f} uH)")


def _priority(t: dict) -> tuple:
    """Start order: judged points before information points; among them the closed loops first (S5, and S4 at
    the extreme corners: the longest single runs, so they do not end the flow alone), then the cheap generator runs
    (one transient) before the long adder transients, so that the workers finish close together."""
    kind = {"pcgen_loop": -1, "pcgen_loop_freq": -1, "pcgen_eff": 1, "adder_energy": 2, "adder_rc": 2, "adder": 2,
            "pcgen_mc": 3}[t["kind"]]
    return (not t["judged"], kind, t["row"], task_name(t))


def main(argv=None) -> int:
    ap = ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True, help="sky130, ihp-sg13g2 or both")
    ap.add_argument("--profile", allowed=OneOf(PROFILES), default="short",
                    help="short, full or ci (short on the judged points only)")
    ap.add_argument("--jobs", type=int, allowed=Range(1), default=None, help="parallel simulations (default: cores we may use)")
    ap.add_argument("--report-only", action="store_true",
                    help="run nothing; the tables from the steps stamped up to date (others show as missing)")
    a = ap.parse_args(argv)
    require(a.kit in (*KITS, "both"), "kit", a.kit, "sky130, ihp-sg13g2, both")
    return run(list(KITS) if a.kit == "both" else [a.kit], a.profile, a.jobs, a.report_only)


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.signoff.flow"))
