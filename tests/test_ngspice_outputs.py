"""odp.bench.ngspice.run and the files a deck writes with `wrdata` (outs.txt, z.txt, wave files): the run folders
are reused from run to run, so the runner deletes each such file before the run and fails when the run did not
write it again. A bench therefore never reads an earlier run's file. The decks here need no device model."""
from __future__ import annotations

import numpy as np
import pytest

import odp
from odp.bench import ngspice as ng

RC = ["* rc", "V1 a 0 sin(0 1 1e6)", "R1 a b 1k", "C1 b 0 1p", ".tran 1e-8 2e-6", ".control", "run"]
STALE = "0 123456789\n1 123456789\n"


def test_wrdata_files_are_found_relative_and_absolute(tmp_path):
    deck = "\n".join(RC + ["wrdata outs.txt v(b)", f"  WRDATA {tmp_path / 'z.txt'} v(a)", ".endc", ".end"])
    assert ng.wrdata_files(deck, tmp_path / "run") == [tmp_path / "run" / "outs.txt", tmp_path / "z.txt"]


def test_a_stale_output_is_replaced_by_this_runs(tmp_path):
    k = odp.kit("sky130")
    (tmp_path / "outs.txt").write_text(STALE)             # an earlier run's file in the reused folder
    sim = ng.run(k, "wrdata_fresh", "\n".join(RC + ["wrdata outs.txt v(b)", ".endc", ".end"]), outdir=tmp_path)
    data = np.loadtxt(tmp_path / "outs.txt")
    assert sim.deck.parent == tmp_path and len(data) > 2 and np.abs(data[:, 1]).max() < 1.5


@pytest.mark.parametrize("where", ["relative", "absolute"])
def test_a_run_that_writes_no_output_fails_and_leaves_no_stale_file(tmp_path, where):
    """A run whose wrdata line did not run (here: inside `if 0`) must fail, not hand the earlier file back."""
    k = odp.kit("sky130")
    out = tmp_path / "z.txt"
    out.write_text(STALE)
    name = "z.txt" if where == "relative" else str(out)
    deck = "\n".join(RC + ["if 0", f"wrdata {name} v(b)", "end", ".endc", ".end"])
    with pytest.raises(ng.SimError, match="wrote no .*z.txt"):
        ng.run(k, "wrdata_stale", deck, outdir=tmp_path)
    assert not out.exists()
