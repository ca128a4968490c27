"""LEF of a finished block, written by Magic's `lef write`, read back and held against the layout.

    python -m odp.views.lef --kit sky130 [--block adder4|pcgen ...] [--out views/sky130]

Writing: Magic (the kit's own magicrc: sky130A.magicrc, ihp-sg13g2.magicrc) reads the block's GDS,
every top-level pin label gets its LEF direction and use (`port class`/`port use`, from PIN_ROLES),
then `lef write -hide`: pins from the pin+label layers, one obstruction per layer that covers the
rest of the cell with a cut-out around each pin, SIZE from the prBoundary (Magic's FIXED_BBOX) or the
bounding box when there is none. Magic has a tech file for both kits, so both LEFs come from Magic.

Reading back (`parse_lef`, RECT geometry only) and comparing (`compare`) with the layout read from the
GDS (`layout_view`): pin names, each pin's layer and box (the LEF port must cover the GDS pin box and
lie on the GDS metal of that layer), direction/use, SIZE/ORIGIN against the boundary, and every metal
shape of the GDS covered by an obstruction or a pin of its layer. `compare` returns the problems as
one line each; an empty list means the LEF matches.
"""
from __future__ import annotations

import sys

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from odp.errors import ArgumentParser, require
from odp.kit.base import pdk_root

# Magic's LEF layer name of each generic layer (the names of the kit's Magic tech file, which are the
# kit's technology-LEF names: sky130A.tech / ihp-sg13g2.tech).
LEF_LAYER = {
    "sky130": {"nwell": "nwell", "poly": "poly", "li": "li1", "met1": "met1", "met2": "met2", "met3": "met3",
               "met4": "met4", "met5": "met5"},
    "ihp-sg13g2": {"nwell": "NWell", "poly": "GatPoly", "met1": "Metal1", "met2": "Metal2", "met3": "Metal3",
                   "met4": "Metal4", "met5": "Metal5", "topmet1": "TopMetal1", "topmet2": "TopMetal2"},
}
MAGICRC = {"sky130": "sky130A/libs.tech/magic/sky130A.magicrc",
           "ihp-sg13g2": "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"}

# Pin roles per block: (regex on the pin name, LEF DIRECTION, LEF USE). ECRL power clocks both deliver
# and take back the charge, so on the adder they are INOUT POWER; the generator drives them (OUTPUT).
PIN_ROLES = {
    "adder4": [(r"(A|B)[0-3](_b)?|CIN(_b)?", "INPUT", "SIGNAL"), (r"S[0-3](_b)?|COUT(_b)?", "OUTPUT", "SIGNAL"),
               (r"PC[1-4]", "INOUT", "POWER"), (r"VSS", "INOUT", "GROUND")],
    "pcgen": [(r"pc[1-4]", "OUTPUT", "POWER"), (r"tb[1-4]", "INPUT", "CLOCK"), (r"d[1-4]_\d+", "INPUT", "SIGNAL"),
              (r"vdd", "INOUT", "POWER"), (r"vss", "INOUT", "GROUND")],
}
# LEF DIRECTION -> Magic `port class`
MAGIC_CLASS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional"}
BLOCKS = ("adder4", "pcgen")
TOL_UM = 0.0005                        # half a database unit: LEF is written with 3 decimals


def routing_layers(k) -> list[str]:
    """Layers a router may use, whose every shape the LEF must show (pin or obstruction); wells and
    poly are left out: Magic obstructs them only partly and no router reads them."""
    return [g for g in ("li", *k.metal_stack) if g in k.layers]


def pin_role(block: str, pin: str) -> tuple[str, str]:
    require(block in PIN_ROLES, "block", block, ", ".join(PIN_ROLES))
    for pat, direction, use in PIN_ROLES[block]:
        if re.fullmatch(pat, pin):
            return direction, use
    require(False, "pin", f"{block}.{pin}", "a pin named in odp.views.lef.PIN_ROLES[" + repr(block) + "]")


# ----------------------------------------------------------------------------------- the layout side
@dataclass
class LayoutPin:
    name: str
    layer: str            # generic layer name
    box: kdb.DBox


@dataclass
class LayoutView:
    cell: str
    boundary: kdb.DBox                      # prBoundary, else the cell's bounding box
    pins: dict[str, LayoutPin]
    metal: dict[str, kdb.Region]            # routing layer -> all its shapes (drawing, pin, fill), merged


def layout_view(k, gds: Path, cell: str) -> LayoutView:
    """Pins (top-level label on a layer's label purpose, inside a shape of its pin purpose), boundary
    and the flat metal of each routing layer, read from the GDS."""
    ly = kdb.Layout()
    ly.read(str(gds))
    require(ly.has_cell(cell), "cell", cell, f"a cell of {gds}")
    # LEF boxes are compared as integer nm regions (odp's kits both draw on a 1 nm database unit)
    require(abs(ly.dbu - 0.001) < 1e-12, "gds dbu", ly.dbu, "0.001 µm")
    top = ly.cell(cell)
    dbu = ly.dbu
    pins: dict[str, LayoutPin] = {}
    for gname, lay in k.layers.items():
        if not (lay.pin and lay.label) or ly.find_layer(*lay.label) is None:
            continue
        pin_li = ly.find_layer(*lay.pin)
        boxes = [s.dbbox() for s in top.shapes(pin_li).each()] if pin_li is not None else []
        for s in top.shapes(ly.find_layer(*lay.label)).each(kdb.Shapes.STexts):
            t = s.dtext
            p = kdb.DPoint(t.x, t.y)
            hit = [b for b in boxes if b.contains(p)]
            if not hit:
                raise ValueError(f"{gds}: label {t.string!r} on {gname} lies on no {gname} pin shape")
            if t.string in pins:
                raise ValueError(f"{gds}: pin {t.string!r} labelled twice")
            pins[t.string] = LayoutPin(t.string, gname, hit[0])
    metal = {}
    for gname in routing_layers(k):
        sources = [k.gds(gname, p) for p in ("drawing", "pin") if getattr(k.layers[gname], p)]
        if f"{gname}_fill" in k.layers:                  # fill is metal too: the LEF must block it
            sources.append(k.gds(f"{gname}_fill"))
        r = kdb.Region()
        for ld in sources:
            li = ly.find_layer(*ld)
            if li is not None:
                r += kdb.Region(top.begin_shapes_rec(li))
        if not r.is_empty():
            metal[gname] = r.merged()
    pb = ly.find_layer(*k.gds("prbound"))
    bnd = kdb.Region(top.begin_shapes_rec(pb)) if pb is not None else kdb.Region()
    boundary = bnd.bbox().to_dtype(dbu) if not bnd.is_empty() else top.dbbox()
    return LayoutView(cell, boundary, pins, metal)


# ----------------------------------------------------------------------------------- the LEF side
@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)        # (lef layer, DBox)


@dataclass
class LefMacro:
    name: str
    cls: str = ""
    origin: tuple = (0.0, 0.0)
    size: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)           # (lef layer, DBox)

    @property
    def box(self) -> kdb.DBox:
        """The macro's extent in the coordinates its geometry is written in (LEF: ORIGIN moves the
        lower-left corner to 0,0, so the extent is -ORIGIN .. -ORIGIN + SIZE)."""
        x0, y0 = -self.origin[0], -self.origin[1]
        return kdb.DBox(x0, y0, x0 + self.size[0], y0 + self.size[1])


def parse_lef(text: str) -> dict[str, LefMacro]:
    """Macros of a LEF file (the subset Magic writes: CLASS, ORIGIN, SIZE, PIN/DIRECTION/USE/PORT,
    OBS, LAYER, RECT). Any other geometry statement (POLYGON, PATH, VIA) is an error, not skipped."""
    tok = re.findall(r";|[^\s;]+", re.sub(r"#[^\n]*", "", text))
    macros: dict[str, LefMacro] = {}
    mac = pin = where = layer = None            # where: 'pin' | 'obs' | None (inside which geometry)
    i = 0
    while i < len(tok):
        kw = tok[i].upper()
        nxt = tok[i + 1] if i + 1 < len(tok) else ""
        if kw == "MACRO":                       # the block statements carry no ';'
            mac = macros.setdefault(nxt, LefMacro(nxt))
            i += 2
        elif kw == "PIN" and mac:
            pin = mac.pins.setdefault(nxt, LefPin(nxt))
            i += 2
        elif kw in ("PORT", "OBS") and mac:
            where, layer = ("pin" if kw == "PORT" else "obs"), None
            i += 1
        elif kw == "END":
            if mac and nxt == mac.name:
                mac, i = None, i + 2
            elif pin and nxt == pin.name:
                pin, i = None, i + 2
            elif where:                         # bare END of PORT or OBS
                where, i = None, i + 1
            else:
                i += 2                          # END LIBRARY, END <other block>
        else:
            j = tok.index(";", i) if ";" in tok[i:] else len(tok)
            st, i = tok[i:j], j + 1
            if mac is None:
                continue
            if kw == "CLASS":
                mac.cls = " ".join(st[1:])
            elif kw == "ORIGIN":
                mac.origin = (float(st[1]), float(st[2]))
            elif kw == "SIZE":
                mac.size = (float(st[1]), float(st[3]))
            elif kw == "DIRECTION" and pin and not where:
                pin.direction = st[1].upper()
            elif kw == "USE" and pin and not where:
                pin.use = st[1].upper()
            elif kw == "LAYER" and where:
                layer = st[1]
            elif kw == "RECT":
                require(where is not None and layer is not None, "LEF", " ".join(st), "RECT inside PORT/OBS after LAYER")
                v = [float(x) for x in st[1:5]]
                (pin.rects if where == "pin" else mac.obs).append((layer, kdb.DBox(*v)))
            elif kw in ("POLYGON", "PATH", "VIA"):
                raise ValueError(f"LEF geometry {kw} is not read by odp.views.lef.parse_lef: {' '.join(st)}")
    return macros


# ----------------------------------------------------------------------------------- comparison
def _region(boxes) -> kdb.Region:
    r = kdb.Region()
    for b in boxes:
        r.insert(kdb.Box(round(b.left * 1000), round(b.bottom * 1000), round(b.right * 1000), round(b.top * 1000)))
    return r.merged()


def _same(a: kdb.DBox, b: kdb.DBox) -> bool:
    return all(abs(x - y) <= TOL_UM for x, y in ((a.left, b.left), (a.bottom, b.bottom), (a.right, b.right),
                                                  (a.top, b.top)))


def compare(k, view: LayoutView, macro: LefMacro, block: str) -> list[str]:
    """Problems between a LEF macro and the layout it was written from (empty = match)."""
    names = LEF_LAYER[k.name]
    probs = []
    if macro.name != view.cell:
        probs.append(f"macro {macro.name!r} is not cell {view.cell!r}")
    if not _same(macro.box, view.boundary):
        probs.append(f"SIZE/ORIGIN {macro.box} != layout boundary {view.boundary}")
    for n in sorted(set(view.pins) - set(macro.pins)):
        probs.append(f"pin {n}: in the layout, not in the LEF")
    for n in sorted(set(macro.pins) - set(view.pins)):
        probs.append(f"pin {n}: in the LEF, not in the layout")
    for n in sorted(set(view.pins) & set(macro.pins)):
        gp, lp = view.pins[n], macro.pins[n]
        want = names[gp.layer]
        layers = {l for l, _ in lp.rects}
        if layers != {want}:
            probs.append(f"pin {n}: LEF layers {sorted(layers)}, layout pin on {want}")
            continue
        rects = [b for _, b in lp.rects]
        gbox = _region([gp.box])
        if not (gbox - _region(rects)).is_empty():
            probs.append(f"pin {n}: LEF port {rects} does not cover the layout pin box {gp.box} on {want}")
        off = _region(rects) - view.metal.get(gp.layer, kdb.Region())
        if not off.is_empty():
            probs.append(f"pin {n}: LEF port reaches off the layout's {want} ({off.bbox().to_dtype(0.001)})")
        if not any(_region([b]).interacting(gbox).count() for b in rects):
            probs.append(f"pin {n}: no LEF port rectangle touches the layout pin box {gp.box}")
        d, u = pin_role(block, n)
        if (lp.direction, lp.use) != (d, u):
            probs.append(f"pin {n}: DIRECTION {lp.direction or '-'} USE {lp.use or '-'}, expected {d} {u}")
    pin_boxes = _region([p.box for p in view.pins.values()])
    for g, metal in view.metal.items():
        lname = names[g]
        obs = _region([b for l, b in macro.obs if l == lname])
        pins = _region([b for p in macro.pins.values() for l, b in p.rects if l == lname])
        # `lef write -hide` cuts the obstruction back around each pin, which leaves a short stretch of
        # the pin's own wire bare: allowed, as it is the pin's net; any other bare metal is a hole
        # through which a router would short into the block.
        bare = (metal - obs - pins) - metal.interacting(pin_boxes)
        if not bare.is_empty():
            probs.append(f"{lname}: {bare.count()} piece(s) of layout metal neither obstruction nor pin, "
                         f"first at {bare.bbox().to_dtype(0.001)}")
        if not (obs & pins).is_empty():
            probs.append(f"{lname}: obstruction overlaps a pin at {(obs & pins).bbox().to_dtype(0.001)}")
    return probs


# ----------------------------------------------------------------------------------- writing
def _magicrc(k) -> Path:
    rc = pdk_root() / MAGICRC[k.name]
    if not rc.exists():
        raise RuntimeError(f"no Magic tech for {k.name}: {rc} is missing")
    return rc


def write_lef(k, gds: Path, cell: str, out: Path, block: str | None = None, workdir: Path | None = None) -> Path:
    """Magic `lef write -hide` of `cell` with each pin's direction and use set first; returns `out`.
    The LEF is checked for a MACRO of the cell before it replaces `out` (nothing half-written)."""
    block = block or cell
    gds, out = Path(gds).resolve(), Path(out)
    view = layout_view(k, gds, cell)
    roles = {n: pin_role(block, n) for n in view.pins}            # unknown pin -> one-line error here
    wd = Path(workdir or out.parent / "magic").resolve()
    wd.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=wd) as tmp:
        tmp = Path(tmp)
        lef = tmp / f"{cell}.lef"
        lines = [f"gds read {gds}", f"load {cell}", "select top cell"]
        for n, (d, u) in sorted(roles.items()):
            # findlabel puts the box on the label; select the label there and set its port attributes
            lines += [f"findlabel {n}", "select clear", "select area labels",
                      f"port class {MAGIC_CLASS[d]}", f"port use {u.lower()}",
                      f'puts "ODPPORT [port name] [port class] [port use]"']
        lines += [f"property LEFclass BLOCK", f"lef write {lef} -hide", "quit -noprompt"]
        (tmp / "lef.tcl").write_text("\n".join(lines) + "\n")
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(_magicrc(k)), str(tmp / "lef.tcl")],
                           cwd=tmp, capture_output=True, text=True, timeout=300)
        log = p.stdout + p.stderr
        (wd / f"{cell}.log").write_text(log)
        got = dict((m[0], m[1:]) for m in re.findall(r"^ODPPORT (\S+) (\S+) (\S+)", log, re.M))
        for n, (d, u) in roles.items():
            if got.get(n) != (MAGIC_CLASS[d], u.lower()):
                raise RuntimeError(f"Magic did not set port {n} to {d} {u} (saw {got.get(n)}); see {wd / (cell + '.log')}")
        if not lef.exists() or cell not in parse_lef(lef.read_text()):
            raise RuntimeError(f"Magic wrote no LEF macro {cell}; see {wd / (cell + '.log')}")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(lef.read_text())
    return out


def block_gds(kit_name: str, block: str, build: Path = Path("build")) -> Path:
    return Path(build) / kit_name / block / f"{block}.gds"


def main(argv=None) -> int:
    import odp
    ap = ArgumentParser(prog="odp.views.lef", description="LEF of the signed-off blocks (Magic), checked")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--block", action="append", choices=BLOCKS)
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default=None, help="default views/<kit>")
    a = ap.parse_args(argv)
    k = odp.kit(a.kit)
    out = Path(a.out or f"views/{k.name}")
    bad = 0
    for b in a.block or BLOCKS:
        gds = block_gds(k.name, b, Path(a.build))
        require(gds.exists(), "gds", str(gds), f"a built block (make {'adder4' if b == 'adder4' else 'pcgen-layout'} KIT={k.name})")
        lef = write_lef(k, gds, b, out / f"{b}.lef", workdir=Path(a.build) / k.name / "views" / "magic")
        m = parse_lef(lef.read_text())[b]
        probs = compare(k, layout_view(k, gds, b), m, b)
        print(f"[views {k.name}] {lef}: {len(m.pins)} pins, SIZE {m.size[0]:.3f} x {m.size[1]:.3f} um, "
              f"{len(m.obs)} OBS rects; {'matches the layout' if not probs else 'MISMATCH'}")
        for p in probs:
            print("   ", p)
        bad += bool(probs)
    return 1 if bad else 0


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.views.lef"))
