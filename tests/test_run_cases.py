"""tests/run_cases.py: the verdict of a case on each side (pass, fail, listed or not), a case that cannot run, a
case that runs past its time, a row naming a case that is not in the tree, a case folder with no entry."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_cases as RC  # noqa: E402


@pytest.mark.parametrize("rc,out,listed,want", [
    (0, "PASS a", False, "PASS"),
    (0, "PASS a", True, "STALE"),                  # a listed case that now passes: the row must go
    (1, "PASS a\nFAIL b", True, "listed miss"),
    (1, "PASS a\nFAIL b", False, "FAIL"),          # a failing case no row names
    (1, "Traceback (most recent call last):\nKeyError: 'x'", True, "FAIL"),   # crashed: could not run
    (2, "", True, "FAIL"),                          # nothing printed
    (None, "FAIL b", True, "FAIL"),                 # timed out
])
def test_verdict(rc, out, listed, want):
    assert RC.verdict(rc, out, listed) == want


def _case(folder: Path, name: str, body: str, kind: str = "sh") -> Path:
    d = folder / name
    d.mkdir(parents=True)
    (d / f"run.{kind}").write_text(body)
    return d


def test_run_and_found(tmp_path):
    _case(tmp_path, "c-ok", "echo PASS one\nexit 0\n")
    _case(tmp_path, "c-bad", "echo FAIL one\nexit 1\n")
    _case(tmp_path, "c-py", "import sys\nprint('FAIL x')\nsys.exit(3)\n", "py")
    cases = RC.found(tmp_path)
    assert sorted(cases) == ["c-bad", "c-ok", "c-py"]
    assert RC.run_case(cases["c-ok"])[0] == 0
    rc, out, _ = RC.run_case(cases["c-bad"])
    assert rc == 1 and "FAIL one" in out
    rc, out, _ = RC.run_case(cases["c-py"])
    assert rc == 3 and "FAIL x" in out


def test_time_out_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(RC, "TIMEOUT_S", 1)
    _case(tmp_path, "c-slow", "sleep 5\necho PASS late\n")
    rc, out, _ = RC.run_case(RC.found(tmp_path)["c-slow"])
    assert rc is None and RC.verdict(rc, out, True) == "FAIL"


def test_case_folder_without_one_entry_is_an_error(tmp_path):
    (tmp_path / "c-empty").mkdir()
    with pytest.raises(SystemExit):
        RC.found(tmp_path)
    d = _case(tmp_path / "two", "c-two", "exit 0\n")
    (d / "run.py").write_text("")
    with pytest.raises(SystemExit):
        RC.found(tmp_path / "two")


def test_main_fails_on_a_listed_case_not_in_the_tree_and_on_a_stale_one(tmp_path, monkeypatch, capsys):
    from odp import unmet
    _case(tmp_path, "c-ok", "echo PASS one\n")
    monkeypatch.setattr(RC, "CASES", tmp_path)
    monkeypatch.setattr(RC, "ROOT", tmp_path.parent)
    monkeypatch.setattr(unmet, "load", lambda *a, **k: [])
    monkeypatch.setattr(unmet, "listed_cases", lambda rows: {})
    assert RC.main([]) == 0
    monkeypatch.setattr(unmet, "listed_cases", lambda rows: {"c-ok": ["S2 x"]})
    assert RC.main([]) == 1 and "STALE" in capsys.readouterr().out
    monkeypatch.setattr(unmet, "listed_cases", lambda rows: {"c-gone": ["S2 x"]})
    assert RC.main([]) == 1 and "c-gone" in capsys.readouterr().out


def test_every_committed_case_is_found():
    """The cases copied from the issues are in the tree, each with one entry."""
    assert "c-s2-low-corner" in RC.found()


def test_unmet_cases_field_is_checked():
    from odp import unmet
    from odp.spec import load_spec
    spec = load_spec()
    row = {"kind": "deliverable", "item": "p2_2n2p", "what": "block", "spec_ref": "Phase 2", "kits": ["sky130"],
           "best": None, "reason": "not drawn", "meets_it": "none filed yet"}
    assert unmet.validate({"schema": unmet.SCHEMA, "rows": [row | {"cases": ["c-x"]}]}, spec) == []
    for bad in ([], "c-x", ["x"], [1]):
        assert unmet.validate({"schema": unmet.SCHEMA, "rows": [row | {"cases": bad}]}, spec), bad
    rows = unmet.from_doc({"schema": unmet.SCHEMA, "rows": [row | {"cases": ["c-x"]}]}, spec)
    assert unmet.listed_cases(rows) == {"c-x": [rows[0].label()]}
