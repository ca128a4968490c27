"""spec/unmet.json, the one list (odp.unmet) of figures that miss and deliverables not built, and how odp.spec holds
figures against it: a listed miss with its value passes as UNMET, a listed figure that now passes is STALE, a
changed or new miss fails; no release is tagged while a row lacks its analysis, three attempts and best figure."""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from odp import spec, unmet
from odp.errors import OdpInputError

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
TABLE = spec.load_spec()
S5 = next(r for r in TABLE["rows"] if r["id"] == "S5")["kits"][KIT]["limit"]
POINT = {"corner": "tt", "temp_c": 27, "supply_v": 1.2, "f_hz": 13.56e6, "q": 100}


def _row(value, **over) -> dict:
    u = {"kind": "figure", "row": "S5", "kit": KIT, "profile": "short", "conditions": dict(POINT), "value": value, "limit": S5,
         "unit": "ratio", "measured_by": "make pcgen KIT=ihp-sg13g2", "measured_on": "2026-12-16",
         "reason": "test row", "meets_it": "issue 21"}
    return u | over


def _deliv(**over) -> dict:
    u = {"kind": "deliverable", "item": "p2_2n2p", "what": "block", "spec_ref": "Phase 2: 2N2P generator",
         "kits": ["sky130", KIT], "best": None, "reason": "not drawn", "meets_it": "none filed yet"}
    return u | over


def _attempts(n: int) -> list[dict]:
    return [{"command": f"make pcgen KIT={KIT}", "date": f"2026-12-1{i}", "figure": f"0.4{i}"} for i in range(n)]


def _listed(*rows) -> list[unmet.Unmet]:
    return unmet.from_doc({"schema": unmet.SCHEMA, "rows": list(rows)}, TABLE)


def _s5(value, listed, profile="short"):
    fig = {"row": "S5", "value": value, "unit": "ratio", "conditions": dict(POINT), "_file": "f.json"}
    return next(v for v in spec.check(TABLE, KIT, [fig], profile, listed) if v.row == "S5")


def test_committed_list_is_valid_and_printed():
    doc = json.loads(unmet.UNMET.read_text())
    assert unmet.validate(doc, TABLE) == []
    rows = unmet.load()
    p = subprocess.run([sys.executable, "-m", "odp.unmet"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0 and p.stdout.startswith(f"unmet (spec/unmet.json): {len(rows)} row")
    for u in rows:
        assert u.label() in p.stdout


def test_listed_miss_is_unmet_not_fail():
    v = _s5(0.40, _listed(_row(0.40)))
    assert v.status == "UNMET" and "issue 21" in v.note
    assert v.status in spec.OK


def test_listed_value_within_one_percent_only():
    assert _s5(0.40 * 1.009, _listed(_row(0.40))).status == "UNMET"
    v = _s5(0.40 * 1.011, _listed(_row(0.40)))       # the miss moved: a new miss until the list is updated
    assert v.status == "FAIL" and "a changed miss is a new miss" in v.note
    assert _s5(0.40 * 0.989, _listed(_row(0.40))).status == "FAIL"


def test_unlisted_miss_fails():
    assert _s5(0.40, _listed()).status == "FAIL"
    # listed under another condition or profile: still a miss here
    assert _s5(0.40, _listed(_row(0.40, conditions=POINT | {"supply_v": 1.08}))).status == "FAIL"
    assert _s5(0.40, _listed(_row(0.40, profile="full"))).status == "FAIL"


def test_listed_figure_that_passes_is_stale():
    v = _s5(S5 + 0.01, _listed(_row(0.40)))
    assert v.status == "STALE" and "remove the row" in v.note and v.status not in spec.OK


def test_missing_figure_listed_with_null_value():
    v = next(x for x in spec.check(TABLE, KIT, [], "short", _listed(_row(None))) if x.row == "S5")
    assert v.status == "UNMET"
    v = next(x for x in spec.check(TABLE, KIT, [], "short", _listed()) if x.row == "S5")
    assert v.status == "MISSING"


def test_figure_without_number_listed_with_null_value():
    fig = {"row": "S5", "value": None, "unit": "ratio", "conditions": dict(POINT), "_file": "f.json",
           "why": "seeds that did not simulate: [99]"}
    v = next(x for x in spec.check(TABLE, KIT, [fig], "short", _listed(_row(None))) if x.row == "S5")
    assert v.status == "UNMET"
    v = next(x for x in spec.check(TABLE, KIT, [fig], "short", _listed()) if x.row == "S5")
    assert v.status == "BAD" and "seeds that did not simulate" in v.note


@pytest.mark.parametrize("bad,why", [
    (_row(0.40, limit=0.45), "spec holds"),                  # a limit other than the one in force
    (_row(0.55), "meets the limit"),                          # a met figure is not listed
    (_row(0.40, meets_it="later"), "is neither"),
    (_row(0.40, measured_on="yesterday"), "measured_on"),
    (_row(0.40, kind="wish"), "kind"),
    (_row(0.40, extra=1), "unknown extra"),
    (_deliv(item="p3_anything"), "not a row or item"),
    (_deliv(item="view_lef"), "marked built"),
    (_deliv(what="wish"), "what"),
    (_deliv(kits=["nokit"]), "kits"),
    (_deliv(kits=[]), "kits"),
    (_deliv(spec_ref=" "), "spec_ref"),
    (_deliv(meets_it="someday"), "is neither"),
    ({k: v for k, v in _deliv().items() if k != "best"}, "missing best"),
    (_row(0.40, row="S9"), "no spec row"),
    (_row(0.40, kit="nokit"), "no spec row"),
    (_row(0.40, profile="nightly"), "profile"),
    ({k: v for k, v in _row(0.40).items() if k != "reason"}, "missing reason"),
])
def test_broken_list_is_refused(bad, why):
    probs = unmet.validate({"schema": unmet.SCHEMA, "rows": [bad]}, TABLE)
    assert probs and why in probs[0]
    with pytest.raises(OdpInputError) as e:
        _listed(bad)
    assert str(e.value).startswith("unmet:") and "\n" not in str(e.value)


def test_row_listed_twice_is_refused():
    assert "listed twice" in unmet.validate({"schema": unmet.SCHEMA, "rows": [_row(0.4), _row(0.4)]}, TABLE)[0]
    assert "listed twice" in unmet.validate({"schema": unmet.SCHEMA, "rows": [_deliv(), _deliv()]}, TABLE)[0]


def test_deliverable_row_is_printed_and_never_judged_as_a_figure():
    rows = _listed(_deliv(), _row(0.40))
    assert [u.is_figure for u in rows] == [False, True]
    assert "[not built] p2_2n2p (block)" in unmet.report(rows) and "none filed yet" in unmet.report(rows)
    assert _s5(0.40, rows).status == "UNMET"            # the deliverable row does not hide or judge a figure
    assert _s5(0.40, _listed(_deliv())).status == "FAIL"


def test_spec_cli_uses_the_list(tmp_path):
    figs = tmp_path / "figs"
    figs.mkdir()
    (figs / "s5.json").write_text(json.dumps({"schema": spec.FIGURE_SCHEMA, "kit": KIT, "bench": "pcgen_eff",
                                              "figures": [{"row": "S5", "value": 0.40, "unit": "ratio",
                                                           "conditions": POINT}]}))
    lst = tmp_path / "unmet.json"

    def run():
        return subprocess.run([sys.executable, "-m", "odp.spec", "--kit", KIT, "--figures", str(figs), "--profile",
                               "short", "--unmet", str(lst)], capture_output=True, text=True, cwd=ROOT)
    lst.write_text(json.dumps({"schema": unmet.SCHEMA, "rows": [_row(0.40)]}))
    p = run()
    assert "UNMET" in p.stdout and "unmet (spec/unmet.json): 1 row" in p.stdout
    assert "S5" in p.stdout.splitlines()[-1]
    lst.write_text(json.dumps({"schema": unmet.SCHEMA, "rows": []}))
    p = run()
    assert p.returncode == 1 and "FAIL" in p.stdout


SECTION = "docs/unmet.md#how-a-row-leaves-the-list"


@pytest.mark.parametrize("row,ok", [
    (_row(0.40, analysis=SECTION, attempts=_attempts(3)), True),
    (_deliv(best="a 2N2P core drawn, 0.31 efficiency", analysis=SECTION, attempts=_attempts(4)), True),
    (_row(0.40, analysis=SECTION, attempts=_attempts(2)), False),             # one attempt short
    (_row(0.40, attempts=_attempts(3)), False),                                # no analysis
    (_row(0.40, analysis="docs/unmet.md#no-such-heading", attempts=_attempts(3)), False),
    (_row(0.40, analysis="docs/no-such-file.md#x", attempts=_attempts(3)), False),
    (_row(0.40, analysis=SECTION, attempts=_attempts(2) + [{"command": "make pcgen", "date": "2026-12-17"}]), False),
    (_row(0.40, analysis=SECTION, attempts=_attempts(2) + [{"command": "make pcgen", "date": "soon", "figure": "1"}]),
     False),
    (_row(None, analysis=SECTION, attempts=_attempts(3)), False),              # no best figure
    (_deliv(analysis=SECTION, attempts=_attempts(3)), False),                  # deliverable without a best figure
])
def test_release_needs_analysis_three_attempts_and_best_figure(tmp_path, row, ok):
    lst = tmp_path / "unmet.json"
    lst.write_text(json.dumps({"schema": unmet.SCHEMA, "rows": [row]}))
    p = subprocess.run([sys.executable, "-m", "odp.unmet", "--release", "--unmet", str(lst)], capture_output=True,
                       text=True, cwd=ROOT)
    assert (p.returncode == 0) == ok, p.stderr
    assert ok or "release refused" in p.stderr


def test_release_with_an_empty_list_and_one_row_short_among_many(tmp_path):
    lst = tmp_path / "unmet.json"
    lst.write_text(json.dumps({"schema": unmet.SCHEMA, "rows": []}))
    p = subprocess.run([sys.executable, "-m", "odp.unmet", "--release", "--unmet", str(lst)], capture_output=True,
                       text=True, cwd=ROOT)
    assert p.returncode == 0
    good = [_row(0.40, analysis=SECTION, attempts=_attempts(3)),
            _deliv(best="x", analysis=SECTION, attempts=_attempts(3))]
    for i in range(len(good) + 1):            # one row short of its attempts, in each place, the rest ready
        rows = [dict(r) for r in good] + [_deliv(item="p2_cepal", what="cell", best="y", analysis=SECTION,
                                                 attempts=_attempts(3))]
        rows[i]["attempts"] = _attempts(2)
        assert len(unmet.release_problems(_listed(*rows))) == 1
    assert unmet.release_problems(_listed(*good)) == []


@pytest.mark.parametrize("content", [None, "", "{", "[]", '{"schema": "odp-unmet/1", "rows": []}',
                                     '{"schema": "odp-unmet/2"}'])
def test_missing_or_garbled_list_is_a_one_line_error(tmp_path, content):
    """A list that cannot be read is never an empty list: missing, empty, truncated, not an object, old schema."""
    lst = tmp_path / "unmet.json"
    if content is not None:
        lst.write_text(content)
    with pytest.raises(OdpInputError) as e:
        unmet.load(lst)
    assert "\n" not in str(e.value) and str(e.value).startswith("unmet:")
    p = subprocess.run([sys.executable, "-m", "odp.unmet", "--unmet", str(lst)], capture_output=True, text=True,
                       cwd=ROOT)
    assert p.returncode == 2 and p.stderr.startswith("odp.unmet: unmet:") and len(p.stderr.splitlines()) == 1


def test_committed_list_refuses_a_release_today():
    # the list holds rows without three attempts: make release must refuse on this tree
    p = subprocess.run([sys.executable, "-m", "odp.unmet", "--release"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1 and "release refused" in p.stderr
    # make release runs that check before it tags (dry run: nothing is tagged here)
    p = subprocess.run(["make", "-n", "release"], capture_output=True, text=True, cwd=ROOT)
    lines = p.stdout.splitlines()
    chk = next(i for i, ln in enumerate(lines) if "odp.unmet --release" in ln)
    tag = next(i for i, ln in enumerate(lines) if "git tag" in ln)
    assert chk < tag


def test_ci_prints_the_list():
    """.ci/run prints the list at its end (a trap, green or red) and runs `make test`, which prints it between the
    sign-off and pytest."""
    ci = (ROOT / ".ci" / "run").read_text()
    assert "make test" in ci and re.search(r"^trap .*odp\.unmet.* EXIT$", ci, re.M)
    p = subprocess.run(["make", "-n", "test"], capture_output=True, text=True, cwd=ROOT)
    lines = p.stdout.splitlines()
    so = next(i for i, ln in enumerate(lines) if "odp.signoff.flow" in ln)
    um = next(i for i, ln in enumerate(lines) if ln.rstrip().endswith("-m odp.unmet"))
    pt = next(i for i, ln in enumerate(lines) if "-m pytest" in ln)
    assert so < um < pt


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_committed_measurements_agree_with_the_list(kit):
    """Every committed figure file (docs/figures: the sign-off's, make mc's), held by odp.spec in its own profile with
    the committed list: each miss is listed with its value, no listed row passes (stale); and every row of the list
    is held against a committed figure, so a row can be neither unmeasured nor stale unseen."""
    listed = [u for u in unmet.load() if u.is_figure and u.kit == kit]
    files = sorted((ROOT / "docs" / "figures").glob(f"*-{kit}*.json"))
    assert any(p.name == f"signoff-{kit}.json" for p in files), files
    held = set()
    for path in files:
        doc = json.loads(path.read_text())
        figs = spec.file_figures(doc, path)
        vs = spec.check(TABLE, kit, figs, doc["profile"], listed)
        if doc["profile"] == "mc":      # a file holds one variation: the other's combinations are another file's
            ran = {f["conditions"]["variation"] for f in figs}
            vs = [v for v in vs if v.conditions["variation"] in ran]
        bad = [v for v in vs if v.status not in spec.OK]
        assert not bad, f"{path.name}:\n" + spec.report(bad, kit)
        held |= {i for i, u in enumerate(listed) for f in figs
                 if u.profile == doc["profile"] and u.matches(f["row"], kit, f["conditions"])}
    unheld = [listed[i].label() for i in range(len(listed)) if i not in held]
    assert not unheld, f"rows of spec/unmet.json with no committed figure behind them: {unheld}"
