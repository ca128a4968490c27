"""Measure the kit numbers the hand analysis uses, from the kit's own models (ngspice) and files.

    python -m odp.bench.kitfacts --kit sky130 [--corners tt,ss,ff,sf,fs] [--json out.json]

Per corner and temperature (k.temp_c), on a minimum-length device of W = 1 µm:
  vtn, vtp      constant-current threshold |Vgs| at |Id| = 100 nA·W/L, |Vds| = 50 mV       (V)
  ronn, ronp    Vds/Id at |Vds| = 50 mV, |Vgs| = nominal supply, times W                  (Ω·µm)
  ronn_lo/_p_lo the same at |Vgs| = the low end of S1 (sky130 1.4 V, sg13g2 0.9 V)         (Ω·µm)
  cggn_on/off   gate capacitance at Vgs = Vnom / 0, d=s=b at 0, 1 MHz, per µm width       (fF/µm)
  cddn, cddp    drain capacitance (junction + overlap), gate and source at 0, per µm      (fF/µm)
  cmim          MIM capacitance per µm² from a 10 µm x 10 µm instance                     (fF/µm²)
From the kit's files (parsed, with the file named): MIM matching coefficient (%·µm) and metal
sheet resistance (mΩ/sq, Magic extraction tech).
"""
from __future__ import annotations

import sys

import json
import math
import os
import re
from pathlib import Path

import odp
from odp.bench import ngspice as ng
from odp.errors import ArgumentParser
from odp.kit.base import pdk_root

LMIN = {"sky130": 0.15, "ihp-sg13g2": 0.13}
S1_LOW = {"sky130": 1.4, "ihp-sg13g2": 0.9}  # the specification's S1 lower peak (spec/spec.json S1)
F_AC = 1e6
_TAG = {-40: "m40", 27: "27", 125: "125"}


def _tag(t: float) -> str:
    return _TAG.get(int(t), str(int(t)).replace("-", "m"))


def _deck(k, corner: str) -> str:
    L, W = LMIN[k.name], 1.0
    vnom, vlo = k.supply_v[1], S1_LOW[k.name]
    ic = 100e-9 * W / L
    sky = k.name == "sky130"
    # sky130's model takes drain area from the netlist (none given = no junction): pass a contacted
    # drain of 0.29 µm length (licon 0.17 + 2 x 0.06 enclosure) as Magic would extract it.
    geo = f" AD={0.29*W:g} AS={0.29*W:g} PD={2*(W+0.29):g} PS={2*(W+0.29):g}" if sky else ""
    m = lambda *a: ng.mos_line(k, *a, W, L) + (geo if a[1] in ("nmos", "pmos") and a[0].startswith("D") else "")
    lines = [f"* kitfacts {k.name} {corner}", *ng.model_lines(k, corner),
             m("N1", "nmos", "dn", "g", "0", "0"), "Vdn dn 0 0.05",
             m("P1", "pmos", "dp", "gp", "0", "0"), "Vdp dp 0 -0.05", "Egp gp 0 g 0 -1",
             "Vg g 0 0",
             m("CN", "nmos", "0", "gc", "0", "0"), "Vgc gc 0 0 ac 1",
             m("CP", "pmos", "0", "gcp", "0", "0"), "Vgcp gcp 0 0 ac 1",
             m("DN", "nmos", "ddn", "0", "0", "0"), "Vddn ddn 0 0 ac 1",
             m("DP", "pmos", "ddp", "0", "0", "0"), "Vddp ddp 0 0 ac 1",
             ng.mim_line(k, "C1", "mt", "0", 10, 10), "Vmt mt 0 0 ac 1",
             ".control"]
    w = 2 * math.pi * F_AC
    for t in k.temp_c:
        s = _tag(t)
        lines += [f"option temp={t}", f"dc Vg 0 {vnom} 0.002",
                  "let idn = -i(Vdn)", "let idp = i(Vdp)",
                  f"meas dc vtn_{s} find v(g) when idn={ic:g}",
                  f"meas dc vtp_{s} find v(g) when idp={ic:g}",
                  "let rn = 0.05/idn", "let rp = 0.05/idp",
                  f"meas dc ronn_{s} find rn at={vnom}", f"meas dc ronp_{s} find rp at={vnom}",
                  f"meas dc ronn_lo_{s} find rn at={vlo}", f"meas dc ronp_lo_{s} find rp at={vlo}"]
        for state, v in (("on", vnom), ("off", 0.0)):
            lines += [f"alter Vgc dc={v}", f"alter Vgcp dc={-v}", f"ac lin 1 {F_AC:g} {F_AC:g}",
                      f"let cggn_{state}_{s} = -imag(i(Vgc))/{w:g}*1e15/{W:g}",
                      f"let cggp_{state}_{s} = -imag(i(Vgcp))/{w:g}*1e15/{W:g}",
                      f"print cggn_{state}_{s} cggp_{state}_{s}"]
        lines += [f"let cddn_{s} = -imag(i(Vddn))/{w:g}*1e15/{W:g}", f"let cddp_{s} = -imag(i(Vddp))/{w:g}*1e15/{W:g}",
                  f"let cmim_{s} = -imag(i(Vmt))/{w:g}*1e15/100", f"print cddn_{s} cddp_{s} cmim_{s}"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


QUANT = ("vtn", "vtp", "ronn", "ronp", "ronn_lo", "ronp_lo", "cggn_on", "cggn_off", "cggp_on",
         "cggp_off", "cddn", "cddp", "cmim")


def measure(k, corner: str) -> dict:
    sim = ng.run(k, f"kitfacts_{corner}", _deck(k, corner),
                 require=tuple(f"{q}_{_tag(t)}" for q in QUANT for t in k.temp_c))
    return {q: {str(int(t)): sim[f"{q}_{_tag(t)}"] for t in k.temp_c} for q in QUANT}


def file_facts(k) -> dict:
    """MIM matching and metal sheet resistance, parsed from the kit's files (path given with each)."""
    root = pdk_root()
    out = {}
    if k.name == "sky130":
        f = root / "sky130A/libs.tech/combined/continuous/models_global.spice"
        a = float(re.search(r"sw_mm_cmim\s*=\s*(\S+)", f.read_text()).group(1))
        # models_capacitors.spice: carea*(1 + AGAUSS(0,1)*sw_mm_cmim/sqrt(w*l)), w,l in µm
        out["mim_match_pct_um"] = (100 * a, str(f))
        tech = root / "sky130A/libs.tech/magic/sky130A.tech"
        pat = r"resist \(allm(\d)\)/metal\d\s+(\d+)"
    else:
        f = root / "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
        a = float(re.search(r"cap_carea_mm='agauss\(1,\s*([\d.eE+-]+)", f.read_text()).group(1))
        # scale = 1 + (cap_carea_mm-1)/sqrt(l*w*1e12): sigma 'a' at 1 µm²
        out["mim_match_pct_um"] = (100 * a, str(f))
        tech = root / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
        pat = r"resist \(allm(\d)\)/metal\d\s+(\d+)"
    txt = tech.read_text()
    sheet = {}
    for num, val in re.findall(pat, txt):  # first style in the file = the default extraction style
        sheet.setdefault(f"m{num}", int(val))
    out["sheet_mohm_sq"] = (sheet, str(tech))
    return out


def main(argv=None) -> int:
    ap = ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--corners", default="tt,ss,ff,sf,fs")
    ap.add_argument("--json", default=None)
    a = ap.parse_args(argv)
    k = odp.kit(a.kit)
    res = {"kit": k.name, "lmin_um": LMIN[k.name], "supply_v": k.supply_v, "corners": {}}
    for c in a.corners.split(","):
        res["corners"][c] = measure(k, c)
    res["files"] = file_facts(k)
    temps = [str(int(t)) for t in k.temp_c]
    print(f"kit {k.name}: W=1 µm, L={LMIN[k.name]} µm; columns = temperatures {', '.join(temps)} °C")
    for q in QUANT:
        for c, d in res["corners"].items():
            print(f"{q:9s} {c:3s} " + "  ".join(f"{d[q][t]:9.4g}" for t in temps))
    for key, (val, src) in res["files"].items():
        print(f"{key}: {val}   [{src}]")
    out = Path(a.json) if a.json else ng.build_dir(k.name) / "kitfacts.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    print(f"written {out}")
    return 0


if __name__ == "__main__":
    from odp.errors import run_main
    sys.exit(run_main(main, "odp.bench.kitfacts"))
