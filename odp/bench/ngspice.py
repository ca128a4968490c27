"""A small ngspice runner: write the deck, run `ngspice -b`, parse results, raise on simulator errors.

ngspice exits 0 after many failures (a missing model, a failed `meas`, a singular matrix, an aborted
transient), so the log is always read: `run()` raises `SimError` when it finds any of the error
patterns below, or when a measure the caller `require`s is absent.

Results a deck can hand back:
  * `.measure` / `meas` lines:  `name = 1.23e-09 ...`            -> `Sim.values['name']`
  * `print` of a scalar:        `name = 1.23e-09` (same form)     -> `Sim.values['name']`
  * `echo "ODP name value"` lines (our convention for computed numbers) -> `Sim.values['name']`
  * any other `echo` line is kept verbatim in `Sim.lines`.
  * `wrdata FILE vectors` (a relative FILE is in the run folder): `run()` deletes every such FILE before the
    run and raises `SimError` if the run did not write it again, so a bench never reads an earlier run's file.
"""
from __future__ import annotations

import hashlib
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from odp.errors import OdpInputError
from odp.kit.base import pdk_root

ROOT = Path(__file__).resolve().parents[2]
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*({_NUM})(?:\s|$)")
_ODP = re.compile(rf"^ODP\s+(\S+)\s+({_NUM})\s*$")
# a measured value that is not a number (ngspice prints nan/inf for a 0/0 or a failed meas): an error, never dropped
_NONFINITE = re.compile(r"^(?:ODP\s+(\S+)\s+|\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*)([-+]?(?:nan|inf(?:inity)?)(?:\([^)]*\))?)(?:\s|$)", re.I)
# Substrings that mean the run is not to be trusted (case-insensitive).
_ERRORS = (
    "error", "singular matrix", "timestep too small", "could not find", "unknown subckt",
    "unknown model", "no such vector", "simulation(s) aborted", "fatal", "failed",
    "cannot compute", "no data", "too few nodes",
)
# Lines that contain an error word but are harmless.
_BENIGN = re.compile(r"(warning: .*can't find the initialization file|errors? *= *0\b|"
                     r"^\s*reference value|ngspice.*done)", re.I)


_GMIN_FAILED = re.compile(r"warning: (dynamic|true) gmin stepping failed", re.I)
_STEPPING_DONE = re.compile(r"(true gmin|source) stepping completed", re.I)


def op_recovered(log: str, errors: list[str]) -> bool:
    """ngspice's homotopy falls through dynamic gmin -> true gmin -> source stepping; a failed stage followed
    by a completed later one is a found operating point (seen on some mismatch seeds), not an error."""
    return (bool(errors) and all(_GMIN_FAILED.search(e) for e in errors) and bool(_STEPPING_DONE.search(log))
            and "source stepping failed" not in log.lower())


class SimError(RuntimeError):
    pass


@dataclass
class Sim:
    deck: Path
    log: str
    values: dict[str, float] = field(default_factory=dict)
    lines: list[str] = field(default_factory=list)
    seconds: float = 0.0

    def __getitem__(self, key: str) -> float:
        return self.values[key.lower()]


def build_dir(kit_name: str) -> Path:
    return Path(os.environ.get("ODP_BUILD", ROOT / "build")) / kit_name


def model_lines(k, corner: str = "tt", mismatch: bool = False) -> list[str]:
    """SPICE lines that load the kit's models at `corner` (with the mismatch variant if asked)."""
    table = k.mismatch_corners if mismatch else k.corners
    if corner not in table:
        raise OdpInputError("corner", corner, ", ".join(table))
    return list(table[corner])


def mos_line(k, name: str, kind: str, d: str, g: str, s: str, b: str, w_um: float, l_um: float,
             nf: int = 1) -> str:
    """One transistor instance; `w_um` is the TOTAL width of all `nf` fingers (both kits' convention)."""
    if kind not in ("nmos", "pmos"):
        raise OdpInputError("kind", kind, "nmos, pmos")
    if w_um <= 0 or l_um <= 0 or nf < 1:
        raise OdpInputError("w_um/l_um/nf", (w_um, l_um, nf), "w_um > 0, l_um > 0, nf >= 1")
    model = k.device_models[kind]
    if k.name == "sky130":  # combined lib: scale=1e-6, numbers in µm
        return f"X{name} {d} {g} {s} {b} {model} W={w_um:g} L={l_um:g} nf={nf}"
    return f"X{name} {d} {g} {s} {b} {model} w={w_um:g}u l={l_um:g}u ng={nf} m=1"


def mim_line(k, name: str, top: str, bot: str, w_um: float, l_um: float) -> str:
    model = k.device_models["mim"]
    if k.name == "sky130":
        return f"X{name} {top} {bot} {model} W={w_um:g} L={l_um:g}"
    return f"X{name} {top} {bot} {model} w={w_um:g}u l={l_um:g}u m=1"


def diode_line(k, name: str, anode: str, cathode: str, w_um: float, l_um: float) -> str:
    """One junction diode (the kit's antenna diode), anode first. sky130: the combined library's subcircuit
    reads area in µm² and perim in µm (ngspice-45 does not apply the library's scale=1e-6 to a diode's area:
    0.0725 µm² gave 0.137 fF at 0 V, as the model's cj 1.35 fF/µm² + cjsw 0.036 fF/µm predict). SG13G2:
    the dantenna subcircuit of diodes.lib takes w and l."""
    if w_um <= 0 or l_um <= 0:
        raise OdpInputError("w_um/l_um", (w_um, l_um), "w_um > 0, l_um > 0")
    model = k.device_models["diode"]
    if k.name == "sky130":
        return f"X{name} {anode} {cathode} {model} area={w_um * l_um:.6g} perim={2 * (w_um + l_um):.6g}"
    return f"X{name} {anode} {cathode} {model} w={w_um:g}u l={l_um:g}u"


def unsimulated_diodes(k, text: str) -> str:
    """`text` (a netlist) with every instance of the kit's diode model turned into a comment when the kit says its
    diode model does not run in the benches' transients (k.extra['diode_in_transient'], see odp.kit.sg13g2)."""
    if k.extra.get("diode_in_transient", True):
        return text
    model = k.device_models["diode"]
    return "\n".join(f"* not simulated (kit diode model, odp.kit): {ln}" if model in ln.split() and not ln.startswith("*")
                     else ln for ln in text.splitlines()) + ("\n" if text.endswith("\n") else "")


def parse(log: str) -> tuple[dict[str, float], list[str], list[str]]:
    """(values, echo lines, error lines) from an ngspice batch log."""
    values: dict[str, float] = {}
    lines: list[str] = []
    errors: list[str] = []
    for raw in log.splitlines():
        line = raw.strip()
        m = _ODP.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
            continue
        m = _VALUE.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
            continue
        m = _NONFINITE.match(line)
        if m:
            errors.append(f"{m.group(1) or m.group(2)} = {m.group(3)}: not a finite number ({line})")
            continue
        low = line.lower()
        if any(e in low for e in _ERRORS) and not _BENIGN.search(line):
            errors.append(line)
        elif line:
            lines.append(line)
    return values, lines, errors


# ngspice reads a `.lib FILE SECTION` by parsing every section of FILE: sky130's combined library has 19
# sections, each including the 2 MB models_fet.spice, so one `.lib` costs ~25 s of netlist loading against
# ~0.7 s for the same section's includes read once (pcgen transient: 31 s -> 2 s, numbers identical to the
# last digit). A `.lib` line with an absolute path is run as an `.include` of a copy of just its section
# (relative includes made absolute), cached under build/models keyed on the library's path, size and mtime.
_LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I)
_INC_LINE = re.compile(r"^(\.include|\.inc|\.lib)\s+(['\"]?)([^'\"\s]+)\2(.*)$", re.I)


def _lib_section(lib: Path, section: str) -> Path | None:
    st = lib.stat()
    key = hashlib.sha1(f"{lib}|{st.st_size}|{st.st_mtime_ns}|{section}".encode()).hexdigest()[:12]
    out = Path(os.environ.get("ODP_BUILD", ROOT / "build")) / "models" / f"{lib.stem}_{section}_{key}.spice"
    if out.exists():
        return out
    body, inside = [], False
    for line in lib.read_text().splitlines():
        w = line.split()
        if not inside and len(w) == 2 and w[0].lower() == ".lib" and w[1].lower() == section.lower():
            inside = True
        elif inside and w and w[0].lower() == ".endl":
            break
        elif inside:
            m = _INC_LINE.match(line.strip())
            if m and not os.path.isabs(m.group(3)):   # relative to the library, as ngspice reads it there
                line = f"{m.group(1)} {(lib.parent / m.group(3)).resolve()}{m.group(4)}"
            body.append(line)
    if not inside:
        return None      # no such section: leave the `.lib` line for ngspice to report
    out.parent.mkdir(parents=True, exist_ok=True)
    # atomic: xdist workers, and the threads of one worker (pcgen_bench.mc), may write the same file at once
    tmp = out.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(f"* section {section} of {lib}\n" + "\n".join(body) + "\n")
    os.replace(tmp, out)
    return out


def flatten_libs(deck: str) -> str:
    """`deck` with every `.lib /abs/file section` replaced by `.include` of that section alone."""
    lines = []
    for line in deck.splitlines():
        m = _LIB_LINE.match(line.strip())
        sec = _lib_section(Path(m.group(1)), m.group(2)) if m and os.path.isabs(m.group(1)) \
            and Path(m.group(1)).is_file() else None
        lines += [f"* {line.strip()}  (read as its section alone, ngspice.flatten_libs)", f".include {sec}"] \
            if sec else [line]
    return "\n".join(lines)


# One device-load thread per ngspice. Its OpenMP build loads the models in 2 threads unless told otherwise
# (OMP_NUM_THREADS is not read), and on a busy machine libgomp's spinning threads burn 8-15x the CPU of the
# run itself (a sky130 / SG13G2 pcgen MC seed on 2 cores: 50 / 61 s of CPU against 3.3 / 6.4 s with one
# thread, waveforms identical byte for byte). The parallelism is ours: xdist workers and the MC pools.
SPICEINIT = "\n* odp: one load thread (odp.bench.ngspice.SPICEINIT)\nset num_threads=1\n"


_WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.I | re.M)


def wrdata_files(deck: str, folder: Path) -> list[Path]:
    """The files the deck's `wrdata` lines write (a relative name is in the run folder, as ngspice runs there)."""
    return [Path(f) if os.path.isabs(f) else Path(folder) / f for f in _WRDATA.findall(deck)]


def run(k, name: str, deck: str, *, require: tuple[str, ...] = (), timeout: float = 600,
        outdir: Path | None = None) -> Sim:
    """Write `deck` to build/<kit>/bench/<name>/deck.sp, run ngspice in batch, parse and check the log."""
    d = Path(outdir) if outdir else build_dir(k.name) / "bench" / name
    d.mkdir(parents=True, exist_ok=True)
    path = d / "deck.sp"
    deck = flatten_libs(deck)
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    outputs = wrdata_files(deck, d)
    for f in outputs:            # an earlier run's file must not stand in for this run's
        f.unlink(missing_ok=True)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    spiceinit = k.extra.get("spiceinit")
    init = Path(spiceinit).read_text() if spiceinit else ""
    if spiceinit:  # ihp: PSP via OSDI and the model search path come from the kit's .spiceinit
        env["PDK"] = "ihp-sg13g2"
    (d / ".spiceinit").write_text(init + SPICEINIT)
    t0 = time.monotonic()
    try:
        p = subprocess.run(["ngspice", "-b", path.name], cwd=d, env=env, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{path}: ngspice timed out after {timeout} s") from e
    seconds = time.monotonic() - t0
    log = p.stdout + "\n" + p.stderr
    (d / "deck.log").write_text(log)
    values, lines, errors = parse(log)
    if op_recovered(log, errors):
        errors = []
    if errors or p.returncode != 0:
        first = "; ".join(errors[:3]) or f"exit code {p.returncode}"
        raise SimError(f"{path}: {first} (log {d / 'deck.log'})")
    missing = [r for r in require if r.lower() not in values]
    if missing:
        raise SimError(f"{path}: results missing: {', '.join(missing)} (log {d / 'deck.log'})")
    unwritten = [str(f) for f in outputs if not f.is_file()]
    if unwritten:
        raise SimError(f"{path}: ngspice wrote no {', '.join(unwritten)} (wrdata; log {d / 'deck.log'})")
    return Sim(path, log, values, lines, seconds)
