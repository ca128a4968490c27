"""ECRL truth-table bench (ngspice, four-phase sine clocks, inputs driven by ECRL buffers): every gate at the
CI corners on the schematic, the extracted buffer, and planted fault (b) netlist half (a copy of the buffer's
netlist with P1's gate floating or tied to pc, tests/planted.py)."""
from __future__ import annotations

import json

import pytest

import odp
import planted
from odp.bench import ecrl_bench as eb
from odp.cells import ecrl
from odp.spec import load_figures

KITS = ["sky130", "ihp-sg13g2"]


# CI: every gate at tt / 27 C / S1 high; the extremes (ss -40 C at S1 low, ff 125 C at S1 high) for the
# buffer and the two adder gates. The other gates' extremes are in `make test-grid` (marker grid) and, with
# every corner x temperature on the schematic and the extracted netlist, in `make ecrl-grid`
# (docs/ecrl-corners-<kit>.md): on two CI cores they cost ~7 min for what the grid already holds.
EXTREME_CI = ("buf", "carry", "sum")
CASES = [(g, i) for g in ecrl.NAMES for i in range(3)]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("gate,cond", [c if c[1] == 0 or c[0] in EXTREME_CI else pytest.param(*c, marks=pytest.mark.grid)
                                       for c in CASES])
def test_truth_table_short_profile(kit, gate, cond, tmp_path):
    k = odp.kit(kit)
    c, t, v = eb.short_conditions(k)[cond]
    res = eb.run(k, gate, [v], corner=c, temp_c=t, outdir=tmp_path)
    for r in res:
        assert r.ok, (r.corner, r.temp_c, r.v_peak, r.failures)
        assert r.margin_v > 0.6 * r.v_peak
        assert 0 < r.e_cycle_j < 1e-12
    p = eb.figure_file(k, res, f"t_{gate}", tmp_path)
    figs, problems = load_figures(tmp_path, k.name)
    assert not problems and {f["row"] for f in figs} >= {"ECRL_E", "ECRL_ERR"}
    assert all(f["value"] == 0 for f in figs if f["row"] == "ECRL_ERR")
    assert json.loads(p.read_text())["schema"] == "odp-figure/1"


# planted fault (b), netlist half: P1's gate (the cross-coupled PMOS on out, gate outb) left unconnected (1 TΩ
# to vss keeps the matrix regular), or tied to its source pc so that P1 never turns on
PGATE = {"pgate_float": ("pfloat", "vss"), "pgate_tied": ("pc", None)}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("fault", sorted(PGATE))
def test_buffer_with_broken_cross_coupled_pmos_fails(kit, fault, tmp_path):
    k = odp.kit(kit)
    good = ecrl.subckt_text(k, ecrl.topology("buf"), ecrl.size_for(k), "buf")
    bad = planted.rewire_gate(good, "buf", "XP1", *PGATE[fault])
    assert bad != good
    r = eb.run(k, "buf", [eb.S1[k.name][1]], netlist=bad, source=fault, outdir=tmp_path)[0]
    assert not r.ok and r.failures


def test_bench_sees_a_wrong_expectation(tmp_path):
    # the checker must fail when the gate does not do what its expected function says: a copy of the package with
    # AND's expectation written as OR (tests/cases/faults/ecrl_and_expected_as_or.patch) checks the correct AND gate
    tree = planted.patched_tree("ecrl_and_expected_as_or", tmp_path / "src")
    with planted.patched_odp(tree) as bug:
        from odp.bench import ecrl_bench as bug_eb
        r = bug_eb.run(bug.kit("ihp-sg13g2"), "and", [1.2], outdir=tmp_path / "run")[0]
    assert not r.ok and len(r.failures) == 4      # a!=b, both orders, twice
    ok = eb.run(odp.kit("ihp-sg13g2"), "and", [1.2], outdir=tmp_path / "ref")[0]
    assert ok.ok, ok.failures                      # the product's own expectation passes the same gate


@pytest.mark.parametrize("kit", KITS)
def test_extracted_buffer_passes_and_costs_more(kit, tmp_path):
    k = odp.kit(kit)
    g = odp.ecrl.gate(k, "buf")
    gds, sp = g.write(tmp_path)
    kw = {"spice": sp} if kit != "sky130" else {}
    pex = k.signoff.pex(gds, g.cell.name, tmp_path / "pex", **kw)
    assert pex.n_res > 0 and pex.n_cap > 0
    v = eb.S1[k.name][1]
    ext = eb.run(k, "buf", [v], netlist=pex.netlist.read_text(), outdir=tmp_path)[0]
    sch = eb.run(k, "buf", [v], outdir=tmp_path)[0]
    assert ext.ok, ext.failures
    assert ext.e_cycle_j > sch.e_cycle_j       # wiring C can only add to the energy


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("gate", ecrl.NAMES)
def test_stored_bench_decks_are_current(kit, gate):
    # tests/cases/ecrl holds each gate's tt deck; regenerate with `python -m odp.bench.ecrl_bench --kit K --write-cases`
    k = odp.kit(kit)
    text, checks = eb.deck(k, gate, [eb.S1[k.name][1]])
    stored = eb.case_path(k, gate).read_text()
    assert "{PDK_ROOT}" in stored or k.name != "sky130"      # the kit root is a placeholder, never a machine path
    assert stored == eb.stored_form(text) + "\n"
    assert len(checks) == 2 * 2 ** len(ecrl.topology(gate).inputs)


# the extracted gates that failed at the cold slow corner with the first (wide, full-length-track) tile:
# nand (two-high stack) on both kits, sum (three-high stack, the largest cell) on SG13G2
@pytest.mark.parametrize("kit,gate", [("sky130", "nand"), ("ihp-sg13g2", "nand"), ("ihp-sg13g2", "sum")])
def test_extracted_gate_passes_at_cold_slow_low_supply(kit, gate, tmp_path):
    k = odp.kit(kit)
    g = odp.ecrl.gate(k, gate)
    gds, sp = g.write(tmp_path)
    kw = {"spice": sp} if kit != "sky130" else {}
    pex = k.signoff.pex(gds, g.cell.name, tmp_path / "pex", **kw)
    assert pex.n_res > 0 and pex.n_cap > 0
    c, t, v = eb.short_conditions(k)[1]
    assert (c, t, v) == ("ss", -40.0, eb.S1[kit][0])
    r = eb.run(k, gate, [v], corner=c, temp_c=t, netlist=pex.netlist.read_text(), outdir=tmp_path)[0]
    assert r.ok, r.failures
    assert r.margin_v > 0.6 * v


def test_grid_files_mark_failures_and_missing_peaks(tmp_path):
    # the corner table must show a failing end and a gate with no working peak, not hide them
    k = odp.kit("ihp-sg13g2")
    pts = [eb.GridPoint("nand", "ss", -40.0, "schematic", 3e-15, 2e-15, True, True, 0.8),
           eb.GridPoint("nand", "ss", -40.0, "extracted", 9e-15, 18e-15, True, False, None)]
    js, md = eb.grid_files(k, pts, [], outdir=tmp_path, md=tmp_path / "t.md")
    text = md.read_text()
    row = [ln for ln in text.splitlines() if ln.startswith("| nand | ss | -40 |")]
    assert len(row) == 1
    assert row[0].split("|")[4:10] == [" 3.00 ", " 2.00 ", " 0.8 ", " 9.00 ", " **FAIL** (18.00) ", " none "]
    figs, problems = load_figures(tmp_path, k.name)
    assert not problems
    vmin = {f["conditions"]["netlist"]: f["value"] for f in figs if f["row"] == "ECRL_VMIN"}
    assert vmin["schematic"] == 0.8 and vmin["extracted"] > eb.S1[k.name][1]
