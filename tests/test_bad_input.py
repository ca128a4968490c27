"""Bad input to every command is one line naming the parameter and its range, exit 2, no traceback, nothing
written (issue 43): $PDK_ROOT unset or wrong, a kit that is not on this machine, F and Q of the generator far
outside what the off-chip inductor can serve; and every `python -m odp...` entry goes through odp.errors.run_main."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def _run(args, env=None, cwd=ROOT):
    e = dict(os.environ, OMP_NUM_THREADS="1")
    for k, v in (env or {}).items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    return subprocess.run([sys.executable, *args], capture_output=True, text=True, cwd=cwd, env=e, timeout=600)


def _one_line(p, param):
    err = p.stderr.strip()
    assert p.returncode == 2, (p.returncode, p.stdout[-500:], err[-2000:])
    assert "Traceback" not in p.stderr and len(err.splitlines()) == 1, err
    assert re.search(rf"(^|: ){param}: got .*; allowed: ", err), err
    return err


@pytest.mark.parametrize("root,param_text", [(None, "unset"), ("/nonexistent", "no sky130A in it")])
def test_pdk_root_unset_or_wrong(tmp_path, root, param_text):
    out = tmp_path / "out"
    p = _run(["-m", "odp.cli", "pair", "--kit", "sky130", "--w", "1", "--l", "0.15", "--nf", "2", "--out", str(out)],
             env={"PDK_ROOT": root})
    assert param_text in _one_line(p, "PDK_ROOT")
    assert not out.exists()


def test_pdk_root_without_one_kit(tmp_path):
    """A folder holding sky130A but not ihp-sg13g2: the SG13G2 kit names what is missing."""
    (tmp_path / "sky130A").symlink_to(Path(os.environ["PDK_ROOT"]) / "sky130A")
    p = _run(["-m", "odp.cli", "pair", "--kit", "ihp-sg13g2", "--w", "1", "--l", "0.15", "--nf", "2", "--out",
              str(tmp_path / "out")], env={"PDK_ROOT": str(tmp_path)})
    assert "no ihp-sg13g2 in it" in _one_line(p, "PDK_ROOT")


@pytest.mark.parametrize("args,param", [
    (["--kit", "sky130", "--f", "-1"], "F"),
    (["--kit", "sky130", "--q", "0"], "Q"),
    (["--kit", "nokit"], "kit"),
    (["--kit", "sky130", "--f", "1e3"], "L"),            # 1 kHz: the inductor it would need, and the range that holds
    (["--kit", "ihp-sg13g2", "--f", "1e10"], "L"),       # 10 GHz: below the smallest inductor even with the pad's C
])
def test_pcgen_bad_input(args, param):
    err = _one_line(_run(["-m", "odp.bench.pcgen_bench", *args]), param)
    if param == "L":
        assert "1e-08..9e-05 H" in err and ("or more" in err) == ("1e3" in args)


def test_every_module_entry_goes_through_run_main():
    """A module run as `python -m` reports bad input through odp.errors.run_main (one line, exit 2)."""
    for p in sorted((ROOT / "odp").rglob("*.py")):
        s = p.read_text()
        if '__name__ == "__main__"' in s:
            tail = s[s.index('__name__ == "__main__"'):]
            assert "run_main(" in tail or (p.name == "cli.py" and "sys.exit(main())" in tail), p
    from odp import cli
    assert "run_main(_main" in Path(cli.__file__).read_text()
