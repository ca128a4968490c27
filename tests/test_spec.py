"""odp.spec: the checker passes an in-limit set and fails on an out-of-limit, a missing or a broken figure."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from odp import spec

CASES = Path(__file__).parent / "cases" / "spec"
KIT = "ihp-sg13g2"


@pytest.fixture
def figs(tmp_path):
    d = tmp_path / "figures"
    shutil.copytree(CASES / "pass_sg13g2", d)
    return d


def run(d, profile="short", kit=KIT):
    figures, problems = spec.load_figures(d, kit)
    return spec.check(spec.load_spec(), kit, figures, profile), problems


def test_table_has_every_row_for_both_kits():
    t = spec.load_spec()
    assert [r["id"] for r in t["rows"]] == ["S1", "S2", "S3", "S3P", "S4", "S5", "S6"]
    for r in t["rows"]:
        for kit in ("sky130", "ihp-sg13g2"):
            ks = r["kits"][kit]
            # every row is judged as written (issue 32); a stricter model stands beside its row as an added one
            assert ks["reason"] and set(ks) <= spec.KIT_KEYS and "revised" not in ks
            assert ks.get("added", r["id"]) in {"S3", r["id"]}
            assert {"corner", "temp_c", "supply_v"} <= set(ks["conditions"])
    s6 = next(r for r in t["rows"] if r["id"] == "S6")
    assert s6["kits"][KIT]["mc"]["count"] == 30


def test_in_limit_set_passes(figs):
    v, problems = run(figs)
    assert not problems and v and all(x.status == "PASS" for x in v)
    assert subprocess.run([sys.executable, "-m", "odp.spec", "--kit", "sg13g2", "--figures", str(figs),
                           "--profile", "short"], capture_output=True).returncode == 0


@pytest.mark.parametrize("bad,row", [("eff_low.json", "S5"), ("freq_off.json", "S4"),
                                     ("mc_seeds.json", "S6"), ("wrong_unit.json", "S6")])
def test_out_of_limit_or_broken_figure_fails(figs, bad, row):
    shutil.copy(CASES / "bad" / bad, figs / bad)
    v, _ = run(figs)
    failed = [x for x in v if x.status != "PASS"]
    assert [x.row for x in failed] == [row]
    p = subprocess.run([sys.executable, "-m", "odp.spec", "--kit", KIT, "--figures", str(figs),
                        "--profile", "short"], capture_output=True, text=True)
    assert p.returncode == 1 and ("FAIL" in p.stdout or "BAD" in p.stdout)


def test_out_of_limit_figure_is_reported_as_fail_with_negative_margin(figs):
    shutil.copy(CASES / "bad" / "eff_low.json", figs)
    v, _ = run(figs)
    s5 = next(x for x in v if x.row == "S5")
    assert s5.status == "FAIL" and s5.value == pytest.approx(0.31) and s5.margin == pytest.approx(-0.19)


def test_missing_figure_is_a_miss(figs):
    (figs / "pcgen_eff_tt_27.json").unlink()
    v, _ = run(figs)
    assert [x.status for x in v if x.row == "S5"] == ["MISSING"]
    p = subprocess.run([sys.executable, "-m", "odp.spec", "--kit", KIT, "--figures", str(figs),
                        "--profile", "short"], capture_output=True, text=True)
    assert p.returncode == 1 and "MISSING" in p.stdout


def test_full_profile_needs_every_corner_and_temperature(figs):
    v, _ = run(figs, profile="full")
    assert any(x.status == "MISSING" and x.conditions.get("corner") == "ss" for x in v)


def test_no_figures_at_all_fails(tmp_path):
    p = subprocess.run([sys.executable, "-m", "odp.spec", "--kit", KIT, "--figures", str(tmp_path / "none")],
                       capture_output=True, text=True)
    assert p.returncode == 1


def test_unreadable_figure_file_is_a_problem(figs):
    (figs / "junk.json").write_text("{not json")
    _, problems = run(figs)
    assert problems
    p = subprocess.run([sys.executable, "-m", "odp.spec", "--kit", KIT, "--figures", str(figs),
                        "--profile", "short"], capture_output=True, text=True)
    assert p.returncode == 1


def test_other_kit_figures_do_not_count(figs):
    for f in figs.glob("*.json"):
        d = json.loads(f.read_text())
        d["kit"] = "sky130"
        f.write_text(json.dumps(d))
    v, _ = run(figs)
    assert all(x.status == "MISSING" for x in v)
