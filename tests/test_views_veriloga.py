"""Verilog-A model of the power-clock generator (issue 8): views/pcgen.va compiled by OpenVAF, run in ngspice
beside the transistor-level generator at two operating points that are not among the fit points.

Transistor side: the EXTRACTED netlist of odp.blocks.pcgen_layout.small_design's layout (the design the
layout is drawn from; DRC clean and LVS matched before it is extracted), run as the sign-off runs it
(odp.signoff.flow.generator_extracted). The model's parameters must say they were fitted on it.
Held: PC1 tank frequency within 1 %, peak and fundamental amplitude of every clock within 5 %,
efficiency within 5 points; and a planted wrong coefficient of each kind is caught.
"""
from __future__ import annotations

import json
import os
from dataclasses import asdict
from pathlib import Path

import pytest

import odp.kit  # noqa: F401
from odp.blocks.pcgen_layout import small_design
from odp.errors import OdpInputError
from odp.kit.base import kit
from odp.views import pcgen_model as pm

KITS = ["sky130", "ihp-sg13g2"]
BUILD = Path(__file__).resolve().parents[1] / "build"


def signed_off_netlist(k) -> Path | None:
    """The extracted generator of the sign-off that `make test` runs before pytest, when its layout, DRC, LVS and
    PEX steps are stamped up to date for this source (the flow's own resume test: same layout of small_design,
    DRC clean, LVS matched, R+C extracted); None otherwise."""
    from odp.signoff import flow
    st = flow.Stamps(flow.ROOT / "build" / k.name / "signoff" / "stamps")
    src = flow.source_hash()
    lay = st.get("pcgen_layout", flow.inputs_hash({"blk": "pcgen"}, src=src))
    if lay is None:
        return None
    key = flow.inputs_hash({"blk": "pcgen"}, (Path(lay["gds"]), Path(lay["spice"])), src=src)
    got = [st.get(f"pcgen_{w}", key) for w in ("drc", "lvs", "pex")]      # a stamp is only read back when ok
    return Path(got[2]["netlist"]) if all(g is not None for g in got) else None


@pytest.fixture(scope="module", params=KITS)
def pex(request):
    """The generator laid out, checked and extracted once per kit (sky130 ~20 s, SG13G2 kpex ~2 min), or the
    sign-off's own extraction of the same layout when it is up to date (CI: `make test` runs it first)."""
    k = kit(request.param)
    return k, signed_off_netlist(k) or pm.extracted_netlist(k, BUILD / k.name / "tests" / "pcgen_va_layout")


def test_model_beside_transistor(pex, tmp_path):
    """One test per kit (the extracted transistor runs are the cost: ~2 min per point, tank AC included)."""
    k, netlist = pex
    d = small_design(k.name)
    doc = pm.load_params(k.name)
    assert doc["kit"] == k.name and doc["command"] == f"make views-va KIT={k.name}"
    assert doc["fitted_on"] == pm.FITTED_ON["extracted"]
    assert len(doc["fit_points"]) >= 10
    osdi = pm.compile_va(tmp_path / "pcgen.osdi")
    tag = f"{os.getpid()}"          # bench folders of parallel runs must not collide
    runs = []
    for i, op in enumerate(pm.validation_ops(pm.base_op(d))):
        assert json.loads(json.dumps(asdict(op))) not in doc["fit_points"]     # not fitted on
        tr = pm.transistor(k, d, op, f"pcgen_va_test{i}_{tag}", netlist=netlist)
        mo = pm.run_model(k, osdi, doc["model"], op, f"pcgen_va_test_model{i}_{tag}")
        c = pm.compare(tr, mo)
        assert c["ok"]["f0"], (op, c)
        assert c["ok"]["peak"], (op, c)
        assert c["ok"]["eff"], (op, c)
        assert c["lag_err_deg"] < 3.0, (op, c)        # phase: beside the model's three tolerances (TOL), a loose hold
        # the numbers compared are measurements of each side, not echoes of each other
        assert 0.1 < tr["eff"] < 0.95 and 0.1 < mo["eff"] < 0.95 and tr["f_ac_hz"] > 0
        runs.append((op, tr))
    # planted wrong coefficients: each one must be caught on the quantity it drives
    op, tr = runs[0]
    for key, change, quantity in (("c_cell", lambda x: 1.3 * x, "f0"), ("g0", lambda x: x + 0.15, "peak"),
                                  ("a2", lambda x: 3.0 * x, "eff")):
        p = dict(doc["model"], **{key: change(doc["model"][key])})
        c = pm.compare(tr, pm.run_model(k, osdi, p, op, f"pcgen_va_planted_{key}_{tag}"))
        assert not c["ok"][quantity], (key, c)


def test_bad_operating_point_is_one_line_error():
    d = small_design("sky130")
    with pytest.raises(OdpInputError) as e:
        pm.check_op(d, pm.vary(pm.base_op(d), code=(0, 2 ** d.trim_bits, 0, 0)))
    assert e.value.param == "code" and "\n" not in str(e.value)
