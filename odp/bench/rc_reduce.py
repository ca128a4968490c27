"""Shrink an extracted R+C netlist for transient benches: short the small resistors, merge what that makes
parallel.

Why it is safe at power-clock frequencies: a wire resistor R below `r_max_ohm` (10 Ω in the adder bench:
metal segments and single contact/via cuts, e.g. sky130's 9.3 Ω vias; SG13G2's 17 Ω contacts stay) sits
in series with a transistor channel of kilo-ohms (ECRL pull-down and cross-coupled PMOS, 1-10 kΩ) or
feeds a node of femtofarads, so it moves a current by at most R/R_channel (~1 % for one 10 Ω cut in series
with 1 kΩ; the measured energy moved 0.01 %) and adds an RC corner at 1/(2π·R·C) of THz, far above
13.56 MHz. What it costs the simulator is real: every such
resistor is a node and a matrix row, and the sub-ohm ones make the smallest conductance-to-capacitance
ratios, i.e. the stiffest part of the system. The threshold is a parameter and the adder bench shows
energy and margin before and after on the same patterns (`make adder4-speed KIT=..`).

Rules per subcircuit (node names are local to a subcircuit):
  * R with |value| < r_max_ohm: its two nodes become one. Two ports of the subcircuit are never merged
    (that resistor is kept), and a port keeps its name when merged with an internal node.
  * then: R and C with both ends on one node are dropped, parallel R are combined (conductances add),
    parallel C between the same two nodes are summed into one element.
Devices (X/M lines) keep their order and parameters; only their node names are renamed.

Floating nodes (`floating=True`): a node that only capacitors touch (SG13G2 metal fill: ~1400 pieces
carrying 44k of the adder's 53k coupling capacitors) holds no DC path and no charge of its own (the bench
starts from 0 V), so its voltage is fixed by charge balance: it is eliminated exactly by the Schur
complement of the capacitance matrix, C' = C_NN - C_NF C_FF^-1 C_FN, which leaves the kept nodes' total
capacitance and their coupling through the fill unchanged. The complement is dense; couplings below
`c_min_f` (default 1e-19 F, ~1e-4 of a gate's node C) are moved to ground at both ends, so every node's
total capacitance stays exact and only sub-attofarad cross-talk is dropped.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from odp.errors import require

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
           "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_value(tok: str) -> float | None:
    """A SPICE number with an optional scale suffix ('0.5f', '1.2k', '3meg'), or None if it is not one."""
    m = _NUM.match(tok.strip())
    if not m:
        return None
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass
class Stats:
    r_before: int = 0
    r_after: int = 0
    c_before: int = 0
    c_after: int = 0
    nodes_merged: int = 0
    floating_removed: int = 0

    def __str__(self) -> str:
        return (f"R {self.r_before} -> {self.r_after}, C {self.c_before} -> {self.c_after}, "
                f"{self.nodes_merged} nodes merged, {self.floating_removed} floating nodes eliminated")


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


class _Union:
    def __init__(self, ports: set[str]):
        self.parent: dict[str, str] = {}
        self.ports = ports

    def find(self, a: str) -> str:
        p = self.parent.get(a, a)
        if p == a:
            return a
        r = self.find(p)
        self.parent[a] = r
        return r

    def join(self, a: str, b: str) -> bool:
        ra, rb = self.find(a), self.find(b)
        if ra == rb:
            return True
        if ra in self.ports and rb in self.ports:
            return False                    # two pins stay two pins
        if rb in self.ports:
            ra, rb = rb, ra
        self.parent[rb] = ra                # the port (if any) is the representative
        return True


def _reduce_body(header: str, body: list[str], r_max: float, st: Stats) -> list[str]:
    toks = header.split()
    ports = {t for t in toks[2:] if "=" not in t}
    uf = _Union(ports)
    kept_r = set()
    for i, line in enumerate(body):
        t = line.split()
        if not t or t[0][0] not in "Rr" or len(t) < 4:
            continue
        st.r_before += 1
        v = spice_value(t[3])
        if v is not None and abs(v) < r_max and uf.join(t[1], t[2]):
            continue
        kept_r.add(i)
    out: list = []
    merged: dict[tuple, list] = {}     # (kind, node, node) -> [name, conductance (R) or farads (C)]
    for i, line in enumerate(body):
        t = line.split()
        if not t or t[0].startswith("*"):
            out.append(line)
            continue
        kind = t[0][0].upper()
        if kind in "RC" and len(t) >= 4:
            if kind == "R" and i not in kept_r:
                continue
            st.c_before += kind == "C"
            a, b = uf.find(t[1]), uf.find(t[2])
            v = spice_value(t[3])
            if a == b:
                continue
            if v is None or len(t) > 4:
                out.append(" ".join([t[0], a, b, *t[3:]]))
                continue
            key = (kind, *sorted((a, b)))
            y = v if kind == "C" else (1.0 / v if v else float("inf"))   # in parallel both add
            if key in merged:
                merged[key][1] += y
            else:
                merged[key] = [t[0], y]
                out.append(key)
        elif kind in "XM":
            # X: nodes up to the subcircuit/model name (last token without '='); M: d g s b model
            names = [j for j, w in enumerate(t) if "=" not in w]
            last = names[-1] if kind == "X" else min(5, names[-1])
            out.append(" ".join([t[0], *(uf.find(w) for w in t[1:last]), *t[last:]]))
        else:
            out.append(line)
    lines = []
    for item in out:
        if isinstance(item, tuple):
            name, y = merged[item]
            item = f"{name} {item[1]} {item[2]} {(1.0 / y if item[0] == 'R' else y):.6g}"
        kind = item.split()[0][0].upper() if item.split() else ""
        st.r_after += kind == "R"
        st.c_after += kind == "C"
        lines.append(item)
    st.nodes_merged += sum(1 for n in uf.parent if uf.find(n) != n)
    return lines


GROUND = "0"


def _eliminate_floating(header: str, body: list[str], c_min: float, st: Stats) -> list[str]:
    """Remove capacitor-only nodes by the Schur complement of the capacitance matrix (module doc)."""
    import numpy as np
    ports = {t for t in header.split()[2:] if "=" not in t}
    cap_nodes: set[str] = set()
    other: set[str] = set(ports) | {GROUND}
    caps = []
    for i, line in enumerate(body):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        v = spice_value(t[3]) if t[0][0] in "Cc" and len(t) == 4 else None
        if v is not None:
            caps.append((i, t[1], t[2], v))
            cap_nodes.update(t[1:3])
        else:
            other.update(t[1:])
    floating = cap_nodes - other
    if not floating:
        return body
    # a floating island with no capacitor to a kept node or to ground carries no charge: drop it whole
    uf = _Union(set())
    anchored = set()
    for _, a, b, _ in caps:
        if a in floating and b in floating:
            uf.join(a, b)
        elif a in floating or b in floating:
            anchored.add(a if a in floating else b)
    anchored = {uf.find(n) for n in anchored}
    islands = {n for n in floating if uf.find(n) not in anchored}
    floating = sorted(floating - islands)
    fset = set(floating)
    kept = sorted({n for _, a, b, _ in caps if (a in fset) != (b in fset) for n in (a, b)} - fset - {GROUND})
    touched = fset | set(kept) | islands
    fi = {n: j for j, n in enumerate(floating)}
    ki = {n: j for j, n in enumerate(kept)}
    nf, nk = len(floating), len(kept)
    kff, kfk, kkk = np.zeros((nf, nf)), np.zeros((nf, nk)), np.zeros((nk, nk))
    drop = set()
    for i, a, b, v in caps:
        if a not in touched and b not in touched:
            continue
        drop.add(i)
        for x, y in ((a, b), (b, a)):       # Laplacian: +v on each end's diagonal, -v off the diagonal
            if x in fi:
                kff[fi[x], fi[x]] += v
                if y in fi:
                    kff[fi[x], fi[y]] -= v
                elif y in ki:
                    kfk[fi[x], ki[y]] -= v
            elif x in ki:
                kkk[ki[x], ki[x]] += v
                if y in ki:
                    kkk[ki[x], ki[y]] -= v
    red = kkk - kfk.T @ np.linalg.solve(kff, kfk)
    out = [l for i, l in enumerate(body) if i not in drop]
    to_gnd = np.zeros(nk)
    n_c = 0
    for a in range(nk):
        for b in range(a + 1, nk):
            c = -red[a, b]
            if c >= c_min:
                out.append(f"Cfl{n_c} {kept[a]} {kept[b]} {c:.6g}")
                n_c += 1
            else:                          # sub-attofarad cross-talk: kept as load, to ground
                to_gnd[a] += c
                to_gnd[b] += c
    g = red.sum(axis=1) + to_gnd
    for a in range(nk):
        if g[a] > 0:
            out.append(f"Cfl{n_c} {kept[a]} {GROUND} {g[a]:.6g}")
            n_c += 1
    st.floating_removed += nf + len(islands)
    st.c_after += n_c - len(drop)
    return out


def reduce_netlist(text: str, r_max_ohm: float, floating: bool = False,
                   c_min_f: float = 1e-19) -> tuple[str, Stats]:
    """The netlist with every resistor below `r_max_ohm` shorted (see module doc) and its statistics.
    r_max_ohm = 0 shorts nothing and only merges parallel R and C; `floating` also eliminates the
    capacitor-only nodes (exact up to couplings below c_min_f, which go to ground)."""
    require(0 <= r_max_ohm <= 100, "r_max_ohm", r_max_ohm, "0..100 ohm (wire resistors, not devices)")
    st = Stats()
    lines = _logical_lines(text)
    out: list[str] = []
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.strip().lower().startswith(".subckt"):
            j = i + 1
            while j < len(lines) and not lines[j].strip().lower().startswith(".ends"):
                j += 1
            out.append(line)
            body = _reduce_body(line, lines[i + 1:j], r_max_ohm, st)
            out += _eliminate_floating(line, body, c_min_f, st) if floating else body
            i = j
            continue
        out.append(line)
        i += 1
    return "\n".join(out) + "\n", st
