"""Layout pictures of the ECRL gates (docs/cells.md "Pictures"): each gate drawn at the kit's default size,
written as GDS under build/<kit>/pictures and rendered by KLayout's LayoutView with the kit's own layer
properties (k.extra["layer_properties"]), every hierarchy level shown, zoomed to fit.

    python -m odp.views.picture --kit sky130 [--gate xor] [--out docs/img]    # ecrl_<kit>_<gate>.png
"""
from __future__ import annotations

import sys

from pathlib import Path

import klayout.lay as lay

import odp
from odp.cells.ecrl import NAMES
from odp.errors import ArgumentParser, OdpInputError, require

ROOT = Path(__file__).resolve().parents[2]
SIZE_PX = (700, 600)


def render(k, gds: Path, png: Path, size_px: tuple[int, int] = SIZE_PX) -> Path:
    """PNG of the top cell of `gds` in the kit's layer colours."""
    lyp = Path(k.extra["layer_properties"])
    require(lyp.is_file(), "layer_properties", str(lyp), "the kit's KLayout layer properties file")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), *size_px)
    return png


def gate_picture(k, gate: str, out: Path, gds_dir: Path | None = None) -> Path:
    """docs/img-style picture ecrl_<kit>_<gate>.png in `out`; the GDS goes to gds_dir (build/<kit>/pictures)."""
    g = odp.ecrl.gate(k, gate)
    gds, _ = g.write(Path(gds_dir or ROOT / "build" / k.name / "pictures") / gate)
    return render(k, Path(gds), Path(out) / f"ecrl_{k.name}_{gate}.png")


def main(argv=None) -> int:
    ap = ArgumentParser(description="Layout pictures of the ECRL gates (KLayout, kit layer properties).")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--gate", action="append", help=f"one of {', '.join(NAMES)} (repeatable; default: all)")
    ap.add_argument("--out", default=str(ROOT / "docs" / "img"))
    a = ap.parse_args(argv)
    k = odp.kit(a.kit)
    for gate in a.gate or NAMES:
        if gate not in NAMES:
            raise OdpInputError("gate", gate, ", ".join(NAMES))
        print(gate_picture(k, gate, Path(a.out)))
    return 0


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.views.picture"))
