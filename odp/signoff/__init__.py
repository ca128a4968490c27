"""Sign-off of a generated circuit on its kit: DRC on the full deck(s), LVS with pins and sizes, extraction."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from odp.kit.base import Kit
from odp.signoff.result import DrcResult, LvsResult, table


@dataclass
class SignoffResult:
    drc: list[DrcResult]
    lvs: LvsResult | None      # None: nothing to compare (a lone guard ring has no devices)

    @property
    def clean(self) -> bool:
        # no deck run is no check: never clean
        return bool(self.drc) and all(d.clean for d in self.drc) and (self.lvs is None or self.lvs.match)

    def table(self) -> str:
        rows = []
        for d in self.drc:
            detail = ", ".join(f"{r}: {n}" for r, n in sorted(d.errors_by_rule.items())) or "0 errors"
            rows.append((f"DRC {d.deck}", "clean" if d.clean else f"{d.total} errors", f"{detail} ({d.seconds:.1f} s)"))
        lv = self.lvs
        if lv is None:
            rows.append(("LVS", "skipped", "no devices in the cell: nothing to compare"))
            return table(rows)
        order = {True: "in order", False: "OUT OF ORDER", None: "order not checked"}[lv.ports_in_order]
        rows.append((f"LVS {lv.tool}", "match" if lv.match else "MISMATCH",
                     f"pins {'ok' if lv.pins_ok else 'BAD'} ({order}), property errors {lv.property_errors} "
                     f"({lv.seconds:.1f} s)"
                     + ("; " + "; ".join(lv.messages[:3]) if lv.messages and not lv.match else "")))
        return table(rows)


def check(k: Kit, gds: Path, spice: Path, cell: str, outdir: Path, lvs: bool = True,
          density: bool = False, pins: list[str] | None = None) -> SignoffResult:
    """DRC (every deck, antenna; density too on a finished block with its boundary: density=True) and LVS;
    `pins`: the circuit's own pin table, whose order LVS then holds the `.subckt` line to."""
    # absolute paths: the kit tools run in their own working folders
    outdir, gds, spice = Path(outdir).resolve(), Path(gds).resolve(), Path(spice).resolve()
    return SignoffResult(k.signoff.drc(gds, cell, outdir / "drc", density=density),
                         k.signoff.lvs(gds, cell, spice, outdir / "lvs", pins=pins) if lvs else None)
