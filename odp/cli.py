"""`odp` command line: generate a primitive as <name>.gds + <name>.spice, optionally sign it off.

Every parameter is validated by generating the layout in memory first; files are written only after that,
so bad input leaves nothing half-written behind.
"""
from __future__ import annotations

import sys
from pathlib import Path

from odp.errors import ArgumentParser, OdpInputError, OneOf


UM = "a number, µm (the kit's bounds are checked when it is drawn)"
WHOLE = "a whole number (its bounds are checked when it is drawn)"


def _common(p: ArgumentParser) -> None:
    p.add_argument("--kit", required=True, help="sky130 | ihp-sg13g2 (alias sg13g2)")
    p.add_argument("--name", help="cell and file stem (default: derived from the parameters)")
    p.add_argument("--out", default=".", help="output folder (default: current)")
    p.add_argument("--check", action="store_true", help="run DRC (full deck) and LVS, print the result table")


def parser() -> ArgumentParser:
    ap = ArgumentParser(prog="odp", description="odd-phase layout primitives")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("pair", help="common-centroid / interdigitated differential pair")
    _common(p)
    p.add_argument("--w", type=float, allowed=UM, required=True, help="finger width, µm")
    p.add_argument("--l", type=float, allowed=UM, required=True, help="gate length, µm")
    p.add_argument("--nf", type=int, allowed=WHOLE, required=True, help="fingers per device")
    p.add_argument("--pattern", default="ABBA")
    p.add_argument("--dummies", type=int, allowed=WHOLE, default=0, help="dummy fingers at each array end")
    p.add_argument("--ring", default="p", help="p (NMOS in p-tap ring) | n (PMOS in n-tap ring)")
    m = sub.add_parser("mirror", help="current mirror 1:ratio")
    _common(m)
    m.add_argument("--w", type=float, allowed=UM, required=True)
    m.add_argument("--l", type=float, allowed=UM, required=True)
    m.add_argument("--nf", type=int, allowed=WHOLE, default=2, help="reference fingers (even)")
    m.add_argument("--ratio", type=int, allowed=WHOLE, default=1)
    m.add_argument("--dummies", type=int, allowed=WHOLE, default=0)
    m.add_argument("--ring", default="p")
    c = sub.add_parser("caparray", help="unit MIM capacitor array, two matched caps")
    _common(c)
    c.add_argument("--w", type=float, allowed=UM, required=True, help="unit width, µm")
    c.add_argument("--l", type=float, allowed=UM, required=True, help="unit length, µm")
    c.add_argument("--rows", type=int, allowed=WHOLE, default=2)
    c.add_argument("--cols", type=int, allowed=WHOLE, default=2)
    c.add_argument("--placement", default="centroid", help="centroid | interdigitated")
    r = sub.add_parser("ring", help="guard ring around an empty area")
    _common(r)
    r.add_argument("--type", dest="kind", default="p", help="p | n")
    r.add_argument("--w", type=float, allowed=UM, required=True, help="inner width, µm")
    r.add_argument("--h", type=float, allowed=UM, required=True, help="inner height, µm")
    return ap


def build(a):
    import odp
    from odp import primitives as P
    k = odp.kit(a.kit)
    if a.cmd == "pair":
        return k, P.diff_pair(k, a.w, a.l, a.nf, a.pattern, a.dummies, a.ring, a.name)
    if a.cmd == "mirror":
        return k, P.current_mirror(k, a.w, a.l, a.nf, a.ratio, a.dummies, a.ring, a.name)
    if a.cmd == "caparray":
        return k, P.cap_array(k, a.w, a.l, a.rows, a.cols, a.placement, a.name)
    return k, P.guard_ring(k, a.kind, a.w, a.h, a.name)


def main(argv: list[str] | None = None) -> int:
    """The `odp` command. Bad input anywhere (the parameters, $PDK_ROOT, the kit) is one line naming the parameter and
    what is allowed, exit 2, nothing written."""
    from odp.errors import run_main
    return run_main(_main, "odp", argv)


def _main(argv: list[str] | None = None) -> int:
    a = parser().parse_args(argv)
    try:
        k, circ = build(a)
    except OdpInputError as e:
        print(f"odp {a.cmd}: {e}", file=sys.stderr)
        return 2
    gds, sp = circ.write(Path(a.out))
    print(f"wrote {gds} and {sp}")
    if a.check:
        from odp.signoff import check
        res = check(k, gds, sp, circ.name, Path("build") / k.name / "check" / circ.name, lvs=bool(circ.body),
                    pins=circ.pins)
        print(res.table())
        return 0 if res.clean else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
