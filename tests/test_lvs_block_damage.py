"""LVS alone fails a damaged copy of each finished block (adder4, pcgen), on both kits (issue 32).

Each damage is a patch this test applies to a COPY of the block's generated schematic netlist; the copy's first
lines say that it is a deliberate test bug. The layout is the block as generated, untouched. Fixed list, no
randomness:

  size  one device's W or L moved just past the setup's tolerance (spec/spec.json "gates"."lvs_size_tolerance":
        Netgen's 1 % on sky130, KLayout's exact comparison on SG13G2), and the same device just inside it,
        which must pass: the tolerance x (1 +- MARGIN), relative to the mean of the two sizes as the tools
        measure it (tests/test_gates_boundary.py straddles it on a lone device the same way);
  swap  two ports exchanged in the block's `.subckt` line (adder4: A0/S0 and PC1/VSS; pcgen: pc1/tb1 and
        vdd/vss). Both tools pair the top cell's pins by name and pass such a copy; the LVS verdict holds the
        line against the block's own pin table (odp.blocks.adder4.pin_table, odp.blocks.pcgen.pin_table);
  garbled input: the netlist absent or cut short, the tool's report cut short: an exception or a failed
        verdict that says why, never a pass.

Each LVS run prints its verdict and first messages (pytest -s shows them).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

import odp
from odp import spec
from odp.blocks import adder4 as A
from odp.blocks import pcgen as pg
from odp.blocks import pcgen_layout as pl

KITS = ["sky130", "ihp-sg13g2"]
BUILD = Path(__file__).resolve().parents[1] / "build"
MARGIN = 0.02          # "just" past / inside a tolerance: the tolerance x (1 +- 2 %), as test_gates_boundary
BUG = "* DELIBERATE TEST BUG (tests/test_lvs_block_damage.py): {what}\n* not a design: a damaged copy that LVS must fail\n"


def tolerance(kit: str, param: str) -> float:
    return float(spec.load_spec()["gates"]["lvs_size_tolerance"][kit][param])


def rel_offset(a: float, r: float, sign: int) -> float:
    """b with 2|a - b| / (a + b) == r, above a (sign +1) or below it (sign -1)."""
    return a * (2 + r) / (2 - r) if sign > 0 else a * (2 - r) / (2 + r)


@pytest.fixture(scope="module", params=KITS)
def built(request):
    """Both blocks of one kit, generated once per module: {block: (kit, gds, spice, pin table, folder)}."""
    k = odp.kit(request.param)
    out = BUILD / k.name / "tests" / "lvs_damage"
    r = A.adder4(k, log=lambda *a: None)
    ga, sa = r.write(out / "adder4")
    b = pl.layout(k, pl.small_design(k.name))
    gp, sp = b.write(out / "pcgen")
    return {"adder4": (k, ga, sa, A.pin_table(), out / "adder4"),
            "pcgen": (k, gp, sp, pg.pin_table(b.design), out / "pcgen")}


# ---------------------------------------------------------------------------------------------- patches
def _body(lines: list[str], cell: str) -> range:
    """Line numbers of the device lines of `.subckt cell` (between its head and its .ends)."""
    head = next(i for i, ln in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", ln, re.I))
    end = next(i for i in range(head, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I))
    return range(head + 1, end)


def resize(text: str, cell: str, index: int, param: str, factor) -> tuple[str, str, float, float]:
    """The `index`-th device line of `.subckt cell` with its `param=` value v replaced by factor(v); returns
    (text, device name, old, new). The value keeps its unit suffix (SG13G2 writes w=1u)."""
    lines = text.splitlines()
    devs = [i for i in _body(lines, cell) if lines[i].strip() and lines[i].lstrip()[0] in "XxMm"]
    i = devs[index]
    m = re.search(rf"(\s{param}=)([0-9.eE+-]+)([a-zA-Z]*)", lines[i], re.I)
    assert m, f"no {param}= on {lines[i]!r}"
    old = float(m.group(2))
    new = factor(old)
    lines[i] = lines[i][:m.start()] + f"{m.group(1)}{new:.12g}{m.group(3)}" + lines[i][m.end():]
    return "\n".join(lines) + "\n", lines[i].split()[0], old, new


def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """`.subckt cell` with ports a and b exchanged (the rest of the netlist as it was)."""
    lines = text.splitlines()
    i = next(i for i, ln in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", ln, re.I))
    f = lines[i].split()
    ia, ib = f.index(a), f.index(b)
    f[ia], f[ib] = f[ib], f[ia]
    lines[i] = " ".join(f)
    return "\n".join(lines) + "\n"


def damaged_copy(folder: Path, name: str, what: str, text: str) -> Path:
    p = folder / f"damage_{name}.spice"
    p.write_text(BUG.format(what=what) + text)
    return p


def run_lvs(k, gds, cell, spice, pins, folder, name):
    lv = k.signoff.lvs(gds, cell, spice, folder / f"lvs_{name}", pins=pins)
    print(f"\n[{k.name} {cell} {name}] match={lv.match} pins_ok={lv.pins_ok} property_errors={lv.property_errors} "
          f"ports_in_order={lv.ports_in_order} ({lv.seconds:.1f} s)")
    for m in lv.messages[:4]:
        print(f"    {m}")
    return lv


# ------------------------------------------------------------------------------------------------ sizes
@dataclass(frozen=True)
class Size:
    block: str
    cell: str          # the subcircuit holding the device
    index: int         # its device line (0 = first) in that subcircuit
    param: str         # 'w' or 'l'
    sign: int          # schematic larger (+1) or smaller (-1) than drawn


# adder4: the first NMOS of the carry gate (a series device, not merged with any other); pcgen: the 2N partner
# switch XC1 (one finger). Neither is in parallel with a device of its class, so the tools compare its own size.
SIZES = [Size("adder4", "ecrl_carry", 0, "w", +1), Size("pcgen", "pcgen", 1, "l", -1)]
SIZE_CASES = [(s, past) for s in SIZES for past in (True, False)]


@pytest.mark.parametrize("case,past", SIZE_CASES,
                         ids=[f"{s.block}-{s.param}-{'just_past_fails' if p else 'just_inside_passes'}"
                              for s, p in SIZE_CASES])
def test_size_damage(built, case, past):
    k, gds, sp, pins, folder = built[case.block]
    tol = tolerance(k.name, case.param)
    r = tol * (1 + MARGIN) if past else tol * (1 - MARGIN)
    text, dev, old, new = resize(sp.read_text(), case.cell, case.index, case.param,
                                 lambda v: rel_offset(v, r, case.sign))
    name = f"{case.param}_{'past' if past else 'inside'}"
    bad = damaged_copy(folder, name, f"{case.cell} device {dev}: {case.param} {old:g} -> {new:.12g} "
                       f"({'past' if past else 'inside'} the {tol:g} tolerance)", text)
    lv = run_lvs(k, gds, case.block, bad, pins, folder, name)
    if not past:
        assert lv.match and lv.property_errors == 0 and lv.ports_in_order, \
            f"{dev} {case.param} {old} vs {new} (within {tol}) refused: {lv.messages[:6]}"
        return
    assert not lv.match and lv.property_errors >= 1, f"{dev} {case.param} {old} vs {new} (past {tol}) passed"
    # the report names the device and both sizes (layout, schematic), told apart at 1/100 of the tolerance
    inst = dev[1:]                          # XN1M1 / MN11 in the netlist: N1M1 (Netgen), N11 (KLayout)
    named = [m for m in lv.messages if "size mismatch" in m and re.search(rf"[\s:]{re.escape(inst)}\b", m)]
    assert named, f"no size message naming {inst}: {lv.messages[:8]}"
    lay, sch = sizes_in(named[0], case.param)
    assert lay == pytest.approx(old, rel=tol / 100) and sch == pytest.approx(new, rel=tol / 100), \
        f"{named[0]!r}: expected layout {old}, schematic {new}"


def sizes_in(msg: str, param: str) -> tuple[float, float]:
    """(layout, schematic) value of `param` in a size message: '<p> layout a vs schematic b' (sky130) or
    'layout W=a L=.. vs schematic W=b L=..' (SG13G2)."""
    m = re.search(rf"\b{param} layout (\S+) vs schematic (\S+)", msg, re.I)
    if m:
        return float(m.group(1)), float(m.group(2))
    lay, sch = msg.rsplit(" vs schematic ", 1)
    a = re.search(rf"\b{param}=(\S+)", lay.rsplit("layout ", 1)[-1], re.I)
    b = re.search(rf"\b{param}=(\S+)", sch, re.I)
    assert a and b, msg
    return float(a.group(1)), float(b.group(1))


# ------------------------------------------------------------------------------------------------ swaps
SWAPS = [("adder4", "A0", "S0"), ("adder4", "PC1", "VSS"), ("pcgen", "pc1", "tb1"), ("pcgen", "vdd", "vss")]


@pytest.mark.parametrize("block,a,b", SWAPS, ids=[f"{x}-{a}-{b}" for x, a, b in SWAPS])
def test_port_swap_fails(built, block, a, b):
    k, gds, sp, pins, folder = built[block]
    assert a in pins and b in pins
    name = f"swap_{a}_{b}"
    bad = damaged_copy(folder, name, f".subckt {block}: ports {a} and {b} exchanged", swap_ports(sp.read_text(), block, a, b))
    lv = run_lvs(k, gds, block, bad, pins, folder, name)
    assert not lv.match and lv.ports_in_order is False, f"{a}/{b} swapped in .subckt {block} passed LVS"
    ia, ib = pins.index(a) + 1, pins.index(b) + 1
    for pos, got, want in ((ia, b, a), (ib, a, b)):
        assert any(f"port {pos} is {got}, the pin table has {want}" in m for m in lv.messages), lv.messages[:6]
    # the tools themselves see nothing (pins by name): the port order is what fails it
    assert lv.pins_ok and lv.property_errors == 0, lv.messages[:6]


# ------------------------------------------------------------------------------------------ garbled input
@pytest.mark.parametrize("block", ["adder4", "pcgen"])
def test_absent_or_truncated_netlist_fails_loudly(built, block):
    k, gds, sp, pins, folder = built[block]
    with pytest.raises(FileNotFoundError, match="no schematic netlist"):
        k.signoff.lvs(gds, block, folder / "absent.spice", folder / "lvs_absent", pins=pins)
    lines = sp.read_text().splitlines()
    head = next(i for i, ln in enumerate(lines) if ln.lower().startswith(f".subckt {block} "))
    cut = damaged_copy(folder, "truncated", f"netlist cut inside .subckt {block} (no .ends)",
                       "\n".join(lines[:head + 3]) + "\n")
    with pytest.raises(RuntimeError, match="not closed by .ends"):
        k.signoff.lvs(gds, block, cut, folder / "lvs_truncated", pins=pins)
    gone = damaged_copy(folder, "no_top", f"netlist without .subckt {block}", "\n".join(lines[:head]) + "\n")
    with pytest.raises(RuntimeError, match=f"0 definitions of .subckt {block}"):
        k.signoff.lvs(gds, block, gone, folder / "lvs_no_top", pins=pins)


def test_truncated_or_absent_report_fails(built):
    """The tool's report of a passing run, cut in half, read as the sign-off reads it: never a pass."""
    k, gds, sp, pins, folder = built["pcgen"]
    lv = k.signoff.lvs(gds, "pcgen", sp, folder / "lvs_whole", pins=pins)
    assert lv.match and lv.ports_in_order, lv.messages[:6]
    data = Path(lv.report).read_bytes()
    half = folder / f"half{Path(lv.report).suffix}"
    half.write_bytes(data[:len(data) // 2])
    if k.name == "sky130":
        from odp.signoff.sky130 import parse_netgen
        match, _, _, msgs = parse_netgen(half.read_text())
        assert not match and any("no 'Final result'" in m for m in msgs), msgs[:4]
        match, _, _, msgs = parse_netgen("")
        assert not match
    else:
        from odp.signoff.sg13g2 import read_lvsdb
        with pytest.raises(Exception):
            read_lvsdb(half)
        with pytest.raises(FileNotFoundError):
            read_lvsdb(folder / "absent.lvsdb")
