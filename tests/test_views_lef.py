"""LEF views (issue 8): Magic's LEF of the adder tile and the generator, read back and held against the
layout (pins, pin layers and boxes, direction/use, SIZE, obstructions), the committed views/<kit>/*.lef
equal to what the current block gives, and planted mismatches that the comparison must catch.

Blocks: build/<kit>/<block>/<block>.gds when `make adder4` / `make pcgen-layout` has run, else generated
here (layout only, no sign-off) into build/<kit>/tests/views/.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import odp
from odp.errors import OdpInputError
from odp.views import built_block
from odp.views import lef as L

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = [(k, b) for k in ("sky130", "ihp-sg13g2") for b in L.BLOCKS]


def _block_gds(k, block: str) -> Path:
    return built_block(k, block, BUILD)


_made: dict = {}


def _made_lef(kn: str, b: str, tmp_path_factory):
    """(kit, block, gds, fresh LEF written by Magic), once per kit and block in this process."""
    if (kn, b) not in _made:
        k = odp.kit(kn)
        gds = _block_gds(k, b)
        _made[kn, b] = (k, b, gds, L.write_lef(k, gds, b, tmp_path_factory.mktemp(f"lef_{kn}_{b}") / f"{b}.lef"))
    return _made[kn, b]


@pytest.fixture(scope="module", params=CASES, ids=[f"{k}-{b}" for k, b in CASES])
def block(request, tmp_path_factory):
    return _made_lef(*request.param, tmp_path_factory)


def _circuit_pins(gds: Path, block: str) -> list[str]:
    """Pins of the block's schematic subcircuit (the LVS reference written beside the GDS)."""
    text = gds.with_suffix(".spice").read_text()
    m = re.search(rf"^\.subckt\s+{block}\s+(.*?)\n(?!\+)", text, re.M | re.S)
    assert m, f"no .subckt {block} in {gds.with_suffix('.spice')}"
    return [p for p in m.group(1).replace("\n+", " ").split() if "=" not in p]


def test_lef_matches_layout(block):
    k, b, gds, lef = block
    macro = L.parse_lef(lef.read_text())[b]
    view = L.layout_view(k, gds, b)
    assert L.compare(k, view, macro, b) == []
    # the pins are the circuit's pins, all on the top routing layer the block brings them out on
    assert sorted(macro.pins) == sorted(_circuit_pins(gds, b))
    assert {l for p in macro.pins.values() for l, _ in p.rects} == {L.LEF_LAYER[k.name]["met3"]}
    assert macro.cls == "BLOCK"
    # SIZE is the prBoundary (adder tile) or the bounding box (generator), to the database unit
    assert abs(macro.size[0] - view.boundary.width()) < 1e-3 and abs(macro.size[1] - view.boundary.height()) < 1e-3
    # every routing layer the block draws is obstructed
    assert {L.LEF_LAYER[k.name][g] for g in view.metal} <= {l for l, _ in macro.obs}


def test_committed_lef_is_current(block):
    """views/<kit>/<block>.lef is what `make views` gives for the current block (regenerate when it is not)."""
    k, b, gds, lef = block
    committed = ROOT / "views" / k.name / f"{b}.lef"
    assert committed.exists(), f"{committed} missing: run make views KIT={k.name}"
    assert committed.read_text() == lef.read_text(), f"{committed} is stale: run make views KIT={k.name}"


def _first_pin_rect(text: str, pin: str) -> re.Match:
    m = re.search(rf"PIN {pin}\n.*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", text, re.S)
    assert m, pin
    return m


def _planted(text: str, what: str, pin: str) -> str:
    m = _first_pin_rect(text, pin)
    if what == "moved pin":                      # the pin's port 2 µm to the right
        x0, y0, x1, y1 = (float(v) for v in m.groups())
        return text[:m.start(1)] + f"{x0 + 2:.3f} {y0:.3f} {x1 + 2:.3f} {y1:.3f}" + text[m.end(4):]
    if what == "pin on wrong layer":
        seg = m.group(0)
        return text.replace(seg, re.sub(r"LAYER (\S+) ;", "LAYER PLANTED ;", seg), 1)
    if what == "size":
        return re.sub(r"SIZE ([\d.]+) BY", lambda s: f"SIZE {float(s.group(1)) - 1:.3f} BY", text, count=1)
    if what == "dropped pin":
        return re.sub(rf"  PIN {pin}\n.*?  END {pin}\n", "", text, count=1, flags=re.S)
    if what == "hole in obstruction":            # drop every OBS rect of the pin's layer
        layer = re.search(r"LAYER (\S+) ;", m.group(0)).group(1)
        obs = text[text.index("  OBS"):]
        cut = re.sub(rf"(LAYER {layer} ;\n)(\s+RECT [^\n]*\n)+", "", obs, count=1)
        return text[:text.index("  OBS")] + cut
    if what == "direction":                      # both planted pins are inputs
        return text.replace(m.group(0), m.group(0).replace("DIRECTION INPUT", "DIRECTION OUTPUT"), 1)
    raise AssertionError(what)


def _caught(k, b, gds, bad: str, key: str) -> None:
    probs = L.compare(k, L.layout_view(k, gds, b), L.parse_lef(bad)[b], b)
    assert any(key in p for p in probs), f"planted fault not reported as {key!r}: {probs}"


def test_planted_moved_pin_is_caught(block):
    k, b, gds, lef = block
    pin = "A0" if b == "adder4" else "tb1"
    text = lef.read_text()
    bad = _planted(text, "moved pin", pin)
    assert bad != text
    _caught(k, b, gds, bad, f"pin {pin}")


@pytest.mark.parametrize("what", ["pin on wrong layer", "size", "dropped pin", "hole in obstruction", "direction"])
def test_planted_mismatch_is_caught(what, tmp_path_factory):
    """The rest of the planted set on one block (the comparison does not depend on kit or block)."""
    k, b, gds, lef = _made_lef("sky130", "adder4", tmp_path_factory)
    text = lef.read_text()
    bad = _planted(text, what, "A0")
    assert bad != text, f"planting {what} changed nothing"
    _caught(k, b, gds, bad, {"size": "SIZE", "hole in obstruction": "neither obstruction nor pin"}.get(what, "pin A0"))


def test_parser_refuses_unread_geometry():
    text = "MACRO m\n  SIZE 1 BY 1 ;\n  OBS\n    LAYER met1 ;\n    POLYGON 0 0 1 0 1 1 ;\n  END\nEND m\n"
    with pytest.raises(ValueError, match="POLYGON"):
        L.parse_lef(text)


def test_unknown_pin_is_one_line_error():
    with pytest.raises(OdpInputError, match=r"^pin: .*adder4\.X9.*allowed") as e:
        L.pin_role("adder4", "X9")
    assert "\n" not in str(e.value)
