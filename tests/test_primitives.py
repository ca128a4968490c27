"""Every primitive on both kits: zero DRC errors on the full deck(s), LVS match with pins and device sizes,
and closed guard rings. Plus the CLI's bad-input behaviour and a broken-ring planted fault."""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import klayout.db as kdb
import pytest

import odp
from odp import primitives as P
from odp.cli import main as cli_main
from odp.signoff import check

KITS = ["sky130", "ihp-sg13g2"]
BUILD = Path(__file__).resolve().parents[1] / "build"


def signoff(k, circ):
    out = BUILD / k.name / "tests" / circ.name
    gds, sp = circ.write(out)
    # a lone ring has no devices, so LVS has nothing to compare; every ring around devices is LVS-checked
    return check(k, gds, sp, circ.name, out, lvs=bool(circ.body))


def assert_clean(k, circ):
    res = signoff(k, circ)
    assert res.clean, f"{circ.name}\n{res.table()}"
    for ring in circ.rings:
        rc = P.ring_is_continuous(circ.cell.layout(), circ.cell, ring)
        assert rc, str(rc)


# Every nf x pattern, with (dummies, ring) cycled so each of the four combinations occurs (CI); the rest of the
# full product is marked `grid` and runs with `make test-grid` (CI's 2-core budget cannot hold 24 cases per kit).
_CYCLE = [(0, "p"), (2, "n"), (2, "p"), (0, "n")]
_CI = [(nf, pat) + _CYCLE[i % 4] for i, (nf, pat) in enumerate(itertools.product((2, 4, 8), ("ABBA", "ABAB")))]
PAIRS = [c if c in _CI else pytest.param(*c, marks=pytest.mark.grid)
         for c in itertools.product((2, 4, 8), ("ABBA", "ABAB"), (0, 2), ("p", "n"))]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("nf,pattern,dummies,ring", PAIRS)
def test_pair_clean(kit, nf, pattern, dummies, ring):
    k = odp.kit(kit)
    assert_clean(k, P.diff_pair(k, 1.0, 0.15, nf, pattern, dummies, ring))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("ratio,ring", [(1, "p"), (4, "p"), (1, "n"), (4, "n")])
def test_mirror_clean(kit, ratio, ring):
    k = odp.kit(kit)
    assert_clean(k, P.current_mirror(k, 2.0, 0.5, 2, ratio, 1, ring))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("rows,cols", [(2, 2), (4, 4)])
def test_cap_array_clean(kit, rows, cols):
    k = odp.kit(kit)
    assert_clean(k, P.cap_array(k, 8.0, 8.0, rows, cols, "centroid"))


# Unit lengths whose plate-contact rows fall differently under the lines' via landings (sky130 Magic drc(full):
# "MiM cap contact width < 0.32um" at l = 5, 5.5, 6.5, 7, 7.5, 9, 11 before no plate cut was drawn under a landing);
# both kits, every placement, a 1-row array too
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("w,l,rows,cols,placement", [(6.2, 6.2, 2, 2, "centroid"), (8.0, 7.0, 2, 2, "interdigitated"),
                                                     (6.5, 9.0, 1, 2, "interdigitated"), (9.3, 6.5, 2, 4, "centroid")])
def test_cap_array_clean_at_any_length(kit, w, l, rows, cols, placement):
    k = odp.kit(kit)
    assert_clean(k, P.cap_array(k, w, l, rows, cols, placement))


def test_no_plate_cut_under_a_landing():
    """sky130 (the kit names its plate cut, mim_plate_cut): no via3 under any via4 landing of the array's lines, and
    every unit keeps plate cuts; a kit that names none (SG13G2) keeps the device's cuts as drawn."""
    k = odp.kit("sky130")
    c = P.cap_array(k, 5.0, 5.0, 2, 2, "centroid")
    ly = c.cell.layout()
    cut = kdb.Region(c.cell.begin_shapes_rec(k.layer(ly, k.extra["mim_plate_cut"])))
    land = kdb.Region(c.cell.begin_shapes_rec(k.layer(ly, "via4"))).sized(int(0.19 / ly.dbu))
    assert not cut.is_empty() and (cut & land).is_empty()
    for plate in kdb.Region(c.cell.begin_shapes_rec(k.layer(ly, "mim"))).each():
        assert not (cut & kdb.Region(plate)).is_empty()
    assert "mim_plate_cut" not in odp.kit("ihp-sg13g2").extra


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_clean(kit, kind):
    k = odp.kit(kit)
    assert_clean(k, P.guard_ring(k, kind, 6.0, 4.0))


def test_centroid_assignment_balanced():
    a = P.cap_array.__globals__["assignment"](4, 4, "centroid")
    xs = [i % 4 for i, L in enumerate(a) if L == "A"]
    ys = [i // 4 for i, L in enumerate(a) if L == "A"]
    assert a.count("A") == a.count("B") == 8
    assert sum(xs) / 8 == pytest.approx(1.5) and sum(ys) / 8 == pytest.approx(1.5)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["left", "top"])
def test_deleted_ring_segment_is_caught(kit, side):
    """Planted fault (d): cut a slice out of every layer of the ring; ring_is_continuous must name the gap."""
    k = odp.kit(kit)
    circ = P.diff_pair(k, 1.0, 0.15, 2, "ABBA", 0, "p")
    ring = circ.rings[0]
    ly, cell = circ.cell.layout(), circ.cell
    assert P.ring_is_continuous(ly, cell, ring)
    o, h = ring.outer, ring.hole
    cy, cx = h.center().y, h.center().x
    cut = (kdb.DBox(o.left - 1, cy - 1, h.left, cy + 1) if side == "left"
           else kdb.DBox(cx - 1, h.top, cx + 1, o.top + 1))
    cell.flatten(True)
    for li in ly.layer_indexes():
        r = kdb.Region(cell.shapes(li)) - kdb.Region(cut.to_itype(ly.dbu))
        cell.shapes(li).clear()
        cell.shapes(li).insert(r)
    rc = P.ring_is_continuous(ly, cell, ring)
    assert not rc
    assert "broken" in str(rc)


@pytest.mark.parametrize("args,param", [
    (["pair", "--kit", "sky130", "--w", "0.2", "--l", "0.15", "--nf", "4"], "w"),
    (["pair", "--kit", "ihp-sg13g2", "--w", "1", "--l", "0.05", "--nf", "4"], "l"),
    (["pair", "--kit", "sky130", "--w", "1", "--l", "0.15", "--nf", "3", "--pattern", "ABBA"], "nf"),
    (["pair", "--kit", "sky130", "--w", "1", "--l", "0.15", "--nf", "4", "--pattern", "ABCA"], "pattern"),
    (["pair", "--kit", "sky130", "--w", "1", "--l", "0.15", "--nf", "4", "--ring", "x"], "ring"),
    (["pair", "--kit", "nokit", "--w", "1", "--l", "0.15", "--nf", "4"], "kit"),
    (["mirror", "--kit", "sky130", "--w", "1", "--l", "0.15", "--ratio", "0"], "ratio"),
    (["caparray", "--kit", "sg13g2", "--w", "5", "--l", "5", "--placement", "spiral"], "placement"),
])
def test_bad_input_one_line_and_nothing_written(tmp_path, capsys, args, param):
    rc = cli_main(args + ["--out", str(tmp_path)])
    err = capsys.readouterr().err.strip()
    assert rc == 2
    assert len(err.splitlines()) == 1 and "allowed" in err, err
    assert re.search(rf": {param}(_um)?: got", err), err
    assert list(tmp_path.iterdir()) == []


def test_cli_writes_gds_and_spice(tmp_path):
    rc = cli_main(["pair", "--kit", "sky130", "--w", "4", "--l", "0.15", "--nf", "8", "--pattern", "ABBA",
                   "--dummies", "2", "--ring", "p", "--name", "p8", "--out", str(tmp_path)])
    assert rc == 0
    assert (tmp_path / "p8.gds").stat().st_size > 0
    assert ".subckt p8 DA DB GA GB S B" in (tmp_path / "p8.spice").read_text()


@pytest.mark.parametrize("kit,w,l", [("ihp-sg13g2", 5, 5), ("ihp-sg13g2", 6, 6), ("ihp-sg13g2", 10, 5.96),
                                     ("sky130", 5, 4.0), ("sky130", 2, 1.5)])
def test_cap_array_bound_is_the_real_one(kit, w, l):
    """A refused unit length names its bound ("allowed: >= X µm"): at X the array is drawn, one grid step below X it
    is refused with the same bound (the bound is the least length, not a step above the one given)."""
    from odp.errors import OdpInputError
    k = odp.kit(kit)
    with pytest.raises(OdpInputError) as e:
        P.cap_array(k, w, l, 2, 2)
    x = float(re.search(r"allowed: >= ([\d.]+) µm", str(e.value)).group(1))
    assert x > l
    P.cap_array(k, w, x, 2, 2)                                    # at the bound: drawn
    below = round(x - k.grid_um, 6)
    with pytest.raises(OdpInputError) as e2:
        P.cap_array(k, w, below, 2, 2)
    assert f">= {x:g} µm" in str(e2.value)


def test_readme_examples_run(tmp_path):
    """Each `odp ...` example of the README's "Use" section runs as written (exit 0), into a folder of the test's."""
    import shlex
    readme = (Path(__file__).resolve().parents[1] / "README.md").read_text()
    lines = [x.split("#")[0].strip() for x in readme.splitlines() if re.match(r"^\s*\.venv/bin/odp ", x)]
    assert len(lines) >= 4, lines
    for i, line in enumerate(lines):
        args = shlex.split(line)[1:]
        assert cli_main(args + ["--out", str(tmp_path / str(i))]) == 0, line


@pytest.mark.parametrize("ring,rule", [("p", "LU.2"), ("n", "LU.3")])
def test_pair_beyond_the_rings_tap_reach_is_refused_at_the_real_bound(ring, rule):
    """sky130's guard ring is a pair's only tap (LU.2 / LU.3: diffusion within 15 µm of a tap). A pair whose
    diffusion reaches beyond that is refused naming the widest finger drawn; at that width the pair is clean on the
    full deck and matches, one grid step wider (drawn past the refusal) Magic's drc(full) reports the rule."""
    from odp.errors import OdpInputError
    from odp.primitives.device_row import UnitNets, _draw_row
    from odp.signoff.sky130 import _magic_drc
    k = odp.kit("sky130")
    with pytest.raises(OdpInputError) as e:
        P.diff_pair(k, 40.0, 10.0, 2, "ABBA", 1, ring)
    m = re.search(r"w_um: got 40.0; allowed: ([\d.]+) \.\. ([\d.]+) µm per finger", str(e.value))
    assert m and float(m.group(1)) == k.rule("mos.w_min"), str(e.value)
    x = float(m.group(2))
    assert_clean(k, P.diff_pair(k, x, 10.0, 2, "ABBA", 1, ring, name=f"lu_at_{ring}"))
    nets = {"A": UnitNets("DA", "GA", "S"), "B": UnitNets("DB", "GB", "S")}
    past = _draw_row(k, f"lu_past_{ring}", "nmos" if ring == "p" else "pmos", round(x + k.grid_um, 6), 10.0, 1,
                     "ABBA", nets, 1, ring, ["DA", "DB", "GA", "GB", "S", "B"])
    out = BUILD / k.name / "tests" / past.name
    gds, _ = past.write(out)
    assert _magic_drc(gds, past.name, out).errors_by_rule.get(rule, 0) > 0
    with pytest.raises(OdpInputError, match="w_um: got 60.0"):          # the mirror is the same row
        P.current_mirror(k, 60.0, 10.0, 2, 1, 1, ring)


def test_tap_reach_only_where_the_kit_has_the_rule():
    from odp.primitives.device_row import beyond_tap_reach
    k = odp.kit("ihp-sg13g2")
    assert "latchup.tap_reach" not in k.rules
    assert not beyond_tap_reach(k, P.diff_pair(k, 10.0, 10.0, 2, "ABBA", 1, "p"))
    s = odp.kit("sky130")
    assert s.rules["latchup.tap_reach"].rule_id == "LU.2/LU.3"
