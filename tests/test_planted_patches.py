"""The planted-fault machinery (tests/planted.py) itself: every patch of tests/cases/faults says first that it is a
deliberate test bug, is applied by a test, and applies to the current source; a garbled or unmarked patch is
refused; the patched copy is imported only inside its `with` block and the product's modules come back after it."""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

import pytest

import odp
import planted
from odp.cells import tile
from odp.views import verilog as V

TESTS = Path(__file__).resolve().parent
NAMES = sorted(p.stem for p in planted.PATCHES.glob("*.patch"))
GENERATED = {"views/adder4.v": V.adder_verilog}       # generated files a patch may target (patched on a fresh copy)


def test_there_are_patches():
    assert len(NAMES) >= 5, NAMES


@pytest.mark.parametrize("name", NAMES)
def test_patch_is_marked_used_and_applies(name, tmp_path):
    p = planted.patch_file(name)              # first line: '# DELIBERATE TEST BUG ...'
    users = [t.name for t in TESTS.glob("test_*.py") if t.name != Path(__file__).name and f'"{name}"' in t.read_text()]
    assert users, f"{name}.patch is applied by no test"
    files = re.findall(r"^\+\+\+ b/(\S+)", p.read_text(), re.M)
    if all(f.startswith("odp/") for f in files):
        planted.patched_tree(name, tmp_path / "src")
    else:
        assert files == ["views/adder4.v"], files
        planted.patched_text(name, files[0], GENERATED[files[0]](), tmp_path / "src")


def test_garbled_patch_is_refused(tmp_path):
    """One context line of the patch no longer as the source has it: refused, nothing half applied."""
    text = planted.patch_file("b_open_pmos_gate_riser").read_text()
    ctx = " via_stack(k, cell, kdb.DBox(b.left, t.bottom, b.right, t.top)"
    assert ctx in text
    bad = tmp_path / "garbled.patch"
    bad.write_text(text.replace(ctx, ctx.replace("t.bottom", "t.top"), 1))
    shutil.copytree(Path(tile.__file__).parent, tmp_path / "copy" / "odp" / "cells")
    before = (tmp_path / "copy" / "odp" / "cells" / "tile.py").read_text()
    with pytest.raises(AssertionError, match="does not apply"):
        planted.apply_patch(bad, tmp_path / "copy")
    assert (tmp_path / "copy" / "odp" / "cells" / "tile.py").read_text() == before


def test_unmarked_patch_is_refused(tmp_path):
    text = planted.patch_file("verilog_stuck_carry0").read_text()
    bad = tmp_path / "unmarked.patch"
    bad.write_text("\n".join(l for l in text.splitlines() if not l.startswith("#")) + "\n")
    with pytest.raises(AssertionError, match="DELIBERATE TEST BUG"):
        planted.patch_file(bad)


def test_patched_copy_stays_inside_its_block(tmp_path):
    tree = planted.patched_tree("b_open_pmos_gate_riser", tmp_path / "src")
    product = sys.modules["odp"]
    with planted.patched_odp(tree) as bug:
        from odp.cells import tile as bug_tile
        assert Path(bug.__file__).parent == tree / "odp" and bug is not product
        assert planted.MARK in Path(bug_tile.__file__).read_text()
    assert sys.modules["odp"] is product and sys.modules["odp.cells.tile"] is tile
    from odp.cells import tile as again
    assert again is tile and planted.MARK not in Path(again.__file__).read_text()
    assert odp.kit("sky130").name == "sky130"
