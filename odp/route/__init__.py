"""odp's own router: `odp.route(k, cells, nets, layers=('M1','M2','M3'))`.

    from odp.route import Place, Rail, route
    r = route(k, [Place(g1, 0, 0, 'u1'), Place(g2, 20, 0, 'u2')],
              {'x': [('u1', 'out'), ('u2', 'a')], 'xb': [('u1', 'outb'), ('u2', 'ab')]},
              pins={'x': Port('x', 'met3', box)}, rails={'pc1': Rail(c_f=.., v_peak=.., f_hz=..)})
    gds, spice = r.write('build/sky130/x')        # layout + hierarchical LVS reference

Modules (one concept each): layers (user names, wire widths, pitch), shapes (what is there and whose),
maze (grid, blockage, A*), vias (cut arrays as boxes), rails (width and cuts from current), router (the
flow), check (our own read-back checks of the drawn result: open/short, rail current).
An unroutable net raises `Unroutable` naming the net and the shape that blocks it.
"""
from __future__ import annotations

import time

from odp.route.check import RailPiece, connectivity, rail_capacity, rail_width_problems
from odp.route.maze import Unroutable
from odp.route.rails import Rail, RailSize, size_rail
from odp.route.router import Place, Routed, Router

__all__ = ["route", "Place", "Rail", "RailSize", "Routed", "Unroutable", "size_rail", "connectivity", "RailPiece",
           "rail_capacity", "rail_width_problems"]


def route(k, cells, nets: dict, layers=("M1", "M2", "M3"), *, pins: dict | None = None,
          rails: dict | None = None, name: str = "routed", log=print, verify: bool = True,
          tries: int = 6) -> Routed:
    """Place `cells` (Place, or (circuit, (x, y)) pairs) and route `nets` on `layers`.

    nets: net -> terminals, each (instance name or index, port name) or an odp Port (free metal drawn here).
    pins: net -> Port, block pins (drawn, labelled, and terminals of their net).
    rails: net -> Rail (current it carries): its wires are sized from the kit's current-density table.
    verify: read the result back and raise if any net is open, two nets are shorted, or a rail as drawn carries
    less than its current.
    tries: attempts of rip-up and retry (a net that failed is routed first on the next attempt).
    """
    t0 = time.perf_counter()
    first: list = []
    for attempt in range(tries):
        # rip up and retry: a net that could not be routed goes first next time (the others make room)
        r = Router(k, cells, nets, layers, pins, rails, name, log if attempt == 0 else (lambda *a: None))
        try:
            r.run(first)
            break
        except Unroutable as e:
            if attempt == tries - 1 or e.net in first[:1]:
                raise
            log(f"route {name}: {e}; retrying with {e.net!r} first")
            first = [e.net] + [n for n in first if n != e.net]
    body = []
    for p in r.places:
        c = p.circuit
        body.append(f"X{p.name} " + " ".join(r.net_of(p.name, pin) for pin in c.pins) + f" {c.cell.name}")
    subs, seen = [], set()
    for p in r.places:
        if p.circuit.cell.name not in seen:
            seen.add(p.circuit.cell.name)
            subs.append(p.circuit.lvs_spice() if hasattr(p.circuit, "lvs_spice") else p.circuit.spice())
    from odp.devices.base import Port
    out = Routed(r.top, r.ly, list(r.pins), body, subs, r.rail_sizes, r.wires,
                 {n: [Port(n, t.layer, t.box)] for n, t in r.pins.items()})
    if verify:
        terms = {n: [(lay, _dbox(b, k.dbu)) for lay, b, _ in ts] for n, ts in r.terms.items() if ts}
        for n, ts in r.all_ports.items():       # unused ports too: a wire must not short onto them
            terms.setdefault(n, []).extend((lay, _dbox(b, k.dbu)) for lay, b, _ in ts)
        bad = connectivity(k, r.top, terms)
        if bad:
            raise RuntimeError(f"route {name}: connectivity check failed: " + "; ".join(bad[:5]))
        # the rails as drawn (narrowest metal, fewest-cut via) against the current they were sized for
        weak = rail_width_problems(k, out)
        if weak:
            raise RuntimeError(f"route {name}: rail current check failed: " + "; ".join(weak[:5]))
    out.seconds = time.perf_counter() - t0
    return out


def _dbox(b, dbu):
    import klayout.db as kdb
    return kdb.DBox(b[0] * dbu, b[1] * dbu, b[2] * dbu, b[3] * dbu)


def pin_port(k, net: str, layer: str, x_um: float, y_um: float, length_um: float = 0.0):
    """A block pin: a square wire end of the layer's routing width centred at (x, y) (stretched to
    `length_um` along y when given), on a routing layer ('M3' or 'met3')."""
    import klayout.db as kdb

    from odp.devices.base import Port
    from odp.route.layers import generic, route_layers
    m = generic(k, layer)
    ls, _ = route_layers(k, [m])
    w = ls[0].width
    from odp.route.layers import even
    h = even(k, max(w, length_um, k.rule(f"{m}.area") / w + k.grid_um))   # the pin alone meets min area
    x, y = k.snap(x_um), k.snap(y_um)
    return Port(net, m, kdb.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
