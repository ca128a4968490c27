"""Row S2 at one corner for the adder drawn at other gate sizes: the attempts recorded for S2 in spec/unmet.json
(docs/unmet.md, "S2 at the slow cold corner").

    python benchmarks/s2_sizing.py --kit ihp-sg13g2 --wn 2.0 --wp 0.5 [--corner ss --temp -40 --supply 0.9]
                                   [--patterns 32] [--order stride] [--jobs 4] [--schematic] [--out DIR]

Every gate of the adder (carry, sum, buffer) at NMOS width wn and PMOS width wp (µm per finger, the kit's minimum
L); the tile is generated, routed and filled (odp.blocks.adder4 with `sizes`), checked (complete DRC, LVS with pins
and sizes) and extracted (R+C) as `make adder4` does, then the adder bench (odp.bench.adder_bench.run) runs on the
extracted netlist with each clock moved by -30 and +30 deg. With --schematic the bench runs on the cells'
schematic instead (no layout). Prints one line per clock and sign: wrong patterns, worst margin, energy per cycle;
writes DIR/s2_sizing.json. The product's own sizes are not changed (a study, not a setting).
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SHIFTS = [(c, d) for c in (1, 2, 3, 4) for d in (-30.0, 30.0)]


def _one(a: dict) -> dict:
    os.environ["OMP_NUM_THREADS"] = "1"
    import odp
    from odp.bench import adder_bench as ab
    from odp.bench import ngspice as ng
    k = odp.kit(a["kit"])
    ng.build_dir = lambda kit_name: Path(a["out"]) / "bench"
    if a["schematic"]:
        from odp.blocks import adder4 as A
        A.BLOCK_SIZES[k.name] = a["sizes"]          # this process only: the cells' schematic at the study's size
    r = ab.run(k, a["supply"], extracted=not a["schematic"], corner=a["corner"], temp_c=a["temp"],
               npat=a["patterns"], shift=tuple(a["shift"]), kit_dir=Path(a["out"]) / "adder4", order=a["order"])
    return {"shift": a["shift"], "errors": r["errors"], "patterns": r["patterns"], "margin_v": r["margin_v"],
            "first_bad": r["first_bad"][:4], "e_cycle_j": r["e_total_j"]}


def main(argv=None) -> int:
    sys.path.insert(0, str(ROOT))
    import odp
    from odp.blocks import adder4 as A
    from odp.errors import require
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--wn", type=float, required=True)
    ap.add_argument("--wp", type=float, required=True)
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--temp", type=float, default=-40.0)
    ap.add_argument("--supply", type=float, default=None, help="default: the low end of row S1's range")
    ap.add_argument("--patterns", type=int, default=32)
    ap.add_argument("--order", default="stride")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--schematic", action="store_true")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    k = odp.kit(a.kit)
    from odp.bench import adder_bench as ab
    require(1 <= a.patterns <= 512, "--patterns", a.patterns, "1..512")
    require(a.order in ab.ORDERS, "--order", a.order, " or ".join(ab.ORDERS))
    supply = a.supply if a.supply is not None else ab.S1[k.name][0]
    sizes = {kind: (a.wn, a.wp) for kind in ("carry", "sum", "buf")}
    out = Path(a.out or ROOT / "build" / k.name / "s2_sizing" / f"wn{a.wn:g}_wp{a.wp:g}")
    (out / "adder4").mkdir(parents=True, exist_ok=True)
    r = A.adder4(k, sizes=sizes, log=lambda *x: None)
    gds, sp = r.write(out / "adder4")
    if not a.schematic:
        from odp.blocks.tile_signoff import signoff, table
        s = signoff(k, gds, sp, r.name, out / "adder4" / "signoff", pins=A.pin_table(), pex=True)
        print(table(s), flush=True)
        require(s.verdict(need_pex=True), "layout", str(gds), "a clean DRC, a matching LVS and an extraction")
        (out / "adder4" / "pex_netlist.txt").write_text(str(s.pex.netlist) + "\n")
    jobs = [{"kit": k.name, "sizes": sizes, "supply": supply, "corner": a.corner, "temp": a.temp, "shift": sh,
             "patterns": a.patterns, "order": a.order, "schematic": a.schematic, "out": str(out)} for sh in SHIFTS]
    with ProcessPoolExecutor(a.jobs) as ex:
        res = list(ex.map(_one, jobs))
    for x in res:
        print(f"{k.name} wn {a.wn:g} wp {a.wp:g} {a.corner} {a.temp:g} C {supply:g} V pc{x['shift'][0]} "
              f"{x['shift'][1]:+g} deg: {x['errors']} of {x['patterns']} wrong ({a.order}), worst margin "
              f"{x['margin_v']:.3f} V, {x['e_cycle_j'] * 1e15:.1f} fJ/cycle")
    (out / "s2_sizing.json").write_text(json.dumps({"kit": k.name, "wn_um": a.wn, "wp_um": a.wp, "corner": a.corner,
                                                    "temp_c": a.temp, "supply_v": supply, "order": a.order,
                                                    "netlist": "schematic" if a.schematic else "extracted",
                                                    "results": res}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
