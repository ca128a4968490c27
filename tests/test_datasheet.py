"""Datasheet generator (issue 8): numbers come from figure files with their command; a row without a figure
reads "not measured"; plots are written. Inputs: tests/cases/datasheet/ (hand-written figure files)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from odp.spec import load_spec
from odp.views import datasheet as ds

CASES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    d = tmp_path_factory.mktemp("ds")
    out, nm = ds.build("sky130", figures=CASES, out=d / "datasheet-sky130.md", img=d / "img", sim=False)
    return out.read_text(), nm, d


def _row(text: str, rid: str) -> list[str]:
    spec = text[text.index("## Specification"):]
    line = next(x for x in spec.splitlines() if x.startswith(f"| {rid} |"))
    return [c.strip() for c in re.split(r"(?<!\\)\|", line.strip("|"))]


def test_measured_rows_carry_value_margin_and_command(sheet):
    text, nm, _ = sheet
    s5 = _row(text, "S5")
    # | row | quantity | limit | brief | min | typ | max | margin | coverage | command |
    assert s5[4] == s5[5] == s5[6] == "0.5625"
    lim = next(r for r in load_spec()["rows"] if r["id"] == "S5")["kits"]["sky130"]["limit"]
    assert s5[7] == f"{0.5625 - lim:.4g}"             # margin to the sky130 limit in force
    assert ">= 50 %" in s5[3] and s5[8] == "1/1" and s5[9] == "`make pcgen KIT=sky130`"
    s2 = _row(text, "S2")
    assert (s2[4], s2[6], s2[7]) == ("0", "2", "-2")   # worst margin of a failing figure is shown, not hidden
    assert s2[8] == "2/8, 1 fail"
    assert s2[9] == "`make adder4-bench-full KIT=sky130`"   # the file's own command wins over the bench map


def test_rows_without_figures_are_not_measured(sheet):
    text, nm, _ = sheet
    assert nm == ["S1", "S3", "S4", "S6"]
    for rid in nm:
        cells = _row(text, rid)
        assert cells[4:8] == ["not measured"] * 4 and cells[9] == "—"
    assert "Rows not measured: S1, S3, S4, S6." in text


def test_energy_per_add_and_plots(sheet):
    text, _, d = sheet
    e = next(x for x in text.splitlines() if x.startswith("| 13.56 | extracted |"))
    assert re.search(r"\| 150 \| 170 \| 170 \| 2 \|", e)   # fJ: min over corners, typ at tt/27/1.8 V, max
    for name in ("datasheet-sky130-eff.png", "datasheet-sky130-phase-sweep.png"):
        p = d / "img" / name
        assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and p.stat().st_size > 5000
        assert f"(img/{name})" in text
    assert "Waveforms: not measured (datasheet run with --no-sim)." in text
    # no MC data in the cases: said so, no histogram invented
    assert not list((d / "img").glob("datasheet-sky130-mc-*.png")) and "## Monte Carlo histograms\n\nnot measured" in text


def test_command_of_falls_back_to_bench_target():
    assert ds.command_of({"bench": "pcgen_freq"}, "ihp-sg13g2") == "make pcgen KIT=ihp-sg13g2"
    assert ds.command_of({"bench": "x", "command": "make foo"}, "sky130") == "make foo"
    assert "no make target known" in ds.command_of({"bench": "unknown"}, "sky130")
