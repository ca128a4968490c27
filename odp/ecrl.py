"""Public ECRL gate API.

    import odp
    k = odp.kit('sky130')
    g = odp.ecrl.gate(k, 'xor', size={'wn_um': 0.84, 'wp_um': 0.84})
    gds, spice = g.write('build/sky130/ecrl/xor')      # layout + LVS reference from the same parameters
    g.sim_spice(k)                                      # the ngspice subcircuit (kit model instances)

Gates: buf, and, nand, xor, mux, carry, sum (all dual-rail in and out; odp.cells.ecrl has the networks,
odp.cells.tile the cell architecture, odp.bench.ecrl_bench the truth-table bench).
"""
from __future__ import annotations

from odp.cells.ecrl import DEFAULT_SIZE, GATES, NAMES, Gate, Size, topology  # noqa: F401
from odp.cells.ecrl import draw as _draw


def gate(k, name: str, size=None, cell_name: str | None = None, tile_sizes=()) -> Gate:
    """Gate `name` drawn on kit `k` at `size` (None = the kit's default, a Size, a dict or (wn_um, wp_um)).
    tile_sizes: sizes of the other gates of the same block (one tile height, rails at the same y)."""
    topology(name)                     # unknown name -> OdpInputError listing the gates, before any drawing
    return _draw(k, name, size, cell_name=cell_name, tile_sizes=tile_sizes)
