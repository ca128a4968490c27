"""What every generator returns: a layout cell, its named electrical ports, and the SPICE it must match.

A `Device` (or a primitive built from devices) carries its schematic as subcircuit body lines with
`{net}` placeholders, so layout and LVS reference come from the same parameters and cannot drift.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb


@dataclass
class Port:
    """An electrical port: a net name, a generic layer (e.g. 'met1') and a box in µm (cell coordinates)."""
    net: str
    layer: str
    box: kdb.DBox

    def moved(self, dx: float, dy: float) -> "Port":
        return Port(self.net, self.layer, self.box.moved(dx, dy))


@dataclass
class Device:
    """A drawn cell with ports and schematic.

    cell:      the klayout cell (lives in `cell.layout()`).
    ports:     terminal name -> list of Port (a terminal may be reachable at several places).
    spice:     device lines, with terminals written as `{d}`, `{g}`, `{s}`, `{b}`, ... placeholders
               (one line per extracted device, W/L in the kit's own LVS units).
    params:    the parameters it was drawn from.
    """
    cell: kdb.Cell
    ports: dict[str, list[Port]]
    spice: list[str]
    params: dict = field(default_factory=dict)

    def __post_init__(self):
        # klayout cells do not own their layout: hold it, or it is freed when the generator returns
        self.layout = self.cell.layout()

    def port(self, terminal: str, index: int = 0) -> Port:
        return self.ports[terminal][index]

    def spice_lines(self, nets: dict[str, str], prefix: str = "") -> list[str]:
        """Schematic lines with the terminals bound to `nets`; instance names prefixed to stay unique."""
        out = []
        for line in self.spice:
            name, rest = line.split(" ", 1)
            out.append(f"{name[0]}{prefix}{name[1:]} " + rest.format(**nets))
        return out


def subckt(name: str, pins: list[str], body: list[str]) -> str:
    """A SPICE subcircuit text."""
    return "\n".join([f".subckt {name} {' '.join(pins)}", *body, f".ends {name}", ""])


def scale_params(line: str, factors: dict[str, float]) -> str:
    """A SPICE device line with each `name=value` parameter named in `factors` multiplied by its factor."""
    def one(tok: str) -> str:
        name, _, val = tok.partition("=")
        return f"{name}={float(val) * factors[name]:.6g}" if name in factors else tok
    return " ".join(one(t) for t in line.split())
