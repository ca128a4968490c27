"""Structured results of the sign-off wrappers. Exit codes are never trusted: every field is read from a report."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb


@dataclass
class DrcResult:
    deck: str                      # e.g. 'magic drc(full)', 'klayout sky130A_mr.drc', 'klayout run_drc.py'
    clean: bool
    errors_by_rule: dict[str, int] = field(default_factory=dict)
    report: Path | None = None
    seconds: float = 0.0

    @property
    def total(self) -> int:
        return sum(self.errors_by_rule.values())


@dataclass
class LvsResult:
    tool: str
    match: bool                    # the tool's unique match, pins by name, no size error, and the port order
    pins_ok: bool = True
    property_errors: int = 0       # device size mismatches
    messages: list[str] = field(default_factory=list)
    report: Path | None = None
    seconds: float = 0.0
    # the `.subckt` line's port order against the circuit's own pin table (check_port_order); None: no pin
    # table was given (a test netlist checked by names only). A block's sign-off always gives one.
    ports_in_order: bool | None = None


# ------------------------------------------------------------------------------------ port order
# Both kits' LVS tools pair the top cell's pins with the schematic's ports BY NAME, so a `.subckt` line with two
# ports swapped passes them, while a parent that instantiates the block by position (X... n1 n2 ... adder4) gets
# its nets crossed. The order is part of the LVS verdict as an explicit comparison of that line with the
# circuit's own pin table (the list its generator writes the line from, e.g. odp.blocks.adder4.pin_table), not
# as a second LVS run of the block inside a harness that instantiates it by position, because
#  - the layout holds no port order at all (pins are labels): a harness would only re-check the same line
#    against the same table, through a second hierarchical LVS run per block and kit;
#  - on a harness, whether a swap shows depends on how the tool pairs a sub-circuit's pins: Netgen resolves
#    symmetric nets "by pin name" (its report on the generator: "Netlists match with 28 symmetries"), KLayout
#    pairs sub-circuit pins through their nets; a swap of two ports the tool sees as equivalent could pass;
#  - the comparison is exact, costs nothing, and its message names the position and both names.
def subckt_ports(spice: Path, cell: str) -> list[str]:
    """The ports of `.subckt <cell>` in `spice`, in order (`+` continuation lines joined, `name=value` parameters
    left out; SPICE names compare case-insensitively). A missing file, no or two definitions of `cell`, or a
    definition not closed by `.ends` (a truncated netlist) raise: the order cannot be read, so it is no pass."""
    import re
    spice = Path(spice)
    if not spice.is_file():
        raise FileNotFoundError(f"LVS port order: no schematic netlist {spice}")
    text = spice.read_text()
    heads = list(re.finditer(rf"^[ \t]*\.subckt[ \t]+{re.escape(cell)}(?=[ \t\n])([^\n]*(?:\n\+[^\n]*)*)",
                             text, re.M | re.I))
    if len(heads) != 1:
        raise RuntimeError(f"LVS port order: {spice} holds {len(heads)} definitions of .subckt {cell} (one expected)")
    # sub-circuits do not nest: the first .ends after the head closes it (bare or naming the cell)
    end = re.search(r"^[ \t]*\.ends\b[ \t]*(\S*)", text[heads[0].end():], re.M | re.I)
    if end is None or end.group(1).lower() not in ("", cell.lower()):
        raise RuntimeError(f"LVS port order: .subckt {cell} in {spice} is not closed by .ends (truncated netlist?)")
    return [t for t in heads[0].group(1).replace("\n+", " ").split() if "=" not in t]


def check_port_order(spice: Path, cell: str, pins: list[str]) -> tuple[bool, list[str]]:
    """(in order, messages): the ports of `.subckt <cell>` in `spice` against `pins`, the circuit's own pin table,
    position by position. Each differing position is named with both names."""
    got = subckt_ports(spice, cell)
    want = [str(p) for p in pins]
    if not want:
        raise ValueError(f"LVS port order: empty pin table for {cell}")
    msgs = []
    for i in range(max(len(got), len(want))):
        g = got[i] if i < len(got) else "(none)"
        w = want[i] if i < len(want) else "(none)"
        if g.lower() != w.lower():
            msgs.append(f"port order: .subckt {cell} port {i + 1} is {g}, the pin table has {w}")
    if msgs:
        msgs.insert(0, f"port order: .subckt {cell} lists {len(got)} ports, the pin table {len(want)}; "
                       f"{len(msgs)} positions differ")
    return not msgs, msgs


def with_port_order(res: LvsResult, order: tuple[bool, list[str]] | None) -> LvsResult:
    """`res` with the port-order comparison (check_port_order's answer; None: no pin table) in its verdict."""
    if order is None:
        return res
    ok, msgs = order
    res.ports_in_order = ok
    res.match = res.match and ok
    res.messages = msgs + res.messages
    return res


@dataclass
class PexResult:
    tool: str
    netlist: Path
    n_res: int = 0
    n_cap: int = 0
    seconds: float = 0.0


def table(rows: list[tuple[str, str, str]]) -> str:
    """A plain-text table: check, result, details."""
    w0 = max([len(r[0]) for r in rows] + [5])
    w1 = max([len(r[1]) for r in rows] + [6])
    lines = [f"{'check':<{w0}}  {'result':<{w1}}  details"]
    lines += [f"{a:<{w0}}  {b:<{w1}}  {c}" for a, b, c in rows]
    return "\n".join(lines)


def count_lyrdb(path: Path, cell: str) -> dict[str, int]:
    """Items per category of a KLayout report database (quotes stripped from the names). The report must exist,
    load, and be the report of `cell` (its top cell): a report of another cell says nothing of this one, so it is
    an error, never an empty (clean) count."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RuntimeError(f"KLayout report {path}: missing or empty")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except Exception as e:              # a truncated or foreign file: KLayout's reader raises
        raise RuntimeError(f"KLayout report {path}: unreadable ({str(e).splitlines()[0][:120]})") from None
    if db.top_cell_name != cell:
        raise RuntimeError(f"KLayout report {path}: a report of cell {db.top_cell_name!r}, not {cell!r}")
    out: dict[str, int] = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        name = cat.path().strip("'\"")
        out[name] = out.get(name, 0) + 1
    return out
