"""pcgen layout (issue 6): four phases placed and routed on both kits, full-deck DRC clean, LVS against
pcgen.schematic with pins and sizes (4-bit trim bank), a planted size fault seen by LVS, rings closed, PC nets
and vss routed as rails with via arrays, the router's own check capm-aware on sky130, extraction runs in ngspice;
no antenna violation (issue 16: the trim gates' diodes), and the same layout without them has some."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

import odp
from odp.blocks import pcgen as pg
from odp.blocks import pcgen_layout as pl
from odp.primitives import ring_is_continuous
from odp.route import Rail, connectivity, size_rail

KITS = ["sky130", "ihp-sg13g2"]
BUILD = Path(__file__).resolve().parents[1] / "build"


@pytest.fixture(scope="module", params=KITS)
def built(request):
    k = odp.kit(request.param)
    b = pl.layout(k, pl.small_design(k.name))
    out = BUILD / k.name / "tests" / "pcgen_layout"
    gds, sp = b.write(out)
    return k, b, gds, sp, out


def test_ruler_order_is_binary_and_centred():
    s = pl.ruler_order(4)
    assert [s.count(c) for c in "ABCD"] == [1, 2, 4, 8]
    for c in "ABCD":    # every bit centred on the row
        pos = [i for i, x in enumerate(s) if x == c]
        assert abs(sum(pos) / len(pos) - (len(s) - 1) / 2) < 1e-9


@pytest.mark.parametrize("kn", KITS)
def test_legal_design_snaps_in_one_place(kn):
    k = odp.kit(kn)
    d = pl.small_design(kn).with_(w_sw_um=3.3, c_unit=1e-18)
    g = pl.legal_design(k, d)
    assert g.nf_sw == round(3.3 / d.w_xc_um) and abs(g.w_sw_um - g.nf_sw * d.w_xc_um) < 1e-9
    assert min(pl.mim_sides(k, g).values()) >= k.rule("mim.width") - 1e-9


def test_pins_are_the_schematic_pins(built):
    k, b, gds, sp, out = built
    pins, _ = pg.subckt_lines(k, b.design)
    ly = kdb.Layout()
    ly.read(str(gds))
    labels = set()
    for m in ("met3",):
        li = k.layer(ly, m, "label")
        for s in ly.top_cell().shapes(li).each():
            labels.add(s.text.string)
    assert labels == set(pins)
    assert b.design.trim_bits == 4 and {f"d{n}_3" for n in "1234"} <= labels     # the 4-bit bank is drawn


def test_drc_clean_and_lvs_match(built):
    """As `make pcgen-layout` signs the generator off (pcgen_layout.signoff): the complete DRC, density included."""
    k, b, gds, sp, out = built
    r = pl.signoff(k, b, out / "so", pex=False)["signoff"]
    print(r.table())
    assert any("density" in d.deck for d in r.drc), [d.deck for d in r.drc]
    assert r.drc and all(d.clean for d in r.drc), r.table()
    assert r.lvs.match and r.lvs.pins_ok and r.lvs.property_errors == 0, r.table()


def test_lvs_sees_planted_size_fault(built):
    """The same layout against a schematic whose 2N partner is 2x wider must not match."""
    k, b, gds, sp, out = built
    bad = pl.lvs_reference(k, pg.schematic(k, b.design.with_(w_xc_um=2 * b.design.w_xc_um,
                                                               w_sw_um=b.design.w_sw_um), lvs=True))
    p = out / "bad.spice"
    p.write_text(bad)
    r = k.signoff.lvs(gds, "pcgen", p, out / "bad_lvs")
    assert not r.match


def test_lvs_sees_a_missing_antenna_diode(built):
    """The same layout against a schematic without one trim gate's diode must not match (LVS sees the diodes)."""
    k, b, gds, sp, out = built
    lines = sp.read_text().splitlines()
    drop = next(i for i, ln in enumerate(lines) if k.model("diode") in ln.split() and " d3_2 " in f" {ln} ")
    p = out / "no_diode.spice"
    p.write_text("\n".join(lines[:drop] + lines[drop + 1:]) + "\n")
    assert not k.signoff.lvs(gds, "pcgen", p, out / "no_diode_lvs").match


def test_antenna_clean_and_the_complete_drc_sees_missing_diodes(built):
    """Planted fault (i) of issue 16: the generator passes the kit's complete DRC as the sign-off runs it (antenna and
    density included: test_drc_clean_and_lvs_match holds that on the same layout); a copy with its antenna diodes
    removed (every layer of the diode cells but the met1 pad the wiring lands on) fails it on the antenna rule alone,
    named in the report: SG13G2 Ant.b (cumulative metal over gate area without a diode), sky130 Magic's antenna
    check on metal3. Before the diodes: 84 Ant.b markers on SG13G2, 4 metal3 nets on sky130."""
    k, b, gds, sp, out = built
    ly = kdb.Layout()
    ly.read(str(gds))
    diodes = [c for c in ly.each_cell() if "_trimdio_d" in c.name]
    assert len(diodes) == b.design.trim_bits
    keep = k.layer(ly, "met1")
    for c in diodes:
        for li in ly.layer_indexes():
            if li != keep:
                c.shapes(li).clear()
    bare = out / "pcgen_no_diodes.gds"
    ly.write(str(bare))
    res = k.signoff.drc(bare, "pcgen", out / "drc_no_diodes", density=True)
    errs = {rule: n for r in res for rule, n in r.errors_by_rule.items()}
    print(f"{k.name}: diodes removed -> {errs}")
    assert errs and all(k.signoff.is_antenna_rule(rule) for rule in errs), errs
    named = "Ant.b_Metal2" if k.name == "ihp-sg13g2" else "antenna metal3 (ratio > 400)"
    assert errs.get(named, 0) >= 1, errs


def test_rings_closed(built):
    k, b, *_ = built
    d = b.design
    for c in (pl.switch_pair(k, d, "rc"), pl.trim_switches(k, d, "rc"), pl.trim_diodes(k, d, "rc"),
              pl.inverter_half(k, d, "rc", 0, "pmos")):
        for ring in c.rings:
            assert ring_is_continuous(c.cell.layout(), c.cell, ring), c.name


def test_extracted_netlist_runs_and_agrees_with_schematic():
    """sky130: Magic R+C extraction of the generator runs in ngspice; its operating point (switches of PC3/PC4
    on, PC1/PC2 off) agrees with the schematic's within 2 %. (SG13G2 kpex: make target only, ~100 s; that its
    ports are the top cell's pins is tested on a small cell: test_sg13g2_signoff_faults.test_pex_rc_runs_in_ngspice.)"""
    k = odp.kit("sky130")
    b = pl.layout(k, pl.small_design(k.name))
    out = BUILD / k.name / "tests" / "pcgen_layout_pex"
    gds, sp = b.write(out)
    px = k.signoff.pex(gds, "pcgen", out / "pex")
    assert px.n_res > 0 and px.n_cap > 0
    ext = pl.pex_op(k, px.netlist, b.design, "pcgen_pex_op_test")
    sch = pl.pex_op(k, sp, b.design, "pcgen_sch_op_test")
    for p in pg.PHASES:
        assert abs(ext.values[f"v({p})"] - sch.values[f"v({p})"]) <= 0.02 * sch.values[f"v({p})"]
    assert ext.values["v(pc3)"] < 0.9 * ext.values["v(pc1)"]     # the switch pulls its node down
    # the trim gates' diodes are in the extraction in the model's units: reverse biased at VDD they leak
    # nA (in Magic's units 1.3 mA, seen before odp.signoff.sky130.model_units)
    assert any(k.model("diode") in ln.split() for ln in px.netlist.read_text().splitlines())
    assert abs(ext.values["i(vdd)"]) < 1e-6


def test_pc_nets_sized_as_rails_with_via_arrays(built):
    """PC nets and vss are routed as rails: current alone asks for one cut, the layout's floor (PC_CUTS) holds,
    and every wire the top pass drew on a PC net is at least the rail width of its metal."""
    k, b, *_ = built
    sizes = {(r.net, r.metal): r for r in b.rails}
    for net in list(pg.PHASES) + ["vss"]:
        for m in ("met1", "met2", "met3"):
            rs = sizes[(net, m)]
            assert all(n >= pl.PC_CUTS for n in rs.cut_counts.values()), rs.text
    one = size_rail(k, "pc1", "met2", Rail(c_f=b.design.c_tank, v_peak=b.design.v_peak, f_hz=b.design.f0_hz),
                    0.1, ("via1", "via2"))
    assert set(one.cut_counts.values()) == {1}, "the PC current alone needs one cut: the floor is what adds them"
    dbu = b.layout.dbu
    for p in pg.PHASES:
        for m in ("met2", "met3"):
            drawn = kdb.Region([bx.to_itype(dbu) for lay, bx in b.wires[p] if lay == m]).merged()
            assert not drawn.is_empty(), (p, m)
            narrow = drawn.width_check(round(sizes[(p, m)].width_um / dbu) - 1)
            assert narrow.is_empty(), (p, m, [e.bbox() for e in narrow.each()][:3])


def test_route_check_is_capm_aware():
    """sky130: via3 on capm lands on the MIM top plate, so a MIM's two plates are two nets (no false short);
    a planted met3 bridge from the top-plate strap to the bottom plate is a real short and is seen."""
    k = odp.kit("sky130")
    c = pl.mim_part(k, 5.0, "capm_chk")
    terms = {n: [("met3", c.ports[n][0].box)] for n in ("TOP", "BOT")}
    assert connectivity(k, c.cell, terms) == []
    t, bt = c.ports["TOP"][0].box, c.ports["BOT"][0].box
    c.cell.shapes(k.layer(c.cell.layout(), "met3")).insert(
        kdb.DBox(min(t.left, bt.left), min(t.bottom, bt.bottom), max(t.right, bt.right), min(t.top, bt.top)))
    assert any("short" in p for p in connectivity(k, c.cell, terms))
