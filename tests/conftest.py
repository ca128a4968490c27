"""Shared test plumbing: a per-test wall-time log (build/test-times.tsv), so that the slow tests of a CI run
can be read while it is still running (pytest's --durations prints only at the end)."""
from __future__ import annotations

import os
import time
from pathlib import Path

import pytest

LOG = Path(__file__).resolve().parents[1] / "build" / "test-times.tsv"


def pytest_runtest_logreport(report):
    if report.when != "call" and not (report.when == "setup" and report.duration > 1):
        return
    if hasattr(report, "node"):  # the xdist controller's copy of a worker's report: the worker wrote it
        return
    LOG.parent.mkdir(parents=True, exist_ok=True)
    with LOG.open("a") as f:     # one short line per write: appends from xdist workers do not interleave
        f.write(f"{time.strftime('%H:%M:%S')}\t{os.environ.get('PYTEST_XDIST_WORKER', '-')}\t{report.when}\t"
                f"{report.duration:.1f}\t{report.outcome}\t{report.nodeid}\n")


# --- xdist scheduling (make test runs `--dist loadgroup --no-loadscope-reorder`) -----------------------------
# 1. A module-scoped fixture per kit (one MC run, one sized generator, one layout per kit) is
#    built by every worker that runs one of its tests: such tests go in one xdist group per fixture value, so
#    it is built once.
# 2. The work units start longest first (greedy: the two workers then finish close together instead of one
#    starting the 10-minute unit last). WEIGHT: rough seconds per unit on 2 CI cores, by node-id prefix; a
#    stale or missing figure only costs balance, never a check.
WEIGHT = {   # per test, fixture set-up counted on the unit's first test; other tests weigh 1
    "tests/test_mc.py::test_s6_short_form_meets_spec": 600,
    "tests/test_mc.py::test_same_seeds_same_numbers": 60,
    "tests/test_pcgen.py::test_efficiency_and_planted_fault_a": 200,
    "tests/test_pcgen.py::test_trim_search_and_mc": 150,
    "tests/test_pcgen.py::test_tank_frequency": 30,
    "tests/test_adder_bench_speed.py::test_sg13g2_threshold_keeps_the_extracted_sum_gate": 200,
    "tests/test_adder_bench_speed.py::test_reduced_extracted_nand_gate_matches": 40,
    "tests/test_ecrl_bench.py::test_extracted_gate_passes_at_cold_slow_low_supply[ihp-sg13g2-sum]": 80,
    "tests/test_ecrl_bench.py::test_truth_table_short_profile[sum": 60,
    "tests/test_ecrl_bench.py::test_truth_table_short_profile": 30,
    "tests/test_ecrl_bench.py::test_extracted": 30,
    "tests/test_ecrl_cells.py::test_drc_clean_and_lvs_match": 40,
    "tests/test_pcgen_layout.py::test_drc_clean_and_lvs_match": 150,
    "tests/test_pcgen_layout.py::test_lvs_sees_planted_size_fault": 50,
    "tests/test_planted_faults.py": 30,
    # one unit per kit (both blocks built once: sky130 ~12 s, SG13G2 ~17 s), then ~1.5-7.5 s per LVS run
    "tests/test_lvs_block_damage.py::test_size_damage[ihp-sg13g2-adder4-w-just_past_fails]": 24,
    "tests/test_lvs_block_damage.py::test_size_damage[sky130-adder4-w-just_past_fails]": 16,
    "tests/test_lvs_block_damage.py::test_absent": 1,
    "tests/test_lvs_block_damage.py": 5,
    "tests/test_views_veriloga.py::test_model_beside_transistor": 400,
}


def _group(item) -> str | None:
    info = getattr(item, "_fixtureinfo", None)
    spec = getattr(item, "callspec", None)
    keys = []
    for name in (info.names_closure if info else ()):
        defs = info.name2fixturedefs.get(name) or ()
        fd = defs[-1] if defs else None
        # the costly ones here are all per kit (parametrized); the unparametrized ones (`k`, `sheet`) are cheap
        # and would only tie a whole module to one worker
        if fd is None or fd.scope == "function" or fd.params is None or not spec or name not in spec.params:
            continue
        keys.append(f"{name}={spec.params[name]}")
    return f"{item.nodeid.split('::')[0]}::{','.join(sorted(keys))}" if keys else None


def _weight(nodeid: str) -> float:
    return next((w for p, w in WEIGHT.items() if nodeid.startswith(p)), 1.0)    # first matching prefix


def pytest_collection_modifyitems(config, items):
    units: dict[str, list] = {}
    for it in items:
        g = _group(it)
        if g:
            it.add_marker(pytest.mark.xdist_group(g))
        units.setdefault(g or it.nodeid, []).append(it)
    # order of units by total weight, stable; a unit keeps pytest's own order (its fixtures stay contiguous)
    ranked = sorted(units.values(), key=lambda u: -sum(_weight(i.nodeid) for i in u))
    items[:] = [i for u in ranked for i in u]
