"""odp.views.picture: the ECRL layout pictures of docs/cells.md are what the command draws from the current cells
(each picture is drawn again here and compared byte for byte: a cell change without new pictures fails)."""
from __future__ import annotations

from pathlib import Path

import pytest

import odp
from odp.cells.ecrl import NAMES
from odp.errors import OdpInputError
from odp.views import picture

DOCS_IMG = Path(__file__).resolve().parents[1] / "docs" / "img"


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_committed_pictures_are_what_the_command_draws(kit, tmp_path):
    k = odp.kit(kit)
    stale = []
    for gate in NAMES:
        png = picture.gate_picture(k, gate, tmp_path, gds_dir=tmp_path / "gds")
        assert png.stat().st_size > 1000, png
        if png.read_bytes() != (DOCS_IMG / png.name).read_bytes():
            stale.append(png.name)
    assert not stale, f"docs/img pictures differ from the cells: {stale} (`python -m odp.views.picture --kit {kit}`)"


def test_unknown_gate_is_refused():
    with pytest.raises(OdpInputError) as e:
        picture.main(["--kit", "sky130", "--gate", "xnor", "--out", "/nonexistent"])
    assert e.value.param == "gate"
