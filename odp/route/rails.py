"""Rail sizing from current: the rms current a power-clock or ground rail must carry -> width and via array.

The current of a power clock: it swings 0..V as V/2·(1 - cos ωt) into the capacitance C it charges, so
i(t) = C·dv/dt has amplitude C·(V/2)·ω = π·f·C·V and an rms value I_rms = π·f·C·V/√2. The ground rail returns the same current. The metal limit is the kit's rms figure
(`k.current_density[metal].rms_ma`, mA per µm of width) and the via limit its per-cut figure.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from odp.errors import OdpInputError
from odp.kit.base import Kit


@dataclass(frozen=True)
class Rail:
    """What a rail carries: either `i_rms_ma` given, or C (F), peak V and f (Hz) of the sine that drives it.
    `min_cuts`: a floor on the cuts per via where the rail's series resistance, not electromigration, rules."""
    i_rms_ma: float | None = None
    c_f: float | None = None
    v_peak: float | None = None
    f_hz: float | None = None
    min_cuts: int = 1       # cuts per via at least (a resistance budget, not the current, may set it)

    def current_ma(self) -> tuple[float, str]:
        if self.i_rms_ma is not None:
            if not self.i_rms_ma > 0:
                raise OdpInputError("i_rms_ma", self.i_rms_ma, "> 0 mA")
            return self.i_rms_ma, "given figure"
        for p in ("c_f", "v_peak", "f_hz"):
            v = getattr(self, p)
            if v is None or not v > 0:
                raise OdpInputError(p, v, "> 0 (or give i_rms_ma)")
        i = math.pi * self.f_hz * self.c_f * self.v_peak / math.sqrt(2) * 1e3
        return i, (f"pi*f*C*V/sqrt2 with C={self.c_f * 1e15:.1f} fF, V={self.v_peak} V peak, "
                   f"f={self.f_hz / 1e6:g} MHz")


@dataclass(frozen=True)
class RailSize:
    net: str
    metal: str
    i_rms_ma: float
    how: str
    width_um: float
    width_rule: str         # which figure set the width
    cut_counts: dict        # cut layer -> cuts needed per via
    text: str


def cuts_side(k: Kit, cut: str, n: int) -> float:
    """Side of the square metal landing that holds n cuts of `cut` (m x m array) with enclosure."""
    from odp.route.layers import pad
    m = max(1, math.ceil(math.sqrt(n)))
    sp = k.rule(f"{cut}.space_array") if f"{cut}.space_array" in k.rules and m >= 4 else k.rule(f"{cut}.space")
    return pad(k, cut) + (m - 1) * (k.rule(f"{cut}.size") + sp)


def size_rail(k: Kit, net: str, metal: str, rail: Rail, min_width: float, cuts=()) -> RailSize:
    """Width of `net` on `metal` for its rms current, and the cuts each via of `cuts` needs."""
    from odp.route.layers import even
    i, how = rail.current_ma()
    cd = k.current_density.get(metal)
    if cd is None or cd.per != "um":
        raise KeyError(f"kit {k.name} has no per-µm current density for {metal}")
    need = i / cd.rms_ma
    counts = {}
    side = 0.0
    for c in cuts:
        cc = k.current_density[c]
        counts[c] = max(rail.min_cuts, math.ceil(i / cc.rms_ma - 1e-12))
        side = max(side, cuts_side(k, c, counts[c]))
    w = even(k, max(min_width, need, side))
    rule = ("current" if need >= max(min_width, side) else "via array" if side > min_width else "minimum wire")
    text = (f"rail {net} on {metal}: I_rms = {i:.4g} mA ({how}); width {w:.3f} um (set by {rule}; "
            f"{need:.4g} um needed at {cd.rms_ma} mA/um rms, {cd.source})"
            + "".join(f"; {c}: {n} cut(s) per via at {k.current_density[c].rms_ma} mA/cut" for c, n in counts.items()))
    return RailSize(net, metal, i, how, w, rule, counts, text)
