"""The SKY130 kit (sky130A under $PDK_ROOT): layers, rules with their SkyWater rule ids, models, corners.

Layer numbers are read at run time from the kit's KLayout layer-properties file
(`libs.tech/klayout/tech/sky130A.lyp`, which names every layer as `<name>.<purpose> - L/D`, the same
numbers as `sky130A.map`), so no GDS number is written here.

Rule values are the SkyWater periphery rules; each carries its rule id and the kit file that states it:
MR = `libs.tech/klayout/drc/sky130A_mr.drc` (KLayout sign-off deck, rule id in each output()),
MG = `libs.tech/magic/sky130A.tech` (Magic DRC section, rule id in each message).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from odp.kit.base import CurrentDensity, Kit, Layer, Rule, kit_root, register

MR = "sky130A_mr.drc"
MG = "sky130A.tech"
TLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


# Magic's extraction writes a diode's area and perim as area*1E12 and perim*1E6 of µm figures (sky130A.tech:
# "SkyWater diode models have bizarre units requiring bizarre scaling"), while the combined library's diode
# reads µm² and µm (ngspice-45 applies no scale to it: 0.0725 µm² given as area=7.25e10 simulated as 98 µF).
# LVS references are written in Magic's units, extracted netlists are converted back to the model's.
DIODE_MODEL = "sky130_fd_pr__diode_pw2nd_05v5"
DIODE_LVS_UNITS = {"area": 1e12, "perim": 1e6}


def kit_dir() -> Path:
    return kit_root("sky130A")


# generic name -> kit layer name in sky130A.lyp
_LAYER_NAMES = {
    "nwell": "nwell", "diff": "diff", "tap": "tap", "poly": "poly", "contact": "licon1", "npc": "npc",
    "nsd": "nsdm", "psd": "psdm", "li": "li1", "mcon": "mcon", "met1": "met1", "via1": "via",
    "met2": "met2", "via2": "via2", "met3": "met3", "via3": "via3", "met4": "met4", "via4": "via4",
    "met5": "met5", "mim": "capm", "prbound": "prBoundary",
    # marker layers: (name, purpose) in sky130A.lyp
    "diode_id": ("areaid", "diode"),     # areaid.diode: diff + nsdm under it is an ndiode (Magic cifinput)
}


def _read_lyp(path: Path) -> dict[tuple[str, str], tuple[int, int]]:
    pat = re.compile(r"<name>\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>")
    out = {}
    for m in pat.finditer(path.read_text()):
        out.setdefault((m.group(1), m.group(2)), (int(m.group(3)), int(m.group(4))))
    return out


def _layers() -> dict[str, Layer]:
    lyp = _read_lyp(kit_dir() / "libs.tech/klayout/tech/sky130A.lyp")
    layers = {}
    for gen, name in _LAYER_NAMES.items():
        if isinstance(name, tuple):                  # a marker layer named by its own purpose
            layers[gen] = Layer(lyp[name])
            continue
        # prBoundary is listed with purpose 'boundary' in the lyp; everything else with 'drawing'
        draw = lyp.get((name, "drawing")) or lyp.get((name, "boundary"))
        if draw is None:
            raise RuntimeError(f"sky130A.lyp has no drawing layer for {name}")
        layers[gen] = Layer(draw, lyp.get((name, "pin")), lyp.get((name, "label")))
    return layers


def _r(rule_id: str, value: float, src: str = MR) -> Rule:
    return Rule(rule_id, value, src)


def _rules() -> dict[str, Rule]:
    r = {
        # --- front end ---------------------------------------------------------------------
        "diff.width": _r("difftap.1", 0.15),
        "mos.w_min": _r("difftap.2", 0.42, MG),
        "mos.l_min": _r("poly.1a", 0.15),                 # gate length = poly width          # transistor width (Magic: 'Transistor width < 420')
        "diff.space": _r("difftap.3", 0.27),
        "tap.width": _r("difftap.1_c", 0.15),
        "nwell.enc_pdiff": _r("difftap.8", 0.18, MG),
        "nwell.space_ndiff": _r("difftap.9", 0.34, MG),
        "nwell.enc_ntap": _r("difftap.10", 0.18, MG),
        "nwell.space_ptap": _r("difftap.11", 0.13, MG),
        "nwell.width": _r("nwell.1", 0.84),
        "nwell.space": _r("nwell.2a", 1.27),
        "poly.width": _r("poly.1a", 0.15),                # = minimum L
        "poly.space": _r("poly.2", 0.21),
        "poly.space_diff": _r("poly.4", 0.075, MG),
        "poly.space_tap": _r("poly.5", 0.055, MG),
        "diff.ext_poly": _r("poly.7", 0.25, MG),          # S/D diffusion beyond the gate
        "poly.ext_diff": _r("poly.8", 0.13, MG),          # gate end-cap beyond the diffusion
        "contact.size": _r("licon.1", 0.17, MG),
        "contact.space": _r("licon.2", 0.17),
        "contact.enc_diff": _r("licon.5a", 0.04, MG),
        "contact.enc_diff_end": _r("licon.5c", 0.06, MG),
        "contact.enc_tap_end": _r("licon.7", 0.12, MG),
        "contact.enc_poly": _r("licon.8", 0.05, MG),
        "contact.enc_poly_end": _r("licon.8a", 0.08, MG),
        "contact.space_gate": _r("licon.11", 0.055, MG),
        "contact.poly_space_diff": _r("licon.14", 0.19, MG),
        "contact.poly_space_pdiff": _r("licon.9+psdm.5a", 0.235, MG),
        "contact.diff_space_npc": _r("licon.4", 0.09),
        # Magic's GDS output grows NPC by 0.1 µm around every poly contact (sky130A.tech 'cifoutput'):
        # we draw the same enclosure so both decks see the npc they expect.
        "npc.enc_contact": _r("licon.6/npc (Magic NPC = poly contact grown 0.1)", 0.10, MG),
        "npc.width": _r("npc.1", 0.27),
        "npc.space": _r("npc.2", 0.27),
        "implant.enc_diff": _r("nsd.5a/psd.5a", 0.125, MG),
        "implant.width": _r("nsdm.2/psdm.2", 0.38),
        "implant.space": _r("nsdm.1/psdm.1", 0.38),
        "tap.area": _r("nsd.10b/psd.10b", 0.07011, MG),
        "lu.tap_distance": _r("LU.2/LU.3", 15.0, MG),
        "li.width": _r("li.1", 0.17),
        "li.space": _r("li.3", 0.17),
        "li.enc_contact_end": _r("li.5", 0.08),
        "li.area": _r("li.6", 0.0561),
        "mcon.size": _r("ct.1", 0.17),
        "mcon.space": _r("ct.2", 0.19),
        "mcon.enc_below": _r("ct.4 (li covers mcon)", 0.0),
        "mcon.enc_above": _r("met1.5", 0.06, MG),         # larger of met1.4 (0.03) and met1.5 (0.06)
        "met1.enc_mcon": _r("met1.4", 0.03, MG),          # met1 around mcon on every side
        # --- metals --------------------------------------------------------------------------
        "met1.width": _r("m1.1", 0.14), "met1.space": _r("m1.2", 0.14), "met1.area": _r("m1.6", 0.083),
        "met1.wide_width": _r("met1.3b", 3.0, MG), "met1.wide_space": _r("m1.3ab", 0.28),
        "via1.size": _r("via.1a", 0.15), "via1.space": _r("via.2", 0.17),
        "via1.enc_below": _r("via.5a", 0.085), "via1.enc_above": _r("m2.5", 0.085),
        # the other pair of sides may use the all-sides minimum (via.4a, m2.4): lets a via sit on a finger stripe
        "via1.enc_below_side": _r("via.4a", 0.055), "via1.enc_above_side": _r("m2.4", 0.055),
        "met2.width": _r("m2.1", 0.14), "met2.space": _r("m2.2", 0.14), "met2.area": _r("m2.6", 0.0676),
        "met2.wide_width": _r("met2.3b", 3.0, MG), "met2.wide_space": _r("m2.3ab", 0.28),
        "via2.size": _r("via2.1a", 0.2), "via2.space": _r("via2.2", 0.2),
        "via2.enc_below": _r("via2.5", 0.085), "via2.enc_above": _r("m3.4", 0.065),
        "via2.enc_below_side": _r("via2.4", 0.04),        # met2 around via2 on the other pair of sides
        "met3.width": _r("m3.1", 0.3), "met3.space": _r("m3.2", 0.3), "met3.area": _r("m3.6", 0.24),
        "met3.wide_width": _r("met3.3d", 3.0, MG), "met3.wide_space": _r("m3.3cd", 0.4),
        "via3.size": _r("via3.1", 0.2), "via3.space": _r("via3.2", 0.2),
        "via3.enc_below": _r("via3.5", 0.09), "via3.enc_above": _r("m4.3", 0.065),
        "met4.width": _r("m4.1", 0.3), "met4.space": _r("m4.2", 0.3), "met4.area": _r("m4.4a", 0.24),
        "met4.wide_width": _r("met4.5b", 3.0, MG), "met4.wide_space": _r("m4.5ab", 0.4),
        "via4.size": _r("via4.1", 0.8), "via4.space": _r("via4.2", 0.8),
        "via4.enc_below": _r("via4.4", 0.19), "via4.enc_above": _r("m5.3", 0.31),
        "met5.width": _r("m5.1", 1.6), "met5.space": _r("m5.2", 1.6), "met5.area": _r("m5.4", 4.0),
        # --- MIM (capm between met3 and met4) ---------------------------------------------
        "mim.width": _r("capm.1", 1.0), "mim.space": _r("capm.2a", 0.84),
        "mim.bot_space": _r("capm.2b", 1.2),
        "mim.enc_by_met3": _r("capm.3", 0.14), "mim.enc_via3": _r("capm.4", 0.14),
        "mim.space_via3": _r("capm.5", 0.14),
        # Magic states capm.11 as 1.34 µm ('MiM cap spacing to unrelated metal3'); the KLayout deck 0.5.
        "mim.space_met3": _r("capm.11", 1.34, MG),
        # LU.2 / LU.3: "N-diff distance to P-tap must be < 15.0um" (and P-diff to N-tap). Magic checks it by growing
        # the tap contacts (psc / nsc) square, 17 x 0.84 + 0.635 um = 14.915 um (ptap_reach / ntap_reach, drc(full)
        # only): diffusion outside that reach is an error. The reach is the rule as Magic draws it.
        "latchup.tap_reach": _r("LU.2/LU.3", 14.915, MG),
        # --- antenna diode (sky130_fd_pr__diode_pw2nd_05v5) -------------------------------
        # Above this diode area the tech LEF's metal antenna limit rises from 400 to 2609
        # (ANTENNADIFFSIDEAREARATIO PWL knee (0.0225, 2609), met1..met5); Magic's antennacheck
        # skips a net with any non-FET diffusion ('tiedown alldiffnonfet').
        "diode.area_min": _r("ANTENNADIFFSIDEAREARATIO", 0.0225, TLEF),
    }
    return r


def _corners(mm: bool) -> dict[str, list[str]]:
    lib = kit_dir() / "libs.tech/combined/sky130.lib.spice"
    return {c: [f".lib {lib} {c}{'_mm' if mm else ''}"] for c in ("tt", "ss", "ff", "sf", "fs")}


def _current_density() -> dict[str, CurrentDensity]:
    # Source: the kit's tech LEF (Tj = 90 °C). It gives ACCURRENTDENSITY RMS and DCCURRENTDENSITY AVERAGE
    # per metal (mA/µm) and only the average per via (mA/cut); it has NO peak figure. peak_ma therefore
    # holds the DC average limit (Iavg_max), the tighter of the two — callers must not read it as a peak.
    # tests/test_kit_current_density.py holds every figure here, and the rail sizing on it, to the document itself.
    src = f"{TLEF}: rms=ACCURRENTDENSITY RMS, peak_ma=DCCURRENTDENSITY AVERAGE (no peak given), Tj=90C"
    vsrc = f"{TLEF}: DCCURRENTDENSITY AVERAGE per via (rms and peak_ma both = Iavg_max; no other figure given)"
    m = {"met1": (6.1, 2.8), "met2": (6.1, 2.8), "met3": (14.9, 6.8), "met4": (14.9, 6.8), "met5": (22.34, 10.17)}
    v = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
    cd = {k: CurrentDensity(rms, avg, "um", src) for k, (rms, avg) in m.items()}
    cd.update({k: CurrentDensity(a, a, "cut", vsrc) for k, a in v.items()})
    return cd


def make() -> Kit:
    from odp.devices import sky130 as devices
    from odp.signoff import sky130 as signoff

    metals = ("met1", "met2", "met3", "met4", "met5")
    k = Kit(
        name="sky130",
        aliases=(),
        grid_um=0.005,  # x.1b: every vertex on the 5 nm grid (sky130A_mr.drc offgrid checks)
        layers=_layers(),
        rules=_rules(),
        device_models={"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8",
                       "mim": "sky130_fd_pr__cap_mim_m3_1", "diode": DIODE_MODEL},
        corners=_corners(False),
        mismatch_corners={f"{c}_mm": v for c, v in zip(("tt", "ss", "ff", "sf", "fs"), _corners(True).values())},
        supply_v=(1.6, 1.8, 1.95),
        temp_c=(-40.0, 27.0, 125.0),
        current_density=_current_density(),
        metal_stack=metals,
        via_between={("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3",
                     ("met4", "met5"): "via4", ("li", "met1"): "mcon"},
        extra={
            # Measured (ngspice-45, combined lib, W=1 L=0.15, |Vgs|=|Vds|=1.8 V, Id nfet/pfet in µA):
            # tt 475.6/183.3, sf 513.8/158.9, fs 437.6/207.2. So in this kit's combined library the
            # section 'sf' gives FAST NMOS / SLOW PMOS and 'fs' slow NMOS / fast PMOS.
            "corner_meaning": {"tt": "typical", "ss": "slow nmos, slow pmos", "ff": "fast nmos, fast pmos",
                               "sf": "fast nmos, slow pmos (measured)", "fs": "slow nmos, fast pmos (measured)"},
            # layers that each form one closed loop in a guard ring; the cut layers between them are tap_cuts
            "tap_stack": ("tap", "li", "met1"),
            "tap_cuts": ("contact", "mcon"),
            "tap_contact": "contact",
            "pdk_dir": str(kit_dir()),
            "layer_properties": kit_dir() / "libs.tech/klayout/tech/sky130A.lyp",   # colours for layout pictures
            "diode_lvs_units": DIODE_LVS_UNITS,
            # The MIM top plate's contact cuts (via3 on capm): Magic reads via3 on capm as its own contact type
            # (mimcc: each cut grown 0.06 µm, gaps up to 0.08 µm closed) and a via4 landing on the plate as a
            # contact stacked on it, so a via4 landing that covers part of the mimcc area leaves slivers of it
            # narrower than 0.32 µm: "MiM cap contact width < 0.32um (via3.1 + 2 * via3.4)" in drc(full), at most
            # plate lengths (the cut rows fall differently under the landing's edges). No plate cut under a via
            # landing on the plate (odp.primitives.cap_array); KLayout's deck has no such rule.
            "mim_plate_cut": "via3",
        },
    )
    k.devices = devices
    k.signoff = signoff
    return k


register("sky130", make)
