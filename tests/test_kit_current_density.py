"""The current-density table of each kit (rail sizing, odp.route.rails; the rail-current gate, odp.route.check) held
to the kit's own documents, read here by the test's own parsers (issue 48: the table could drift and CI not notice):

  sky130  the tech LEF libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef (Tj 90 °C): per metal
          ACCURRENTDENSITY RMS (the rms figure) and DCCURRENTDENSITY AVERAGE (the table's peak_ma); per cut
          DCCURRENTDENSITY AVERAGE (both figures).
  SG13G2  the process specification libs.doc/doc/SG13G2_os_process_spec.pdf, section "Maximum Current Densities"
          (pdftotext, Debian's poppler-utils; a missing pdftotext fails, it is never a skip): JMAX* per metal (mA/µm)
          and per cut (mA per contact or via), both figures.

Each figure is held exactly; every figure the document gives for a layer the kit draws has a row, and every row a
figure. The sizing itself: a rail given k times the document's figure of 1 µm is drawn at least k µm wide and at most
k µm plus two grid steps (a halved or doubled figure fails either way), and a via given n times a cut's figure gets
exactly n cuts (every cut a rail lands on: all but SG13G2's Contact). Two planted copies (tests/cases/faults/kit_*_current_density_*.patch) must fail the same check.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import odp
from odp.route.rails import Rail, size_rail

PDK = Path(os.environ["PDK_ROOT"])
SKY_TLEF = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
SG_SPEC = PDK / "ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf"
SKY_NAMES = {"via": "via1"}                                   # the LEF's layer name -> the kit's, where they differ
SG_NAMES = {"Metal1": "met1", "Metal2": "met2", "Metal3": "met3", "Metal4": "met4", "Metal5": "met5",
            "TopMetal1": "topmet1", "TopMetal2": "topmet2", "Contact": "contact", "Via1": "via1", "Via2": "via2",
            "Via3": "via3", "Via4": "via4", "TopVia1": "topvia1", "TopVia2": "topvia2"}


def sky130_doc() -> dict[str, tuple[float, float, str]]:
    """layer -> (rms, peak_ma, per) from the tech LEF: metals (ACCURRENTDENSITY RMS, DCCURRENTDENSITY AVERAGE) per
    µm, cuts (DCCURRENTDENSITY AVERAGE) per cut."""
    out = {}
    for m in re.finditer(r"^LAYER (\S+)\s*\n(.*?)^END \1", SKY_TLEF.read_text(), re.M | re.S):
        name, body = m.group(1), m.group(2)
        kind = re.search(r"^\s*TYPE (\w+)", body, re.M).group(1)
        avg = re.search(r"^\s*DCCURRENTDENSITY AVERAGE ([\d.]+)", body, re.M)
        rms = re.search(r"^\s*ACCURRENTDENSITY RMS ([\d.]+)", body, re.M)
        if kind == "ROUTING" and avg and rms:
            out[SKY_NAMES.get(name, name)] = (float(rms.group(1)), float(avg.group(1)), "um")
        elif kind == "CUT" and avg:
            out[SKY_NAMES.get(name, name)] = (float(avg.group(1)), float(avg.group(1)), "cut")
        else:
            assert not (avg or rms), f"{SKY_TLEF}: layer {name} ({kind}) has a figure this test does not read"
    assert len(out) >= 10, out
    return out


def sg13g2_doc() -> dict[str, tuple[float, float, str]]:
    """layer -> (J, J, per) from the process specification's table of maximum current densities."""
    exe = shutil.which("pdftotext")
    assert exe, "pdftotext not on PATH (Debian: poppler-utils; .ci/run installs it)"
    text = subprocess.run([exe, "-layout", str(SG_SPEC), "-"], capture_output=True, text=True, check=True).stdout
    out = {}
    for head in re.finditer(r"Maximum Current Densities", text):        # the contents' line, then the section
        sec = text[head.start():].split("Page ")[0]                          # to the end of its page
        for m in re.finditer(r"^\s*(\S+)\s+(JMAX\w+)\s+mA/(µm|Cnt|Via)\s+([\d.]+)\s", sec, re.M):
            assert SG_NAMES[m.group(1)] not in out, f"{SG_SPEC}: {m.group(1)} given twice"
            out[SG_NAMES[m.group(1)]] = (float(m.group(4)), float(m.group(4)),
                                         "um" if m.group(3) == "µm" else "cut")
    assert len(out) == 14, out
    return out


DOCS = {"sky130": sky130_doc, "ihp-sg13g2": sg13g2_doc}


def mismatches(k, doc: dict) -> list[str]:
    """Every way the kit's table and its rail sizing depart from the document's figures, one line each."""
    out = []
    table = k.current_density
    for lay, (rms, peak, per) in doc.items():
        if lay not in k.layers:
            out.append(f"{lay}: the document names it, the kit draws no such layer")
            continue
        cd = table.get(lay)
        if cd is None:
            out.append(f"{lay}: no row (document: {rms:g} mA/{per})")
            continue
        if (cd.rms_ma, cd.peak_ma, cd.per) != (rms, peak, per):
            out.append(f"{lay}: table {cd.rms_ma:g}/{cd.peak_ma:g} mA/{cd.per}, document {rms:g}/{peak:g} mA/{per}")
    out += [f"{lay}: row with no figure in the document" for lay in table if lay not in doc]
    metals = [lay for lay, f in doc.items() if f[2] == "um" and lay in table]
    for lay, (j, _, per) in doc.items():
        if lay not in table or (per == "cut" and f"{lay}.enc_below" not in k.rules):
            continue                         # a cut no rail lands on (SG13G2's Contact): its row is held above
        for times in (2.0, 3.7):
            i = times * j                                       # mA rms: `times` µm of this metal, or cuts
            if per == "um":
                w = size_rail(k, "PC1", lay, Rail(i_rms_ma=i), 0.0).width_um
                if not (times - 1e-9 <= w <= times + 2 * k.grid_um + 1e-9):
                    out.append(f"{lay}: {i:g} mA rms drawn {w:g} µm wide; the document's {j:g} mA/µm needs {times:g}")
            else:
                n = size_rail(k, "PC1", metals[0], Rail(i_rms_ma=i), 0.0, cuts=(lay,)).cut_counts[lay]
                if n != math.ceil(times - 1e-9):
                    out.append(f"{lay}: {i:g} mA given {n} cuts; the document's {j:g} mA/cut needs "
                               f"{math.ceil(times - 1e-9)}")
    return out


@pytest.mark.parametrize("kit", sorted(DOCS))
def test_table_and_rail_sizing_hold_the_kit_documents(kit):
    k = odp.kit(kit)
    assert mismatches(k, DOCS[kit]()) == []


def test_documents_read_as_the_issue_quotes_them():
    """The parsers read the figures the issue quotes from the documents (a parser that lost a row or a digit)."""
    sky, sg = sky130_doc(), sg13g2_doc()
    assert {m: sky[m][0] for m in ("met1", "met2", "met3", "met4", "met5")} == \
        {"met1": 6.1, "met2": 6.1, "met3": 14.9, "met4": 14.9, "met5": 22.34}
    assert {c: sky[c][0] for c in ("mcon", "via1", "via2", "via3", "via4")} == \
        {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
    assert {m: sg[m][0] for m in ("met1", "met2", "met5", "topmet1", "topmet2", "via1", "via4")} == \
        {"met1": 1.0, "met2": 2.0, "met5": 2.0, "topmet1": 15.0, "topmet2": 16.0, "via1": 0.4, "via4": 0.4}


@pytest.mark.parametrize("patch,kit,want", [
    ("kit_sky130_current_density_doubled", "sky130", ["met1", "met2", "met3", "met4", "met5"]),
    ("kit_sg13g2_current_density_via1_doubled", "ihp-sg13g2", ["via1"]),
])
def test_a_drifted_table_is_caught(tmp_path, patch, kit, want):
    """Planted: the issue's copy (every sky130 metal figure doubled) and one SG13G2 cut figure doubled alone. The
    check above must name exactly the layers changed (the table row and the sizing on it)."""
    import planted
    doc = DOCS[kit]()
    tree = planted.patched_tree(patch, tmp_path / "src")
    with planted.patched_odp(tree) as bug:
        got = mismatches(bug.kit(kit), doc)
    assert got and sorted({line.split(":")[0] for line in got}) == want, got
