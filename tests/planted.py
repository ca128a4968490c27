"""Planted faults: deliberate test bugs, kept out of the product, each applied to a COPY and never to the tree
the product runs from.

* Faults in the source: a unified diff, tests/cases/faults/<name>.patch, whose first lines say that it is a
  deliberate test bug and which test applies it. `patched_tree` copies the odp package into a temporary folder
  and applies the patch there (`patch`, no fuzz: a patch that no longer applies fails its test); `patched_odp`
  imports that copy in place of the product for the length of a `with` block (its build folder is the copy's own).
  `patched_text` applies a patch to a copy of one generated file (the Verilog adder model).
* Faults in a generated layout or netlist: the helpers below change a copy of a real block's layout (the caller
  passes `layout.dup()`) or of its netlist text, in one named place, and say where. Layout: cut a wire (open), a
  metal tongue from a wire towards the nearest other shape of the same layer stopping below the spacing rule
  (DRC) or running into it (short), a guard-ring segment removed, one instance swapped for a variant cell.
  Netlist: one device's gate moved to another net, or opened in one instance of a subcircuit.
"""
from __future__ import annotations

import importlib
import os
import re
import shutil
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import klayout.db as kdb

from odp.errors import require

ROOT = Path(__file__).resolve().parents[1]
PATCHES = ROOT / "tests" / "cases" / "faults"
MARK = "DELIBERATE TEST BUG"


# ------------------------------------------------------------------------------------------ patches
def patch_file(name: str | Path) -> Path:
    """tests/cases/faults/<name>.patch (or the path given), checked to say in its first line that it is a
    deliberate test bug."""
    p = name if isinstance(name, Path) else PATCHES / f"{name}.patch"
    assert p.is_file(), f"no patch {p}"
    first = p.read_text().splitlines()[0]
    assert first.startswith("#") and MARK in first, f"{p}: the first line must say {MARK!r}"
    return p


def apply_patch(name: str | Path, root: Path) -> list[Path]:
    """Apply tests/cases/faults/<name>.patch under `root` (paths a/..., b/... as `git diff` writes them); no fuzz,
    no reversed or partial application. Returns the files it changed."""
    p = patch_file(name)
    files = [root / m for m in re.findall(r"^\+\+\+ b/(\S+)", p.read_text(), re.M)]
    assert files and all(f.is_file() for f in files), f"{p}: files to patch missing under {root}: {files}"
    before = {f: f.read_bytes() for f in files}
    r = subprocess.run(["patch", "-p1", "-F0", "--forward", "--batch", "--no-backup-if-mismatch", "-d", str(root),
                        "-i", str(p)], capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, f"{p.name} does not apply to the current source: {r.stdout}{r.stderr}"
    assert all(f.read_bytes() != before[f] for f in files), f"{p.name} changed nothing"
    return files


def patched_tree(name: str, dest: Path) -> Path:
    """A copy of the odp package under `dest` with tests/cases/faults/<name>.patch applied; the copy reads the
    tree's spec, views and test cases (links, read only) and builds into dest/build. Returns dest."""
    dest.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT / "odp", dest / "odp")     # with __pycache__ and mtimes: only the patched file recompiles
    for d in ("spec", "views"):
        (dest / d).symlink_to(ROOT / d, target_is_directory=True)
    (dest / "tests").mkdir()
    (dest / "tests" / "cases").symlink_to(ROOT / "tests" / "cases", target_is_directory=True)
    (dest / "build").mkdir()
    apply_patch(name, dest)
    return dest


@contextmanager
def patched_odp(tree: Path):
    """Import the odp package of `tree` (a `patched_tree`) in this process for the length of the `with` block, in
    place of the product's: the product's modules are set aside and put back afterwards, the copy's dropped, and
    the copy builds into tree/build (ODP_BUILD). Yields the copy's `odp`; modules the caller imported before the
    block keep pointing to the product. (In this process, not a child: no second start-up, kit or PCell load.)"""
    mine = lambda n: n == "odp" or n.startswith("odp.")          # noqa: E731
    saved = {n: sys.modules.pop(n) for n in [n for n in sys.modules if mine(n)]}
    build, nopyc = os.environ.get("ODP_BUILD"), sys.dont_write_bytecode
    sys.path.insert(0, str(tree))
    os.environ["ODP_BUILD"] = str(tree / "build")
    sys.dont_write_bytecode = True           # no .pyc of the copy anywhere (a kit may set a pycache prefix)
    importlib.invalidate_caches()
    try:
        odp = importlib.import_module("odp")
        assert Path(odp.__file__).resolve().parent == (tree / "odp").resolve(), f"imported {odp.__file__}"
        yield odp
    finally:
        for n in [n for n in sys.modules if mine(n)]:
            del sys.modules[n]
        sys.modules.update(saved)
        sys.path.remove(str(tree))
        sys.dont_write_bytecode = nopyc
        if build is None:
            os.environ.pop("ODP_BUILD", None)
        else:
            os.environ["ODP_BUILD"] = build


def patched_text(name: str, rel: str, text: str, dest: Path) -> str:
    """`text` (the content of the file `rel` of the tree, e.g. a freshly generated views/adder4.v) written to a
    copy under `dest` and patched there with tests/cases/faults/<name>.patch; returns the patched text."""
    f = dest / rel
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(text)
    apply_patch(name, dest)
    return f.read_text()


# ------------------------------------------------------------------------------------------ layouts
def _ibox(layout: kdb.Layout, b: kdb.DBox) -> kdb.Box:
    return b.to_itype(layout.dbu)


def cut_wire(layout: kdb.Layout, cell: kdb.Cell, layer: int, box: kdb.DBox) -> int:
    """Erase the shapes of `layer` in `cell` that overlap `box`; returns how many (0 is an error)."""
    shapes = cell.shapes(layer)
    hit = list(shapes.each_overlapping(_ibox(layout, box)))
    require(bool(hit), "box", str(box), f"a box overlapping a shape of layer {layer} in {cell.name}")
    for s in hit:
        shapes.erase(s)
    return len(hit)


def tongue(k, layout: kdb.Layout, cell: kdb.Cell, metal: str, wires, gap_um: float,
           reach_um: float = 3.0) -> tuple[kdb.DBox, kdb.DBox]:
    """Insert a metal tongue of minimum width from one of `wires` (DBoxes of `metal`, tried in order)
    straight towards the nearest shape of another net on the same layer, ending `gap_um` before it
    (gap_um < 0: overlapping it by -gap_um, a short). Returns (tongue, the neighbour's box), both in µm.
    The tongue is only placed where its rule-spacing halo touches that one neighbour and nothing else."""
    li = k.layer(layout, metal)
    dbu = layout.dbu
    space, width = k.rule(f"{metal}.space"), k.rule(f"{metal}.width")
    allm = kdb.Region(cell.begin_shapes_rec(li)).merged()
    for w in wires:
        wi = kdb.Region(_ibox(layout, w))
        own = allm.interacting(wi)
        others = allm - own
        for d in ("up", "down", "right", "left"):
            if d in ("up", "down"):
                lo_, hi_ = w.left, w.right
                win = kdb.DBox(w.left, w.top, w.right, w.top + reach_um) if d == "up" else \
                    kdb.DBox(w.left, w.bottom - reach_um, w.right, w.bottom)
            else:
                lo_, hi_ = w.bottom, w.top
                win = kdb.DBox(w.right, w.bottom, w.right + reach_um, w.top) if d == "right" else \
                    kdb.DBox(w.left - reach_um, w.bottom, w.left, w.top)
            if hi_ - lo_ < 3 * width:
                continue
            near = others & kdb.Region(_ibox(layout, win))
            for p in sorted(near.each(), key=lambda p: _dist(d, w, p.bbox().to_dtype(dbu))):
                nb = p.bbox().to_dtype(dbu)
                a, b = max(lo_, (nb.left if d in ("up", "down") else nb.bottom)), \
                    min(hi_, (nb.right if d in ("up", "down") else nb.top))
                if b - a < 3 * width:
                    continue
                c = k.snap((a + b) / 2)
                dist = _dist(d, w, nb)
                if dist - gap_um < width:          # the tongue would be shorter than it is wide
                    continue
                t = _box(k, d, w, c, width, dist - gap_um)
                halo = kdb.Region(_ibox(layout, t.enlarged(space, space))) - kdb.Region(_ibox(layout, w))
                touched = [q for q in others.interacting(halo).each()]
                if len(touched) == 1 and not kdb.Region(touched[0]).interacting(kdb.Region(p)).is_empty():
                    cell.shapes(li).insert(t)
                    return t, (kdb.Region(touched[0]).bbox().to_dtype(dbu))
    raise ValueError(f"no place for a {metal} tongue next to the given wires")


def _dist(d: str, w: kdb.DBox, nb: kdb.DBox) -> float:
    return {"up": nb.bottom - w.top, "down": w.bottom - nb.top, "right": nb.left - w.right,
            "left": w.left - nb.right}[d]


def _box(k, d: str, w: kdb.DBox, c: float, width: float, length: float) -> kdb.DBox:
    h = width / 2
    c0, c1 = k.snap(c - h), k.snap(c - h) + width
    length = k.snap(length)
    if d == "up":
        return kdb.DBox(c0, w.top, c1, w.top + length)
    if d == "down":
        return kdb.DBox(c0, w.bottom - length, c1, w.bottom)
    if d == "right":
        return kdb.DBox(w.right, c0, w.right + length, c1)
    return kdb.DBox(w.left - length, c0, w.left, c1)


def cut_ring(k, layout: kdb.Layout, cell: kdb.Cell, ring, side: str = "left", length_um: float = 1.0) -> kdb.DBox:
    """Remove a `length_um` piece of the guard ring band on `side` (centre of the side) from every layer of
    the kit's tap stack and its contacts; `cell` is flattened first (the ring may sit in a child cell)."""
    require(side in ("left", "right", "top", "bottom"), "side", side, "left, right, top, bottom")
    o, h = ring.outer, ring.hole
    if side in ("left", "right"):
        cy = k.snap(o.center().y)
        x0, x1 = (o.left, h.left) if side == "left" else (h.right, o.right)
        cut = kdb.DBox(x0, cy - length_um / 2, x1, cy + length_um / 2)
    else:
        cx = k.snap(o.center().x)
        y0, y1 = (o.bottom, h.bottom) if side == "bottom" else (h.top, o.top)
        cut = kdb.DBox(cx - length_um / 2, y0, cx + length_um / 2, y1)
    cell.flatten(True)
    hole = kdb.Region(_ibox(layout, cut))
    for name in (*k.extra["tap_stack"], k.extra["tap_contact"]):
        li = k.layer(layout, name)
        r = kdb.Region(cell.shapes(li))
        if r.is_empty():
            continue
        cell.shapes(li).clear()
        cell.shapes(li).insert(r - hole)
    return cut


def swap_one_instance(layout: kdb.Layout, top: kdb.Cell, cell_name: str, variant: kdb.Cell) -> kdb.DCellInstArray:
    """Point ONE instance of `cell_name` in `top` (the lowest-leftmost) to a copy of `variant` (a cell of
    any layout, same footprint and pins). Returns the instance changed."""
    src = layout.cell(cell_name)
    require(src is not None, "cell_name", cell_name, f"a cell of {top.name}'s layout")
    insts = [i for i in top.each_inst() if i.cell_index == src.cell_index()]
    require(bool(insts), "cell_name", cell_name, f"a cell placed in {top.name}")
    inst = min(insts, key=lambda i: (i.dcplx_trans.disp.y, i.dcplx_trans.disp.x))
    new = layout.create_cell(variant.name)
    new.copy_tree(variant)
    inst.cell_index = new.cell_index()
    return inst.dcell_inst


# ------------------------------------------------------------------------------------------ netlists
def _subckt_body(text: str, subckt: str) -> str:
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s[^\n]*\n.*?^\.ends\s*{re.escape(subckt)}?\s*$", text,
                  re.M | re.S | re.I)
    require(m is not None, "subckt", subckt, "a subcircuit of the netlist")
    return m.group(0)


def rewire_gate(text: str, subckt: str, device: str, net: str, leak_to: str | None = None) -> str:
    """SPICE: in subcircuit `subckt`, the gate of `device` (X/M line, gate = 3rd token) moved to `net`; with
    `leak_to`, `net` is a new floating node given 1 TΩ to `leak_to` (keeps the matrix regular). The copy carries
    a comment line saying it is a deliberate test bug."""
    body = _subckt_body(text, subckt)
    lines = body.splitlines()
    dev = [i for i, l in enumerate(lines) if l.split() and l.split()[0].lower() == device.lower()]
    require(len(dev) == 1, "device", device, f"one device line of {subckt}")
    tok = lines[dev[0]].split()
    old, tok[2] = tok[2], net
    lines[dev[0]] = " ".join(tok)
    if leak_to is not None:
        lines.insert(-1, f"R{net} {net} {leak_to} 1e12")
    lines.insert(1, f"* {MARK}: {device}'s gate moved from {old} to {net}" + (" (floating)" if leak_to else ""))
    return text.replace(body, "\n".join(lines), 1)


def open_gate_in_instance(text: str, subckt: str, device: str, instance: str, leak_to: str = "vss") -> str:
    """SPICE: instance `instance` (an X line calling `subckt`) gets a copy `<subckt>_open` whose `device`
    (X/M line, gate = 3rd token) has its gate on a floating node (1 TΩ to `leak_to` keeps the matrix regular).
    The copy carries a comment line saying it is a deliberate test bug."""
    body = _subckt_body(text, subckt)
    lines = body.splitlines()
    dev = [i for i, l in enumerate(lines) if l.split() and l.split()[0].lower() == device.lower()]
    require(len(dev) == 1, "device", device, f"one device line of {subckt}")
    tok = lines[dev[0]].split()
    tok[2] = "gate_open"
    lines[dev[0]] = " ".join(tok)
    lines[0] = re.sub(rf"^(\.subckt\s+){re.escape(subckt)}\b", rf"\g<1>{subckt}_open", lines[0], flags=re.I)
    lines[-1] = f".ends {subckt}_open"
    lines.insert(-1, f"Rgate_open gate_open {leak_to} 1e12")
    lines.insert(1, f"* {MARK}: {device}'s gate opened in this copy of {subckt}, used by {instance} alone")
    inst = re.compile(rf"^({re.escape(instance)}\s.*\s){re.escape(subckt)}\s*$", re.M | re.I)
    require(len(inst.findall(text)) == 1, "instance", instance, f"one X line calling {subckt}")
    text = inst.sub(rf"\g<1>{subckt}_open", text)
    return text.replace(body, body + "\n" + "\n".join(lines), 1)
