"""Datasheet generator (issues 8, 15): every number comes from the sign-off's figure file, spec/spec.json or
spec/unmet.json; each row carries the specification's limit once; a row without a figure reads
"not measured". Input: tests/cases/datasheet/signoff-sky130.json (hand-written, see its README)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from odp import spec
from odp.views import datasheet as ds

CASE = Path(__file__).parent / "cases" / "datasheet" / "signoff-sky130.json"
TABLE = {r["id"]: r for r in spec.load_spec()["rows"]}


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    d = tmp_path_factory.mktemp("ds")
    out, nm = ds.build("sky130", figures=CASE, out=d / "datasheet-sky130.md", img=d / "img", sim=False,
                       gds_dir=d / "no-layout")
    return out.read_text(), nm, d


def cells(text: str, section: str, first: str) -> list[str]:
    part = text[text.index(f"## {section}"):]
    part = part[:part.index("\n## ", 3)] if "\n## " in part[3:] else part
    line = next(x for x in part.splitlines() if x.startswith(f"| {first} |"))
    return [c.strip() for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


# | row | quantity | limit | min | typ | max | worst margin | judged points | judged at | command |
def test_each_row_carries_the_specifications_limit_once(sheet):
    text, _, _ = sheet
    for rid, row in TABLE.items():
        ks = row["kits"]["sky130"]
        c = cells(text, "Specification", rid)
        assert c[2].endswith(f"{ks['limit']:g} {row['unit']}"), c
        assert len(c) == 10, c
    # the limit is stated once: one limit column, no second figure beside it
    head = next(x for x in text.splitlines() if x.startswith("| row | quantity |"))
    assert [h.strip() for h in head.strip().strip("|").split("|")] == [
        "row", "quantity", "limit", "min", "typ", "max", "worst margin", "judged points", "judged at", "command"], head
    assert "revised" not in text


def test_min_typ_max_margin_and_verdicts(sheet):
    text, _, _ = sheet
    s1 = cells(text, "Specification", "S1")
    assert s1[3:7] == ["0", "0", "2", "-2"]                       # min, typ (tt, nominal), max, worst margin
    assert s1[7] == "2 pass, 1 fail, 1 missing"                   # ff/125 C has no figure
    # each judged point by corner, temperature and supply, with its verdicts other than pass, tt first
    assert s1[8].startswith("tt 27 °C 1.4 V") and "ff 125 °C 1.8 V (1 missing)" in s1[8], s1[8]
    s5 = cells(text, "Specification", "S5")
    lim = TABLE["S5"]["kits"]["sky130"]["limit"]
    assert s5[3] == s5[4] == s5[5] == "0.5625" and s5[6] == f"{0.5625 - lim:.4g}"
    assert s5[9] == "`make signoff KIT=sky130 PROFILE=short`"
    s6 = cells(text, "Specification", "S6")
    assert s6[5] == "2" and s6[7] == "1 pass"


def test_rows_without_figures_are_not_measured(sheet):
    text, nm, _ = sheet
    assert nm == ["S2", "S3", "S4"]
    for rid in nm:
        c = cells(text, "Specification", rid)
        assert c[3:7] == ["not measured"] * 4 and c[9] == "—"
    assert "Rows not measured: S2, S3, S4." in text


def test_energy_per_add_and_s6_histogram(sheet):
    text, _, d = sheet
    for line in ("| S1 | 13.56 | tt | 27 | 1.4 | 16 | 150 |", "| S1 | 13.56 | tt | 27 | 1.8 | 16 | 170 |",
                 "| S1 | 13.56 | ss | -40 | 1.4 | 16 | 140 |"):
        assert line in text
    assert "| S3P | 30 | tt | 27 | 1.8 | - | 900 |" in text
    p = d / "img" / "datasheet-sky130-s6.png"
    assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and p.stat().st_size > 5000
    assert "(img/datasheet-sky130-s6.png)" in text and "30 fixed seeds (1..30 (30))" in text
    assert "max 2 deg, mean 1.275 deg" in text


def test_operating_conditions_from_the_spec(sheet):
    text, _, _ = sheet
    s5 = TABLE["S5"]["kits"]["sky130"]["conditions"]
    assert f"| clock frequency F (design) | {s5['f_hz'][0] / 1e6:g} MHz | spec/spec.json S5 |" in text
    assert f"| inductor Q (design) | {s5['q'][0]:g} | spec/spec.json S5 |" in text


def test_unmet_section_is_the_list(sheet):
    from odp import unmet
    text, _, _ = sheet
    rows = unmet.load()
    mine = [u for u in rows if u.is_figure and u.kit == "sky130"]
    todo = [u for u in rows if not u.is_figure and "sky130" in u.kits]
    assert f": {len(mine)} figure row" in text[text.index("## Unmet figures"):]
    for u in mine:
        assert u.meets_it in text and u.measured_by in text
    part = text[text.index("## Not built"):]
    assert f"{len(todo)} deliverable row" in part and todo
    for u in todo:
        assert f"| {u.item} | {u.what} |" in part


def test_layout_not_built_is_said(sheet):
    text, _, _ = sheet
    assert "Pins of `adder4`: not measured" in text and "| adder4 | not measured |" in text


def test_missing_figure_file_is_one_line_error(tmp_path):
    with pytest.raises(FileNotFoundError) as e:
        ds.text("sky130", figures=tmp_path / "none.json")
    assert "make signoff KIT=sky130" in str(e.value) and "\n" not in str(e.value)


def test_the_run_behind_the_figures_is_named(sheet, tmp_path):
    """The datasheet names the commit and date of the sign-off run its figures come from (the figure file's
    "run", written by odp.signoff.flow), and says so plainly when the file does not record one."""
    import json
    text, _, _ = sheet
    assert "run at commit not recorded" in text             # the case file has no "run"
    doc = json.loads(CASE.read_text()) | {"run": {"commit": "abc1234", "date": "2026-12-17"}}
    (tmp_path / "signoff-sky130.json").write_text(json.dumps(doc))
    md, _, _ = ds.text("sky130", tmp_path / "signoff-sky130.json", gds_dir=tmp_path / "no-layout", img=tmp_path,
                       out=tmp_path / "d.md")
    assert "run at commit abc1234, 2026-12-17" in md
    assert md.count("commit abc1234, 2026-12-17") >= 2       # the header and the S6 histogram's text
