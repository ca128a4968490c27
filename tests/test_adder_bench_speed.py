"""Fast settings of the extracted-netlist benches (issue 5): the R+C reduction (odp.bench.rc_reduce) and
the adder bench's figure plumbing. The adder-size before/after comparison is `make adder4-speed` (long);
here: the reduction rules on a hand-written netlist, the exact elimination of floating (fill) nodes, and a
real extracted ECRL nand gate (a two-high stack: wire R in series with a channel) simulated as extracted and
reduced: same verdict, energy within 1 %, margin within 10 mV."""
from __future__ import annotations

import json

import numpy as np
import pytest

import odp
from odp.bench import adder_bench as ab
from odp.bench import ecrl_bench as eb
from odp.bench import rc_reduce as rr
from odp.errors import OdpInputError

NET = """* hand-written
.subckt top a b
R1 a n1 0.5
R2 n1 n2 2
R3 n2 b 1k
R4 a b 0.1
R5 n3 b 50
C1 n1 0 1f
C2 n2 0 2f
C3 n1 n2 5f
C4 n3 a 0.25f
X1 n2 a
+ n3 0 nfet W=1 L=0.15
.ends top
"""


def _elements(text):
    return {l.split()[0]: l.split()[1:] for l in text.splitlines() if l[:1] in "RCX"}


def test_reduce_shorts_small_resistors_and_merges_parallel():
    out, st = rr.reduce_netlist(NET, 5.0)
    e = _elements(out)
    assert "R1" not in e and "R2" not in e                  # shorted: n1, n2 -> port a
    assert e["R3"][:2] in (["a", "b"], ["b", "a"])
    assert "R4" not in e                                      # port-to-port kept, merged in parallel with R3
    assert float(e["R3"][2]) == pytest.approx(1 / (1 / 1000 + 1 / 0.1))
    assert sorted(e["R5"][:2]) == ["b", "n3"] and float(e["R5"][2]) == 50   # above the threshold: kept
    assert "C3" not in e                                      # both ends on one node
    assert e["C1"][:2] == ["0", "a"] and rr.spice_value(e["C1"][2]) == pytest.approx(3e-15)  # C1 + C2
    assert "C2" not in e
    assert e["X1"] == ["a", "a", "n3", "0", "nfet", "W=1", "L=0.15"]
    assert (st.r_before, st.r_after, st.c_before, st.c_after, st.nodes_merged) == (5, 2, 4, 2, 2)


def test_reduce_zero_threshold_keeps_every_node():
    out, st = rr.reduce_netlist(NET, 0.0)
    assert st.nodes_merged == 0 and st.c_after == st.c_before
    assert "R1" in _elements(out) and "R2" in _elements(out)


def test_reduce_rejects_device_size_threshold():
    with pytest.raises(OdpInputError, match="r_max_ohm"):
        rr.reduce_netlist(NET, 500.0)


def test_spice_values():
    assert rr.spice_value("0.5f") == pytest.approx(0.5e-15)
    assert rr.spice_value("3meg") == pytest.approx(3e6)
    assert rr.spice_value("1.2k") == pytest.approx(1200)
    assert rr.spice_value("17.0") == 17.0
    assert rr.spice_value("w=1") is None


@pytest.mark.slow
def test_reduced_extracted_nand_gate_matches(tmp_path):
    """sky130 Magic extraction of the nand gate (the unreduced sum gate alone took 7 min of a CI core)."""
    k = odp.kit("sky130")
    g = odp.ecrl.gate(k, "nand")
    gds, _ = g.write(tmp_path)
    text = k.signoff.pex(gds, g.cell.name, tmp_path / "pex").netlist.read_text()
    small, st = rr.reduce_netlist(text, ab.R_MAX_OHM[k.name])
    assert st.nodes_merged > 0 and st.r_after < st.r_before
    v = eb.S1[k.name][1]
    ref = eb.run(k, "nand", [v], netlist=text, outdir=tmp_path, tag="_ref")[0]
    fast = eb.run(k, "nand", [v], netlist=small, outdir=tmp_path, tag="_fast")[0]
    assert ref.ok and fast.ok, (ref.failures, fast.failures)
    assert fast.e_cycle_j == pytest.approx(ref.e_cycle_j, rel=0.01)
    assert abs(fast.margin_v - ref.margin_v) < 0.010


def test_error_row_needs_all_patterns():
    r = {"corner": "tt", "temp_c": 27.0, "supply_v": 1.8, "f_hz": ab.F_HZ, "netlist": "extracted",
         "patterns": 64, "errors": 0, "shift": None, "settings": "fast"}
    assert ab.error_row(r)["row"] == "ADDER_ERRORS"
    assert ab.error_row(r | {"patterns": 512})["row"] == "S1"


def test_power_vs_phase_png(tmp_path):
    ph = np.array([60.0, 90.0, 120.0])
    series = {c: (ph, {f"pc{i}": np.array([1.0, 1.1, 1.6]) * 1e-6 * i for i in range(1, 5)}) for c in range(1, 5)}
    p = tmp_path / "phase.png"
    ab.png_power_vs_phase(p, series)
    raw = p.read_bytes()
    assert raw[:8] == b"\x89PNG\r\n\x1a\n" and len(raw) > 500
    assert "P_pc4 (uW): 4.0000 4.4000 6.4000" in p.with_suffix(".txt").read_text()


def test_schematic_short_phase_point_writes_s2(tmp_path, monkeypatch):
    """One shifted clock on the schematic (2 patterns): the S2 figure carries the spec's conditions."""
    monkeypatch.setenv("ODP_BUILD", str(tmp_path))
    k = odp.kit("ihp-sg13g2")
    from odp.blocks import adder4 as A
    r = A.adder4(k, log=lambda *a: None, do_fill=False)
    r.write(tmp_path / k.name / "adder4")
    res = ab.run(k, ab.S1[k.name][1], npat=2, shift=(3, 30.0))
    assert res["errors"] == 0 and res["margin_v"] > 0.5 * ab.S1[k.name][1]
    p = ab.write_figures(k, [{"row": "S2", "value": res["errors"], "unit": "count", "conditions": ab._cond(res)}],
                         "adder4_phase", [res])
    c = json.loads(p.read_text())["figures"][0]["conditions"]
    assert (c["clock"], c["phase_offset_deg"], c["phase_deg"], c["supply_v"]) == ("pc3", 30.0, 120.0, 1.2)


FLOAT = """* fill piece f1 between a and b, f2 coupled only to f1 and to ground, f3 an island
.subckt top a b
R1 a b 1k
Ca a f1 2f
Cb f1 b 2f
Cg f1 0 1f
Cff f1 f2 1f
Cf2 f2 0 1f
Cab a b 0.5f
Ci f3 f4 1f
X1 a b 0 nfet W=1 L=0.15
.ends top
"""


def _caps(text):
    out = {}
    for l in text.splitlines():
        t = l.split()
        if t and t[0][0] == "C":
            key = tuple(sorted(t[1:3]))
            out[key] = out.get(key, 0.0) + rr.spice_value(t[3])
    return out


def test_floating_nodes_eliminated_exactly():
    """Schur complement computed independently: f2 in series with its ground cap is 0.5f from f1 to ground; f1 then sees
    a 2f, b 2f, ground 1.5f (sum 5.5f): a-b gets 2*2/5.5, a-0 and b-0 get 2*1.5/5.5 each."""
    out, st = rr.reduce_netlist(FLOAT, 0.0, floating=True)
    c = _caps(out)
    assert st.floating_removed == 4 and not any(n.startswith("f") for key in c for n in key)
    assert c[("a", "b")] == pytest.approx(0.5e-15 + 4e-15 / 5.5, rel=1e-6)
    assert c[("0", "a")] == pytest.approx(3e-15 / 5.5, rel=1e-6)
    assert c[("0", "b")] == pytest.approx(3e-15 / 5.5, rel=1e-6)
    assert "X1 a b 0 nfet" in out and "R1 a b " in out
    same, st0 = rr.reduce_netlist(FLOAT, 0.0)
    assert st0.floating_removed == 0 and ("a", "f1") in _caps(same)     # off by default


def test_floating_elimination_keeps_the_waveform(tmp_path):
    """ngspice: a step through the fill network, as drawn and eliminated: the same node voltage."""
    from odp.bench import ngspice as ng
    net = FLOAT.replace("X1 a b 0 nfet W=1 L=0.15\n", "").replace("Ci f3 f4 1f\n", "")   # islands: singular
    res = {}
    for name, text in (("drawn", net), ("eliminated", rr.reduce_netlist(net, 0.0, floating=True)[0])):
        deck = "\n".join(["* floating", text, "Vin in 0 PULSE(0 1 1n 1n 1n 10n 40n)", "Rs in a 10k",
                          "Rb b 0 20k", "X0 a b top", ".tran 0.05n 30n uic", ".control", "run",
                          "meas tran vb2 find v(b) at=2n", "meas tran vb5 find v(b) at=5n", ".endc", ".end"])
        res[name] = ng.run(odp.kit("sky130"), f"float_{name}", deck, require=("vb2", "vb5"),
                           outdir=tmp_path / name)
    for m in ("vb2", "vb5"):
        assert res["eliminated"][m] == pytest.approx(res["drawn"][m], rel=1e-3, abs=1e-6)
    assert res["drawn"]["vb2"] > 1e-3              # the coupling through the fill is really seen


def test_sg13g2_threshold_keeps_the_extracted_sum_gate(tmp_path):
    """SG13G2's 20 ohm threshold (adder_bench.R_MAX_OHM) on the kpex netlist of the sum gate: same verdict at
    both S1 ends, energy within 0.5 %, margin within 5 mV of the netlist as extracted."""
    k = odp.kit("ihp-sg13g2")
    g = odp.ecrl.gate(k, "sum")
    gds, sp = g.write(tmp_path)
    text = k.signoff.pex(gds, g.cell.name, tmp_path / "pex", spice=sp).netlist.read_text()
    small, st = rr.reduce_netlist(text, ab.R_MAX_OHM[k.name], floating=True)
    assert st.r_after < st.r_before
    ref = eb.run(k, "sum", list(eb.S1[k.name]), netlist=text, outdir=tmp_path, tag="_r0")
    fast = eb.run(k, "sum", list(eb.S1[k.name]), netlist=small, outdir=tmp_path, tag="_r20")
    for a, b in zip(ref, fast):
        assert a.ok and b.ok, (a.failures, b.failures)
        assert b.e_cycle_j == pytest.approx(a.e_cycle_j, rel=0.005)
        assert abs(b.margin_v - a.margin_v) < 0.005
