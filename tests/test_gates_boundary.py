"""Every gate at its edge (issue 15): for each limit the project holds, a case just past it on each side and of
each kind, which must fail, and one just inside (or exactly at it), which must pass — on both kits. A gate added
later comes with its pair in this file, and, where the check holds a list of items, with the cases of
tests/test_gates_one_item.py (one item other than the first past its limit while the rest sit at it). Every limit is
read from spec/spec.json, the kit object or the kit's own files; a missing tool is a failing assertion, never a skip.

1. Specification rows (odp.spec, as the sign-off and `make spec` hold them):
   S1, S2   pattern errors: 1 error fails, 0 passes; one pattern short of the row's count fails, the count passes
   S3, S3P, S4 |ratio| <= limit: +-(limit + 1 %) of either kind (x1.01 and +0.01) fails on both signs, the limit passes
   S5       efficiency >= limit: limit - 0.005 fails, the limit passes
   S6       |phase error| <= limit: limit + 0.05 deg fails, the limit passes; a seed list one short fails
   The sign-off's own table (odp.signoff.flow.verdict_table) is held the same way on one just-past case per row.
2. DRC (every deck the sign-off runs): a met1 gap 5 nm under the kit's spacing rule fails on that rule, one
   exactly at it is clean.
3. LVS size tolerance, the tool's own, written down in spec/spec.json "gates" and held against the kit's files
   here: a schematic W (L) just beyond it fails, just inside it matches.
   - SKY130, Magic + Netgen: `property ... tolerance {w 0.01} {l 0.01}` for the MOS devices of
     $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl (lines 183 and 192 in the kit seen here).
     Netgen compares |a - b| against tol x mean(a, b): its report prints "delta=..%, cutoff=..%".
   - SG13G2, the kit's run_lvs.py (KLayout): the deck sets NO tolerance on a MOS class (its only
     tolerances are the inductor's w/s/d 5 % and the diode's A/P 1 %, rule_decks/custom_devices.lvs
     lines 84-89 and 140-144; the MOS class is a plain RBA::DeviceClassMOS4Transistor,
     rule_decks/custom_reader.lvs lines 376-380), so KLayout's built-in comparison applies: relative
     1e-6 of the mean (KLayout src/db/db/dbDeviceClass.cc, `default_relative_tolerance`). In practice
     exact: one 5 nm grid step is 5e-3 of a 1 µm W.
4. Guard-ring contacts (odp.primitives.guard_ring.ring_is_continuous): a contact gap exactly at the largest gap
   the checker allows passes, one contact pitch over it fails.
5. Tile density, the kit's density deck as the tile sign-off runs it (odp.blocks.tile_signoff): one layer 0.5 %
   (absolute, of the tile area) past its limit fails, the same layer at the limit passes.
6. Rail current (odp.route.check.rail_width_problems): a routed rail at the current its drawn metal and vias
   carry passes, 1 % over it fails.
7. Antenna ratio, the antenna deck of every DRC (k.signoff.drc): one gate (the library's MOS, W_UM x the kit's
   minimum L, its S and D on nets of their own: no diffusion, so no diode, on the gate's net) reached only by a
   straight metal2 run from a Via1 on its gate strap. A run long enough for 1.02 x the kit's limit fails on the
   antenna rule, the run shortened to 0.98 x is clean; the ratio is computed here from the drawn geometry and
   the deck's formula, and the ratio the tool reports agrees with it within 1 %. Metal2 is the layer each tool
   flags first.
   - SKY130, Magic antennacheck on the flattened cell: $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, extract
     section: `model partial` (each plane alone: the net's metal2 only), `antenna m1,m2,m3 sidewall 400 2200 400`
     (400 without a diode) and `height allm2 2.0061 0.36` (thickness 0.36 µm), as seen here. Ratio = metal2
     perimeter x thickness / gate area, flagged when over the limit: "Effective antenna ratio R > limit L".
     Magic adds the Via1 cut on the plane as surface area (0.04 % on the case here).
   - SG13G2, run_drc.py --antenna: rule_decks/antenna.drc Ant.b_Metal2 = (Metal1 + Metal2 area of the net,
     each as connected up to that layer) / (GatPoly AND Activ), flagged when >= Ant_b. The deck merges
     sg13g2_tech_mod.json with rule_decks/sg13g2_tech_default.json as `tech_rules.merge(default_rules)`: the
     default file's Ant_b wins (200 in both files here). The cumulative steps above Metal2 add nothing on this
     net and carry the same sum, so Ant.b_Metal3 .. Ant.b_TopMetal2 fail with it; the report's item holds the
     deck's own sum (sum_m1_m2), held against the ratio computed independently from the drawn geometry.
"""
from __future__ import annotations

import copy
import dataclasses
import json
import os
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

import odp
from odp import primitives as P
from odp import spec
from odp.devices.via import via_stack
from odp.signoff.sky130 import antenna_violations, density_deck as sky130_density
from odp.kit.base import kit
from odp.route import Place, Rail, pin_port, rail_capacity, rail_width_problems
from odp.route import route as do_route
from odp.signoff import flow
from test_sg13g2_devices import OUT as SG_OUT, build_grid, write as write_sg
from test_sky130_devices import wrap_mos, write as write_sky

KITS = ["sky130", "ihp-sg13g2"]
TABLE = spec.load_spec()
ROWS = {r["id"]: r for r in TABLE["rows"]}


def _inside(row: dict, ks: dict) -> float:
    """A value well inside the limit."""
    return {"max": 0, "absmax": 0.0, "min": ks["limit"] + 0.1}[row["test"]]


def figures(kit: str, profile: str, only: str | None = None) -> list[dict]:
    """One passing figure for every combination `profile` asks, with the patterns and seeds it needs."""
    out = []
    for row in TABLE["rows"]:
        if only and row["id"] != only:
            continue
        ks = row["kits"][kit]
        n = spec.required_patterns(ks, profile)
        for _, want in spec.wanted(TABLE, row, kit, profile):
            f = {"row": row["id"], "value": _inside(row, ks), "unit": row["unit"], "conditions": dict(want),
                 "_file": f"{row['id']}.json"}
            if n is not None:
                f["conditions"]["patterns"] = n
            if "mc" in ks:
                f["seeds"] = spec._seeds(ks["mc"]["seeds"])
            out.append(f)
    return out


def verdict(kit: str, figs: list[dict], profile: str, row: str) -> list[spec.Verdict]:
    return [v for v in spec.check(TABLE, kit, figs, profile, unmet=[]) if v.row == row]


def one(kit, row, profile, **change):
    """The row's figures with the first one changed: its status."""
    figs = figures(kit, profile, row)
    f = figs[0]
    for a, b in change.items():
        if a == "patterns":
            f["conditions"]["patterns"] = b
        else:
            f[a] = b
    vs = verdict(kit, figs, profile, row)
    return next(v for v in vs if v.conditions == {a: b for a, b in f["conditions"].items() if a in v.conditions}).status


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("profile", ["short", "full", "signoff"])
def test_base_set_passes(kit, profile):
    vs = [v for v in spec.check(TABLE, kit, figures(kit, profile), profile, unmet=[]) if v.judged]
    assert vs and all(v.status == "PASS" for v in vs), spec.report(vs, kit)


# ---- S1, S2: pattern errors and pattern count ------------------------------------------------------------------
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("row", ["S1", "S2"])
@pytest.mark.parametrize("profile", ["short", "full", "signoff"])
def test_pattern_errors(kit, row, profile):
    lim = ROWS[row]["kits"][kit]["limit"]
    assert one(kit, row, profile, value=lim) == "PASS"
    assert one(kit, row, profile, value=lim + 1) == "FAIL"          # one wrong pattern


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("row", ["S1", "S2"])
@pytest.mark.parametrize("profile", ["short", "full", "signoff"])
def test_pattern_count(kit, row, profile):
    n = spec.required_patterns(ROWS[row]["kits"][kit], profile)
    assert n >= 1
    assert one(kit, row, profile, patterns=n) == "PASS"
    assert one(kit, row, profile, patterns=n - 1) == "BAD"          # one pattern short
    if n < 512:
        assert one(kit, row, profile, patterns=n + 1) == "PASS"     # more than asked is allowed


def test_s1_full_profile_is_all_patterns():
    assert all(spec.required_patterns(ROWS["S1"]["kits"][k], "full") == 512 for k in KITS)


# ---- S3, S3P, S4: |ratio| <= limit ------------------------------------------------------------------------------
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("row", ["S3", "S3P", "S4"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_ratio_rows(kit, row, sign):
    lim = ROWS[row]["kits"][kit]["limit"]
    assert ROWS[row]["test"] == "absmax"
    for past in (lim * 1.01, lim + 0.01):      # 1 % of the limit, and 1 % of the ratio
        assert one(kit, row, "short", value=sign * past) == "FAIL", (row, sign * past)
    for inside in (lim, lim * 0.99):
        assert one(kit, row, "short", value=sign * inside) == "PASS", (row, sign * inside)


# ---- S5: efficiency >= limit ----------------------------------------------------------------------------------
@pytest.mark.parametrize("kit", KITS)
def test_efficiency(kit):
    lim = ROWS["S5"]["kits"][kit]["limit"]
    assert ROWS["S5"]["test"] == "min"
    assert one(kit, "S5", "short", value=lim - 0.005) == "FAIL"
    assert one(kit, "S5", "short", value=lim) == "PASS"


# ---- S6: |phase error| <= limit over the table's seeds ---------------------------------------------------------
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_phase_error(kit, sign):
    lim = ROWS["S6"]["kits"][kit]["limit"]
    assert one(kit, "S6", "short", value=sign * (lim + 0.05)) == "FAIL"
    assert one(kit, "S6", "short", value=sign * lim) == "PASS"


@pytest.mark.parametrize("kit", KITS)
def test_phase_error_seed_list(kit):
    seeds = spec._seeds(ROWS["S6"]["kits"][kit]["mc"]["seeds"])
    assert len(seeds) == ROWS["S6"]["kits"][kit]["mc"]["count"]
    assert one(kit, "S6", "short", seeds=seeds) == "PASS"
    assert one(kit, "S6", "short", seeds=seeds[:-1]) == "BAD"       # one seed short
    assert one(kit, "S6", "short", seeds=seeds[1:]) == "BAD"
    assert one(kit, "S6", "short", seeds=seeds + [seeds[-1] + 1]) == "PASS"   # a longer run holds the table's


# ---- the sign-off's table holds the same limits -----------------------------------------------------------------
CLEAN_CHAIN = {
    "adder4_drc": {"decks": [{"deck": "d", "clean": True, "errors": {}, "seconds": 0}], "clean": True},
    "adder4_lvs": {"tool": "t", "match": True, "pins_ok": True, "property_errors": 0, "ports_in_order": True},
    "adder4_pex": {"tool": "t", "n_res": 1, "n_cap": 1},
}
CLEAN_CHAIN |= {k.replace("adder4", "pcgen"): v for k, v in CLEAN_CHAIN.items()}


def _table_ok(tmp_path, kit, figs) -> bool:
    import json
    d = tmp_path / "figs"
    d.mkdir(exist_ok=True)
    clean = [{a: b for a, b in f.items() if not a.startswith("_")} for f in figs]
    (d / "signoff.json").write_text(json.dumps({"schema": spec.FIGURE_SCHEMA, "kit": kit, "bench": "signoff",
                                                "profile": "signoff", "figures": clean}))
    text, ok = flow.verdict_table(kit, CLEAN_CHAIN, d, judged_only=True)
    return ok


PAST = {"S1": lambda lim: lim + 1, "S2": lambda lim: lim + 1, "S3": lambda lim: lim * 1.01, "S3P": lambda lim: -lim * 1.01,
        "S4": lambda lim: -lim * 1.01, "S5": lambda lim: lim - 0.005, "S6": lambda lim: lim + 0.05}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("row", sorted(PAST))
def test_signoff_table_fails_just_past_each_row(tmp_path, kit, row, monkeypatch):
    monkeypatch.setattr(spec, "check", lambda *a, **kw: _check_without_list(*a, **kw))
    figs = [f for f in figures(kit, "signoff") if _judged(kit, f)]
    assert _table_ok(tmp_path, kit, figs)
    bad = copy.deepcopy(figs)
    f = next(f for f in bad if f["row"] == row)
    f["value"] = PAST[row](ROWS[row]["kits"][kit]["limit"])
    assert not _table_ok(tmp_path, kit, bad)


_CHECK = spec.check


def _check_without_list(s, kit, figs, profile="full", unmet=None):
    return _CHECK(s, kit, figs, profile, [])      # the committed list must not excuse a planted case


def _judged(kit, f) -> bool:
    row = ROWS[f["row"]]
    pts = [c for j, c in spec.signoff_points(TABLE, row, kit) if j]
    return any(all(spec._same(f["conditions"].get(a), b) for a, b in c.items()) for c in pts)

# ==============================================================================================================
# 2, 3. DRC spacing and LVS size tolerance
# ==============================================================================================================
STEP_UM = 0.005        # the step under the met1 spacing rule: 5 nm, which must be on each kit's grid
MARGIN = 0.02          # "just" over / under a tolerance: the tolerance x (1 +- 2 %)
W_UM = 1.0             # LVS device: one finger, W and L well away from any size limit
L_UM = 0.5
# KLayout's comparison of device parameters when a deck sets no tolerance of its own
# (src/db/db/dbDeviceClass.cc: default_relative_tolerance = 1e-6, default_absolute_tolerance = 0);
# test_klayout_default_tolerance measures it on the klayout module.
KLAYOUT_DEFAULT_REL_TOL = 1e-6


def _need(*tools: str) -> None:
    missing = [t for t in tools if shutil.which(t) is None]
    assert not missing, f"not on PATH: {', '.join(missing)}"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


def _pdk() -> Path:
    _need()
    return Path(os.environ["PDK_ROOT"])


@pytest.fixture(scope="module")
def sky():
    return kit("sky130")


@pytest.fixture(scope="module")
def ihp():
    return kit("ihp-sg13g2")


# ------------------------------------------------------------------------------------------ helpers
def _on_grid(x: float, grid: float) -> bool:
    return abs(x / grid - round(x / grid)) < 1e-9


def _gap(k, below: bool) -> float:
    """The met1 gap of a case: the kit's rule, or one STEP_UM under it; both on the kit's grid."""
    rule = k.rule("met1.space")
    assert _on_grid(STEP_UM, k.grid_um) and round(STEP_UM / k.grid_um) >= 1, \
        f"{STEP_UM} µm is not on the {k.grid_um} µm grid of {k.name}"
    assert _on_grid(rule, k.grid_um), f"{k.name} met1 spacing {rule} is off its {k.grid_um} µm grid"
    gap = k.snap(rule - STEP_UM) if below else k.snap(rule)
    assert _on_grid(gap, k.grid_um) and abs(gap - (rule - STEP_UM if below else rule)) < 1e-9
    return gap


def _rel_offset(a: float, r: float, sign: int) -> float:
    """b with 2|a - b| / (a + b) == r: b above a (sign +1) or below it (sign -1)."""
    return a * (2 + r) / (2 - r) if sign > 0 else a * (2 - r) / (2 + r)


def _set_param(text: str, model: str, key: str, value: str) -> tuple[str, str]:
    """Replace `key=` on the one device line of `model`; returns (new text, old value)."""
    pat = re.compile(rf"^(.*\s{re.escape(model)}\b.*?\s{key}=)(\S+)(.*)$", re.M | re.I)
    hits = pat.findall(text)
    assert len(hits) == 1, f"expected one {model} line with {key}= in:\n{text}"
    return pat.sub(lambda m: m.group(1) + value + m.group(3), text), hits[0][1]


def _netgen_mos_tolerance(setup: Path, model: str) -> tuple[dict[str, float], list[int]]:
    """{'w': .., 'l': ..} that `setup` gives `model`, and the (1-based) lines that say it.

    The setup is a sequence of `set devices {}` / `lappend devices ...` / `foreach dev $devices {...}`
    blocks; each circuit gets `property "-circuitN $dev" tolerance {w X} {l Y}`."""
    lines = setup.read_text().splitlines()
    starts = [i for i, ln in enumerate(lines) if ln.strip() == "set devices {}"] + [len(lines)]
    found: dict[str, dict[str, float]] = {}
    where: list[int] = []
    for s, e in zip(starts, starts[1:]):
        if not any(ln.split()[:2] == ["lappend", "devices"] and model in ln.split()[2:] for ln in lines[s:e]):
            continue
        for i in range(s, e):
            m = re.search(r'property\s+"-circuit([12]) \$dev"\s+tolerance\s+(.*)$', lines[i])
            if m:
                found[m.group(1)] = {k: float(v) for k, v in re.findall(r"\{(\w+)\s+([-+0-9.eE]+)\}", m.group(2))}
                where.append(i + 1)
    assert set(found) == {"1", "2"}, f"{setup}: no tolerance lines for {model}"
    assert found["1"] == found["2"], f"{setup}: circuit1/circuit2 tolerances differ for {model}: {found}"
    assert {"w", "l"} <= set(found["1"]), f"{setup}: {model} tolerance names no w/l: {found['1']}"
    return found["1"], where


def _sg13g2_mos_overrides(lvs_dir: Path) -> list[str]:
    """Every place in the kit's LVS deck that sets a parameter tolerance on a MOS device class:
    a DSL `tolerance(...)` naming a MOS model (or no literal model at all), or an EqualDeviceParameters /
    equal_parameters inside a Ruby class (name or base class) or method whose name says MOS."""
    out = []
    for f in sorted(lvs_dir.rglob("*.lvs")):
        cls = meth = ""
        for n, ln in enumerate(f.read_text().splitlines(), 1):
            code = ln.split("#", 1)[0]
            if re.match(r"\s*class\s", code):
                cls, meth = code.strip(), ""
            elif m := re.match(r"(\s*)def\s+(\w+)", code):
                meth = m.group(2)
                if not m.group(1):              # a top-level method: outside any class
                    cls = ""
            if t := re.search(r"\btolerance\s*\((.*)", code):
                if re.search(r"mos", code, re.I) or not re.match(r"\s*['\"]", t.group(1)):
                    out.append(f"{f.name}:{n}: {ln.strip()}")
            elif re.search(r"EqualDeviceParameters|equal_parameters\s*=", code) and re.search(r"mos", f"{cls} {meth}", re.I):
                out.append(f"{f.name}:{n} (in {cls or '-'} / {meth or '-'}): {ln.strip()}")
    return out


# ------------------------------------------------------------------------------------------ DRC
@pytest.mark.parametrize("below", [True, False], ids=["rule_minus_5nm_fails", "at_rule_clean"])
def test_sky130_met1_gap(sky, below):
    """Magic drc(full) and KLayout sky130A_mr.drc: met1 tongue from the tap ring (not floating: m1.x)
    to `gap` left of the device's S stripe."""
    _need("magic", "klayout")
    gap = _gap(sky, below)
    tag = f"bnd_m1gap_{'below' if below else 'at'}"
    ly, top, dev, sp = wrap_mos(sky, "nmos", W_UM, L_UM, nf=1, name=tag)
    ring, s = top.dbbox(), dev.port("s").box
    top.shapes(sky.layer(ly, "met1")).insert(kdb.DBox(ring.left + 0.1, s.bottom, s.left - gap, s.bottom + 0.3))
    gds, _, d = write_sky(ly, top, sp, f"boundary/{tag}")
    res = {r.deck: r for r in sky.signoff.drc(gds, top.name, d)}
    # the rule ids the two decks print for the met1 spacing (KLayout's is the kit's own rule id)
    ids = {"magic drc(full)": "met1.2", "klayout sky130A_mr.drc": sky.rule_id("met1.space")}
    assert set(res) == set(ids) | {"magic antennacheck (flattened)"}, f"decks run: {sorted(res)}"
    assert res["magic antennacheck (flattened)"].clean, res["magic antennacheck (flattened)"].errors_by_rule
    for deck, r in ((d, res[d]) for d in ids):
        if below:
            assert r.errors_by_rule.get(ids[deck], 0) >= 1, f"{deck}: gap {gap} not flagged as {ids[deck]}: {r.errors_by_rule}"
            assert set(r.errors_by_rule) == {ids[deck]}, f"{deck}: more than the spacing rule: {r.errors_by_rule}"
        else:
            assert r.clean and r.total == 0, f"{deck}: gap {gap} (= rule) flagged: {r.errors_by_rule} ({r.report})"


@pytest.mark.parametrize("below", [True, False], ids=["rule_minus_5nm_fails", "at_rule_clean"])
def test_sg13g2_met1_gap(ihp, below):
    """The kit's run_drc.py (full deck): a Metal1 bar `gap` right of the wrapped device's outermost
    Metal1 (its tap ring). The bar is no wider than the wide-metal threshold and runs 2x that, so only
    the plain spacing rule (M1.b) applies to it."""
    _need("klayout")
    gap = _gap(ihp, below)
    tag = f"BND_M1GAP_{'BELOW' if below else 'AT'}"
    ly, top, pins, lines, _ = build_grid([dict(kind="nmos", w=W_UM, l=L_UM, nf=1, gate="top", dummies=0)], name=tag)
    bb = kdb.Region(top.begin_shapes_rec(ihp.layer(ly, "met1"))).bbox().to_dtype(ly.dbu)
    w = ihp.rule("met1.wide_width")
    h = 2 * w
    assert w * h >= ihp.rule("met1.area") and w >= ihp.rule("met1.width")
    cy = ihp.snap(bb.center().y)
    top.shapes(ihp.layer(ly, "met1")).insert(kdb.DBox(bb.right + gap, cy - h / 2, bb.right + gap + w, cy + h / 2))
    gds, _ = write_sg(ly, top, pins, lines, SG_OUT / "boundary" / tag)
    res = ihp.signoff.drc(gds, top.name, SG_OUT / "boundary" / tag / "drc")
    assert len(res) == 1, f"decks run: {[r.deck for r in res]}"
    r, rid = res[0], ihp.rule_id("met1.space")
    if below:
        assert r.errors_by_rule.get(rid, 0) >= 1, f"gap {gap} not flagged as {rid}: {r.errors_by_rule}"
        assert set(r.errors_by_rule) == {rid}, f"more than the spacing rule: {r.errors_by_rule}"
    else:
        assert r.clean and r.total == 0, f"gap {gap} (= rule) flagged: {r.errors_by_rule} ({r.report})"


# ------------------------------------------------------------------------------------------ LVS: SKY130
def _sky_setup() -> Path:
    # MOS block of the kit's Netgen setup: 'property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}' at line 183,
    # the same for -circuit2 at line 192 (sky130A_setup.tcl as installed here); read, never copied, below
    return _pdk() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"


def test_sky130_netgen_mos_tolerance(sky):
    tol, where = _netgen_mos_tolerance(_sky_setup(), sky.model("nmos"))
    assert all(0 < tol[p] < 0.5 for p in ("w", "l")), tol
    gate = TABLE["gates"]["lvs_size_tolerance"]["sky130"]         # written down in spec/spec.json
    assert (tol["w"], tol["l"]) == (gate["w"], gate["l"]), f"the kit's Netgen setup now says {tol}, spec.json {gate}"
    # the value the tests below straddle (1 % for w and l in the kit seen here, lines 183/192)
    assert len(where) == 2, where


CASES = [(p, sign, over) for p in ("w", "l") for sign in (+1, -1) for over in (True, False)]


def _case_id(c) -> str:
    p, sign, over = c
    return f"{p}_sch_{'larger' if sign > 0 else 'smaller'}_{'just_over_fails' if over else 'just_under_matches'}"


@pytest.mark.parametrize("param,sign,over", CASES, ids=[_case_id(c) for c in CASES])
def test_sky130_lvs_size_tolerance(sky, param, sign, over):
    """Drawn W x L = W_UM x L_UM; the schematic's W (or L) moved by the Netgen tolerance x (1 +- MARGIN)."""
    _need("magic", "netgen")
    model = sky.model("nmos")
    tol = _netgen_mos_tolerance(_sky_setup(), model)[0][param]
    tag = f"bnd_lvs_{_case_id((param, sign, over))}"
    ly, top, dev, sp = wrap_mos(sky, "nmos", W_UM, L_UM, nf=1, name="bnd_lvs")
    drawn = {"w": W_UM, "l": L_UM}[param]
    r = tol * (1 + MARGIN) if over else tol * (1 - MARGIN)
    val = _rel_offset(drawn, r, sign)
    sp2, old = _set_param(sp, model, param, f"{val:.12g}")
    assert float(old) == drawn, (old, drawn)
    gds, spf, d = write_sky(ly, top, sp2, f"boundary/{tag}")
    lv = sky.signoff.lvs(gds, top.name, spf, d)
    if not over:
        assert lv.match and lv.property_errors == 0, f"{param}: {drawn} vs {val} (within {tol}) refused: {lv.messages}"
        return
    assert not lv.match and lv.property_errors >= 1, f"{param}: {drawn} vs {val} (beyond {tol}) passed ({lv.report})"
    # Netgen's own line for it: '<p> circuit1: <layout>   circuit2: <schematic>   (delta=..%, cutoff=..%)'
    line = next((m for m in lv.messages if re.match(rf"{param} circuit1: ", m)), None)
    assert line, f"no '{param} circuit1:' property line: {lv.messages}"
    m = re.search(r"delta=([0-9.eE+-]+)%, cutoff=([0-9.eE+-]+)%", line)
    assert m, line
    assert float(m.group(2)) == pytest.approx(100 * tol), f"Netgen used cutoff {m.group(2)} %, the setup says {tol}"
    assert float(m.group(1)) == pytest.approx(100 * r, rel=1e-2), f"Netgen's delta {m.group(1)} % is not {100 * r:.4g} %"


@pytest.mark.parametrize("over", [True, False], ids=["one_grid_step_just_over_fails", "one_grid_step_just_under_matches"])
def test_sky130_lvs_drawn_grid_step(sky, over):
    """The same boundary through the drawing: drawn W one grid step under the schematic W, at the two
    grid-exact widths between which one step crosses the tolerance (2g / (2a + g) = tol at a = g/tol - g/2)."""
    _need("magic", "netgen")
    tol = _netgen_mos_tolerance(_sky_setup(), sky.model("nmos"))[0]["w"]
    g = sky.grid_um
    a = sky.snap_up(g / tol - g / 2 + 1e-9) - (g if over else 0.0)
    a = sky.snap(a)
    assert a >= sky.rule("mos.w_min"), f"{a} µm is under the kit's minimum W"
    assert (2 * g / (2 * a + g) > tol) == over
    tag = f"bnd_lvs_draw_{'over' if over else 'under'}"
    ly, top, dev, sp = wrap_mos(sky, "nmos", sky.snap(a + g), L_UM, nf=1, name="bnd_lvs_draw", w_draw=a)
    gds, spf, d = write_sky(ly, top, sp, f"boundary/{tag}")
    lv = sky.signoff.lvs(gds, top.name, spf, d)
    if over:
        assert not lv.match and lv.property_errors >= 1, f"drawn {a} vs {a + g}: passed ({lv.report})"
    else:
        assert lv.match and lv.property_errors == 0, f"drawn {a} vs {a + g}: refused: {lv.messages}"


# ------------------------------------------------------------------------------------------ LVS: SG13G2
def _sg_lvs_dir() -> Path:
    return _pdk() / "ihp-sg13g2/libs.tech/klayout/tech/lvs"


def _sg13g2_tolerance() -> float:
    """The kit's deck sets no MOS tolerance: KLayout's default applies. Tolerances the deck does set:
    rule_decks/custom_devices.lvs:85-89 (inductor w/s/d 5 %), :141-144 (diode A/P 1 %); the MOS class
    is rule_decks/custom_reader.lvs:376-380 (create_mos, a plain DeviceClassMOS4Transistor)."""
    d = _sg_lvs_dir()
    assert (d / "run_lvs.py").exists(), f"no run_lvs.py in {d}"
    over = _sg13g2_mos_overrides(d)
    assert not over, "the SG13G2 LVS deck now sets a MOS tolerance: " + "; ".join(over)
    return KLAYOUT_DEFAULT_REL_TOL


def test_sg13g2_deck_sets_no_mos_tolerance():
    _sg13g2_tolerance()
    # the deck's own tolerances are found by the same scan (so it would see a MOS one)
    seen = []
    for f in sorted(_sg_lvs_dir().rglob("*.lvs")):
        seen += [f"{f.name}:{n}" for n, ln in enumerate(f.read_text().splitlines(), 1)
                 if "EqualDeviceParameters::new" in ln.split("#", 1)[0]]
    assert seen, "no EqualDeviceParameters at all in the SG13G2 LVS deck: the scan reads the wrong files"


def _mos4_netlists_equal(w2: float) -> bool:
    """One MOS4 (W=1, L=0.5) against the same with W=w2, compared by klayout.db's NetlistComparer."""
    def one(w: float) -> kdb.Netlist:
        nl = kdb.Netlist()
        dc = kdb.DeviceClassMOS4Transistor()
        dc.name = "nmos"
        nl.add(dc)
        c = kdb.Circuit()
        c.name = "TOP"
        nl.add(c)
        dev = c.create_device(dc, "M1")
        dev.set_parameter("W", w)
        dev.set_parameter("L", 0.5)
        for t in ("D", "G", "S", "B"):
            net = c.create_net(t)
            c.connect_pin(c.create_pin(t), net)
            dev.connect_terminal(t, net)
        return nl
    return kdb.NetlistComparer().compare(one(1.0), one(w2))


def test_klayout_default_tolerance():
    """Measure the relative W tolerance KLayout applies when the deck sets none (bisection on the
    mean-relative difference); it must be the value the SG13G2 tests below straddle."""
    lo, hi = 1e-12, 1e-2
    assert _mos4_netlists_equal(_rel_offset(1.0, lo, +1)) and not _mos4_netlists_equal(_rel_offset(1.0, hi, +1))
    for _ in range(60):
        mid = (lo * hi) ** 0.5
        if _mos4_netlists_equal(_rel_offset(1.0, mid, +1)):
            lo = mid
        else:
            hi = mid
    assert lo == pytest.approx(KLAYOUT_DEFAULT_REL_TOL, rel=1e-3), f"KLayout's default tolerance is now {lo:.4g}"
    gate = TABLE["gates"]["lvs_size_tolerance"]["ihp-sg13g2"]     # written down in spec/spec.json
    assert gate["w"] == gate["l"] == KLAYOUT_DEFAULT_REL_TOL, gate


# every parameter on both sides, as on SKY130 (l smaller added for issue 33)
SG_CASES = CASES


@pytest.mark.parametrize("param,sign,over", SG_CASES, ids=[_case_id(c) for c in SG_CASES])
def test_sg13g2_lvs_size_tolerance(ihp, param, sign, over):
    """Drawn W x L = W_UM x L_UM; the schematic's w (or l) moved by KLayout's tolerance x (1 +- MARGIN)."""
    _need("klayout")
    tol = _sg13g2_tolerance()
    tag = f"BND_LVS_{_case_id((param, sign, over)).upper()}"
    ly, top, pins, lines, _ = build_grid([dict(kind="nmos", w=W_UM, l=L_UM, nf=1, gate="top", dummies=0)], name="BND_LVS")
    model = ihp.model("nmos")
    drawn = {"w": W_UM, "l": L_UM}[param]
    r = tol * (1 + MARGIN) if over else tol * (1 - MARGIN)
    val = _rel_offset(drawn, r, sign)
    gds, cdl = write_sg(ly, top, pins, lines, SG_OUT / "boundary" / tag)
    text, old = _set_param(cdl.read_text(), model, param, f"{val:.12g}u")
    assert float(old.rstrip("u")) == drawn, (old, drawn)
    cdl.write_text(text)
    lv = ihp.signoff.lvs(gds, top.name, cdl, SG_OUT / "boundary" / tag / "lvs")
    if not over:
        assert lv.match and lv.property_errors == 0, f"{param}: {drawn} vs {val!r} (within {tol}) refused: {lv.messages}"
        return
    assert not lv.match and lv.property_errors >= 1, f"{param}: {drawn} vs {val!r} (beyond {tol}) passed ({lv.report})"
    assert any("size mismatch" in m or "parameters" in m for m in lv.messages), lv.messages

# ==============================================================================================================
# 4, 5, 6. Guard-ring contacts, density, rail current
# ==============================================================================================================
BUILD = Path(__file__).resolve().parents[1] / "build"
OVER_DENSITY = 0.005        # the step past a density limit: 0.5 % of the tile area, absolute
OVER_CURRENT = 1.01         # and past a rail's current: 1 % over what the drawn rail carries


def quiet(*a):
    pass


# ------------------------------------------------------------------------------------------ 1. ring contacts
def _ring_with_contact_gap(k, side: str, gap_um: float):
    """A p-tap ring drawn by the library, with the tap contacts after one contact near the middle of `side`
    removed and one contact put back `gap_um` (centre to centre) after it. Returns (check, anchor, new) with
    the centres' position along the side (µm)."""
    circ = P.guard_ring(k, "p", 6.0, 4.0)
    ly, cell, ring = circ.cell.layout(), circ.cell, circ.rings[0]
    assert P.ring_is_continuous(ly, cell, ring), "the ring must be closed before contacts are removed"
    dbu = ly.dbu
    cut = k.extra["tap_contact"]
    pitch = round((k.rule(f"{cut}.size") + k.rule(f"{cut}.space")) / dbu)
    gap = round(gap_um / dbu)
    assert abs(gap * dbu - gap_um) < 1e-9, f"gap {gap_um} um is not on the {dbu} um database grid"
    cell.flatten(True)
    shapes = cell.shapes(k.layer(ly, cut))
    h = ring.hole.to_itype(dbu)
    if side == "bottom":
        on_side, along = (lambda b: b.center().y < h.bottom), (lambda b: b.center().x)
    else:
        on_side, along = (lambda b: b.center().x < h.left), (lambda b: b.center().y)
    mine = sorted((s for s in shapes.each() if on_side(s.bbox())), key=lambda s: along(s.bbox()))
    mid = (along(mine[0].bbox()) + along(mine[-1].bbox())) / 2
    anchor = min(mine, key=lambda s: abs(along(s.bbox()) - mid)).bbox()
    a = along(anchor)
    # the next contact kept lies one to two pitches after the new one: no second gap near the limit
    assert along(mine[-1].bbox()) >= a + gap + pitch, f"{side} side too short for a {gap_um} um gap"
    for s in [s for s in mine if a < along(s.bbox()) < a + gap + pitch]:
        shapes.erase(s)
    shapes.insert(anchor.moved(gap, 0) if side == "bottom" else anchor.moved(0, gap))
    # the gap drawn is the one asked for: the widest step between neighbouring contacts on the side
    pos = sorted(along(s.bbox()) for s in shapes.each() if on_side(s.bbox()))
    assert max(b - a_ for a_, b in zip(pos, pos[1:])) == gap
    return P.ring_is_continuous(ly, cell, ring), a * dbu, (a + gap) * dbu


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["bottom", "left"])
def test_ring_contact_gap_at_limit_passes_one_pitch_over_fails(kit, side):
    k = odp.kit(kit)
    cut = k.extra["tap_contact"]
    # as ring_is_continuous derives it: contacts at their pitch (size + space), no gap longer than two
    # pitches, i.e. a centre-to-centre step of at most 2 x pitch + size
    pitch = k.rule(f"{cut}.size") + k.rule(f"{cut}.space")
    max_gap = 2 * pitch + k.rule(f"{cut}.size")
    at, _, _ = _ring_with_contact_gap(k, side, max_gap)
    assert at, f"{kit}: a {max_gap:.3f} um contact gap (the allowed maximum) was refused: {at}"
    over, a, b = _ring_with_contact_gap(k, side, max_gap + pitch)
    assert not over, f"{kit}: a {max_gap + pitch:.3f} um contact gap (one pitch over) passed"
    assert len(over.gaps) == 1, over.gaps
    msg = over.gaps[0]
    assert msg.startswith(f"{cut} missing on {side} side at "), msg
    assert f"{a:.3f}" in msg and f"{b:.3f}" in msg, f"the gap {a:.3f}..{b:.3f} um is not where {msg!r} says"


# ------------------------------------------------------------------------------------------ 2. tile density
TILE_UM = 20.0      # far below every density window (SG13G2 MFil_h_w): the window rules see the global figure


def _tile(k, name: str, layer: str, density: float) -> tuple[kdb.Layout, kdb.Cell, float]:
    """A TILE_UM square tile: its prBoundary and one uniform band of `layer` across its whole width, tall
    enough for `density` of the tile area (on the kit grid; the figure drawn is returned)."""
    ly = k.new_layout()
    top = ly.create_cell(name)
    top.shapes(k.layer(ly, "prbound")).insert(kdb.DBox(0, 0, TILE_UM, TILE_UM))
    h = k.snap(density * TILE_UM)
    top.shapes(k.layer(ly, layer)).insert(kdb.DBox(0, 0, TILE_UM, h))
    drawn = h / TILE_UM
    assert abs(drawn - density) < 1e-9, f"{density} of a {TILE_UM} um tile is off the {k.grid_um} um grid"
    return ly, top, drawn


def _write(ly, top, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{top.name}.gds"
    ly.write(str(gds))
    return gds


def _sky130_deck_limit(k, metal: str) -> tuple[float, str]:
    """(minimum uncovered-area fraction, rule id) of `metal` in the kit's density deck, found by the metal's
    GDS layer: met_min_ca_density.lydrc:30 `m1_wildcard = "68/..."`, :88 `if m1_ca_density &lt; 0.4`,
    :90 `chip_boundary.output("m1.pd.1d", ...)` (the deck's only density rules; no windowed one)."""
    deck = Path(k.extra["pdk_dir"]) / "libs.tech/klayout/drc/met_min_ca_density.lydrc"
    assert deck.exists(), f"sky130 density deck missing: {deck}"
    text = deck.read_text()
    m = re.search(rf'^(\w+)_wildcard = "{k.gds(metal)[0]}/', text, re.M)
    assert m, f"{deck.name}: no wildcard for {metal} (GDS layer {k.gds(metal)[0]})"
    pre = m.group(1)
    lim = re.search(rf"^if {pre}_ca_density &lt; ([0-9.]+)\s*\n\s*(?:#.*\n\s*)*chip_boundary\.output\(\"([^\"]+)\"",
                    text, re.M)
    assert lim, f"{deck.name}: no '{pre}_ca_density' limit"
    return float(lim.group(1)), lim.group(2)


def test_density_boundary_sky130():
    """The deck's 'ca' rule is a minimum of the UNCOVERED fraction (1 - metal density): met1 with its uncovered
    fraction 0.5 % under the minimum fails it, met1 exactly at the minimum passes."""
    k = odp.kit("sky130")
    assert shutil.which("klayout"), "klayout not on PATH: the sky130 density deck cannot run"
    ca_min, rule = _sky130_deck_limit(k, "met1")
    out = BUILD / k.name / "tests" / "boundary" / "density"
    seen = {}
    for case, ca in (("over", ca_min - OVER_DENSITY), ("at", ca_min)):
        ly, top, drawn = _tile(k, f"dens_{case}", "met1", 1 - ca)
        res = sky130_density(_write(ly, top, out / case), top.name, out / case / "deck")
        seen[case] = res.errors_by_rule
        assert all(k.signoff.is_density_rule(r) for r in res.errors_by_rule), res.errors_by_rule
    assert seen["over"] == {rule: 1}, (f"met1 uncovered {ca_min - OVER_DENSITY:.3f} < {ca_min} ({rule}): "
                                       f"deck reported {seen['over']}")
    assert seen["at"] == {}, f"met1 uncovered {ca_min} (at the {rule} minimum): deck reported {seen['at']}"


def test_density_boundary_sg13g2():
    """Metal1 0.5 % under its global minimum (Mn.j, k.rule('met1.density_min')) fails that rule in the kit's
    run_drc.py with density on; at the minimum the rule is absent. The tile has nothing else, so the other
    layers' minima fail too: only Metal1's density rules are looked at."""
    k = odp.kit("ihp-sg13g2")
    run_drc = k.signoff.RUN_DRC
    assert run_drc.exists(), f"SG13G2 DRC runner missing: {run_drc}"
    d_min, rule = k.rule("met1.density_min"), k.rule_id("met1.density_min")
    # the deck reads its limits from sg13g2_tech_mod.json (density.drc get_drc_values), the kit from
    # sg13g2_tech.json (odp/kit/sg13g2.py:148): they must be one number for this test to mean anything
    deck_json = k.extra["kit_dir"] / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    deck_rules = json.loads(deck_json.read_text())["drc_rules"]
    key = re.search(r"\[(\w+)\]", k.rules["met1.density_min"].source).group(1)      # 'M1_j'
    assert deck_rules[key] == d_min, f"{deck_json.name} {key} = {deck_rules[key]}, kit {d_min}"
    # the windowed rules (M1Fil.h/k, density.drc 'MetalFil') use MFil_h_w windows: a smaller tile is one window
    # clipped to the prBoundary, so the windowed figure is the global one and M1Fil.h (25 %) stays quiet
    assert TILE_UM < deck_rules["MFil_h_w"], f"tile {TILE_UM} um is not below the {deck_rules['MFil_h_w']} um window"
    layer_prefix = rule.split(".")[0]            # 'M1': M1.j, M1.k and the windowed M1Fil.* rules
    out = BUILD / k.name / "tests" / "boundary" / "density"
    seen = {}
    for case, d in (("under", d_min - OVER_DENSITY), ("at", d_min)):
        ly, top, drawn = _tile(k, f"dens_{case}", "met1", d)
        res = k.signoff.drc(_write(ly, top, out / case), top.name, out / case / "drc", density=True)
        errs = {r: n for dr in res for r, n in dr.errors_by_rule.items()}
        assert any(k.signoff.is_density_rule(r) for r in errs), f"{case}: the density deck reported nothing: {errs}"
        seen[case] = {r: n for r, n in errs.items() if k.signoff.is_density_rule(r) and r.startswith(layer_prefix)}
    assert seen["under"] == {rule: 1}, (f"Metal1 at {d_min - OVER_DENSITY:.3f} < {d_min} ({rule}, global): "
                                        f"Metal1 density rules reported {seen['under']}")
    assert seen["at"] == {}, f"Metal1 at {d_min} (the {rule} minimum): Metal1 density rules reported {seen['at']}"


# ------------------------------------------------------------------------------------------ 3. rail current
def _routed_rail(k, i_rms_ma: float):
    """Two ECRL buffers whose 'pc' rail is routed on M1..M3, sized for i_rms_ma."""
    b = odp.ecrl.gate(k, "buf")
    places = [Place(b, 0, 0, "u1"), Place(b, k.snap(b.params["width_um"] + 4), 0, "u2")]
    nets = {"x": [("u1", "out"), ("u2", "a")], "xb": [("u1", "outb"), ("u2", "ab")],
            "vss": [("u1", "vss"), ("u2", "vss")], "pc": [("u1", "pc"), ("u2", "pc")]}
    pins = {"pc": pin_port(k, "pc", "M3", -4.0, -4.0), "vss": pin_port(k, "vss", "M3", -6.0, -4.0)}
    return do_route(k, places, nets, pins=pins, rails={"pc": Rail(i_rms_ma=i_rms_ma)}, name="rail_boundary",
                    log=quiet)


def _flagged(k, r, net: str, i: float) -> set[str]:
    """Layers rail_width_problems names for `net` at current i (mA)."""
    return {p.split(": ")[1].split(" ")[0] for p in rail_width_problems(k, r, {net: i})}


@pytest.mark.parametrize("kit", KITS)
def test_rail_current_at_drawn_capacity_passes_one_percent_over_fails(kit):
    k = odp.kit(kit)
    i_sized = round(0.6 * k.current_density["met2"].rms_ma, 3)     # about 0.6 um of met2 by the table
    r = _routed_rail(k, i_sized)
    assert rail_width_problems(k, r) == [], "the rail fails the current it was sized for"
    pieces = rail_capacity(k, r, "pc")
    sized = {rs.metal: rs for rs in r.rails if rs.net == "pc"}
    metals = [p for p in pieces if p.per == "um"]
    vias = [p for p in pieces if p.per == "cut"]
    assert metals and {p.layer for p in metals} <= set(sized), (f"rail drawn on {[p.layer for p in metals]}, "
                                                                f"sized on {list(sized)}")
    assert vias, "no via of the rail was found"
    for p in metals:
        # the narrowest drawn place of the rail is the width it was sized to: the check reads the drawing
        assert abs(p.amount - sized[p.layer].width_um) < k.dbu / 2, (p, sized[p.layer].width_um)
        assert p.carries_ma == p.amount * k.current_density[p.layer].rms_ma
    for p in vias:
        assert p.amount >= _sized_cuts(sized, p.layer), (p, _sized_cuts(sized, p.layer))
    carried = min(p.carries_ma for p in pieces)
    assert carried >= i_sized
    assert rail_width_problems(k, r, {"pc": carried}) == [], f"the rail fails {carried} mA, what it carries"
    weakest = {p.layer for p in pieces if p.carries_ma == carried}
    assert _flagged(k, r, "pc", carried * OVER_CURRENT) == weakest
    # each layer's own boundary: not named at what it carries, named 1 % over it
    for p in pieces:
        assert p.layer not in _flagged(k, r, "pc", p.carries_ma), p
        assert p.layer in _flagged(k, r, "pc", p.carries_ma * OVER_CURRENT), p
    msg = rail_width_problems(k, r, {"pc": carried * OVER_CURRENT})[0]
    assert msg.startswith("rail pc: ") and "mA rms <" in msg, msg
    # a neck of half the wire's width cut into a straight run of the rail is the narrowest place it reports
    lay, w, necked = _necked(k, r.wires["pc"])
    neck = {p.layer: p for p in rail_capacity(k, dataclasses.replace(r, wires={**r.wires, "pc": necked}), "pc")}
    assert abs(neck[lay].amount - w / 2) < k.dbu / 2, (neck[lay], w / 2)


def _necked(k, wires):
    """`wires` with a notch of half the width cut from one side of a straight run of the merged metal (three
    widths long, nothing else of the net within a width of it). Returns (layer, width, new wires)."""
    dbu = k.dbu
    for lay, box in sorted(wires, key=lambda x: -max(x[1].width(), x[1].height())):
        metal = kdb.Region([b.to_itype(dbu) for m, b in wires if m == lay]).merged()
        w, c, hz = min(box.width(), box.height()), box.center(), box.width() > box.height()
        run = (kdb.DBox(c.x - 1.5 * w, box.bottom, c.x + 1.5 * w, box.top) if hz
               else kdb.DBox(box.left, c.y - 1.5 * w, box.right, c.y + 1.5 * w))
        near = run.enlarged(0, w) if hz else run.enlarged(w, 0)
        if not ((metal & kdb.Region(near.to_itype(dbu))) ^ kdb.Region(run.to_itype(dbu))).is_empty():
            continue
        notch = (kdb.DBox(c.x - w / 2, box.bottom, c.x + w / 2, box.bottom + w / 2) if hz
                 else kdb.DBox(box.left, c.y - w / 2, box.left + w / 2, c.y + w / 2))
        rest = (metal - kdb.Region(notch.to_itype(dbu))).decompose_trapezoids_to_region()
        return lay, w, [x for x in wires if x[0] != lay] + [(lay, p.bbox().to_dtype(dbu)) for p in rest.each()]
    raise AssertionError("no straight run of the rail three widths long to cut a neck into")


def _sized_cuts(sized: dict, cut: str) -> int:
    """Cuts per via the sizing asked for on `cut` (the larger figure of the two metals it joins)."""
    return max(rs.cut_counts.get(cut, 0) for rs in sized.values())


# ==============================================================================================================
# 7. Antenna ratio
# ==============================================================================================================
ANT_PAST, ANT_INSIDE = 1.02, 0.98      # the ratio drawn: the kit's limit x (1 + 2 %) fails, x (1 - 2 %) is clean
ANT_AGREE = 0.01                       # the tool's own ratio and the ratio computed independently from the drawn geometry agree within 1 %
ANT_METAL = "met2"                     # the "gate reached only by a long metal2 run"


def _net_metal(k, top: kdb.Cell, layer: str, seed: kdb.DBox) -> kdb.Region:
    """The drawn `layer` (whole hierarchy, merged) that touches `seed`: one net's share of that metal."""
    dbu = top.layout().dbu
    return kdb.Region(top.begin_shapes_rec(k.layer(top.layout(), layer))).merged().interacting(
        kdb.Region(seed.to_itype(dbu)))


def _gate_area_um2(k, top: kdb.Cell) -> float:
    """Poly over diffusion in the whole layout: the one transistor's channel, W x L."""
    ly = top.layout()
    reg = lambda n: kdb.Region(top.begin_shapes_rec(k.layer(ly, n)))
    return (reg("poly") & reg("diff")).area() * ly.dbu ** 2


def _antenna_run(k, top: kdb.Cell, dev, length_of) -> tuple[kdb.Region, kdb.DBox]:
    """A Via1 landing on the gate's Metal1 strap and one straight Metal2 run up from it, `length_of(width, a_m1)`
    long (a_m1: the gate net's Metal1 area with the landing, µm²). The run encloses the landing by one Metal2
    width on three sides: a via whose (Magic) contact tile reaches the run's edge takes that edge out of Magic's
    sidewall count. The wire touches the gate only: no S/D (a diffusion on the net is a diode/tiedown).
    Returns (the gate net's Metal1, the run)."""
    ly = top.layout()
    strap = dev.port("g").box
    c = strap.center()
    land = via_stack(k, top, kdb.DBox(c.x - 0.01, c.y - 0.01, c.x + 0.01, c.y + 0.01), "met1", ANT_METAL)
    m1 = _net_metal(k, top, "met1", strap)
    for t in ("s", "d"):
        for p in dev.ports[t]:
            assert m1.interacting(kdb.Region(p.box.to_itype(ly.dbu))).is_empty(), f"gate net touches the {t} stripe"
    e = k.rule(f"{ANT_METAL}.width")
    width = land.width() + 2 * e
    length = k.snap(length_of(width, m1.area() * ly.dbu ** 2))
    run = kdb.DBox(land.left - e, land.bottom - e, land.right + e, land.bottom - e + length)
    top.shapes(k.layer(ly, ANT_METAL)).insert(run)
    return m1, run


# ------------------------------------------------------------------------------------------ SKY130: Magic
def _magic_tech() -> Path:
    return _pdk() / "sky130A/libs.tech/magic/sky130A.tech"


def _magic_sections(tech: Path) -> list[tuple[str, list[str]]]:
    """(section, tokens) of every non-comment line inside a section of a Magic tech file."""
    out, section = [], None
    for ln in tech.read_text().splitlines():
        s = ln.split("#", 1)[0].strip()
        if not s:
            continue
        if section is None:
            section = s.split()[0]
        elif s == "end":
            section = None
        else:
            out.append((section, s.split()))
    return out


def _magic_antenna_rule(tech: Path, name: str) -> dict:
    """What the tech file says of the Magic type named `name` (e.g. 'met2'): its plane (the name antennacheck
    prints), the extract section's `model`, its `antenna` line (kind, gate ratio = the limit without a diode)
    and its thickness from the `height` line (µm), found through the type's names and the aliases holding it."""
    lines = _magic_sections(tech)
    plane, names = next(((t[0].lstrip("-"), set(t[1].split(","))) for s, t in lines
                         if s == "types" and name in t[1].split(",")), (None, set()))
    assert plane, f"{tech.name}: no type named {name}"
    names |= {t[0] for s, t in lines if s == "aliases" and names & {x.lstrip("*") for x in t[1].split(",")}}
    ext = [t for s, t in lines if s == "extract"]
    model = [t[1] for t in ext if t[0] == "model"]
    ant = [t for t in ext if t[0] == "antenna" and names & set(t[1].split(","))]
    height = [t for t in ext if t[0] == "height" and names & set(t[1].split(","))]
    assert len(model) == 1 and len(ant) == 1 and len(height) == 1, (model, ant, height)
    return {"plane": plane, "model": model[0], "kind": ant[0][2], "limit": float(ant[0][3]),
            "thick_um": float(height[0][3]), "line": " ".join(ant[0])}


@pytest.mark.parametrize("past", [True, False], ids=["limit_x1.02_fails", "limit_x0.98_clean"])
def test_sky130_antenna_ratio(sky, past):
    """Magic antennacheck (the sign-off's 'magic antennacheck (flattened)'): with `model partial` each plane is
    held alone, so the metal2 step sees the net's metal2 only; `sidewall`: its perimeter x the layer's thickness,
    over the gate area; flagged when the ratio is over the `antenna` line's first figure (no diode on the net)."""
    _need("magic", "klayout")
    rule = _magic_antenna_rule(_magic_tech(), ANT_METAL)
    assert rule["model"] == "partial" and rule["kind"] == "sidewall", rule
    lim, t = rule["limit"], rule["thick_um"]
    target = lim * (ANT_PAST if past else ANT_INSIDE)
    tag = f"bnd_ant_{'past' if past else 'inside'}"
    ly, top, dev, sp = wrap_mos(sky, "nmos", W_UM, sky.rule("mos.l_min"), nf=1, name=tag)
    a_gate = _gate_area_um2(sky, top)
    # a rectangle: perimeter 2 (width + length) = target x gate area / thickness
    _, run = _antenna_run(sky, top, dev, lambda w, a_m1: target * a_gate / (2 * t) - w)
    m2 = _net_metal(sky, top, ANT_METAL, run)
    ratio_geom = m2.perimeter() * ly.dbu * t / a_gate
    assert ratio_geom == pytest.approx(target, rel=1e-3), f"drawn ratio {ratio_geom:.2f}, meant {target:.2f}"
    gds, _, d = write_sky(ly, top, sp, f"boundary/{tag}")
    res = {r.deck: r for r in sky.signoff.drc(gds, top.name, d)}
    ant = res.pop("magic antennacheck (flattened)")
    assert set(res) == {"magic drc(full)", "klayout sky130A_mr.drc"}, f"decks run: {sorted(res)}"
    for deck, r in res.items():        # the structure itself is clean on the other decks
        assert r.clean and r.total == 0, f"{deck}: {r.errors_by_rule} ({r.report})"
    seen = antenna_violations(Path(ant.report).read_text())
    run_len = run.height()
    if not past:
        assert ant.clean and not seen, (f"metal2 run {run_len:.3f} um, ratio {ratio_geom:.1f} < {lim:g} ({rule['line']}) "
                                        f"flagged: {ant.errors_by_rule} ({ant.report})")
        return
    key = f"antenna {rule['plane']} (ratio > {lim:g})"
    assert ant.errors_by_rule == {key: 1}, (f"metal2 run {run_len:.3f} um, ratio {ratio_geom:.1f} > {lim:g}: "
                                            f"expected {key!r}, got {ant.errors_by_rule} ({ant.report})")
    assert len(seen) == 1 and seen[0][0] == rule["plane"] and seen[0][2] == lim, seen
    # Magic also counts the Via1 cut on the plane as surface area (+0.0225 µm², +0.04 % here)
    assert seen[0][1] == pytest.approx(ratio_geom, rel=ANT_AGREE), f"Magic's ratio {seen[0][1]}, computed independently {ratio_geom:.2f}"


# ------------------------------------------------------------------------------------------ SG13G2: run_drc.py
def _sg13g2_antenna_rule(k, metal: str) -> dict:
    """Ant.b at `metal` as rule_decks/antenna.drc computes it: the deck's names for the metal (found by its GDS
    layer), the metals its cumulative sum holds (Metal1 up to it), and the limit Ant_b. The deck reads
    sg13g2_tech_mod.json and rule_decks/sg13g2_tech_default.json and keeps `tech_rules.merge(default_rules)`:
    in Ruby the argument's values win, so the default file's Ant_b is the one in force."""
    drc_dir = k.extra["kit_dir"] / "libs.tech/klayout/tech/drc"
    deck = (drc_dir / "rule_decks/antenna.drc").read_text()
    m = re.search(r"^\s*merged_rules = (\w+)\.merge\((\w+)\)", deck, re.M)
    assert m and m.groups() == ("tech_rules", "default_rules"), f"antenna.drc merges its rule files otherwise: {m}"
    default = json.loads((drc_dir / "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    tech_mod = json.loads((k.extra["kit_dir"] / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
                          .read_text())["drc_rules"]
    limit = float(default["Ant_b"] if "Ant_b" in default else tech_mod["Ant_b"])
    var = {v: (int(a), int(b)) for v, a, b in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", deck, re.M)}
    seq = re.findall(r"\[:(\w+),\s*'(\w+)',\s*'([mv])'\]", deck)        # the layers list, bottom-up
    gds = tuple(k.gds(metal))
    i = next(n for n, (v, _, _) in enumerate(seq) if var[v] == gds)
    counted = [next(x for x in k.metal_stack if tuple(k.gds(x)) == var[v]) for v, _, kind in seq[:i + 1] if kind == "m"]
    step = re.search(rf"\{{ met_name: '(\w+)',\s*ratio: \"(\w+)\",\s*add: \"{seq[i][1]}\" \}}", deck)
    assert step, f"antenna.drc: no cumulative step adds {seq[i][1]}"
    assert "value('#{ratio}') >= #{ant_b_ratio}" in deck, "antenna.drc no longer flags Ant.b at the limit itself"
    names = re.findall(r"\{ met_name: '(\w+)'", deck)
    return {"limit": limit, "rule": f"Ant.b_{step.group(1)}", "sum": step.group(2), "metals": counted,
            "rules_up": [f"Ant.b_{n}" for n in names[names.index(step.group(1)):]]}


def _lyrdb_values(report: Path, category: str) -> list[dict]:
    """The named values ({tag: float}) of each item of `category` in a KLayout report."""
    db = rdb.ReportDatabase("")
    db.load(str(report))
    out = []
    for it in db.each_item():
        if db.category_by_id(it.category_id()).path().strip("'\"") == category:
            out.append({db.tag_name(v.tag_id): v.float() for v in it.each_value() if v.tag_id and v.is_float()}
                       | {"_polygons": [v.polygon() for v in it.each_value() if v.is_polygon()]})
    return out


@pytest.mark.parametrize("past", [True, False], ids=["limit_x1.02_fails", "limit_x0.98_clean"])
def test_sg13g2_antenna_ratio(ihp, past):
    """The kit's run_drc.py --antenna (the sign-off's one result): Ant.b at Metal2 = the net's Metal1 + Metal2 area
    over its gate area (GatPoly AND Activ), flagged when >= Ant_b. The steps above Metal2 add nothing here and
    carry the same sum, so they fail with it."""
    _need("klayout")
    rule = _sg13g2_antenna_rule(ihp, ANT_METAL)
    assert rule["metals"] == list(ihp.metal_stack[:ihp.metal_stack.index(ANT_METAL) + 1]), rule
    lim = rule["limit"]
    target = lim * (ANT_PAST if past else ANT_INSIDE)
    tag = f"BND_ANT_{'PAST' if past else 'INSIDE'}"
    ly, top, pins, lines, placed = build_grid([dict(kind="nmos", w=W_UM, l=ihp.rule("mos.l_min"), nf=1, gate="top",
                                                    dummies=0)], name=tag)
    dev = placed[0][3]                 # the first case sits at the origin: its ports are in top coordinates
    a_gate = _gate_area_um2(ihp, top)
    m1, run = _antenna_run(ihp, top, dev, lambda w, a_m1: (target * a_gate - a_m1) / w)
    areas = {"met1": m1.area() * ly.dbu ** 2, ANT_METAL: _net_metal(ihp, top, ANT_METAL, run).area() * ly.dbu ** 2}
    ratio_geom = sum(areas[m] for m in rule["metals"]) / a_gate
    assert ratio_geom == pytest.approx(target, rel=1e-3), f"drawn ratio {ratio_geom:.2f}, meant {target:.2f}"
    out = SG_OUT / "boundary" / tag
    gds, _ = write_sg(ly, top, pins, lines, out)
    res = ihp.signoff.drc(gds, top.name, out / "drc")
    assert len(res) == 1, f"decks run: {[r.deck for r in res]}"
    r = res[0]
    run_len = run.height()
    if not past:
        assert r.clean and r.total == 0, (f"metal2 run {run_len:.3f} um, ratio {ratio_geom:.1f} < {lim:g}: "
                                          f"{r.errors_by_rule} ({r.report})")
        return
    # the failing case fails on the antenna rules only: Ant.b from Metal2 up, once each
    assert r.errors_by_rule == {x: 1 for x in rule["rules_up"]}, (f"metal2 run {run_len:.3f} um, ratio {ratio_geom:.1f} "
                                                                 f">= {lim:g}: {r.errors_by_rule} ({r.report})")
    items = _lyrdb_values(r.report, rule["rule"])
    assert len(items) == 1 and rule["sum"] in items[0], items
    tool = items[0][rule["sum"]]
    assert items[0].get("has_diode") == 0, items[0]
    # the marker is the gate the deck divided by: the one drawn
    gate = sum(p.area() for p in items[0]["_polygons"])
    assert gate == pytest.approx(a_gate, rel=1e-6), (gate, a_gate)
    assert tool == pytest.approx(ratio_geom, rel=ANT_AGREE), f"the deck's {rule['sum']} = {tool}, computed independently {ratio_geom:.3f}"
