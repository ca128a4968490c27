"""Sign-off of a finished tile (a routed block): the kit's complete DRC with the density rules
(`k.signoff.drc(density=True)`: antenna included on both kits), LVS against the hierarchical schematic (pins,
sizes and the port order of its `.subckt` line against the block's pin table), R+C extraction — each timed. Density is checked on finished blocks, not per cell: the density rules only mean
something on a finished tile with its boundary (prBoundary).
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from odp.signoff.result import DrcResult, LvsResult, PexResult


@dataclass
class TileSignoff:
    drc: list[DrcResult]
    lvs: LvsResult
    pex: PexResult | None
    seconds: dict = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        return self.verdict(need_pex=True)

    def verdict(self, need_pex: bool) -> bool:
        """Every DRC deck ran and is clean, LVS matches with the port order, and (need_pex) an R+C extraction with
        both R and C; a run asked not to extract is judged on DRC and LVS alone."""
        pex_ok = self.pex is not None and self.pex.n_res > 0 and self.pex.n_cap > 0
        return (bool(self.drc) and all(d.clean for d in self.drc) and self.lvs.match
                and self.lvs.ports_in_order is True and (pex_ok or not need_pex))


def signoff(k, gds: Path, spice: Path, cell: str, outdir: Path, *, pins: list[str], pex: bool = True) -> TileSignoff:
    """`pins`: the block's own pin table (e.g. odp.blocks.adder4.pin_table()); LVS fails unless the schematic's
    `.subckt` line lists the ports in that order (a parent instantiates the block by position)."""
    outdir = Path(outdir).resolve()
    gds, spice = Path(gds).resolve(), Path(spice).resolve()
    sec = {}
    t = time.perf_counter()
    drc = k.signoff.drc(gds, cell, outdir / "drc", density=True)
    sec["drc"] = time.perf_counter() - t
    t = time.perf_counter()
    lvs = k.signoff.lvs(gds, cell, spice, outdir / "lvs", pins=pins)
    sec["lvs"] = time.perf_counter() - t
    px = None
    if pex:
        t = time.perf_counter()
        px = k.signoff.pex(gds, cell, outdir / "pex", spice) if k.name != "sky130" else k.signoff.pex(gds, cell, outdir / "pex")
        sec["pex"] = time.perf_counter() - t
    return TileSignoff(drc, lvs, px, sec)


def table(s: TileSignoff) -> str:
    from odp.signoff import SignoffResult
    t = SignoffResult(s.drc, s.lvs).table()
    if s.pex:
        t += f"\nPEX {s.pex.tool}: {s.pex.n_res} R, {s.pex.n_cap} C -> {s.pex.netlist} ({s.pex.seconds:.1f} s)"
    else:
        t += "\nPEX: not run"
    return t
