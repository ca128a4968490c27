"""SKY130 sign-off: the complete DRC (Magic drc(full), KLayout sky130A_mr.drc, Magic's antenna check on the flattened
extracted cell, and on a finished block the density deck met_min_ca_density.lydrc), Magic extract + Netgen LVS,
Magic R+C extraction.

No exit code is trusted: DRC counts come from Magic's `drc listall why` (written to a file by our Tcl), from the
KLayout .lyrdb files and from the violations `antennacheck` prints; LVS is read from Netgen's report; PEX from the
netlist it writes. Every call uses a fresh run directory under `outdir`.
"""
from __future__ import annotations

import itertools
import os
import re
import subprocess
import time
from pathlib import Path

from odp.devices.base import scale_params
from odp.kit.base import pdk_root
from odp.kit.sky130 import DIODE_LVS_UNITS, DIODE_MODEL
from odp.signoff.result import (DrcResult, LvsResult, PexResult, check_port_order, count_lyrdb,
                                with_port_order)


def _kit() -> Path:
    return pdk_root() / "sky130A"


_run_ids = itertools.count()


def _fresh(outdir: Path, what: str) -> Path:
    outdir = Path(outdir).resolve()                  # tools run with cwd = the run dir
    outdir.mkdir(parents=True, exist_ok=True)
    while True:
        d = outdir / f"{what}_{os.getpid()}_{next(_run_ids)}"
        if not d.exists():
            d.mkdir()
            return d


def _magic(script: str, run: Path, timeout: int = 300) -> subprocess.CompletedProcess:
    (run / "run.tcl").write_text(script + "\nquit -noprompt\n")
    rc = _kit() / "libs.tech/magic/sky130A.magicrc"
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(run / "run.tcl")],
                       cwd=run, capture_output=True, text=True, timeout=timeout)
    (run / "magic.log").write_text(p.stdout + p.stderr)
    return p


def _check_cell(gds: Path, cell: str) -> None:
    """Magic `load` of a missing cell makes an EMPTY cell that is DRC-clean: refuse that up front."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise ValueError(f"{gds} has no cell {cell!r}")


# ------------------------------------------------------------------------------------------ DRC
# The Magic DRC style of the sign-off: the kit's complete one (its tech file: `style drc variants (fast),(full),
# (routing)`; rules under `variants (full)` are checked in this style only)
MAGIC_DRC_STYLE = "drc(full)"


def _magic_drc(gds: Path, cell: str, outdir: Path) -> DrcResult:
    t0 = time.perf_counter()
    run = _fresh(outdir, "magic_drc")
    rpt = run / "drc.txt"
    # the style Magic ran, read back from Magic after the check ('STYLE <name>', first line), one line per error box
    # ('ERR <rule text>'), a final 'DONE <n>' line proving the script ran to the end
    script = f"""
gds read {Path(gds).resolve()}
load {cell}
select top cell
drc style {MAGIC_DRC_STYLE}
drc check
drc catchup
set f [open {rpt} w]
puts $f "STYLE [drc list style]"
set n 0
foreach {{why boxes}} [drc listall why] {{
    foreach b $boxes {{ puts $f "ERR $why"; incr n }}
}}
puts $f "DONE $n"
close $f
"""
    _magic(script, run)
    counts = magic_drc_counts(rpt.read_text() if rpt.exists() else "", run / "magic.log")
    return DrcResult("magic drc(full)", not counts, counts, rpt, time.perf_counter() - t0)


def magic_drc_counts(text: str, where="Magic DRC") -> dict[str, int]:
    """Errors per rule from our Magic DRC report: 'STYLE <name>' (the style Magic says it checked with), one
    'ERR <why>' line per error box, then 'DONE <n>'. The run counts only when the first line names the kit's
    complete style (MAGIC_DRC_STYLE: the fast and routing styles leave out the rules marked `variants (full)` in
    the kit's tech file, the latch-up rules LU.2/LU.3 and the well-tap rule nwell.4 among them), the DONE line is
    there and last, and n equals the ERR lines read; any other line is unparsed and refused (a report in another
    format or of another style is never read as clean)."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines or not re.fullmatch(r"DONE \d+", lines[-1]):
        raise RuntimeError(f"Magic DRC did not finish (no closing 'DONE n' line); see {where}")
    if lines[0] != f"STYLE {MAGIC_DRC_STYLE}":
        raise RuntimeError(f"Magic DRC ran style {lines[0][6:] if lines[0].startswith('STYLE ') else '(not reported)'!r}, "
                           f"not {MAGIC_DRC_STYLE} (the kit's complete deck); see {where}")
    counts: dict[str, int] = {}
    for line in lines[1:-1]:
        if not line.startswith("ERR "):
            raise RuntimeError(f"Magic DRC report: unparsed line {line[:80]!r}; see {where}")
        m = re.search(r"\(([^()]+)\)\s*$", line)       # the rule id Magic prints in brackets
        key = m.group(1) if m else line[4:].strip()
        counts[key] = counts.get(key, 0) + 1
    n = int(lines[-1].split()[1])
    if n != sum(counts.values()):
        raise RuntimeError(f"Magic DRC report: DONE {n} but {sum(counts.values())} ERR lines; see {where}")
    return counts


# The rule groups of sky130A_mr.drc the sign-off runs, each proven by the deck's own log (a section line) or, where
# the deck logs none, by a rule of the group among the report's categories (the deck writes a category for every
# rule it ran, clean or not). SEAL (seal-ring rules) is left off: no block here draws a seal ring.
KLAYOUT_GROUP_LOG = {"FEOL": "FEOL section", "BEOL": "BEOL section", "OFFGRID": "OFFGRID-ANGLES section"}
KLAYOUT_GROUP_RULE = {"FLOATING_MET": "m1.x"}


def klayout_shortfalls(log: str, categories: set[str]) -> list[str]:
    """What the log and the report's category names show of a rule group of sky130A_mr.drc not having run; empty
    when every group the sign-off switches on ran."""
    lines = {ln.strip() for ln in log.splitlines()}
    out = [f"rule group {g}: no '{mark}' line" for g, mark in KLAYOUT_GROUP_LOG.items() if mark not in lines]
    out += [f"rule group {g}: no rule {r} in the report" for g, r in KLAYOUT_GROUP_RULE.items() if r not in categories]
    return out


def _klayout_drc(gds: Path, cell: str, outdir: Path, threads: int = 1) -> DrcResult:
    import klayout.rdb as rdb

    t0 = time.perf_counter()
    run = _fresh(outdir, "klayout_drc")
    rpt = run / "drc.lyrdb"
    deck = _kit() / "libs.tech/klayout/drc/sky130A_mr.drc"
    # without feol/beol/offgrid/floating_met the deck checks nothing (TOOLCHAIN)
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}", "-rd", f"report={rpt}",
           "-rd", f"top_cell={cell}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", "floating_met=1", "-rd", f"thr={threads}"]
    p = subprocess.run(cmd, cwd=run, capture_output=True, text=True, timeout=600)
    (run / "klayout.log").write_text(p.stdout + p.stderr)
    if not rpt.exists():
        raise RuntimeError(f"KLayout DRC wrote no report; see {run / 'klayout.log'}")
    db = rdb.ReportDatabase("")
    db.load(str(rpt))
    if db.num_items() == 0 and db.top_cell_name != cell:
        raise RuntimeError(f"KLayout DRC report is for cell {db.top_cell_name!r}, not {cell!r}")
    counts: dict[str, int] = {}
    names: set[str] = set()
    for cat in db.each_category():
        def walk(c):
            names.add(c.name())
            n = c.num_items()
            if n and not any(True for _ in c.each_sub_category()):
                counts[c.name()] = counts.get(c.name(), 0) + n
            for s in c.each_sub_category():
                walk(s)
        walk(cat)
    short = klayout_shortfalls(p.stdout + p.stderr, names)
    if short:
        raise RuntimeError(f"KLayout DRC did not run the complete deck: {'; '.join(short)}; see {run / 'klayout.log'}")
    return DrcResult("klayout sky130A_mr.drc", not counts, counts, rpt, time.perf_counter() - t0)



# Magic prints one block per violation ("Antenna violation detected at plane metal3" / "Effective antenna ratio
# 511.1 > limit 400"); the ratios and limits are the tech file's `antenna` lines (sidewall model for li/met1..5,
# surface model for the cuts, `model partial`: each layer's own area at the step it is etched). A net that
# touches non-FET diffusion (a diode, a drain) is a `tiedown` and is not checked.
_ANT = re.compile(r"Antenna violation detected at plane (\S+)\s*\n\s*Effective antenna ratio ([\d.eE+-]+) > limit ([\d.eE+-]+)")


def antenna_violations(log: str) -> list[tuple[str, float, float]]:
    """(plane, ratio, limit) of every violation in the log of `antennacheck` run with debug printing on."""
    return [(m.group(1), float(m.group(2)), float(m.group(3))) for m in _ANT.finditer(log)]


def antenna_counts(log: str, where="Magic antenna check") -> dict[str, int]:
    """Violations per plane and limit; every 'Antenna violation detected' line must parse with its ratio line,
    or the log is refused (a violation printed in another format is never a zero)."""
    seen = len(re.findall(r"Antenna violation detected", log))
    parsed = antenna_violations(log)
    if seen != len(parsed):
        raise RuntimeError(f"Magic antenna check: {seen} violations printed, {len(parsed)} parsed; see {where}")
    counts: dict[str, int] = {}
    for plane, _ratio, limit in parsed:
        key = f"antenna {plane} (ratio > {limit:g})"
        counts[key] = counts.get(key, 0) + 1
    return counts


def antenna(gds: Path, cell: str, outdir: Path) -> DrcResult:
    """Magic's antenna check on a flattened copy of `cell` (it checks the nets of one extracted cell: the
    hierarchy would hide a gate in a child from the metal its parent draws on the same net)."""
    t0 = time.perf_counter()
    _check_cell(gds, cell)
    run = _fresh(outdir, "magic_antenna")
    flat = f"{cell}_antenna_flat"
    # `antennacheck debug` only turns the per-violation print on; the second call runs the check
    p = _magic(f"""
gds read {Path(gds).resolve()}
load {cell}
select top cell
flatten {flat}
load {flat}
select top cell
extract path {run}
extract all
antennacheck debug
antennacheck
puts "ODP ANTENNA DONE"
""", run)
    log = p.stdout + p.stderr
    if "antennacheck finished" not in log or "ODP ANTENNA DONE" not in log:
        raise RuntimeError(f"Magic antenna check did not finish; see {run / 'magic.log'}")
    counts = antenna_counts(log, run / "magic.log")
    return DrcResult("magic antennacheck (flattened)", not counts, counts, run / "magic.log", time.perf_counter() - t0)


_CA = re.compile(r"(\w+)_ca_density is (\S+)")


def density_deck(gds: Path, cell: str, outdir: Path) -> DrcResult:
    """The kit's density deck (li1..met5 'ca' = uncovered-area minimum, i.e. a metal density maximum, measured
    against the prBoundary area). Without a prBoundary the deck divides by zero and reports nothing: every
    layer's uncovered share must be printed and lie in 0..1, or the run is refused."""
    t0 = time.perf_counter()
    run = _fresh(outdir, "density")
    rpt = run / "density.lyrdb"
    deck = _kit() / "libs.tech/klayout/drc/met_min_ca_density.lydrc"
    p = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
                        "-rd", f"top_cell={cell}", "-rd", f"report={rpt}"], cwd=run,
                       capture_output=True, text=True, timeout=600)
    log = p.stdout + p.stderr
    (run / "density.log").write_text(log)
    shares = {m.group(1): m.group(2) for m in _CA.finditer(log)}
    ok = [v for v in shares.values() if re.fullmatch(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", v) and 0 <= float(v) <= 1]
    if not rpt.exists() or len(shares) < 6 or len(ok) != len(shares):
        raise RuntimeError(f"sky130 density deck did not measure {cell} (a prBoundary 235/4 is needed; shares read: "
                           f"{shares}); see {run / 'density.log'}")
    counts = count_lyrdb(rpt, cell)
    return DrcResult("klayout met_min_ca_density.lydrc", not counts, counts, rpt, time.perf_counter() - t0)


def is_antenna_rule(rule: str) -> bool:
    """A category of the antenna check (`antenna` keys: 'antenna <plane> (ratio > <limit>)')."""
    return rule.startswith("antenna ")


def is_density_rule(rule: str) -> bool:
    """A rule of the density deck (its *.pd.* categories)."""
    return ".pd." in rule


def drc(gds: Path, cell: str, outdir: Path, density: bool = False) -> list[DrcResult]:
    """The complete DRC: Magic drc(full) (latch-up/tap rules KLayout does not check), KLayout sky130A_mr.drc with
    every switch on, Magic's antenna check; with `density` (a finished block with its prBoundary) also the
    density deck. The decks are independent processes and run side by side."""
    from concurrent.futures import ThreadPoolExecutor

    _check_cell(gds, cell)
    jobs = [_magic_drc, _klayout_drc, antenna] + ([density_deck] if density else [])
    with ThreadPoolExecutor(max_workers=2) as ex:
        return list(ex.map(lambda f: f(gds, cell, outdir), jobs))


# ------------------------------------------------------------------------------------------ LVS
def _load_for_extraction(gds: Path, cell: str, run: Path) -> str:
    """Magic script lines shared by LVS extraction and PEX: read the GDS, load the cell, extract into `run`."""
    return f"gds read {Path(gds).resolve()}\nload {cell}\nselect top cell\nextract path {run}\n"


def extract(gds: Path, cell: str, run: Path) -> Path:
    """Magic extraction for LVS (ports from pin+label layers). Returns the layout netlist."""
    out = run / f"{cell}.lay.spice"
    _magic(f"""
{_load_for_extraction(gds, cell, run)}extract all
ext2spice lvs
ext2spice -p {run} -o {out}
""", run)
    if not out.exists():
        raise RuntimeError(f"Magic extraction wrote no netlist; see {run / 'magic.log'}")
    return out


_NG_PAIR = re.compile(r"^(\S+) vs\. (\S+):\s*$")                      # layout instance vs. schematic instance
_NG_PROP = re.compile(r"^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s*(.*)$")   # one differing property
_NG_CIRC = re.compile(r"^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)")


def netgen_property_errors(text: str) -> list[str]:
    """One message per differing device property of a Netgen report, naming the circuit, the device (schematic
    instance, and the layout instance it was paired with) and both values: Netgen prints the pair as
    '<layout inst> vs. <model>:<schematic inst>:' and under it '<p> circuit1: <layout>   circuit2: <schematic>
    (delta=..%, cutoff=..%)' (circuit1 = the layout: odp.signoff.sky130.lvs gives it first)."""
    out, circ, pair = [], "?", None
    for line in text.splitlines():
        m = _NG_CIRC.match(line)
        if m:
            circ, pair = m.group(2), None
            continue
        m = _NG_PAIR.match(line)
        if m:
            pair = (m.group(1), m.group(2))
            continue
        m = _NG_PROP.match(line)
        if m:
            dev = f"device {pair[1]} (layout {pair[0]})" if pair else "device (not named in the report)"
            out.append(f"{circ}: size mismatch, {dev}: {m.group(1)} layout {m.group(2)} vs schematic {m.group(3)}"
                       + (f" {m.group(4)}" if m.group(4) else ""))
        elif not line.strip():
            pair = None
    return out


def parse_netgen(text: str) -> tuple[bool, bool, int, list[str]]:
    """(match, pins_ok, property_errors, messages) from a Netgen LVS report (out.txt).

    The top-level comparison is the LAST 'Final result' and the LAST 'Subcircuit pins:' block.
    property_errors counts each differing property line ('w circuit1: 5   circuit2: 4 ...'); the messages name
    each one's device and both sizes first (netgen_property_errors), then Netgen's own lines.
    """
    finals = [m.start() for m in re.finditer(r"^Final result", text, re.M)]
    last = text[finals[-1]:] if finals else ""
    unique = "Circuits match uniquely" in last
    named = netgen_property_errors(text)
    n_prop = len(named)
    if ("Property errors were found" in last or "with property errors" in text) and n_prop == 0:
        n_prop = 1                                     # flagged but not itemised: still an error
        named = ["Netgen flags property errors but itemises none"]
    blocks = text.split("Subcircuit pins:")
    top_pins = blocks[-1].split("\n\n")[0] if len(blocks) > 1 else ""
    pins_bad = ("failed pin matching" in text or "**Mismatch**" in top_pins or "no matching pin" in top_pins
                or not re.search(r"Cell pin lists are equivalent|altered to match", top_pins))
    msgs = [] if finals else ["Netgen report has no 'Final result' line (the comparison did not finish)"]
    msgs += named[:20] + [l.strip() for l in text.splitlines()
                          if re.search(r"mismatch|do not match|circuit1:|failed|Property errors", l, re.I)][:20]
    match = bool(finals) and unique and n_prop == 0 and not pins_bad
    return match, not pins_bad, n_prop, msgs


def lvs(gds: Path, cell: str, spice: Path, outdir: Path, pins: list[str] | None = None) -> LvsResult:
    """Magic extract + Netgen with the kit's setup; match = unique match, pins match, no property errors, and
    with `pins` (the circuit's own pin table) the `.subckt` line's port order (odp.signoff.result). A missing
    or truncated netlist or report raises."""
    t0 = time.perf_counter()
    _check_cell(gds, cell)
    if not Path(spice).is_file():
        raise FileNotFoundError(f"LVS: no schematic netlist {spice}")
    order = check_port_order(spice, cell, pins) if pins is not None else None   # a garbled netlist raises here
    run = _fresh(outdir, "lvs")
    lay = extract(gds, cell, run)
    rpt = run / "netgen.out"
    setup = _kit() / "libs.tech/netgen/sky130A_setup.tcl"
    p = subprocess.run(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{Path(spice).resolve()} {cell}",
                        str(setup), str(rpt)], cwd=run, capture_output=True, text=True, timeout=300)
    (run / "netgen.log").write_text(p.stdout + p.stderr)
    if not rpt.exists():
        raise RuntimeError(f"Netgen wrote no report; see {run / 'netgen.log'}")
    text = rpt.read_text()
    if not re.search(r"^Final result", text, re.M):
        raise RuntimeError(f"Netgen report {rpt} has no 'Final result' line (the comparison did not finish)")
    match, pins_ok, nprop, msgs = parse_netgen(text)
    return with_port_order(LvsResult("magic+netgen", match, pins_ok, nprop, msgs, rpt, time.perf_counter() - t0),
                           order)


# ------------------------------------------------------------------------------------------ PEX
def pex(gds: Path, cell: str, outdir: Path, tolerance: float = 10) -> PexResult:
    """Magic R+C extraction (extresist) to a SPICE subcircuit that ngspice can run with the kit's models."""
    t0 = time.perf_counter()
    _check_cell(gds, cell)
    run = _fresh(outdir, "pex")
    raw, out = run / f"{cell}.pex.magic.spice", run / f"{cell}.pex.spice"
    _magic(f"""
{_load_for_extraction(gds, cell, run)}extract do resistance
extract all
ext2sim labels on
ext2sim -p {run}
extresist tolerance {tolerance}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p {run} -o {raw}
""", run)
    if not raw.exists():
        raise RuntimeError(f"Magic PEX wrote no netlist; see {run / 'magic.log'}")
    text = model_units(raw.read_text())
    out.write_text(text)
    n_res = len(re.findall(r"^R\S*\s", text, re.M | re.I))
    n_cap = len(re.findall(r"^C\S*\s", text, re.M | re.I))
    return PexResult("magic extresist", out, n_res, n_cap, time.perf_counter() - t0)


def model_units(text: str) -> str:
    """An extracted netlist with each diode's area and perim turned from Magic's units into the model's
    (odp.kit.sky130.DIODE_LVS_UNITS): as Magic writes it, a 0.07 µm² diode simulates as ~0.1 mF and leaks
    0.14 mA at 1.8 V."""
    back = {n: 1 / f for n, f in DIODE_LVS_UNITS.items()}
    return "\n".join(scale_params(line, back) if DIODE_MODEL in line.split() else line
                     for line in text.splitlines()) + "\n"
