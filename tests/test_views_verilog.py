"""Verilog model of the ECRL adder (issue 8) in Icarus Verilog: the committed views/adder4.v is the
generated model, the SPICE bench's 512 vectors (same function, same order) pass cycle for cycle, a
missing power clock gives the documented outputs, planted wrong models (stuck carry, one cycle late,
no recover to 00: patches tests/cases/faults/verilog_*.patch applied to a copy of the generated model) are
caught, and the schematic adder in ngspice shows the same results at the same PC1 peaks."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import odp
import planted
from odp.bench.adder_bench import patterns
from odp.views import built_block
from odp.views import verilog as V

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
WORK = BUILD / "tests" / "views" / "verilog"
MODEL = ROOT / "views" / "adder4.v"


def _model(tmp: Path, text: str) -> Path:
    p = tmp / "adder4_model.v"
    p.write_text(text)
    return p


def _planted(tmp: Path, name: str) -> Path:
    """The model generated now, with the deliberate test bug tests/cases/faults/<name>.patch applied to a copy."""
    return _model(tmp, planted.patched_text(name, "views/adder4.v", V.adder_verilog(), tmp / "src"))


def test_committed_model_is_generated():
    assert MODEL.exists(), "views/adder4.v missing: run make views"
    assert MODEL.read_text() == V.adder_verilog(), "views/adder4.v is stale: run make views"


def test_512_vectors_cycle_for_cycle():
    r = V.run_testbench(MODEL, WORK / "all")
    # the vector file is the bench's pattern list, in its order
    vec = (WORK / "all" / "adder4_vectors.hex").read_text().split()
    assert [(int(v, 16) & 15, (int(v, 16) >> 4) & 15, int(v, 16) >> 8) for v in vec] == patterns()
    assert r.checked == 514 and r.errors == 0, r.log[-2000:]
    # result n at PC1 peak n+1 (spot check outside the testbench's own arithmetic)
    for n in (0, 1, 255, 511):
        a, b, c = patterns()[n]
        s = a + b + c
        assert r.outputs[n + 1][0] == f"{s & 15:04b}" and r.outputs[n + 1][2] == str(s >> 4)


@pytest.mark.parametrize("clock", [1, 2, 3, 4])
@pytest.mark.parametrize("x_on_invalid", [True, False])
def test_missing_phase(clock, x_on_invalid):
    stop = 8
    r = V.run_testbench(MODEL, WORK / f"miss{clock}_{int(x_on_invalid)}", npat=24, missing=clock,
                        stop_cycle=stop, x_on_invalid=x_on_invalid)
    assert r.errors == 0, r.log[-2000:]
    # the first pattern that needs the clock: stage s of pattern n evaluates at n*T + (s+1)*T/4 on pc(s%4+1)
    first = min(n for n in range(24) if any(s % 4 + 1 == clock and n * 4 + s + 1 >= stop * 4 for s in range(5)))
    dead = "0" if clock == 1 or not x_on_invalid else "x"
    assert all(r.outputs[n + 1][0] != "0000" or r.outputs[n + 1][1] != "0000" for n in range(first))
    for m in range(first + 1, 26):           # from then on, and staying so
        assert set("".join(r.outputs[m])) == {dead}, (m, r.outputs[m])


def test_planted_stuck_carry_is_caught(tmp_path):
    bad = _planted(tmp_path, "verilog_stuck_carry0")
    r = V.run_testbench(bad, tmp_path / "tb")
    assert r.errors > 0
    # carry0 stuck at 0 is wrong exactly when a0 + b0 + cin >= 2
    want = sum(1 for a, b, c in patterns() if (a & 1) + (b & 1) + c >= 2)
    assert r.errors == want


def test_planted_one_cycle_late_is_caught(tmp_path):
    """A functionally correct adder whose results come one power-clock cycle late (four more buffer
    stages) must fail every checked peak that carries a result."""
    bad = _planted(tmp_path, "verilog_one_cycle_late")
    r = V.run_testbench(bad, tmp_path / "tb", npat=32)
    sums = [a + b + c for a, b, c in patterns(32)]
    # peak 1 (empty vs result 0), peak 33 (result 31 vs drained) and every peak where consecutive sums differ
    assert r.errors == 2 + sum(sums[n] != sums[n + 1] for n in range(31)) > 20, r.errors
    # ... and the results are right, one cycle later: the fault caught is latency alone
    for n in range(31):
        a, b, c = patterns()[n]
        assert r.outputs[n + 2][0] == f"{(a + b + c) & 15:04b}"


def test_planted_no_recover_is_caught(tmp_path):
    """A model whose gates hold their value instead of returning to 00 when the clock falls: fails the
    pc1-low check and, with pc2 missing, keeps showing stale sums."""
    bad = _planted(tmp_path, "verilog_no_recover")
    assert len(re.findall(r"^\s*always @\(negedge pc\)", bad.read_text(), re.M)) == 0
    assert V.run_testbench(bad, tmp_path / "tb", npat=16).errors > 0
    assert V.run_testbench(bad, tmp_path / "tb2", npat=16, missing=2, stop_cycle=4).errors > 0


def test_same_peaks_as_spice_schematic(tmp_path):
    """The schematic adder in the SPICE bench (sky130, 6 patterns) and the model agree at every PC1 peak,
    and every result the bench reads appears at the same peak with the same value."""
    k = odp.kit("sky130")
    gds = built_block(k, "adder4", BUILD)
    n = 6
    sp = V.spice_outputs(k, n, kit_dir=gds.parent)
    vl = V.run_testbench(MODEL, tmp_path / "tb", npat=n).outputs
    for m in range(n + 2):
        assert V.model_covers(vl[m], sp[m]), (m, vl[m], sp[m])
    for m in range(1, n + 1):
        assert V.is_valid_code(sp[m]) and tuple(sp[m]) == tuple(vl[m]), (m, sp[m], vl[m])


def test_model_covers_is_strict():
    assert V.model_covers(("xxxx", "xxxx", "x", "x"), ("0101", "1010", "1", "0"))
    assert not V.model_covers(("0101", "1010", "1", "0"), ("0101", "1010", "0", "1"))
    assert not V.model_covers(("0000", "0000", "0", "0"), ("0x00", "0000", "0", "0"))
    assert V.is_valid_code(("0101", "1010", "1", "0"))
    assert not V.is_valid_code(("0000", "0000", "0", "0")) and not V.is_valid_code(("0101", "1011", "1", "0"))
