"""The IHP SG13G2 kit object ('ihp-sg13g2', alias 'sg13g2').

Sources (all under $PDK_ROOT/ihp-sg13g2):
- layers: libs.tech/klayout/tech/sg13g2.lyp and sg13g2.map (drawing 0, pin 2, text 25: the LVS deck
  reads net labels from purpose 25, layers_definitions.lvs `labels(8, 25)`).
- rule values: libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json, read when the kit object is made and
  keyed by the kit's rule id (json key 'M1_b' = rule 'M1.b' of SG13G2_os_layout_rules.pdf; the DRC
  deck reads the same numbers from sg13g2_tech_mod.json).
- current density: libs.doc/doc/SG13G2_os_process_spec.pdf §2.15 "Maximum Current Densities"
  (11 years @ 105 °C, measurement A.v = DC electromigration). The spec gives ONE limit per layer;
  it is stored as both rms and peak (no separate peak figure is published).
- supply: the same spec §1 names 1.2 V for the thin-oxide devices; min/max are ±10 % (our choice).
  Temperature -40..125 °C: the model range of the spec (§ model parameters).
"""
from __future__ import annotations

import json
import os
from pathlib import Path

from odp.kit.base import CurrentDensity, Kit, Layer, Rule, kit_root, register



def kit_dir() -> Path:
    """$PDK_ROOT/ihp-sg13g2, looked up when a kit object is made (not on import: an unset or wrong $PDK_ROOT is then
    one input error, not a failed import)."""
    return kit_root("ihp-sg13g2")


def tech_json() -> Path:
    return kit_dir() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

SPEC_DOC = "SG13G2_os_process_spec.pdf §2.15"
RULES_DOC = "sg13g2_tech.json / SG13G2_os_layout_rules.pdf"


def _layers() -> dict[str, Layer]:
    def m(n: int) -> Layer:          # metals: drawing 0, pin 2, text (LVS label) 25
        return Layer((n, 0), (n, 2), (n, 25))
    return {
        "diff": Layer((1, 0), (1, 2), (1, 25)),      # Activ (taps are Activ too on SG13G2)
        "poly": Layer((5, 0), (5, 2), (5, 25)),      # GatPoly
        "contact": Layer((6, 0)),                    # Cont
        "nsd": Layer((7, 0)),
        "psd": Layer((14, 0)),
        "nwell": Layer((31, 0), (31, 2), (31, 25)),
        "substrate": Layer((40, 0), None, (40, 25)),
        "nbulay": Layer((32, 0)),
        "text": Layer((63, 0)),                      # TEXT: 'sub!'/'well' markers of ptap1/ntap1
        "met1": m(8), "via1": Layer((19, 0)),
        "met2": m(10), "via2": Layer((29, 0)),
        "met3": m(30), "via3": Layer((49, 0)),
        "met4": m(50), "via4": Layer((66, 0)),
        "met5": m(67), "topvia1": Layer((125, 0)),
        "topmet1": m(126), "topvia2": Layer((133, 0)),
        "topmet2": m(134),
        "mim": Layer((36, 0)),
        "vmim": Layer((129, 0)),                     # TopVia1 over MIM as the cmim PCell draws it
        "prbound": Layer((189, 0)),
        "diode_id": Layer((99, 31)),                 # Recog.diode: n-Activ under it is a dantenna (LVS, Ant.g)
        # filler purpose 22 (sg13g2.map 'FILL'; the density deck counts drawing + filler): odp.route.fill
        "diff_fill": Layer((1, 22)), "poly_fill": Layer((5, 22)),
        "met1_fill": Layer((8, 22)), "met2_fill": Layer((10, 22)), "met3_fill": Layer((30, 22)),
        "met4_fill": Layer((50, 22)), "met5_fill": Layer((67, 22)),
        "topmet1_fill": Layer((126, 22)), "topmet2_fill": Layer((134, 22)),
    }


def _num(v) -> float:
    """'0.15u' -> 0.15 (µm); plain numbers pass through."""
    if isinstance(v, (int, float)):
        return float(v)
    s = str(v).strip()
    return float(s[:-1]) if s.endswith("u") else float(s)


def _rules(tp: dict) -> dict[str, Rule]:
    r: dict[str, Rule] = {}

    def add(generic: str, key: str, rule_id: str | None = None, value: float | None = None, note: str = ""):
        rid = rule_id or key.replace("_", ".")
        val = _num(tp[key]) if value is None else value
        r[generic] = Rule(rid, val, f"{RULES_DOC} [{key}]{note}")

    # --- FEOL: device-level rules the generators use --------------------------------------
    add("diff.width", "Act_a"); add("diff.space", "Act_b"); add("diff.area", "Act_d")
    add("poly.width", "Gat_a"); add("poly.space", "Gat_b"); add("poly.ext_diff", "Gat_c")
    add("poly.space_diff", "Gat_d"); add("poly.area", "Gat_e")
    add("contact.size", "Cnt_a"); add("contact.space", "Cnt_b"); add("contact.space_array", "Cnt_b1")
    add("contact.enc_diff", "Cnt_c"); add("contact.enc_poly", "Cnt_d")
    add("contact.poly_space_diff", "Cnt_e")       # Cont on GatPoly to Activ
    add("contact.diff_space_poly", "Cnt_f")       # Cont on Activ to GatPoly
    add("contact.psd_space", "Cnt_g1"); add("contact.psd_enc", "Cnt_g2")
    add("met1.enc_contact", "M1_c"); add("met1.enc_contact_end", "M1_c1")
    add("nwell.width", "NW_a"); add("nwell.space", "NW_b"); add("nwell.enc_pdiff", "NW_c")
    add("nwell.space_ndiff", "NW_d"); add("nwell.enc_ntap", "NW_e"); add("nwell.space_ptap", "NW_f")
    add("psd.width", "pSD_a"); add("psd.space", "pSD_b"); add("psd.enc_pdiff", "pSD_c")
    add("psd.enc_pdiff_pwell", "pSD_c1"); add("psd.space_ndiff", "pSD_d"); add("psd.area", "pSD_k")
    add("psd.enc_pgate", "pSD_i"); add("psd.space_ngate", "pSD_j")
    add("mos.w_min", "nmos_minW", "nmos_minW"); add("mos.l_min", "nmos_minL", "nmos_minL")
    add("mos.w_max", "nmos_maxW", "nmos_maxW"); add("mos.l_max", "nmos_maxL", "nmos_maxL")
    add("mos.max_ng", "nmos_maxNG", "nmos_maxNG")
    add("mim.width", "Mim_a", "MIM.a"); add("mim.space", "Mim_b", "MIM.b")
    add("mim.enc_met5", "Mim_c", "MIM.c"); add("mim.enc_topvia1", "Mim_d", "MIM.d")
    add("mim.topmet1_space", "Mim_e", "MIM.e")
    add("mim.area_min", "Mim_f", "MIM.f"); add("mim.area_max", "Mim_g", "MIM.g")
    # antenna diode (dantenna): the antenna deck counts a net as protected (limit Ant.e instead of Ant.b)
    # when its contacted diffusion is MORE than Ant.g (antenna.drc `area(d) > 0.16`); Ant.g flags a
    # dantenna below it. The recognition layer overlaps the Activ by the kit's dantenna_dov.
    add("diode.area_min", "Ant_g", note=" (strictly above: antenna.drc has_diode)")
    add("diode.id_enc_diff", "dantenna_dov", "dantenna_dov")

    # --- BEOL: width/space/area and the wide-metal rules per metal ------------------------
    add("met1.width", "M1_a"); add("met1.space", "M1_b"); add("met1.area", "M1_d")
    add("met1.wide_width", "M1_e_w", "M1.e"); add("met1.wide_space", "M1_e")      # > 0.3 µm wide, run > 1 µm
    add("met1.wide2_width", "M1_f_w", "M1.f"); add("met1.wide2_space", "M1_f")    # > 10 µm wide, run > 10 µm
    for n in range(2, 6):       # Metal2..5 share the Mn_* rules; the deck reports them as M<n>.*
        m = f"met{n}"
        add(f"{m}.width", "Mn_a", f"M{n}.a"); add(f"{m}.space", "Mn_b", f"M{n}.b")
        add(f"{m}.area", "Mn_d", f"M{n}.d")
        add(f"{m}.wide_width", "Mn_e_w", f"M{n}.e"); add(f"{m}.wide_space", "Mn_e", f"M{n}.e")
        add(f"{m}.wide2_width", "Mn_f_w", f"M{n}.f"); add(f"{m}.wide2_space", "Mn_f", f"M{n}.f")
    for m, p in (("topmet1", "TM1"), ("topmet2", "TM2")):
        add(f"{m}.width", f"{p}_a"); add(f"{m}.space", f"{p}_b")
        # The kit has no min-area rule on TopMetal1/2: the smallest legal shape is a width x width square.
        w = _num(tp[f"{p}_a"])
        add(f"{m}.area", f"{p}_a", f"{p}.a", round(w * w, 6), " (no area rule; width squared)")

    # --- cuts: size, space, enclosure (the larger of side/end enclosure, all-sides legal) --
    add("via1.size", "V1_a"); add("via1.space", "V1_b"); add("via1.space_array", "V1_b1")
    add("via1.enc_below", "V1_c1")                # Metal1 endcap enclosure (V1.c = 0.01 side)
    add("via1.enc_above", "Mn_c1", "M2.c1")       # Metal2 endcap enclosure (M2.c = 0.005 side)
    for n in (2, 3, 4):
        v = f"via{n}"
        add(f"{v}.size", "Vn_a", f"V{n}.a"); add(f"{v}.space", "Vn_b", f"V{n}.b")
        add(f"{v}.space_array", "Vn_b1", f"V{n}.b1")
        add(f"{v}.enc_below", "Vn_c1", f"V{n}.c1"); add(f"{v}.enc_above", "Mn_c1", f"M{n + 1}.c1")
    add("topvia1.size", "TV1_a"); add("topvia1.space", "TV1_b")
    add("topvia1.enc_below", "TV1_c"); add("topvia1.enc_above", "TV1_d")
    add("topvia2.size", "TV2_a"); add("topvia2.space", "TV2_b")
    add("topvia2.enc_below", "TV2_c"); add("topvia2.enc_above", "TV2_d")

    # --- fill (layout rules §5.6 Activ:filler, §5.9 GatPoly:filler, §5.18 Metal:filler, §5.23/5.26
    # TopMetal:filler) and the global densities the fill must reach (AFil.g, GFil.g, Mn.j, TMn.c) ---
    add("diff_fill.width_max", "AFil_a"); add("diff_fill.width", "AFil_a1"); add("diff_fill.space", "AFil_b")
    add("diff_fill.space_diff", "AFil_c1"); add("diff_fill.space_poly", "AFil_c")   # AFil.c: to Cont, GatPoly
    add("diff_fill.space_nwell", "AFil_d")                                          # AFil.d: to NWell, nBuLay
    add("diff.density_min", "AFil_g"); add("diff.density_max", "AFil_g1")
    add("poly_fill.width_max", "GFil_a"); add("poly_fill.width", "GFil_b"); add("poly_fill.space", "GFil_c")
    add("poly_fill.space_feol", "GFil_d")       # GFil.d: to Activ, GatPoly, Cont, pSD, nSD:block, SalBlock
    add("poly_fill.space_nwell", "GFil_e")
    # GFil.j (GatPoly:filler extension over Activ:filler): the json's GFil_j (20) is another quantity; the
    # value is the one the kit's DRC deck checks (libs.tech/klayout/tech/drc/docs/extra_rules.md, sg13g2_maximal.drc)
    r["poly_fill.ext_diff_fill"] = Rule("GFil.j", 0.18, "libs.tech/klayout/tech/drc/docs/extra_rules.md GFil.j")
    add("poly.density_min", "GFil_g")
    for n in range(1, 6):
        m, i = f"met{n}", f"M{n}"
        add(f"{m}_fill.width_max", "MFil_a2", f"{i}Fil.a2"); add(f"{m}_fill.width", "MFil_a1", f"{i}Fil.a1")
        add(f"{m}_fill.space", "MFil_b", f"{i}Fil.b"); add(f"{m}_fill.space_metal", "MFil_c", f"{i}Fil.c")
        jk = "M1" if n == 1 else "Mn"
        add(f"{m}.density_min", f"{jk}_j", f"{i}.j"); add(f"{m}.density_max", f"{jk}_k", f"{i}.k")
    for m, p in (("topmet1", "TM1"), ("topmet2", "TM2")):
        add(f"{m}_fill.width", f"{p}Fil_a"); add(f"{m}_fill.width_max", f"{p}Fil_a1")
        add(f"{m}_fill.space", f"{p}Fil_b"); add(f"{m}_fill.space_metal", f"{p}Fil_c")
        add(f"{m}.density_min", f"{p}_c"); add(f"{m}.density_max", f"{p}_d")
    return r


# Tile fill (odp.route.fill): per fill layer, the drawn layers it keeps clear of and the rule for each,
# and the density rules it aims between. 'over': GatPoly:filler is drawn over Activ:filler, extended by
# GFil.j, so both densities come from the same sites (the LVS deck excludes filler poly from MOS gates).
def _fill() -> dict:
    f = {"diff": {"fill": "diff_fill", "keep": {"diff": "diff_fill.space_diff", "poly": "diff_fill.space_poly",
                                                "contact": "diff_fill.space_poly", "nwell": "diff_fill.space_nwell",
                                                "nbulay": "diff_fill.space_nwell"}},
         "poly": {"fill": "poly_fill", "over": ("diff", "poly_fill.ext_diff_fill"),
                  "keep": {g: "poly_fill.space_feol" for g in ("diff", "poly", "contact", "psd")}
                  | {"nwell": "poly_fill.space_nwell", "nbulay": "poly_fill.space_nwell"}}}
    metals = ("met1", "met2", "met3", "met4", "met5", "topmet1", "topmet2")
    for i, m in enumerate(metals):
        # 'adjacent': the drawn metal below and above, which the fill avoids where density allows
        # (odp.route.fill.ADJACENT_HALO_UM): fill over a signal wire is coupling C on it
        f[m] = {"fill": f"{m}_fill", "keep": {m: f"{m}_fill.space_metal"},
                "adjacent": [n for n in metals[max(0, i - 1):i + 2] if n != m]}
    return f


def _current_density() -> dict[str, CurrentDensity]:
    # SG13G2_os_process_spec.pdf §2.15: JMAXM1 1 mA/µm (w > 0.36), JMAXM2..5 2 mA/µm (w > 0.3),
    # JMAXM6 (TopMetal1) 15, JMAXM7 (TopMetal2) 16 mA/µm; JMAXCNT 0.3 mA/Cnt; JMAXVIA1..4 0.4,
    # JMAXTVIA1 1.4, JMAXTVIA2 10 mA/via. Narrow lines have an absolute cap (IMAXM1 0.36 mA,
    # IMAXM2..5 0.6 mA) which per-width figures above already stay under at minimum width.
    # tests/test_kit_current_density.py holds every figure here, and the rail sizing on it, to the document itself.
    def cd(v: float, per: str, name: str) -> CurrentDensity:
        return CurrentDensity(v, v, per, f"{SPEC_DOC} {name} (DC, 11 y @ 105 °C; no separate peak figure)")
    out = {"met1": cd(1.0, "um", "JMAXM1")}
    for n in range(2, 6):
        out[f"met{n}"] = cd(2.0, "um", f"JMAXM{n}")
    out["topmet1"] = cd(15.0, "um", "JMAXM6")
    out["topmet2"] = cd(16.0, "um", "JMAXM7")
    out["contact"] = cd(0.3, "cut", "JMAXCNT")
    for n in range(1, 5):
        out[f"via{n}"] = cd(0.4, "cut", f"JMAXVIA{n}")
    out["topvia1"] = cd(1.4, "cut", "JMAXTVIA1")
    out["topvia2"] = cd(10.0, "cut", "JMAXTVIA2")
    return out


CORNERS = ("tt", "ss", "ff", "sf", "fs")
# cap corner follows the MOS corner: slow -> cap_wcs (largest C), fast -> cap_bcs, mixed -> typical.
_CAP = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs", "sf": "cap_typ", "fs": "cap_typ"}
# diodes (dantenna, cornerDIO.lib): the same rule; the kit gives dio_tt/ss/ff only
_DIO = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


def _lib_lines(mos_section: str, corner: str) -> list[str]:
    return [f".lib cornerMOSlv.lib {mos_section}", f".lib cornerCAP.lib {_CAP[corner]}",
            ".lib cornerRES.lib res_typ", f".lib cornerDIO.lib {_DIO[corner]}"]


def make() -> Kit:
    tp = json.loads(tech_json().read_text())["techParams"]
    metals = ("met1", "met2", "met3", "met4", "met5", "topmet1", "topmet2")
    cuts = ("via1", "via2", "via3", "via4", "topvia1", "topvia2")
    k = Kit(
        name="ihp-sg13g2",
        aliases=("sg13g2",),
        grid_um=float(tp["grid"]),
        layers=_layers(),
        rules=_rules(tp),
        device_models={"nmos": tp["nmos_model"], "pmos": "sg13_lv_pmos", "mim": tp["cmim_model"],
                       "diode": tp["dantenna_model"]},
        corners={c: _lib_lines(f"mos_{c}", c) for c in CORNERS},
        mismatch_corners={c: _lib_lines(f"mos_{c}_mismatch", c) for c in CORNERS},
        supply_v=(1.08, 1.2, 1.32),
        temp_c=(-40.0, 27.0, 125.0),
        current_density=_current_density(),
        metal_stack=metals,
        via_between=dict(zip(zip(metals, metals[1:]), cuts)),
    )
    k.extra["kit_dir"] = kit_dir()
    k.extra["layer_properties"] = kit_dir() / "libs.tech/klayout/tech/sg13g2.lyp"   # colours for layout pictures
    k.extra["spiceinit"] = kit_dir() / "libs.tech/ngspice/.spiceinit"
    k.extra["spice_env"] = {"PDK": "ihp-sg13g2"}
    k.extra["tap_stack"] = ("diff", "met1")       # ring layers that must each form one closed loop
    k.extra["tap_contact"] = "contact"
    k.extra["fill"] = _fill()
    # The kit's dantenna model (diodes.lib darea: tt = 700 ns with a soft breakdown, nbv = 48.9) stalls ngspice-45
    # in a transient started with uic once its cathode is biased: the pcgen bench stopped with "Timestep too small"
    # at 86 ps; one dantenna stepped to 1.2 V made no progress for sides up to 0.6 µm at 27 °C, nor at 0.78 and
    # 2 µm at 125 °C; without tt or nbv, or started from an operating point, it runs. Every bench transient starts
    # with uic, so simulated netlists carry the antenna diode as a comment (it is 0.18 fF and 0.1 nA on a static
    # net an ideal source holds); the layout and the LVS reference have it (odp.bench.ngspice.unsimulated_diodes).
    k.extra["diode_in_transient"] = False
    from odp.devices import sg13g2 as devices     # noqa: E402  (late: devices import the kit base)
    from odp.signoff import sg13g2 as signoff
    k.devices = devices
    k.signoff = signoff
    return k


register("ihp-sg13g2", make, aliases=("sg13g2",))
