"""spec/spec.json against the specification as first written (tests/fixtures/specification-as-first-written.md):
every limit, supply end, phase offset, frequency, Q and seed count of the table is the specification's own, every
bench, planted fault, hand-over view and Phase 2 item it names is an item of spec.json, and each item is either
built (what builds it exists) or a deliverable row of spec/unmet.json. A limit of our own making is refused."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from odp import spec, unmet
from odp.errors import OdpInputError

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "specification-as-first-written.md"
TABLE = spec.load_spec()
ROWS = {r["id"]: r for r in TABLE["rows"]}
KITS = ("sky130", "ihp-sg13g2")


def _text() -> str:
    t = FIXTURE.read_text()
    m = re.search(r"```text\n(.*?)```", t, re.S)
    assert m, f"{FIXTURE}: no text block"
    return " ".join(m.group(1).split())


TEXT = _text()


def _num(pattern: str) -> tuple[str, ...]:
    m = re.search(pattern, TEXT)
    assert m, f"the specification as first written has no match for {pattern!r}"
    return m.groups()


def _limits(row: str) -> dict[str, float]:
    return {k: ROWS[row]["kits"][k]["limit"] for k in KITS}


def test_fixture_is_the_whole_specification():
    # the six table rows, the corner sentence, eight benches, four lettered faults, the CI faults, views, Phase 2
    for words in ("Table:", "Figures held at typical", "Benches:", "Planted faults:", "in CI also",
                  "Hand-over per kit:", "Phase 2:"):
        assert words in TEXT, words
    assert re.findall(r"\((\d)\)", TEXT) == [str(i) for i in range(1, 9)]
    assert re.findall(r"\(([a-d])\)", TEXT) == list("abcd")


def test_table_rows_are_the_specifications_and_no_other_limit_stands():
    table_rows = {"S1", "S2", "S3", "S4", "S5", "S6"}
    assert table_rows <= set(ROWS)
    for rid, r in ROWS.items():
        if rid in table_rows:
            assert "added" not in r["kits"]["sky130"], rid
            continue
        # an added row stands beside a table row, on the same limit or a stricter one, never in its place
        for k in KITS:
            base = r["kits"][k].get("added")
            assert base in table_rows, f"{rid} {k}: a row outside the table must name the row it stands beside"
            assert r["test"] == ROWS[base]["test"]
            lim, blim = r["kits"][k]["limit"], ROWS[base]["kits"][k]["limit"]
            assert (lim >= blim) if r["test"] == "min" else (lim <= blim), (rid, k, lim, blim)


def test_s1_supply_ends_and_count():
    lo_s, hi_s, lo_g, hi_g = map(float, _num(r"peaks of ([\d.]+) to ([\d.]+) V \(SKY130\) and ([\d.]+) to ([\d.]+) V "
                                            r"\(SG13G2\)"))
    ends = {"sky130": [lo_s, hi_s], "ihp-sg13g2": [lo_g, hi_g]}
    assert "adds correctly" in TEXT
    for k in KITS:
        ks = ROWS["S1"]["kits"][k]
        assert ks["limit"] == 0 and ROWS["S1"]["test"] == "max"
        assert sorted(ks["conditions"]["supply_v"]) == ends[k]
        assert sorted(ks["short"]["supply_v"]) == ends[k]
        assert sorted(ks["mc_grid"]["supply_v"]) == ends[k]
        # every sign-off supply of S1 is one of the specification's ends
        for p in ks["signoff"]["judged"]:
            for v in (p["supply_v"] if isinstance(p["supply_v"], list) else [p["supply_v"]]):
                assert v in ends[k], (k, p)
    assert ROWS["S1"]["quantity"].count("512") == 1                      # exhaustive: 2^(4+4+1)
    assert 2 ** 9 == 512


def test_s2_phase_offset():
    (deg,) = _num(r"any one phase off by up to (\d+)°")
    for k in KITS:
        ks = ROWS["S2"]["kits"][k]
        assert ks["limit"] == 0 and ROWS["S2"]["test"] == "max"
        assert sorted(ks["conditions"]["phase_offset_deg"]) == [-int(deg), int(deg)]
        assert sorted(ks["conditions"]["clock"]) == ["pc1", "pc2", "pc3", "pc4"]         # "any one phase"


def test_s3_s4_s5_s6_limits():
    (s3,) = _num(r"energy per cycle within (\d+) % of the extracted-RC model")
    (s4,) = _num(r"generator frequency within (\d+) % of 1/\(2π√\(LC\)\)")
    s5, f_mhz, q = _num(r"efficiency at least (\d+) % at ([\d.]+) MHz with Q = (\d+)")
    s6, seeds = _num(r"phase error at most (\d+)° over (\d+) fixed-seed mismatch runs")
    assert _limits("S3") == {k: int(s3) / 100 for k in KITS} and ROWS["S3"]["test"] == "absmax"
    assert _limits("S4") == {k: int(s4) / 100 for k in KITS} and ROWS["S4"]["test"] == "absmax"
    assert _limits("S5") == {k: int(s5) / 100 for k in KITS} and ROWS["S5"]["test"] == "min"
    assert _limits("S6") == {k: float(s6) for k in KITS} and ROWS["S6"]["test"] == "absmax"
    for k in KITS:
        s5k = ROWS["S5"]["kits"][k]
        assert s5k["conditions"]["f_hz"] == [float(f_mhz) * 1e6] and s5k["conditions"]["q"] == [int(q)]
        for p in s5k["signoff"]["judged"]:
            assert p["f_hz"] == float(f_mhz) * 1e6 and p["q"] == int(q)
        mc = ROWS["S6"]["kits"][k]["mc"]
        assert mc["count"] == int(seeds) and len(spec._seeds(mc["seeds"])) == int(seeds)


def test_s3_is_judged_at_the_operating_frequency():
    # the row as written: at the frequency the adder runs at (13.56 MHz), not at a frequency of our choosing
    (f_mhz,) = _num(r"at ([\d.]+) MHz with Q")
    for k in KITS:
        ks = ROWS["S3"]["kits"][k]
        assert ks["conditions"]["f_hz"] == [float(f_mhz) * 1e6]
        assert all(p["f_hz"] == float(f_mhz) * 1e6 for p in ks["signoff"]["judged"])


def test_every_named_item_is_in_the_spec():
    items = {i["id"]: i for i in TABLE["items"]}
    norm = " ".join(TEXT.split())
    for i in items.values():
        if i.get("source"):                 # from the product description, not the table: said so
            continue
        assert i["spec"] in norm, f"item {i['id']}: {i['spec']!r} is not the specification's wording"
    numbered = {f"bench{n}" for n in re.findall(r"\((\d)\)", TEXT)}
    lettered = {f"fault_{c}" for c in re.findall(r"\(([a-d])\)", TEXT)}
    assert numbered | lettered | {"fault_missized", "fault_short", "fault_open", "view_lef", "view_veriloga",
                                   "view_verilog", "view_datasheet", "p2_2n2p", "p2_cepal", "p2_csa16",
                                   "p2_tolerance", "corners"} <= set(items)


def _exists(ref: str) -> bool:
    path, _, name = ref.partition("::")
    p = ROOT / path
    if not p.is_file():
        return False
    return not name or re.search(rf"^\s*def {re.escape(name)}\b", p.read_text(), re.M) is not None


def test_each_item_is_built_or_listed():
    listed = {u.item for u in unmet.load() if not u.is_figure}
    for i in TABLE["items"]:
        assert i["status"] in ("built", "unmet"), i
        if i["status"] == "built":
            assert i.get("by") and all(_exists(r) for r in i["by"]), f"item {i['id']}: {i.get('by')} not all found"
            assert i["id"] not in listed, f"item {i['id']} is built and listed as not built"
        else:
            assert i["id"] in listed, f"item {i['id']} is not built and spec/unmet.json has no row for it"


def test_item_check_fails_on_a_missing_builder(tmp_path):
    assert _exists("tests/test_spec_written.py::test_each_item_is_built_or_listed")
    assert not _exists("tests/test_spec_written.py::no_such_test")
    assert not _exists("tests/no_such_file.py")


@pytest.mark.parametrize("edit", ["revised", "no_limit", "second_figure"])
def test_a_limit_of_our_own_is_refused(tmp_path, edit):
    d = json.loads((ROOT / "spec" / "spec.json").read_text())
    ks = d["rows"][4]["kits"]["sky130"]
    if edit == "revised":
        ks["limit"], ks["revised"] = 0.40, True
    elif edit == "second_figure":                 # the limit restated beside it in words: stated twice
        ks["limit_text"] = ">= 50 % at 13.56 MHz, Q = 100"
    else:
        del ks["limit"]
    p = tmp_path / "spec.json"
    p.write_text(json.dumps(d))
    with pytest.raises(OdpInputError, match="specification's limit"):
        spec.load_spec(p)


@pytest.mark.parametrize("row,kit,delta", [("S5", "sky130", -0.01), ("S5", "ihp-sg13g2", +0.01),
                                           ("S4", "ihp-sg13g2", +0.001), ("S6", "sky130", +0.05),
                                           ("S3", "sky130", -0.01)])
def test_a_moved_limit_fails_the_written_check(row, kit, delta, monkeypatch):
    """The checks above, fed a table with one limit moved on one kit (either way), must fail."""
    import copy
    moved = copy.deepcopy(TABLE)
    r = next(x for x in moved["rows"] if x["id"] == row)
    r["kits"][kit]["limit"] = round(r["kits"][kit]["limit"] + delta, 6)
    monkeypatch.setitem(globals(), "ROWS", {x["id"]: x for x in moved["rows"]})
    with pytest.raises(AssertionError):
        test_s3_s4_s5_s6_limits()
