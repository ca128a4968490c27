"""SG13G2 sign-off: the kit's own KLayout decks, results read from their reports (never exit codes).

- drc():  run_drc.py, the complete deck: main + 'maximal' extra rules + recommended rules + antenna (--antenna:
          the deck leaves Ant.* off unless asked); on a finished block (density=True) the density deck too; flat
          mode; counts every item of <run_dir>/*_full.lyrdb per rule (category names carry quotes). A run whose
          log does not show the complete deck is refused, never read as clean (deck_shortfalls): the main deck's
          table and each of its rule groups switched on, no pre-check subset, the kit's own rule values, and the
          closing line of every extra deck asked for.
- lvs():  run_lvs.py --run_mode=deep; reads <run_dir>/*.lvsdb and walks its cross-reference:
          circuits, nets, pins and devices must all pair with status Match (a device pair whose W/L
          differ and that is not a plain Match, Mismatch or MatchWithWarning, is a property error named with
          both sizes); with the block's pin table, the `.subckt` line's port order too.
- pex():  klayout-pex (kpex, PyPI) in its own Python 3.12 venv at build/kpex-venv, --2.5D RC mode.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from odp.kit.sg13g2 import kit_dir
from odp.signoff.result import (DrcResult, LvsResult, PexResult, check_port_order, count_lyrdb,
                                with_port_order)

TECH = kit_dir() / "libs.tech/klayout/tech"
RUN_DRC = TECH / "drc/run_drc.py"
RUN_LVS = TECH / "lvs/run_lvs.py"
ROOT = Path(__file__).resolve().parents[2]
KPEX_VENV = ROOT / "build/kpex-venv"


def _env() -> dict:
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(kit_dir() / "libs.tech/klayout")   # without it SG13_dev is silently absent
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(kit_dir().parent)
    env.setdefault("PYTHONPYCACHEPREFIX", str(ROOT / "build/pycache"))
    return env


def _fresh(outdir: Path) -> Path:
    """A fresh run dir per call (the kit's runners append to existing logs)."""
    outdir = Path(outdir)
    if outdir.exists():
        shutil.rmtree(outdir)
    outdir.mkdir(parents=True)
    return outdir.resolve()


def _run(cmd: list[str], outdir: Path, log: str) -> subprocess.CompletedProcess:
    p = subprocess.run(cmd, cwd=outdir, env=_env(), capture_output=True, text=True)
    (outdir / log).write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    return p


# The rule groups of the kit's main deck (ihp-sg13g2.drc): each logs "<group> enabled: <true|false>" and each must be
# on. "PreCheck DRC" (a reduced set for foundry pre-checks) must be off. "Density sanity checks" adds optional
# boundary markers to the density deck, not rules: either value. Any other "... enabled:" line is a switch this list
# does not know, and refuses the run until it is judged here.
DECK_GROUPS_ON = ("FEOL", "BEOL", "OFFGRID", "ANGLE", "PIN", "FORBIDDEN", "RECOMMENDED", "CONNECTIVITY_RULES")
DECK_SWITCHES_OFF = ("PreCheck DRC",)
DECK_SWITCHES_FREE = ("Density sanity checks",)
_ENABLED = re.compile(r": ([A-Za-z_ ]+?) enabled: (\w+)\.?\s*$", re.M)


def deck_shortfalls(log: str, extra: tuple[str, ...] = ("antenna", "sg13g2_maximal")) -> list[str]:
    """What the run_drc.py log `log` (its output and the decks' loggers) shows of the complete deck not having run,
    one line each; empty when all of it ran. `extra`: the runner's extra decks asked for (closing line 'Completed
    running <Name> checks.')."""
    out = []
    tables = re.findall(r": tables selected: (.*?)\s*$", log, re.M)
    if tables != ["main"]:
        out.append(f"main deck tables {tables or 'not reported'} (want exactly: main)")
    seen: dict[str, list[str]] = {}
    for name, val in _ENABLED.findall(log):
        seen.setdefault(name.strip(), []).append(val.lower())
    for g in DECK_GROUPS_ON:
        if seen.get(g) is None:
            out.append(f"rule group {g}: no 'enabled' line")
        elif any(v != "true" for v in seen[g]):
            out.append(f"rule group {g} switched off")
    for g in DECK_SWITCHES_OFF:
        if seen.get(g) is None:
            out.append(f"{g}: no 'enabled' line")
        elif any(v != "false" for v in seen[g]):
            out.append(f"{g} switched on (a reduced rule set)")
    for g in seen:
        if g not in DECK_GROUPS_ON + DECK_SWITCHES_OFF + DECK_SWITCHES_FREE:
            out.append(f"switch '{g}' ({'/'.join(seen[g])}) is not judged by the sign-off")
    if re.search(r"User-provided DRC rules JSON", log):
        out.append("rule values from a user-provided JSON, not the kit's")
    used = re.findall(r"Using DRC JSON file: (\S+)", log)
    kit_json = {str((TECH / "../python/sg13g2_pycell_lib/sg13g2_tech_mod.json").resolve()),
                str((RUN_DRC.parent / "rule_decks/sg13g2_tech_default.json").resolve())}
    if not used or any(u not in kit_json for u in used):
        out.append(f"rule values from {used or 'no reported file'} (want the kit's: {sorted(kit_json)})")
    for name in extra:
        if f"Completed running {name.capitalize()} checks." not in log:
            out.append(f"extra deck {name} did not run to its end")
    return out


def drc(gds: Path, cell: str, outdir: Path, density: bool = False, run_mode: str = "flat") -> list[DrcResult]:
    """The complete deck (see module doc); `density` on a finished block with its prBoundary. run_mode 'flat'
    (default): same rules as the kit's default 'deep' and 4-5x faster on our small, non-repetitive cells (26-device
    grid: 14 s vs 69 s); markers are then in top-cell coordinates. --mp=1: the table split of --mp>1 costs more
    than it saves on small cells; --density_thr=1: the density run otherwise takes every core of the machine."""
    t0 = time.perf_counter()
    outdir = _fresh(outdir)
    cmd = [sys.executable, str(RUN_DRC), f"--path={Path(gds).resolve()}", f"--topcell={cell}",
           f"--run_dir={outdir}", "--mp=1", f"--run_mode={run_mode}", "--antenna", "--density_thr=1"]
    if not density:
        cmd.append("--no_density")
    p = _run(cmd, outdir, "drc.log")
    reports = sorted(outdir.glob("*_full.lyrdb"))
    if not reports:
        raise RuntimeError(f"run_drc.py wrote no *_full.lyrdb in {outdir} (exit {p.returncode}); see drc.log")
    # the complete deck must have run: a clean report cannot show that a rule group was off, the log does
    log = p.stdout + p.stderr
    short = deck_shortfalls(log)
    if short:
        raise RuntimeError(f"run_drc.py did not run the complete deck in {outdir}: {'; '.join(short)}; see drc.log")
    # the density deck must have run when asked: the runner's closing line for it and the deck's own density table
    # (one 'Density % =' line per layer, Metal1 among them); the runner merges its report into *_full.lyrdb
    if density and ("Completed running Density checks" not in log
                    or not re.search(r"Metal1\s+Density % =", log)):
        raise RuntimeError(f"run_drc.py did not run the density deck in {outdir}; see drc.log")
    errors = count_lyrdb(reports[0], cell)
    deck = "klayout run_drc.py (full deck + antenna" + (" + density)" if density else ")")
    return [DrcResult(deck, not errors, errors, reports[0], time.perf_counter() - t0)]


def is_antenna_rule(rule: str) -> bool:
    """A rule of antenna.drc (Ant.a .. Ant.i, the ratio rules per layer: Ant.b_Metal2, ...)."""
    return rule.startswith("Ant.")


def is_density_rule(rule: str) -> bool:
    """A global density rule of density.drc (AFil.g, GFil.g, Mn.j, TMn.c and their window variants, LBE.i)."""
    return bool(re.match(r"^(AFil|GFil|M[1-5]Fil)\.|^M[1-5]\.[jk]|^TM[12]\.[cd]|^TM[12]Fil|^LBE\.i$", rule))


_ST = kdb.NetlistCrossReference


def _sizes(p: dict) -> str:
    """'W=1 L=0.13' (um) from a device's primary parameters."""
    return " ".join(f"{n}={v:.9g}" for n, v in p.items())


def read_lvsdb(path: Path) -> tuple[bool, bool, int, list[str]]:
    """(match, pins_ok, property_errors, messages) from an lvsdb cross-reference. A device pair whose status is
    not Match and whose W/L/A/P differ is a property error named with the device and both sizes. A file that
    cannot be read (truncated, absent) raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"LVS: no lvsdb {path}")
    if path.stat().st_size == 0:
        raise RuntimeError(f"KLayout LVS: {path} is empty (the comparison did not run)")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except Exception as e:              # a truncated or foreign file: KLayout's reader raises a long message
        raise RuntimeError(f"KLayout LVS: {path} unreadable ({str(e).splitlines()[0][:120]})") from None
    xref = lvs.xref()
    if xref is None:
        raise RuntimeError(f"KLayout LVS: {path} holds no cross-reference (the comparison did not run)")
    ok_st = (_ST.Match, _ST.MatchWithWarning)
    match, pins_ok, prop, msgs = True, True, 0, []
    sizes: list[str] = []           # size (property) errors: reported first
    npairs = 0

    def params(d) -> dict:
        return {p.name: round(d.parameter(p.id()), 9) for p in d.device_class().parameter_definitions()
                if p.is_primary and p.name in ("W", "L", "A", "P", "w", "l")}
    for cp in xref.each_circuit_pair():
        npairs += 1
        a, b = cp.first(), cp.second()
        cname = (a or b).name
        if a is None or b is None or cp.status() not in ok_st:
            match = False
            msgs.append(f"circuit {cname}: {'layout only' if b is None else 'schematic only' if a is None else 'mismatch'}")
            if a is None or b is None:
                continue
        for pp in xref.each_pin_pair(cp):
            if pp.first() is None or pp.second() is None or pp.status() not in ok_st:
                pins_ok = match = False
                pin = pp.first() or pp.second()
                msgs.append(f"{cname}: pin {pin.name()} unmatched")
        for npr in xref.each_net_pair(cp):
            if npr.first() is None or npr.second() is None or npr.status() not in ok_st:
                match = False
                n = npr.first() or npr.second()
                msgs.append(f"{cname}: net {n.expanded_name()} {'layout only' if npr.second() is None else 'schematic only' if npr.first() is None else 'mismatch'}")
        lay_only, sch_only = [], []
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if a is None or b is None:
                match = False
                d = a or b
                (lay_only if b is None else sch_only).append(d)
                msgs.append(f"{cname}: device {d.expanded_name()} ({d.device_class().name}) "
                            f"{'layout only' if b is None else 'schematic only'} {params(d)}")
            elif dp.status() not in ok_st or (dp.status() != _ST.Match and params(a) != params(b)):
                # a resized device in a block is paired by topology but left MatchWithWarning (its circuit
                # NoMatch, only its nets named): a pair whose sizes differ and that KLayout did not call a
                # plain Match is a size (property) error, named with both sizes
                match = False
                prop += 1
                what = "size mismatch" if params(a) != params(b) else "device mismatch (sizes equal)"
                sizes.append(f"{cname}: {what}, device {b.expanded_name()} ({b.device_class().name}, layout "
                             f"{a.expanded_name()}): layout {_sizes(params(a))} vs schematic {_sizes(params(b))}")
        # A device whose size differs often cannot be paired at all (KLayout pairs devices by class
        # AND parameters): an unpaired layout device and an unpaired schematic device of the same
        # class with different sizes are counted as a size (property) error.
        for a in lay_only:
            for b in sch_only:
                if a.device_class().name == b.device_class().name and params(a) != params(b):
                    sch_only.remove(b)
                    prop += 1
                    sizes.append(f"{cname}: size mismatch, device {b.expanded_name()} ({b.device_class().name}, "
                                 f"unpaired; layout {a.expanded_name()}): layout {_sizes(params(a))} vs schematic "
                                 f"{_sizes(params(b))}")
                    break
    if npairs == 0:
        match = False
        msgs.append("lvsdb holds no circuit cross-reference (comparison did not run)")
    return match, pins_ok, prop, sizes + msgs


def lvs(gds: Path, cell: str, spice: Path, outdir: Path, pins: list[str] | None = None) -> LvsResult:
    """run_lvs.py (deep); match = every circuit, net, pin and device pairs with Match (read_lvsdb), and with
    `pins` (the circuit's own pin table) the `.subckt` line's port order (odp.signoff.result). A missing or
    truncated netlist or lvsdb raises."""
    t0 = time.perf_counter()
    if not Path(spice).is_file():
        raise FileNotFoundError(f"LVS: no schematic netlist {spice}")
    order = check_port_order(spice, cell, pins) if pins is not None else None   # a garbled netlist raises here
    outdir = _fresh(outdir)
    cmd = [sys.executable, str(RUN_LVS), f"--layout={Path(gds).resolve()}", f"--netlist={Path(spice).resolve()}",
           f"--topcell={cell}", f"--run_dir={outdir}", "--run_mode=deep"]
    p = _run(cmd, outdir, "lvs.log")
    dbs = sorted(outdir.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"run_lvs.py wrote no .lvsdb in {outdir} (exit {p.returncode}); see lvs.log")
    match, pins_ok, prop, msgs = read_lvsdb(dbs[0])
    return with_port_order(LvsResult("klayout run_lvs.py (deep)", match, pins_ok, prop, msgs, dbs[0],
                                     time.perf_counter() - t0), order)


# --- parasitic extraction -------------------------------------------------------------------
def python312() -> str:
    """A Python 3.12 interpreter for klayout-pex: python3.12 on PATH if it runs, else pyenv's 3.12 (a pyenv shim
    may be on PATH with no 3.12 selected); the same search as the Makefile's PY312."""
    exe = shutil.which("python3.12")
    if exe and subprocess.run([exe, "--version"], capture_output=True).returncode == 0:
        return exe
    root = subprocess.run(["pyenv", "root"], capture_output=True, text=True) if shutil.which("pyenv") else None
    found = sorted(Path(root.stdout.strip()).glob("versions/3.12*/bin/python")) if root and root.returncode == 0 else []
    if not found:
        raise RuntimeError("klayout-pex needs Python 3.12: no python3.12 on PATH and no pyenv 3.12")
    return str(found[0])


def kpex_exe() -> Path:
    """The kpex entry point; the venv is made once (Python 3.12 + `pip install klayout-pex`, ~30 s)."""
    exe = KPEX_VENV / "bin/kpex"
    if exe.exists():
        return exe
    py312 = python312()
    subprocess.run([py312, "-m", "venv", str(KPEX_VENV)], check=True)
    # the same version the Makefile pins (kpex's output format and engine change between releases)
    subprocess.run([str(KPEX_VENV / "bin/pip"), "install", "-q", "klayout-pex==0.6.12"], check=True)
    return exe


def top_labels_only(gds: Path, cell: str, out: Path) -> Path:
    """A copy of `gds` for extraction in which only `cell` itself keeps its texts.

    kpex makes a subcircuit port of every label on a pin shape of a net, sub-cells' labels included
    (a routed block's net pc1 would get ports pc1, pc, D, TOP), so the extracted subcircuit would not
    have the schematic's pins. The ports of a cell are its own pin labels, as LVS reads them."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise RuntimeError(f"{gds}: no cell {cell}")
    for ci in top.called_cells():
        sub = ly.cell(ci)
        for li in ly.layer_indexes():
            sub.shapes(li).clear(kdb.Shapes.STexts)
    ly.write(str(out))
    return out


def pex(gds: Path, cell: str, outdir: Path, spice: Path | None = None) -> PexResult:
    """R and C with klayout-pex (2.5D, RC) into a SPICE netlist; devices stay devices.

    kpex wants the schematic; without `spice` it gets an empty subcircuit of the cell.
    """
    t0 = time.perf_counter()
    outdir = _fresh(outdir)
    if spice is None:
        spice = outdir / f"{cell}.cdl"
        spice.write_text(f".subckt {cell}\n.ends {cell}\n")
    gds = top_labels_only(gds, cell, outdir / f"{cell}.pex.gds")
    # --log-level warning: at its default level kpex prints every extracted R and C into its log (a 56 000-line
    # table on the adder tile); side by side on the SG13G2 adder under the same load, 316 s against 365 s
    cmd = [str(kpex_exe()), "extract", "--log-level", "warning", "--pdk", "ihp-sg13g2", "--gds", str(gds),
           "--schematic", str(Path(spice).resolve()), "--cell", cell, "--2.5D", "--blackbox", "true",
           "--mode", "RC", "--out-dir", str(outdir)]
    p = _run(cmd, outdir, "pex.log")
    nets = [f for f in outdir.rglob("*.spice") if f.stat().st_size > 0 and "2.5D" in str(f)] or \
        [f for f in outdir.rglob("*.spice") if f.stat().st_size > 0]
    if not nets:
        raise RuntimeError(f"kpex wrote no SPICE netlist in {outdir} (exit {p.returncode}); see pex.log")
    net = max(nets, key=lambda f: f.stat().st_mtime)
    text = net.read_text()
    n_res = len(re.findall(r"^\s*R", text, re.M | re.I))
    n_cap = len(re.findall(r"^\s*C", text, re.M | re.I))
    return PexResult("klayout-pex 2.5D RC", net, n_res, n_cap, time.perf_counter() - t0)
