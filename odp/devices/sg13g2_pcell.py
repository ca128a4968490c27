"""In-process access to the kit's SG13_dev PCell library under the pip `klayout.db`.

The library code stays where the kit put it: its folder (and the cni API it needs) is added to
sys.path at run time, byte code goes to build/pycache (never into the kit). The library registers
itself as 'SG13_dev' when imported; afterwards `pcell(layout, 'nmos', {...})` gives a static copy
of the PCell variant (plain cell, so the GDS we write does not depend on the library being loaded).
Loading takes ~0.9 s once per process; one variant takes a few ms.
"""
from __future__ import annotations

import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from odp.kit.sg13g2 import kit_dir

PY_DIR = kit_dir() / "libs.tech/klayout/python"
LIB = "SG13_dev"
_BUILD = Path(__file__).resolve().parents[2] / "build"


def load() -> kdb.Library:
    """Register SG13_dev in this process (idempotent)."""
    lib = kdb.Library.library_by_name(LIB)
    if lib is not None:
        return lib
    if sys.pycache_prefix is None:     # keep .pyc files out of the kit folder
        sys.pycache_prefix = str(_BUILD / "pycache")
    for p in (PY_DIR, PY_DIR / "pycell4klayout-api/source/python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    # The library probes the process tree with psutil (only for '#ifdef KLAYOUT' blocks of the RF
    # devices we never use) and logs a warning per module without it: silence that output meanwhile.
    sys.stdout.flush()
    sys.stderr.flush()
    saved = [os.dup(1), os.dup(2)]
    # The library writes preprocessed copies of some modules to tempfile.gettempdir() under FIXED
    # names and deletes them again: parallel processes (pytest -n) race there. Give it our own dir.
    old_tmp = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="sg13_pycell_")
    try:
        with open(os.devnull, "w") as null:
            os.dup2(null.fileno(), 1)
            os.dup2(null.fileno(), 2)
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        for fd, orig in zip(saved, (1, 2)):
            os.dup2(fd, orig)
            os.close(fd)
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = old_tmp
    lib = kdb.Library.library_by_name(LIB)
    if lib is None:
        raise RuntimeError(f"{LIB} did not register from {PY_DIR}")
    return lib


def _fmt(v) -> str:
    return v if isinstance(v, str) else f"{v:g}u"


def pcell(layout: kdb.Layout, name: str, params: dict) -> kdb.Cell:
    """A static copy (in `layout`) of PCell `name` with `params` (numbers in µm are written as '<v>u').

    The same parameters give the same cell within one layout (cached by name).
    """
    load()
    p = {k: _fmt(v) if k in ("w", "l") else str(v) for k, v in params.items()}
    key = f"{name}_" + "_".join(f"{k}{p[k]}" for k in sorted(p)).replace(".", "p")
    c = layout.cell(key)
    if c is not None:
        return c
    if not layout.technology_name:
        layout.technology_name = "sg13g2"
    proxy = layout.create_cell(name, LIB, p)
    if proxy is None:
        raise RuntimeError(f"{LIB}.{name} rejected {p}")
    ci = layout.convert_cell_to_static(proxy.cell_index())
    layout.delete_cell(proxy.cell_index())
    c = layout.cell(ci)
    c.name = key
    return c
