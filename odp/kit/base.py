"""The kit object: everything process-specific that the rest of odp may ask for.

Nothing below this layer names a GDS layer number or a rule value: generators ask
`k.layer('met1')` and `k.rule('met1.space')`, and every rule carries the kit's own rule id
so that a DRC report line maps straight back to the rule a generator used.
"""
from __future__ import annotations

import math
import os
from pathlib import Path
from dataclasses import dataclass, field
from typing import Callable

import klayout.db as kdb

from odp.errors import OdpInputError


def pdk_root() -> Path:
    """The folder that holds the process kits ($PDK_ROOT); no default: an unset variable is an input error."""
    v = os.environ.get("PDK_ROOT", "").strip()
    if not v:
        raise OdpInputError("PDK_ROOT", "unset", "the folder that holds sky130A and ihp-sg13g2 (environment variable)")
    return Path(v)


def kit_root(folder: str) -> Path:
    """$PDK_ROOT/<folder> (one kit's tree), which must exist: a wrong $PDK_ROOT is an input error naming it."""
    root = pdk_root()
    p = root / folder
    if not p.is_dir():
        raise OdpInputError("PDK_ROOT", str(root), f"the folder that holds sky130A and ihp-sg13g2 (no {folder} in it)")
    return p


@dataclass(frozen=True)
class Layer:
    """A generic layer: drawing (layer, datatype), and optional pin and label purposes."""
    drawing: tuple[int, int]
    pin: tuple[int, int] | None = None
    label: tuple[int, int] | None = None


@dataclass(frozen=True)
class Rule:
    """One design-rule value in µm (or µm² for areas), with the kit's rule id and where it is written."""
    rule_id: str
    value: float
    source: str = ""


@dataclass(frozen=True)
class CurrentDensity:
    """Electromigration limit of one metal or via layer.

    For metals: mA per µm of width; for vias: mA per cut. `source` names the kit document.
    """
    rms_ma: float
    peak_ma: float
    per: str  # 'um' (width) or 'cut'
    source: str


@dataclass
class Kit:
    name: str
    aliases: tuple[str, ...]
    grid_um: float
    layers: dict[str, Layer]
    rules: dict[str, Rule]
    device_models: dict[str, str]          # generic 'nmos', 'pmos', 'mim' -> kit model name
    corners: dict[str, list[str]]          # corner name -> SPICE lines that load the models
    mismatch_corners: dict[str, list[str]]
    supply_v: tuple[float, float, float]   # min, nominal, max core supply (V)
    temp_c: tuple[float, float, float]     # min, nominal, max (°C)
    current_density: dict[str, CurrentDensity]
    metal_stack: tuple[str, ...]           # routing metals bottom-up, e.g. ('met1','met2',...)
    via_between: dict[tuple[str, str], str]  # (lower, upper) metal -> cut layer name
    extra: dict = field(default_factory=dict)  # kit-specific facts with a comment at their source

    # --- layers -------------------------------------------------------------------------
    def gds(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        try:
            lay = self.layers[name]
        except KeyError:
            raise KeyError(f"kit {self.name} has no generic layer {name!r}; known: {', '.join(sorted(self.layers))}")
        ld = getattr(lay, purpose)
        if ld is None:
            raise KeyError(f"kit {self.name}: layer {name!r} has no {purpose} purpose")
        return ld

    def layer(self, layout: kdb.Layout, name: str, purpose: str = "drawing") -> int:
        """Layer index of a generic layer in `layout` (created on first use)."""
        l, d = self.gds(name, purpose)
        return layout.layer(l, d)

    # --- rules ----------------------------------------------------------------------------
    def rule(self, name: str) -> float:
        try:
            return self.rules[name].value
        except KeyError:
            raise KeyError(f"kit {self.name} has no rule {name!r}")

    def rule_id(self, name: str) -> str:
        return self.rules[name].rule_id

    # --- grid -----------------------------------------------------------------------------
    @property
    def dbu(self) -> float:
        return 0.001

    def snap(self, x_um: float) -> float:
        """Nearest grid point."""
        g = self.grid_um
        return round(round(x_um / g) * g, 6)

    def snap_up(self, x_um: float) -> float:
        g = self.grid_um
        return round(math.ceil(x_um / g - 1e-9) * g, 6)

    def new_layout(self) -> kdb.Layout:
        ly = kdb.Layout()
        ly.dbu = self.dbu
        return ly

    # --- devices and sign-off (bound by the kit module) -----------------------------------
    # Each kit module sets these to its own functions; see odp/devices and odp/signoff.
    devices: object = None   # module with mos(), mim(), tap_ring(), via_stack(), ...
    signoff: object = None   # module with drc(), lvs(), pex()

    def model(self, generic: str) -> str:
        return self.device_models[generic]

    def check_corner(self, corner: str) -> None:
        if corner not in self.corners:
            raise OdpInputError("corner", corner, ", ".join(self.corners))


_REGISTRY: dict[str, Callable[[], Kit]] = {}


def register(name: str, factory: Callable[[], Kit], aliases: tuple[str, ...] = ()) -> None:
    for n in (name, *aliases):
        _REGISTRY[n] = factory


_CACHE: dict[str, Kit] = {}


def kit(name: str) -> Kit:
    """The kit object for 'sky130' or 'ihp-sg13g2' (alias 'sg13g2')."""
    if name not in _REGISTRY:
        raise OdpInputError("kit", name, "sky130, ihp-sg13g2 (alias sg13g2)")
    k = _CACHE.get(name)
    if k is None:
        k = _REGISTRY[name]()
        for n in (k.name, *k.aliases):
            _CACHE[n] = k
    return k
